# figures of the odd-mode bench from the files that benches/vsat_driver/odd.sp wrote in its run folder

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require viocomb::odd

namespace eval odd {
    variable patterns {pair half}
    variable nodes {b out cb}
}

proc odd::ghz {f} {
    format %.2f [expr {$f/1e9}]
}

# crossings of one impedance file, printed with their resistance; the count of those with negative resistance
proc odd::judge {folder name} {
    set rows [viocomb::odd::read_columns [file join $folder $name.txt] frequency 3]
    set crossings [viocomb::odd::crossings $rows]
    lassign [viocomb::odd::least_resistance $rows] f_min r_min
    set least "least resistance [format %.4g $r_min] ohm at [ghz $f_min] GHz"
    if {[llength $crossings]} {
        set at [lmap crossing $crossings {
            format "%s GHz (%.4g ohm)" [ghz [lindex $crossing 0]] [lindex $crossing 1]
        }]
        puts "$name: crossings at [join $at {, }]; $least"
        puts "${name}_r_cross_ohm = [format %.4g [lindex [viocomb::odd::least_resistance $crossings] 1]]"
    } else {
        puts "$name: no crossing; $least"
    }
    puts "${name}_r_min_ohm = [format %.4g $r_min]"
    viocomb::odd::unstable $crossings
}

proc odd::main {} {
    variable patterns
    variable nodes
    set folder $::env(SIGNOFF_DIR)

    set responses [lmap cell {1 2 3 4} {
        viocomb::odd::read_columns [file join $folder imbalance_$cell.txt] frequency 3
    }]
    set worst [viocomb::odd::imbalance $responses]
    puts "amplitude_imbalance_db = [format %.4f [dict get $worst amplitude_db]]"
    puts "phase_imbalance_deg = [format %.4f [dict get $worst phase_deg]]"
    puts "worst imbalance over [ghz [lindex $responses 0 0 0]] to [ghz [lindex $responses 0 end 0]] GHz:\
        amplitude at [ghz [dict get $worst amplitude_hz]] GHz, phase at [ghz [dict get $worst phase_hz]] GHz"

    set unstable 0
    set rows [viocomb::odd::read_columns [file join $folder feed.txt] frequency 3]
    puts "impedances from [ghz [lindex $rows 0 0]] to [ghz [lindex $rows end 0]] GHz in [llength $rows] points,\
        each crossing of the reactance through zero with its resistance"
    foreach pattern $patterns {
        foreach node $nodes {
            incr unstable [judge $folder ${pattern}_$node]
        }
    }
    incr unstable [judge $folder feed]
    puts "unstable_crossings = $unstable"

    set decay [viocomb::odd::decay [viocomb::odd::read_columns [file join $folder kick.txt] time 2]]
    puts "odd_decay_db_per_period = [format %.3f [dict get $decay db_per_period]]"
    puts [format "kick: onset at %.2f ps, %.4g V rms in period %d and %.4g V rms in period %d after it, periods of %.2f GHz" \
        [expr {1e12*[dict get $decay onset]}] [dict get $decay early] $viocomb::odd::early \
        [dict get $decay late] $viocomb::odd::late [expr {$viocomb::odd::f0/1e9}]]
}

if {[info exists argv0] && [file tail $argv0] eq "odd.tcl"} {
    if {[llength $argv]} {
        puts stderr "odd: usage: odd.tcl, in the bench's run folder SIGNOFF_DIR"
        exit 1
    }
    if {[catch {odd::main} message]} {
        puts stderr "odd: $message"
        exit 1
    }
}
