package require Tcl 8.6
package require math::complexnumbers
package require viocomb::passives
package require viocomb::equations
package require viocomb::drive

namespace eval viocomb::explore {
    namespace export read_limits layout tree star line_path spread stage networks rate pick
    variable pi [expr {acos(-1.0)}]

    variable counts {1 2 4 8}
    variable gains {cascode cascade}
    variable combinings {tree star}

    # outlines of layout/cascode_cell.py and layout/bias_chain.py, in um;
    # cells abut in a row along their height, in ports on the left, out on the right
    variable cell_um {89.24 47.32}
    variable chain_um {219.06 71.98}
    variable cells_a_chain 4

    # branch lines: TopMetal2 width, and the straight run from a port or a
    # junction before the line turns, room for the turn and its spacing
    variable line_width 10e-6
    variable stub 20e-6

    # balance and stretch rows of the limits file that the explorer rates
    variable rows {odd_phase max odd_amplitude max iq max area max}

    # cell figures the explorer reads at the rating corner
    variable spirals [dict create]

    variable figures {po_dbm pin_dbm gp_ss_db pae_peak_pct eff_pct zopt_ohm zin_ohm cout_ff ic_quiescent_ma}
}

# limits of the rows of a signoff limits file: name {bound value}
proc viocomb::explore::read_limits {toml} {
    variable rows
    set found [dict create]
    foreach entry [viocomb::equations::toml_entries $toml spec {min max}] {
        if {[dict exists $entry name]} {
            dict set found [dict get $entry name] $entry
        }
    }
    set limits [dict create]
    foreach {name bound} $rows {
        if {![dict exists $found $name]} {
            error "limit $name: missing"
        }
        set entry [dict get $found $name]
        if {![dict exists $entry $bound]} {
            set given [expr {$bound eq "max" ? "min" : "max"}]
            if {[dict exists $entry $given]} {
                error "limit $name: expected a $bound, got a $given"
            }
            error "limit $name: missing"
        }
        dict set limits $name [viocomb::equations::number "limit $name" [dict get $entry $bound] 0]
    }
    return $limits
}

# VCC of every corner of a signoff configuration
proc viocomb::explore::supplies {toml} {
    viocomb::equations::corner_supplies $toml
}

# ---- branch lines ----

# series impedance and end capacitance of a TopMetal2 line of length l at f
proc viocomb::explore::line_path {l f} {
    variable line_width
    set model [viocomb::passives::line l $l w $line_width f $f]
    dict set model l [dict get $model l_series]
    dict create z [viocomb::passives::series_impedance $model $f] c [dict get $model c] length $l
}

# cell ports in a row, centred on the row's axis
proc viocomb::explore::offsets {count} {
    variable cell_um
    set pitch [expr {[lindex $cell_um 1]*1e-6}]
    set offsets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend offsets [expr {($k - ($count - 1)/2.0)*$pitch}]
    }
    return $offsets
}

# binary tree: level j joins ports 2^(j-1) pitches apart, so each of its
# branches is the stub and half that distance long, and carries 2^(j-1) cells
proc viocomb::explore::tree {count f} {
    variable cell_um
    variable stub
    set pitch [expr {[lindex $cell_um 1]*1e-6}]
    set levels [expr {int(round(log($count)/log(2)))}]
    if {2**$levels != $count} {
        error "cells: a binary tree takes a power of two, got $count"
    }
    set segments {}
    set total 0.0
    for {set j 1} {$j <= $levels} {incr j} {
        set length [expr {$stub + 2**($j - 1)*$pitch/2}]
        set branches [expr {$count/2**($j - 1)}]
        lappend segments [dict merge [line_path $length $f] [dict create shared [expr {2**($j - 1)}]]]
        set total [expr {$total + $branches*$length}]
    }
    set paths {}
    for {set k 0} {$k < $count} {incr k} {
        lappend paths $segments
    }
    dict create paths $paths drawn $total
}

