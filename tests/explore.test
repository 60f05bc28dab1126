lappend auto_path [file join $root lib]
package require viocomb::explore

namespace eval explore_test {
    namespace import ::math::complexnumbers::*
    variable f 29.75e9
    variable w [expr {2*acos(-1)*29.75e9}]
    variable tech [viocomb::equations::read_tech [file join $::root tech sg13g2_cascode.tcl]]
    variable supplies [viocomb::explore::supplies [viocomb::equations::read_file [file join $::root signoff cells.toml]]]
    variable limits_text [viocomb::equations::read_file [file join $::root signoff vsat_driver.limits.toml]]
    variable limits [viocomb::explore::read_limits $limits_text]
    variable cases [file join $::root tests cases]
    variable vsat [file join $::root specs vsat_driver.tcl]
}

proc explore_test::near {value expected fraction} {
    if {abs($value - $expected) <= $fraction*abs($expected)} {
        return ok
    }
    return "$value, expected $expected"
}

proc explore_test::within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# a rating of a requirement file with fields edited ("-" removes one)
proc explore_test::rating {file args} {
    variable tech
    variable supplies
    variable limits
    set requirement [viocomb::equations::read_requirement $file]
    set edited $limits
    foreach {field value} $args {
        if {[dict exists $limits $field]} {
            dict set edited $field $value
        } elseif {$value eq "-"} {
            dict unset requirement $field
        } else {
            dict set requirement $field $value
        }
    }
    viocomb::explore::rate $requirement $tech $supplies $edited
}

proc explore_test::option {rating name} {
    foreach option [dict get $rating options] {
        if {[viocomb::explore::name $option] eq $name} {
            return $option
        }
    }
    error "no option $name"
}

proc explore_test::picked {rating} {
    set pick [dict get $rating pick]
    if {$pick eq ""} {
        return none
    }
    viocomb::explore::name [lindex [dict get $rating options] $pick]
}

proc explore_test::fields {option} {
    lmap miss [dict get $option misses] {lindex $miss 0}
}

# ---- hand calculation of the VSAT driver's options at slow_low ----

# the slow_low cell of the technology data, and the Q of the model's one-turn
# spirals at the sizes the explorer asks for (the spiral model has its own tests)
namespace eval explore_test {
    variable po_cell [expr {1e-3*10**(10.52/10)}]
    variable pin_cell [expr {1e-3*10**(5.991/10)}]
    variable zopt {62.03 57.95}
    variable zin {24.55 -20.93}
    variable cout 34.62e-15
    # the model's one-turn spirals for the parallel forms of Zopt/Q and Zin/Q (the spiral model has its own tests)
    variable q_out [dict create]
    variable q_in [dict create]
    foreach count {2 4} {
        foreach {name z sign} [list q_out $zopt 1 q_in $zin -1] {
            lassign $z re im
            set square [expr {($re*$re + $im*$im)/$count/$count}]
            set l [expr {$square/abs($im/$count)/(2*acos(-1)*29.75e9)}]
            dict set $name $count [dict get [viocomb::equations::spiral_for $l 29.75e9] q]
        }
    }
}

# TopMetal2 line, 10 um wide, by the expressions of doc/passives.rst:
# R(dc) K at f, X = w L - dR (the skin branch at its corner), C half at each end
proc explore_test::hand_line {l} {
    variable w
    set pi [expr {acos(-1)}]
    set mu0 [expr {4e-7*$pi}]
    set width 10e-6
    set t 3e-6
    set delta [expr {sqrt(0.011*$t/($pi*29.75e9*$mu0))}]
    set k [expr {$t/(2*$delta*(1 - exp(-$t/(2*$delta))))}]
    set rdc [expr {0.011*$l/$width}]
    set inductance [expr {$mu0*$l/(2*$pi)*(log(2*$l/($width + $t)) + 0.5 + ($width + $t)/(3*$l))}]
    set c [expr {8.8541878128e-12*4.1*(1.15*$width/15.77e-6 + 2.80*pow($t/15.77e-6, 0.222))*$l/2}]
    list [expr {$rdc*$k}] [expr {$w*$inductance - $rdc*($k - 1)}] $c
}

# equation 6.14 and 2.7 of the thesis, written out
proc explore_test::shunt {r x q} {
    expr {1/(1 + $r/($q*$x))}
}

proc explore_test::match {from to q} {
    set ratio [expr {max($from, $to)/min($from, $to)}]
    expr {1/(1 + sqrt($ratio - 1)/$q)}
}

