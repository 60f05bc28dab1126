# make yield: mismatch samples of the driver (mc.tcl) at typical_low with the kit's mismatch
# sections and fixed seeds, at most jobs at once, and the report: the pass count, the one-sided
# 95 % lower bound of the yield, each failing sample with its figures and the spread of each figure.
# usage: yield.tcl "netlists" first_seed count jobs report

set yield_here [file dirname [file normalize [info script]]]
source [file join $yield_here mc.tcl]
source [file join [file dirname $yield_here] cascode_cell mismatch.tcl]
package require viocomb::prover

namespace eval yield {
    variable corner typical_low
    # the project's own target
    variable target {279 300}
    variable confidence 0.95
}

# log of the binomial probability of k passes in n at p
proc yield::log_term {n k p} {
    set log 0.0
    for {set i 1} {$i <= $k} {incr i} {
        set log [expr {$log + log($n - $k + $i) - log($i)}]
    }
    expr {$log + ($k > 0 ? $k*log($p) : 0) + ($n > $k ? ($n - $k)*log(1 - $p) : 0)}
}

# probability of k or more passes in n at p
proc yield::tail {n k p} {
    set sum 0.0
    for {set i $k} {$i <= $n} {incr i} {
        set sum [expr {$sum + exp([log_term $n $i $p])}]
    }
    return $sum
}

# one-sided lower bound of the yield (Clopper-Pearson): the p at which k or more passes in n
# are as likely as 1 - confidence
proc yield::lower_bound {passes samples {confidence 0.95}} {
    if {![string is integer -strict $passes] || ![string is integer -strict $samples]
            || $samples < 1 || $passes < 0 || $passes > $samples} {
        error "passes $passes of $samples samples: not a count"
    }
    if {$passes == 0} {
        return 0.0
    }
    set alpha [expr {1 - $confidence}]
    set low 0.0
    set high 1.0
    for {set i 0} {$i < 60} {incr i} {
        set p [expr {($low + $high)/2}]
        if {[tail $samples $passes $p] < $alpha} {
            set low $p
        } else {
            set high $p
        }
    }
    expr {($low + $high)/2}
}

# the kit's mismatch sections of a corner, its supply and temperature, the seed and the models
proc yield::header {root corner seed} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    dict with corner {
        set lines [list ".lib [file join $models cornerMOSlv.lib] mos_${process}_mismatch"]
        lappend lines ".lib [file join $models cornerRES.lib] res_${res}_mismatch"
        lappend lines ".lib [file join $models cornerCAP.lib] cap_${cap}_mismatch"
        lappend lines ".lib [file join $models cornerHBT.lib] hbt_${hbt}_mismatch"
        lappend lines ".option seed=$seed" ".temp $temp" ".param vdd=$vdd"
    }
    lappend lines ".include [file join $root models inductor2.lib]"
    join $lines \n
}

# report text from samples: a list of seed, pass, figures and reasons
proc yield::report {samples limits} {
    variable target
    variable confidence
    set count [llength $samples]
    set passes 0
    set failing {}
    set values [dict create]
    foreach sample $samples {
        lassign $sample seed pass figures reasons
        incr passes $pass
        if {!$pass} {
            lappend failing $sample
        }
        dict for {name value} $figures {
            dict lappend values $name $value
        }
    }
    set bound [lower_bound $passes $count $confidence]
    lassign $target need of
    set lines {}
    lappend lines [format "passed %d of %d samples, yield %.3f, one-sided %g %% lower bound %.3f" \
        $passes $count [expr {double($passes)/$count}] [expr {100*$confidence}] $bound]
    if {$count == $of} {
        lappend lines [format "the project's target, %d of %d: %s" $need $of [expr {$passes >= $need ? "met" : "missed"}]]
    } else {
        lappend lines [format "the project's target is %d of %d; %d samples were run" $need $of $count]
    }
    lappend lines "" [format "%-14s %8s %10s %10s %10s %10s  %s" figure samples mean sigma least greatest row]
    foreach limit $limits {
        lassign $limit row bench name side value
        if {![dict exists $values $name]} {
            lappend lines [format "%-14s %8d  no value" $name 0]
            continue
        }
        set list [dict get $values $name]
        if {[llength $list] < 2} {
            lappend lines [format "%-14s %8d %10.4f" $name 1 [lindex $list 0]]
            continue
        }
        set s [mismatch::statistics $list]
        lappend lines [format "%-14s %8d %10.4f %10.4f %10.4f %10.4f  %s %g" $name [llength $list] \
            [dict get $s mean] [dict get $s sigma] [dict get $s least] [dict get $s greatest] \
            [expr {$side eq "min" ? "at least" : "at most"}] $value]
    }
    lappend lines "" "failing samples: [llength $failing]"
    foreach sample $failing {
        lassign $sample seed pass figures reasons
        set shown [lmap {name value} $figures { format "%s %.4f" $name $value }]
        lappend lines "seed $seed: [join $reasons {; }] ([join $shown {, }])"
    }
    join $lines \n
}

