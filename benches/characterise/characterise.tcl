# Load-pull of the reference cascode cell at every corner of the cells sign-off, and of two and
# four cells in parallel at slow_low, written as the tool's technology data.
package require Tcl 8.6
package require math::complexnumbers
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require viocomb::deck

namespace eval characterise {
    variable version 3
    variable generator benches/characterise/characterise.tcl
    variable f0 29.75e9
    variable pi [expr {acos(-1.0)}]

    # available power a cell, first, last and step in dBm; the best-point figures are taken over
    # the steps up to best_top_dbm only, as when the sweep ended there
    variable sweep {-20 12 2}
    variable best_top_dbm 6

    # available power of each cell of the four-cell driver at the top of its sweep
    variable driver_cell_dbm -0.7

    # grid of one cell, rload and lload both from out to the supply; Q cells take rload/Q and lload/Q
    variable grid {
        rload_ohm {60 75 94 117 146 183}
        lload_ph {410 480 560 650 760 880 1030}
    }

    # Vmax/Imax of each run against the magnitude of its load
    variable load_line_tolerance 0.02

    variable figures {
        po_dbm pin_dbm pavs_dbm gp_db gp_ss_db pae_pct pae_peak_pct eff_pct icc_ma
        vmax_v imax_ma zopt_ohm rload_ohm lload_ph zin_ohm cout_ff
    }

    # operating point of the bias chain's dc bench, and how near the cells of a run must sit to it
    variable chain_figures {ichain_ma ic_cell_ma cas_v bias_v}
    variable ic_tolerance 0.005
    variable cas_tolerance_v 0.002

    # the stand-in's feeds against the chain's output resistance at slow_low
    variable feed_tolerance 0.02

    # stand-in operating points: the first at the chain's voltages, the second corrected by its
    # error and the third on the secant through the two
    variable passes 3
}

proc characterise::read_file {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc characterise::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$name: not a number: '$value'"
    }
    return [expr {double($value)}]
}

# every named figure printed exactly once as 'name = value'
proc characterise::printed {log names} {
    set result [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $log]
        if {[llength $found] != 2} {
            error "$name: printed [expr {[llength $found] / 2}] times, once expected"
        }
        dict set result $name [number $name [lindex $found 1]]
    }
    return $result
}

proc characterise::complex {re im} {
    math::complexnumbers::complex [expr {double($re)}] [expr {double($im)}]
}

