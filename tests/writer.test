lappend auto_path [file join $root lib]
package require viocomb::writer
package require viocomb::band
source [file join $root lib viocomb cellparams.tcl]

namespace eval writer_test {
    namespace import ::math::complexnumbers::*
    variable f 29.75e9
    variable w [expr {2*acos(-1)*29.75e9}]
    variable cases [file join $::root tests cases]
    variable command [list tclsh [file join $::root bin viocomb] write]
    variable tech [viocomb::equations::read_tech [file join $::root tech sg13g2_cascode.tcl]]
    variable supplies [viocomb::explore::supplies [viocomb::equations::read_file [file join $::root signoff cells.toml]]]
    variable limits [viocomb::explore::read_limits \
        [viocomb::equations::read_file [file join $::root signoff vsat_driver.limits.toml]]]
    variable band [viocomb::band::read [file join $::root tech sg13g2_cascode_band.tcl]]
    variable rating [viocomb::explore::rate [viocomb::equations::read_requirement \
        [file join $::root specs vsat_driver.tcl]] $tech $supplies $limits $band]
    variable sizes [viocomb::writer::sizes $rating]
    variable allowed {cascode_cell bias_chain tm2_line inductor2 cap_cmim rppd rsil}
}

proc writer_test::near {value expected fraction} {
    if {abs($value - $expected) <= $fraction*abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

# parameters as the schematic writes them
proc writer_test::shown {params} {
    set shown {}
    foreach {key value} $params {
        lappend shown $key [format %g $value]
    }
    return $shown
}

# an empty folder under build/tests
proc writer_test::folder {name} {
    set folder [file join $::root build tests writer $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc writer_test::read {file} {
    set channel [open $file]
    set text [::read $channel]
    close $channel
    return $text
}

# the block's own level of a netlist: its instances as {name model} and
# every line that is no subcircuit instance
proc writer_test::block {text cell} {
    set instances {}
    set bare {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt $cell\\s" $line]} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {[regexp -nocase {^\.ends} $line]} break
        if {[regexp {^\s*(\*|$)} $line]} continue
        set words [regexp -all -inline {[^\s=]+(?:=\S+)?} $line]
        set positional {}
        foreach word $words {
            if {[string first = $word] < 0} {
                lappend positional $word
            }
        }
        if {[string match -nocase x* [lindex $positional 0]]} {
            lappend instances [list [string tolower [lindex $positional 0]] [lindex $positional end]]
        } else {
            lappend bare $line
        }
    }
    if {!$found} {
        error "no subcircuit $cell"
    }
    list $instances $bare
}

# faults of a netlist against the parameter file: counts of cells and chains,
# every sized element at its value, no element the file lacks and nothing ideal
proc writer_test::audit {text params} {
    variable allowed
    lassign [block $text vsat_driver] instances bare
    set faults {}
    foreach line $bare {
        lappend faults "ideal or bare element: $line"
    }
    set counts [dict create]
    foreach instance $instances {
        lassign $instance name model
        dict incr counts $model
        if {$model ni $allowed} {
            lappend faults "$name: $model is no kit device, cell or project subcircuit"
        }
        if {$model in {tm2_line inductor2 cap_cmim rppd rsil} && ![dict exists $params [string range $name 1 end]]} {
            lappend faults "$name: not in the parameter file"
        }
    }
    foreach {model count} {cascode_cell 4 bias_chain 1} {
        set found [expr {[dict exists $counts $model] ? [dict get $counts $model] : 0}]
        if {$found != $count} {
            lappend faults "$model: $found instances, expected $count"
        }
    }
    set file [file join $::root build tests writer audit.spice]
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel $text
    close $channel
    concat $faults [viocomb::cellparams::compare $params [viocomb::cellparams::netlist_sizes $file vsat_driver]]
}

# ---- written files ----

tcltest::test writer-again {the writer run again writes files equal to the committed ones} -body {
    set folder [writer_test::folder again]
    exec {*}$writer_test::command -folder $folder [file join $::root specs vsat_driver.tcl]
    set result {}
    foreach extension {sch sym params} {
        lappend result $extension [expr {[writer_test::read [file join $folder vsat_driver.$extension]] \
            eq [writer_test::read [file join $::root cells vsat_driver.$extension]]}]
    }
    return $result
} -result {sch 1 sym 1 params 1}

tcltest::test writer-unchanged {a second run into the same folder leaves the files alone} -body {
    set folder [writer_test::folder unchanged]
    exec {*}$writer_test::command -folder $folder [file join $::root specs vsat_driver.tcl]
    lindex [split [exec {*}$writer_test::command -folder $folder [file join $::root specs vsat_driver.tcl]] \n] end
} -result unchanged

tcltest::test writer-notice {every written file says in its first lines that it is generated, by what and from what} -body {
    set result {}
    foreach extension {sch sym params} {
        set head [join [lrange [split [writer_test::read [file join $::root cells vsat_driver.$extension]] \n] 0 3] \n]
        set found 1
        foreach text {{generated by bin/viocomb write specs/vsat_driver.tcl} {the requirement specs/vsat_driver.tcl}
                tech/sg13g2_cascode.tcl tech/sg13g2_cascode_band.tcl {do not edit}} {
            set found [expr {$found && [string first $text $head] >= 0}]
        }
        lappend result $extension $found
    }
    return $result
} -result {sch 1 sym 1 params 1}

# ---- the netlist ----

tcltest::test writer-netlist {the netlist of the written schematic holds the cells, the chain and the sized elements at their values, and nothing ideal} -body {
    set text [writer_test::read [netlist vsat_driver]]
    writer_test::audit $text [viocomb::cellparams::read_params [file join $::root cells vsat_driver.params]]
} -result {}

tcltest::test writer-netlist-counts {the netlist holds 4 cells, 1 chain, 3 spirals, 13 lines, 4 capacitors and 1 resistor} -body {
    lassign [writer_test::block [writer_test::read [netlist vsat_driver]] vsat_driver] instances
    set counts [dict create]
    foreach instance $instances {
        dict incr counts [lindex $instance 1]
    }
    lsort -stride 2 [dict get $counts]
} -result {bias_chain 1 cap_cmim 4 cascode_cell 4 inductor2 3 rsil 1 tm2_line 13}

tcltest::test writer-netlist-ideal {an ideal inductor, capacitor or source in the block is found} -body {
    set text [writer_test::read [netlist vsat_driver]]
    set params [viocomb::cellparams::read_params [file join $::root cells vsat_driver.params]]
    set result {}
    foreach line {{L1 cmb vfeed 163p} {c9 vfeed 0 10p} {V1 VCC 0 2.4} {Bx cmb 0 v=1}} {
        set faults [writer_test::audit [string map [list "\n.ends" "\n$line\n.ends"] $text] $params]
        lappend result [llength $faults] [string match "ideal or bare element: $line" [lindex $faults 0]]
    }
    return $result
} -result {1 1 1 1 1 1 1 1}

tcltest::test writer-netlist-faults {a fifth cell, a changed spiral and an unknown model are found} -body {
    set text [writer_test::read [netlist vsat_driver]]
    set params [viocomb::cellparams::read_params [file join $::root cells vsat_driver.params]]
    set fifth [writer_test::audit [string map [list "\n.ends" "\nX5 in_4 out_4 bias cas GND cascode_cell\n.ends"] $text] $params]
    regexp {\nXLSH [^\n]* d=(\S+)} $text -> d
    set changed [writer_test::audit [string map [list " d=$d " " d=[expr {1.01*$d}] "] $text] $params]
    set unknown [writer_test::audit [string map [list "\n.ends" "\nXV1 VCC 0 nokit_source\n.ends"] $text] $params]
    list $fifth [llength $changed] [string match {lsh: d is * in the netlist, * in the parameters} [lindex $changed 0]] $unknown
} -result {{{cascode_cell: 5 instances, expected 4}} 1 1 {{xv1: nokit_source is no kit device, cell or project subcircuit}}}

tcltest::test writer-netlist-unlisted {a spiral that the parameter file lacks is found} -body {
    set text [writer_test::read [netlist vsat_driver]]
    set params [viocomb::cellparams::read_params [file join $::root cells vsat_driver.params]]
    dict unset params lout
    writer_test::audit $text $params
} -result {{xlout: not in the parameter file}}

# ---- sizing equations at the VSAT values ----

# the pick's shared load, rload in parallel with lload, in series form
proc writer_test::hand_zcell {} {
    variable w
    variable sizes
    lassign [dict get $sizes option load] r l
    set x [expr {$w*$l*1e-12}]
    set d [expr {$r*$r + $x*$x}]
    list [expr {$r*$x*$x/$d}] [expr {$r*$r*$x/$d}]
}

# the load the combiner's root must present for every cell to see the shared load,
# each level undone from the cells up: the cell-side end capacitance off, the line's
# series impedance off, the junction-side end capacitance off, and half, as two
# branches meet at the junction
proc writer_test::hand_load {} {
    variable w
    variable f
    set z [hand_zcell]
    foreach length {43.66e-6 67.32e-6} {
        set line [viocomb::explore::line_path $length $f]
        lassign [dict get $line z] r x
        set b [expr {$w*[dict get $line c]}]
        foreach step {shunt series shunt half} {
            lassign $z re im
            switch $step {
                shunt {
                    set g [expr {$re/($re*$re + $im*$im)}]
                    set s [expr {-$im/($re*$re + $im*$im) - $b}]
                    set z [list [expr {$g/($g*$g + $s*$s)}] [expr {-$s/($g*$g + $s*$s)}]]
                }
                series { set z [list [expr {$re - $r}] [expr {$im - $x}]] }
                half { set z [list [expr {$re/2}] [expr {$im/2}]] }
            }
        }
    }
    return $z
}

# the shared load 146 ohm in parallel with 650 pH: X = w 650 pH = 121.50 ohm, and in series
# form 146 x 121.50^2/36078 + j 146^2 x 121.50/36078 = 59.740 + j71.786 ohm; through the tree
# the root load 12.321 + j12.918 ohm at 29.75 GHz (w = 1.86925e11 /s):
# RA = (12.321^2 + 12.918^2)/12.321 = 318.68/12.321 = 25.865 ohm,
# Lp = 318.68/12.918/w = 24.669/w = 131.97 pH, drawn with the bypass in series 1.05 Lp = 138.57 pH;
# the load/4 without the lines (14.935 + j17.947 ohm) would ask 145.86 pH and 36.50 ohm
tcltest::test writer-output-shunt {the output shunt spiral against the hand calculation, within 0.1 %} -body {
    set figures [dict get $writer_test::sizes figures]
    lassign [writer_test::hand_load] re im
    lassign [dict get $figures zopt] zre zim
    lassign [writer_test::hand_zcell] cre cim
    list [writer_test::near $cre 59.740 1e-3] [writer_test::near $cim 71.786 1e-3] \
        [writer_test::near $re 12.321 1e-3] [writer_test::near $im 12.918 1e-3] \
        [writer_test::near $zre $re 1e-3] [writer_test::near $zim $im 1e-3] \
        [writer_test::near [dict get $figures ra] 25.865 1e-3] [writer_test::near [dict get $figures lp] 131.97e-12 1e-3] \
        [writer_test::near [dict get $figures lsh] 138.57e-12 1e-3] \
        [format %g [dict get $figures shunt w]] [dict get $figures shunt nr_r]
} -result {ok ok ok ok ok ok ok ok ok 8e-06 1}

tcltest::test writer-output-shunt-past {a spiral 0.2 % off the hand calculation, and one sized without the lines, fail} -body {
    list [writer_test::near [dict get $writer_test::sizes figures lsh] [expr {1.002*138.57e-12}] 1e-3] \
        [writer_test::near [dict get $writer_test::sizes figures lsh] [expr {1.05*145.86e-12}] 1e-3]
} -match glob -result {*expected* *expected*}

# Q = sqrt(50/25.865 - 1) = 0.96598, COUT = 1/(w Q RA) = 1/(1.86925e11 x 24.985) = 214.12 fF,
# LOUT = 50/(w Q) = 50/1.80566e11 = 276.91 pH
tcltest::test writer-output-match {the output match against the hand calculation, within 0.1 %} -body {
    set output [dict get $writer_test::sizes figures output]
    list [writer_test::near [dict get $output q] 0.96598 1e-3] [writer_test::near [dict get $output c] 214.12e-15 1e-3] \
        [writer_test::near [dict get $output l] 276.91e-12 1e-3]
} -result {ok ok ok}

tcltest::test writer-output-match-past {a COUT 0.2 % off the hand calculation fails} -body {
    writer_test::near [dict get $writer_test::sizes figures output c] [expr {0.998*214.12e-15}] 1e-3
} -match glob -result {*expected*}

# the tank's resonance: 131.97 pH with 4 x 34.62 fF, 1/(2 pi sqrt(131.97e-12 x 138.48e-15)) = 37.23 GHz
tcltest::test writer-tank {the output tank's resonance against the hand calculation} -body {
    writer_test::near [dict get $writer_test::sizes figures f_res] 37.23e9 1e-3
} -result ok

# the four inputs through the splitter, each level's line a pi of its end
# capacitance and series impedance from the line model, two branches in parallel at a junction
proc writer_test::hand_tree {} {
    variable w
    variable f
    set z [complex 24.55 -20.93]
    foreach length {43.66e-6 67.32e-6} {
        set line [viocomb::explore::line_path $length $f]
        lassign [dict get $line z] r x
        set b [expr {$w*[dict get $line c]}]
        foreach step {shunt series shunt half} {
            lassign $z re im
            switch $step {
                shunt {
                    set g [expr {$re/($re*$re + $im*$im)}]
                    set s [expr {-$im/($re*$re + $im*$im) + $b}]
                    set z [list [expr {$g/($g*$g + $s*$s)}] [expr {-$s/($g*$g + $s*$s)}]]
                }
                series { set z [list [expr {$re + $r}] [expr {$im + $x}]] }
                half { set z [list [expr {$re/2}] [expr {$im/2}]] }
            }
        }
    }
    return $z
}

# Rs = 6.0297 ohm and Xs = -0.7658 ohm through the lines (24.55 - j20.93 ohm over
# four is 6.1375 - j5.2325), Q = sqrt(50/6.0297 - 1) = 2.70043,
# CIN = 1/(w (Q Rs + Xs)) = 1/(1.86925e11 x 15.5171) = 344.76 fF, LIN = 50/(w Q) = 99.053 pH
tcltest::test writer-input-match {the input match against the hand calculation, within 0.1 %} -body {
    set figures [dict get $writer_test::sizes figures]
    lassign [writer_test::hand_tree] rs xs
    lassign [dict get $figures zin] re im
    list [writer_test::near $rs 6.0297 1e-3] [writer_test::near $xs -0.7658 1e-3] \
        [writer_test::near $re $rs 1e-3] [writer_test::near $im $xs 1e-3] \
        [writer_test::near [dict get $figures input c] 344.76e-15 1e-3] \
        [writer_test::near [dict get $figures input l] 99.053e-12 1e-3] [dict get $figures lin fits]
} -result {ok ok ok ok ok ok 1}

tcltest::test writer-input-match-past {a LIN 0.2 % off, and the match without the lines, fail} -body {
    set figures [dict get $writer_test::sizes figures]
    set match [viocomb::writer::high_pass input 6.1425 -5.235 50 $writer_test::f]
    list [writer_test::near [dict get $figures input l] [expr {1.002*99.053e-12}] 1e-3] \
        [writer_test::near [dict get $match c] 344.76e-15 1e-3]
} -match glob -result {*expected* *expected*}

# CBYP = 20/(w^2 Lp) = 20/(3.49410e22 x 131.97e-12) = 4.3373 pF, CDAMP = 43.373 pF,
# RDAMP = sqrt(138.57 pH/4.3373 pF) = sqrt(31.949) = 5.6523 ohm
tcltest::test writer-feed {the bypass and the damping against the hand calculation, within 0.1 %} -body {
    set figures [dict get $writer_test::sizes figures]
    list [writer_test::near [dict get $figures cbyp] 4.3373e-12 1e-3] [writer_test::near [dict get $figures cdamp] 43.373e-12 1e-3] \
        [writer_test::near [dict get $figures rdamp] 5.6523 1e-3]
} -result {ok ok ok}

tcltest::test writer-feed-past {an RDAMP 0.2 % off the hand calculation fails} -body {
    writer_test::near [dict get $writer_test::sizes figures rdamp] [expr {1.002*5.6523}] 1e-3
} -match glob -result {*expected*}

# 1.5 fF/um2 and 0.04 fF/um of edge: 11.89 um gives 212.06 + 1.90 = 213.96 fF,
# and six units of 69.37 um give 6 x (7218.3 + 11.10) fF = 43.38 pF
tcltest::test writer-cmim {cap_cmim sides against the hand calculation} -body {
    set elements [dict get $writer_test::sizes elements]
    list [writer_test::near [viocomb::writer::cmim_capacitance 11.89e-6] 213.96e-15 1e-3] \
        [writer_test::shown [dict get $elements COUT params]] [writer_test::shown [dict get $elements CDAMP params]] \
        [writer_test::near [expr {6*[viocomb::writer::cmim_capacitance 69.37e-6]}] 43.376e-12 1e-3] \
        [writer_test::near [viocomb::writer::cmim_capacitance 36e-6] 1.950e-12 1e-3]
} -result {ok {w 1.189e-05 l 1.189e-05 m 1} {w 6.937e-05 l 6.937e-05 m 6} ok ok}

tcltest::test writer-cmim-units {8 pF is one unit, just past it two} -body {
    list [lindex [viocomb::writer::cmim 8e-12] 1] [lindex [viocomb::writer::cmim 8.01e-12] 1]
} -result {1 2}

tcltest::test writer-cmim-past {a side 0.2 % off gives a capacitance past 0.1 %} -body {
    writer_test::near [viocomb::writer::cmim_capacitance [expr {1.002*11.89e-6}]] 213.96e-15 1e-3
} -match glob -result {*expected*}

# rppd 260 ohm a square over w + 6 nm and 35 ohm um at each end: 0.5 x 1.8 um is
# 260 x 1.8/0.506 + 2 x 35/0.5 = 924.9 + 140 = 1064.9 ohm (R1 of the cascode cell, about 1.07 kohm)
tcltest::test writer-rppd {rppd against the hand calculation} -body {
    writer_test::near [viocomb::writer::rppd_resistance 0.5e-6 1.8e-6] 1064.9 1e-3
} -result ok

tcltest::test writer-rppd-past {an rppd without its heads fails the hand calculation} -body {
    writer_test::near [expr {260*1.8/0.506}] 1064.9 1e-3
} -match glob -result {*expected*}

# rsil 7 ohm a square and 4.5 ohm um at each end, drawn 1 um long: RDAMP 5.652 ohm asks
# w = (7 + 9)/5.652 = 2.8309 um, 2.83 um on the grid, which gives 16/2.83 = 5.654 ohm;
# R3 of the cascode cell, 10 x 0.5 um, is 0.35 + 0.9 = 1.25 ohm
tcltest::test writer-rsil {rsil against the hand calculation} -body {
    list [writer_test::near [viocomb::writer::rsil_resistance 2.83e-6 1e-6] 5.654 1e-3] \
        [writer_test::near [viocomb::writer::rsil_resistance 10e-6 0.5e-6] 1.25 1e-3] \
        [writer_test::shown [dict get $writer_test::sizes elements RDAMP params]] \
        [dict get $writer_test::sizes elements RDAMP symbol]
} -result {ok ok {w 2.83e-06 l 1e-06} rsil}

tcltest::test writer-rsil-past {an rsil without its heads fails the hand calculation} -body {
    writer_test::near [expr {7*1.0/2.83}] 5.654 1e-3
} -match glob -result {*expected*}

# level 1 is the 20 um stub and half the 47.32 um pitch, level 2 the stub and one pitch
tcltest::test writer-lines {branch lengths from the cell pitch, every line 10 um of TopMetal2} -body {
    set elements [dict get $writer_test::sizes elements]
    set result {}
    foreach name {TS1 TS4 TS5 TC2 TC6 TF} {
        lappend result $name [writer_test::shown [dict get $elements $name params]] [dict get $elements $name nets]
    }
    return $result
} -result {TS1 {l 4.366e-05 w 1e-05} {a in_1 b js12} TS4 {l 4.366e-05 w 1e-05} {a in_4 b js34} TS5 {l 6.732e-05 w 1e-05} {a js12 b sin} TC2 {l 4.366e-05 w 1e-05} {a out_2 b jc12} TC6 {l 6.732e-05 w 1e-05} {a jc34 b cmb} TF {l 2e-05 w 1e-05} {a VCC b vfeed}}

tcltest::test writer-spiral-range {a spiral outside the one-turn range stops the writer, named} -body {
    viocomb::writer::spiral LIN 66.6e-12 $writer_test::f
} -returnCodes error -result {LIN: 66.6 pH lies outside the one-turn inductor2's range}

tcltest::test writer-spiral-least {a spiral at the range's low end keeps d at the PCell's least} -body {
    set least [viocomb::passives::dmin 8e-6 2.1e-6 1]
    expr {[dict get [viocomb::writer::spiral LIN 99.08e-12 $writer_test::f] d] >= $least}
} -result 1

tcltest::test writer-match-order {a match from a resistance above the load stops the writer} -body {
    viocomb::writer::high_pass "output match" 56.2 0 50 $writer_test::f
} -returnCodes error -result {output match: 56.20 ohm is not below the 50.00 ohm it is matched to}

# ---- picks and requirements it cannot draw ----

proc writer_test::fails {spec args} {
    set folder [folder fails]
    set status [catch {exec {*}$writer_test::command -folder $folder {*}$args $spec} message]
    list $status [lindex [split $message \n] end] [glob -nocomplain -directory $folder *]
}

tcltest::test writer-cascade {a cascade pick stops the writer, which writes nothing} -body {
    writer_test::fails [file join $writer_test::cases explore_high_gain.tcl]
} -result {1 {viocomb: pick 4 cascade tree: the writer draws one stage of cascode cells, not a cascade} {}}

tcltest::test writer-two-cells {two cells written by name, whose RA lies above the load, stop the writer at the output match} -body {
    writer_test::fails [file join $writer_test::cases writer_two_cells.tcl] --option "2 cascode tree"
} -result {1 {viocomb: output match COUT, LOUT: 55.12 ohm is not below the 50.00 ohm it is matched to} {}}

tcltest::test writer-option-unknown {a named option that is not in the table stops the writer, which lists the options and writes nothing} -body {
    lrange [writer_test::fails [file join $::root specs vsat_driver.tcl] --option "3 cascode tree"] 0 0
} -result 1

tcltest::test writer-option-named {the four-cell block written by name is the pick's} -body {
    set folder [writer_test::folder named]
    exec {*}$writer_test::command -folder $folder --option "4 cascode tree" [file join $::root specs vsat_driver.tcl]
    expr {[viocomb::equations::read_file [file join $folder vsat_driver.params]] eq [viocomb::equations::read_file [file join $::root cells vsat_driver.params]]}
} -result 1

tcltest::test writer-star {a star and eight cells stop the writer} -body {
    set result {}
    foreach name {{4 cascode star} {8 cascode tree}} {
        foreach option [dict get $writer_test::rating options] {
            if {[viocomb::explore::name $option] eq $name} {
                catch {viocomb::writer::drawable $option} message
                lappend result $message
            }
        }
    }
    return $result
} -result {{pick 4 cascode star: the writer draws a binary tree, not a star} {pick 8 cascode tree: 8 cells need 2 bias chains, the writer draws one}}

tcltest::test writer-requirement {a garbled field, a missing field and a missing file stop the writer, named} -body {
    set result {}
    foreach spec {explore_garbled_power.tcl explore_no_gain.tcl nothing.tcl requirement_garbled.tcl} {
        lappend result {*}[writer_test::fails [file join $writer_test::cases $spec]]
    }
    string map [list $writer_test::cases/ {}] $result
} -result {1 {viocomb: requirement field psat_dbm: value: not a number: '13dBm'} {} 1 {viocomb: requirement field gain_db: missing} {} 1 {viocomb: nothing.tcl: cannot be read} {} 1 {viocomb: requirement: requirement_garbled.tcl is not a list of field value pairs} {}}
