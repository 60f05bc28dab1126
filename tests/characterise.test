source [file join $root benches characterise characterise.tcl]
namespace import -force math::complexnumbers::complex

set loadpull [file join $root benches characterise loadpull.sp]
set toml_corners [characterise::corners [characterise::read_file [file join $root signoff cells.toml]]]

namespace eval hand {
    namespace import ::math::complexnumbers::*
    variable w [expr {2*acos(-1)*29.75e9}]
}

# the linear test circuit: 100 mS into 200 ohm and 30 fF, 20 mA DC, input 26.6 - j23.8 ohm
proc hand::figures {pavs_dbm vdd ncell rload lload} {
    variable w
    set zin [complex 26.6 -23.8]
    set emf [complex [expr {sqrt(0.4*10**($pavs_dbm/10.0))}] 0]
    set zsource [complex [expr {50.0/$ncell}] 0]
    set ycmatch [complex 0 [expr {$w*123e-15*$ncell}]]
    set zlmatch [complex 0 [expr {$w*217e-12/$ncell}]]
    set zcells [/ $zin [complex $ncell 0]]
    set branch [+ $zlmatch $zcells]
    set node [/ [complex 1 0] [+ $ycmatch [/ [complex 1 0] $branch]]]
    set vnode [* $emf [/ $node [+ $zsource $node]]]
    set vin [* $vnode [/ $zcells $branch]]
    set iin [/ $vin $zcells]
    set yout [complex [expr {$ncell/200.0}] [expr {$w*30e-15*$ncell}]]
    set yload [complex [expr {1.0/$rload}] [expr {-1.0/($w*$lload)}]]
    set vout [/ [* [complex [expr {-0.1*$ncell}] 0] $vin] [+ $yout $yload]]
    set iout [* $vout $yload]
    set pout [expr {0.5*[mod $vout]**2/$rload}]
    set pin [expr {0.5*[real [* $vin [conj $iin]]]}]
    set icc [expr {$ncell*(0.02 + $vdd/200.0)}]
    dict create po_dbm [expr {10*log10($pout/1e-3)}] gp_db [expr {10*log10($pout/$pin)}] \
        eff_pct [expr {100*$pout/($vdd*$icc)}] pae_pct [expr {100*($pout - $pin)/($vdd*$icc)}] \
        icc_ma [expr {1e3*$icc}] vmax_v [mod $vout] imax_ma [expr {1e3*[mod $iout]}] \
        zin_ohm [/ $zin [complex $ncell 0]] cout_ff [expr {30.0*$ncell}]
}

# conjugate of the output admittance, as rload and lload
proc hand::optimum {ncell} {
    variable w
    list [expr {200.0/$ncell}] [expr {1.0/($w*$w*30e-15*$ncell)}]
}

proc apart {value expected} {
    if {[llength $expected] == 2} {
        set difference [math::complexnumbers::mod [math::complexnumbers::- $value $expected]]
        return [expr {$difference/[math::complexnumbers::mod $expected]}]
    }
    expr {abs($value - $expected)/abs($expected)}
}

proc close_to {value expected fraction} {
    if {[apart $value $expected] <= $fraction} {
        return ok
    }
    return "$value, expected $expected"
}

# the linear cell's operating point at typical, 20 mA and 2.4 V across 200 ohm, on the linear chain
set linear_operating {ichain_ma 2.4 ic_cell_ma 32.0 cas_v 1.6 bias_v 0.9}

# a 3 x 3 grid centred on the conjugate match of one cell, two steps of the sweep, run once a cell count
proc linear_run {ncell} {
    global linear_runs
    if {![info exists linear_runs($ncell)]} {
        lassign [hand::optimum 1] rload lload
        set saved $characterise::grid
        set characterise::grid [list rload_ohm [list [expr {$rload/sqrt(2)}] $rload [expr {$rload*sqrt(2)}]] \
            lload_ph [list [expr {0.8e12*$lload}] [expr {1e12*$lload}] [expr {1.25e12*$lload}]]]
        set linear_runs($ncell) [characterise::run $::loadpull [file join $::root build tests characterise_linear_$ncell] \
            [file join $::root tests cases characterise_linear.spice] $::toml_corners [list [list typical $ncell]] 3 \
            [dict create typical $::linear_operating] {steps 2}]
        set characterise::grid $saved
    }
    dict get $linear_runs($ncell) typical $ncell
}

proc close_db {value expected difference} {
    if {abs($value - $expected) <= $difference} {
        return ok
    }
    return "$value, expected $expected"
}

proc linear_check {ncell names fraction} {
    set found [linear_run $ncell]
    set vdd [dict get $::toml_corners typical vdd]
    lassign [hand::optimum $ncell] rload lload
    set expected [hand::figures [dict get $found pavs_dbm] $vdd $ncell $rload $lload]
    set result {}
    foreach name $names {
        if {[string match *_db* $name]} {
            lappend result [close_db [dict get $found $name] [dict get $expected $name] 0.05]
        } else {
            lappend result [close_to [dict get $found $name] [dict get $expected $name] $fraction]
        }
    }
    return $result
}

# linear test circuit against hand figures
tcltest::test characterise-linear-zopt {the best load is the conjugate of the output admittance} -body {
    lassign [hand::optimum 1] rload lload
    close_to [dict get [linear_run 1] zopt_ohm] [characterise::load $rload $lload] 0.03
} -result ok

tcltest::test characterise-linear-zopt-not-conjugated {the hand Zopt and its conjugate are told apart} -body {
    lassign [hand::optimum 1] rload lload
    set zload [characterise::load $rload $lload]
    expr {[apart [dict get [linear_run 1] zopt_ohm] [math::complexnumbers::conj $zload]] > 0.5}
} -result 1

tcltest::test characterise-linear-power {Po, Gp, efficiency, PAE and Icc at the top step} -body {
    list [dict get [linear_run 1] pavs_dbm] {*}[linear_check 1 {po_dbm gp_db eff_pct pae_pct icc_ma} 0.01]
} -result {-18 ok ok ok ok ok}