# parallel form of Z/n: R and X
proc explore_test::parallel {z n} {
    lassign $z re im
    set re [expr {$re/$n}]
    set im [expr {$im/$n}]
    set square [expr {$re*$re + $im*$im}]
    list [expr {$square/$re}] [expr {$square/abs($im)}]
}

proc explore_test::db {ratio} {
    expr {10*log10($ratio)}
}

proc explore_test::dbm {watts} {
    expr {10*log10($watts/1e-3)}
}

# branch lengths at the 47.32 um pitch with the 20 um stub: tree levels of
# 20 + 23.66 and 20 + 47.32 um, star branches of 20 + 23.66 and 20 + 70.98 um
proc explore_test::networks {count tree {zcell {}} {q_shared {}}} {
    variable zopt
    variable zin
    variable q_out
    variable q_in
    if {$zcell eq ""} {
        set zcell $zopt
    }
    set r_inner [lindex [hand_line 43.66e-6] 0]
    if {$count == 2} {
        set path $r_inner
    } elseif {$tree} {
        set path [expr {$r_inner + 2*[lindex [hand_line 67.32e-6] 0]}]
    } else {
        set path [expr {($r_inner + [lindex [hand_line 90.98e-6] 0])/2}]
    }
    lassign [parallel $zcell $count] ra xa
    lassign [parallel $zin $count] rp xp
    set q [expr {$q_shared eq "" ? [dict get $q_out $count] : $q_shared}]
    set qi [dict get $q_in $count]
    set rcell [lindex $zcell 0]
    dict create ra $ra rp $rp \
        out [expr {[shunt $ra $xa $q]*[match $ra 50 $q]/(1 + $path/$rcell)}] \
        in [expr {[shunt $rp $xp $qi]*[match $rp 50 $qi]/(1 + $path/[lindex $zin 0])}] \
        out_shunt [shunt $ra $xa $q] in_shunt [shunt $rp $xp $qi] q $q lines_out [expr {1/(1 + $path/$rcell)}] \
        lines_in [expr {1/(1 + $path/[lindex $zin 0])}]
}

# a test body in a scope of its own, so that the globals of the other test
# files stay as they are, with the hand calculation's constants at hand
proc explore_test::local {script} {
    set prelude {}
    foreach name {f w po_cell pin_cell zopt zin cout q_out q_in} {
        append prelude "variable $name\n"
    }
    apply [list {} $prelude$script ::explore_test]
}

set explore_vsat [explore_test::rating $explore_test::vsat]

# a cell at the drive it gets, read from the drive table by hand: the two steps about it,
# Po linear in dB and Icc in mA between them
proc explore_test::hand_cell {corner load pavs} {
    variable tech
    set entry [dict get $tech drive $corner $load]
    lassign [dict get $tech drive sweep_dbm] start stop step
    set k [expr {int(floor(($pavs - $start)/$step))}]
    set share [expr {($pavs - ($start + $k*$step))/$step}]
    set po [expr {[lindex [dict get $entry po_dbm] $k] + $share*([lindex [dict get $entry po_dbm] $k+1] - [lindex [dict get $entry po_dbm] $k])}]
    set icc [expr {[lindex [dict get $entry icc_ma] $k] + $share*([lindex [dict get $entry icc_ma] $k+1] - [lindex [dict get $entry icc_ma] $k])}]
    list $po $icc
}

# rload in parallel with lload, in series form
proc explore_test::hand_zcell {load} {
    variable w
    lassign $load r l
    set x [expr {$w*$l*1e-12}]
    set d [expr {$r*$r + $x*$x}]
    list [expr {$r*$x*$x/$d}] [expr {$r*$r*$x/$d}]
}

