# the driver's power bench: its figures on a test circuit against hand values, its settling bound,
# and its fourier figures on the driver against a quadrature and a hand PAE

namespace eval power_test {
    variable deck [file join $::root benches vsat_driver power.sp]
    variable dut [file join $::root tests cases power_dut.spice]
    variable f0 29.75e9
}

proc power_test::local {script} {
    apply [list {} $script ::power_test]
}

# the test circuit with its parameters changed, written into build/tests
proc power_test::dut {name {params {}} {edits {}}} {
    variable dut
    set text [viocomb_read $dut]
    foreach {key value} $params {
        if {![regsub "(\\m$key)=\\S+" $text "\\1=$value" text]} {
            error "no parameter $key in the test circuit"
        }
    }
    set text [string map $edits $text]
    set file [file join $::root build tests power_dut_$name.spice]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel $text
    close $channel
    return $file
}

proc power_test::viocomb_read {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# the bench with its .param values changed
proc power_test::run {name circuits {params {}} {corner typical}} {
    variable deck
    set text [viocomb_read $deck]
    regexp -line {^\.param f0=.*$} $text line
    set changed $line
    foreach {key value} $params {
        if {![regsub "(\\m$key)=\\S+" $changed "\\1=$value" changed]} {
            error "no parameter $key in the bench"
        }
    }
    run_bench power_$name $deck $circuits $corner [list $line $changed]
}

# fundamental of tanh(a sin x) over one period, by the midpoint rule
proc power_test::tanh_fundamental {a} {
    set n 4000
    set sum 0.0
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {2*acos(-1)*($k + 0.5)/$n}]
        set sum [expr {$sum + tanh($a*sin($x))*sin($x)}]
    }
    expr {2*$sum/$n}
}

# hand figures of the test circuit: Pout of each step, dBm, and the peak PAE, Psat, gain and op1db
proc power_test::hand {pstart pstep steps gain vsat pdc} {
    set pouts {}
    set paes {}
    for {set step 0} {$step < $steps} {incr step} {
        set pavs [expr {1e-3*10**(($pstart + $pstep*$step)/10.0)}]
        set vin [expr {sqrt(2*50*$pavs)}]
        set vout [expr {$gain*$vsat*[tanh_fundamental [expr {$vin/$vsat}]]}]
        set pout [expr {$vout*$vout/100.0}]
        lappend pouts [expr {10*log10($pout/1e-3)}]
        lappend paes [expr {100*($pout - $pavs)/$pdc}]
    }
    set gains {}
    foreach pout $pouts step [lsort -integer [lsearch -all $pouts *]] {
        lappend gains [expr {$pout - ($pstart + $pstep*$step)}]
    }
    set op1db none
    set target [expr {[lindex $gains 0] - 1}]
    for {set step 1} {$step < $steps} {incr step} {
        set g [lindex $gains $step]
        if {$g <= $target} {
            set before [lindex $gains $step-1]
            set frac [expr {($before - $target)/($before - $g)}]
            set op1db [expr {[lindex $pouts $step-1] + $frac*([lindex $pouts $step] - [lindex $pouts $step-1])}]
            break
        }
    }
    dict create psat_dbm [tcl::mathfunc::max {*}$pouts] pae_peak_pct [tcl::mathfunc::max {*}$paes] \
        gain_db [lindex $gains 0] op1db_dbm $op1db
}

proc power_test::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc power_test::figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        return none
    }
    dict get $figures $name
}

# the bench's PDC of the test circuit at typical: 40 mA from 2.4 V and 100 uA into 10 kohm
set power_test::pdc [expr {2.4*40e-3 + 100e-6*1.0}]

# figures against hand values

# fourier reads the linearised 0.5 ps points with linear interpolation, which puts the ideal limiter's
# Pout 0.013 dB under the hand value at -20 and +6 dBm (0.0035 and 0.0018 dB at 0.25 ps); the tolerances
# are 0.02 dB and 0.15 points of PAE

tcltest::test power-driver-limiter {Psat, peak PAE, gain and op1db of a tanh limiter against hand values} -body {power_test::local {
    set run [run limiter [list [dut limiter]]]
    set expected [hand -20 2 14 4 0.5 $::power_test::pdc]
    list [dict get $run errors] \
        [near [figure $run psat_dbm] [dict get $expected psat_dbm] 0.02] \
        [near [figure $run pae_peak_pct] [dict get $expected pae_peak_pct] 0.15] \
        [near [figure $run gain_db] [dict get $expected gain_db] 0.02] \
        [near [figure $run op1db_dbm] [dict get $expected op1db_dbm] 0.02]
}} -result {{} 1 1 1 1}

tcltest::test power-driver-descending {a sweep from the top down takes the greatest Pout and PAE from its first step, and reads no op1db} -body {power_test::local {
    set run [run descending [list [dut descending]] {pstart 6 pstep -2 steps 4}]
    set expected [hand 6 -2 4 4 0.5 $::power_test::pdc]
    list [near [figure $run psat_dbm] [dict get $expected psat_dbm] 0.02] \
        [near [figure $run pae_peak_pct] [dict get $expected pae_peak_pct] 0.15] \
        [figure $run op1db_dbm] \
        [regexp -line {^op1db_dbm is not read: the first two steps differ by more than 0.05 dB in gain$} [dict get $run log]]
}} -result {1 1 none 1}

