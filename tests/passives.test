lappend auto_path [file join $root lib]
package require viocomb::passives

set passives_cases [file join $root tests cases]
# the geometries the figures are held at: w s d nr_r in metres
set passives_default {w 2e-6 s 2.1e-6 d 15.48e-6 nr_r 1}
set passives_large {w 8e-6 s 2.1e-6 d 100e-6 nr_r 1}
set passives_large2 {w 8e-6 s 2.1e-6 d 100e-6 nr_r 2}
# across the model's range: least d at the least w, the four-cell shunt spiral, two turns at the most w and d
set passives_range [dict create \
    least {w 5e-6 s 2.1e-6 d 29.25e-6 nr_r 1} \
    shunt {w 8e-6 s 2.1e-6 d 68.3e-6 nr_r 1} \
    most {w 12e-6 s 2.1e-6 d 200e-6 nr_r 2}]

# ---- the comparison helper and its limit ----

tcltest::test passives-within {the 10 % helper passes 9 % and fails 11 %} -body {
    list [viocomb::passives::within 1.09 1.0 0.10] [viocomb::passives::within 1.11 1.0 0.10] \
        [viocomb::passives::within 0.89 1.0 0.10] [viocomb::passives::within 36.7e-12 33.303e-12 0.10]
} -result {1 0 0 0}

# ---- L at the PCell default against the PCell's estimate ----

tcltest::test passives-default-estimate {L of the turns of the default spiral is within 10 % of the PCell's lEstim of 33.303 pH} -body {
    set model [viocomb::passives::spiral {*}$passives_default]
    set l [expr {[dict get $model l_turns] - [dict get $model l_gap]}]
    list [format %.1f [expr {$l*1e12}]] [viocomb::passives::within $l 33.303e-12 0.10]
} -result {24.1 1}

tcltest::test passives-default-estimate-past {an L 11 % above the PCell's estimate fails the comparison} -body {
    viocomb::passives::within [expr {1.11*33.303e-12}] 33.303e-12 0.10
} -result 0

# ---- bad input ----

tcltest::test passives-negative-width {a negative width fails, naming w} -body {
    viocomb::passives::spiral w -2e-6 s 2.1e-6 d 15.48e-6 nr_r 1
} -returnCodes error -result {parameter w must be positive, got -2e-6}

tcltest::test passives-zero-turns {zero turns fail, naming nr_r} -body {
    viocomb::passives::spiral w 2e-6 s 2.1e-6 d 15.48e-6 nr_r 0
} -returnCodes error -match glob -result {parameter nr_r must be a whole number of turns*got 0}

tcltest::test passives-three-turns {three turns fail, naming nr_r: the model covers one and two} -body {
    viocomb::passives::spiral w 8e-6 s 2.1e-6 d 100e-6 nr_r 3
} -returnCodes error -result {parameter nr_r is 3, the model covers one and two turns}

tcltest::test passives-d-below-minimum {d 10 nm below the PCell minimum fails, naming d} -body {
    viocomb::passives::spiral w 2e-6 s 2.1e-6 d 15.47e-6 nr_r 1
} -returnCodes error -match glob -result {parameter d is 1.547e-5, below the PCell minimum 1.548e-5}

tcltest::test passives-d-at-minimum {d at the PCell minimum passes} -body {
    dict exists [viocomb::passives::spiral w 2e-6 s 2.1e-6 d 15.48e-6 nr_r 1] l
} -result 1

tcltest::test passives-d-minimum-wide {a wide track raises the minimum d (inductor_minD): 43.73 um at w 8 um} -body {
    list [catch {viocomb::passives::spiral w 8e-6 s 2.1e-6 d 43.72e-6 nr_r 1} message] $message \
        [dict exists [viocomb::passives::spiral w 8e-6 s 2.1e-6 d 43.73e-6 nr_r 1] l]
} -result {1 {parameter d is 4.372e-5, below the PCell minimum 4.373e-5} 1}

tcltest::test passives-missing-parameter {a missing parameter fails, naming it} -body {
    viocomb::passives::spiral w 2e-6 s 2.1e-6 nr_r 1
} -returnCodes error -result {missing parameter d}

tcltest::test passives-not-a-number {a parameter that is no number fails, naming it} -body {
    viocomb::passives::spiral w 2u s 2.1e-6 d 15.48e-6 nr_r 1
} -returnCodes error -result {parameter w: not a number '2u'}

