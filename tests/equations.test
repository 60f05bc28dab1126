lappend auto_path [file join $root lib]
package require viocomb::equations

namespace eval equations_test {
    namespace import ::math::complexnumbers::*
    variable f 29.75e9
    variable w [expr {2*acos(-1)*29.75e9}]
    variable tech [viocomb::equations::read_tech [file join $::root tech sg13g2_cascode.tcl]]
    variable cases [file join $::root tests cases]
}

# ok, or the value and what was expected
proc equations_test::near {value expected fraction} {
    if {[llength $expected] == 2} {
        set apart [viocomb::equations::zopt_error $value $expected]
    } else {
        set apart [expr {abs($value - $expected)/abs($expected)}]
    }
    if {$apart <= $fraction} {
        return ok
    }
    return "$value, expected $expected"
}

proc equations_test::slow_low {count} {
    variable tech
    dict get $tech corners slow_low $count
}

# ---- the hand-comparison helper and its limit ----

tcltest::test equations-close-past {the 0.1 % hand comparison passes 0.09 % and fails 0.11 %, real and complex} -body {
    list [equations_test::near 1.0009 1.0 1e-3] [equations_test::near 1.0011 1.0 1e-3] \
        [equations_test::near {100.09 0} {100 0} 1e-3] [equations_test::near {100 0.11} {100 0} 1e-3]
} -result {ok {1.0011, expected 1.0} ok {100 0.11, expected 100 0}}

# ---- load line (section 2.4.2) ----

tcltest::test equations-loadline-hand {Zopt and Po of the slow_low cell's amplitudes, by hand} -body {
    # 1.595 V / 17.99 mA = 88.66 ohm; 0.5 x 1.595 x 0.01799 = 14.35 mW
    set line [viocomb::equations::loadline 1.595 17.99e-3]
    list [equations_test::near [dict get $line zopt_ohm] {88.66 0} 1e-3] \
        [equations_test::near [dict get $line po_w] 14.347e-3 1e-3]
} -result {ok ok}

tcltest::test equations-loadline-phasor {phasors give a complex Zopt and the real power only} -body {
    # (1 + j1) V over 10 mA is 100 + j100 ohm; 0.5 Re((1 + j1) 0.01) = 5 mW
    set line [viocomb::equations::loadline {1 1} 0.01]
    list [equations_test::near [dict get $line zopt_ohm] {100 100} 1e-3] \
        [equations_test::near [dict get $line po_w] 5e-3 1e-3]
} -result {ok ok}

tcltest::test equations-loadline-data {the load line of every corner's cell against the load-pull: Vmax/Imax within 2 % of |Zopt|, 0.5 Vmax Imax cos(arg Zopt) within 0.05 dB of Po} -body {
    set result {}
    dict for {corner counts} [dict get $equations_test::tech corners] {
        dict for {count cell} $counts {
            set line [viocomb::equations::loadline [dict get $cell vmax_v] [expr {[dict get $cell imax_ma]*1e-3}]]
            set zopt [dict get $cell zopt_ohm]
            set magnitude [math::complexnumbers::mod $zopt]
            set po [expr {[dict get $line po_w]*cos([math::complexnumbers::arg $zopt])}]
            set db [expr {10*log10($po/1e-3) - [dict get $cell po_dbm]}]
            if {[equations_test::near [lindex [dict get $line zopt_ohm] 0] $magnitude 0.02] ne "ok" || abs($db) > 0.05} {
                lappend result "$corner $count: [dict get $line zopt_ohm] against $magnitude ohm, Po off by $db dB"
            }
        }
    }
    set result
} -result {}

tcltest::test equations-loadline-past {a load line 0.2 % off its hand figure fails the comparison} -body {
    equations_test::near [expr {1.002*[lindex [dict get [viocomb::equations::loadline 1.595 17.99e-3] zopt_ohm] 0]}] 88.66 1e-3
} -match glob -result {*expected 88.66}