tcltest::test power-driver-linear {a sweep that never compresses by 1 dB reads no op1db} -body {power_test::local {
    set run [run linear [list [dut linear {vsat 50}]] {steps 3}]
    list [figure $run op1db_dbm] \
        [regexp -line {^op1db_dbm is not read: the output is not compressed by 1 dB at the top step$} [dict get $run log]]
}} -result {none 1}

tcltest::test power-driver-vce-order {the greatest Vce and Vcb over the four cells, on the first cell and on the last} -body {power_test::local {
    set first [run first [list [dut first {vce1 1.3 vcb1 2.5}]] {steps 2}]
    set last [run last [list [dut last {vce1 1.0 vce4 1.4 vcb1 1.9 vcb4 2.6}]] {steps 2}]
    lmap value [list [figure $first vce_ce_peak_v] [figure $first vcb_cb_peak_v] \
        [figure $last vce_ce_peak_v] [figure $last vcb_cb_peak_v]] { format %.3f $value }
}} -result {1.300 2.500 1.400 2.600}

# settling

# a rise per five periods that moves the last five periods of the first step against the five
# before by the given share: means 1 + 7.5 r and 1 + 6.5 r at 40 periods a step and none held
# longer; later steps move less
proc power_test::ramp {share} {
    expr {$share/(1 - 6.5*$share)}
}

proc power_test::settled {run} {
    list [expr {[figure $run psat_dbm] ne "none"}] \
        [regexp -line {settling failures: no power figure is read$} [dict get $run log]]
}

tcltest::test power-driver-settle-current {a supply current that moves 0.99 % over five periods is settled, 1.01 % is not} -body {power_test::local {
    set under [run current_under [list [dut current_under [list ramp_i [ramp 0.0099]]]] {steps 2 periods 40 hold 0}]
    set past [run current_past [list [dut current_past [list ramp_i [ramp 0.0101]]]] {steps 2 periods 40 hold 0}]
    regexp -line {^step 0 has not settled: the supply current moved (\S+) % over five periods$} [dict get $past log] -> moved
    list [settled $under] [settled $past] [near $moved 1.01 0.002]
}} -result {{1 0} {0 1} 1}

tcltest::test power-driver-settle-pout {an output that moves 0.0495 dB over five periods is settled, 0.0505 dB is not} -body {power_test::local {
    set under [run pout_under [list [dut pout_under [list ramp_v [ramp [expr {10**(0.0495/20) - 1}]]]]] {steps 2 periods 40 hold 0}]
    set past [run pout_past [list [dut pout_past [list ramp_v [ramp [expr {10**(0.0505/20) - 1}]]]]] {steps 2 periods 40 hold 0}]
    list [settled $under] [settled $past]
}} -result {{1 0} {0 1}}

tcltest::test power-driver-missing-cell {a block without its fourth cell gives ngspice errors on that cell, which void the run} -body {power_test::local {
    set run [run missing [list [dut missing {} {"x4 out_4 gnd cell_probe" "* x4 out_4 gnd cell_probe"}]] {steps 2}]
    list [expr {[llength [dict get $run errors]] > 0}] [regexp {xdut\.x4\.mid} [join [dict get $run errors] \n]]
}} -result {1 1}

# the fourier figures on the driver

# columns of the top step's last ten periods, as the bench writes them
proc power_test::top_step {folder} {
    set lines [split [string trim [viocomb_read [file join $folder top_step.txt]]] \n]
    if {[lindex $lines 0 0] ne "time" || [llength [lindex $lines 0]] != 4} {
        error "top_step.txt: no header of time and three vectors"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4 || ![string is double -strict [lindex $line 0]]} {
            error "top_step.txt: unparsed line '$line'"
        }
        lappend rows $line
    }
    return $rows
}

# the fundamental of column 1 by quadrature, and the means of columns 2 and 3, over the last ten
# periods, by the trapezoid rule on the written points
proc power_test::quadrature {rows} {
    variable f0
    set end [lindex $rows end 0]
    set start [expr {$end - 10/$f0}]
    set w [expr {2*acos(-1)*$f0}]
    lassign {0 0 0 0} a b i v
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign $row t0 y0 i0 v0
        lassign $next t1 y1 i1 v1
        if {$t1 <= $start} continue
        if {$t0 < $start} {
            set f [expr {($start - $t0)/($t1 - $t0)}]
            set y0 [expr {$y0 + $f*($y1 - $y0)}]
            set i0 [expr {$i0 + $f*($i1 - $i0)}]
            set v0 [expr {$v0 + $f*($v1 - $v0)}]
            set t0 $start
        }
        set dt [expr {$t1 - $t0}]
        set a [expr {$a + $dt/2*($y0*cos($w*$t0) + $y1*cos($w*$t1))}]
        set b [expr {$b + $dt/2*($y0*sin($w*$t0) + $y1*sin($w*$t1))}]
        set i [expr {$i + $dt/2*($i0 + $i1)}]
        set v [expr {$v + $dt/2*($v0 + $v1)}]
    }
    set span [expr {10/$f0}]
    set amplitude [expr {2*hypot($a, $b)/$span}]
    list $amplitude [expr {$i/$span}] [expr {$v/$span}]
}

