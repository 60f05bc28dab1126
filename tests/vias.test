set via_check [file join $root layout via_check.py]
set via_cases [file join $root build tests vias]

# the design currents as the Makefile gives them
set channel [open [file join $root Makefile]]
set makefile [read $channel]
close $channel
foreach net {out vss bias} {
    regexp -line "^${net}_current_ma := (\\S+)\$" $makefile -> design_current($net)
}

exec klayout -zz -r [file join $root tests cases via_cases.py] -rd out=$via_cases
exec make -C $root -s layout

proc via_check {gds label current args} {
    set command [list klayout -zz -r $::via_check -rd gds=$gds -rd label=$label -rd current_ma=$current]
    foreach setting $args {
        lappend command -rd $setting
    }
    set status [catch {exec {*}$command 2>@1} output]
    # exec adds its own line when the check exits non-zero
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] {child process exited abnormally}]
    list $status [lindex $lines end] $lines
}

proc weakest {line} {
    regexp {^weakest (\S+), (\S+) mA} $line -> level capacity
    list $level $capacity
}

proc across {lines level} {
    foreach line $lines {
        if {[regexp "^across +$level (\\S+) um +\\S+ mA +at (.*)\$" $line -> width place]} {
            return [list $width $place]
        }
    }
    return {}
}

set cell_gds [file join $root build gds cascode_cell.gds]
set cell_settings {
    out {}
    vss {end=shape}
    bias {device=rppd}
}

tcltest::test vias-cell-design {the built cell holds the design current on its out path} -body {
    lassign [via_check $cell_gds out $design_current(out)] status line
    list $status [string match {*: PASS} $line]
} -result {0 1}

# the row of Via1 on the Q2 collector strip feeds the terminal directly, so no cross-section of Metal1 alone
# stands between label and collector
tcltest::test vias-cell-out-levels {every level of the out path holds the design current, Metal1 is bypassed} -body {
    lassign [via_check $cell_gds out $design_current(out)] status line lines
    set result {}
    foreach text $lines {
        if {[regexp {^(\S+) +\S+ (um|cuts) +(\S+) mA +\S+ mA +(\S+)$} $text -> level unit capacity verdict]} {
            lappend result $level $verdict
        } elseif {[regexp {^(Metal1) +bypassed$} $text -> level]} {
            lappend result $level bypassed
        }
    }
    set result
} -result {Metal1 bypassed Via1 ok Via2 ok Via3 ok Via4 ok TopVia1 ok TopVia2 ok TopMetal2 ok}

tcltest::test vias-cell-vss {the built cell holds the design current on its vss return} -body {
    lassign [via_check $cell_gds vss $design_current(vss) end=shape] status line
    list $status [string match {*: PASS} $line]
} -result {0 1}

tcltest::test vias-cell-bias {the built cell holds the design current on its bias line} -body {
    lassign [via_check $cell_gds bias $design_current(bias) device=rppd] status line
    list $status [string match {*: PASS} $line]
} -result {0 1}

tcltest::test vias-cell-past-rating {on each path a current just past the weakest place's rating fails} -body {
    set result {}
    foreach {net settings} $cell_settings {
        lassign [via_check $cell_gds $net $design_current($net) {*}$settings] status line
        lassign [weakest $line] level capacity
        lassign [via_check $cell_gds $net [expr {$capacity + 0.01}] {*}$settings] status line
        lappend result $net $status [string match "weakest $level, * FAIL" $line]
    }
    set result
} -result {out 1 1 vss 1 1 bias 1 1}

# the strip of the npn13G2 PCell at Nx = 8 spans 14.8 um; in a copy without the strip's row of Via1
# (tests/cases/strip_row_off.py) Metal1 alone must carry the current onto the strip
tcltest::test vias-cell-strip-edge {without the strip's row of Via1 the out path's Metal1 is the strip's 14.8 um and fails} -body {
    set copy [file join $via_cases strip_row_off.gds]
    exec klayout -zz -r [file join $root tests cases strip_row_off.py] -rd gds=$cell_gds -rd out=$copy
    lassign [via_check $copy out $design_current(out)] status line lines
    set metal1 {}
    foreach text $lines {
        regexp {^Metal1 +(\S+) um +\S+ mA +\S+ mA +(\S+)$} $text -> width verdict
    }
    list $status $width $verdict [string match {* FAIL} $line]
} -result {1 14.80 short 1}

# the bias line is the width of R1's contact, 0.46 um
tcltest::test vias-cell-bias-widths {the bias line's Metal1 and Metal2 are measured at R1's contact width} -body {
    lassign [via_check $cell_gds bias $design_current(bias) device=rppd] status line lines
    set widths {}
    foreach line $lines {
        if {[regexp {^(Metal\d) +(\S+) um} $line -> level width]} {
            lappend widths $level $width
        }
    }
    set widths
} -result {Metal1 0.46 Metal2 0.46}

tcltest::test vias-case-via1-weak {Via1 short of Via2 is named the weakest} -body {
    lassign [via_check [file join $via_cases via1_weak.gds] out 2.0] status line
    list $status [weakest $line]
} -result {0 {Via1 2.40}}

