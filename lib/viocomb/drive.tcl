package require Tcl 8.6
package require viocomb::equations

# Rating at the drive: a cell's output power and supply current read from the technology data's
# drive tables at the available power it receives, and a block's Psat and peak PAE over the sweep
# of its own available input power.
namespace eval viocomb::drive {
    namespace export tables at sweep block margins choose
    # margins a picked option keeps, no smaller than the prover's tolerances
    variable psat_margin_db 1.0
    variable pae_margin_share 0.15
    # corners where Psat and peak PAE bind; the data must hold both
    variable binding {psat_dbm slow_low pae_pct slow_high}
    # the block's sweep of available input power: from start in steps up to the requirement's top
    variable start_dbm -20.0
    variable step_db 2.0
}

# sweep of a drive table: start, stop and step in dBm, and the count of steps
proc viocomb::drive::table_sweep {sweep} {
    if {[llength $sweep] != 3} {
        error "drive sweep_dbm: expected {start stop step}, got '$sweep'"
    }
    lassign [lmap value $sweep { viocomb::equations::number "drive sweep_dbm" $value }] start stop step
    if {$step <= 0 || $stop <= $start} {
        error "drive sweep_dbm: '$sweep' does not rise"
    }
    set count [expr {($stop - $start)/$step + 1}]
    if {abs($count - round($count)) > 1e-9} {
        error "drive sweep_dbm: '$sweep' is not a whole count of steps"
    }
    list $start $stop $step [expr {int(round($count))}]
}

# the tables of one corner, each load {rload lload} with its po_dbm, pin_dbm and icc_ma lists
proc viocomb::drive::tables {drive corner} {
    if {[catch {dict get $drive sweep_dbm} sweep]} {
        error "drive data: no sweep_dbm"
    }
    set sweep [table_sweep $sweep]
    set count [lindex $sweep 3]
    if {![dict exists $drive $corner]} {
        error "drive data: no corner $corner"
    }
    set loads [dict create]
    dict for {key entry} [dict get $drive $corner] {
        if {[llength $key] != 2} {
            error "drive data at $corner: load '$key' is not {rload lload}"
        }
        foreach value $key {
            viocomb::equations::positive "drive data at $corner: load" $value
        }
        set checked [dict create]
        foreach figure {po_dbm pin_dbm icc_ma} {
            if {[catch {dict get $entry $figure} values]} {
                error "drive data at $corner, load $key: no $figure"
            }
            if {[llength $values] != $count} {
                error "drive data at $corner, load $key: $figure has [llength $values] steps, $count expected"
            }
            dict set checked $figure [lmap value $values { viocomb::equations::number "drive data at $corner, load $key, $figure" $value }]
        }
        dict set loads $key $checked
    }
    if {[dict size $loads] == 0} {
        error "drive data: no load at $corner"
    }
    dict create sweep $sweep loads $loads
}

# a cell's output power (W) and supply current (A) at an available drive in dBm: linear in dB
# (power) and in mA (current) between the two steps about it; below the first step the cell is
# linear, its gain and current those of the first step; above the last the drive is not in the data
proc viocomb::drive::at {sweep entry pavs} {
    lassign $sweep start stop step count
    if {$pavs > $stop + 1e-9} {
        error [format "drive %.2f dBm a cell lies above the data's %g dBm" $pavs $stop]
    }
    set po [dict get $entry po_dbm]
    set icc [dict get $entry icc_ma]
    if {$pavs <= $start} {
        return [dict create po_w [expr {1e-3*10**(([lindex $po 0] + $pavs - $start)/10.0)}] \
            icc_a [expr {1e-3*[lindex $icc 0]}]]
    }
    set position [expr {($pavs - $start)/$step}]
    set k [expr {min(int(floor($position)), $count - 2)}]
    set share [expr {$position - $k}]
    set po_dbm [expr {[lindex $po $k] + $share*([lindex $po $k+1] - [lindex $po $k])}]
    set icc_ma [expr {[lindex $icc $k] + $share*([lindex $icc $k+1] - [lindex $icc $k])}]
    dict create po_w [expr {1e-3*10**($po_dbm/10.0)}] icc_a [expr {1e-3*$icc_ma}]
}

