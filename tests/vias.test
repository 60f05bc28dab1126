set via_check [file join $root layout via_check.py]
set via_cases [file join $root build tests vias]

# the design current as the Makefile gives it
set channel [open [file join $root Makefile]]
regexp -line {^out_current_ma := (\S+)$} [read $channel] -> out_current
close $channel

exec klayout -zz -r [file join $root tests cases via_cases.py] -rd out=$via_cases
exec make -C $root -s layout

proc via_check {gds label current} {
    set status [catch {
        exec klayout -zz -r $::via_check -rd gds=$gds -rd label=$label -rd current_ma=$current 2>@1
    } output]
    # exec adds its own line when the check exits non-zero
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] {child process exited abnormally}]
    list $status [lindex $lines end]
}

proc weakest {output} {
    regexp {^weakest (\S+), (\S+) mA} $output -> level capacity
    list $level $capacity
}

set cell_gds [file join $root build gds cascode_cell.gds]

tcltest::test vias-cell-design {the built cell holds the design current on its out path} -body {
    lassign [via_check $cell_gds out $out_current] status line
    list $status [string match {*: PASS} $line]
} -result {0 1}

tcltest::test vias-cell-past-rating {a current just past the weakest level's rating fails} -body {
    lassign [via_check $cell_gds out $out_current] status line
    lassign [weakest $line] level capacity
    lassign [via_check $cell_gds out [expr {$capacity + 0.05}]] status line
    list $status [string match "weakest $level, * FAIL" $line]
} -result {1 1}

tcltest::test vias-case-via1-weak {Via1 short of Via2 is named the weakest} -body {
    lassign [via_check [file join $via_cases via1_weak.gds] out 2.0] status line
    list $status [weakest $line]
} -result {0 {Via1 2.4}}

tcltest::test vias-case-via2-weak {Via2 short of Via1 is named the weakest} -body {
    lassign [via_check [file join $via_cases via2_weak.gds] out 2.0] status line
    list $status [weakest $line]
} -result {0 {Via2 2.4}}

tcltest::test vias-case-past-rating {2.45 mA is past six cuts of 0.4 mA} -body {
    lassign [via_check [file join $via_cases via2_weak.gds] out 2.45] status line
    list $status [weakest $line]
} -result {1 {Via2 2.4}}

tcltest::test vias-case-no-device {a net that reaches no device terminal fails} -body {
    lassign [via_check [file join $via_cases no_device.gds] out 2.0] status line
    list $status [string match {*no Metal1 on a npn13G2 terminal} $line]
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
    lassign [via_check $cell_gds nolabel $out_current] status line
    list $status [string match {*no label nolabel*} $line]
} -result {1 1}