# star: every branch from its port to one junction on the row's axis
proc viocomb::explore::star {count f} {
    variable stub
    set paths {}
    set total 0.0
    foreach offset [offsets $count] {
        set length [expr {$stub + abs($offset)}]
        if {$count == 1} {
            set length 0.0
        }
        set total [expr {$total + $length}]
        if {$length > 0} {
            lappend paths [list [dict merge [line_path $length $f] [dict create shared 1]]]
        } else {
            lappend paths {}
        }
    }
    dict create paths $paths drawn $total
}

proc viocomb::explore::layout {combining count f} {
    if {$count == 1} {
        return [dict create paths {{}} drawn 0.0]
    }
    switch $combining {
        tree { tree $count $f }
        star { star $count $f }
        default { error "combining: expected tree or star, got '$combining'" }
    }
}

# series resistance that one cell's current sees on its path: a segment shared
# by m cells carries m times the current, so it counts m times
proc viocomb::explore::path_resistance {path} {
    set r 0.0
    foreach segment $path {
        set r [expr {$r + [dict get $segment shared]*[lindex [dict get $segment z] 0]}]
    }
    return $r
}

# loss of the lines into a cell load of resistance rcell, averaged over the cells
proc viocomb::explore::line_efficiency {layout rcell} {
    set sum 0.0
    set paths [dict get $layout paths]
    foreach path $paths {
        set sum [expr {$sum + [path_resistance $path]}]
    }
    expr {1.0/(1 + $sum/[llength $paths]/$rcell)}
}

# response of each cell's path at f: the splitter branch as a voltage
# divider into the cell's Zin, the combiner branch as the share of the cell's
# output current (Cout at its port) that reaches the junction; phase spread in
# degrees and amplitude spread in dB over the cells
proc viocomb::explore::spread {layout zin cout f} {
    namespace import -force ::math::complexnumbers::*
    variable pi
    set omega [expr {2*$pi*$f}]
    set phases [dict create]
    set levels [dict create]
    set index 0
    foreach path [dict get $layout paths] {
        set response [complex 1 0]
        foreach segment $path {
            set z [dict get $segment z]
            set c [dict get $segment c]
            set ycell [complex 0 [expr {$omega*$c}]]
            set split [/ [complex 1 0] [+ [+ [complex 1 0] [* $z $ycell]] [/ $z $zin]]]
            set yout [complex 0 [expr {$omega*($c + $cout)}]]
            set combine [/ [complex 1 0] [+ [complex 1 0] [* $z $yout]]]
            set response [* $response [* $split $combine]]
        }
        dict set phases $index [expr {[arg $response]*180/$pi}]
        dict set levels $index [expr {20*log10([mod $response])}]
        incr index
    }
    set result {}
    foreach values [list $phases $levels] {
        set high [dict get $values [viocomb::equations::greatest $values]]
        set low [dict get $values [viocomb::equations::least $values]]
        lappend result [expr {$high - $low}]
    }
    return $result
}

# ---- networks and stages ----

# the one-turn spiral of the equations' class for l, or none for no l
proc viocomb::explore::spiral {l f} {
    variable spirals
    if {$l <= 0} {
        return {}
    }
    # every option asks for the same few sizes, and each takes 60 bisection steps
    set key [list $l $f]
    if {![dict exists $spirals $key]} {
        dict set spirals $key [viocomb::equations::spiral_for $l $f]
    }
    dict get $spirals $key
}

proc viocomb::explore::spiral_area {spiral} {
    if {$spiral eq ""} {
        return 0.0
    }
    dict with spiral {}
    set outer [dict get [viocomb::passives::spiral_geometry $w $s $d $nr_r] dout]
    expr {$outer*$outer}
}

# shunt spiral of a high-pass L section at its high-resistance side
proc viocomb::explore::match_inductance {from to f} {
    variable pi
    set high [expr {max($from, $to)}]
    set ratio [expr {$high/min($from, $to)}]
    if {$ratio < 1.0001} {
        return 0.0
    }
    expr {$high/(2*$pi*$f*sqrt($ratio - 1))}
}

