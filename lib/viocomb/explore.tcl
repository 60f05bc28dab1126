package require Tcl 8.6
package require math::complexnumbers
package require viocomb::passives
package require viocomb::equations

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

# a stage at the cell's peak PAE: the output efficiency at Psat, taken to
# hold down to the peak, and the gain that gives the peak PAE with it
proc viocomb::explore::peak_stage {cell corner} {
    set pae [expr {[dict get $cell pae_peak_pct]/100.0}]
    set eta [expr {[dict get $cell eff_pct]/100.0}]
    if {$pae <= 0 || $eta <= $pae} {
        error [format "cell figures at %s: peak PAE %g %% is not below the output efficiency at Psat, %g %%" \
            $corner [dict get $cell pae_peak_pct] [dict get $cell eff_pct]]
    }
    list [expr {1.0/(1 - $pae/$eta)}] $eta
}

# one option: N output cells, cascode or cascade, tree or star
proc viocomb::explore::option {cell corner vcc count gain combining requirement tech f} {
    variable counts
    variable cell_um
    variable chain_um
    variable line_width
    set load [dict get $requirement load_ohm]
    set rout [lindex [dict get $cell zopt_ohm] 0]
    set rin [lindex [dict get $cell zin_ohm] 0]
    set cout [expr {[dict get $cell cout_ff]*1e-15}]
    set po_cell [viocomb::equations::watts [dict get $cell po_dbm]]
    set pin_cell [viocomb::equations::watts [dict get $cell pin_dbm]]
    lassign [peak_stage $cell $corner] g_peak eta_cell

    # output stage and its combiner
    set combiner [layout $combining $count $f]
    set splitter [layout $combining $count $f]
    set combiner_eta [line_efficiency $combiner $rout]
    set out [output_side $cell $count $f]
    set output [network $out [dict create load $load] $combiner_eta $f]
    set eta_out [dict get $output eta]
    lassign [spread $splitter [dict get $cell zin_ohm] $cout $f] phase amplitude
    set spirals [dict get $output spirals]
    set drawn [expr {[dict get $combiner drawn] + [dict get $splitter drawn]}]

    # driver stage: the least count of cells, at most N, whose power through
    # the inter-stage network drives the output stage to its Psat
    set driver 0
    set eta_isn 1.0
    if {$gain eq "cascade"} {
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
        set eta_isn [dict get $isn eta]
        lappend spirals {*}[dict get $isn spirals]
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
    lappend spirals {*}[dict get $input spirals]

    # figures
    set po [viocomb::equations::dbm [expr {$count*$po_cell*$eta_out}]]
    set stages [expr {$gain eq "cascade" ? 2 : 1}]
    set gain_db [expr {[db $eta_in] + $stages*[dict get $cell gp_ss_db] + [db $eta_isn] + [db $eta_out]}]
    set blocks [list [list $g_peak $eta_cell $eta_out]]
    set eta_driver {}
    if {$gain eq "cascade"} {
        # the driver draws at least its quiescent current, which at the
        # output stage's Psat outweighs what its output asks of it
        set drive [expr {$count*$po_cell/$g_peak/$eta_isn}]
        set quiescent [expr {$driver*[dict get $cell ic_quiescent_ma]*1e-3*$vcc}]
        set eta_driver [expr {$drive/max($drive/$eta_cell, $quiescent)}]
        set blocks [linsert $blocks 0 [list $g_peak $eta_driver $eta_isn]]
    }
    set pae [expr {100*[viocomb::equations::pae_cascade $blocks $eta_in]}]
    set stage_counts [expr {$driver ? [list $driver $count] : [list $count]}]
    lassign [quiescent $tech $stage_counts] chains currents

    # area: footprints of cells, chains, spirals and lines, no routing space
    set area [expr {($driver + $count)*[lindex $cell_um 0]*[lindex $cell_um 1]*1e-12 \
        + $chains*[lindex $chain_um 0]*[lindex $chain_um 1]*1e-12 + $drawn*$line_width}]
    set fits 1
    foreach spiral $spirals {
        set area [expr {$area + [spiral_area $spiral]}]
        set fits [expr {$fits && [dict get $spiral fits]}]
    }

    dict create cells $count gain $gain combining $combining driver $driver driver_met $driver_met \
        g_peak $g_peak eta_cell $eta_cell eta_driver $eta_driver \
        po_dbm $po gain_db $gain_db pae_pct $pae iq $currents chains $chains area_mm2 [expr {$area*1e6}] \
        phase_deg $phase amplitude_db $amplitude eta_in $eta_in eta_isn $eta_isn eta_out $eta_out \
        eta_combiner $combiner_eta eta_shunt [dict get $out eta] ra_ohm [dict get $out r] \
        spiral [dict get $out spiral] spirals [llength $spirals] spirals_fit $fits
}

# every option at the corner of least cell Po, their misses and the pick
proc viocomb::explore::rate {requirement tech supplies limits {band {}}} {
    variable counts
    variable gains
    variable combinings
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

    set options {}
    foreach count $counts {
        foreach gain $gains {
            foreach combining $combinings {
                lappend options [option $cell $worst [dict get $supplies $worst] $count $gain $combining \
                    $requirement $tech $f]
            }
        }
    }

    # what no option can give
    foreach {field figure unit} {psat_dbm po_dbm dBm gain_db gain_db dB pae_pct pae_pct %} {
        set best [most $options $figure]
        if {[dict get $requirement $field] > [dict get $best $figure]} {
            error [format "requirement field %s: %g %s is more than any option gives at %s, at most %.2f %s (%s)" \
                $field [dict get $requirement $field] $unit $worst [dict get $best $figure] $unit [name $best]]
        }
    }

    # misses of each option: field, figure, limit, amount past it
    set target [expr {[dict get $requirement psat_dbm] + $viocomb::equations::margin_db}]
    set rated {}
    foreach option $options {
        set misses {}
        set checks [list \
            psat_dbm [dict get $option po_dbm] min $target \
            gain_db [dict get $option gain_db] min [dict get $requirement gain_db] \
            pae_pct [dict get $option pae_pct] min [dict get $requirement pae_pct] \
            odd_phase [dict get $option phase_deg] max [dict get $limits odd_phase] \
            odd_amplitude [dict get $option amplitude_db] max [dict get $limits odd_amplitude]]
        foreach {field value bound limit} $checks {
            set past [expr {$bound eq "min" ? $limit - $value : $value - $limit}]
            if {$past > 0} {
                lappend misses [list $field $past]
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
        options $rated pick [pick $rated] band [expr {$band ne ""}]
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
                pae_pct { lappend texts [format "pae_pct %.1f points short" $past] }
                odd_phase { lappend texts [format "odd_phase %.2f deg over" $past] }
                odd_amplitude { lappend texts [format "odd_amplitude %.2f dB over" $past] }
                driver { lappend texts "driver of [dict get $option driver] cells short of the output stage's drive" }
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