tcltest::test explore-hand-cascode-tree {four cascode cells on a tree at slow_low on their shared load: each cell's drive at +6 dBm, its Po and Icc from the drive table, and the block's Psat and peak PAE by hand} -body {explore_test::local {
    set option [explore_test::option $::explore_vsat "4 cascode tree"]
    set load [dict get $option load]
    set net [explore_test::networks 4 1 [explore_test::hand_zcell $load] [dict get $option spiral q]]
    # +6 dBm at RFIN, through the input network and split four ways
    set pavs [expr {6 + [db [dict get $net in]] - 10*log10(4)}]
    lassign [explore_test::hand_cell slow_low $load $pavs] po icc
    set pout [expr {4*1e-3*10**($po/10.0)*[dict get $net out]}]
    # four cells and one chain at 2.2 V
    set pdc [expr {2.2*(4*$icc + 2.82266)*1e-3}]
    set pae [expr {100*($pout - 1e-3*10**0.6)/$pdc}]
    set found [dict get $option corners slow_low]
    puts [format "hand, 4 cascode tree at slow_low, load %s: drive %.3f dBm a cell, Po %.3f dBm, Icc %.3f mA, Psat %.3f dBm, PAE %.3f %%; tool %.3f dBm, %.3f %%" \
        $load $pavs $po $icc [dbm $pout] $pae [dict get $found psat_dbm] [dict get $found pae_pct]]
    list [explore_test::within [dict get $found psat_dbm] [dbm $pout] 0.01] \
        [explore_test::within [dict get $found pae_pct] $pae 0.05] \
        [explore_test::near [dict get $option eta_out] [dict get $net out] 1e-4] \
        [explore_test::near [dict get $option eta_in] [dict get $net in] 1e-4] \
        [explore_test::within [dict get $option iq_ma] 35.911 0.01] \
        [explore_test::within [dict get $option iq_max_ma] 40.021 0.01] [dict get $option iq_corner] \
        [dict get $option driver] [dict get $option phase_deg] [dict get $option amplitude_db]
}} -result {ok ok ok ok ok ok fast_high 0 0.0 0.0}

tcltest::test explore-hand-area {area of four cascode cells on a tree: cells, one chain, the branch lines and four spirals by their outer diameters} -body {explore_test::local {
    # spirals of the model at w 8 um, dout = d + 16 um, on the shared load 146 ohm and 650 pH
    # (RA 36.50 ohm): output shunt d 70.01 um, output match (439.8 pH) 153.03 um,
    # input shunt (nearer end) 43.73 um, input match (138.8 pH) 60.70 um
    set spirals 0.0
    foreach d {70.01 153.03 43.73 60.70} {
        set spirals [expr {$spirals + ($d + 16)**2}]
    }
    # splitter and combiner: four branches of 43.66 um and two of 67.32 um each, 10 um wide
    set lines [expr {2*(4*43.66 + 2*67.32)*10}]
    set area [expr {(4*89.24*47.32 + 219.06*71.98 + $lines + $spirals)*1e-6}]
    set option [explore_test::option $::explore_vsat "4 cascode tree"]
    puts [format "hand, 4 cascode tree: area %.5f mm2; tool %.5f mm2" $area [dict get $option area_mm2]]
    list [explore_test::near [dict get $option area_mm2] $area 0.01] [dict get $option spirals] [dict get $option chains]
}} -result {ok 4 1}

# the star's two branch lengths in ngspice with the tm2_line model: the
# splitter branch from a 1 V source into Zin, the combiner branch from a 1 A
# source beside Cout into a short
proc explore_test::spread_deck {} {
    variable zin
    variable cout
    variable w
    set cin [expr {1/($w*abs([lindex $zin 1]))}]
    set lines [list "star branches of four cascode cells" ".include [file join $::root models tm2_line.lib]"]
    foreach name {inner outer} l {43.66e-6 90.98e-6} {
        lappend lines "v$name split_$name 0 dc 0 ac 1" \
            "xs$name split_$name base_$name 0 tm2_line l=$l w=10e-6 f0=29.75e9" \
            "r$name base_$name zin_$name [lindex $zin 0]" "c$name zin_$name 0 $cin" \
            "i$name 0 cell_$name dc 0 ac 1" "co$name cell_$name 0 $cout" \
            "xc$name cell_$name node_$name 0 tm2_line l=$l w=10e-6 f0=29.75e9" \
            "vs$name node_$name 0 dc 0"
    }
    lappend lines ".control" "set num_threads=1" "ac lin 1 29.75e9 29.75e9"
    foreach name {inner outer} {
        lappend lines "let t_$name = v(base_$name)*i(vs$name)" \
            "let db_$name = db(t_$name)" "let deg_$name = 180*ph(t_$name)/pi" "print db_$name deg_$name"
    }
    lappend lines ".endc" ".end"
    join $lines \n
}

set explore_spread [run_spice explore_spread [explore_test::spread_deck]]

tcltest::test explore-spread-spice {the star's phase and amplitude spread of four cells within 0.05 deg and 0.005 dB of ngspice with the tm2_line model} -body {explore_test::local {
    set figures [dict get $::explore_spread figures]
    set phase [expr {abs([dict get $figures deg_outer] - [dict get $figures deg_inner])}]
    set amplitude [expr {abs([dict get $figures db_outer] - [dict get $figures db_inner])}]
    set option [explore_test::option $::explore_vsat "4 cascode star"]
    puts [format "4 cascode star spread: ngspice %.3f deg %.4f dB, tool %.3f deg %.4f dB" $phase $amplitude \
        [dict get $option phase_deg] [dict get $option amplitude_db]]
    list [explore_test::within [dict get $option phase_deg] $phase 0.05] \
        [explore_test::within [dict get $option amplitude_db] $amplitude 0.005] [dict get $::explore_spread errors]
}} -result {ok ok {}}