# a network or side already sized for the same arguments in this rating
proc viocomb::explore::memo {name args} {
    variable memos
    set key [list $name {*}$args]
    if {![info exists memos] || ![dict exists $memos $key]} {
        dict set memos $key [$name {*}$args]
    }
    dict get $memos $key
}

# output side of Q cells: the shunt spiral resonates Cout in parallel form
proc viocomb::explore::output_side {cell count f} {
    set zopt [dict get [viocomb::equations::scale $cell $count] zopt_ohm]
    lassign [viocomb::equations::parallel $zopt $f] ra lp
    if {$lp <= 0 || $lp == Inf} {
        error "cell output: Zopt $zopt needs no shunt spiral"
    }
    set spiral [spiral $lp $f]
    dict create r $ra l $lp spiral $spiral q [dict get $spiral q] \
        eta [viocomb::equations::shunt_efficiency $ra $lp [dict get $spiral q] $f]
}

# input side of Q cells: a shunt spiral resonates the input capacitance in parallel form
proc viocomb::explore::input_side {cell count f} {
    set zin [dict get [viocomb::equations::scale $cell $count] zin_ohm]
    lassign [viocomb::equations::parallel $zin $f] rp lp
    if {$lp >= 0} {
        error "cell input: Zin $zin has no capacitance for a shunt spiral to resonate"
    }
    set l [expr {-$lp}]
    set spiral [spiral $l $f]
    dict create r $rp l $l spiral $spiral q [dict get $spiral q] \
        eta [viocomb::equations::shunt_efficiency $rp $l [dict get $spiral q] $f]
}

# network between two resistances in parallel form: shunt spirals on either
# side (when given), a single-section match at the Q of the first, and lines
proc viocomb::explore::network {from to lines f} {
    set q [dict get $from q]
    set rfrom [dict get $from r]
    set rto [expr {[dict exists $to r] ? [dict get $to r] : [dict get $to load]}]
    set eta [expr {[dict get $from eta]*[viocomb::equations::match_efficiency $rfrom $rto $q]*$lines}]
    set spirals [list [dict get $from spiral]]
    if {[dict exists $to spiral]} {
        set eta [expr {$eta*[dict get $to eta]}]
        lappend spirals [dict get $to spiral]
    }
    set match [spiral [match_inductance $rfrom $rto $f] $f]
    if {$match ne ""} {
        lappend spirals $match
    }
    dict create eta $eta spirals $spirals
}

# ---- rating ----

proc viocomb::explore::db {ratio} {
    expr {10*log10($ratio)}
}

# the cell figures of the rating at each corner, and the frequency
proc viocomb::explore::cells {requirement tech band} {
    variable figures
    lassign [dict get $requirement band_ghz] low high
    set corners [dict create]
    if {$band ne ""} {
        package require viocomb::band
        set f_ghz [expr {($low + $high)/2.0}]
        foreach corner [viocomb::band::corners $band] {
            dict set corners $corner [viocomb::band::cell $band $corner $f_ghz]
        }
    } else {
        set f_ghz [dict get $tech frequency_ghz]
        if {$f_ghz < $low || $f_ghz > $high} {
            error "requirement field band_ghz: $low to $high GHz does not hold the technology data's $f_ghz GHz"
        }
        dict for {corner counts} [dict get $tech corners] {
            dict set corners $corner [dict get $counts 1]
        }
    }
    dict for {corner cell} $corners {
        foreach figure $figures {
            if {![dict exists $cell $figure]} {
                error "cell figures at $corner: no $figure"
            }
        }
    }
    list $f_ghz $corners
}