tcltest::test equations-loadline-zero-current {a zero Imax fails, naming it} -body {
    viocomb::equations::loadline 1.595 0
} -returnCodes error -result {imax: must not be zero}

tcltest::test equations-loadline-garbled {a garbled Vmax fails, naming it} -body {
    viocomb::equations::loadline 1.6V 0.018
} -returnCodes error -result {vmax: not a number: '1.6V'}

# ---- linear scaling (equations 6.5 to 6.9) ----

tcltest::test equations-scaling-hand {four cells: Po + 6.02 dB, Icc and Cout times 4, Zopt and Zin over 4, gain and efficiency kept} -body {
    set cell {po_dbm 10 gp_db 5 pae_pct 20 eff_pct 30 icc_ma 10 vmax_v 1.5 zopt_ohm {60 40} zin_ohm {20 -20} cout_ff 40}
    set four [viocomb::equations::scale $cell 4]
    list [equations_test::near [dict get $four po_dbm] 16.0206 1e-3] [dict get $four gp_db] \
        [dict get $four pae_pct] [dict get $four eff_pct] [dict get $four vmax_v] \
        [equations_test::near [dict get $four icc_ma] 40 1e-3] [equations_test::near [dict get $four cout_ff] 160 1e-3] \
        [equations_test::near [dict get $four zopt_ohm] {15 10} 1e-3] [equations_test::near [dict get $four zin_ohm] {5 -5} 1e-3]
} -result {ok 5 20 30 1.5 ok ok ok ok}

tcltest::test equations-scaling-module {at 64 cells the load of each of N modules follows Table 6.6 and doubles exactly with N} -body {
    # Table 6.5 cell, 41.6 + j88.3 ohm; Q = 16, 8, 4 cells a module
    set result {}
    set previous {}
    foreach modules {4 8 16} tabled {{2.6 5.5} {5.2 11} {10.4 22}} {
        set zopt [viocomb::equations::module_zopt {41.6 88.3} 64 $modules]
        lappend result [equations_test::near $zopt $tabled 0.01]
        if {$previous ne ""} {
            lappend result [equations_test::near [math::complexnumbers::/ $zopt $previous] {2 0} 1e-9]
        }
        set previous $zopt
    }
    set result
} -result {ok ok ok ok ok}

tcltest::test equations-scaling-zero-cells {zero cells fail, naming the count} -body {
    viocomb::equations::scale {po_dbm 10} 0
} -returnCodes error -result {cell count: must be positive, got 0.0}

tcltest::test equations-scaling-garbled-zopt {a garbled Zopt fails, naming it} -body {
    viocomb::equations::scale {zopt_ohm {67 j57}} 2
} -returnCodes error -result {zopt_ohm im: not a number: 'j57'}

tcltest::test equations-scaling-unequal-modules {cells that do not split into equal modules fail} -body {
    viocomb::equations::module_zopt {41.6 88.3} 64 3
} -returnCodes error -result {modules: 64.0 cells do not split into 3.0 equal modules}

# ---- cell count and combined power (6.12, 6.15) ----

tcltest::test equations-count-hand {equation 6.13 of the thesis: 1259 mW at 0.63 from 31.6 mW cells gives Q = 16, 8 and 4 for N = 4, 8 and 16} -body {
    # 1259 / (0.63 x 31.6) = 63.2, over N and rounded up
    lmap modules {4 8 16} {viocomb::equations::cell_count 1259e-3 $modules 0.63 31.6e-3}
} -result {16 8 4}

tcltest::test equations-count-whole {a power of exactly four cells needs four, not five} -body {
    list [viocomb::equations::cell_count [expr {4*0.7*10.89e-3}] 1 0.7 10.89e-3] \
        [viocomb::equations::cell_count [expr {4.001*0.7*10.89e-3}] 1 0.7 10.89e-3]
} -result {4 5}