tcltest::test explore-spread-spice-past {half the simulated spread fails the comparison} -body {explore_test::local {
    set figures [dict get $::explore_spread figures]
    set phase [expr {abs([dict get $figures deg_outer] - [dict get $figures deg_inner])}]
    set option [explore_test::option $::explore_vsat "4 cascode star"]
    explore_test::within [expr {[dict get $option phase_deg]/2}] $phase 0.05
}} -match glob -result {*expected*}

tcltest::test explore-hand-cascode-star {four cascode cells on a star: the phase and amplitude spread of its outer and inner branches, and its line loss} -body {explore_test::local {
    set option [option $::explore_vsat "4 cascode star"]
    set net [networks 4 0 [explore_test::hand_zcell [dict get $option load]] [dict get $option spiral q]]

    # a path: the splitter branch divides into Zin, the combiner branch
    # passes the share of the cell current that Cout and the line's end C leave
    set responses {}
    foreach l {43.66e-6 90.98e-6} {
        lassign [hand_line $l] r x c
        set z [complex $r $x]
        set split [/ [complex 1 0] [+ [complex [expr {1 - $x*$w*$c}] [expr {$r*$w*$c}]] [/ $z $zin]]]
        set combine [/ [complex 1 0] [complex [expr {1 - $x*$w*($c + $cout)}] [expr {$r*$w*($c + $cout)}]]]
        lappend responses [* $split $combine]
    }
    lassign $responses inner outer
    set phase [expr {abs([arg $outer] - [arg $inner])*180/acos(-1)}]
    set amplitude [expr {abs(20*log10([mod $outer]/[mod $inner]))}]
    puts [format "hand, 4 cascode star: combiner lines %.5f, spread %.3f deg %.4f dB; tool %.5f, %.3f deg %.4f dB" \
        [dict get $net lines_out] $phase $amplitude [dict get $option eta_combiner] \
        [dict get $option phase_deg] [dict get $option amplitude_db]]
    list [near [dict get $option eta_combiner] [dict get $net lines_out] 1e-4] \
        [within [dict get $option phase_deg] $phase 0.05] [within [dict get $option amplitude_db] $amplitude 0.005] \
        [fields $option]
}} -result {ok ok ok {odd_phase odd_amplitude}}

tcltest::test explore-hand-cascade-tree {two driver cells before four output cells on trees: the driver count and the inter-stage network against the hand calculation} -body {explore_test::local {
    set option [option $::explore_vsat "4 cascade tree"]
    set zcell [explore_test::hand_zcell [dict get $option load]]
    set out [networks 4 1 $zcell [dict get $option spiral q]]
    set drive [networks 2 1]

    # two cells at their best point give more than the 4 x Pin the output stage takes there, one does not
    set two [expr {2*$po_cell*[dict get $option eta_isn] >= 4*$pin_cell}]
    puts [format "hand, 4 cascade tree: driver of 2 cells gives %.2f mW through the inter-stage network, the output stage takes %.2f mW; tool inter-stage %.4f" \
        [expr {2e3*$po_cell*[dict get $option eta_isn]}] [expr {4e3*$pin_cell}] [dict get $option eta_isn]]
    list [dict get $option driver] $two [within [dict get $option iq_ma] [expr {6*8.272 + 2*2.82266}] 0.01]
}} -result {2 1 ok}

tcltest::test explore-hand-past {the hand comparisons catch half the power and half the PAE} -body {explore_test::local {
    set tree [explore_test::option $::explore_vsat "4 cascode tree"]
    set found [dict get $tree corners slow_low]
    list [explore_test::within [expr {[dict get $found psat_dbm] - 3.01}] [dict get $found psat_dbm] 0.01] \
        [explore_test::within [expr {[dict get $found pae_pct]/2}] [dict get $found pae_pct] 0.05]
}} -match glob -result {{*expected*} {*expected*}}

# ---- the picks ----

tcltest::test explore-vsat-pick {the VSAT driver: four cascode cells on a tree; two cells miss psat_dbm by more than the margin, and their peak PAE is below four cells'} -body {explore_test::local {
    set two [explore_test::option $::explore_vsat "2 cascode tree"]
    set four [explore_test::option $::explore_vsat "4 cascode tree"]
    lassign [lindex [dict get $two misses] 0] field past
    list [explore_test::picked $::explore_vsat] [dict get $::explore_vsat worst] [llength [dict get $two misses]] \
        $field [format %.2f $past] [format %.2f [expr {[dict get $two po_dbm] - 13}]] \
        [expr {[dict get $two pae_pct] > [dict get $four pae_pct]}]
}} -result {{4 cascode tree} slow_low 1 psat_dbm 1.04 -0.04 0}

