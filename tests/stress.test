source [file join $root lib viocomb stress.tcl]

set cases [file join $root tests cases]

# a raw file as ngspice writes it, from names and one list of values a point
proc raw_text {names rows} {
    set text "Title: test\nDate: today\nPlotname: Operating Point\nFlags: real\n"
    append text "No. Variables: [llength $names]\nNo. Points: [llength $rows]\nVariables:\n"
    set index 0
    foreach name $names {
        append text "\t$index\t$name\tvoltage\n"
        incr index
    }
    append text "Values:\n"
    set point 0
    foreach row $rows {
        append text " $point"
        foreach value $row {
            append text "\t$value\n"
        }
        incr point
    }
    return $text
}

set chain {.subckt bias_chain iref vcc bias cas vss
XM1 n1 n1 vss vss sg13_lv_nmos w=4e-06 l=1e-06 ng=2 m=1
XMP1 g1 g1 vcc vcc sg13_lv_pmos w=2e-05 l=5e-07 ng=2 m=1
XQD iref iref n1 vss npn13G2 Nx=1
.ends}
set deck "title\nxchain iref supply bias cas 0 bias_chain\n"
set names {v(supply) v(iref) v(xchain.n1) v(xchain.g1)}

proc worst {rows} {
    set raw [viocomb::stress::read_raw [raw_text $::names $rows]]
    set found [viocomb::stress::lv_vmax $raw [viocomb::stress::lv_devices $::chain bias_chain] \
        [viocomb::stress::instances $::deck $::chain bias_chain]]
    list [format %.3f [dict get $found vmax]] [dict get $found device] [dict get $found pair] [dict get $found point]
}

# finding the greatest
tcltest::test stress-devices {the sg13_lv devices of the cell and their d g s b nets} -body {
    viocomb::stress::lv_devices $chain bias_chain
} -result {{xm1 n1 n1 vss vss} {xmp1 g1 g1 vcc vcc}}

tcltest::test stress-ports {ports map to the deck's nets, ground to no vector} -body {
    viocomb::stress::instances $deck $chain bias_chain
} -result {{xchain {iref iref vcc supply bias bias cas cas vss 0}}}

tcltest::test stress-first-device {the greatest on the first device is found} -body {
    worst {{2.4 1.4 1.0 1.8}}
} -result {1.000 xchain.xm1 d-s 0}

tcltest::test stress-second-device {the greatest on the second device is found} -body {
    worst {{2.4 1.4 0.6 1.3}}
} -result {1.100 xchain.xmp1 d-s 0}

tcltest::test stress-first-point {the greatest at the first point of a run is found} -body {
    worst {{2.6 1.4 0.6 1.3} {2.4 1.4 0.6 1.6}}
} -result {1.300 xchain.xmp1 d-s 0}

tcltest::test stress-last-point {the greatest at the last point of a run is found} -body {
    worst {{2.4 1.4 0.6 1.6} {2.6 1.4 0.6 1.3}}
} -result {1.300 xchain.xmp1 d-s 1}

tcltest::test stress-below-ground {a terminal below ground counts by its magnitude} -body {
    worst {{1.0 1.4 -0.9 0.8}}
} -result {0.900 xchain.xm1 d-s 0}

# failures
tcltest::test stress-missing-vector {a device net without a vector fails} -body {
    set raw [viocomb::stress::read_raw [raw_text {v(supply) v(iref) v(xchain.n1)} {{2.4 1.4 0.6}}]]
    viocomb::stress::lv_vmax $raw [viocomb::stress::lv_devices $chain bias_chain] [viocomb::stress::instances $deck $chain bias_chain]
} -returnCodes error -result {no vector v(xchain.g1) in the raw file}

tcltest::test stress-no-devices {a cell without sg13_lv devices fails} -body {
    set raw [viocomb::stress::read_raw [raw_text $names {{2.4 1.4 0.6 1.8}}]]
    viocomb::stress::lv_vmax $raw {} [viocomb::stress::instances $deck $chain bias_chain]
} -returnCodes error -result {no sg13_lv device to measure}

tcltest::test stress-no-cell {a netlist without the cell fails} -body {
    viocomb::stress::lv_devices $chain nokit_cell
} -returnCodes error -result {no subcircuit nokit_cell}

tcltest::test stress-no-instance {a deck without the cell fails} -body {
    viocomb::stress::instances "title\nr1 a 0 1k\n" $chain bias_chain
} -returnCodes error -result {no instance of bias_chain in the deck}