# the block's available input powers: from the start in whole steps, and the top itself
proc viocomb::drive::sweep {top} {
    variable start_dbm
    variable step_db
    set top [viocomb::equations::number "pavs_max_dbm" $top]
    if {$top < $start_dbm} {
        error [format "pavs_max_dbm: %g dBm is below the sweep's start, %g dBm" $top $start_dbm]
    }
    set points {}
    for {set k 0} {$start_dbm + $k*$step_db < $top - 1e-9} {incr k} {
        lappend points [expr {$start_dbm + $k*$step_db}]
    }
    lappend points $top
}

# one block at one corner and load: stages is a list of stage dicts, each with its cell count,
# the efficiency into its cells (eta: the input network's for the first, the inter-stage
# network's for the next) and its cells' drive table (entry); eta_out is the output network's.
# Each cell of the first stage gets Pavs eta/count; each later one the stage before's output
# eta/count. PDC holds every cell's supply current and the chains' fixed current.
proc viocomb::drive::block {sweep stages eta_out vcc fixed_a points} {
    set psat {}
    set pae_peak {}
    set gain {}
    foreach pavs_dbm $points {
        set pavs_w [expr {1e-3*10**($pavs_dbm/10.0)}]
        set drive $pavs_w
        set idc $fixed_a
        foreach stage $stages {
            set count [dict get $stage count]
            set cell [at $sweep [dict get $stage entry] [expr {10*log10($drive*[dict get $stage eta]/$count/1e-3)}]]
            set drive [expr {$count*[dict get $cell po_w]}]
            set idc [expr {$idc + $count*[dict get $cell icc_a]}]
        }
        set pout [expr {$drive*$eta_out}]
        set pae [expr {100*($pout - $pavs_w)/($vcc*$idc)}]
        set pout_dbm [expr {10*log10($pout/1e-3)}]
        if {$gain eq ""} {
            set gain [expr {$pout_dbm - $pavs_dbm}]
        }
        if {$psat eq "" || $pout_dbm > $psat} {
            set psat $pout_dbm
        }
        if {$pae_peak eq "" || $pae > $pae_peak} {
            set pae_peak $pae
        }
    }
    dict create psat_dbm $psat pae_pct $pae_peak gain_db $gain
}

# margins of one load's figures at every corner: Psat above the requirement and its margin in dB,
# peak PAE above the requirement and its share in dB, each the least over the corners
proc viocomb::drive::margins {figures psat_dbm pae_pct} {
    variable psat_margin_db
    variable pae_margin_share
    set psat {}
    set pae {}
    dict for {corner found} $figures {
        set m [expr {[dict get $found psat_dbm] - $psat_dbm - $psat_margin_db}]
        if {$psat eq "" || $m < $psat} {
            set psat $m
        }
        set ratio [expr {[dict get $found pae_pct]/($pae_pct*(1 + $pae_margin_share))}]
        set m [expr {$ratio > 0 ? 10*log10($ratio) : -Inf}]
        if {$pae eq "" || $m < $pae} {
            set pae $m
        }
    }
    dict create psat_db $psat pae_db $pae least [expr {min($psat, $pae)}]
}

# the load of the largest least margin, the first of equal ones: a dict of load -> margins
proc viocomb::drive::choose {margins} {
    set best {}
    dict for {load found} $margins {
        if {$best eq "" || [dict get $found least] > [dict get $margins $best least]} {
            set best $load
        }
    }
    if {$best eq ""} {
        error "no load to choose from"
    }
    return $best
}

package provide viocomb::drive 0.1