# corners of a sign-off configuration: name -> process hbt res cap vdd temp
proc characterise::corners {toml} {
    set corners [dict create]
    set inside 0
    set block {}
    foreach line [concat [split $toml \n] {{[end]}}] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside} {
                dict set corners {*}[corner $block [dict size $corners]]
            }
            set inside [expr {[string trim $line] eq {[[corner]]}}]
            set block {}
        } elseif {$inside && ![regexp {^\s*(#|$)} $line]} {
            if {![regexp {^\s*(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
                error "corner: unreadable line '$line'"
            }
            dict set block $key $value
        }
    }
    if {[dict size $corners] == 0} {
        error "no \[\[corner\]\] in the configuration"
    }
    return $corners
}

proc characterise::corner {block index} {
    set name [expr {[dict exists $block name] ? [dict get $block name] : "number [expr {$index + 1}]"}]
    foreach key {name process hbt res cap vdd temp} {
        if {![dict exists $block $key]} {
            error "corner $name: no $key"
        }
    }
    number "corner $name vdd" [dict get $block vdd]
    number "corner $name temp" [dict get $block temp]
    list $name [dict remove $block name]
}

proc characterise::header {models corner} {
    dict with corner {
        set lines [list "* run at $process, $vdd V, $temp C, res $res, cap $cap, hbt $hbt"]
        lappend lines ".lib [file join $models cornerMOSlv.lib] mos_$process"
        lappend lines ".lib [file join $models cornerRES.lib] res_$res"
        lappend lines ".lib [file join $models cornerCAP.lib] cap_$cap"
        lappend lines ".lib [file join $models cornerHBT.lib] hbt_$hbt"
        lappend lines ".temp $temp" ".param vdd=$vdd"
    }
    join $lines \n
}

# the values of named .param entries replaced; every name must be found once
proc characterise::set_params {text values} {
    dict for {name value} $values {
        set pattern "(?n)^(\\.param\\M.*\\s)$name=\\S+"
        set count [regsub -all $pattern $text "\\1$name=$value" text]
        if {$count != 1} {
            error "deck: .param $name found $count times, once expected"
        }
    }
    return $text
}

# ncell copies of the cell with their own ground return, all other ports tied
proc characterise::cells {text ncell} {
    set lines {}
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {$name in {xdut lgnd}} {
            lappend found $name
            for {set cell 1} {$cell <= $ncell} {incr cell} {
                set copy [list $name$cell]
                foreach word [lrange $words 1 end] {
                    lappend copy [expr {$word eq "ret" ? "ret$cell" : $word}]
                }
                lappend lines [join $copy]
            }
        } else {
            lappend lines $line
        }
    }
    if {[lsort $found] ne {lgnd xdut}} {
        error "deck: one xdut and one lgnd line expected, found '$found'"
    }
    join $lines \n
}

proc characterise::assemble {title header netlists body} {
    set includes [lmap netlist $netlists { string cat ".include " [file normalize $netlist] }]
    return "$title\n$header\n[join $includes \n]\n$body\n"
}

proc characterise::deck {bench_deck header netlists params ncell} {
    lassign [viocomb::deck::bench_text $bench_deck] title body
    set body [cells [set_params $body [dict merge $params [list ncell $ncell]]] $ncell]
    assemble $title $header $netlists $body
}

# the stand-in of a load-pull deck swapped for the bias chain with its three idle cells
proc characterise::on_chain {text} {
    foreach {pattern replacement} {
        {(?n)^(\.include \S*/)standin\.inc$} {\1chain.inc}
        {(?n)^xbias bias cas bias_standin$} {xbias bias cas bias_on_chain}
    } {
        if {[regsub -all $pattern $text $replacement text] != 1} {
            error "deck: no single line of the bias stand-in matches '$pattern'"
        }
    }
    return $text
}

# the printed figures of a run: vdd_v, the operating point, y22_s {re im} and one dict a step
proc characterise::parse {log steps} {
    set found [printed $log {vdd_v ic_cell_ma bias_v cas_v y22_re_s y22_im_s}]
    set y22 [complex [dict get $found y22_re_s] [dict get $found y22_im_s]]
    set result [dict create vdd_v [dict get $found vdd_v] y22_s $y22 \
        operating [dict filter $found key ic_cell_ma bias_v cas_v]]

    set lines [regexp -all -inline -line {^step .*$} $log]
    if {[llength $lines] != $steps} {
        error "[llength $lines] step lines, $steps expected"
    }
    set pattern {^step (\d+) pavs_dbm (\S+) vout (\S+) (\S+) iout (\S+) (\S+) vin (\S+) (\S+) iin (\S+) (\S+) icc (\S+) cas (\S+) bias (\S+)$}
    set list {}
    foreach line $lines {
        if {![regexp $pattern $line -> step pavs va vb ia ib ina inb iia iib icc cas bias]} {
            error "unreadable step line '$line'"
        }
        if {$step != [llength $list]} {
            error "step $step out of order"
        }
        foreach name {pavs va vb ia ib ina inb iia iib icc cas bias} {
            number "step $step $name" [set $name]
        }
        # x = a cos + b sin is the phasor a - jb
        lappend list [dict create pavs_dbm $pavs vout [complex $va [expr {-$vb}]] iout [complex $ia [expr {-$ib}]] \
            vin [complex $ina [expr {-$inb}]] iin [complex $iia [expr {-$iib}]] icc_a $icc cas_v $cas bias_v $bias]
    }
    dict set result steps $list
    return $result
}

# steps of the sweep
proc characterise::steps {} {
    variable sweep
    lassign $sweep first last step
    expr {int(round(($last - $first)/double($step))) + 1}
}

proc characterise::power {voltage current} {
    expr {0.5*[math::complexnumbers::real [math::complexnumbers::* $voltage [math::complexnumbers::conj $current]]]}
}

proc characterise::dbm {watts} {
    expr {10*log10($watts/1e-3)}
}

# index of the greatest value, the first of equals
proc characterise::greatest {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

# output and input power (W) and supply current (A) of every step; the current iout flows into the cell's out port
proc characterise::powers {run} {
    set pouts {}
    set pins {}
    set iccs {}
    foreach step [dict get $run steps] {
        set pout [expr {-[power [dict get $step vout] [dict get $step iout]]}]
        set pin [power [dict get $step vin] [dict get $step iin]]
        set icc [dict get $step icc_a]
        if {$pout <= 0 || $pin <= 0 || $icc <= 0} {
            error "step [llength $pouts]: output power $pout W, input power $pin W and supply current $icc A must all be positive"
        }
        lappend pouts $pout
        lappend pins $pin
        lappend iccs $icc
    }
    list $pouts $pins $iccs
}

# every step of one run: Po and Pin (dBm) and Icc (mA), the drive table of a load; step k must
# be driven at the sweep's first power plus k steps
proc characterise::drive {run} {
    variable sweep
    lassign $sweep first last size
    set index 0
    foreach step [dict get $run steps] {
        set expected [expr {$first + $index*$size}]
        if {abs([dict get $step pavs_dbm] - $expected) > 1e-6} {
            error "step $index: available power [dict get $step pavs_dbm] dBm, $expected dBm expected"
        }
        incr index
    }
    lassign [powers $run] pouts pins iccs
    dict create po_dbm [lmap pout $pouts { dbm $pout }] pin_dbm [lmap pin $pins { dbm $pin }] \
        icc_ma [lmap icc $iccs { expr {1e3*$icc} }]
}

# mean cas and bias voltages of every step
proc characterise::lines {run} {
    dict create cas_v [lmap step [dict get $run steps] { dict get $step cas_v }] \
        bias_v [lmap step [dict get $run steps] { dict get $step bias_v }]
}

# best-point figures of one run, over the steps up to best_top_dbm
proc characterise::figures {run} {
    variable f0
    variable pi
    variable best_top_dbm
    set vdd [dict get $run vdd_v]
    lassign [powers $run] pouts pins iccs
    set count 0
    foreach step [dict get $run steps] {
        if {[dict get $step pavs_dbm] > $best_top_dbm} {
            break
        }
        incr count
    }
    if {$count == 0} {
        error "no step at or below $best_top_dbm dBm"
    }
    set pouts [lrange $pouts 0 $count-1]
    set paes {}
    foreach pout $pouts pin [lrange $pins 0 $count-1] icc [lrange $iccs 0 $count-1] {
        lappend paes [expr {100*($pout - $pin)/($vdd*$icc)}]
    }
    set top [greatest $pouts]
    set step [lindex [dict get $run steps] $top]
    set first [lindex [dict get $run steps] 0]
    set pout [lindex $pouts $top]
    set pin [lindex $pins $top]
    set icc [dict get $step icc_a]
    set zin [math::complexnumbers::/ [dict get $first vin] [dict get $first iin]]
    dict create \
        po_dbm [dbm $pout] \
        pin_dbm [dbm $pin] \
        pavs_dbm [dict get $step pavs_dbm] \
        gp_db [expr {10*log10($pout/$pin)}] \
        gp_ss_db [expr {10*log10([lindex $pouts 0]/[lindex $pins 0])}] \
        pae_pct [lindex $paes $top] \
        pae_peak_pct [lindex $paes [greatest $paes]] \
        eff_pct [expr {100*$pout/($vdd*$icc)}] \
        icc_ma [expr {1e3*$icc}] \
        vmax_v [math::complexnumbers::mod [dict get $step vout]] \
        imax_ma [expr {1e3*[math::complexnumbers::mod [dict get $step iout]]}] \
        zin_ohm $zin \
        cout_ff [expr {1e15*[math::complexnumbers::imag [dict get $run y22_s]]/(2*$pi*$f0)}]
}

# rload in parallel with lload, in series form {re im}
proc characterise::load {rload lload} {
    variable f0
    variable pi
    set admittance [complex [expr {1.0/$rload}] [expr {-1.0/(2*$pi*$f0*$lload)}]]
    math::complexnumbers::/ [complex 1 0] $admittance
}

proc characterise::check_load_line {figures zload} {
    variable load_line_tolerance
    set ratio [expr {1e3*[dict get $figures vmax_v]/[dict get $figures imax_ma]}]
    set magnitude [math::complexnumbers::mod $zload]
    if {abs($ratio - $magnitude) > $load_line_tolerance*$magnitude} {
        error [format "Vmax/Imax is %.2f ohm against |Zload| %.2f ohm, more than %g apart" $ratio $magnitude $load_line_tolerance]
    }
}

# the best point of a grid of values indexed {row column}; it must lie inside the grid
proc characterise::best {values rows columns} {
    set best [greatest $values]
    set row [expr {$best / $columns}]
    set column [expr {$best % $columns}]
    if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
        error "the greatest output power lies on the edge of the grid (rload index $row, lload index $column); the grid must be widened" \
            {} [list CHARACTERISE EDGE $row $column]
    }
    list $row $column
}

# vertex of the parabola through three equally spaced values, in steps from the middle one
proc characterise::vertex {before middle after} {
    set curvature [expr {double($before) - 2.0*$middle + $after}]
    if {$curvature == 0} {
        return 0.0
    }
    expr {0.5*($before - $after)/$curvature}
}

# a geometric grid point moved by a fraction of its step
proc characterise::between {list index offset} {
    set value [lindex $list $index]
    set next [lindex $list [expr {$offset < 0 ? $index - 1 : $index + 1}]]
    expr {$value*pow(double($next)/$value, abs($offset))}
}

proc characterise::refine {powers rows columns} {
    lassign [best $powers $rows $columns] row column
    set at {{row column} {upvar powers powers columns columns; lindex $powers [expr {$row*$columns + $column}]}}
    set offset_row [vertex [apply $at [expr {$row - 1}] $column] [apply $at $row $column] [apply $at [expr {$row + 1}] $column]]
    set offset_column [vertex [apply $at $row [expr {$column - 1}]] [apply $at $row $column] [apply $at $row [expr {$column + 1}]]]
    list $row $column $offset_row $offset_column
}

# every run folder's deck run by at most jobs ngspice processes, one thread each
proc characterise::run_folders {base folders jobs} {
    set list [file join $base runs_[llength [glob -nocomplain -directory $base runs_*.txt]].txt]
    set channel [open $list w]
    puts $channel [join $folders \n]
    close $channel
    catch {exec env PDK=ihp-sg13g2 xargs -a $list -P $jobs -I@ sh -c {cd @ && ngspice -b run.sp > run.log 2>&1} < /dev/null}
}

proc characterise::write_run {folder text} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
}

proc characterise::read_run {folder steps} {
    set log [file join $folder run.log]
    if {[catch {parse [read_file $log] $steps} found]} {
        error "$log: $found"
    }
    return $found
}

# figures of a load-pull run whose cells sit at the operating point of its corner
proc characterise::run_figures {folder steps target} {
    set run [read_run $folder $steps]
    if {[catch {check_operating_point [dict get $run operating] $target} message]} {
        error "[file join $folder run.log]: $message"
    }
    if {[catch {list [figures $run] [drive $run]} found]} {
        error "[file join $folder run.log]: $found"
    }
    lassign $found figures drive
    dict merge $figures [list operating [dict get $run operating] drive $drive lines [lines $run]]
}

proc characterise::check_operating_point {found target} {
    variable ic_tolerance
    variable cas_tolerance_v
    set ic [dict get $found ic_cell_ma]
    set expected [dict get $target ic_cell_ma]
    if {abs($ic - $expected) > $ic_tolerance*abs($expected)} {
        error [format "cell current %.4g mA against %.4g mA on the bias chain, more than %g apart" $ic $expected $ic_tolerance]
    }
    set cas [dict get $found cas_v]
    set expected [dict get $target cas_v]
    if {abs($cas - $expected) > $cas_tolerance_v} {
        error [format "cas %.5g V against %.5g V on the bias chain, more than %g V apart" $cas $expected $cas_tolerance_v]
    }
}

# the bias chain's dc bench at every corner: corner -> ichain_ma ic_cell_ma cas_v bias_v
proc characterise::operating_points {chain_deck base netlists corners jobs} {
    variable chain_figures
    chain_runs $chain_deck $base chain $netlists $corners $jobs $chain_figures "operating point of the bias chain"
}

# the chain's output resistance of cas and the bias line at every corner: corner -> rcas_ohm rbias_ohm
proc characterise::chain_resistances {deck base netlists corners jobs} {
    chain_runs $deck $base resistance $netlists $corners $jobs {rcas_ohm rbias_ohm} "output resistance of the bias chain"
}

# a deck of the chain run at every corner, each run in folder prefix_corner, with the named figures read
proc characterise::chain_runs {deck base prefix netlists corners jobs names what} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    lassign [viocomb::deck::bench_text $deck] title body
    file delete -force $base
    set folders {}
    dict for {corner settings} $corners {
        set folder [file join $base ${prefix}_$corner]
        write_run $folder [assemble $title [header $models $settings] $netlists $body]
        lappend folders $folder
    }
    run_folders $base $folders $jobs
    set result [dict create]
    foreach corner [dict keys $corners] folder $folders {
        set log [file join $folder run.log]
        if {[catch {printed [read_file $log] $names} found]} {
            error "$what at $corner, $log: $found"
        }
        dict set result $corner $found
    }
    return $result
}

# the chain's output resistances that the stand-in's feeds take, from the .param line of standin.inc
proc characterise::standin_feeds {text} {
    set result [dict create]
    foreach {name key} {rcas_chain rcas_ohm rbias_chain rbias_ohm} {
        set found [regexp -all -inline -line "^\\.param\\M.*\\s$name=(\\S+)" $text]
        if {[llength $found] != 2} {
            error "stand-in: .param $name found [expr {[llength $found] / 2}] times, once expected"
        }
        dict set result $key [number "stand-in $name" [lindex $found 1]]
    }
    return $result
}

# the stand-in's resistances against the chain's, each within a fraction of the chain's
proc characterise::compare_feeds {feeds chain} {
    variable feed_tolerance
    set faults {}
    foreach name {rcas_ohm rbias_ohm} {
        set measured [dict get $chain $name]
        set held [dict get $feeds $name]
        if {abs($held - $measured) > $feed_tolerance*abs($measured)} {
            lappend faults [format "%s %.4g ohm in the stand-in against %.4g ohm on the chain, more than %g apart" \
                $name $held $measured $feed_tolerance]
        }
    }
    return $faults
}

# stand-in voltages of each case that put its cells at the chain's bias and cas voltages
proc characterise::calibrate {op_deck base netlists corners cases operating jobs} {
    variable passes
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set settings [dict create]
    set history [dict create]
    foreach case $cases {
        lassign $case corner ncell
        set target [dict get $operating $corner]
        dict set settings $case [list vbias [dict get $target bias_v] vcas [dict get $target cas_v]]
        dict set history $case {vbias {} vcas {}}
    }
    for {set pass 0} {$pass < $passes} {incr pass} {
        set folders {}
        foreach case $cases {
            lassign $case corner ncell
            set folder [file join $base standin_${corner}_${ncell}_$pass]
            write_run $folder [deck $op_deck [header $models [dict get $corners $corner]] $netlists [dict get $settings $case] $ncell]
            lappend folders $folder
        }
        run_folders $base $folders $jobs
        foreach case $cases folder $folders {
            lassign $case corner ncell
            set log [file join $folder run.log]
            if {[catch {printed [read_file $log] {ic_cell_ma bias_v cas_v}} found]} {
                error "operating point of the stand-in, $log: $found"
            }
            if {$pass == $passes - 1} {
                if {[catch {check_operating_point $found [dict get $operating $corner]} message]} {
                    error "operating point of the stand-in, $log: $message"
                }
                continue
            }
            set target [dict get $operating $corner]
            foreach {setting line} {vbias bias_v vcas cas_v} {
                set applied [dict get $settings $case $setting]
                dict set settings $case $setting [next_setting [dict get $history $case $setting] $applied \
                    [dict get $found $line] [dict get $target $line]]
                dict set history $case $setting [list $applied [dict get $found $line]]
            }
        }
    }
    return $settings
}

# the next voltage of a stand-in line: the last error added, or on the secant through the last
# two passes once their voltages differ
proc characterise::next_setting {before applied found target} {
    set difference [expr {$target - $found}]
    if {[llength $before] == 2} {
        lassign $before applied_before found_before
        if {$applied != $applied_before && $found != $found_before} {
            return [expr {$applied + $difference*($applied - $applied_before)/($found - $found_before)}]
        }
    }
    expr {$applied + $difference}
}

# cases are {corner ncell} pairs; the grid points first, then the refined point of each case. The
# cells sit at the chain's operating point of their corner (operating), on the stand-in set to it,
# or on the chain itself when bias is chain.
proc characterise::run {bench_deck base netlists corners cases jobs operating {params {}} {bias standin} {load_grid {}}} {
    variable grid
    set points [expr {$load_grid ne {} ? $load_grid : $grid}]
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            error "no extracted netlist at $netlist; run the cells sign-off first"
        }
    }
    foreach case $cases {
        if {![dict exists $operating [lindex $case 0]]} {
            error "no operating point of the bias chain at [lindex $case 0]"
        }
    }
    set params [dict merge [list steps [steps]] $params]
    set steps [dict get $params steps]
    file delete -force $base
    file mkdir $base
    set rloads [dict get $points rload_ohm]
    set lloads [dict get $points lload_ph]

    set standin [dict create]
    foreach case $cases {
        dict set standin $case {}
    }
    if {$bias eq "standin"} {
        set standin [calibrate [file join [file dirname $bench_deck] standin_op.sp] $base $netlists $corners $cases $operating $jobs]
    } elseif {$bias ne "chain"} {
        error "bias must be standin or chain, got '$bias'"
    }
    set make_deck {{bench_deck header netlists values ncell bias} {
        set text [characterise::deck $bench_deck $header $netlists $values $ncell]
        expr {$bias eq "chain" ? [characterise::on_chain $text] : $text}
    }}

    # the heaviest cases first, so that the pool ends evenly
    set folders {}
    foreach case [lsort -index 1 -integer -decreasing $cases] {
        lassign $case corner ncell
        set header [header $models [dict get $corners $corner]]
        foreach rload $rloads {
            foreach lload $lloads {
                set folder [file join $base ${corner}_${ncell}_${rload}_$lload]
                set values [dict merge $params [dict get $standin $case] \
                    [list rload [expr {double($rload)/$ncell}] lload [expr {$lload*1e-12/$ncell}]]]
                write_run $folder [apply $make_deck $bench_deck $header $netlists $values $ncell $bias]
                lappend folders $folder
            }
        }
    }
    run_folders $base $folders $jobs

    set refined {}
    set points [dict create]
    set tables [dict create]
    foreach case $cases {
        lassign $case corner ncell
        set target [dict get $operating $corner]
        set powers {}
        foreach rload $rloads {
            foreach lload $lloads {
                set folder [file join $base ${corner}_${ncell}_${rload}_$lload]
                set found [run_figures $folder $steps $target]
                check_load_line $found [load [expr {double($rload)/$ncell}] [expr {$lload*1e-12/$ncell}]]
                lappend powers [dict get $found po_dbm]
                dict set tables $case drive [list $rload $lload] [dict get $found drive]
                dict set tables $case lines [list $rload $lload] \
                    [dict merge [dict filter [dict get $found operating] key cas_v bias_v] [list steps [dict get $found lines]]]
            }
        }
        lassign [refine $powers [llength $rloads] [llength $lloads]] row column offset_row offset_column
        set rload [expr {[between $rloads $row $offset_row]/$ncell}]
        set lload [expr {[between $lloads $column $offset_column]*1e-12/$ncell}]
        set grid_best [list [expr {double([lindex $rloads $row])/$ncell}] [expr {[lindex $lloads $column]*1e-12/$ncell}] \
            [file join $base ${corner}_${ncell}_[lindex $rloads $row]_[lindex $lloads $column]]]
        dict set tables $case best_grid [list [lindex $rloads $row] [lindex $lloads $column]]
        set folder [file join $base ${corner}_${ncell}_refined]
        set values [dict merge $params [dict get $standin $case] [list rload $rload lload $lload]]
        write_run $folder [apply $make_deck $bench_deck [header $models [dict get $corners $corner]] $netlists $values $ncell $bias]
        lappend refined $folder
        dict set points $case [list $grid_best [list $rload $lload $folder]]
    }
    run_folders $base $refined $jobs

    # the refined point is kept when it gives at least the grid's best output power
    set result [dict create]
    dict for {case pair} $points {
        set chosen {}
        foreach point $pair {
            lassign $point rload lload folder
            set found [run_figures $folder $steps [dict get $operating [lindex $case 0]]]
            set zload [load $rload $lload]
            check_load_line $found $zload
            if {$chosen eq {} || [dict get $found po_dbm] >= [dict get $chosen po_dbm]} {
                set chosen [dict merge $found [list zopt_ohm $zload rload_ohm $rload lload_ph [expr {$lload*1e12}] \
                    point [expr {$chosen eq {} ? "grid" : "refined"}]]]
            }
        }
        if {$bias eq "standin"} {
            dict set chosen standin [dict get $standin $case]
        }
        dict set result {*}$case [dict merge $chosen [dict get $tables $case]]
    }
    return $result
}

