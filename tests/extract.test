lappend auto_path [file join $root lib]
package require viocomb::passives
source [file join $root layout extract.tcl]

set extract_script [file join $root layout extract.tcl]
set extract_cases [file join $root tests cases]
set extract_folder [file join $root build tests extract]
file mkdir $extract_folder

proc built {target} {
    exec make -C $::root -s $target
    file join $::root $target
}

proc edited {action name} {
    set out [file join $::extract_folder spiral_cell_${action}_$name.gds]
    exec klayout -zz -r [file join $::extract_cases spiral_cell_edit.py] -rd gds=[built build/gds/spiral_cell.gds] \
        -rd out=$out -rd action=$action -rd name=$name
    return $out
}

proc extract {gds {cell spiral_cell} {schematic ""}} {
    if {$schematic eq ""} {
        set schematic [built build/netlist/spiral_cell.spice]
    }
    set out [file join $::extract_folder [file rootname [file tail $gds]].spice]
    viocomb::extract::run $gds $schematic $cell $out [file join $::extract_folder work]
    set channel [open $out]
    set text [read $channel]
    close $channel
    return $text
}

tcltest::test extract-spiral {the spiral's pi model takes the schematic's name and the PCell's sizes} -body {
    set text [extract [built build/gds/spiral_cell.gds]]
    list [lindex [split $text \n] 1] [regexp -all -inline -line {^XL1 .*$} $text] \
        [regexp -all -line {^X} $text] [expr {[regexp -all -line {^C} $text] > 0}]
} -result {{.subckt spiral_cell la lb vss} {{XL1 la lb vss inductor2 w=8e-06 s=2.1e-06 d=0.0001 nr_r=1 leads=1 shunt=0}} 1 1}

tcltest::test extract-shunt {the written oxide and substrate branches are the model's own} -body {
    set text [extract [built build/gds/spiral_cell.gds]]
    set model [viocomb::passives::spiral w 8e-6 s 2.1e-6 d 100e-6 nr_r 1]
    set result {}
    foreach {element key} {CXL1_oxa cox RXL1_suba rsub CXL1_suba csub CXL1_oxb cox RXL1_subb rsub CXL1_subb csub} {
        regexp -line "^$element \\S+ \\S+ (\\S+)\$" $text -> value
        lappend result [viocomb::passives::within $value [dict get $model $key] 1e-5]
    }
    set result
} -result {1 1 1 1 1 1}

# the model with shunt=1 and the model with shunt=0 beside its written branches, in ngspice
tcltest::test extract-shunt-spice {the split pi model gives the same impedance as the whole one at 30 GHz} -body {
    set model [viocomb::passives::spiral w 8e-6 s 2.1e-6 d 100e-6 nr_r 1]
    set size "w=8e-6 s=2.1e-6 d=100e-6 nr_r=1"
    set run [run_spice extract_shunt [join [list "split pi model" \
        ".include [file join $root models inductor2.lib]" \
        "xwhole a 0 0 inductor2 $size" \
        "xsplit b 0 0 inductor2 $size shunt=0" \
        "cox b sub [dict get $model cox]" "rsub sub 0 [dict get $model rsub]" "csub sub 0 [dict get $model csub]" \
        "ia 0 a dc 0 ac 1" "ib 0 b dc 0 ac 1" \
        ".control" "set num_threads=1" "ac lin 1 30g 30g" \
        "let re_whole = real(v(a))" "let im_whole = imag(v(a))" \
        "let re_split = real(v(b))" "let im_split = imag(v(b))" \
        "echo re_whole = \$&re_whole" "echo im_whole = \$&im_whole" \
        "echo re_split = \$&re_split" "echo im_split = \$&im_split" \
        ".endc" ".end"] \n]]
    set f [dict get $run figures]
    list [dict get $run errors] \
        [viocomb::passives::within [dict get $f re_split] [dict get $f re_whole] 1e-4] \
        [viocomb::passives::within [dict get $f im_split] [dict get $f im_whole] 1e-4] \
        [expr {abs([dict get $f im_whole]) > 1}]
} -result {{} 1 1 1}