tcltest::test passives-line-bad-length {a line of zero length fails, naming l} -body {
    viocomb::passives::line l 0 w 10e-6
} -returnCodes error -result {parameter l must be positive, got 0}

tcltest::test passives-garbled-segments {a garbled segment file fails with its line} -body {
    viocomb::passives::read_segments [file join $passives_cases inductor2_garbled_segments.txt]
} -returnCodes error -match glob -result {*:3: expected 'x1 y1 x2 y2 width layer kind'*}

# ---- the ITF figures the model carries ----

tcltest::test passives-itf {the TopMetal figures of the model are those of the kit's ITF} -body {
    set channel [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech parasitics itf sg13g2_typ.itf]]
    set itf [read $channel]
    close $channel
    regexp {CONDUCTOR TopMetal2\s*\{THICKNESS=([0-9.]+)[^\}]*RPSQ=([0-9.]+)} $itf -> t2 rs2
    regexp {CONDUCTOR TopMetal1\s*\{THICKNESS=([0-9.]+)[^\}]*RPSQ=([0-9.]+)} $itf -> t1 rs1
    regexp {oxTopMetal1\s*\{THICKNESS=(\S+)} $itf -> ox12
    # height of TopMetal2: everything listed below it down to the field oxide
    set below [lindex [regexp -inline {CONDUCTOR\s+TopMetal2[^\n]*\n(.*?)CONDUCTOR\s+Activ} $itf] 1]
    set height 0.0
    foreach {-> value} [regexp -all -inline {THICKNESS=(\S+)} $below] {
        set height [expr {$height + $value}]
    }
    set model $viocomb::passives::itf
    list [expr {abs($t2*1e-6 - [dict get $model tm2_t]) < 1e-9}] [expr {$rs2 == [dict get $model tm2_rs]}] \
        [expr {abs($t1*1e-6 - [dict get $model tm1_t]) < 1e-9}] [expr {$rs1 == [dict get $model tm1_rs]}] \
        [expr {abs($ox12*1e-6 - [dict get $model ox12_t]) < 1e-9}] \
        [expr {abs($height*1e-6 - [dict get $model tm2_h]) < 1e-9}]
} -result {1 1 1 1 1 1}

# ---- the closed form against the partial-inductance sum over the drawn PCell ----

set passives_drawn [dict create]
foreach {key geometry} [list large $passives_large large2 $passives_large2 default $passives_default {*}$passives_range] {
    dict with geometry {
        if {[catch {pcell_segments [expr {$w*1e6}] [expr {$s*1e6}] [expr {$d*1e6}] $nr_r} file]} {
            puts "KLayout run of the PCell failed: $file"
            continue
        }
        dict set passives_drawn $key [viocomb::passives::read_segments $file]
    }
}
tcltest::testConstraint drawn [expr {[dict size $passives_drawn] == 6}]

tcltest::test passives-drawn-length {the model's drawn length is within 3 % of the PCell's centreline (w 8 um, d 100 um, one and two turns)} -constraints drawn -body {
    set result {}
    foreach {key geometry} [list large $passives_large large2 $passives_large2] {
        set drawn [viocomb::passives::path_length [dict get $passives_drawn $key]]
        lappend result [viocomb::passives::within [dict get [viocomb::passives::spiral {*}$geometry] length] $drawn 0.03]
    }
    set result
} -result {1 1}

tcltest::test passives-neumann-one-turn {closed-form L is within 10 % of the partial-inductance sum over the drawn PCell, w 8 um, d 100 um, one turn} -constraints drawn -body {
    set sum [viocomb::passives::neumann_sum [dict get $passives_drawn large]]
    set closed [dict get [viocomb::passives::spiral {*}$passives_large] l]
    viocomb::passives::within $closed $sum 0.10
} -result 1

tcltest::test passives-neumann-two-turns {closed-form L is within 10 % of the partial-inductance sum over the drawn PCell, w 8 um, d 100 um, two turns} -constraints drawn -body {
    set sum [viocomb::passives::neumann_sum [dict get $passives_drawn large2]]
    set closed [dict get [viocomb::passives::spiral {*}$passives_large2] l]
    viocomb::passives::within $closed $sum 0.10
} -result 1

tcltest::test passives-neumann-past {a partial-inductance sum 11 % below the closed form fails the comparison} -constraints drawn -body {
    set closed [dict get [viocomb::passives::spiral {*}$passives_large2] l]
    viocomb::passives::within $closed [expr {$closed/1.11}] 0.10
} -result 0