proc characterise::title {} {
    variable generator
    variable version
    return "# generated by $generator version $version with make characterise; edit the generator, not this file"
}

proc characterise::sweep_note {} {
    variable sweep
    variable best_top_dbm
    lassign $sweep first last size
    return "# the figures of corners are taken over the steps from $first to $best_top_dbm dBm only; drive holds every step to $last dBm"
}

# the drive tables of one cell at every corner, every grid load {rload_ohm lload_ph} and every step
proc characterise::drive_text {result indent} {
    variable sweep
    set lines [list "${indent}drive \{" "$indent    sweep_dbm \{$sweep\}"]
    dict for {corner found} $result {
        lappend lines "$indent    $corner \{"
        dict for {load table} [dict get $found drive] {
            lappend lines "$indent        \{$load\} \{"
            foreach name {po_dbm pin_dbm icc_ma} {
                lappend lines "$indent            $name \{[lmap value [dict get $table $name] { rounded $value }]\}"
            }
            lappend lines "$indent        \}"
        }
        lappend lines "$indent    \}"
    }
    lappend lines "$indent\}"
    join $lines \n
}

# drive tables read back: the sweep, and for every corner every load of the grid with every
# step of po_dbm, pin_dbm and icc_ma as numbers
proc characterise::read_drive {drive grid corners} {
    if {[catch {dict size $drive}] || ![dict exists $drive sweep_dbm]} {
        error "drive: no sweep_dbm"
    }
    set sweep [dict get $drive sweep_dbm]
    if {[llength $sweep] != 3} {
        error "drive: sweep_dbm is '$sweep', first last step expected"
    }
    lassign [lmap part $sweep { number "drive: sweep_dbm" $part }] first last size
    if {$size <= 0 || $last < $first} {
        error "drive: sweep_dbm '$sweep' does not rise"
    }
    set count [expr {int(round(($last - $first)/$size)) + 1}]
    set result [dict create sweep_dbm [list $first $last $size]]
    foreach corner $corners {
        if {![dict exists $drive $corner] || [catch {dict size [dict get $drive $corner]}]} {
            error "drive: no table at $corner"
        }
        set table [dict get $drive $corner]
        set loads {}
        foreach rload [dict get $grid rload_ohm] {
            foreach lload [dict get $grid lload_ph] {
                lappend loads [list $rload $lload]
            }
        }
        foreach key [dict keys $table] {
            if {$key ni $loads} {
                error "drive: $corner holds the load '$key', which is no point of the grid"
            }
        }
        foreach load $loads {
            if {![dict exists $table $load]} {
                error "drive: $corner has no load {$load}"
            }
            foreach name {po_dbm pin_dbm icc_ma} {
                if {[catch {dict get [dict get $table $load] $name} values]} {
                    error "drive: $corner {$load} has no $name"
                }
                if {[llength $values] != $count} {
                    error "drive: $corner {$load} $name holds [llength $values] steps, $count expected"
                }
                dict set result $corner $load $name [lmap value $values { number "drive: $corner {$load} $name" $value }]
            }
        }
    }
    return $result
}

