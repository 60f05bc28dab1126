# Load-pull of one cell on the bias chain itself at slow_low, on a 3 x 3 grid of the
# characterisation's steps about the stand-in's optimum, against the technology data.
source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval chain_check {
    variable corner slow_low
    variable po_tolerance_db 0.2
    variable zopt_tolerance 0.05
    variable ratios {rload_ohm 1.25 lload_ph 1.16}

    # grids at most; a best point on the edge moves the next grid's centre to it
    variable grids 3

    # the best-point figures need the steps up to +6 dBm only
    variable steps 14
}

proc chain_check::read_tech {file} {
    set reader [interp create -safe]
    set status [catch {
        $reader eval [characterise::read_file $file]
        $reader eval {set sg13g2_cascode}
    } data]
    interp delete $reader
    if {$status} {
        error "technology data $file: $data"
    }
    return $data
}

# the stand-in's optimum of one cell: rload_ohm lload_ph po_dbm zopt_ohm
proc chain_check::standin {data corner} {
    if {![dict exists $data corners $corner 1]} {
        error "technology data: no single cell at $corner"
    }
    set cell [dict get $data corners $corner 1]
    set result [dict create]
    foreach name {rload_ohm lload_ph po_dbm} {
        if {![dict exists $cell $name]} {
            error "technology data: $corner has no $name"
        }
        dict set result $name [characterise::number "$corner $name" [dict get $cell $name]]
    }
    if {![dict exists $cell zopt_ohm] || [llength [dict get $cell zopt_ohm]] != 2} {
        error "technology data: $corner has no zopt_ohm {re im}"
    }
    lassign [dict get $cell zopt_ohm] re im
    dict set result zopt_ohm [characterise::complex [characterise::number "$corner zopt_ohm re" $re] \
        [characterise::number "$corner zopt_ohm im" $im]]
    return $result
}

proc chain_check::grid {standin} {
    variable ratios
    set grid {}
    dict for {name ratio} $ratios {
        set value [dict get $standin $name]
        dict set grid $name [list [format %.4g [expr {$value/$ratio}]] [format %.4g $value] [format %.4g [expr {$value*$ratio}]]]
    }
    return $grid
}

# faults of the chain's Po and Zopt against the stand-in's
proc chain_check::compare {standin chain} {
    variable po_tolerance_db
    variable zopt_tolerance
    set faults {}
    set difference [expr {[dict get $standin po_dbm] - [dict get $chain po_dbm]}]
    if {abs($difference) > $po_tolerance_db} {
        lappend faults [format "Po %.2f dBm on the stand-in against %.2f dBm on the chain, %+.2f dB, more than %g dB apart" \
            [dict get $standin po_dbm] [dict get $chain po_dbm] $difference $po_tolerance_db]
    }
    set zchain [dict get $chain zopt_ohm]
    set apart [expr {[math::complexnumbers::mod [math::complexnumbers::- [dict get $standin zopt_ohm] $zchain]] \
        / [math::complexnumbers::mod $zchain]}]
    if {$apart > $zopt_tolerance} {
        lappend faults [format "Zopt %s ohm on the stand-in against %s ohm on the chain, %.1f %% of |Zchain| apart, more than %g %%" \
            [characterise::rounded [dict get $standin zopt_ohm]] [characterise::rounded $zchain] [expr {100*$apart}] [expr {100*$zopt_tolerance}]]
    }
    return $faults
}

proc chain_check::main {argv} {
    variable corner
    variable grids
    variable steps
    lassign $argv netlists tech jobs
    characterise::jobs $jobs
    set root [pwd]
    set standin [standin [read_tech $tech] $corner]
    set corners [characterise::corners [characterise::read_file [file join $root signoff cells.toml]]]
    if {![dict exists $corners $corner]} {
        error "no $corner corner in the configuration"
    }
    set corners [dict create $corner [dict get $corners $corner]]
    set start [clock milliseconds]
    set operating [characterise::operating_points [file join $root benches bias_chain dc.sp] \
        [file join $root build characterise_check_bias] $netlists $corners $jobs]
    set centre $standin
    set runs 0
    for {set count 1} {$count <= $grids} {incr count} {
        set characterise::grid [grid $centre]
        set base [file join $root build characterise_check grid_$count]
        set status [catch {characterise::run [file join $root benches characterise loadpull.sp] $base \
            $netlists $corners [list [list $corner 1]] $jobs $operating [list steps $steps] chain} result options]
        lassign [expr {$status ? [dict get $options -errorcode] : {}}] domain kind row column
        if {$status != 0 && ($domain ne "CHARACTERISE" || $kind ne "EDGE" || $count == $grids)} {
            return -options $options $result
        }
        if {$count == 1} {
            set at_standin [characterise::run_figures [file join $base ${corner}_1_[lindex [dict get $characterise::grid rload_ohm] 1]_[lindex [dict get $characterise::grid lload_ph] 1]] \
                $steps [dict get $operating $corner]]
        }
        if {$status == 0} {
            incr runs 10
            break
        }
        incr runs 9
        puts "grid $count: the chain's best point lies on the edge, at rload index $row and lload index $column"
        set centre [dict create rload_ohm [lindex [dict get $characterise::grid rload_ohm] $row] \
            lload_ph [lindex [dict get $characterise::grid lload_ph] $column]]
    }
    set chain [dict get $result $corner 1]
    set wall [expr {round(([clock milliseconds] - $start)/1000.0)}]

    puts [format "stand-in  Po %.2f dBm  Zopt %s ohm (%.1f ohm, %.1f pH)" [dict get $standin po_dbm] \
        [characterise::rounded [dict get $standin zopt_ohm]] [dict get $standin rload_ohm] [dict get $standin lload_ph]]
    puts [format "chain     Po %.2f dBm  Zopt %s ohm (%.1f ohm, %.1f pH, %s)  Ic %.3f mA" [dict get $chain po_dbm] \
        [characterise::rounded [dict get $chain zopt_ohm]] [dict get $chain rload_ohm] [dict get $chain lload_ph] \
        [dict get $chain point] [dict get $chain operating ic_cell_ma]]
    puts [format "chain at the stand-in's Zopt  Po %.2f dBm  peak PAE %.1f %%  Gss %.2f dB" [dict get $at_standin po_dbm] \
        [dict get $at_standin pae_peak_pct] [dict get $at_standin gp_ss_db]]
    puts "$runs runs on the chain in $count grids, at most $jobs at once, $wall s"
    set faults [compare $standin $chain]
    if {[llength $faults]} {
        error [join $faults "; "]
    }
    puts "chain check PASS"
}

if {[info exists argv0] && [file tail $argv0] eq "chain_check.tcl"} {
    if {[catch {chain_check::main $argv} message]} {
        puts stderr "chain check FAIL: $message"
        exit 1
    }
}