tcltest::test equations-count-bad-efficiency {an efficiency above 1 fails, naming it} -body {
    viocomb::equations::cell_count 0.1 1 1.2 0.01
} -returnCodes error -result {efficiency: 1.2 is above 1}

tcltest::test equations-combined-hand {equation 6.15: 31.6 mW x 8 x 8 x 0.64 = 1294 mW, 31.1 dBm} -body {
    set power [viocomb::equations::combined_power 31.6e-3 8 8 0.64]
    list [equations_test::near $power 1.2943 1e-3] [format %.1f [expr {10*log10($power/1e-3)}]]
} -result {ok 31.1}

# ---- the shunt spiral: parallel and series form, efficiency, resonance ----

tcltest::test equations-shunt-parallel-hand {four cells' Zopt 16.82 + j14.41 ohm: RA 29.17 ohm, 182.1 pH in parallel form, 77.1 pH in series form} -body {
    # |Z|^2 = 490.57; RA = 490.57/16.82 = 29.166; X = 490.57/14.41 = 34.04 ohm,
    # over 2 pi 29.75 GHz = 182.1 pH; series 14.41 ohm is 77.09 pH
    lassign [viocomb::equations::parallel {16.82 14.41} $equations_test::f] ra lp
    set ls [viocomb::equations::series_inductance {16.82 14.41} $equations_test::f]
    list [equations_test::near $ra 29.166 1e-3] [equations_test::near $lp 182.1e-12 1e-3] \
        [equations_test::near $ls 77.09e-12 1e-3] [equations_test::near [expr {$lp/$ls}] [expr {1 + (16.82/14.41)**2}] 1e-9]
} -result {ok ok ok ok}

tcltest::test equations-shunt-series-past {the series form is no substitute: 77.1 pH misses 182.1 pH by far more than 10 %} -body {
    equations_test::near [viocomb::equations::series_inductance {16.82 14.41} $equations_test::f] \
        [viocomb::equations::shunt_inductance {16.82 14.41} $equations_test::f] 0.10
} -match glob -result {*expected*}

tcltest::test equations-shunt-capacitive {a load that needs a capacitor in parallel fails} -body {
    viocomb::equations::shunt_inductance {10 -5} $equations_test::f
} -returnCodes error -result {zopt: 10 -5 needs no shunt inductor, its parallel form is not inductive}

tcltest::test equations-shunt-efficiency-hand {equation 6.14 at RA 29.17 ohm, 182.1 pH, Q 22.7: x = 0.0378, eta = 0.9636} -body {
    # wL = 34.04 ohm; 29.17 / (22.7 x 34.04) = 0.03775; 1/1.03775 = 0.96362
    set eta [viocomb::equations::shunt_efficiency 29.17 182.1e-12 22.7 $equations_test::f]
    list [equations_test::near $eta 0.96362 1e-3] [equations_test::near [expr {1/$eta - 1}] 0.03775 1e-3]
} -result {ok ok}

tcltest::test equations-shunt-efficiency-sense {a higher Q gives a higher efficiency, in both orders of the call} -body {
    set low [viocomb::equations::shunt_efficiency 29.17 182.1e-12 12 $equations_test::f]
    set high [viocomb::equations::shunt_efficiency 29.17 182.1e-12 24 $equations_test::f]
    list [expr {$high > $low}] [expr {[viocomb::equations::greatest [list q24 $high q12 $low]] eq "q24"}] \
        [expr {[viocomb::equations::greatest [list q12 $low q24 $high]] eq "q24"}]
} -result {1 1 1}

tcltest::test equations-shunt-efficiency-bad {a zero Q fails, naming it} -body {
    viocomb::equations::shunt_efficiency 29.17 182.1e-12 0 $equations_test::f
} -returnCodes error -result {q: must be positive, got 0.0}