tcltest::test vias-case-via2-weak {Via2 short of Via1 is named the weakest} -body {
    lassign [via_check [file join $via_cases via2_weak.gds] out 2.0] status line
    list $status [weakest $line]
} -result {0 {Via2 2.40}}

tcltest::test vias-case-past-rating {2.45 mA is past six cuts of 0.4 mA} -body {
    lassign [via_check [file join $via_cases via2_weak.gds] out 2.45] status line
    list $status [weakest $line]
} -result {1 {Via2 2.40}}

tcltest::test vias-case-metal1-neck {a Metal1 neck of 1.5 um narrower than a Metal2 neck of 3 um is named the weakest} -body {
    lassign [via_check [file join $via_cases metal1_neck.gds] out 1.0] status line lines
    list $status [weakest $line] [lindex [across $lines Metal1] 0]
} -result {0 {Metal1 1.50} 1.50}

tcltest::test vias-case-metal2-neck {a Metal2 neck of 1 um narrower than a Metal1 neck of 3 um is named the weakest} -body {
    lassign [via_check [file join $via_cases metal2_neck.gds] out 1.0] status line lines
    list $status [weakest $line] [lindex [across $lines Metal2] 0]
} -result {0 {Metal2 2.00} 1.00}

tcltest::test vias-case-width-past {2.01 mA is past a Metal2 neck of 1 um at 2 mA/um, 1.99 mA is not} -body {
    set result {}
    foreach current {1.99 2.01} {
        lassign [via_check [file join $via_cases metal2_neck.gds] out $current] status line
        lappend result $status [weakest $line]
    }
    set result
} -result {0 {Metal2 2.00} 1 {Metal2 2.00}}

tcltest::test vias-case-on-terminal {a row of Via1 wholly on the terminal is fed without crossing Metal1} -body {
    lassign [via_check [file join $via_cases on_terminal.gds] out 1.0] status line lines
    list $status [weakest $line] [lsearch -inline -regexp $lines {^Metal1 }]
} -result {0 {Via1 3.20} {Metal1     bypassed}}

tcltest::test vias-case-across-edge {a row of Via1 across the terminal's edge is fed through the Metal1 beside it} -body {
    lassign [via_check [file join $via_cases across_edge.gds] out 1.0] status line
    list $status [weakest $line]
} -result {0 {Metal1 2.00}}

tcltest::test vias-case-lead {a label on a 0.5 um lead ends the path across the lead} -body {
    lassign [via_check [file join $via_cases lead.gds] out 0.5] status line
    list $status [weakest $line]
} -result {0 {Metal3 1.00}}

tcltest::test vias-case-lead-shape {with end=shape the path ends on the whole labelled shape} -body {
    lassign [via_check [file join $via_cases lead.gds] out 0.5 end=shape] status line
    list $status [weakest $line]
} -result {0 {Via2 3.20}}

tcltest::test vias-case-no-device {a net that reaches no device terminal fails} -body {
    lassign [via_check [file join $via_cases no_device.gds] out 2.0] status line
    list $status [string match {*net out reaches no npn13G2 terminal} $line]
} -result {1 1}

tcltest::test vias-missing-layout {a missing layout fails} -body {
    lassign [via_check [file join $via_cases absent.gds] out 2.0] status line
    list $status [string match {*no layout at*} $line]
} -result {1 1}

tcltest::test vias-garbled-layout {a file that is not a layout fails} -body {
    lassign [via_check [file join $root Makefile] out 2.0] status line
    list $status [string match {*FAIL*} $line]
} -result {1 1}

tcltest::test vias-missing-label {a label that is not in the layout fails} -body {
    lassign [via_check $cell_gds nolabel $design_current(out)] status line
    list $status [string match {*no label nolabel*} $line]
} -result {1 1}

tcltest::test vias-garbled-settings {a current that is not a number and an unknown end fail} -body {
    set result {}
    foreach {current settings pattern} {
        23.7x {} {*current_ma is not a number}
        2.0 {end=port} {*end must be point or shape, not port}
    } {
        lassign [via_check [file join $via_cases via1_weak.gds] out $current {*}$settings] status line
        lappend result $status [string match $pattern $line]
    }
    set result
} -result {1 1 1 1}

tcltest::test vias-bent-metal {a wire with a 45-degree edge on the path fails} -body {
    lassign [via_check [file join $via_cases bent.gds] out 2.0] status line
    list $status [string match {*Metal2 has shapes that are not rectilinear*} $line]
} -result {1 1}

# out ends on the TopMetal2 line, which runs along x, and bias on its Metal2 line, which runs along y
tcltest::test vias-cell-chords {a label ends the path across its wire whichever way the wire runs} -body {
    set result {}
    foreach {net level settings} {out TopMetal2 {} bias Metal2 {device=rppd}} {
        lassign [via_check $cell_gds $net $design_current($net) {*}$settings] status line lines
        lappend result $net [lsearch -inline -regexp $lines "^$level "]
    }
    set result
} -result {out {TopMetal2      2.00 um     32.00 mA    24.70 mA  ok} bias {Metal2         0.46 um      0.92 mA     0.10 mA  ok}}
