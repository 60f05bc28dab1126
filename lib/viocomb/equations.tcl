package require Tcl 8.6
package require math::complexnumbers
package require viocomb::passives

namespace eval viocomb::equations {
    namespace export loadline scale module_zopt cell_count combined_power parallel \
        shunt_inductance series_inductance shunt_efficiency match_efficiency resonance \
        pae_two_stage pae_cascade combining_efficiency least greatest zopt_error loss_within resonance_within \
        psat_within gain_within pae_within iq_within \
        read_requirement check_requirement read_tech supply_range spiral_for rate
    variable pi [expr {acos(-1.0)}]

    # cell counts the explorer rates, binary tree only
    variable counts {1 2 4 8}

    # target above the requirement, as section 6.3 of the thesis sets it
    variable margin_db 1.0

    # one-turn shunt spiral of the spiral cell's class (w for four cells' current)
    variable spiral {w 8e-6 s 2.1e-6 nr_r 1 d_max 200e-6}

    # requirement fields: kind, least, greatest
    variable fields {
        name     text  {}    {}
        band_ghz pair  1     300
        psat_dbm value -30   40
        gain_db  value 0     40
        pae_pct  value 0.1   99.9
        vcc_v    pair  0.5   5
        load_ohm value 1     1000
        pavs_max_dbm value -20 30
    }

    # figures scaled by Q cells in parallel (equations 6.5 to 6.9)
    variable times_q {icc_ma imax_ma cout_ff}
    variable power_q {po_dbm pin_dbm}
    variable over_q {zopt_ohm zin_ohm}
    variable over_q_real {rload_ohm lload_ph}
}

proc viocomb::equations::number {name value {least {}} {greatest {}}} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] \
            || [string match -nocase *inf* $value]} {
        error "$name: not a number: '$value'"
    }
    set value [expr {double($value)}]
    if {$least ne "" && $value < $least} {
        error "$name: $value is below $least"
    }
    if {$greatest ne "" && $value > $greatest} {
        error "$name: $value is above $greatest"
    }
    return $value
}

proc viocomb::equations::positive {name value} {
    set value [number $name $value]
    if {$value <= 0} {
        error "$name: must be positive, got $value"
    }
    return $value
}

# a complex figure {re im}; a plain number is taken as real
proc viocomb::equations::complex_value {name value} {
    if {[llength $value] == 1} {
        return [math::complexnumbers::complex [number $name $value] 0.0]
    }
    if {[llength $value] != 2} {
        error "$name: expected {re im}, got '$value'"
    }
    lassign $value re im
    math::complexnumbers::complex [number "$name re" $re] [number "$name im" $im]
}

proc viocomb::equations::omega {f} {
    variable pi
    expr {2*$pi*[positive frequency $f]}
}

# ---- load line (section 2.4.2) ----

# Zopt = Vmax/Imax and Po = 0.5 Re(Vmax Imax*), from amplitudes or phasors
proc viocomb::equations::loadline {vmax imax} {
    namespace import -force ::math::complexnumbers::*
    set v [complex_value vmax $vmax]
    set i [complex_value imax $imax]
    if {[mod $i] == 0} {
        error "imax: must not be zero"
    }
    dict create zopt_ohm [/ $v $i] po_w [expr {0.5*[real [* $v [conj $i]]]}]
}

# ---- linear scaling (equations 6.5 to 6.9) ----

proc viocomb::equations::scale {cell q} {
    variable times_q
    variable power_q
    variable over_q
    variable over_q_real
    namespace import -force ::math::complexnumbers::*
    set q [positive "cell count" $q]
    if {[llength $cell] % 2} {
        error "cell figures: expected name value pairs"
    }
    set scaled [dict create]
    dict for {key value} $cell {
        if {$key in $times_q} {
            set value [expr {[number $key $value]*$q}]
        } elseif {$key in $power_q} {
            set value [expr {[number $key $value] + 10*log10($q)}]
        } elseif {$key in $over_q} {
            set value [/ [complex_value $key $value] [complex $q 0]]
        } elseif {$key in $over_q_real} {
            set value [expr {[number $key $value]/$q}]
        }
        dict set scaled $key $value
    }
    return $scaled
}

# load of each of N modules sharing a fixed number of cells (section 6.3, Table 6.6)
proc viocomb::equations::module_zopt {zopt_cell cells modules} {
    namespace import -force ::math::complexnumbers::*
    set cells [positive cells $cells]
    set modules [positive modules $modules]
    set q [expr {$cells/$modules}]
    if {$q != floor($q)} {
        error "modules: $cells cells do not split into $modules equal modules"
    }
    / [complex_value zopt $zopt_cell] [complex $q 0]
}

