# Psat and peak PAE of a power run against a reference run of the same bench (the long form, or
# the top steps held until thermally settled): within 0.1 dB and 0.5 points

namespace eval power_compare {
    # figure, unit and the greatest difference allowed
    variable limits {psat_dbm dB 0.1 pae_peak_pct points 0.5}
}

proc power_compare::read_file {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# a figure printed once as 'name = number'
proc power_compare::figure {log name file} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $log]
    if {[llength $found] != 2} {
        error "$file: $name printed [expr {[llength $found]/2}] times, once expected"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$file: $name is not a number: '$value'"
    }
    return $value
}

# rows of figure, run, reference, difference and result; and whether every row is within
proc power_compare::compare {run reference {run_name run} {reference_name reference}} {
    variable limits
    set rows {}
    set within 1
    foreach {name unit limit} $limits {
        set a [figure $run $name $run_name]
        set b [figure $reference $name $reference_name]
        set difference [expr {$a - $b}]
        set ok [expr {abs($difference) <= $limit}]
        set within [expr {$within && $ok}]
        lappend rows [list $name $a $b [format %.4f $difference] $unit $limit [expr {$ok ? "within" : "past"}]]
    }
    list $rows $within
}

proc power_compare::main {run_file reference_file} {
    lassign [compare [read_file $run_file] [read_file $reference_file] $run_file $reference_file] rows within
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