tcltest::test passives-neumann-range {L is within 5 % of the partial-inductance sum over the drawn PCell: w 5 um d 29.25 um and w 8 um d 68.3 um one turn, w 12 um d 200 um two turns} -constraints drawn -body {
    set result {}
    dict for {key geometry} $passives_range {
        set sum [viocomb::passives::neumann_sum [dict get $passives_drawn $key]]
        set l [dict get [viocomb::passives::spiral {*}$geometry] l]
        puts [format "L of %s: %.2f pH, partial-inductance sum %.2f pH, ratio %.4f" $geometry \
            [expr {$l*1e12}] [expr {$sum*1e12}] [expr {$l/$sum}]]
        lappend result [viocomb::passives::within $l $sum 0.05]
    }
    set result
} -result {1 1 1}

tcltest::test passives-neumann-range-past {a sum 5.5 % above or below L fails the 5 % comparison} -body {
    set l [dict get [viocomb::passives::spiral {*}[dict get $passives_range shunt]] l]
    list [viocomb::passives::within $l [expr {$l/1.055}] 0.05] [viocomb::passives::within $l [expr {$l/0.945}] 0.05]
} -result {0 0}

tcltest::test passives-loop-hand {the closed turn of the w 8 um, d 100 um spiral is within 10 % of a circular loop of the octagon's area} -body {
    # by hand: centreline 108 um across the flats; a circle of the same area has
    # a radius of 54 um x sqrt(8 tan(22.5)/pi) = 55.46 um; the 8 x 3 um section
    # has a geometric mean distance of 0.2235 x 11 um = 2.459 um;
    # mu0 a (ln(8a/GMD) - 2) = 1.2566e-6 x 55.46e-6 x (ln(180.4) - 2) = 222.7 pH
    set a [expr {54e-6*sqrt(8*tan(acos(-1)/8)/acos(-1))}]
    set hand [expr {4e-7*acos(-1)*$a*(log(8*$a/(0.2235*11e-6)) - 2)}]
    set turn [dict get [viocomb::passives::spiral {*}$passives_large] l_turns]
    list [format %.1f [expr {$hand*1e12}]] [viocomb::passives::within $turn $hand 0.10]
} -result {222.7 1}

tcltest::test passives-octagon-constant {the octagon constant is the mutual inductance of a regular octagon's sides over mu0/(2 pi) times its perimeter} -body {
    set pi [expr {acos(-1)}]
    set sides {}
    set x 0.0
    set y 0.0
    for {set k 0} {$k < 8} {incr k} {
        set x2 [expr {$x + 1e-4*cos($k*$pi/4)}]
        set y2 [expr {$y + 1e-4*sin($k*$pi/4)}]
        lappend sides [list $x $y 0 $x2 $y2 0]
        set x $x2
        set y $y2
    }
    set mutual 0.0
    foreach a $sides {
        foreach b $sides {
            if {$a ne $b} {
                set mutual [expr {$mutual + [viocomb::passives::filament_mutual $a $b]}]
            }
        }
    }
    expr {abs($mutual/(2e-7*8e-4) - $viocomb::passives::octagon) < 1e-5}
} -result 1

tcltest::test passives-neumann-square {the partial-inductance sum of a closed square of bars gives Grover's square loop, within 1 %} -body {
    # 100 um square, 8 x 3 um bars: L = (2 mu0 a / pi) (ln(a/(w+t)) + 0.2235 (w+t)/a + 0.726)
    set a 100e-6
    set segments [list [list 0 0 $a 0 8e-6 tm2 turn] [list $a 0 $a $a 8e-6 tm2 turn] \
        [list $a $a 0 $a 8e-6 tm2 turn] [list 0 $a 0 0 8e-6 tm2 turn]]
    set grover [expr {2*4e-7*$a*(log($a/11e-6) + 0.2235*11e-6/$a + 0.726)}]
    viocomb::passives::within [viocomb::passives::neumann_sum $segments] $grover 0.01
} -result 1

# ---- R at 30 GHz against a hand calculation ----

tcltest::test passives-r-hand {R at 30 GHz of the w 8 um, d 100 um, one-turn spiral is within 15 % of a hand calculation} -body {
    # by hand: centreline of the octagon 8 x 108 um x tan(22.5) = 357.9 um, two
    # leads of 34 um, 425.9 um in all, 53.2 squares of 8 um at 0.011 ohm = 0.586 ohm;
    # aluminium 3.3e-8 ohm m has a skin depth of 0.53 um at 30 GHz, and the 3 um
    # track carries the current in one skin depth under its two faces:
    # 3 / (2 x 0.53) = 2.83 times the DC figure, 1.66 ohm
    set hand [expr {0.011 * 425.9/8 * 3.0/(2*0.53)}]
    set model [dict get [viocomb::passives::spiral {*}$passives_large f 30e9] r]
    list [format %.2f $hand] [viocomb::passives::within $model $hand 0.15]
} -result {1.66 1}