# ---- cell count and combined power (equations 6.12 and 6.15) ----

proc viocomb::equations::cell_count {power modules efficiency po_cell} {
    set power [positive power $power]
    set modules [positive modules $modules]
    set efficiency [positive efficiency $efficiency]
    set po_cell [positive "cell power" $po_cell]
    if {$efficiency > 1} {
        error "efficiency: $efficiency is above 1"
    }
    # a ratio that lands on a whole number must not round up through its last bit
    expr {int(ceil($power/($modules*$efficiency*$po_cell) - 1e-9))}
}

proc viocomb::equations::combined_power {po_cell cells modules efficiency} {
    expr {[positive "cell power" $po_cell]*[positive cells $cells]*[positive modules $modules] \
        *[positive efficiency $efficiency]}
}

# ---- the shunt spiral ----

# parallel form of a load: {rp lp}, lp negative for a capacitive load
proc viocomb::equations::parallel {zopt f} {
    namespace import -force ::math::complexnumbers::*
    set y [/ [complex 1 0] [complex_value zopt $zopt]]
    if {[real $y] <= 0} {
        error "zopt: $zopt has no positive resistance"
    }
    set lp [expr {[imag $y] == 0 ? Inf : -1.0/([omega $f]*[imag $y])}]
    list [expr {1.0/[real $y]}] $lp
}

proc viocomb::equations::shunt_inductance {zopt f} {
    set lp [lindex [parallel $zopt $f] 1]
    if {$lp <= 0 || $lp == Inf} {
        error "zopt: $zopt needs no shunt inductor, its parallel form is not inductive"
    }
    return $lp
}

# Table 6.6 form only; it under-sizes the spiral by 1 + (R/X)^2
proc viocomb::equations::series_inductance {zopt f} {
    set z [complex_value zopt $zopt]
    expr {[lindex $z 1]/[omega $f]}
}

# equation 6.14
proc viocomb::equations::shunt_efficiency {ra l q f} {
    set ra [positive ra $ra]
    set l [positive l $l]
    set q [positive q $q]
    expr {1.0/(1 + $ra/($q*[omega $f]*$l))}
}

# equation 2.7, single-section LC match over the ratio of its two resistances
proc viocomb::equations::match_efficiency {from to q} {
    set from [positive resistance $from]
    set to [positive resistance $to]
    set q [positive q $q]
    set ratio [expr {max($from, $to)/min($from, $to)}]
    expr {1.0/(1 + sqrt($ratio - 1)/$q)}
}

proc viocomb::equations::resonance {l c} {
    variable pi
    expr {1.0/(2*$pi*sqrt([positive l $l]*[positive c $c]))}
}

# the one-turn spiral whose Leff at f is l: d by bisection on the project's model
proc viocomb::equations::spiral_for {l f} {
    variable spiral
    set l [positive l $l]
    dict with spiral {}
    set lo [viocomb::passives::dmin $w $s $nr_r]
    set hi $d_max
    set range {}
    foreach d [list $lo $hi] {
        set model [viocomb::passives::spiral w $w s $s d $d nr_r $nr_r f $f]
        lappend range [dict get [viocomb::passives::figures $model $f] leff]
    }
    set fits 1
    if {$l < [lindex $range 0] || $l > [lindex $range 1]} {
        # outside the one-turn range the nearer end stands in for Q
        set fits 0
        set d [expr {$l < [lindex $range 0] ? $lo : $hi}]
    } else {
        # to 0.1 nm of diameter, far below the drawing grid
        while {$hi - $lo > 1e-10} {
            set d [expr {($lo + $hi)/2}]
            set model [viocomb::passives::spiral w $w s $s d $d nr_r $nr_r f $f]
            if {[dict get [viocomb::passives::figures $model $f] leff] < $l} {
                set lo $d
            } else {
                set hi $d
            }
        }
    }
    set model [viocomb::passives::spiral w $w s $s d $d nr_r $nr_r f $f]
    set figures [viocomb::passives::figures $model $f]
    dict create w $w s $s d $d nr_r $nr_r leff [dict get $figures leff] q [dict get $figures q] fits $fits
}

# ---- PAE and combining efficiency ----

# equation 2.8: two stages, PAE as fractions and gains as ratios
proc viocomb::equations::pae_two_stage {pae1 g1 pae2 g2} {
    foreach name {pae1 g1 pae2 g2} {
        set $name [positive $name [set $name]]
    }
    if {$g1*$g2 <= 1} {
        error "gain: the two stages have no gain"
    }
    set total [expr {1 - 1/($g1*$g2)}]
    expr {1.0/((1 - 1/$g1)/($pae1*$g2*$total) + (1 - 1/$g2)/($pae2*$total))}
}