tcltest::test explore-vsat-stretch {the stretch rows are printed and leave the pick alone: four cells and a chain draw 40.02 mA at fast_high} -body {explore_test::local {
    set four [explore_test::option $::explore_vsat "4 cascode tree"]
    lassign [lindex [dict get $four stretch] 0] field past
    list [explore_test::picked $::explore_vsat] $field [format %.2f $past] [dict get $four misses] \
        [expr {[dict get $four area_mm2] < 0.6}]
}} -result {{4 cascode tree} iq 0.02 {} 1}

tcltest::test explore-margin-past {four cells that miss the margin by 0.01 dB give way to eight, and meet it 0.01 dB the other side} -body {explore_test::local {
    set po [dict get [explore_test::option $::explore_vsat "4 cascode tree"] po_dbm]
    set under [explore_test::rating $explore_test::vsat psat_dbm [expr {$po - 1 - 0.01}]]
    set over [explore_test::rating $explore_test::vsat psat_dbm [expr {$po - 1 + 0.01}]]
    list [explore_test::picked $under] [explore_test::picked $over] \
        [explore_test::fields [explore_test::option $over "4 cascode tree"]]
}} -result {{4 cascode tree} {8 cascode tree} psat_dbm}

tcltest::test explore-cascade-wins {20 dB of gain: every cascode option fails gain_db and two driver cells before four on a tree are picked} -body {explore_test::local {
    set rating [explore_test::rating [file join $explore_test::cases explore_high_gain.tcl]]
    set failing {}
    foreach option [dict get $rating options] {
        if {[dict get $option gain] eq "cascode" && "gain_db" ni [explore_test::fields $option]} {
            lappend failing [viocomb::explore::name $option]
        }
    }
    set pick [lindex [dict get $rating options] [dict get $rating pick]]
    list [explore_test::picked $rating] [dict get $pick driver] $failing
}} -result {{4 cascade tree} 2 {}}

tcltest::test explore-star-dropped {eight cells: the star has the higher peak PAE and is dropped for balance; with the balance rows loosened it wins} -body {explore_test::local {
    set file [file join $explore_test::cases explore_eight_cells.tcl]
    set rating [explore_test::rating $file]
    set star [explore_test::option $rating "8 cascode star"]
    set tree [explore_test::option $rating "8 cascode tree"]
    set loose [explore_test::rating $file odd_phase 60 odd_amplitude 4]
    list [explore_test::picked $rating] [expr {[dict get $star pae_pct] > [dict get $tree pae_pct]}] \
        [explore_test::fields $star] [viocomb::explore::reason $star $tree] [explore_test::picked $loose]
}} -match glob -result {{8 cascode tree} 1 {odd_phase odd_amplitude} {fails odd_phase * deg over, odd_amplitude * dB over} {8 cascode star}}

tcltest::test explore-balance-past {a star spread just inside the balance rows passes and just past them fails} -body {explore_test::local {
    set star [explore_test::option $::explore_vsat "4 cascode star"]
    set phase [dict get $star phase_deg]
    set amplitude [dict get $star amplitude_db]
    set inside [explore_test::rating $explore_test::vsat odd_phase [expr {$phase + 0.01}] odd_amplitude [expr {$amplitude + 0.01}]]
    set past [explore_test::rating $explore_test::vsat odd_phase [expr {$phase - 0.01}] odd_amplitude [expr {$amplitude + 0.01}]]
    list [explore_test::fields [explore_test::option $inside "4 cascode star"]] \
        [explore_test::fields [explore_test::option $past "4 cascode star"]]
}} -result {{} odd_phase}

tcltest::test explore-too-much-power {just past what eight cells of any option give stops the rating, naming psat_dbm} -body {explore_test::local {
    explore_test::rating [file join $explore_test::cases explore_too_much_power.tcl]
}} -returnCodes error -result {requirement field psat_dbm: 19 dBm is more than any option gives, at most 18.95 dBm (8 cascade star)}

tcltest::test explore-eight-past-margin {within the power of eight cells but past it with the margin: no pick, and every option fails psat_dbm or its drive} -body {explore_test::local {
    set rating [explore_test::rating $explore_test::vsat psat_dbm 18.2]
    set fields [lmap option [dict get $rating options] {explore_test::fields $option}]
    set all [expr {[llength [lsearch -all -inline -regexp $fields {psat_dbm|drive}]] == 16}]
    list [explore_test::picked $rating] $all [llength [lsearch -all -inline $fields *drive*]]
}} -result {none 1 2}