tcltest::test passives-r-hand-past {an R 16 % above the hand figure fails the 15 % comparison} -body {
    viocomb::passives::within [expr {1.16*1.66}] 1.66 0.15
} -result 0

# ---- R at DC and at 29.75 GHz: ngspice against hand figures and the Tcl model ----

proc passives_r_deck {} {
    set deck "series R of inductor2 and tm2_line at DC and 29.75 GHz\n"
    append deck ".include [file join $::root models inductor2.lib]\n"
    append deck ".include [file join $::root models tm2_line.lib]\n"
    append deck "xspiral aspiral 0 0 inductor2 w=8e-6 s=2.1e-6 d=100e-6 nr_r=1 shunt=0\n"
    append deck "ispiral 0 aspiral dc 1 ac 1\n"
    append deck "xline aline 0 0 tm2_line l=100e-6 w=10e-6\n"
    append deck "iline 0 aline dc 1 ac 1\n"
    append deck ".control\nset num_threads=1\nop\n"
    append deck "let rdc_spiral = v(aspiral)\nlet rdc_line = v(aline)\nprint rdc_spiral rdc_line\n"
    append deck "ac lin 1 29.75g 29.75g\n"
    # the series branch carries the port's 1 A less the current of cs (spiral) or ca (line)
    append deck "let rf_spiral = real(v(xspiral.mid)/(1 - j(2*pi*frequency*@c.xspiral.cs\[capacitance\])*v(aspiral)))\n"
    append deck "let rf_line = real(v(xline.mid)/(1 - j(2*pi*frequency*@c.xline.ca\[capacitance\])*v(aline)))\n"
    append deck "print rf_spiral rf_line\n.endc\n.end\n"
}

set passives_r [run_spice passives_r [passives_r_deck]]

tcltest::test passives-r-dc-spice {ngspice's DC R of the w 8 um, d 100 um spiral and of a 100 x 10 um line is within 2 % of the hand figure} -body {
    # by hand: 8 sides of 108 um x tan(22.5) = 44.74 um, less the 10.1 um gap of
    # the feed lines, 347.8 um, and two feed lines of 35 um: 417.8 um, 52.22
    # squares of 8 um at 0.011 ohm = 0.5745 ohm; the line has 10 squares, 0.110 ohm
    set figures [dict get $passives_r figures]
    list [dict get $passives_r errors] [viocomb::passives::within [dict get $figures rdc_spiral] 0.5745 0.02] \
        [viocomb::passives::within [dict get $figures rdc_line] 0.110 0.02]
} -result {{} 1 1}

tcltest::test passives-r-dc-past {a DC R 2.5 % above or below the hand figure fails the 2 % comparison} -body {
    list [viocomb::passives::within [expr {1.025*0.5745}] 0.5745 0.02] [viocomb::passives::within [expr {0.975*0.110}] 0.110 0.02]
} -result {0 0}

tcltest::test passives-r-rf-spice {ngspice's R at 29.75 GHz of the same spiral and line is within 15 % of the hand figure} -body {
    # by hand: aluminium of 0.011 ohm x 3 um = 3.3e-8 ohm m has a skin depth of
    # sqrt(3.3e-8/(pi x 29.75e9 x 1.2566e-6)) = 0.530 um, and the 3 um track
    # carries the current in one skin depth under its two faces, 3/(2 x 0.530) =
    # 2.83 times the DC figure: 1.626 ohm for the spiral, 0.311 ohm for the line
    set figures [dict get $passives_r figures]
    list [dict get $passives_r errors] [viocomb::passives::within [dict get $figures rf_spiral] 1.626 0.15] \
        [viocomb::passives::within [dict get $figures rf_line] 0.311 0.15]
} -result {{} 1 1}

tcltest::test passives-r-rf-past {an R at 29.75 GHz 16 % below the hand figure fails the 15 % comparison} -body {
    viocomb::passives::within [expr {0.84*0.311}] 0.311 0.15
} -result 0