# a sample's output as mc.tcl prints it
proc yield::parse {output} {
    if {![regexp -line {^pass = ([01])$} $output -> pass]} {
        error "no line 'pass = 0 or 1'"
    }
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {$name ne "pass"} {
            dict set figures $name [viocomb::equations::number $name $value]
        }
    }
    set reasons [lmap {line reason} [regexp -all -inline -line {^fails: (.*)$} $output] { set reason }]
    if {!$pass && [llength $reasons] == 0} {
        error "a failing sample without its reason"
    }
    list $pass $figures $reasons
}

proc yield::run {root base netlists first count jobs} {
    variable corner
    set toml [mc::read_file [file join $root signoff vsat_driver.limits.toml]]
    set settings [viocomb::prover::corner $toml $corner]
    set netlist_text {}
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            error "no netlist at $netlist; run make netlist"
        }
        append netlist_text [mc::read_file $netlist] \n
    }
    file delete -force $base
    set folders {}
    for {set seed $first} {$seed < $first + $count} {incr seed} {
        set folder [file join $base sample_$seed]
        file mkdir $folder
        foreach {name text} [list header.spice [header $root $settings $seed] netlist.spice $netlist_text] {
            set channel [open [file join $folder $name] w]
            puts $channel $text
            close $channel
        }
        file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
        lappend folders $folder
    }
    set list [file join $base samples.txt]
    set channel [open $list w]
    puts $channel [join $folders \n]
    close $channel
    set script [file join $root benches vsat_driver mc.tcl]
    catch {exec env SIGNOFF_CORNER=$corner xargs -a $list -P $jobs -I@ sh -c \
        "SIGNOFF_DIR=@ SIGNOFF_HEADER=@/header.spice SIGNOFF_NETLIST=@/netlist.spice tclsh $script > @/mc.out 2>&1" < /dev/null}
    set samples {}
    foreach folder $folders {
        regexp {sample_(\d+)$} $folder -> seed
        set output [mc::read_file [file join $folder mc.out]]
        if {[catch {parse $output} found]} {
            error "sample $seed: $found, see [file join $folder mc.out]"
        }
        lappend samples [list $seed {*}$found]
    }
    list $samples [mc::limits $toml]
}

proc yield::main {argv} {
    lassign $argv netlists first count jobs out
    set root [pwd]
    lassign [run $root [file join $root build yield] $netlists $first $count $jobs] samples limits
    set text "# generated by make yield (tclsh benches/vsat_driver/yield.tcl), do not edit\n"
    append text "# the written driver's schematic netlists at typical_low with the kit's mismatch sections, seeds $first to [expr {$first + $count - 1}], $jobs at once\n"
    append text [report $samples $limits]
    set channel [open $out w]
    puts $channel $text
    close $channel
    puts $text
}

if {[info exists argv0] && [file tail $argv0] eq "yield.tcl"} {
    if {[llength $argv] != 5} {
        puts stderr "yield: usage: yield.tcl netlists first_seed count jobs report"
        exit 1
    }
    if {[catch {yield::main $argv} message]} {
        puts stderr "yield: $message"
        exit 1
    }
}
