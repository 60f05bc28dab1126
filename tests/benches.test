source [file join $root lib viocomb cellparams.tcl]
set benches [file join $root benches cascode_cell]
set cases [file join $root tests cases]
regexp {vdd=(\S+)} [kit_header] -> vdd

# complex numbers as {real imaginary}
namespace eval complex {
    namespace export plus minus times over magnitude conjugate
    namespace ensemble create

    proc plus {a b} {
        lassign $a ar ai
        lassign $b br bi
        list [expr {$ar + $br}] [expr {$ai + $bi}]
    }

    proc minus {a b} {
        lassign $a ar ai
        lassign $b br bi
        list [expr {$ar - $br}] [expr {$ai - $bi}]
    }

    proc times {a b} {
        lassign $a ar ai
        lassign $b br bi
        list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
    }

    proc over {a b} {
        lassign $a ar ai
        lassign $b br bi
        set square [expr {double($br*$br + $bi*$bi)}]
        list [expr {($ar*$br + $ai*$bi)/$square}] [expr {($ai*$br - $ar*$bi)/$square}]
    }

    proc magnitude {a} {
        expr {hypot([lindex $a 0], [lindex $a 1])}
    }

    proc conjugate {a} {
        list [lindex $a 0] [expr {-[lindex $a 1]}]
    }
}

# element impedances
proc resistor {r} {
    list $r 0
}

proc inductor {l w} {
    list 0 [expr {$w*$l}]
}

proc capacitor {c w} {
    list 0 [expr {-1.0/($w*$c)}]
}

proc parallel {z1 z2} {
    complex over [complex times $z1 $z2] [complex plus $z1 $z2]
}

# two-ports as abcd lists
proc series {z} {
    list {1 0} $z {0 0} {1 0}
}

proc shunt {z} {
    list {1 0} {0 0} [complex over {1 0} $z] {1 0}
}

proc cascade {args} {
    set product {{1 0} {0 0} {0 0} {1 0}}
    foreach next $args {
        lassign $product a b c d
        lassign $next e f g h
        set product [list \
            [complex plus [complex times $a $e] [complex times $b $g]] \
            [complex plus [complex times $a $f] [complex times $b $h]] \
            [complex plus [complex times $c $e] [complex times $d $g]] \
            [complex plus [complex times $c $f] [complex times $d $h]]]
    }
    return $product
}

# z in the common lead, by way of z-parameters
proc common_lead {abcd z} {
    lassign $abcd a b c d
    set determinant [complex minus [complex times $a $d] [complex times $b $c]]
    set z11 [complex plus [complex over $a $c] $z]
    set z12 [complex plus [complex over $determinant $c] $z]
    set z21 [complex plus [complex over {1 0} $c] $z]
    set z22 [complex plus [complex over $d $c] $z]
    set zdeterminant [complex minus [complex times $z11 $z22] [complex times $z12 $z21]]
    list [complex over $z11 $z21] [complex over $zdeterminant $z21] [complex over {1 0} $z21] [complex over $z22 $z21]
}

proc scattering {abcd} {
    lassign $abcd a b c d
    set b [complex over $b {50 0}]
    set c [complex times $c {50 0}]
    set sum [complex plus [complex plus $a $b] [complex plus $c $d]]
    set determinant [complex minus [complex times $a $d] [complex times $b $c]]
    list [complex over [complex minus [complex plus $a $b] [complex plus $c $d]] $sum] \
        [complex over [complex times {2 0} $determinant] $sum] \
        [complex over {2 0} $sum] \
        [complex over [complex minus [complex plus $b $d] [complex plus $a $c]] $sum]
}

proc mu {s} {
    lassign $s s11 s12 s21 s22
    set delta [complex minus [complex times $s11 $s22] [complex times $s12 $s21]]
    set mirror [complex minus $s22 [complex times $delta [complex conjugate $s11]]]
    expr {(1 - [complex magnitude $s11]**2)/([complex magnitude $mirror] + [complex magnitude [complex times $s12 $s21]])}
}

proc decibels {s} {
    expr {20*log10([complex magnitude $s])}
}

proc greatest {values} {
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} {
            set best $i
        }
    }
    list [lindex $values $best] $best
}

proc least {values} {
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] < [lindex $values $best]} {
            set best $i
        }
    }
    list [lindex $values $best] $best
}