tcltest::test extract-no-spiral {a layout without a spiral fails} -body {
    extract [built build/gds/cascode_cell.gds] cascode_cell [built build/netlist/cascode_cell.spice]
} -returnCodes error -match glob -result {extract: *cascode_cell.gds holds no inductor2; sign such a cell off on Magic's own extraction}

tcltest::test extract-unlabelled-lead {a lead whose label is off its pin fails} -body {
    extract [edited raise lb]
} -returnCodes error -match glob -result {extract: inductor2 at (96.010, 7.000): lead LB has no label on 134/25 inside its pin*}

tcltest::test extract-two-labels {a lead with two labels fails} -body {
    extract [edited twice la]
} -returnCodes error -result {extract: inductor2 at (96.010, 7.000): lead LA has two labels, la and la_other}

tcltest::test extract-missing-label {a port without its label fails} -body {
    extract [edited drop vss]
} -returnCodes error -result {extract: port vss of the schematic has no label in the layout}

tcltest::test extract-no-magic {a PATH without Magic fails} -body {
    set bin [file join $extract_folder bin]
    file delete -force $bin
    file mkdir $bin
    foreach tool {tclsh klayout} {
        file link -symbolic [file join $bin $tool] [auto_execok $tool]
    }
    exec env PATH=$bin tclsh $extract_script [built build/gds/spiral_cell.gds] [built build/netlist/spiral_cell.spice] \
        spiral_cell [file join $extract_folder nomagic.spice]
} -returnCodes error -result {extract: magic is not on PATH}

tcltest::test extract-missing-gds {a missing layout fails} -body {
    extract [file join $extract_cases nothing.gds]
} -returnCodes error -match glob -result {extract: no file *nothing.gds}

tcltest::test extract-garbled-schematic {a schematic without the cell fails} -body {
    viocomb::extract::subcircuit [file join $extract_cases cascode_cell_garbled.spice] spiral_cell
} -returnCodes error -match glob -result {extract: *cascode_cell_garbled.spice has no subcircuit spiral_cell}

tcltest::test extract-node-names {Magic's node names become spice names} -body {
    lmap name {vss la.t3 a_8202_1022# a_8202_1022.n12 a_n40_7#} {viocomb::extract::node $name}
} -result {vss la__t3 a_8202_1022 a_8202_1022__n12 a_n40_7}

tcltest::test extract-emitter-nets {an emitter takes the other labels on its net, or Magic's name for an unlabelled one} -body {
    viocomb::extract::emitter_nets [file join $extract_cases cascode_cell_marked.ext] {zz_emitter_1 zz_emitter_2 zz_emitter_3}
} -result {zz_emitter_1 vss zz_emitter_2 mid zz_emitter_3 a_n120_3400#}

tcltest::test extract-npn-place {an emitter node is matched to the drawn npn13G2 around it} -body {
    set marks {{zz_emitter_1 8 40.0 0.0 60.0 8.0} {zz_emitter_2 8 40.0 8.0 60.0 16.0}}
    list [lindex [viocomb::extract::npn_mark $marks a_9143_900# 0.005] 0] \
        [lindex [viocomb::extract::npn_mark $marks a_9143_2322# 0.005] 0]
} -result {zz_emitter_1 zz_emitter_2}

tcltest::test extract-npn-outside {an emitter outside every drawn npn13G2 fails} -body {
    viocomb::extract::npn_mark {{zz_emitter_1 8 40.0 0.0 60.0 8.0}} a_n9143_900# 0.005
} -returnCodes error -result {extract: no drawn npn13G2 around the emitter at (-45.715, 4.5)}

tcltest::test extract-npn-labelled {an emitter node with a name of its own fails} -body {
    viocomb::extract::npn_mark {{zz_emitter_1 8 40.0 0.0 60.0 8.0}} vss 0.005
} -returnCodes error -result {extract: npn13G2 emitter 'vss' is not an unlabelled Magic node}
