package require math::complexnumbers
source [file join $root lib viocomb cellparams.tcl]
source [file join $root lib viocomb current.tcl]

set spiral_deck [file join $root benches spiral_cell sp.sp]
set spiral_cases [file join $root tests cases]

# TopMetal2 16 mA/um; 95 mA, four cells at the top of the cascode cell's power bench
set tm2_density 16e3
set vcc_feed 0.095

tcltest::test spiral-width {the spiral cell's w carries 95 mA at 16 mA/um} -body {
    set sizes [viocomb::cellparams::read_params [file join $root cells spiral_cell.params]]
    viocomb::current::width_fault [dict get $sizes l1 w] $vcc_feed $tm2_density
} -result {}

tcltest::test spiral-width-past {5.93 um, just under 95 mA / 16 mA/um, fails} -body {
    viocomb::current::width_fault 5.93e-6 $vcc_feed $tm2_density
} -result {5.930 um carries 94.9 mA at most, 95.0 mA needs 5.938 um}

tcltest::test spiral-width-edge {5.94 um carries 95 mA} -body {
    viocomb::current::width_fault 5.94e-6 $vcc_feed $tm2_density
} -result {}

tcltest::test spiral-width-garbled {a width that is no number fails} -body {
    viocomb::current::width_fault 8u $vcc_feed $tm2_density
} -returnCodes error -result {width must be a positive number, got '8u'}

# hand figures with tcllib's complex numbers
proc spiral_impedance {f} {
    set w [expr {2*acos(-1)*$f}]
    set series [math::complexnumbers::complex 2.0 [expr {$w*250e-12}]]
    set shunt [math::complexnumbers::complex 0.0 [expr {-1.0/($w*10e-15)}]]
    math::complexnumbers::/ [math::complexnumbers::* $series $shunt] [math::complexnumbers::+ $series $shunt]
}

proc tank_impedance {f c} {
    set w [expr {2*acos(-1)*$f}]
    set admittance [math::complexnumbers::complex [expr {1/2000.0}] [expr {$w*$c - 1.0/($w*200e-12)}]]
    math::complexnumbers::/ [math::complexnumbers::complex 1.0 0.0] $admittance
}

proc tanks_imaginary {f} {
    math::complexnumbers::imag [math::complexnumbers::+ [tank_impedance $f 25.85e-15] [tank_impedance $f 8.795e-15]]
}

# Im(Z) of the two tanks falls through zero between 70 and 71 GHz
proc tanks_resonance {} {
    set low 70e9
    set high 71e9
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high)/2}]
        if {[tanks_imaginary $middle] > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {$low/1e9}
}

tcltest::test spiral-bench-rl {Leff, Q and self-resonance of 2 ohm, 250 pH and 10 fF against the hand figures} -body {
    set run [run_bench spiral_rl $spiral_deck [file join $spiral_cases spiral_cell_rl.spice]]
    set figures [dict get $run figures]
    set z [spiral_impedance 29.75e9]
    set w [expr {2*acos(-1)*29.75e9}]
    set leff [expr {[math::complexnumbers::imag $z]/$w*1e12}]
    set q [expr {[math::complexnumbers::imag $z]/[math::complexnumbers::real $z]}]
    set srf [expr {sqrt(1/(250e-12*10e-15) - 4/(250e-12)**2)/(2*acos(-1))/1e9}]
    list [dict get $run errors] [dict get $figures f_band_ghz] \
        [within [dict get $figures leff_ph] $leff 0.002] [within [dict get $figures q] $q 0.002] \
        [within [dict get $figures srf_ghz] $srf 0.002]
} -result {{} 29.75 1 1 1}

tcltest::test spiral-bench-first-low {with tanks at 70 and 120 GHz, the lower one sets the self-resonance} -body {
    set run [run_bench spiral_tanks_low $spiral_deck [file join $spiral_cases spiral_cell_tanks_low_first.spice]]
    within [dict get $run figures srf_ghz] [tanks_resonance] 0.002
} -result 1

tcltest::test spiral-bench-first-high {the same tanks the other way round give the same self-resonance} -body {
    set run [run_bench spiral_tanks_high $spiral_deck [file join $spiral_cases spiral_cell_tanks_high_first.spice]]
    within [dict get $run figures srf_ghz] [tanks_resonance] 0.002
} -result 1

tcltest::test spiral-bench-no-resonance {without a resonance below 200 GHz no self-resonance is printed, so the row fails} -body {
    set run [run_bench spiral_no_resonance $spiral_deck [file join $spiral_cases spiral_cell_no_resonance.spice]]
    list [dict exists $run figures srf_ghz] [within [dict get $run figures leff_ph] 250 0.001]
} -result {0 1}

tcltest::test spiral-schematic-generated {the committed spiral schematic is what its generator writes} -body {
    set generated [exec tclsh [file join $root cells spiral_cell_sch.tcl] [file join $root cells spiral_cell.params]]
    set channel [open [file join $root cells spiral_cell.sch]]
    set committed [read -nonewline $channel]
    close $channel
    expr {$generated eq $committed}
} -result 1

tcltest::test spiral-schematic-sizes {the schematic carries every size of the spiral parameter file} -body {
    viocomb::cellparams::compare [viocomb::cellparams::read_params [file join $root cells spiral_cell.params]] \
        [viocomb::cellparams::netlist_sizes [netlist spiral_cell] spiral_cell]
} -result {}