# quiescent current of cells and their chains at every corner of the
# technology data, the cells' collector current and the chain's VCC current
proc viocomb::explore::quiescent {tech cells} {
    variable cells_a_chain
    set chains 0
    foreach count $cells {
        incr chains [expr {($count + $cells_a_chain - 1)/$cells_a_chain}]
    }
    set total [tcl::mathop::+ {*}$cells]
    set currents [dict create]
    dict for {corner counts} [dict get $tech corners] {
        if {![dict exists $tech bias_chain $corner ichain_ma]} {
            error "technology data: corner $corner has no bias_chain ichain_ma"
        }
        if {![dict exists $counts 1 ic_quiescent_ma]} {
            error "technology data: corner $corner has no ic_quiescent_ma"
        }
        dict set currents $corner [expr {$total*[viocomb::equations::number ic_quiescent_ma \
            [dict get $counts 1 ic_quiescent_ma]] + $chains*[viocomb::equations::number ichain_ma \
            [dict get $tech bias_chain $corner ichain_ma]]}]
    }
    list $chains $currents
}

# a grid load {rload lload} of one cell in series form {re im} at f
proc viocomb::explore::cell_load {load f} {
    namespace import -force ::math::complexnumbers::*
    variable pi
    lassign $load rload lload
    set y [complex [expr {1.0/$rload}] [expr {-1.0/(2*$pi*$f*$lload*1e-12)}]]
    set z [/ [complex 1 0] $y]
    list [real $z] [imag $z]
}

# drive tables of every corner at f_ghz: the technology data's, with all six corners, at its own
# frequency; elsewhere the band data's, each load and figure linear in frequency between the two
# characterised neighbours (their grids hold the same loads in the same order, lload scaled with
# the frequency)
proc viocomb::explore::drive_tables {tech band f_ghz} {
    if {$band eq "" || abs($f_ghz - [dict get $tech frequency_ghz]) < 1e-9} {
        if {![dict exists $tech drive]} {
            error "technology data: no drive tables"
        }
        return [corner_tables [dict get $tech drive]]
    }
    set found [dict create]
    dict for {key entry} [dict get $band frequencies] {
        if {[dict exists $entry drive]} {
            dict set found [viocomb::equations::number frequency $key] [dict get $entry drive]
        }
    }
    set list [lsort -real [dict keys $found]]
    if {[llength $list] < 2} {
        error "band data: drive tables at [llength $list] frequencies, two or more are needed"
    }
    if {$f_ghz < [lindex $list 0] || $f_ghz > [lindex $list end]} {
        error "requirement field band_ghz: $f_ghz GHz lies outside the band data's drive tables, [lindex $list 0] to [lindex $list end] GHz"
    }
    set index 0
    while {$index < [llength $list] - 2 && [lindex $list $index+1] < $f_ghz} {
        incr index
    }
    set f1 [lindex $list $index]
    set f2 [lindex $list $index+1]
    set weight [expr {($f_ghz - $f1)/($f2 - $f1)}]
    set one [corner_tables [dict get $found $f1]]
    set two [corner_tables [dict get $found $f2]]
    set tables [dict create]
    dict for {corner low} $one {
        if {![dict exists $two $corner]} {
            continue
        }
        set high [dict get $two $corner]
        if {[dict get $low sweep] ne [dict get $high sweep] || [dict size [dict get $low loads]] != [dict size [dict get $high loads]]} {
            error "band data: the drive tables of $corner at $f1 and $f2 GHz differ in sweep or loads"
        }
        set loads [dict create]
        foreach {k1 e1} [dict get $low loads] {k2 e2} [dict get $high loads] {
            set key [lmap a $k1 b $k2 { expr {$a + $weight*($b - $a)} }]
            set entry [dict create]
            foreach figure {po_dbm pin_dbm icc_ma} {
                dict set entry $figure [lmap a [dict get $e1 $figure] b [dict get $e2 $figure] { expr {$a + $weight*($b - $a)} }]
            }
            dict set loads $key $entry
        }
        dict set tables $corner [dict create sweep [dict get $low sweep] loads $loads]
    }
    return $tables
}

proc viocomb::explore::corner_tables {drive} {
    set tables [dict create]
    dict for {corner entry} $drive {
        if {$corner ne "sweep_dbm"} {
            dict set tables $corner [viocomb::drive::tables $drive $corner]
        }
    }
    return $tables
}