# sp bench: 1 to 100 GHz in 397 points, 1 uH choke and 1 nF block at port 2
proc sp_bench {cell point} {
    set w [expr {2*acos(-1)*(1e9 + $point*0.25e9)}]
    cascade [$cell $w] [shunt [inductor 1e-6 $w]] [series [capacitor 1e-9 $w]]
}

proc least_mu {cell} {
    set values {}
    for {set point 0} {$point < 397} {incr point} {
        lappend values [mu [scattering [sp_bench $cell $point]]]
    }
    least $values
}

# test circuits of the sp bench
proc series_cap_cell {w} {
    cascade [series [resistor 10]] [shunt [resistor 100]] [series [capacitor 2e-12 $w]]
}

proc series_inductor_cell {w} {
    cascade [series [resistor 10]] [shunt [resistor 100]] [series [inductor 0.1e-9 $w]]
}

proc ground_return_cell {w} {
    common_lead [cascade [series [resistor 10]] [shunt [capacitor 1e-12 $w]]] [inductor $::lreturn $w]
}

# element values as the decks set them
proc deck_value {deck pattern} {
    set channel [open [file join $::benches $deck.sp]]
    set text [read $channel]
    close $channel
    if {![regexp -line $pattern $text -> value]} {
        error "$deck.sp: no match for $pattern"
    }
    viocomb::cellparams::to_number $value
}
set lmatch [deck_value power {^\.param .*\mlmatch=(\S+)}]
set cmatch [deck_value power {^\.param .*\mcmatch=(\S+)}]
set lshunt [deck_value power {^\.param .*\mlshunt=(\S+)}]
# the output capacitance of the test circuit cascode_cell_cout
set cout_typical 32.64
set lreturn [deck_value sp {^lgnd ret 0 (\S+)$}]

# power bench: 50 ohm source, shunt cmatch and series lmatch to the cell, lshunt from the supply and 10 pF into the load
proc input_amplitude {pavs_dbm} {
    set w [expr {2*acos(-1)*29.75e9}]
    set emf [expr {sqrt(8*50*1e-3*10**($pavs_dbm/10.0))}]
    set cell {26.6 -23.8}
    set branch [complex plus [inductor $::lmatch $w] $cell]
    set node [parallel [capacitor $::cmatch $w] $branch]
    set vnode [complex times [list $emf 0] [complex over $node [complex plus {50 0} $node]]]
    complex magnitude [complex times $vnode [complex over $cell $branch]]
}

proc load_power {current {rload 120}} {
    set w [expr {2*acos(-1)*29.75e9}]
    set branch [complex plus [resistor $rload] [capacitor 10e-12 $w]]
    set node [parallel [inductor $::lshunt $w] $branch]
    set vload [complex times [complex times [list $current 0] $node] [complex over [resistor $rload] $branch]]
    expr {[complex magnitude $vload]**2/(2*$rload)}
}

# fundamental of gm (v - v^3/knee^2), as sin^3 = (3 sin - sin 3x)/4
proc output_powers {gm {knee Inf}} {
    set powers {}
    for {set step 0} {$step < 14} {incr step} {
        set v [input_amplitude [expr {-20 + 2*$step}]]
        lappend powers [load_power [expr {$gm*$v*(1 - 0.75*$v*$v/($knee*$knee))}]]
    }
    return $powers
}

proc efficiencies {powers idc} {
    set values {}
    set step 0
    foreach pout $powers {
        set pavs [expr {1e-3*10**((-20 + 2*$step)/10.0)}]
        lappend values [expr {100*($pout - $pavs)/($::vdd*$idc)}]
        incr step
    }
    return $values
}

proc dbm {watts} {
    expr {10*log10($watts/1e-3)}
}

# each deck and case runs once
proc bench {deck case {edits {}}} {
    global runs
    set name $deck-$case
    if {[llength $edits]} {
        append name -edited
    }
    if {![info exists runs($name)]} {
        set circuits [list [file join $::cases cascode_cell_$case.spice] [file join $::cases bias_chain_ideal.spice]]
        set runs($name) [run_bench $name [file join $::benches $deck.sp] $circuits typical $edits]
    }
    return $runs($name)
}

proc figure {run key} {
    if {![dict exists $run figures $key]} {
        error "no $key: [join [lrange [dict get $run errors] 0 2] {; }]"
    }
    dict get $run figures $key
}

proc near {value expected fraction} {
    if {[within $value $expected $fraction]} {
        return ok
    }
    return "$value, expected $expected"
}

