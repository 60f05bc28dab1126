source [file join $root lib viocomb cellparams.tcl]
namespace import viocomb::cellparams::*

set cases [file join $root tests cases]
set built [netlist cascode_cell]

tcltest::test cellparams-schematic {the schematic carries every size of the parameter file} -body {
    compare [read_params [file join $root cells cascode_cell.params]] [netlist_sizes $built cascode_cell]
} -result {}

tcltest::test cellparams-changed {a size changed by 1 % in the netlist is found} -body {
    set channel [open $built]
    set text [read $channel]
    close $channel
    set wider [file join $root build tests cascode_cell_r2_wider.spice]
    set channel [open $wider w]
    set params [read_params [file join $root cells cascode_cell.params]]
    set width [dict get $params r2 w]
    regexp {\nXR2 [^\n]* w=(\S+)} $text -> drawn
    puts $channel [string map [list " w=$drawn " " w=[expr {1.01 * $width}] "] $text]
    close $channel
    set faults [compare $params [netlist_sizes $wider cascode_cell]]
    list [llength $faults] [string match "r2: w is * in the netlist, $width in the parameters" [lindex $faults 0]]
} -result {1 1}

tcltest::test cellparams-within {a size off by 0.05 % passes} -body {
    compare [dict create r2 [dict create w 4.002e-6]] [dict create r2 [dict create w 4e-6]]
} -result {}

tcltest::test cellparams-missing-instance {an instance missing from the netlist is found} -body {
    compare [dict create r9 [dict create w 1e-6]] [netlist_sizes $built cascode_cell]
} -result {{r9: not in the netlist}}

tcltest::test cellparams-garbled {a garbled line stops the reader} -body {
    read_params [file join $cases cascode_cell_garbled.params]
} -returnCodes error -match glob -result {*:3: expected 'instance parameter value'*}

tcltest::test cellparams-bad-number {a size that is no number stops the reader} -body {
    viocomb::cellparams::to_number 4x
} -returnCodes error -result {not a number: '4x'}

tcltest::test cellparams-missing-file {a missing parameter file fails} -body {
    read_params [file join $cases nothing.params]
} -returnCodes error -match glob -result {couldn't open*}

tcltest::test cellparams-no-cell {a netlist without the cell fails} -body {
    netlist_sizes $built nokit_cell
} -returnCodes error -match glob -result {*no subcircuit nokit_cell}

tcltest::test cellparams-generated {the committed schematic is what its generator writes} -body {
    set generated [exec tclsh [file join $root cells cascode_cell_sch.tcl] [file join $root cells cascode_cell.params]]
    set channel [open [file join $root cells cascode_cell.sch]]
    set committed [read -nonewline $channel]
    close $channel
    expr {$generated eq $committed}
} -result 1

tcltest::test cellparams-generator-missing-size {the generator stops on a size missing from the parameter file} -body {
    exec tclsh [file join $root cells cascode_cell_sch.tcl] [file join $root tests cases cascode_cell_no_r4.params]
} -returnCodes error -match glob -result {*no w for R4 in the parameter file*}

tcltest::test cellparams-chain-schematic {the bias chain's schematic carries every size of its parameter file} -body {
    compare [read_params [file join $root cells bias_chain.params]] [netlist_sizes [netlist bias_chain] bias_chain]
} -result {}

tcltest::test cellparams-chain-generated {the committed schematic of the bias chain is what its generator writes} -body {
    set generated [exec tclsh [file join $root cells bias_chain_sch.tcl] [file join $root cells bias_chain.params]]
    set channel [open [file join $root cells bias_chain.sch]]
    set committed [read -nonewline $channel]
    close $channel
    expr {$generated eq $committed}
} -result 1