tcltest::test passives-r-spice-tcl {ngspice and the Tcl model give the same R at DC and at 29.75 GHz, within 0.1 %} -body {
    set figures [dict get $passives_r figures]
    set spiral [viocomb::passives::spiral {*}$passives_large]
    set line [viocomb::passives::line l 100e-6 w 10e-6]
    dict set line l [dict get $line l_series]
    set result {}
    foreach {key model} [list spiral $spiral line $line] {
        lappend result [viocomb::passives::within [dict get $figures rdc_$key] [dict get $model r_dc] 1e-3] \
            [viocomb::passives::within [dict get $figures rf_$key] \
                [::math::complexnumbers::real [viocomb::passives::series_impedance $model 29.75e9]] 1e-3]
    }
    set result
} -result {1 1 1 1}

tcltest::test passives-skin-branch {the skin branch adds exactly R(f0) - R(dc) at f0 and nothing at DC, and its L at f0 is half its L at DC} -body {
    set model [viocomb::passives::spiral {*}$passives_large]
    set dc [viocomb::passives::series_impedance $model 1e3]
    set f0 [viocomb::passives::series_impedance $model 30e9]
    set omega [expr {2*acos(-1)*30e9}]
    list [viocomb::passives::within [::math::complexnumbers::real $dc] [dict get $model r_dc] 1e-6] \
        [viocomb::passives::within [::math::complexnumbers::real $f0] [dict get $model r] 1e-9] \
        [viocomb::passives::within [expr {[::math::complexnumbers::imag $f0]/$omega}] \
            [expr {[dict get $model l] - [dict get $model l_skin]/2}] 1e-9]
} -result {1 1 1}

tcltest::test passives-spice-three-turns {ngspice stops on an inductor2 of three turns} -body {
    set run [run_spice passives_three [join [list "three turns" ".include [file join $root models inductor2.lib]" \
        "x1 a 0 0 inductor2 w=8e-6 s=2.1e-6 d=100e-6 nr_r=3" "i1 0 a dc 0 ac 1" \
        ".control" "set num_threads=1" "ac lin 1 30g 30g" "print v(a)" ".endc" ".end"] \n]]
    list [expr {[llength [dict get $run errors]] > 0}] [regexp -line {^\s*l\.x1\.ls .*nan} [dict get $run log]]
} -result {1 1}

# ---- the SPICE subcircuits against the Tcl figures ----

proc passives_spice_deck {} {
    set deck "inductor2 and tm2_line against lib/viocomb/passives.tcl\n"
    append deck ".include [file join $::root models inductor2.lib]\n"
    append deck ".include [file join $::root models tm2_line.lib]\n"
    set n 0
    foreach geometry [list $::passives_default $::passives_large $::passives_large2] {
        incr n
        dict with geometry {}
        append deck "x$n a$n 0 0 inductor2 w=$w s=$s d=$d nr_r=$nr_r\n"
        append deck "i$n 0 a$n dc 0 ac 1\n"
    }
    append deck "xline aline 0 0 tm2_line l=100e-6 w=10e-6\n"
    append deck "iline 0 aline dc 0 ac 1\n"
    append deck ".control\nset num_threads=1\nac lin 30 1g 30g\n"
    foreach node {1 2 3 line} {
        append deck "let l$node = imag(v(a$node)\[0\])/(2*pi*frequency\[0\])\n"
        append deck "let q$node = imag(v(a$node)\[29\])/real(v(a$node)\[29\])\n"
        append deck "print l$node q$node\n"
    }
    append deck ".endc\n.end\n"
}

set passives_spice [run_spice passives_spice [passives_spice_deck]]

tcltest::test passives-spice {ngspice's L at 1 GHz (within 3 %) and Q at 30 GHz (within 10 %) of inductor2 agree with the Tcl figures at three geometries} -body {
    set figures [dict get $passives_spice figures]
    set result {}
    set n 0
    foreach geometry [list $passives_default $passives_large $passives_large2] {
        incr n
        set model [viocomb::passives::spiral {*}$geometry]
        set low [viocomb::passives::figures $model 1e9]
        set high [viocomb::passives::figures $model 30e9]
        lappend result [viocomb::passives::within [dict get $figures l$n] [dict get $low leff] 0.03] \
            [viocomb::passives::within [dict get $figures q$n] [dict get $high q] 0.10]
    }
    list [dict get $passives_spice errors] $result
} -result {{} {1 1 1 1 1 1}}

