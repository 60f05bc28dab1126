package require Tcl 8.6

namespace eval viocomb::odd {
    namespace export read_columns imbalance crossings unstable least_resistance decay
    # the band centre, whose period is the unit of the decay
    variable f0 29.75e9
    # periods after the kick's onset whose rms levels the decay compares
    variable early 2
    variable late 6
    # the onset is where the response first reaches this share of its peak
    variable onset_share 1e-3
}

proc viocomb::odd::number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value] && ![string match -nocase *inf* $value]}
}

# rows of an ngspice wrdata file with wr_singlescale and wr_vecnames: the scale and one real (2 columns)
# or complex (3 columns) vector, the scale rising
proc viocomb::odd::read_columns {file scale columns} {
    set channel [open $file]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [lindex $lines 0]
    if {[lindex $header 0] ne $scale || [llength $header] != $columns} {
        error "[file tail $file]: no header of $scale and [expr {$columns - 1}] columns"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $columns} {
            error "[file tail $file]: unparsed line '$line'"
        }
        foreach value $line {
            if {![number $value]} {
                error "[file tail $file]: unparsed line '$line'"
            }
        }
        if {[llength $rows] && [lindex $line 0] <= [lindex $rows end 0]} {
            error "[file tail $file]: $scale does not rise at '$line'"
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "[file tail $file]: [llength $rows] rows, at least 2 expected"
    }
    return $rows
}

# spread of the cells' responses, each a list of {f re im} on the same frequencies: the greatest
# amplitude spread (dB) and phase spread (degrees) over the frequencies, and where each lies
proc viocomb::odd::imbalance {responses} {
    if {[llength $responses] < 2} {
        error "[llength $responses] responses, at least 2 expected"
    }
    set frequencies [lmap row [lindex $responses 0] { lindex $row 0 }]
    foreach response $responses cell [lsearch -all $responses *] {
        if {[lmap row $response { lindex $row 0 }] ne $frequencies} {
            error "cell [expr {$cell + 1}]: its frequencies differ from cell 1's"
        }
    }
    set worst [dict create amplitude_db -1 amplitude_hz 0 phase_deg -1 phase_hz 0]
    foreach f $frequencies point [lsearch -all $frequencies *] {
        set magnitudes {}
        set phases {}
        lassign [lrange [lindex $responses 0 $point] 1 2] re1 im1
        foreach response $responses cell [lsearch -all $responses *] {
            lassign [lrange [lindex $response $point] 1 2] re im
            set magnitude [expr {hypot($re, $im)}]
            if {$magnitude == 0} {
                error "cell [expr {$cell + 1}]: no response at [format %.3f [expr {$f/1e9}]] GHz"
            }
            lappend magnitudes $magnitude
            # phase against cell 1, within +-180 degrees
            lappend phases [expr {atan2($im*$re1 - $re*$im1, $re*$re1 + $im*$im1)*180/acos(-1)}]
        }
        set amplitude [expr {20*log10([tcl::mathfunc::max {*}$magnitudes]/[tcl::mathfunc::min {*}$magnitudes])}]
        set phase [expr {[tcl::mathfunc::max {*}$phases] - [tcl::mathfunc::min {*}$phases]}]
        if {$amplitude > [dict get $worst amplitude_db]} {
            dict set worst amplitude_db $amplitude
            dict set worst amplitude_hz $f
        }
        if {$phase > [dict get $worst phase_deg]} {
            dict set worst phase_deg $phase
            dict set worst phase_hz $f
        }
    }
    return $worst
}

# every zero crossing of the reactance of {f r x} rows, as {f r}, both interpolated linearly
# between the two points about it; a reactance of exactly zero counts as positive
proc viocomb::odd::crossings {rows} {
    set found {}
    lassign [lindex $rows 0] f_before r_before x_before
    foreach row [lrange $rows 1 end] {
        lassign $row f r x
        if {($x_before < 0) != ($x < 0)} {
            set share [expr {double($x_before)/($x_before - $x)}]
            lappend found [list [expr {$f_before + $share*($f - $f_before)}] [expr {$r_before + $share*($r - $r_before)}]]
        }
        lassign $row f_before r_before x_before
    }
    return $found
}

# the count of crossings {f r} with negative resistance
proc viocomb::odd::unstable {crossings} {
    set count 0
    foreach crossing $crossings {
        if {[lindex $crossing 1] < 0} {
            incr count
        }
    }
    return $count
}

# the least resistance of {f r ...} items, as {f r}
proc viocomb::odd::least_resistance {items} {
    set least {}
    foreach item $items {
        if {![llength $least] || [lindex $item 1] < [lindex $least 1]} {
            set least [lrange $item 0 1]
        }
    }
    return $least
}

# root mean square of {t v} rows from t_from to t_to, by the trapezoid rule on the points within
proc viocomb::odd::rms {rows t_from t_to} {
    set sum 0.0
    set span 0.0
    set before {}
    foreach row $rows {
        lassign $row t v
        if {$t < $t_from || $t > $t_to} continue
        if {[llength $before]} {
            lassign $before t0 v0
            set sum [expr {$sum + ($t - $t0)*($v0*$v0 + $v*$v)/2}]
            set span [expr {$span + $t - $t0}]
        }
        set before $row
    }
    if {$span == 0} {
        return 0.0
    }
    expr {sqrt($sum/$span)}
}

# decay of the response to a kick, from {t v} rows: its root mean square over the late period after the
# onset against the early period, in dB per period of f0, negative when the response decays
proc viocomb::odd::decay {rows} {
    variable f0
    variable early
    variable late
    variable onset_share
    set peak 0.0
    foreach row $rows {
        set peak [expr {max($peak, abs([lindex $row 1]))}]
    }
    if {$peak == 0} {
        error "no response to the kick"
    }
    foreach row $rows {
        if {abs([lindex $row 1]) >= $onset_share*$peak} {
            set onset [lindex $row 0]
            break
        }
    }
    set period [expr {1/$f0}]
    set end [expr {$onset + $late*$period}]
    if {[lindex $rows end 0] < $end} {
        error [format "the record ends at %.2f ps, before period %d after the onset at %.2f ps ends at %.2f ps" \
            [expr {1e12*[lindex $rows end 0]}] $late [expr {1e12*$onset}] [expr {1e12*$end}]]
    }
    set levels {}
    foreach k [list $early $late] {
        set level [rms $rows [expr {$onset + ($k - 1)*$period}] [expr {$onset + $k*$period}]]
        if {$level == 0} {
            error "no response in period $k after the onset"
        }
        lappend levels $level
    }
    lassign $levels first last
    dict create db_per_period [expr {20*log10($last/$first)/($late - $early)}] onset $onset \
        early $first late $last
}

package provide viocomb::odd 0.1