# one option: N output cells, cascode or cascade, tree or star, rated at every corner of the
# drive tables over the sweep of the block's available input power, on the grid load of the
# largest least margin
proc viocomb::explore::option {cell count gain combining requirement tech f tables supplies} {
    variable counts
    variable cell_um
    variable chain_um
    variable line_width
    set load [dict get $requirement load_ohm]
    set rin [lindex [dict get $cell zin_ohm] 0]
    set cout [expr {[dict get $cell cout_ff]*1e-15}]
    set po_cell [viocomb::equations::watts [dict get $cell po_dbm]]
    set pin_cell [viocomb::equations::watts [dict get $cell pin_dbm]]

    set combiner [layout $combining $count $f]
    set splitter [layout $combining $count $f]
    lassign [spread $splitter [dict get $cell zin_ohm] $cout $f] phase amplitude
    set drawn [expr {[dict get $combiner drawn] + [dict get $splitter drawn]}]

    # driver stage: the least count of cells, at most N, whose power at Psat through the
    # inter-stage network drives the output stage to its own
    set driver 0
    set into {}
    set driver_combiner {}
    if {$gain eq "cascade"} {
        set rout [lindex [dict get $cell zopt_ohm] 0]
        set into [input_side $cell $count $f]
        set needed [expr {$count*$pin_cell}]
        foreach trial $counts {
            if {$trial > $count} break
            set driver_combiner [layout $combining $trial $f]
            set lines [expr {[line_efficiency $driver_combiner $rout]*[line_efficiency $splitter $rin]}]
            set isn [network [output_side $cell $trial $f] $into $lines $f]
            set driver $trial
            if {$trial*$po_cell*[dict get $isn eta] >= $needed} break
        }
        set driver_met [expr {$driver*$po_cell*[dict get $isn eta] >= $needed}]
        set first $driver
        set first_splitter [layout $combining $driver $f]
        lassign [spread $first_splitter [dict get $cell zin_ohm] $cout $f] driver_phase driver_amplitude
        set phase [expr {max($phase, $driver_phase)}]
        set amplitude [expr {max($amplitude, $driver_amplitude)}]
        set drawn [expr {$drawn + [dict get $driver_combiner drawn] + [dict get $first_splitter drawn]}]
    } else {
        set driver_met 1
        set first $count
        set first_splitter $splitter
    }

    # input network from the load resistance to the first stage
    set in [input_side $cell $first $f]
    set input [network $in [dict create load $load] [line_efficiency $first_splitter $rin] $f]
    set eta_in [dict get $input eta]
    set stage_counts [expr {$driver ? [list $driver $count] : [list $count]}]
    lassign [quiescent $tech $stage_counts] chains currents

    # every grid load at every corner: the output network for the load, and the block's sweep
    set misses {}
    foreach {field corner} $viocomb::drive::binding {
        if {![dict exists $tables $corner]} {
            lappend misses [list corner 0 "$corner, where $field binds, has no drive data"]
        }
    }
    set points [viocomb::drive::sweep [dict get $requirement pavs_max_dbm]]
    set rated [dict create]
    set margins [dict create]
    set failure {}
    set grid [dict keys [dict get [lindex [dict values $tables] 0] loads]]
    foreach key $grid {
        set zcell [cell_load $key $f]
        set loaded [dict replace $cell zopt_ohm $zcell]
        set out [memo output_side $loaded $count $f]
        set combiner_eta [line_efficiency $combiner [lindex $zcell 0]]
        set output [memo network $out [dict create load $load] $combiner_eta $f]
        set eta_isn 1.0
        set isn_spirals {}
        if {$gain eq "cascade"} {
            set lines [expr {[line_efficiency $driver_combiner [lindex $zcell 0]]*[line_efficiency $splitter $rin]}]
            set isn [memo network [memo output_side $loaded $driver $f] $into $lines $f]
            set eta_isn [dict get $isn eta]
            set isn_spirals [dict get $isn spirals]
        }
        set figures [dict create]
        if {[catch {
            dict for {corner table} $tables {
                if {![dict exists $supplies $corner]} {
                    error "corner $corner of the drive data has no supply"
                }
                if {![dict exists $table loads $key]} {
                    error "corner $corner has no drive table at load $key"
                }
                set entry [dict get $table loads $key]
                set stages [list [dict create count $first eta $eta_in entry $entry]]
                if {$driver} {
                    lappend stages [dict create count $count eta $eta_isn entry $entry]
                }
                set fixed [expr {$chains*1e-3*[viocomb::equations::number ichain_ma [dict get $tech bias_chain $corner ichain_ma]]}]
                dict set figures $corner [viocomb::drive::block [dict get $table sweep] $stages \
                    [dict get $output eta] [dict get $supplies $corner] $fixed $points]
            }
        } message]} {
            set failure $message
            break
        }
        dict set rated $key [dict create figures $figures zcell $zcell out $out output $output eta_isn $eta_isn \
            isn_spirals $isn_spirals combiner_eta $combiner_eta]
        dict set margins $key [viocomb::drive::margins $figures [dict get $requirement psat_dbm] [dict get $requirement pae_pct]]
    }

    if {$failure ne ""} {
        lappend misses [list drive 0 $failure]
        set chosen [lindex $grid 0]
        set at {}
        set figures {}
        set po {} ; set pae {} ; set gain_db {}
        set zcell [cell_load $chosen $f]
        set loaded [dict replace $cell zopt_ohm $zcell]
        set out [output_side $loaded $count $f]
        set output [network $out [dict create load $load] [line_efficiency $combiner [lindex $zcell 0]] $f]
        set at [dict create zcell $zcell out $out output $output eta_isn 1.0 isn_spirals {} \
            combiner_eta [line_efficiency $combiner [lindex $zcell 0]]]
        set margin {}
    } else {
        set chosen [viocomb::drive::choose $margins]
        set at [dict get $rated $chosen]
        set figures [dict get $at figures]
        set margin [dict get $margins $chosen]
        set po {} ; set pae {} ; set gain_db {}
        dict for {corner found} $figures {
            if {$po eq "" || [dict get $found psat_dbm] < $po} { set po [dict get $found psat_dbm] }
            if {$pae eq "" || [dict get $found pae_pct] < $pae} { set pae [dict get $found pae_pct] }
            if {$gain_db eq "" || [dict get $found gain_db] < $gain_db} { set gain_db [dict get $found gain_db] }
        }
    }
    set out [dict get $at out]
    set output [dict get $at output]
    set spirals [concat [dict get $output spirals] [dict get $at isn_spirals] [dict get $input spirals]]

    # area: footprints of cells, chains, spirals and lines, no routing space
    set area [expr {($driver + $count)*[lindex $cell_um 0]*[lindex $cell_um 1]*1e-12 \
        + $chains*[lindex $chain_um 0]*[lindex $chain_um 1]*1e-12 + $drawn*$line_width}]
    set fits 1
    foreach spiral $spirals {
        set area [expr {$area + [spiral_area $spiral]}]
        set fits [expr {$fits && [dict get $spiral fits]}]
    }

    dict create cells $count gain $gain combining $combining driver $driver driver_met $driver_met \
        load $chosen zload_ohm [dict get $at zcell] corners $figures margins $margin misses_rated $misses \
        po_dbm $po gain_db $gain_db pae_pct $pae iq $currents chains $chains area_mm2 [expr {$area*1e6}] \
        phase_deg $phase amplitude_db $amplitude eta_in $eta_in eta_isn [dict get $at eta_isn] \
        eta_out [dict get $output eta] eta_combiner [dict get $at combiner_eta] eta_shunt [dict get $out eta] \
        ra_ohm [dict get $out r] spiral [dict get $out spiral] spirals [llength $spirals] spirals_fit $fits
}