# equation 6.2: blocks {gain efficiency network_gain} from the first to the
# last, each module's output efficiency and the gain of the network after it;
# input is the gain of the splitting network in front of the first
proc viocomb::equations::pae_cascade {blocks {input 1.0}} {
    if {[llength $blocks] == 0} {
        error "blocks: none given"
    }
    set input [positive "input gain" $input]
    set gain $input
    foreach block $blocks {
        if {[llength $block] != 3} {
            error "block: expected {gain efficiency network_gain}, got '$block'"
        }
        lassign $block g eta network
        set gain [expr {$gain*[positive "block gain" $g]*[positive "network gain" $network]}]
        positive efficiency $eta
    }
    if {$gain <= 1} {
        error "gain: the cascade has no gain"
    }
    set sum 0.0
    set after 1.0
    foreach block [lreverse $blocks] {
        lassign $block g eta network
        set sum [expr {$sum + 1.0/($eta*$network*$after)}]
        set after [expr {$after*$g*$network}]
    }
    expr {(1 - 1/$gain)/$sum}
}

# equal inputs (section 3.5, equations 3.4 to 3.10): intrinsic efficiency
# times the load mismatch factor. The thesis tells current from voltage
# limiting by the real parts; the magnitudes are used here, which is the same
# for real loads and keeps the factor continuous.
proc viocomb::equations::combining_efficiency {zin zopt {intrinsic 1.0}} {
    namespace import -force ::math::complexnumbers::*
    set zin [complex_value zin $zin]
    set zopt [complex_value zopt $zopt]
    set intrinsic [positive intrinsic $intrinsic]
    if {[real $zin] <= 0 || [real $zopt] <= 0} {
        error "zin, zopt: must have a positive resistance"
    }
    if {[mod $zin] <= [mod $zopt]} {
        set factor [expr {[real $zin]/[real $zopt]}]
    } else {
        set factor [expr {[real $zin]*[mod $zopt]**2/([real $zopt]*[mod $zin]**2)}]
    }
    expr {$intrinsic*$factor}
}

# ---- picks and comparison ----

# the key of the least value of a dict, the first of equal ones
proc viocomb::equations::least {values} {
    set best {}
    dict for {key value} $values {
        set value [number $key $value]
        if {$best eq "" || $value < $least} {
            set best $key
            set least $value
        }
    }
    if {$best eq ""} {
        error "no values to pick from"
    }
    return $best
}

proc viocomb::equations::greatest {values} {
    set negated [dict create]
    dict for {key value} $values {
        dict set negated $key [expr {-[number $key $value]}]
    }
    least $negated
}

# abs(Zpred - Zsim)/abs(Zsim)
proc viocomb::equations::zopt_error {predicted simulated} {
    namespace import -force ::math::complexnumbers::*
    set predicted [complex_value predicted $predicted]
    set simulated [complex_value simulated $simulated]
    if {[mod $simulated] == 0} {
        error "simulated: must not be zero"
    }
    expr {[mod [- $predicted $simulated]]/[mod $simulated]}
}

# shunt-spiral loss x = 1/eta - 1 against a simulation: 30 % with a floor of 0.02
proc viocomb::equations::loss_within {predicted simulated} {
    set predicted [number predicted $predicted]
    set simulated [number simulated $simulated]
    expr {abs($predicted - $simulated) <= max(0.3*abs($simulated), 0.02)}
}

# predicted against simulated: within a bound in the figure's unit, or a share of simulated
proc viocomb::equations::within {predicted simulated bound kind} {
    if {$kind eq "share"} {
        set predicted [positive predicted $predicted]
        set simulated [positive simulated $simulated]
        set bound [expr {$bound*$simulated}]
    } else {
        set predicted [number predicted $predicted]
        set simulated [number simulated $simulated]
    }
    expr {abs($predicted - $simulated) <= $bound}
}

# output resonance against the zero crossing of Im(Y22) at the combining node: 10 %
proc viocomb::equations::resonance_within {predicted simulated} {
    within $predicted $simulated 0.1 share
}

# Psat against the driver's power bench: 1 dB, the pick's margin
proc viocomb::equations::psat_within {predicted simulated} {
    within $predicted $simulated 1.0 dB
}

# small-signal gain against S21 of the sp bench at the band centre: 1.5 dB
proc viocomb::equations::gain_within {predicted simulated} {
    within $predicted $simulated 1.5 dB
}