tcltest::test equations-efficiency-points {at RA/wL = 2.65 the tabled Q of 12 and 24 give -0.867 and -0.455 dB; the thesis' -0.72 and -0.36 dB are printed beside them} -body {
    set result {}
    foreach q {12 24} thesis {-0.72 -0.36} {
        # RA/wL = 2.65 with wL = 1 ohm: 10 log(1/(1 + 2.65/12)) = -0.867 dB, 2.65/24 gives -0.455 dB
        set l [expr {1.0/$equations_test::w}]
        set db [expr {10*log10([viocomb::equations::shunt_efficiency 2.65 $l $q $equations_test::f])}]
        puts [format "efficiency point Q %d: tool %.3f dB, thesis section 6.3 %.2f dB (not asserted)" $q $db $thesis]
        lappend result [format %.3f $db]
    }
    set result
} -result {-0.867 -0.455}

tcltest::test equations-match-hand {equation 2.7: 29.16 to 50 ohm with Q 22.7 gives 0.9641, in either direction} -body {
    # ratio 1.7147, sqrt(0.7147) = 0.8454, 1/(1 + 0.8454/22.7) = 0.96410
    list [equations_test::near [viocomb::equations::match_efficiency 29.16 50 22.7] 0.96410 1e-3] \
        [equations_test::near [viocomb::equations::match_efficiency 50 29.16 22.7] 0.96410 1e-3]
} -result {ok ok}

tcltest::test equations-resonance-hand {182.1 pH with four cells' 154.8 fF resonates at 29.98 GHz} -body {
    # 1/(2 pi sqrt(182.1e-12 x 154.76e-15)) = 1/(2 pi x 5.3086e-12) = 29.98 GHz
    equations_test::near [viocomb::equations::resonance 182.1e-12 154.76e-15] 29.980e9 1e-3
} -result ok

tcltest::test equations-resonance-bad {a zero capacitance fails, naming it} -body {
    viocomb::equations::resonance 182.1e-12 0
} -returnCodes error -result {c: must be positive, got 0.0}

# ---- the Lo4 trend of Table 6.6 ----

tcltest::test equations-lo4-trend {Im(Zopt)/w of Table 6.6 at 30 GHz gives 30, 60 and 120 pH within 5 %, each twice the one before within 1 %} -body {
    set result {}
    set previous {}
    foreach zopt {{2.6 5.5} {5.2 11} {10.4 22}} tabled {30e-12 60e-12 120e-12} {
        set l [viocomb::equations::series_inductance $zopt 30e9]
        puts [format "Lo4 at %s ohm: %.1f pH series form (Table 6.6 %.0f pH), %.1f pH parallel form" \
            $zopt [expr {$l*1e12}] [expr {$tabled*1e12}] [expr {[viocomb::equations::shunt_inductance $zopt 30e9]*1e12}]]
        lappend result [equations_test::near $l $tabled 0.05]
        if {$previous ne ""} {
            lappend result [equations_test::near [expr {$l/$previous}] 2.0 0.01]
        }
        set previous $l
    }
    set result
} -result {ok ok ok ok ok}

tcltest::test equations-lo4-past {an Lo4 5.5 % off the table and a ratio of 2.03 fail their limits} -body {
    list [equations_test::near [expr {1.055*30e-12}] 30e-12 0.05] [equations_test::near 2.03 2.0 0.01]
} -match glob -result {{*expected 30e-12} {2.03, expected 2.0}}

# ---- PAE of cascaded blocks and combining efficiency ----

tcltest::test equations-pae-two-stage-hand {equation 2.8: stages of 30 % and 40 % PAE and 10 dB each give 38.82 %} -body {
    # Pin 1, 10 and 100 mW; PDC 9/0.3 = 30 and 90/0.4 = 225 mW; 99/255 = 0.38824
    equations_test::near [viocomb::equations::pae_two_stage 0.3 10 0.4 10] 0.388235 1e-3
} -result ok