# every option at the corner of least cell Po, their misses and the pick
proc viocomb::explore::rate {requirement tech supplies limits {band {}}} {
    variable counts
    variable gains
    variable combinings
    variable memos
    set memos [dict create]
    set requirement [viocomb::equations::check_requirement $requirement]

    set held {}
    foreach corner [dict keys [dict get $tech corners]] {
        if {![dict exists $supplies $corner]} {
            error "corner $corner of the technology data has no supply"
        }
        lappend held [dict get $supplies $corner]
    }
    lassign [dict get $requirement vcc_v] low high
    set least [tcl::mathfunc::min {*}$held]
    set greatest [tcl::mathfunc::max {*}$held]
    if {$low < $least || $high > $greatest} {
        error "requirement field vcc_v: $low to $high V lies outside the characterised $least to $greatest V"
    }
    lassign [cells $requirement $tech $band] f_ghz corners
    set f [expr {$f_ghz*1e9}]

    set powers [dict create]
    dict for {corner cell} $corners {
        dict set powers $corner [dict get $cell po_dbm]
    }
    set worst [viocomb::equations::least $powers]
    set cell [dict get $corners $worst]
    set tables [drive_tables $tech $band $f_ghz]

    set options {}
    foreach count $counts {
        foreach gain $gains {
            foreach combining $combinings {
                lappend options [option $cell $count $gain $combining $requirement $tech $f $tables $supplies]
            }
        }
    }

    # what no option can give
    foreach {field figure unit} {psat_dbm po_dbm dBm gain_db gain_db dB pae_pct pae_pct %} {
        set rated [lmap option $options { expr {[dict get $option $figure] eq "" ? [continue] : $option} }]
        if {[llength $rated] == 0} {
            error "requirement: no option can be rated at its drive ([lindex [lindex [dict get [lindex $options 0] misses_rated] 0] 2])"
        }
        set best [most $rated $figure]
        if {[dict get $requirement $field] > [dict get $best $figure]} {
            error [format "requirement field %s: %g %s is more than any option gives, at most %.2f %s (%s)" \
                $field [dict get $requirement $field] $unit [dict get $best $figure] $unit [name $best]]
        }
    }

    # misses of each option: field, figure, limit, amount past it; Psat and peak PAE keep the
    # prover's tolerances as margins
    set target [expr {[dict get $requirement psat_dbm] + $viocomb::drive::psat_margin_db}]
    set pae_target [expr {[dict get $requirement pae_pct]*(1 + $viocomb::drive::pae_margin_share)}]
    set rated {}
    foreach option $options {
        set misses [dict get $option misses_rated]
        if {[dict get $option po_dbm] ne ""} {
            set checks [list \
                psat_dbm [dict get $option po_dbm] min $target \
                gain_db [dict get $option gain_db] min [dict get $requirement gain_db] \
                pae_pct [dict get $option pae_pct] min $pae_target \
                odd_phase [dict get $option phase_deg] max [dict get $limits odd_phase] \
                odd_amplitude [dict get $option amplitude_db] max [dict get $limits odd_amplitude]]
            foreach {field value bound limit} $checks {
                set past [expr {$bound eq "min" ? $limit - $value : $value - $limit}]
                if {$past > 0} {
                    lappend misses [list $field $past]
                }
            }
        }
        if {![dict get $option driver_met]} {
            lappend misses [list driver 0]
        }
        set stretch {}
        set iq [dict get $option iq]
        set high [viocomb::equations::greatest $iq]
        dict set option iq_ma [dict get $iq $worst]
        dict set option iq_max_ma [dict get $iq $high]
        dict set option iq_corner $high
        foreach {field value limit} [list iq [dict get $iq $high] [dict get $limits iq] \
                area [expr {[dict get $option area_mm2]*1e6}] [dict get $limits area]] {
            if {$value > $limit} {
                lappend stretch [list $field [expr {$value - $limit}]]
            }
        }
        dict set option misses $misses
        dict set option stretch $stretch
        lappend rated $option
    }

    dict create requirement $requirement worst $worst f_ghz $f_ghz cell $cell target_dbm $target \
        pae_target_pct $pae_target options $rated pick [pick $rated] band [expr {$band ne ""}]
}

