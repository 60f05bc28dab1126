# highest voltage between two terminals of any sg13_lv device of a cell over a run, from the
# ascii raw file that the deck wrote and the netlist and deck that signoff ran

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib viocomb stress.tcl]

proc read_file {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc main {cell raw_name {parent {}}} {
    set folder $::env(SIGNOFF_DIR)
    set raw [viocomb::stress::read_raw [read_file [file join $folder $raw_name]]]
    set netlist [read_file $::env(SIGNOFF_NETLIST)]
    set deck [read_file [file join $folder run.sp]]
    set devices [viocomb::stress::lv_devices $netlist $cell]
    if {$parent eq ""} {
        set instances [viocomb::stress::instances $deck $netlist $cell]
    } else {
        set instances [viocomb::stress::nested $deck $netlist $cell $parent]
    }
    set worst [viocomb::stress::lv_vmax $raw $devices $instances]
    puts "lv_vmax_v = [format %.4f [dict get $worst vmax]]"
    puts "highest sg13_lv stress: [dict get $worst device] [dict get $worst pair], point [dict get $worst point] of the run, [llength $devices] devices"
}

if {[info exists argv0] && [file tail $argv0] eq "stress.tcl"} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "stress: usage: stress.tcl cell raw_file ?parent?"
        exit 1
    }
    if {[catch {main {*}$argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