tcltest::test characterise-linear-load-line {Vmax, Imax and Vmax/Imax against the load} -body {
    set found [linear_run 1]
    lassign [hand::optimum 1] rload lload
    list {*}[linear_check 1 {vmax_v imax_ma} 0.01] \
        [close_to [expr {1e3*[dict get $found vmax_v]/[dict get $found imax_ma]}] [math::complexnumbers::mod [characterise::load $rload $lload]] 0.01] \
        [close_to [expr {0.5*[dict get $found vmax_v]*[dict get $found imax_ma]*1e-3*cos([math::complexnumbers::arg [dict get $found zopt_ohm]])}] \
            [expr {1e-3*10**([dict get $found po_dbm]/10.0)}] 0.01]
} -result {ok ok ok ok}

tcltest::test characterise-linear-zin-cout {Zin at the first step and Cout from Y22} -body {
    set found [linear_run 1]
    list [close_to [dict get $found zin_ohm] {26.6 -23.8} 0.01] [close_to [dict get $found cout_ff] 30.0 0.01]
} -result {ok ok}

tcltest::test characterise-linear-two-cells {two cells: Zopt halves, Po doubles, Zin halves and Cout doubles} -body {
    set found [linear_run 2]
    set one [linear_run 1]
    lassign [hand::optimum 2] rload lload
    list [close_to [dict get $found zopt_ohm] [characterise::load $rload $lload] 0.03] \
        [close_db [dict get $found po_dbm] [expr {[dict get $one po_dbm] + 10*log10(2)}] 0.05] \
        {*}[linear_check 2 {zin_ohm cout_ff} 0.01]
} -result {ok ok ok ok}

# figures from phasors by hand: 1 V across 100 ohm and 10 mA in phase, 0.1 V and 2 mA at the input
proc steps {args} {
    set lines {}
    set step 0
    foreach {vout iout vin iin icc} $args {
        lappend lines "step $step pavs_dbm [expr {-20 + 2*$step}] vout $vout 0 iout [expr {-$iout}] 0 vin $vin 0 iin $iin 0 icc $icc cas 1.63 bias 0.92"
        incr step
    }
    return "vdd_v = 2\nic_cell_ma = 8.27\nbias_v = 0.92\ncas_v = 1.63\ny22_re_s = 0.001\ny22_im_s = [expr {2*acos(-1)*29.75e9*40e-15}]\n[join $lines \n]\n"
}

tcltest::test characterise-figures-hand {the figures of two hand-written steps} -body {
    set found [characterise::figures [characterise::parse [steps 0.5 5e-3 0.05 1e-3 0.01 1 10e-3 0.1 2e-3 0.02] 2]]
    dict map {name value} [dict remove $found zin_ohm] { format %.4g $value }
} -result {po_dbm 6.99 pin_dbm -10 pavs_dbm -18 gp_db 16.99 gp_ss_db 16.99 pae_pct 12.25 pae_peak_pct 12.25 eff_pct 12.5 icc_ma 20 vmax_v 1 imax_ma 10 cout_ff 40}

tcltest::test characterise-figures-phase {a phase shared by input voltage and current leaves Zin real} -body {
    set phasor_log "vdd_v = 2\nic_cell_ma = 8.27\nbias_v = 0.92\ncas_v = 1.63\ny22_re_s = 0\ny22_im_s = 0\nstep 0 pavs_dbm -20 vout 1 0 iout -0.01 0 vin 0 0.1 iin 0 0.002 icc 0.02 cas 1.63 bias 0.92\n"
    lmap part [dict get [characterise::figures [characterise::parse $phasor_log 1]] zin_ohm] { format %.4f $part }
} -result {50.0000 0.0000}

tcltest::test characterise-figures-psat-early {Psat at the first of two steps, the output falling} -body {
    dict get [characterise::figures [characterise::parse [steps 1 10e-3 0.1 2e-3 0.02 0.5 5e-3 0.05 1e-3 0.01] 2]] pavs_dbm
} -result -20

tcltest::test characterise-figures-psat-late {Psat at the second of two steps, the output rising} -body {
    dict get [characterise::figures [characterise::parse [steps 0.5 5e-3 0.05 1e-3 0.01 1 10e-3 0.1 2e-3 0.02] 2]] pavs_dbm
} -result -18

tcltest::test characterise-figures-no-input-power {a step with no power into the input fails} -body {
    characterise::figures [characterise::parse [steps 1 10e-3 0 0 0.02] 1]
} -returnCodes error -match glob -result {step 0: *must all be positive}

tcltest::test characterise-figures-no-supply {a step with no supply current fails} -body {
    characterise::figures [characterise::parse [steps 1 10e-3 0.1 2e-3 0] 1]
} -returnCodes error -match glob -result {step 0: *must all be positive}

# the sweep to +12 dBm and the best point over the steps to +6 dBm
proc indices {count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} {
        lappend list $index
    }
    return $list
}

proc sweep_log {vouts {iccs {}}} {
    set values {}
    foreach vout $vouts icc $iccs {
        lappend values $vout [expr {$vout/100.0}] 0.1 2e-3 [expr {$icc eq "" ? 0.02 : $icc}]
    }
    steps {*}$values
}

tcltest::test characterise-sweep-steps {the sweep from -20 to +12 dBm in 2 dB holds 17 steps, and a 17-step log parses} -body {
    set vouts [lmap step [indices 17] { expr {0.1*($step + 1)} }]
    list [characterise::steps] [llength [dict get [characterise::parse [sweep_log $vouts] 17] steps]]
} -result {17 17}

tcltest::test characterise-sweep-short {a log of 14 steps fails against the 17 of the sweep} -body {
    characterise::parse [sweep_log [lmap step [indices 14] { expr {0.1*($step + 1)} }]] [characterise::steps]
} -returnCodes error -result {14 step lines, 17 expected}