tcltest::test equations-pae-cascade-hand {equation 6.2 with networks: split 0.9, 10 and 10 at 50 %, networks 0.8 and 0.5 give 21.60 %} -body {
    # Pin 1 mW, 0.9 mW into PM1, 9 mW out (18 mW DC), 7.2 mW into PM2, 72 mW out (144 mW DC), 36 mW out
    equations_test::near [viocomb::equations::pae_cascade {{10 0.5 0.8} {10 0.5 0.5}} 0.9] [expr {35.0/162}] 1e-3
} -result ok

tcltest::test equations-pae-forms-agree {equation 6.2 with each stage's output efficiency PAE/(1 - 1/G) gives the figure of 2.8} -body {
    equations_test::near [viocomb::equations::pae_cascade [list [list 10 [expr {0.3/0.9}] 1] [list 10 [expr {0.4/0.9}] 1]]] \
        [viocomb::equations::pae_two_stage 0.3 10 0.4 10] 1e-9
} -result ok

tcltest::test equations-pae-order {the stages' order matters: the better stage last gives the higher PAE, in both orders} -body {
    set better_last [viocomb::equations::pae_two_stage 0.2 10 0.4 10]
    set better_first [viocomb::equations::pae_two_stage 0.4 10 0.2 10]
    list [viocomb::equations::greatest [list last $better_last first $better_first]] \
        [viocomb::equations::greatest [list first $better_first last $better_last]]
} -result {last last}

tcltest::test equations-pae-garbled-block {a block without its network gain fails} -body {
    viocomb::equations::pae_cascade {{10 0.5}}
} -returnCodes error -result {block: expected {gain efficiency network_gain}, got '10 0.5'}

tcltest::test equations-combining-hand {equal inputs (3.4 to 3.10): 25 and 100 ohm on a 50 ohm load line give 0.5 each, a match gives the intrinsic 0.9} -body {
    list [equations_test::near [viocomb::equations::combining_efficiency 25 50] 0.5 1e-9] \
        [equations_test::near [viocomb::equations::combining_efficiency 100 50] 0.5 1e-9] \
        [equations_test::near [viocomb::equations::combining_efficiency {30 40} {30 40} 0.9] 0.9 1e-9]
} -result {ok ok ok}

tcltest::test equations-combining-bad {a load without resistance fails} -body {
    viocomb::equations::combining_efficiency {0 10} 50
} -returnCodes error -result {zin, zopt: must have a positive resistance}

# ---- picks ----

tcltest::test equations-least-orders {the least of unequal values in both orders, the first of equal ones} -body {
    list [viocomb::equations::least {a 1 b 2}] [viocomb::equations::least {b 2 a 1}] \
        [viocomb::equations::greatest {a 1 b 2}] [viocomb::equations::greatest {b 2 a 1}] \
        [viocomb::equations::least {a 1 b 1}] [viocomb::equations::least {b 1 a 1}]
} -result {a a b b a b}

tcltest::test equations-least-garbled {a garbled value and no values fail} -body {
    list [catch {viocomb::equations::least {a 1 b x}} message] $message \
        [catch {viocomb::equations::least {}} message] $message
} -result {1 {b: not a number: 'x'} 1 {no values to pick from}}

tcltest::test equations-worst-corner {the corner of least Po is the one rated, whichever order the corners come in} -body {
    set corners [dict get $equations_test::tech corners]
    set ordered [dict create slow_low [dict get $corners slow_low] fast_high [dict get $corners fast_high]]
    set reversed [dict create fast_high [dict get $corners fast_high] slow_low [dict get $corners slow_low]]
    set result {}
    foreach set [list $corners $ordered $reversed] {
        set tech [dict replace $equations_test::tech corners $set]
        lappend result [dict get [viocomb::equations::rate \
            [viocomb::equations::read_requirement [file join $root specs vsat_driver.tcl]] $tech {2.2 2.6}] worst]
    }
    set result
} -result {slow_low slow_low slow_low}

