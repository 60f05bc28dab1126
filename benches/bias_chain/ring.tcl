# swing of the bias and cas lines over the last window of a transient and its decay from the
# window after the kick, from the ascii raw file that the deck wrote

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib viocomb stress.tcl]

namespace eval ring {
    variable lines {bias cas}
}

proc ring::read_file {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc ring::column {raw name} {
    set index [lsearch -exact [dict get $raw names] $name]
    if {$index < 0} {
        error "no vector $name in the raw file"
    }
    return $index
}

# peak-to-peak of each line's voltage over the points from start to stop, seconds
proc ring::swings {raw start stop} {
    variable lines
    set time [column $raw time]
    set columns [lmap line $lines { column $raw v($line) }]
    set end [lindex [dict get $raw points] end $time]
    if {$end < $stop * (1 - 1e-9)} {
        error "the run ends at $end s, before the window's end at $stop s"
    }
    set least {}
    set greatest {}
    set count 0
    foreach point [dict get $raw points] {
        set t [lindex $point $time]
        if {$t < $start || $t > $stop} continue
        incr count
        foreach column $columns index [lsearch -all $lines *] {
            set value [lindex $point $column]
            if {$count == 1} {
                lappend least $value
                lappend greatest $value
                continue
            }
            if {$value < [lindex $least $index]} { lset least $index $value }
            if {$value > [lindex $greatest $index]} { lset greatest $index $value }
        }
    }
    if {$count < 2} {
        error "$count points from $start to $stop s"
    }
    lmap low $least high $greatest { expr {$high - $low} }
}

# the figures, swings in mV and the decay of the kicked line, bias, from the window after the kick to
# the last; a late swing under 1 nV counts as 1 nV so that the decay stays finite
proc ring::figures {raw kick window} {
    variable lines
    if {![string is double -strict $kick] || ![string is double -strict $window] || $window <= 0} {
        error "kick '$kick' and window '$window' must be numbers of seconds, the window above zero"
    }
    set end [lindex [dict get $raw points] end [column $raw time]]
    if {$end - $window < $kick + $window} {
        error "the run ends at $end s, too early for two windows of $window s after the kick at $kick s"
    }
    set early [lindex [swings $raw $kick [expr {$kick + $window}]] 0]
    set late [swings $raw [expr {$end - $window}] $end]
    if {$early <= 0} {
        error "v(bias) does not move after the kick"
    }
    set figures [dict create]
    foreach line $lines swing $late {
        dict set figures ${line}_pp_mv [expr {1e3 * $swing}]
    }
    dict set figures ring_pp_mv [expr {1e3 * [tcl::mathfunc::max {*}$late]}]
    dict set figures ring_decay_db [expr {20 * log10(max([lindex $late 0], 1e-9) / $early)}]
    return $figures
}

proc ring::main {raw_name kick window} {
    set raw [viocomb::stress::read_raw [read_file [file join $::env(SIGNOFF_DIR) $raw_name]]]
    dict for {name value} [figures $raw $kick $window] {
        if {[string match *_db $name]} {
            puts "$name = [format %.1f $value]"
        } else {
            puts "$name = [format %.5g $value]"
        }
    }
}

if {[info exists argv0] && [file tail $argv0] eq "ring.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "ring: usage: ring.tcl raw_file kick_s window_s"
        exit 1
    }
    if {[catch {ring::main {*}$argv} message]} {
        puts stderr "ring: $message"
        exit 1
    }
}