# 1.4 V into 100 ohm at step 13 (+6 dBm): 0.5 x 1.4 x 14 mA = 9.8 mW, 9.912 dBm
tcltest::test characterise-best-steps-rising {Psat at +6 dBm when Po rises to +12 dBm} -body {
    set found [characterise::figures [characterise::parse [sweep_log [lmap step [indices 17] { expr {0.1*($step + 1)} }]] 17]]
    list [dict get $found pavs_dbm] [format %.3f [dict get $found po_dbm]]
} -result {6 9.912}

# Po peaks at step 5 (-10 dBm) among the first 14 and is greater still at step 15; the supply
# current of step 15 gives it the greatest PAE as well
tcltest::test characterise-best-steps-later-greater {a greater Po and PAE after +6 dBm move neither Psat nor peak PAE} -body {
    set vouts {0.5 0.6 0.7 0.8 0.9 1.5 1.4 1.3 1.2 1.1 1.0 1.0 1.0 1.0 1.0 3.0 1.0}
    set iccs [lrepeat 17 0.02]
    lset iccs 15 0.021
    set run [characterise::parse [sweep_log $vouts $iccs] 17]
    set found [characterise::figures $run]
    set drive [characterise::drive $run]
    # peak PAE at step 5 by hand: (11.25 - 0.1) mW / (2 V x 20 mA) = 27.875 %
    list [dict get $found pavs_dbm] [format %.3f [dict get $found po_dbm]] [format %.3f [dict get $found pae_peak_pct]] \
        [format %.3f [lindex [dict get $drive po_dbm] 15]]
} -result {-10 10.512 27.875 16.532}

tcltest::test characterise-best-steps-none {a run without a step at or below +6 dBm fails} -body {
    set saved $characterise::best_top_dbm
    set characterise::best_top_dbm -21
    set status [catch {characterise::figures [characterise::parse [steps 1 10e-3 0.1 2e-3 0.02] 1]} message]
    set characterise::best_top_dbm $saved
    list $status $message
} -result {1 {no step at or below -21 dBm}}

# the drive table of a run
tcltest::test characterise-drive-hand {Po, Pin and Icc of every step by hand} -body {
    set drive [characterise::drive [characterise::parse [steps 1 10e-3 0.1 2e-3 0.02 0.5 5e-3 0.05 1e-3 0.03] 2]]
    dict map {name values} $drive { lmap value $values { format %.4g $value } }
} -result {po_dbm {6.99 0.9691} pin_dbm {-10 -16.02} icc_ma {20 30}}

tcltest::test characterise-drive-offset {a step driven off the sweep's power fails} -body {
    characterise::drive [characterise::parse [string map {"pavs_dbm -18" "pavs_dbm -17"} [steps 1 10e-3 0.1 2e-3 0.02 1 10e-3 0.1 2e-3 0.02]] 2]
} -returnCodes error -result {step 1: available power -17 dBm, -18 dBm expected}

tcltest::test characterise-parse-lines {the mean cas and bias of every step} -body {
    characterise::lines [characterise::parse [string map {"cas 1.63 bias 0.92\nstep 1" "cas 1.61 bias 0.918\nstep 1"} \
        [steps 1 10e-3 0.1 2e-3 0.02 1 10e-3 0.1 2e-3 0.02]] 2]
} -result {cas_v {1.61 1.63} bias_v {0.918 0.92}}

tcltest::test characterise-parse-garbled-cas {a step with a cas that is no number fails} -body {
    characterise::parse [string map {"cas 1.63" "cas 1.63V"} [steps 1 10e-3 0.1 2e-3 0.02]] 1
} -returnCodes error -result {step 0 cas: not a number: '1.63V'}

# drive tables written and read back: two corners on a 2 x 2 grid, every value its own
proc drive_result {} {
    set result [dict create]
    set offset 0
    foreach corner {slow_low typical} {
        foreach load {{60 410} {60 480} {75 410} {75 480}} {
            set table [dict create]
            foreach name {po_dbm pin_dbm icc_ma} scale {1.0 0.5 2.0} {
                dict set table $name [lmap step [indices 17] { expr {$scale*($step + $offset) + 0.123456} }]
            }
            dict set result $corner drive $load $table
            incr offset 3
        }
    }
    return $result
}

proc drive_read {text grid corners} {
    set reader [interp create -safe]
    set status [catch {$reader eval [list set data "\n$text\n"]} data]
    interp delete $reader
    if {$status} {
        error $data
    }
    characterise::read_drive [dict get $data drive] $grid $corners
}

set drive_grid {rload_ohm {60 75} lload_ph {410 480}}

tcltest::test characterise-drive-round-trip {unequal tables of two corners and four loads read back as written, to 4 digits} -body {
    set read [drive_read [characterise::drive_text [drive_result] "    "] $drive_grid {slow_low typical}]
    list [dict get $read sweep_dbm] \
        [lrange [dict get $read slow_low {60 410} po_dbm] 0 2] [lindex [dict get $read slow_low {75 480} pin_dbm] 16] \
        [lindex [dict get $read typical {60 480} icc_ma] 0] [lindex [dict get $read typical {75 480} po_dbm] 16]
} -result {{-20.0 12.0 2.0} {0.1235 1.123 2.123} 12.62 30.12 37.12}

tcltest::test characterise-drive-written {the written table: the sweep, a corner, a load and one line a figure} -body {
    join [lrange [split [characterise::drive_text [drive_result] ""] \n] 0 4] |
} -result "drive \{|    sweep_dbm {-20 12 2}|    slow_low \{|        {60 410} \{|            po_dbm {0.1235 1.123 2.123 3.123 4.123 5.123 6.123 7.123 8.123 9.123 10.12 11.12 12.12 13.12 14.12 15.12 16.12}"

tcltest::test characterise-drive-missing-step {a table with a step missing fails, naming corner, load and figure} -body {
    set result [drive_result]
    dict set result typical drive {75 410} icc_ma [lrange [dict get $result typical drive {75 410} icc_ma] 0 15]
    drive_read [characterise::drive_text $result ""] $drive_grid {slow_low typical}
} -returnCodes error -result {drive: typical {75 410} icc_ma holds 16 steps, 17 expected}

