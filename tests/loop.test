source [file join $root benches cascode_cell loop.tcl]

set schematic {.subckt cascode_cell in out bias cas gnd
XC1 in b cap_cmim w=36e-6 l=36e-6 m=1
XC3 cas gnd cap_cmim w=20e-6 l=20e-6 m=1
XR3 cas cb gnd rsil w=10e-6 l=0.5e-6 m=1 b=0
.ends}

tcltest::test loop-insert {the loop inductance goes between the bypass and its ground} -body {
    regexp -all -inline -line {^(?:XC3|lloop) .*$} [loop::insert $schematic 10p]
} -result {{XC3 cas loop_return cap_cmim w=20e-6 l=20e-6 m=1} {lloop loop_return gnd 10p}}

tcltest::test loop-extracted-names {a split cas net of an extracted netlist is found} -body {
    regexp -all -inline -line {^lloop .*$} [loop::insert ".subckt cascode_cell in out bias cas vss\nXC0 cas__2 gnd__7 cap_cmim w=20e-6 l=20e-6\n.ends\n" 10p]
} -result {{lloop loop_return gnd__7 10p}}

tcltest::test loop-chain-untouched {the bias chain's own capacitor on cas is left alone} -body {
    set text "$schematic\n.subckt bias_chain iref vcc bias cas vss\nXCC cas vss cap_cmim w=20e-6 l=20e-6 m=1\n.ends\n"
    list [regexp -all -inline -line {^(?:XC3|XCC|lloop) .*$} [loop::insert $text 10p]]
} -result {{{XC3 cas loop_return cap_cmim w=20e-6 l=20e-6 m=1} {lloop loop_return gnd 10p} {XCC cas vss cap_cmim w=20e-6 l=20e-6 m=1}}}

tcltest::test loop-outside-cell {a bypass outside the cascode cell is not taken for the cell's} -body {
    loop::insert ".subckt bias_chain iref vcc bias cas vss\nXCC cas vss cap_cmim w=20e-6 l=20e-6 m=1\n.ends\n" 10p
} -returnCodes error -result {no cap_cmim with its top plate on cas in cascode_cell}

tcltest::test loop-other-caps-untouched {a capacitor off the cas net is left alone} -body {
    regexp -all -inline -line {^XC1 .*$} [loop::insert $schematic 10p]
} -result {{XC1 in b cap_cmim w=36e-6 l=36e-6 m=1}}

tcltest::test loop-no-bypass {a cell without a bypass on cas fails} -body {
    loop::insert [string map {"XC3 cas" "XC3 nokit"} $schematic] 10p
} -returnCodes error -result {no cap_cmim with its top plate on cas in cascode_cell}

tcltest::test loop-two-bypasses {two bypass capacitors on cas fail} -body {
    loop::insert [string map [list "\n.ends" "\nXC5 cas gnd cap_cmim w=5e-6 l=5e-6\n.ends"] $schematic] 10p
} -returnCodes error -result {2 cap_cmim devices on cas in cascode_cell; one bypass is expected}

tcltest::test loop-missing-netlist {a missing netlist fails} -body {
    loop::read_file [file join $root tests cases nothing.spice]
} -returnCodes error -match glob -result {couldn't open*}

tcltest::test loop-bench-fails {the bench exits non-zero when ngspice fails} -body {
    set folder [file join $root build tests loop_fail]
    file mkdir $folder
    set channel [open [file join $folder header.spice] w]
    puts $channel "* no models"
    close $channel
    exec env SIGNOFF_DIR=$folder SIGNOFF_NETLIST=[file join $root tests cases cascode_cell_bypass_only.spice] SIGNOFF_HEADER=[file join $folder header.spice] tclsh [file join $root benches cascode_cell loop.tcl] 10p
} -returnCodes error -match glob -result {*ngspice failed*}

# the loop bench against the sp bench run on a netlist edited by hand
proc loop_bench {name netlist inductance} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder header.spice] w]
    puts $channel [kit_header typical]
    close $channel
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set output [exec env PDK=ihp-sg13g2 SIGNOFF_DIR=$folder SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=[file join $folder header.spice] \
        tclsh [file join $::root benches cascode_cell loop.tcl] $inductance]
    regexp {mu_min = (\S+)} $output -> mu
    return $mu
}

# the cell's netlist with the chain's, as the sign-off's cells.spice holds them
set cell [file join $root build tests cascode_cell_with_chain.spice]
file mkdir [file dirname $cell]
set channel [open $cell w]
foreach name {cascode_cell bias_chain} {
    set source [open [netlist $name]]
    puts $channel [read $source]
    close $source
}
close $channel

tcltest::test loop-second-simulation {15 pH by the loop bench gives the mu of the sp bench on a netlist edited by hand} -body {
    set channel [open $cell]
    set text [read $channel]
    close $channel
    set edited [file join $root build tests cascode_cell_loop_by_hand.spice]
    set channel [open $edited w]
    set text [string map {"XC3 cas vss " "XC3 cas by_hand "} $text]
    regsub {\n\.ends} $text "\nlby_hand by_hand vss 15p\n.ends" text
    puts $channel $text
    close $channel
    set by_hand [dict get [run_bench loop_by_hand [file join $root benches cascode_cell sp.sp] $edited] figures mu_min]
    within [loop_bench loop_15p $cell 15p] $by_hand 0.001
} -result 1

tcltest::test loop-takes-effect {a large loop inductance moves mu} -body {
    expr {abs([loop_bench loop_60p $cell 60p] - [loop_bench loop_0p $cell 1e-18]) > 0.01}
} -result 1