# peak PAE against the power bench: 15 %, the pick's margin
proc viocomb::equations::pae_within {predicted simulated} {
    within $predicted $simulated 0.15 share
}

# quiescent current against the dc bench, the chain included: 15 %
proc viocomb::equations::iq_within {predicted simulated} {
    within $predicted $simulated 0.15 share
}

# ---- requirement and technology data ----

proc viocomb::equations::read_file {file} {
    if {![file readable $file]} {
        error "$file: cannot be read"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# a requirement file holds one dict of field value pairs; # starts a comment line
proc viocomb::equations::read_requirement {file} {
    set lines {}
    foreach line [split [read_file $file] \n] {
        if {![regexp {^\s*#} $line]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {[catch {llength $text} count] || $count % 2} {
        error "requirement: $file is not a list of field value pairs"
    }
    return $text
}

proc viocomb::equations::check_requirement {requirement} {
    variable fields
    if {[catch {llength $requirement} count] || $count % 2} {
        error "requirement: not a list of field value pairs"
    }
    set checked [dict create]
    foreach {field kind least greatest} $fields {
        if {![dict exists $requirement $field]} {
            error "requirement field $field: missing"
        }
        set value [dict get $requirement $field]
        if {[catch {
            switch $kind {
                text {
                    if {![regexp {^\w+$} $value]} {
                        error "must be one word, got '$value'"
                    }
                }
                value {
                    set value [number value $value $least $greatest]
                }
                pair {
                    if {[llength $value] != 2} {
                        error "expected {low high}, got '$value'"
                    }
                    lassign $value low high
                    set low [number low $low $least $greatest]
                    set high [number high $high $least $greatest]
                    if {$low > $high} {
                        error "low $low is above high $high"
                    }
                    set value [list $low $high]
                }
            }
        } message]} {
            error "requirement field $field: $message"
        }
        dict set checked $field $value
    }
    foreach field [dict keys $requirement] {
        if {![dict exists $checked $field]} {
            error "requirement field $field: unknown"
        }
    }
    return $checked
}

# the technology data file sets one dict named as the file
proc viocomb::equations::read_tech {file} {
    set name [file rootname [file tail $file]]
    set reader [interp create -safe]
    set status [catch {
        $reader eval [read_file $file]
        $reader eval [list set $name]
    } data]
    interp delete $reader
    if {$status} {
        error "technology data $file: $data"
    }
    foreach key {frequency_ghz corners} {
        if {![dict exists $data $key]} {
            error "technology data $file: no $key"
        }
    }
    dict for {corner counts} [dict get $data corners] {
        if {![dict exists $counts 1]} {
            error "technology data $file: corner $corner has no single cell"
        }
        foreach figure {po_dbm gp_db gp_ss_db pae_pct pae_peak_pct eff_pct vmax_v imax_ma zopt_ohm cout_ff} {
            if {![dict exists $counts 1 $figure]} {
                error "technology data $file: corner $corner has no $figure"
            }
        }
    }
    return $data
}

# the entries of one array of tables of a TOML text ([[corner]], [[spec]]): a dict of the
# keys asked for and the name, a quoted value without its quotes
proc viocomb::equations::toml_entries {toml table keys} {
    set entries {}
    set inside 0
    foreach line [split $toml \n] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                lappend entries $entry
            }
            set entry [dict create]
            set inside [expr {[string trim $line] eq "\[\[$table\]\]"}]
        } elseif {$inside && [regexp {^\s*(\w+)\s*=\s*(?:"([^"]*)"|(\S+))} $line -> key quoted bare]
                && ($key eq "name" || $key in $keys)} {
            dict set entry $key [expr {$bare eq "" ? $quoted : $bare}]
        }
    }
    if {$inside} {
        lappend entries $entry
    }
    return $entries
}

# VCC of every named corner of a sign-off configuration
proc viocomb::equations::corner_supplies {toml} {
    set supplies [dict create]
    foreach entry [toml_entries $toml corner {vdd}] {
        if {[dict exists $entry name] && [dict exists $entry vdd]} {
            set name [dict get $entry name]
            dict set supplies $name [number "corner $name vdd" [dict get $entry vdd]]
        }
    }
    return $supplies
}

# least and greatest VCC of the sign-off corners that the technology data holds
proc viocomb::equations::supply_range {toml corners} {
    set supplies [dict values [dict filter [corner_supplies $toml] script {name vdd} { expr {$name in $corners} }]]
    if {[llength $supplies] == 0} {
        error "no corner of the technology data has a supply in the configuration"
    }
    list [tcl::mathfunc::min {*}$supplies] [tcl::mathfunc::max {*}$supplies]
}

# ---- rating of the cell counts ----

proc viocomb::equations::dbm {watts} {
    expr {10*log10($watts/1e-3)}
}

proc viocomb::equations::watts {dbm} {
    expr {1e-3*10**($dbm/10.0)}
}

# figures of every cell count at the corner of least power, and the pick
proc viocomb::equations::rate {requirement tech supplies} {
    variable counts
    variable margin_db
    set requirement [check_requirement $requirement]
    set f [expr {[dict get $tech frequency_ghz]*1e9}]
    set corners [dict get $tech corners]

    # band and supply against the technology data
    lassign [dict get $requirement band_ghz] low high
    if {[dict get $tech frequency_ghz] < $low || [dict get $tech frequency_ghz] > $high} {
        error "requirement field band_ghz: $low to $high GHz does not hold the technology data's [dict get $tech frequency_ghz] GHz"
    }
    lassign [dict get $requirement vcc_v] low high
    lassign $supplies least greatest
    if {$low < $least || $high > $greatest} {
        error "requirement field vcc_v: $low to $high V lies outside the characterised $least to $greatest V"
    }

    # worst corner of the single cell
    set powers [dict create]
    dict for {corner data} $corners {
        dict set powers $corner [dict get $data 1 po_dbm]
    }
    set worst [least $powers]
    set cell [dict get $corners $worst 1]
    set po_cell [watts [dict get $cell po_dbm]]
    set load [dict get $requirement load_ohm]

    set rows {}
    foreach count $counts {
        set scaled [scale $cell $count]
        set zopt [dict get $scaled zopt_ohm]
        lassign [parallel $zopt $f] ra lp
        set spiral [spiral_for $lp $f]
        set q [dict get $spiral q]
        set shunt [shunt_efficiency $ra $lp $q $f]
        set match [match_efficiency $ra $load $q]
        set network [expr {$shunt*$match}]
        set row [dict create cells $count zopt_ohm $zopt ra_ohm $ra l_parallel $lp \
            l_series [series_inductance $zopt $f] spiral $spiral eta_shunt $shunt eta_match $match \
            eta_network $network resonance [resonance $lp [expr {[dict get $scaled cout_ff]*1e-15}]] \
            po_dbm [dbm [combined_power $po_cell $count 1 $network]] \
            gain_db [expr {[dict get $cell gp_ss_db] + 10*log10($network)}] \
            pae_pct [expr {100*[pae_cascade [list [list [expr {10**([dict get $cell gp_db]/10.0)}] \
                [expr {[dict get $cell eff_pct]/100.0}] $network]]]}]]
        if {[dict exists $corners $worst $count zopt_ohm]} {
            set simulated [dict get $corners $worst $count zopt_ohm]
            dict set row zopt_sim $simulated
            dict set row zopt_error [zopt_error $zopt $simulated]
        }
        lappend rows $row
    }

    # what no option can give
    set most [lindex $rows end]
    if {[dict get $requirement psat_dbm] > [dict get $most po_dbm]} {
        error [format "requirement field psat_dbm: %g dBm is more than %d cells give at %s, %.2f dBm" \
            [dict get $requirement psat_dbm] [dict get $most cells] $worst [dict get $most po_dbm]]
    }
    if {[dict get $requirement gain_db] > [dict get $cell gp_ss_db]} {
        error [format "requirement field gain_db: %g dB is more than the cell's small-signal gain at %s, %.2f dB" \
            [dict get $requirement gain_db] $worst [dict get $cell gp_ss_db]]
    }
    if {[dict get $requirement pae_pct] > [dict get $cell pae_peak_pct]} {
        error [format "requirement field pae_pct: %g %% is more than the cell's peak PAE at %s, %.1f %%" \
            [dict get $requirement pae_pct] $worst [dict get $cell pae_peak_pct]]
    }

    # least count whose combined power reaches the target
    set target [expr {[dict get $requirement psat_dbm] + $margin_db}]
    set pick {}
    foreach row $rows {
        if {[dict get $row po_dbm] >= $target} {
            set pick $row
            break
        }
    }
    if {$pick eq ""} {
        set pick $most
    }
    set count [cell_count [watts $target] 1 [dict get $pick eta_network] $po_cell]
    dict create requirement $requirement worst $worst cell $cell rows $rows pick [dict get $pick cells] \
        target_dbm $target count_6_12 $count margin_met [expr {[dict get $pick po_dbm] >= $target}]
}

package provide viocomb::equations 0.1