proc near_db {value expected difference} {
    if {abs($value - $expected) <= $difference} {
        return ok
    }
    return "$value, expected $expected"
}

proc outcome {run} {
    list [dict get $run figures] [expr {[llength [dict get $run errors]] > 0}]
}

# sp bench
tcltest::test benches-sp-mu-low-end {the least mu, at the first point of the sweep, is found} -body {
    lassign [least_mu series_cap_cell] expected point
    list $point [near [figure [bench sp series_cap] mu_min] $expected 0.01]
} -result {0 ok}

tcltest::test benches-sp-mu-high-end {the least mu, at the last point of the sweep, is found} -body {
    lassign [least_mu series_inductor_cell] expected point
    list $point [near [figure [bench sp series_inductor] mu_min] $expected 0.01]
} -result {396 ok}

tcltest::test benches-sp-mu-pad {a matched pad of voltage ratio 1.25 has mu = 1/|S21|^2 = 1.5625} -body {
    # the bench's choke takes 0.2 % off at 1 GHz
    near [figure [bench sp pad] mu_min] [expr {1.25**2}] 0.01
} -result ok

tcltest::test benches-sp-band {s-parameters are read at 29.75 GHz} -body {
    set run [bench sp series_cap]
    lassign [scattering [sp_bench series_cap_cell 115]] s11 s12 s21 s22
    list [figure $run f_band_ghz] [near_db [figure $run s21_db] [decibels $s21] 0.1] \
        [near_db [figure $run s11_db] [decibels $s11] 0.1] [near_db [figure $run s22_db] [decibels $s22] 0.1]
} -result {29.75 ok ok ok}

tcltest::test benches-sp-ground-return {the bench's lgnd is in series with the cell's ground port} -body {
    lassign [scattering [sp_bench ground_return_cell 115]] s11 s12 s21 s22
    near_db [figure [bench sp ground_return] s21_db] [decibels $s21] 0.1
} -result ok

# power bench
set linear [output_powers 0.06]
set fold_back [output_powers 0.06 0.48]

tcltest::test benches-power-gain {the first step's gain of a linear transconductance} -body {
    near_db [figure [bench power linear] gain_db] [expr {[dbm [lindex $linear 0]] + 20}] 0.1
} -result ok

tcltest::test benches-power-psat-rising {psat of an output still rising at the last step} -body {
    lassign [greatest $linear] pout step
    list $step [near_db [figure [bench power linear] psat_dbm] [dbm $pout] 0.1]
} -result {13 ok}

tcltest::test benches-power-psat-fold-back {psat of a cubic fold-back, its third harmonic rejected} -body {
    lassign [greatest $fold_back] pout step
    list $step [near_db [figure [bench power fold_back] psat_dbm] [dbm $pout] 0.1]
} -result {10 ok}

tcltest::test benches-power-pae-rising {peak pae of the linear transconductance} -body {
    lassign [greatest [efficiencies $linear 40e-3]] pae step
    list $step [near [figure [bench power linear] pae_peak_pct] $pae 0.01]
} -result {13 ok}

tcltest::test benches-power-pae-fold-back {peak pae of the cubic fold-back} -body {
    lassign [greatest [efficiencies $fold_back 40e-3]] pae step
    list $step [near [figure [bench power fold_back] pae_peak_pct] $pae 0.01]
} -result {10 ok}

tcltest::test benches-power-peaks-early-late {a vce peak early and a vcb peak late are found} -body {
    set run [bench power linear]
    list [near [figure $run vce_ce_peak_v] 2.9 0.001] [near [figure $run vcb_cb_peak_v] 3.3 0.001]
} -result {ok ok}

tcltest::test benches-power-peaks-late-early {a vce peak late and a vcb peak early are found} -body {
    set run [bench power fold_back]
    list [near [figure $run vce_ce_peak_v] 2.9 0.001] [near [figure $run vcb_cb_peak_v] 3.3 0.001]
} -result {ok ok}

tcltest::test benches-power-load-param {the output power follows .param rload} -body {
    set pout [load_power [expr {0.06*[input_amplitude -20]}] 60]
    near_db [figure [bench power linear {rload=120 rload=60}] gain_db] [expr {[dbm $pout] + 20}] 0.1
} -result ok