tcltest::test explore-too-much-gain {more gain than a cascade gives stops the rating, naming gain_db} -body {explore_test::local {
    explore_test::rating $explore_test::vsat gain_db 30
}} -returnCodes error -match glob -result {requirement field gain_db: 30 dB is more than any option gives, at most 28.* dB (*cascade*)}

# ---- orders ----

tcltest::test explore-pick-orders {the pick is the same whichever order the options come in} -body {explore_test::local {
    set options [dict get $::explore_vsat options]
    set forward [lindex $options [viocomb::explore::pick $options]]
    set reversed [lreverse $options]
    set backward [lindex $reversed [viocomb::explore::pick $reversed]]
    list [viocomb::explore::name $forward] [viocomb::explore::name $backward]
}} -result {{4 cascode tree} {4 cascode tree}}

tcltest::test explore-pick-ties {equal peak PAE within 0.01 points goes to fewer cells, then tree, then cascode, in both orders; 0.02 points apart is not equal} -body {explore_test::local {
    proc ::explore_test::fake {name pae cells driver combining gain area} {
        dict create name $name pae_pct $pae cells $cells driver $driver combining $combining gain $gain \
            area_mm2 $area misses {}
    }
    set cases [list \
        [list [explore_test::fake a 26.004 4 0 tree cascode 0.1] [explore_test::fake b 26.000 2 0 tree cascode 0.1]] \
        [list [explore_test::fake a 26.02 4 0 tree cascode 0.1] [explore_test::fake b 26.00 2 0 tree cascode 0.1]] \
        [list [explore_test::fake a 26.0 4 0 star cascode 0.1] [explore_test::fake b 26.0 4 0 tree cascode 0.1]] \
        [list [explore_test::fake a 26.0 2 2 tree cascade 0.1] [explore_test::fake b 26.0 4 0 tree cascode 0.1]] \
        [list [explore_test::fake a 26.0 4 0 tree cascode 0.2] [explore_test::fake b 26.0 4 0 tree cascode 0.1]]]
    lmap pair $cases {
        list [dict get [lindex $pair [viocomb::explore::pick $pair]] name] \
            [dict get [lindex [lreverse $pair] [viocomb::explore::pick [lreverse $pair]]] name]
    }
}} -result {{b b} {a a} {b b} {b b} {b b}}

tcltest::test explore-most-orders {the option of most Psat, named in the message of a requirement past it, in both orders of unequal values, the first of equal ones} -body {explore_test::local {
    set a {name a po_dbm 19.00}
    set b {name b po_dbm 19.12}
    set c {name c po_dbm 19.12}
    lmap options [list [list $a $b] [list $b $a] [list $b $c] [list $c $b]] {
        dict get [viocomb::explore::most $options po_dbm] name
    }
}} -result {b b b c}

tcltest::test explore-worst-corner-orders {the corner of least cell Po is rated, and the greatest Iq found, whichever order the corners come in} -body {explore_test::local {
    set corners [dict get $explore_test::tech corners]
    set result {}
    foreach order [list [dict keys $corners] [lreverse [dict keys $corners]]] {
        set reordered [dict create]
        foreach corner $order {
            dict set reordered $corner [dict get $corners $corner]
        }
        set tech [dict replace $explore_test::tech corners $reordered]
        set rating [viocomb::explore::rate [viocomb::equations::read_requirement $explore_test::vsat] $tech \
            $explore_test::supplies $explore_test::limits]
        lappend result [dict get $rating worst] [dict get [explore_test::option $rating "4 cascode tree"] iq_corner]
    }
    set result
}} -result {slow_low fast_high slow_low fast_high}

tcltest::test explore-spread-orders {the spread is the greatest less the least response, whichever order the branches come in} -body {explore_test::local {
    set layout [viocomb::explore::star 4 $explore_test::f]
    set reversed [dict replace $layout paths [lreverse [dict get $layout paths]]]
    set forward [viocomb::explore::spread $layout $explore_test::zin $explore_test::cout $explore_test::f]
    set backward [viocomb::explore::spread $reversed $explore_test::zin $explore_test::cout $explore_test::f]
    list [expr {$forward eq $backward}] [expr {[lindex $forward 0] > 0}] [expr {[lindex $forward 1] > 0}]
}} -result {1 1 1}

# ---- bad input ----