tcltest::test stress-port-count {an instance with a net missing fails} -body {
    viocomb::stress::instances "title\nxchain iref supply bias 0 bias_chain\n" $chain bias_chain
} -returnCodes error -result {xchain: 4 nets for the 5 ports of bias_chain}

tcltest::test stress-three-terminals {a device line with three nets fails} -body {
    viocomb::stress::lv_devices ".subckt bias_chain a b\nXM1 a b vss sg13_lv_nmos w=1e-06 l=1e-06\n.ends\n" bias_chain
} -returnCodes error -result {bias_chain: xm1 has 3 nets, d g s b expected}

tcltest::test stress-raw-short {a raw file with a value missing fails} -body {
    viocomb::stress::read_raw [string range [raw_text $names {{2.4 1.4 0.6 1.8}}] 0 end-5]
} -returnCodes error -result {raw file: 4 values for 1 points of 4 variables}

tcltest::test stress-raw-nan {a raw file holding nan fails} -body {
    viocomb::stress::read_raw [raw_text $names {{2.4 nan 0.6 1.8}}]
} -returnCodes error -result {raw file: point 0 holds 'nan'}

tcltest::test stress-raw-garbled {a raw file with a garbled variable line fails} -body {
    viocomb::stress::read_raw [string map {"\t2\tv(xchain.n1)" "\tv(xchain.n1)"} [raw_text $names {{2.4 1.4 0.6 1.8}}]]
} -returnCodes error -result {raw file: garbled variable line 'v(xchain.n1)	voltage'}

tcltest::test stress-raw-empty {an empty raw file fails} -body {
    viocomb::stress::read_raw ""
} -returnCodes error -result {raw file: 0 plots, one expected}

tcltest::test stress-raw-two-plots {a raw file of two plots fails} -body {
    set text [raw_text $names {{2.4 1.4 0.6 1.8}}]
    viocomb::stress::read_raw $text$text
} -returnCodes error -result {raw file: 2 plots, one expected}

# the post script on an ngspice run of the chain's dc bench, with test circuits for the chain and cells
proc stress_run {name chain_case} {
    set chain_file [file join $::cases $chain_case]
    set run [run_bench $name [file join $::root benches bias_chain dc.sp] [list [file join $::cases cascode_cell_divider.spice] $chain_file]]
    set folder [file join $::root build tests $name]
    set output [exec env SIGNOFF_DIR=$folder SIGNOFF_NETLIST=$chain_file tclsh [file join $::root benches bias_chain stress.tcl] bias_chain stress.raw]
    if {![regexp -line {^lv_vmax_v = (\S+)$} $output -> value]} {
        error "no lv_vmax_v in '$output'"
    }
    return $value
}

# the limit of the rows, as the configuration gives it
proc row_limit {} {
    set channel [open [file join $::root signoff cells.toml]]
    set text [read $channel]
    close $channel
    if {![regexp {figure = "chain_dc\.lv_vmax_v"\nmax = (\S+)\n} $text -> limit]} {
        error "no row on chain_dc.lv_vmax_v"
    }
    return $limit
}

tcltest::test stress-hand {the divider's drain at 2/3 of vcc against ground is the greatest, 1.6 V at 2.4 V} -body {
    within [stress_run stress_hand bias_chain_stress_hand.spice] [expr {2.4 * 2 / 3.0}] 0.001
} -result 1

tcltest::test stress-just-past {a drain 10 mV past the limit gives a figure past it} -body {
    set value [stress_run stress_past bias_chain_stress_past.spice]
    list [within $value [expr {2.4 * 10 / 19.835}] 0.001] [expr {$value > [row_limit]}]
} -result {1 1}

tcltest::test stress-just-under {a drain 10 mV under the limit gives a figure under it} -body {
    set value [stress_run stress_under bias_chain_stress_under.spice]
    list [within $value [expr {2.4 * 10 / 20.168}] 0.001] [expr {$value <= [row_limit]}]
} -result {1 1}

tcltest::test stress-post-missing-raw {the post script fails when the run wrote no raw file} -body {
    set folder [file join $root build tests stress_no_raw]
    file delete -force $folder
    file mkdir $folder
    exec env SIGNOFF_DIR=$folder SIGNOFF_NETLIST=[file join $cases bias_chain_stress_hand.spice] tclsh [file join $root benches bias_chain stress.tcl] bias_chain stress.raw
} -returnCodes error -match glob -result {*stress: couldn't open*stress.raw*}

tcltest::test stress-post-no-devices {the post script fails on a chain without sg13_lv devices} -body {
    stress_run stress_no_devices bias_chain_ideal.spice
} -returnCodes error -match glob -result {*stress: no sg13_lv device to measure*}
