# Psat and peak PAE of a power run against a reference run of the same bench (the long form, or
# the top steps held until thermally settled): within 0.1 dB and 0.5 points

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require viocomb::prover

namespace eval power_compare {
    # figure, unit and the greatest difference allowed
    variable limits {psat_dbm dB 0.1 pae_peak_pct points 0.5}
}

# rows of figure, run, reference, difference and result; and whether every row is within
proc power_compare::compare {run reference {run_name run} {reference_name reference}} {
    variable limits
    set rows {}
    set within 1
    foreach {name unit limit} $limits {
        set a [dict get [viocomb::prover::read_figures $run [list $name] $run_name] $name]
        set b [dict get [viocomb::prover::read_figures $reference [list $name] $reference_name] $name]
        set difference [expr {$a - $b}]
        set ok [expr {abs($difference) <= $limit}]
        set within [expr {$within && $ok}]
        lappend rows [list $name $a $b [format %.4f $difference] $unit $limit [expr {$ok ? "within" : "past"}]]
    }
    list $rows $within
}

proc power_compare::main {run_file reference_file} {
    lassign [compare [viocomb::equations::read_file $run_file] [viocomb::equations::read_file $reference_file] \
        $run_file $reference_file] rows within
    puts [format "%-14s %10s %10s %10s  %s" figure run reference difference result]
    foreach row $rows {
        lassign $row name a b difference unit limit result
        puts [format "%-14s %10s %10s %10s  %s (%s %s)" $name $a $b $difference $result $limit $unit]
    }
    return $within
}

if {[info exists argv0] && [file tail $argv0] eq "power_compare.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "power_compare: usage: power_compare.tcl run.log reference.log"
        exit 1
    }
    if {[catch {power_compare::main {*}$argv} within]} {
        puts stderr "power_compare: $within"
        exit 1
    }
    exit [expr {!$within}]
}