tcltest::test power-driver-crosscheck {on the driver at slow_low, +4 and +6 dBm: the fourier Pout against a quadrature of the written output, and the PAE against a hand calculation} -body {power_test::local {
    set netlists [list [netlist cascode_cell] [netlist bias_chain] [netlist vsat_driver] \
        [file join $::root models tm2_line.lib] [file join $::root models inductor2.lib]]
    set run [run crosscheck $netlists {pstart 4 steps 2} slow_low]
    if {![regexp -line {^step 1 pavs 6 dBm pout (\S+) dBm gain \S+ dB pdc (\S+) W pae (\S+) %} [dict get $run log] -> pout pdc pae]} {
        error "no line of the top step"
    }
    lassign [quadrature [top_step [file join $::root build tests power_crosscheck]]] amplitude idc vref
    set pout_hand [expr {10*log10($amplitude**2/100.0/1e-3)}]
    set pdc_hand [expr {-2.2*$idc + 100e-6*$vref}]
    set pae_hand [expr {100*(1e-3*10**($pout/10.0) - 1e-3*10**0.6)/$pdc_hand}]
    puts [format "power crosscheck at slow_low, +6 dBm: Pout %.4f dBm by fourier, %.4f dBm by quadrature; PDC %.5f W, %.5f W by hand; PAE %.3f %%, %.3f %% by hand" \
        $pout $pout_hand $pdc $pdc_hand $pae $pae_hand]
    list [dict get $run errors] [near $pout $pout_hand 0.01] [near $pae $pae_hand 0.02]
}} -result {{} 1 1}

tcltest::test power-driver-top-step-garbled {a written top step with an unparsed line fails} -body {power_test::local {
    set folder [file join $::root build tests power_garbled]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder top_step.txt] w]
    puts $channel "time vout ivcc viref\n1e-9 0.1 -0.08 1.4\n2e-9 nan-ish -0.08"
    close $channel
    top_step $folder
}} -returnCodes error -result {top_step.txt: unparsed line '2e-9 nan-ish -0.08'}

# the comparison of a run with its long or thermally settled form

source [file join $::root benches vsat_driver power_compare.tcl]

proc power_test::logs {psat pae} {
    return "step 13 pavs 6 dBm\npsat_dbm = $psat\npae_peak_pct = $pae\n"
}

proc power_test::results {run reference} {
    lassign [power_compare::compare $run $reference] rows within
    list [lmap row $rows { lindex $row end }] $within
}

tcltest::test power-compare-psat {Psat 0.099 dB off its reference is within, 0.101 dB is past, in both directions} -body {power_test::local {
    lmap psat {13.444 13.446 13.246 13.244} { results [logs $psat 16.3] [logs 13.345 16.3] }
}} -result {{{within within} 1} {{past within} 0} {{within within} 1} {{past within} 0}}

tcltest::test power-compare-pae {peak PAE 0.49 points off its reference is within, 0.51 is past, in both directions} -body {power_test::local {
    lmap pae {16.80 16.82 15.82 15.80} { results [logs 13.3 $pae] [logs 13.3 16.31] }
}} -result {{{within within} 1} {{within past} 0} {{within within} 1} {{within past} 0}}

tcltest::test power-compare-missing {a run without its Psat, with it twice, or with a figure that is not a number fails} -body {power_test::local {
    list [catch {power_compare::compare "pae_peak_pct = 16.3" [logs 13.3 16.3] short.log} one] $one \
        [catch {power_compare::compare "[logs 13.3 16.3][logs 13.3 16.3]" [logs 13.3 16.3]} two] $two \
        [catch {power_compare::compare [logs 13.3 16.3] [logs nan 16.3] short.log long.log} three] $three
}} -result {1 {short.log bench: psat_dbm missing from its output} 1 {run bench: psat_dbm printed 2 times, once expected} 1 {long.log bench psat_dbm: not a number: 'nan'}}

tcltest::test power-compare-script {the script exits 1 on a run past its reference and 0 within} -body {power_test::local {
    set folder [file join $::root build tests power_compare]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} [list short.log [logs 13.345 16.31] long.log [logs 13.261 16.26] far.log [logs 13.2 16.26]] {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
    set script [file join $::root benches vsat_driver power_compare.tcl]
    list [catch {exec tclsh $script [file join $folder short.log] [file join $folder long.log]}] \
        [catch {exec tclsh $script [file join $folder short.log] [file join $folder far.log]}]
}} -result {0 1}