# ---- Zopt of one, two and four cells against the load-pull ----

proc equations_test::predicted {count} {
    dict get [viocomb::equations::scale [slow_low 1] $count] zopt_ohm
}

foreach equations_count {1 2 4} {
    tcltest::test equations-zopt-$equations_count "Zopt of $equations_count cells, Zcell/Q from the one-cell data, within 30 % of the load-pull at slow_low as complex values" -body {
        set predicted [equations_test::predicted $::equations_count]
        set simulated [dict get [equations_test::slow_low $::equations_count] zopt_ohm]
        set error [viocomb::equations::zopt_error $predicted $simulated]
        puts [format "Zopt of %d cells: predicted %.2f%+.2fj, load-pull %.2f%+.2fj ohm, error %.1f %%" \
            $::equations_count {*}$predicted {*}$simulated [expr {100*$error}]]
        expr {$error <= 0.30}
    } -result 1
}

tcltest::test equations-zopt-conjugate {a conjugated Zopt fails the 30 % comparison at one, two and four cells} -body {
    lmap count {1 2 4} {
        set error [viocomb::equations::zopt_error [math::complexnumbers::conj [equations_test::predicted $count]] \
            [dict get [equations_test::slow_low $count] zopt_ohm]]
        expr {$error <= 0.30}
    }
} -result {0 0 0}

tcltest::test equations-zopt-factor-two {a Zopt twice or half the prediction fails the 30 % comparison} -body {
    lmap count {1 2 4} {
        set predicted [equations_test::predicted $count]
        set simulated [dict get [equations_test::slow_low $count] zopt_ohm]
        list [expr {[viocomb::equations::zopt_error [math::complexnumbers::* $predicted {2 0}] $simulated] <= 0.30}] \
            [expr {[viocomb::equations::zopt_error [math::complexnumbers::/ $predicted {2 0}] $simulated] <= 0.30}]
    }
} -result {{0 0} {0 0} {0 0}}

tcltest::test equations-zopt-past {29 % off passes and 31 % off fails, in either direction} -body {
    set simulated {32.19 29.1}
    lmap factor {1.29 1.31 0.71 0.69} {
        expr {[viocomb::equations::zopt_error [math::complexnumbers::* $simulated [list $factor 0]] $simulated] <= 0.30}
    }
} -result {1 0 1 0}

tcltest::test equations-zopt-missing {a load-pull Zopt of one figure too many fails, naming it} -body {
    viocomb::equations::zopt_error {34 29} {34 29 1}
} -returnCodes error -result {simulated: expected {re im}, got '34 29 1'}

# ---- shunt-spiral loss against ngspice ----