tcltest::test passives-spice-line {ngspice's L at 1 GHz and Q at 30 GHz of tm2_line 100 x 10 um agree with the Tcl figures} -body {
    set figures [dict get $passives_spice figures]
    set line [viocomb::passives::line l 100e-6 w 10e-6]
    # the pi model with the far end grounded: port capacitance c, no substrate R
    set model [dict merge $line [dict create l [dict get $line l_series] cs 0 cox [dict get $line c] \
        rsub 1e-9 csub 1e-30]]
    list [viocomb::passives::within [dict get $figures lline] [dict get [viocomb::passives::figures $model 1e9] leff] 0.03] \
        [viocomb::passives::within [dict get $figures qline] [dict get [viocomb::passives::figures $model 30e9] q] 0.10]
} -result {1 1}

proc passives_elements_deck {} {
    set deck "inductor2 and tm2_line elements\n"
    append deck ".include [file join $::root models inductor2.lib]\n"
    append deck ".include [file join $::root models tm2_line.lib]\n"
    set n 0
    foreach geometry [list $::passives_default $::passives_large $::passives_large2] {
        incr n
        dict with geometry {}
        append deck "x$n a$n 0 0 inductor2 w=$w s=$s d=$d nr_r=$nr_r\ni$n 0 a$n dc 0\n"
    }
    append deck "xline aline 0 0 tm2_line l=100e-6 w=10e-6\niline 0 aline dc 0\n"
    append deck ".control\nset num_threads=1\nop\n"
    set units {l inductance r resistance c capacitance}
    foreach n {1 2 3} {
        foreach {name element} {ls ls rs rs rskin rskin lskin lskin cs cs cox coxa rsub rsuba csub csuba} {
            set kind [string index $element 0]
            append deck "let $name$n = @$kind.x$n.$element\[[dict get $units $kind]\]\nprint $name$n\n"
        }
    }
    foreach {name element} {ll ll rl rl rskinl rskin lskinl lskin cl ca} {
        set kind [string index $element 0]
        append deck "let $name = @$kind.xline.$element\[[dict get $units $kind]\]\nprint $name\n"
    }
    append deck ".endc\n.end\n"
}

set passives_elements [run_spice passives_elements [passives_elements_deck]]

tcltest::test passives-spice-elements {every element of inductor2 at three geometries and of tm2_line has the Tcl model's value in ngspice, within 0.01 %} -body {
    set figures [dict get $passives_elements figures]
    set result {}
    set n 0
    foreach geometry [list $passives_default $passives_large $passives_large2] {
        incr n
        set model [viocomb::passives::spiral {*}$geometry]
        dict set model ls [expr {[dict get $model l] - [dict get $model l_skin]}]
        foreach {name key} {ls ls rs r_dc rskin r_skin lskin l_skin cs cs cox cox rsub rsub csub csub} {
            if {![viocomb::passives::within [dict get $figures $name$n] [dict get $model $key] 1e-4]} {
                lappend result "$name$n [dict get $figures $name$n] against [dict get $model $key]"
            }
        }
    }
    set line [viocomb::passives::line l 100e-6 w 10e-6]
    dict set line ll [expr {[dict get $line l_series] - [dict get $line l_skin]}]
    foreach {name key} {ll ll rl r_dc rskinl r_skin lskinl l_skin cl c} {
        if {![viocomb::passives::within [dict get $figures $name] [dict get $line $key] 1e-4]} {
            lappend result "$name [dict get $figures $name] against [dict get $line $key]"
        }
    }
    list [dict get $passives_elements errors] [dict size $figures] $result
} -result {{} 29 {}}

tcltest::test passives-spice-past {a SPICE L 3.5 % off fails the 3 % comparison} -body {
    set figures [dict get $passives_spice figures]
    viocomb::passives::within [expr {1.035*[dict get $figures l1]}] [dict get $figures l1] 0.03
} -result 0

# ---- the line symbol: kept in the design netlist, shorted in the LVS netlist ----

tcltest::test passives-line-netlist {the design netlist keeps the tm2_line instance, the LVS netlist shorts its two nets} -body {
    set schematic [file join $passives_cases tm2_line_branch.sch]
    set design [xschem_netlist $schematic tm2_line_design]
    set lvs [xschem_netlist $schematic tm2_line_lvs 1]
    list [regexp -line {^XX1 in (\S+) vss tm2_line l=100e-6 w=10e-6$} $design -> far] \
        [regexp -line "^XR1 $far vss " $design] \
        [regexp -line {^XX1 } $lvs] [regexp -line {^XR1 in vss } $lvs]
} -result {1 1 0 1}