# a value of a drive table at an available power between two steps, linear in dBm
proc characterise::at_drive {sweep values pavs_dbm} {
    lassign $sweep first last size
    set count [expr {int(round(($last - $first)/double($size))) + 1}]
    if {[llength $values] != $count} {
        error "[llength $values] values for a sweep of $count steps"
    }
    if {$pavs_dbm < $first || $pavs_dbm > $last} {
        error "$pavs_dbm dBm lies outside the sweep's $first to $last dBm"
    }
    set position [expr {($pavs_dbm - $first)/double($size)}]
    set index [expr {min(int(floor($position)), $count - 2)}]
    set weight [expr {$position - $index}]
    set low [lindex $values $index]
    set high [lindex $values [expr {$index + 1}]]
    expr {$low + $weight*($high - $low)}
}

proc characterise::rounded {value} {
    if {[llength $value] == 2} {
        return [list [format %.4g [lindex $value 0]] [format %.4g [lindex $value 1]]]
    }
    format %.4g $value
}

proc characterise::tech_text {result run operating} {
    variable grid
    variable figures
    set lines [list [title] [sweep_note] "set sg13g2_cascode \{"]
    lappend lines "    frequency_ghz 29.75" "    sweep_dbm {-20 6 2}"
    lappend lines "    grid \{rload_ohm \{[dict get $grid rload_ohm]\} lload_ph \{[dict get $grid lload_ph]\}\}"
    lappend lines "    run \{$run\}"
    lappend lines "    bias_chain \{"
    dict for {corner found} $operating {
        lappend lines "        $corner \{[dict map {name value} $found { format %.6g $value }]\}"
    }
    lappend lines "    \}"
    lappend lines "    corners \{"
    dict for {corner counts} $result {
        lappend lines "        $corner \{"
        dict for {ncell found} $counts {
            lappend lines "            $ncell \{"
            foreach name $figures {
                lappend lines "                $name [list [rounded [dict get $found $name]]]"
            }
            lappend lines "                point [dict get $found point]"
            lappend lines "                ic_quiescent_ma [rounded [dict get $found operating ic_cell_ma]]"
            lappend lines "                standin \{[dict map {name value} [dict get $found standin] { format %.6g $value }]\}"
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    set single [dict map {corner counts} $result { dict get $counts 1 }]
    lappend lines [drive_text $single "    "] "\}"
    join $lines \n
}

proc characterise::cases {corners} {
    if {![dict exists $corners slow_low]} {
        error "no slow_low corner in the configuration"
    }
    set cases {{slow_low 1}}
    foreach corner [dict keys $corners] {
        if {$corner ne "slow_low"} {
            lappend cases [list $corner 1]
        }
    }
    lappend cases {slow_low 2} {slow_low 4}
}

proc characterise::jobs {jobs} {
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a count of at least 1, got '$jobs'"
    }
}

proc characterise::main {argv} {
    variable passes
    variable grid
    variable feed_tolerance
    lassign $argv netlists out jobs
    jobs $jobs
    set root [pwd]
    set corners [corners [read_file [file join $root signoff cells.toml]]]
    set cases [cases $corners]
    set start [clock milliseconds]
    set operating [operating_points [file join $root benches bias_chain dc.sp] [file join $root build characterise_bias] \
        $netlists $corners $jobs]
    set resistance [dict get [chain_resistances [file join $root benches characterise chain_resistance.sp] \
        [file join $root build characterise_resistance] $netlists [dict filter $corners key slow_low] 1] slow_low]
    set feeds [standin_feeds [read_file [file join $root benches characterise standin.inc]]]
    set result [run [file join $root benches characterise loadpull.sp] [file join $root build characterise] \
        $netlists $corners $cases $jobs $operating]
    set wall [expr {round(([clock milliseconds] - $start)/1000.0)}]
    set count [expr {([llength [dict get $grid rload_ohm]]*[llength [dict get $grid lload_ph]] + 1)*[llength $cases]}]
    set op_count [expr {[dict size $corners] + 1 + $passes*[llength $cases]}]
    set channel [open $out.new w]
    puts $channel [tech_text $result "jobs $jobs runs $count op_runs $op_count wall_s $wall" $operating]
    close $channel
    file rename -force $out.new $out
    dict for {corner found} $operating {
        puts [format "%-12s chain %.3f mA  Ic %.3f mA  cas %.4f V  bias %.5f V" $corner \
            [dict get $found ichain_ma] [dict get $found ic_cell_ma] [dict get $found cas_v] [dict get $found bias_v]]
    }
    dict for {corner counts} $result {
        dict for {ncell found} $counts {
            puts [format "%-12s %d  Po %6.2f dBm  Gp %5.2f dB  PAE %5.1f %%  eff %5.1f %%  Icc %5.2f mA  Zopt %s  Zin %s  Vmax %.3f V  Imax %.2f mA  Cout %.1f fF  Icq %.3f mA  stand-in %s" \
                $corner $ncell [dict get $found po_dbm] [dict get $found gp_db] [dict get $found pae_pct] [dict get $found eff_pct] \
                [dict get $found icc_ma] [rounded [dict get $found zopt_ohm]] [rounded [dict get $found zin_ohm]] \
                [dict get $found vmax_v] [dict get $found imax_ma] [dict get $found cout_ff] \
                [dict get $found operating ic_cell_ma] [dict get $found standin]]
        }
    }
    puts [format "slow_low     chain output resistance %.1f ohm on cas and %.2f ohm on bias, the stand-in's %g and %g ohm%s" \
        [dict get $resistance rcas_ohm] [dict get $resistance rbias_ohm] [dict get $feeds rcas_ohm] [dict get $feeds rbias_ohm] \
        [expr {[llength [compare_feeds $feeds $resistance]] ? ", more than $feed_tolerance apart" : ""}]]
    dict for {corner counts} $result {
        puts [standin_lines $corner [dict get $counts 1]]
    }
    puts "$count load-pull runs and $op_count operating points, at most $jobs at once, $wall s"
}

# the stand-in's mean cas and bias of one cell at its best grid load, quiescent, at the drive of a
# driver cell and at the top of the best-point steps
proc characterise::standin_lines {corner found} {
    variable sweep
    variable driver_cell_dbm
    variable best_top_dbm
    set load [dict get $found best_grid]
    set lines [dict get $found lines $load]
    set text [format "%-12s stand-in at {%s}:" $corner $load]
    foreach name {cas_v bias_v} {
        append text [format "  %s %.4f V quiescent, %.4f V at %g dBm, %.4f V at %g dBm" [lindex [split $name _] 0] \
            [dict get $lines $name] \
            [at_drive $sweep [dict get $lines steps $name] $driver_cell_dbm] $driver_cell_dbm \
            [at_drive $sweep [dict get $lines steps $name] $best_top_dbm] $best_top_dbm]
    }
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "characterise.tcl"} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