# the option with the greatest figure, the first of equal ones
proc viocomb::explore::most {options figure} {
    set values [dict create]
    set index 0
    foreach option $options {
        dict set values $index [dict get $option $figure]
        incr index
    }
    lindex $options [viocomb::equations::greatest $values]
}

proc viocomb::explore::name {option} {
    return "[dict get $option cells] [dict get $option gain] [dict get $option combining]"
}

# ---- the pick ----

# peak PAE within 0.01 points counts as equal
proc viocomb::explore::compare {a b} {
    set pae_a [expr {round(100*[dict get $a pae_pct])}]
    set pae_b [expr {round(100*[dict get $b pae_pct])}]
    if {$pae_a != $pae_b} {
        return [expr {$pae_a > $pae_b ? -1 : 1}]
    }
    set cells_a [expr {[dict get $a cells] + [dict get $a driver]}]
    set cells_b [expr {[dict get $b cells] + [dict get $b driver]}]
    if {$cells_a != $cells_b} {
        return [expr {$cells_a < $cells_b ? -1 : 1}]
    }
    foreach {key first} {combining tree gain cascode} {
        if {[dict get $a $key] ne [dict get $b $key]} {
            return [expr {[dict get $a $key] eq $first ? -1 : 1}]
        }
    }
    set area_a [dict get $a area_mm2]
    set area_b [dict get $b area_mm2]
    expr {$area_a < $area_b ? -1 : ($area_a > $area_b ? 1 : 0)}
}