tcltest::test characterise-drive-garbled {a table with a value that is no number fails} -body {
    set text [string map {"0.1235 1.123 2.123" "0.1235 1.1z3 2.123"} [characterise::drive_text [drive_result] ""]]
    drive_read $text $drive_grid {slow_low typical}
} -returnCodes error -result {drive: slow_low {60 410} po_dbm: not a number: '1.1z3'}

tcltest::test characterise-drive-missing-load {a corner without a load of the grid fails} -body {
    set result [drive_result]
    dict unset result slow_low drive {60 480}
    drive_read [characterise::drive_text $result ""] $drive_grid {slow_low typical}
} -returnCodes error -result {drive: slow_low has no load {60 480}}

tcltest::test characterise-drive-foreign-load {a load that is no point of the grid fails} -body {
    drive_read [characterise::drive_text [drive_result] ""] {rload_ohm {60 75} lload_ph {410 490}} {slow_low typical}
} -returnCodes error -result {drive: slow_low holds the load '60 480', which is no point of the grid}

tcltest::test characterise-drive-missing-corner {tables without a corner fail} -body {
    drive_read [characterise::drive_text [drive_result] ""] $drive_grid {slow_low typical fast_high}
} -returnCodes error -result {drive: no table at fast_high}

tcltest::test characterise-drive-no-sweep {tables without their sweep fail} -body {
    drive_read [string map {"sweep_dbm {-20 12 2}" ""} [characterise::drive_text [drive_result] ""]] $drive_grid {slow_low}
} -returnCodes error -result {drive: no sweep_dbm}

# -0.7 dBm lies 0.65 of the step from -2 to 0 dBm
tcltest::test characterise-at-drive-hand {a value at -0.7 dBm between the steps of -2 and 0 dBm, rising and falling} -body {
    set rising [lmap step [indices 17] { expr {$step == 9 ? 1.5 : ($step == 10 ? 1.7 : 0.0)} }]
    set falling [lmap step [indices 17] { expr {$step == 9 ? 1.7 : ($step == 10 ? 1.5 : 0.0)} }]
    list [format %.4f [characterise::at_drive {-20 12 2} $rising -0.7]] [format %.4f [characterise::at_drive {-20 12 2} $falling -0.7]] \
        [characterise::at_drive {-20 12 2} $rising -2] [characterise::at_drive {-20 12 2} [indices 17] 12]
} -result {1.6300 1.5700 1.5 16.0}

tcltest::test characterise-at-drive-outside {just below -20 and just above +12 dBm fail} -body {
    list [catch {characterise::at_drive {-20 12 2} [indices 17] -20.01} one] $one [catch {characterise::at_drive {-20 12 2} [indices 17] 12.01} two] $two
} -result {1 {-20.01 dBm lies outside the sweep's -20 to 12 dBm} 1 {12.01 dBm lies outside the sweep's -20 to 12 dBm}}

tcltest::test characterise-at-drive-short {a list a step short fails} -body {
    characterise::at_drive {-20 12 2} [indices 16] 0
} -returnCodes error -result {16 values for a sweep of 17 steps}

# the stand-in's feeds against the chain's output resistance
tcltest::test characterise-feeds-standin {the stand-in takes 306 ohm on cas and 5.3 ohm on bias} -body {
    characterise::standin_feeds [characterise::read_file [file join $root benches characterise standin.inc]]
} -result {rcas_ohm 306.0 rbias_ohm 5.3}

tcltest::test characterise-feeds-missing {a stand-in without rbias_chain fails} -body {
    characterise::standin_feeds ".param rcas_chain=306\n"
} -returnCodes error -result {stand-in: .param rbias_chain found 0 times, once expected}

tcltest::test characterise-feeds-garbled {a resistance that is no number fails} -body {
    characterise::standin_feeds ".param rcas_chain=306ohm rbias_chain=5.3\n"
} -returnCodes error -result {stand-in rcas_chain: not a number: '306ohm'}

tcltest::test characterise-feeds-limits {1.9 % apart passes and 2.1 % fails, the stand-in above and below, on either line} -body {
    set chain {rcas_ohm 300.0 rbias_ohm 5.0}
    lmap feeds {{rcas_ohm 305.7 rbias_ohm 5.0} {rcas_ohm 306.3 rbias_ohm 5.0} {rcas_ohm 294.3 rbias_ohm 5.0} {rcas_ohm 293.7 rbias_ohm 5.0}
            {rcas_ohm 300.0 rbias_ohm 5.095} {rcas_ohm 300.0 rbias_ohm 5.105} {rcas_ohm 300.0 rbias_ohm 4.905} {rcas_ohm 300.0 rbias_ohm 4.895}} {
        llength [characterise::compare_feeds $feeds $chain]
    }
} -result {0 1 0 1 0 1 0 1}

tcltest::test characterise-feeds-message {a failing comparison names the line and both resistances} -body {
    characterise::compare_feeds {rcas_ohm 200.0 rbias_ohm 5.3} {rcas_ohm 306.0 rbias_ohm 5.3}
} -result {{rcas_ohm 200 ohm in the stand-in against 306 ohm on the chain, more than 0.02 apart}}

tcltest::test characterise-chain-resistance-linear {the deck on a chain of ideal sources behind 300 and 5 ohm} -body {
    set found [characterise::chain_resistances [file join $root benches characterise chain_resistance.sp] \
        [file join $root build tests characterise_resistance_linear] [list [file join $root tests cases characterise_chain_resistance.spice]] \
        [dict create typical [dict get $toml_corners typical]] 1]
    dict map {name value} [dict get $found typical] { format %.4f $value }
} -result {rcas_ohm 300.0000 rbias_ohm 5.0000}

tcltest::test characterise-chain-resistance-garbled {a chain that gives no figures fails, naming the corner and the log} -body {
    characterise::chain_resistances [file join $root benches characterise chain_resistance.sp] \
        [file join $root build tests characterise_resistance_garbled] [list [file join $root tests cases characterise_chain_garbled.spice]] \
        [dict create typical [dict get $toml_corners typical]] 1
} -returnCodes error -match glob -result {output resistance of the bias chain at typical, *resistance_typical/run.log: rcas_ohm: printed 0 times, once expected}

