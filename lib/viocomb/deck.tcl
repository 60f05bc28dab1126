package require Tcl 8.6

namespace eval viocomb::deck {
    namespace export bench_text
}

# title line and body of a bench deck, its relative includes made absolute
proc viocomb::deck::bench_text {deck} {
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    set folder [file dirname [file normalize $deck]]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> file] && [file pathtype $file] eq "relative"} {
            set line ".include [file normalize [file join $folder $file]]"
        }
        lappend body $line
    }
    list [lindex $lines 0] [join $body \n]
}

package provide viocomb::deck 0.1