# index of the option that meets every field and comes first, or {} for none
proc viocomb::explore::pick {options} {
    set best {}
    set index 0
    foreach option $options {
        if {[llength [dict get $option misses]] == 0} {
            if {$best eq "" || [compare $option [lindex $options $best]] < 0} {
                set best $index
            }
        }
        incr index
    }
    return $best
}

# why an option lost to the pick
proc viocomb::explore::reason {option pick} {
    set misses [dict get $option misses]
    if {[llength $misses]} {
        set texts {}
        foreach miss $misses {
            lassign $miss field past
            switch $field {
                psat_dbm { lappend texts [format "psat_dbm %.2f dB short of Psat and margin" $past] }
                gain_db { lappend texts [format "gain_db %.2f dB short" $past] }
                pae_pct { lappend texts [format "pae_pct %.1f points short of PAE and margin" $past] }
                odd_phase { lappend texts [format "odd_phase %.2f deg over" $past] }
                odd_amplitude { lappend texts [format "odd_amplitude %.2f dB over" $past] }
                driver { lappend texts "driver of [dict get $option driver] cells short of the output stage's drive" }
                drive - corner { lappend texts [lindex $miss 2] }
            }
        }
        return "fails [join $texts {, }]"
    }
    if {$pick eq ""} {
        return "meets every field"
    }
    set pae_a [expr {round(100*[dict get $option pae_pct])}]
    set pae_b [expr {round(100*[dict get $pick pae_pct])}]
    if {$pae_a != $pae_b} {
        return [format "peak PAE %.2f %% below the pick's %.2f %%" [dict get $option pae_pct] [dict get $pick pae_pct]]
    }
    set cells_a [expr {[dict get $option cells] + [dict get $option driver]}]
    set cells_b [expr {[dict get $pick cells] + [dict get $pick driver]}]
    if {$cells_a != $cells_b} {
        return "equal peak PAE, $cells_a cells against $cells_b"
    }
    if {[dict get $option combining] ne [dict get $pick combining]} {
        return "equal peak PAE and cells, tree before star"
    }
    if {[dict get $option gain] ne [dict get $pick gain]} {
        return "equal peak PAE and cells, cascode before cascade"
    }
    return [format "equal peak PAE and cells, area %.4f against %.4f mm2" [dict get $option area_mm2] [dict get $pick area_mm2]]
}

package provide viocomb::explore 0.1