# the schematic chain at slow_low, 100 uA drawn, holds the stand-in's feeds
tcltest::test characterise-chain-resistance-schematic {the chain's output resistance at slow_low within 2 % of the stand-in's} -body {
    exec make -C $root -s netlist
    set found [dict get [characterise::chain_resistances [file join $root benches characterise chain_resistance.sp] \
        [file join $root build tests characterise_resistance_schematic] [list [file join $root build netlist bias_chain.spice]] \
        [dict create slow_low [dict get $toml_corners slow_low]] 1] slow_low]
    puts [format "bias chain at slow_low, schematic: %.1f ohm on cas, %.2f ohm on bias" [dict get $found rcas_ohm] [dict get $found rbias_ohm]]
    characterise::compare_feeds [characterise::standin_feeds [characterise::read_file [file join $root benches characterise standin.inc]]] $found
} -result {}

# parsing the run log
tcltest::test characterise-parse-missing-log {a missing run log fails and names the log} -body {
    characterise::read_run [file join $root build tests characterise_nothing] 14
} -returnCodes error -match glob -result {*characterise_nothing/run.log: couldn't open*}

tcltest::test characterise-parse-nan {a phasor printed as nan fails} -body {
    characterise::parse [string map {"vout 1 0" "vout nan 0"} [steps 1 10e-3 0.1 2e-3 0.02]] 1
} -returnCodes error -result {step 0 va: not a number: 'nan'}

tcltest::test characterise-parse-short {a log with fewer steps than the sweep fails} -body {
    characterise::parse [steps 1 10e-3 0.1 2e-3 0.02] 2
} -returnCodes error -result {1 step lines, 2 expected}

tcltest::test characterise-parse-order {steps out of order fail} -body {
    characterise::parse [string map {"step 1 " "step 0 "} [steps 1 10e-3 0.1 2e-3 0.02 1 10e-3 0.1 2e-3 0.02]] 2
} -returnCodes error -result {step 0 out of order}

tcltest::test characterise-parse-truncated {a step line cut short fails} -body {
    characterise::parse [string map {" icc 0.02" ""} [steps 1 10e-3 0.1 2e-3 0.02]] 1
} -returnCodes error -match glob -result {unreadable step line *}

tcltest::test characterise-parse-no-y22 {a log without the output admittance fails} -body {
    characterise::parse [regsub -line {^y22_im_s.*$} [steps 1 10e-3 0.1 2e-3 0.02] {}] 1
} -returnCodes error -result {y22_im_s: printed 0 times, once expected}

tcltest::test characterise-parse-no-operating-point {a log without the cell current fails} -body {
    characterise::parse [regsub -line {^ic_cell_ma.*$} [steps 1 10e-3 0.1 2e-3 0.02] {}] 1
} -returnCodes error -result {ic_cell_ma: printed 0 times, once expected}

tcltest::test characterise-parse-garbled-operating-point {a cas voltage that is no number fails} -body {
    characterise::parse [string map {"cas_v = 1.63" "cas_v = 1.63V"} [steps 1 10e-3 0.1 2e-3 0.02]] 1
} -returnCodes error -result {cas_v: not a number: '1.63V'}

# the bias chain's operating point and the stand-in set to it
tcltest::test characterise-chain-linear {the chain's dc bench on the linear chain and cells, against hand figures} -body {
    set found [characterise::operating_points [file join $root benches bias_chain dc.sp] \
        [file join $root build tests characterise_chain_linear] \
        [list [file join $root tests cases characterise_linear.spice] [file join $root tests cases characterise_chain_linear.spice]] \
        [dict create typical [dict get $toml_corners typical]] 1]
    dict map {name value} [dict get $found typical] { close_to $value [dict get $linear_operating $name] 1e-4 }
} -result {ichain_ma ok ic_cell_ma ok cas_v ok bias_v ok}

tcltest::test characterise-chain-garbled {a chain that gives no operating point stops the run, naming the corner and the log} -body {
    characterise::operating_points [file join $root benches bias_chain dc.sp] [file join $root build tests characterise_chain_garbled] \
        [list [file join $root tests cases characterise_linear.spice] [file join $root tests cases characterise_chain_garbled.spice]] \
        [dict create typical [dict get $toml_corners typical]] 1
} -returnCodes error -match glob -result {operating point of the bias chain at typical, *chain_typical/run.log: ichain_ma: printed 0 times, once expected}

tcltest::test characterise-chain-garbled-figure {a chain log with a figure that is no number fails, naming it} -body {
    characterise::printed [characterise::read_file [file join $root tests cases characterise_chain_garbled.txt]] $characterise::chain_figures
} -returnCodes error -result {cas_v: not a number: '1.63V'}

tcltest::test characterise-chain-missing-figure {a chain log without bias_v fails} -body {
    characterise::printed [regsub -line {^bias_v.*$} [characterise::read_file [file join $root tests cases characterise_chain_garbled.txt]] {}] bias_v
} -returnCodes error -result {bias_v: printed 0 times, once expected}

tcltest::test characterise-chain-twice {a figure printed twice fails} -body {
    characterise::printed "bias_v = 0.9\nbias_v = 0.91\n" bias_v
} -returnCodes error -result {bias_v: printed 2 times, once expected}

tcltest::test characterise-operating-point-inside {0.49 % off the cell current and 1.9 mV off cas pass, either side} -body {
    set target {ic_cell_ma 10.0 cas_v 1.6}
    list [characterise::check_operating_point {ic_cell_ma 10.049 cas_v 1.6019} $target] \
        [characterise::check_operating_point {ic_cell_ma 9.951 cas_v 1.5981} $target]
} -result {{} {}}

tcltest::test characterise-operating-point-current-past {0.51 % off the cell current fails, above and below} -body {
    set target {ic_cell_ma 10.0 cas_v 1.6}
    list [catch {characterise::check_operating_point {ic_cell_ma 10.051 cas_v 1.6} $target} message] $message \
        [catch {characterise::check_operating_point {ic_cell_ma 9.949 cas_v 1.6} $target} message] $message
} -result {1 {cell current 10.05 mA against 10 mA on the bias chain, more than 0.005 apart} 1 {cell current 9.949 mA against 10 mA on the bias chain, more than 0.005 apart}}

tcltest::test characterise-operating-point-cas-past {2.1 mV off cas fails, above and below} -body {
    set target {ic_cell_ma 10.0 cas_v 1.6}
    list [catch {characterise::check_operating_point {ic_cell_ma 10.0 cas_v 1.6021} $target} message] $message \
        [catch {characterise::check_operating_point {ic_cell_ma 10.0 cas_v 1.5979} $target} message] $message
} -result {1 {cas 1.6021 V against 1.6 V on the bias chain, more than 0.002 V apart} 1 {cas 1.5979 V against 1.6 V on the bias chain, more than 0.002 V apart}}

# rbias 10 kohm behind the stand-in's 4 x 5.3 = 21.2 ohm and rcas 20 kohm behind its 4 x 306 = 1224 ohm:
# by hand one cell needs 0.9 x 10021.2/10000 = 0.901908 V and 1.6 x 21224/20000 = 1.69792 V. Two cells
# halve both the load and the feed, so they need the same.
tcltest::test characterise-calibrate-hand {the stand-in's voltages against a hand calculation, for one and two cells} -body {
    set found [characterise::calibrate [file join $root benches characterise standin_op.sp] \
        [file join $root build tests characterise_calibrate] [list [file join $root tests cases characterise_base_current.spice]] \
        $toml_corners {{typical 1} {typical 2}} {typical {ichain_ma 2.4 ic_cell_ma 9.0 cas_v 1.6 bias_v 0.9}} 2]
    list [close_to [dict get $found {typical 1} vbias] 0.901908 1e-5] [close_to [dict get $found {typical 1} vcas] 1.69792 1e-5] \
        [close_to [dict get $found {typical 2} vbias] [expr {0.9*5010.6/5000.0}] 1e-5] \
        [close_to [dict get $found {typical 2} vcas] [expr {1.6*10612/10000.0}] 1e-5]
} -result {ok ok ok ok}

tcltest::test characterise-next-setting {the second pass adds the error, the third takes the secant, by hand} -body {
    # secant through (1.6, 1.5) and (1.7, 1.58): slope 0.8, so 1.7 + 0.02/0.8 = 1.725
    list [characterise::next_setting {} 1.6 1.5 1.6] [format %.4f [characterise::next_setting {1.6 1.5} 1.7 1.58 1.6]] \
        [format %.4f [characterise::next_setting {1.7 1.58} 1.6 1.5 1.6]]
} -result {1.7000000000000002 1.7250 1.7250}

tcltest::test characterise-next-setting-flat {a line that did not move keeps the additive step} -body {
    format %.4f [characterise::next_setting {1.6 1.5} 1.7 1.5 1.6]
} -result 1.8000

tcltest::test characterise-calibrate-current {a stand-in whose cell cannot reach the chain's current stops the run} -body {
    characterise::calibrate [file join $root benches characterise standin_op.sp] \
        [file join $root build tests characterise_calibrate_current] [list [file join $root tests cases characterise_base_current.spice]] \
        $toml_corners {{typical 1}} {typical {ichain_ma 2.4 ic_cell_ma 9.1 cas_v 1.6 bias_v 0.9}} 1
} -returnCodes error -match glob -result {operating point of the stand-in, *standin_typical_1_2/run.log: cell current 9 mA against 9.1 mA on the bias chain, more than 0.005 apart}

tcltest::test characterise-on-chain {the load-pull deck on the chain: the chain's include and instance in place of the stand-in} -body {
    set text [characterise::on_chain [characterise::deck $loadpull "* header" cell.spice {} 1]]
    list [regexp -line "^\\.include [file join $root benches characterise chain.inc]\$" $text] \
        [regexp -all -line {^xbias bias cas bias_on_chain$} $text] [regexp -all {standin} $text]
} -result {1 1 0}

tcltest::test characterise-on-chain-no-standin {a deck without the stand-in cannot be put on the chain} -body {
    characterise::on_chain "vcc vcc 0 2\nxdut in out bias cas ret cascode_cell\n"
} -returnCodes error -match glob -result {deck: no single line of the bias stand-in matches *}

tcltest::test characterise-garbled-cell {a garbled cell fails the characterisation with its run log named} -body {
    set saved $characterise::grid
    set characterise::grid {rload_ohm {100 200 400} lload_ph {500 1000 2000}}
    set status [catch {
        characterise::run $loadpull [file join $root build tests characterise_garbled] \
            [file join $root tests cases cascode_cell_garbled.spice] $toml_corners {{typical 1}} 3 \
            [dict create typical $linear_operating] {steps 2}
    } message]
    set characterise::grid $saved
    list $status [string match {operating point of the stand-in, *standin_typical_1_0/run.log: ic_cell_ma: printed 0 times, once expected} $message]
} -result {1 1}

tcltest::test characterise-missing-netlist {a missing netlist fails} -body {
    characterise::run $loadpull [file join $root build tests characterise_missing] \
        [file join $root tests cases nothing.spice] $toml_corners {{typical 1}} 1 [dict create typical $linear_operating]
} -returnCodes error -match glob -result {no extracted netlist at *}

tcltest::test characterise-no-operating-point {a case whose corner has no operating point of the chain fails} -body {
    characterise::run $loadpull [file join $root build tests characterise_no_operating_point] \
        [file join $root tests cases characterise_linear.spice] $toml_corners {{slow_low 1}} 1 [dict create typical $linear_operating]
} -returnCodes error -result {no operating point of the bias chain at slow_low}

tcltest::test characterise-unknown-bias {a bias other than the stand-in or the chain fails} -body {
    characterise::run $loadpull [file join $root build tests characterise_unknown_bias] \
        [file join $root tests cases characterise_linear.spice] $toml_corners {{typical 1}} 1 [dict create typical $linear_operating] {} ideal
} -returnCodes error -result {bias must be standin or chain, got 'ideal'}

# the best load
tcltest::test characterise-greatest-rising {the greatest of rising values} -body {
    characterise::greatest {1.5 2.5 3.5}
} -result 2

tcltest::test characterise-greatest-falling {the greatest of falling values} -body {
    characterise::greatest {3.5 2.5 1.5}
} -result 0

tcltest::test characterise-greatest-first-of-equals {the first of two equal greatest values} -body {
    characterise::greatest {1 4 2 4}
} -result 1

tcltest::test characterise-best-inside {a best point one step inside the grid's corner} -body {
    characterise::best {0 0 0 0  0 5 4 0  0 4 3 0  0 0 0 0} 4 4
} -result {1 1}

tcltest::test characterise-best-inside-reversed {the same grid in the other order} -body {
    characterise::best {0 0 0 0  0 3 4 0  0 4 5 0  0 0 0 0} 4 4
} -result {2 2}

tcltest::test characterise-best-edge {a best point on the grid's edge fails} -body {
    characterise::best {0 0 0 0  0 4 4 0  0 4 4 5  0 0 0 0} 4 4
} -returnCodes error -match glob -result {*on the edge of the grid (rload index 2, lload index 3)*}

tcltest::test characterise-best-edge-code {a best point on the edge names its indices in the error code} -body {
    catch {characterise::best {0 0 0  0 4 5  0 0 0} 3 3} message options
    dict get $options -errorcode
} -result {CHARACTERISE EDGE 1 2}

tcltest::test characterise-best-corner {a best point in the grid's first corner fails} -body {
    characterise::best {6 0 0  0 5 0  0 0 0} 3 3
} -returnCodes error -match glob -result {*on the edge of the grid (rload index 0, lload index 0)*}

tcltest::test characterise-vertex {vertex of 1 4 3, by hand 0.5 (1 - 3)/(1 - 8 + 3) = 0.25} -body {
    characterise::vertex 1 4 3
} -result 0.25

tcltest::test characterise-vertex-reversed {the same values in the other order} -body {
    characterise::vertex 3 4 1
} -result -0.25

tcltest::test characterise-vertex-flat {three equal values keep the middle point} -body {
    characterise::vertex 2 2 2
} -result 0.0

tcltest::test characterise-between {a quarter of a geometric step up and down} -body {
    list [format %.4f [characterise::between {100 160 256} 1 0.25]] [format %.4f [characterise::between {100 160 256} 1 -0.5]]
} -result {179.9492 126.4911}

tcltest::test characterise-refine {the refined offsets along both axes} -body {
    characterise::refine {0 1 0  1 4 3  0 2 0} 3 3
} -result {1 1 0.1 0.25}

tcltest::test characterise-load {120 ohm in parallel with 1.279 nH, in series form} -body {
    lmap value [characterise::load 120 1.279e-9] { format %.2f $value }
} -result {95.85 48.11}

tcltest::test characterise-load-line-inside {Vmax/Imax 1.9 % off the load passes} -body {
    characterise::check_load_line {vmax_v 1.019 imax_ma 10} {60 80}
} -result {}

tcltest::test characterise-load-line-past {Vmax/Imax 2.1 % off the load fails} -body {
    characterise::check_load_line {vmax_v 1.021 imax_ma 10} {60 80}
} -returnCodes error -result {Vmax/Imax is 102.10 ohm against |Zload| 100.00 ohm, more than 0.02 apart}

# deck and corners
tcltest::test characterise-corners {the six corners of the cells sign-off} -body {
    list [dict keys $toml_corners] [dict get $toml_corners slow_low]
} -result {{typical slow_low fast_high slow_high fast_low typical_low} {process ss hbt wcs res wcs cap wcs vdd 2.2 temp 27}}

tcltest::test characterise-corners-no-vdd {a corner without vdd fails} -body {
    characterise::corners [characterise::read_file [file join $root tests cases characterise_no_vdd.toml]]
} -returnCodes error -result {corner slow_low: no vdd}

tcltest::test characterise-corners-none {a configuration without corners fails} -body {
    characterise::corners "kind = \"analog\"\n\[\[bench\]\]\nname = \"dc\"\n"
} -returnCodes error -result {no [[corner]] in the configuration}

tcltest::test characterise-header {the kit header of slow_low} -body {
    regexp -all -inline -line {^[.].*$} [characterise::header models [dict get $toml_corners slow_low]]
} -result {{.lib models/cornerMOSlv.lib mos_ss} {.lib models/cornerRES.lib res_wcs} {.lib models/cornerCAP.lib cap_wcs} {.lib models/cornerHBT.lib hbt_wcs} {.temp 27} {.param vdd=2.2}}

tcltest::test characterise-deck-four-cells {four cells with their own ground return, the load and the bias stand-in} -body {
    set text [characterise::deck $loadpull "* header" cell.spice {rload 30 lload 2e-10} 4]
    list [regexp -all -line {^xdut[1-4] in out bias cas ret[1-4] cascode_cell$} $text] \
        [regexp -all -line {^lgnd[1-4] ret[1-4] 0 2p$} $text] \
        [regexp -line {^\.param .* ncell=4 rload=30 lload=2e-10 } $text] \
        [regexp -line "^\\.include [file join $root benches characterise standin.inc]\$" $text]
} -result {4 4 1 1}

tcltest::test characterise-deck-unknown-param {a parameter the deck does not set fails} -body {
    characterise::deck $loadpull "* header" cell.spice {rsource 30} 1
} -returnCodes error -result {deck: .param rsource found 0 times, once expected}

tcltest::test characterise-deck-no-cell {a deck without its cell line fails} -body {
    characterise::cells "vcc vcc 0 2\nlgnd ret 0 2p\n" 2
} -returnCodes error -result {deck: one xdut and one lgnd line expected, found 'lgnd'}

tcltest::test characterise-jobs-count {a job limit that is no count fails} -body {
    characterise::main {cell.spice tech.tcl 30s}
} -returnCodes error -result {jobs must be a count of at least 1, got '30s'}

# the committed technology data
tcltest::test characterise-tech-file {the committed tech file parses, was written by this generator and holds every figure, the chain's operating points, the stand-in's voltages and the drive tables} -body {
    set text [characterise::read_file [file join $root tech sg13g2_cascode.tcl]]
    set reader [interp create -safe]
    $reader eval $text
    set data [$reader eval {set sg13g2_cascode}]
    interp delete $reader
    set faults {}
    if {[lindex [split $text \n] 0] ne [characterise::title]} {
        lappend faults "first line is not the generator's title"
    }
    if {[lindex [split $text \n] 1] ne [characterise::sweep_note]} {
        lappend faults "second line is not the note of the sweep"
    }
    if {![dict exists $data drive]} {
        lappend faults "no drive tables"
    } elseif {[catch {characterise::read_drive [dict get $data drive] [dict get $data grid] [dict keys $toml_corners]} message]} {
        lappend faults $message
    } elseif {[dict get [characterise::read_drive [dict get $data drive] [dict get $data grid] {}] sweep_dbm] ne {-20.0 12.0 2.0}} {
        lappend faults "drive tables not swept from -20 to +12 dBm"
    }
    set expected {}
    foreach corner [dict keys $toml_corners] {
        lappend expected [list $corner 1]
    }
    lappend expected {slow_low 2} {slow_low 4}
    set numbers {values { expr {[llength $values] > 0 && [lsearch -not [lmap part $values { string is double -strict $part }] 1] < 0} }}
    foreach corner [dict keys $toml_corners] {
        foreach name $characterise::chain_figures {
            if {![dict exists $data bias_chain $corner $name] || ![apply $numbers [dict get $data bias_chain $corner $name]]} {
                lappend faults "bias_chain $corner: no $name"
            }
        }
    }
    foreach case $expected {
        if {![dict exists $data corners {*}$case]} {
            lappend faults "no entry $case"
            continue
        }
        set entry [dict get $data corners {*}$case]
        foreach name {ic_quiescent_ma {standin vbias} {standin vcas}} {
            if {![dict exists $entry {*}$name] || ![apply $numbers [dict get $entry {*}$name]]} {
                lappend faults "$case: no $name"
            }
        }
        foreach name $characterise::figures {
            if {![dict exists $entry $name]} {
                lappend faults "$case: no $name"
                continue
            }
            set value [dict get $entry $name]
            set size [expr {$name in {zopt_ohm zin_ohm} ? 2 : 1}]
            if {[llength $value] != $size || [lsearch -not [lmap part $value { string is double -strict $part }] 1] >= 0} {
                lappend faults "$case: $name is '$value'"
            }
        }
    }
    set faults
} -result {}

# the check on the chain
source [file join $root benches characterise chain_check.tcl]

tcltest::test characterise-check-po {Po 0.19 dB apart passes and 0.21 dB fails, the chain above and below} -body {
    set z [math::complexnumbers::complex 67 57]
    lmap chain {10.19 10.21 9.81 9.79} {
        llength [chain_check::compare [list po_dbm 10.0 zopt_ohm $z] [list po_dbm $chain zopt_ohm $z]]
    }
} -result {0 1 0 1}

tcltest::test characterise-check-zopt {Zopt 4.9 % of |Zchain| apart passes and 5.1 % fails, in either direction} -body {
    # |60 + j80| = 100 ohm, so 4.9 ohm is 4.9 %
    set chain [list po_dbm 10.0 zopt_ohm [math::complexnumbers::complex 60 80]]
    lmap standin {{64.9 80} {65.1 80} {60 75.1} {60 74.9}} {
        llength [chain_check::compare [list po_dbm 10.0 zopt_ohm [math::complexnumbers::complex {*}$standin]] $chain]
    }
} -result {0 1 0 1}

tcltest::test characterise-check-zopt-measure {the distance is taken against |Zchain|, not |Zstandin|} -body {
    # 5.2 ohm apart: 4.94 % of |Zchain| 105.2 ohm passes, though it is 5.2 % of the stand-in's 100 ohm
    list [chain_check::compare {po_dbm 10.0 zopt_ohm {100 0}} {po_dbm 10.0 zopt_ohm {105.2 0}}] \
        [llength [chain_check::compare {po_dbm 10.0 zopt_ohm {105.2 0}} {po_dbm 10.0 zopt_ohm {100 0}}]]
} -result {{} 1}

tcltest::test characterise-check-message {a failing check names both figures} -body {
    chain_check::compare {po_dbm 10.37 zopt_ohm {67.27 57.63}} {po_dbm 10.10 zopt_ohm {67.27 57.63}}
} -result {{Po 10.37 dBm on the stand-in against 10.10 dBm on the chain, +0.27 dB, more than 0.2 dB apart}}

tcltest::test characterise-check-grid {the 3 x 3 grid about the stand-in's optimum, in the characterisation's steps} -body {
    chain_check::grid {rload_ohm 117 lload_ph 760 po_dbm 10 zopt_ohm {1 1}}
} -result {rload_ohm {93.6 117 146.2} lload_ph {655.2 760 881.6}}

tcltest::test characterise-check-no-zopt {technology data without the stand-in's Zopt fails} -body {
    chain_check::standin {corners {slow_low {1 {rload_ohm 117 lload_ph 728 po_dbm 10.4}}}} slow_low
} -returnCodes error -result {technology data: slow_low has no zopt_ohm {re im}}

tcltest::test characterise-check-garbled-po {technology data with a garbled Po fails} -body {
    chain_check::standin {corners {slow_low {1 {rload_ohm 117 lload_ph 728 po_dbm 10.4dBm zopt_ohm {67 57}}}}} slow_low
} -returnCodes error -result {slow_low po_dbm: not a number: '10.4dBm'}

tcltest::test characterise-check-no-cell {technology data without slow_low fails} -body {
    chain_check::standin {corners {typical {1 {}}}} slow_low
} -returnCodes error -result {technology data: no single cell at slow_low}