tcltest::test benches-power-currents {average currents of the top step into out, out of vss and into bias} -body {
    set run [bench power currents]
    list [near [figure $run idc_out_ma] 30.0 0.01] [near [figure $run idc_vss_ma] 30.7 0.01] \
        [near [figure $run idc_bias_ma] 0.5 0.01]
} -result {ok ok ok}

# the collector's load at typical: 120 ohm within 1 %, the output capacitance resonated
proc load_error {run} {
    set z [list [figure $run load_re_ohm] [figure $run load_im_ohm]]
    expr {[complex magnitude [complex minus $z {120 0}]]/120}
}

# load with the technology data's Cout at typical, by hand
proc measured_load_error {l} {
    source [file join $::root tech sg13g2_cascode.tcl]
    set cout [expr {1e-15*[dict get $sg13g2_cascode corners typical 1 cout_ff]}]
    set w [expr {2*acos(-1)*29.75e9}]
    set z [parallel [parallel [inductor $l $w] [complex plus [resistor 120] [capacitor 10e-12 $w]]] [capacitor $cout $w]]
    expr {[complex magnitude [complex minus $z {120 0}]]/120}
}

tcltest::test benches-power-lshunt-measured {lshunt and the block resonate the technology data's Cout at typical} -body {
    expr {[measured_load_error $lshunt] <= 0.01}
} -result 1

tcltest::test benches-power-lshunt-past {an lshunt 1.5 % long puts the load past 1 %} -body {
    expr {[measured_load_error [expr {1.015*$lshunt}]] <= 0.01}
} -result 0

# with the data's 32.62 fF at typical, 1.5 % long lands on 1.00 %, and 1.6 % long on 1.07 %
tcltest::test benches-power-lshunt-past-either {an lshunt 1.6 % long, or 1.5 % short, puts the load past 1 %} -body {
    list [expr {[measured_load_error [expr {1.016*$lshunt}]] <= 0.01}] [expr {[measured_load_error [expr {0.985*$lshunt}]] <= 0.01}]
} -result {0 0}

tcltest::test benches-power-load-hand {a cell without output capacitance sees the load network alone} -body {
    set w [expr {2*acos(-1)*29.75e9}]
    set z [parallel [inductor $lshunt $w] [complex plus [resistor 120] [capacitor 10e-12 $w]]]
    set run [bench power linear]
    list [expr {abs([figure $run cout_ff]) < 0.01}] \
        [near [figure $run load_re_ohm] [lindex $z 0] 0.001] [near [figure $run load_im_ohm] [lindex $z 1] 0.001]
} -result {1 ok ok}

tcltest::test benches-power-cout {the output capacitance is read apart from the output conductance} -body {
    set run [bench power cout]
    list [near [figure $run cout_ff] $cout_typical 0.001] [expr {[load_error $run] <= 0.01}]
} -result {ok 1}

tcltest::test benches-power-load-past-high {0.5 fF more at out puts the load past 1 %} -body {
    expr {[load_error [bench power cout_high]] <= 0.01}
} -result 0

tcltest::test benches-power-load-past-low {0.5 fF less at out puts the load past 1 %} -body {
    expr {[load_error [bench power cout_low]] <= 0.01}
} -result 0

# dc bench
tcltest::test benches-dc-divider {current and voltages of a resistive divider} -body {
    set run [bench dc divider]
    set mid [expr {$vdd*60/160.0}]
    set cb [expr {$vdd*3.7/4.7}]
    list [near [figure $run ic_ma] [expr {1000*($vdd/160.0 + $vdd/4700.0)}] 0.001] \
        [near [figure $run vce_ce_v] $mid 0.001] \
        [near [figure $run vce_cb_v] [expr {$vdd - $mid}] 0.001] \
        [near [figure $run vcb_cb_v] [expr {$vdd - $cb}] 0.001]
} -result {ok ok ok ok}

# failures
foreach deck {dc sp power} {
    tcltest::test benches-$deck-missing "a missing test circuit gives no figure and an error in the $deck bench" -body {
        outcome [bench $deck nothing]
    } -result {{} 1}

    tcltest::test benches-$deck-garbled "a garbled test circuit gives no figure and an error in the $deck bench" -body {
        outcome [bench $deck garbled]
    } -result {{} 1}

    tcltest::test benches-$deck-no-operating-point "a test circuit without an operating point gives no figure in the $deck bench" -body {
        outcome [bench $deck source_loop]
    } -result {{} 1}
}