# RA in parallel with the shunt spiral, driven by 1 A at 29.75 GHz; eta = P(RA)/P(in)
proc equations_test::shunt_deck {ra spiral} {
    dict with spiral {}
    set lines [list "shunt spiral loss" \
        ".include [file join $::root models inductor2.lib]" \
        "i1 0 lossy dc 0 ac 1" "ra lossy 0 $ra" "x1 lossy 0 0 inductor2 w=$w s=$s d=$d nr_r=$nr_r f0=29.75e9" \
        "i2 0 lossless dc 0 ac 1" "rb lossless 0 $ra" "l2 lossless 0 $leff" \
        ".control" "set num_threads=1" "ac lin 1 29.75e9 29.75e9"]
    foreach node {lossy lossless} {
        lappend lines "let pin_$node = 0.5*real(v($node))" "let pra_$node = 0.5*mag(v($node))^2/$ra" \
            "print pin_$node pra_$node"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

set equations_row [lindex [dict get [viocomb::equations::rate \
    [viocomb::equations::read_requirement [file join $root specs vsat_driver.tcl]] $equations_test::tech {2.2 2.6}] rows] 2]
set equations_shunt [run_spice equations_shunt [equations_test::shunt_deck [dict get $equations_row ra_ohm] [dict get $equations_row spiral]]]

tcltest::test equations-shunt-loss-spice {x = 1/eta - 1 of four cells' shunt spiral by equation 6.14 within 30 % (floor 0.02) of ngspice with the inductor2 model; the lossless spiral gives eta = 1} -body {
    set figures [dict get $equations_shunt figures]
    set lossy [expr {[dict get $figures pra_lossy]/[dict get $figures pin_lossy]}]
    set lossless [expr {[dict get $figures pra_lossless]/[dict get $figures pin_lossless]}]
    set simulated [expr {1/$lossy - 1}]
    set predicted [expr {1/[dict get $equations_row eta_shunt] - 1}]
    puts [format "shunt loss of four cells (RA %.2f ohm, %.1f pH, Q %.1f): x predicted %.4f, ngspice %.4f; lossless eta %.5f" \
        [dict get $equations_row ra_ohm] [expr {[dict get $equations_row l_parallel]*1e12}] \
        [dict get $equations_row spiral q] $predicted $simulated $lossless]
    list [viocomb::equations::loss_within $predicted $simulated] [expr {abs($lossless - 1) < 1e-3}] \
        [dict get $equations_shunt errors]
} -result {1 1 {}}

tcltest::test equations-shunt-loss-double {an x twice the simulated one fails the comparison} -body {
    set figures [dict get $equations_shunt figures]
    set simulated [expr {[dict get $figures pin_lossy]/[dict get $figures pra_lossy] - 1}]
    viocomb::equations::loss_within [expr {2*$simulated}] $simulated
} -result 0

tcltest::test equations-shunt-loss-half {an x half the simulated one fails the comparison} -body {
    set figures [dict get $equations_shunt figures]
    set simulated [expr {[dict get $figures pin_lossy]/[dict get $figures pra_lossy] - 1}]
    viocomb::equations::loss_within [expr {$simulated/2}] $simulated
} -result 0

tcltest::test equations-shunt-loss-past {30 % and the 0.02 floor: just inside passes, just past fails} -body {
    list [viocomb::equations::loss_within 0.259 0.2] [viocomb::equations::loss_within 0.261 0.2] \
        [viocomb::equations::loss_within 0.0599 0.04] [viocomb::equations::loss_within 0.0601 0.04]
} -result {1 0 1 0}

tcltest::test equations-shunt-loss-garbled {a garbled simulated loss fails, naming it} -body {
    viocomb::equations::loss_within 0.04 {}
} -returnCodes error -result {simulated: not a number: ''}

# ---- the requirement ----

proc equations_test::requirement {args} {
    set requirement [viocomb::equations::read_requirement [file join $::root specs vsat_driver.tcl]]
    foreach {field value} $args {
        if {$value eq "-"} {
            dict unset requirement $field
        } else {
            dict set requirement $field $value
        }
    }
    viocomb::equations::rate $requirement $equations_test::tech {2.2 2.6}
}

tcltest::test equations-requirement-vsat {the VSAT driver needs four cells at slow_low} -body {
    set rating [equations_test::requirement]
    list [dict get $rating worst] [dict get $rating pick] [dict get $rating margin_met]
} -result {slow_low 4 1}

foreach {equations_name equations_edit equations_message} {
    missing     {gain_db -}              {requirement field gain_db: missing}
    garbled     {psat_dbm 13dBm}         {requirement field psat_dbm: value: not a number: '13dBm'}
    unknown     {psat_dB 13}             {requirement field psat_dB: unknown}
    band-order  {band_ghz {30 29.5}}     {requirement field band_ghz: low 30.0 is above high 29.5}
    band-pair   {band_ghz 29.75}         {requirement field band_ghz: expected {low high}, got '29.75'}
    band-off    {band_ghz {60 61}}       {requirement field band_ghz: 60.0 to 61.0 GHz does not hold the technology data's 29.75 GHz}
    pae-range   {pae_pct 120}            {requirement field pae_pct: value: 120.0 is above 99.9}
    load-range  {load_ohm 0}             {requirement field load_ohm: value: 0.0 is below 1}
    supply      {vcc_v {2.2 3.3}}        {requirement field vcc_v: 2.2 to 3.3 V lies outside the characterised 2.2 to 2.6 V}
    power       {psat_dbm 19.3}          {requirement field psat_dbm: 19.3 dBm is more than 8 cells give at slow_low, 18.98 dBm}
    gain        {gain_db 15}             {requirement field gain_db: 15 dB is more than the cell's small-signal gain at slow_low, 14.59 dB}
    pae         {pae_pct 31}             {requirement field pae_pct: 31 % is more than the cell's peak PAE at slow_low, 30.5 %}
} {
    tcltest::test equations-requirement-$equations_name "a requirement with $equations_edit stops with the field named" -body {
        equations_test::requirement {*}$::equations_edit
    } -returnCodes error -result $equations_message
}

tcltest::test equations-requirement-power-past {18.97 dBm is within what eight cells give (18.98 dBm), 18.99 dBm is not} -body {
    list [catch {equations_test::requirement psat_dbm 18.97}] [catch {equations_test::requirement psat_dbm 18.99}]
} -result {0 1}

tcltest::test equations-requirement-odd {a requirement of an odd number of words fails} -body {
    viocomb::equations::check_requirement {name vsat_driver band_ghz}
} -returnCodes error -result {requirement: not a list of field value pairs}

# ---- the command ----

proc equations_test::command {spec} {
    set status [catch {exec tclsh [file join $::root bin viocomb] equations $spec 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

tcltest::test equations-command-vsat {viocomb equations prints the table and the count of the VSAT driver} -body {
    lassign [equations_test::command [file join $root specs vsat_driver.tcl]] status output
    list $status [regexp {(?n)^cells: 4, } $output] [regexp {(?n)^4\s+15.51 \+ j14.49\s+16.34 \+ j15.82\s+6.9\s} $output]
} -result {0 1 1}

tcltest::test equations-command-garbled {a garbled requirement file stops the command with the reason and prints no table} -body {
    equations_test::command [file join $equations_test::cases requirement_garbled.tcl]
} -match glob -result {1 {viocomb: requirement: *requirement_garbled.tcl is not a list of field value pairs}}

tcltest::test equations-command-impossible {too much power stops the command, naming psat_dbm, and prints no table} -body {
    equations_test::command [file join $equations_test::cases requirement_too_much_power.tcl]
} -match glob -result {1 {viocomb: requirement field psat_dbm: 20 dBm is more than 8 cells give*}}

tcltest::test equations-command-missing {a missing requirement file stops the command} -body {
    equations_test::command [file join $equations_test::cases no_such_requirement.tcl]
} -match glob -result {1 {viocomb: *no_such_requirement.tcl: cannot be read}}

# ---- the technology data ----

proc equations_test::tech_copy {name edit} {
    set text [viocomb::equations::read_file [file join $::root tech sg13g2_cascode.tcl]]
    set folder [file join $::root build tests equations_tech_$name]
    file mkdir $folder
    set file [file join $folder sg13g2_cascode.tcl]
    set channel [open $file w]
    puts -nonewline $channel [string map $edit $text]
    close $channel
    return $file
}

tcltest::test equations-tech-missing-figure {technology data whose cell lacks Cout fails, naming the corner and the figure} -body {
    viocomb::equations::read_tech [equations_test::tech_copy missing {"cout_ff 34.62" ""}]
} -returnCodes error -match glob -result {technology data *: corner slow_low has no cout_ff}

tcltest::test equations-tech-garbled {technology data cut short fails} -body {
    viocomb::equations::read_tech [equations_test::tech_copy garbled {"slow_low \{" "slow_low \{\{"}]
} -returnCodes error -match glob -result {technology data *}