foreach {explore_name explore_edit explore_message} {
    missing-gain   {gain_db -}          {requirement field gain_db: missing}
    garbled-power  {psat_dbm 13dBm}     {requirement field psat_dbm: value: not a number: '13dBm'}
    unknown        {cells 4}            {requirement field cells: unknown}
    band-off       {band_ghz {35 36}}   {requirement field band_ghz: 35.0 to 36.0 GHz does not hold the technology data's 29.75 GHz}
    supply         {vcc_v {2.0 2.6}}    {requirement field vcc_v: 2.0 to 2.6 V lies outside the characterised 2.2 to 2.6 V}
    load           {load_ohm 0}         {requirement field load_ohm: value: 0.0 is below 1}
    drive-missing  {pavs_max_dbm -}     {requirement field pavs_max_dbm: missing}
    drive-garbled  {pavs_max_dbm +6dBm} {requirement field pavs_max_dbm: value: not a number: '+6dBm'}
    drive-low      {pavs_max_dbm -20.1} {requirement field pavs_max_dbm: value: -20.1 is below -20}
    drive-high     {pavs_max_dbm 30.1}  {requirement field pavs_max_dbm: value: 30.1 is above 30}
} {
    tcltest::test explore-requirement-$explore_name "a requirement with $explore_edit stops the rating with the field named" -body {explore_test::local {
        explore_test::rating $explore_test::vsat {*}$::explore_edit
    }} -returnCodes error -result $explore_message
}

tcltest::test explore-requirement-files {requirement files with a field missing and one garbled fail, naming the field} -body {explore_test::local {
    list [catch {explore_test::rating [file join $explore_test::cases explore_no_gain.tcl]} message] $message \
        [catch {explore_test::rating [file join $explore_test::cases explore_garbled_power.tcl]} message] $message
}} -result {1 {requirement field gain_db: missing} 1 {requirement field psat_dbm: value: not a number: '13dBm'}}

tcltest::test explore-limits-bad {a limits file without the odd_phase row, or with a garbled iq limit, fails naming the row} -body {explore_test::local {
    set missing [string map {{name = "odd_phase"} {name = "odd_phase_gone"}} $explore_test::limits_text]
    set garbled [string map {{max = 40} {max = 40mA}} $explore_test::limits_text]
    list [catch {viocomb::explore::read_limits $missing} message] $message \
        [catch {viocomb::explore::read_limits $garbled} message] $message
}} -result {1 {limit odd_phase: missing} 1 {limit iq: not a number: '40mA'}}

tcltest::test explore-supplies-garbled {a garbled VCC of a corner in the signoff configuration fails, naming the corner} -body {explore_test::local {
    viocomb::explore::supplies "\[\[corner\]\]\nname = \"slow_low\"\nvdd = 2.2V\n"
}} -returnCodes error -result {corner slow_low vdd: not a number: '2.2V'}

tcltest::test explore-tech-bad {cell data without eff_pct, data without drive tables, or a corner without a supply fail, naming them} -body {explore_test::local {
    set result {}
    set tech $explore_test::tech
    set requirement [viocomb::equations::read_requirement $explore_test::vsat]
    dict unset tech corners slow_low 1 eff_pct
    set first [catch {viocomb::explore::rate $requirement $tech $explore_test::supplies $explore_test::limits} message]
    lappend result $first $message
    set tech [dict remove $explore_test::tech drive]
    lappend result [catch {viocomb::explore::rate $requirement $tech $explore_test::supplies $explore_test::limits} message] $message
    lappend result [catch {viocomb::explore::rate $requirement $explore_test::tech [dict remove $explore_test::supplies fast_low] \
        $explore_test::limits} message] $message
}} -result {1 {cell figures at slow_low: no eff_pct} 1 {technology data: no drive tables} 1 {corner fast_low of the technology data has no supply}}

# ---- band data ----

# a stand-in of viocomb::band in an interpreter of its own, so that the real
# package of the same name is left alone: it returns the 29.75 GHz cell of
# the technology data at 29.5 to 30 GHz and fails outside
tcltest::test explore-band-interface {with band data the cells come from viocomb::band::cell at the band centre and its error passes through} -body {explore_test::local {
    set child [interp create]
    $child eval [list set auto_path $::auto_path]
    $child eval [list set tech_file [file join $::root tech sg13g2_cascode.tcl]]
    $child eval [list set supplies $explore_test::supplies]
    $child eval [list set limits $explore_test::limits]
    $child eval [list set vsat $explore_test::vsat]
    set result [$child eval {
        package require viocomb::explore
        set tech [viocomb::equations::read_tech $tech_file]
        namespace eval viocomb::band {
            proc corners {band} { dict keys [dict get $band corners] }
            proc cell {band corner f} {
                if {$f < 29.5 || $f > 30} {
                    error "requirement field band_ghz: $f GHz lies outside the band data"
                }
                dict get $band corners $corner 1
            }
        }
        package provide viocomb::band 0.0
        set band [dict create corners [dict filter [dict get $tech corners] key slow_low typical]]
        set requirement [viocomb::equations::read_requirement $vsat]
        set with [viocomb::explore::rate $requirement $tech $supplies $limits $band]
        set without [viocomb::explore::rate $requirement $tech $supplies $limits]
        set same [expr {[dict get $with options] eq [dict get $without options]}]
        dict set requirement band_ghz {31 32}
        list [dict get $with band] [dict get $with f_ghz] $same [catch {viocomb::explore::rate $requirement $tech $supplies $limits $band} message] $message
    }]
    interp delete $child
    set result
}} -result {1 29.75 1 1 {requirement field band_ghz: 31.5 GHz lies outside the band data}}

# ---- the command ----

proc explore_test::command {spec} {
    set status [catch {exec tclsh [file join $::root bin viocomb] explore $spec 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

tcltest::test explore-command-vsat {viocomb explore prints the table and picks four cascode cells on a tree, on 146 ohm and 650 pH} -body {explore_test::local {
    lassign [explore_test::command $explore_test::vsat] status output
    list $status [regexp {(?n)^pick: 4 cascode cells on a tree, 15.40 dBm} $output] \
        [regexp {(?n)^4 cascode tree\s+-\s+15.40\s+13.93\s+26.65\s.*\spick$} $output] \
        [regexp {(?n)^4 cascode tree\s+146 ohm, 650 pH\s+59.74 \+ j71.79\s+15.40 at slow_low\s+26.65 at slow_low\s+\+1.40\s+\+1.89$} $output] \
        [regexp {(?n)^  2 cascode tree: fails psat_dbm 1.04 dB short of Psat and margin$} $output]
}} -result {0 1 1 1 1}

tcltest::test explore-command-too-much-power {too much power stops the command naming psat_dbm, with no table} -body {explore_test::local {
    explore_test::command [file join $explore_test::cases explore_too_much_power.tcl]
}} -result {1 {viocomb: requirement field psat_dbm: 19 dBm is more than any option gives, at most 18.95 dBm (8 cascade star)}}

tcltest::test explore-command-garbled {a garbled requirement file stops the command} -body {explore_test::local {
    explore_test::command [file join $explore_test::cases requirement_garbled.tcl]
}} -match glob -result {1 {viocomb: requirement: *requirement_garbled.tcl is not a list of field value pairs}}

# on the committed band data, 35.5 GHz lies between 33 and 36.5 GHz
tcltest::test explore-command-upper-band {a band of 35 to 36 GHz is rated at 35.5 GHz on the band data's drive tables, slow_low, typical and slow_high between 33 and 36.5 GHz} -body {explore_test::local {
    lassign [explore_test::command [file join $::root tests cases explore_upper_band.tcl]] status output
    list $status [regexp {(?n)^rated at the drive its cells receive up to 6 dBm at the block's input, at every corner of the drive data and 35.5 GHz from sg13g2_cascode_band.tcl, interpolated;} $output] \
        [regexp {(?n)^pick: 4 cascode cells on a tree, } $output] \
        [regexp {(?n)^4 cascode tree\s+146 ohm, 459.371 pH\s+48.18 \+ j68.65\s+15.21 at slow_low\s+25.47 at slow_low\s} $output]
}} -result {0 1 1 1}

tcltest::test explore-command-outside-band {a band above the band data stops the command naming band_ghz} -body {explore_test::local {
    explore_test::command [file join $::root tests cases explore_outside_band.tcl]
}} -result {1 {viocomb: requirement field band_ghz: 45.0 GHz lies outside the band data's 24.0 to 40.0 GHz}}

tcltest::test explore-binding-corner {drive data without slow_high, where peak PAE binds, fail every option with the corner named and leave no pick} -body {explore_test::local {
    set tech $explore_test::tech
    dict unset tech drive slow_high
    set rating [viocomb::explore::rate [viocomb::equations::read_requirement $explore_test::vsat] $tech \
        $explore_test::supplies $explore_test::limits]
    set option [explore_test::option $rating "4 cascode tree"]
    list [explore_test::picked $rating] [lindex [dict get $option misses] 0] \
        [viocomb::explore::reason $option {}]
}} -result {none {corner 0 {slow_high, where pae_pct binds, has no drive data}} {fails slow_high, where pae_pct binds, has no drive data}}
