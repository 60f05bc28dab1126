lappend auto_path [file join $root lib]
package require viocomb::classifier

namespace eval classifier_test {
    variable fixtures [file join $::root tests fixtures]
    variable cases [file join $::root tests cases]
    variable scratch [file join $::root build tests classifier]
    file mkdir $scratch
}

proc classifier_test::labels {file {output {}}} {
    set result [viocomb::classifier::classify [viocomb::classifier::read $file] $output]
    list [dict get $result symmetric] [dict get $result isolated] [dict get $result operation]
}

proc classifier_test::polar {magnitude degrees} {
    set radians [expr {$degrees*acos(-1)/180}]
    list [expr {$magnitude*cos($radians)}] [expr {$magnitude*sin($radians)}]
}

# a five-port of equal inputs 1 to 4 and output 5, with elements {row column value} replaced
proc classifier_test::combiner {reflection transmission coupling {edits {}}} {
    set matrix {}
    for {set row 1} {$row <= 5} {incr row} {
        set cells {}
        for {set column 1} {$column <= 5} {incr column} {
            if {$row == 5 && $column == 5} {
                lappend cells {0.0 0.0}
            } elseif {$row == 5 || $column == 5} {
                lappend cells $transmission
            } elseif {$row == $column} {
                lappend cells $reflection
            } else {
                lappend cells $coupling
            }
        }
        lappend matrix $cells
    }
    foreach edit $edits {
        lassign $edit row column value
        lset matrix [expr {$row - 1}] [expr {$column - 1}] $value
    }
    return $matrix
}

proc classifier_test::data {args} {
    set frequencies {}
    foreach matrix $args {
        lappend frequencies [expr {29.5e9 + 0.25e9*[llength $frequencies]}]
    }
    dict create file synthetic ports 5 resistance 50.0 frequencies $frequencies matrices $args
}

proc classifier_test::result {args} {
    viocomb::classifier::classify [data {*}$args]
}

# a copy of a file with its text edited, in the scratch folder
proc classifier_test::edited {source name edit} {
    variable scratch
    set text [viocomb::classifier::read_text $source]
    set file [file join $scratch $name]
    set channel [open $file w]
    puts -nonewline $channel [{*}$edit $text]
    close $channel
    return $file
}

proc classifier_test::drop_lines {count text} {
    join [lrange [split [string trimright $text \n] \n] 0 end-$count] \n
}

# ngspice against scikit-rf: 0.1 dB and 1 degree, and below -40 dB the difference under 0.01
proc classifier_test::compare {ngspice skrf} {
    set misses {}
    for {set row 1} {$row <= [llength $ngspice]} {incr row} {
        for {set column 1} {$column <= [llength $ngspice]} {incr column} {
            set a [viocomb::classifier::element $ngspice $row $column]
            set b [viocomb::classifier::element $skrf $row $column]
            set apart [viocomb::classifier::difference $a $b]
            if {max([math::complexnumbers::mod $a], [math::complexnumbers::mod $b]) < 0.01} {
                set within [expr {[dict get $apart distance] < 0.01}]
            } else {
                set within [expr {[dict get $apart db] <= 0.1 && [dict get $apart deg] <= 1.0}]
            }
            if {!$within} {
                lappend misses [format "s_%d_%d %.3f dB %.2f deg" $row $column [dict get $apart db] [dict get $apart deg]]
            }
        }
    }
    return $misses
}

proc classifier_test::command {args} {
    set status [catch {exec tclsh [file join $::root bin viocomb] classify {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# ---- readers ----

tcltest::test classifier-touchstone-forms {the tree in RI and GHz, MA and MHz, DB and Hz reads the same} -body {
    set reference [viocomb::classifier::read [file join $classifier_test::fixtures combiner_tree.s5p]]
    set result {}
    foreach name {combiner_tree_ma combiner_tree_db} {
        set data [viocomb::classifier::read [file join $classifier_test::fixtures $name.s5p]]
        set apart 0.0
        foreach matrix [dict get $data matrices] other [dict get $reference matrices] {
            foreach row $matrix other_row $other {
                foreach a $row b $other_row {
                    set apart [expr {max($apart, [math::complexnumbers::mod [math::complexnumbers::- $a $b]])}]
                }
            }
        }
        lappend result [dict get $data ports] [dict get $data frequencies] [expr {$apart < 1e-12}]
    }
    set result
} -result {5 {29500000000.0 29750000000.0 30000000000.0} 1 5 {29500000000.0 29750000000.0 30000000000.0} 1}

tcltest::test classifier-touchstone-two-port {a two-port is read by columns: S21 3 - j1 and S12 0.01 + j0.02 stay apart} -body {
    set matrix [lindex [dict get [viocomb::classifier::read [file join $classifier_test::fixtures unilateral.s2p]] matrices] 0]
    list [viocomb::classifier::element $matrix 2 1] [viocomb::classifier::element $matrix 1 2]
} -result {{3.0 -1.0} {0.01 0.02}}

tcltest::test classifier-touchstone-three-port {the two-way Wilkinson, three ports on one line a row, is symmetric, isolated and even-mode} -body {
    classifier_test::labels [file join $classifier_test::fixtures wilkinson_two_way.s3p]
} -result {1 1 even-mode}

foreach {classifier_name classifier_file classifier_edit classifier_message} {
    garbled      garbled.s5p      {string map {0.24957550013937788 0.2495x}}
        {*garbled.s5p line 19: not a number: '0.2495x'}
    truncated    truncated.s5p    {classifier_test::drop_lines 3}
        {*truncated.s5p: truncated, the last block holds 39 of 51 values}
    fewer-ports  fewer-ports.s4p  {string cat}
        {*fewer-ports.s4p line 21: the line holds parts of two matrix rows of 4 ports}
    more-ports   more-ports.s6p   {string cat}
        {*more-ports.s6p line 21: the line holds parts of two matrix rows of 6 ports}
    no-options   no-options.s5p   {apply {{text} {regsub {#[^\n]*\n} $text {}}}}
        {*no-options.s5p line 18: data before the option line}
    admittance   admittance.s5p   {string map {"# GHz S RI" "# GHz Y RI"}}
        {*admittance.s5p line 2: Y-parameters, only S-parameters are read}
    version-two  version-two.s5p  {string map {"! Port[1] = port1" "[Version] 2.0"}}
        {*version-two.s5p line 3: Touchstone 2 keyword \[Version\] 2.0, only Touchstone 1 is read}
    descending   descending.s5p   {string map {"30.0 0.25" "29.0 0.25"}}
        {*descending.s5p line 39: frequency 29.0 is not above the one before}
} {
    tcltest::test classifier-touchstone-$classifier_name "a Touchstone file that is $classifier_name fails with the line and the reason" -body {
        viocomb::classifier::read [classifier_test::edited [file join $classifier_test::fixtures combiner_tree.s5p] \
            $::classifier_file $::classifier_edit]
    } -returnCodes error -match glob -result $classifier_message
}

tcltest::test classifier-touchstone-missing {a missing Touchstone file fails} -body {
    viocomb::classifier::read [file join $classifier_test::scratch no_such.s5p]
} -returnCodes error -match glob -result {*no_such.s5p: cannot be read}

# ---- the project's combiners in ngspice ----

foreach classifier_case {combiner_tree combiner_tree_lengthened combiner_star} {
    set classifier_run($classifier_case) [run_spice classifier_$classifier_case \
        [viocomb::classifier::read_text [file join $classifier_test::cases $classifier_case.spice]]]
    set classifier_output($classifier_case) [file join $root build tests classifier_$classifier_case $classifier_case.txt]
}

tcltest::test classifier-ngspice-runs {the three decks run without errors and write their S-matrices} -body {
    lmap case {combiner_tree combiner_tree_lengthened combiner_star} {
        list [dict get $classifier_run($case) status] [dict get $classifier_run($case) errors] \
            [dict get [viocomb::classifier::read $classifier_output($case)] ports]
    }
} -result {{0 {} 5} {0 {} 5} {0 {} 5}}

foreach {classifier_name classifier_edit classifier_message} {
    garbled     {apply {{text} {regsub {(\n\s*2\.97500000e\+10\s+)\S+} $text {\1x}}}}
        {*garbled.txt line 3: not a number: 'x'}
    truncated   {apply {{text} {string range $text 0 end-40}}}
        {*truncated.txt line 4: 49 values, the header names 51 columns}
    fewer-ports {apply {{text} {
            set lines {}
            foreach line [split [string trim $text] \n] { lappend lines [join [lrange $line 0 end-2]] }
            join $lines \n
        }}}
        {*fewer-ports.txt: no s_5_5, 5 ports need 25 vectors}
    header      {string map {frequency freq}}
        {*header.txt line 1: not a wrdata header of frequency and s_i_j vectors}
} {
    tcltest::test classifier-ngspice-$classifier_name "ngspice output that is $classifier_name fails with the line and the reason" -body {
        viocomb::classifier::read [classifier_test::edited $classifier_output(combiner_tree) \
            $::classifier_name.txt $::classifier_edit]
    } -returnCodes error -match glob -result $classifier_message
}

tcltest::test classifier-ngspice-missing {missing ngspice output fails} -body {
    viocomb::classifier::read [file join $classifier_test::scratch no_such.txt]
} -returnCodes error -match glob -result {*no_such.txt: cannot be read}

tcltest::test classifier-ngspice-skrf {the tree's S-matrix at 30 GHz from ngspice within 0.1 dB and 1 degree of scikit-rf's} -body {
    set ngspice [lindex [dict get [viocomb::classifier::read $classifier_output(combiner_tree)] matrices] 2]
    set skrf [lindex [dict get [viocomb::classifier::read [file join $classifier_test::fixtures combiner_tree.s5p]] matrices] 2]
    set db 0.0
    set deg 0.0
    foreach ngspice_row $ngspice skrf_row $skrf {
        foreach a $ngspice_row b $skrf_row {
            set apart [viocomb::classifier::difference $a $b]
            set db [expr {max($db, [dict get $apart db])}]
            set deg [expr {max($deg, [dict get $apart deg])}]
        }
    }
    puts [format "tree at 30 GHz, ngspice against scikit-rf: greatest difference %.2g dB, %.2g deg" $db $deg]
    classifier_test::compare $ngspice $skrf
} -result {}

tcltest::test classifier-ngspice-skrf-sense {a doubled or conjugated ngspice S-matrix fails the comparison} -body {
    set ngspice [lindex [dict get [viocomb::classifier::read $classifier_output(combiner_tree)] matrices] 2]
    set skrf [lindex [dict get [viocomb::classifier::read [file join $classifier_test::fixtures combiner_tree.s5p]] matrices] 2]
    set doubled [lmap row $ngspice {lmap value $row {math::complexnumbers::* $value {2 0}}}]
    set conjugated [lmap row $ngspice {lmap value $row {math::complexnumbers::conj $value}}]
    list [llength [classifier_test::compare $doubled $skrf]] [llength [classifier_test::compare $conjugated $skrf]]
} -result {24 24}

tcltest::test classifier-ngspice-skrf-past {the comparison passes 0.09 dB and 0.9 degree and fails 0.11 dB and 1.1 degree} -body {
    set base [list [list [classifier_test::polar 0.5 30]]]
    lmap edit {{0.09 0} {0.11 0} {0 0.9} {0 1.1}} {
        lassign $edit db deg
        llength [classifier_test::compare [list [list [classifier_test::polar [expr {0.5*10**($db/20)}] [expr {30 + $deg}]]]] $base]
    }
} -result {0 1 0 1}

# ---- labels of the fixtures and the cases ----

foreach {classifier_name classifier_labels} {
    combiner_tree            {1 0 even-mode}
    combiner_tree_lengthened {0 0 odd-mode}
    combiner_star            {0 0 odd-mode}
    combiner_wilkinson       {1 1 even-mode}
} {
    tcltest::test classifier-skrf-$classifier_name "scikit-rf's $classifier_name is labelled $classifier_labels" -body {
        classifier_test::labels [file join $classifier_test::fixtures $::classifier_name.s5p]
    } -result $classifier_labels
}

foreach {classifier_name classifier_labels} {
    combiner_tree            {1 0 even-mode}
    combiner_tree_lengthened {0 0 odd-mode}
    combiner_star            {0 0 odd-mode}
} {
    tcltest::test classifier-spice-$classifier_name "the ngspice deck $classifier_name is labelled $classifier_labels" -body {
        classifier_test::labels $classifier_output($::classifier_name)
    } -result $classifier_labels
}

tcltest::test classifier-output-port {the tree with port 1 taken as its output is neither symmetric nor even-mode} -body {
    classifier_test::labels [file join $classifier_test::fixtures combiner_tree.s5p] 1
} -result {0 0 odd-mode}

tcltest::test classifier-output-bad {an output port outside the data fails, and so does a two-port} -body {
    list [catch {classifier_test::labels [file join $classifier_test::fixtures combiner_tree.s5p] 6} message] $message \
        [catch {classifier_test::labels [file join $classifier_test::fixtures unilateral.s2p]} message] [string match {*: 2 ports, a combiner has at least two inputs and an output} $message]
} -result {1 {output port 6: the data has ports 1 to 5} 1 1}

# ---- tolerances, just inside and just past ----

proc classifier_test::symmetric {edits} {
    dict get [result [combiner [polar 0.8 10] [polar 0.5 -90] [polar 0.6 170] $edits]] symmetric
}

tcltest::test classifier-reflection-past {an input reflection 0.19 dB or 1.9 degrees apart is equal, 0.21 dB or 2.1 degrees is not} -body {
    lmap edit {{0.19 0} {0.21 0} {0 1.9} {0 2.1}} {
        lassign $edit db deg
        classifier_test::symmetric [list [list 1 1 [classifier_test::polar [expr {0.8*10**($db/20)}] [expr {10 + $deg}]]]]
    }
} -result {1 0 1 0}

tcltest::test classifier-transmission-past {a transmission 0.19 dB or 1.9 degrees apart is equal, 0.21 dB or 2.1 degrees is not} -body {
    lmap edit {{0.19 0} {0.21 0} {0 1.9} {0 2.1}} {
        lassign $edit db deg
        set value [classifier_test::polar [expr {0.5*10**($db/20)}] [expr {-90 + $deg}]]
        classifier_test::symmetric [list [list 5 3 $value] [list 3 5 $value]]
    }
} -result {1 0 1 0}

tcltest::test classifier-coupling-past {a coupling 1.9 degrees apart is equal, 2.1 degrees is not} -body {
    lmap deg {1.9 2.1} {
        set value [classifier_test::polar 0.6 [expr {170 + $deg}]]
        classifier_test::symmetric [list [list 2 4 $value] [list 4 2 $value]]
    }
} -result {1 0}

tcltest::test classifier-coupling-set {inputs that each see one strong and two weak couplings are symmetric for every pairing of the ports; one strong pair alone is not} -body {
    set strong [classifier_test::polar 0.75 180]
    set result {}
    foreach pairs {{{1 2} {3 4}} {{1 4} {2 3}} {{1 3} {2 4}} {{1 2}}} {
        set edits {}
        foreach pair $pairs {
            lassign $pair a b
            lappend edits [list $a $b $strong] [list $b $a $strong]
        }
        lappend result [dict get [classifier_test::result [classifier_test::combiner [classifier_test::polar 0.25 0] \
            [classifier_test::polar 0.5 180] [classifier_test::polar 0.25 0] $edits]] symmetric]
    }
    set result
} -result {1 1 1 0}

tcltest::test classifier-negligible-past {near-zero reflections 0.0099 apart are equal whatever their phase, 0.0101 apart are not} -body {
    lmap magnitude {0.0099 0.0101} {
        dict get [classifier_test::result [classifier_test::combiner {0.0 0.0} [classifier_test::polar 0.5 -90] {0.0 0.0} \
            [list [list 1 1 [classifier_test::polar $magnitude 45]]]]] symmetric
    }
} -result {1 0}

tcltest::test classifier-zero-past {magnitudes under 1e-9 have no phase and count as zero in dB, 2e-9 against 1e-9 is 6.02 dB} -body {
    lmap pair {{{1e-10 0} {0 -1e-12}} {{1e-10 0} {0.5 0}} {{2e-9 0} {0 1e-9}}} {
        set apart [viocomb::classifier::difference {*}$pair]
        list [format %.2f [dict get $apart db]] [format %.1f [dict get $apart deg]]
    }
} -result {{0.00 0.0} {inf 0.0} {6.02 90.0}}

tcltest::test classifier-isolation-past {couplings at -20.1 dB are isolated, at -19.9 dB not} -body {
    lmap db {-20.1 -19.9} {
        dict get [classifier_test::result [classifier_test::combiner {0.0 0.0} [classifier_test::polar 0.5 -90] \
            [classifier_test::polar [expr {10**($db/20)}] 30]]] isolated
    }
} -result {1 0}

tcltest::test classifier-operation-past {active reflections 0.019 apart are even-mode, 0.021 apart odd-mode} -body {
    lmap apart {0.019 0.021} {
        dict get [classifier_test::result [classifier_test::combiner [classifier_test::polar 0.8 10] \
            [classifier_test::polar 0.5 -90] [classifier_test::polar 0.1 0] \
            [list [list 1 1 [math::complexnumbers::+ [classifier_test::polar 0.8 10] [classifier_test::polar $apart 70]]]]]] operation
    }
} -result {even-mode odd-mode}

tcltest::test classifier-operation-hand {equation 3.1 by hand: S_ii 0.25, S_ij -0.75, 0.25, 0.25 give 0; S_11 0.3 gives gamma_1 0.05} -body {
    # 0.25 - 0.75 + 0.25 + 0.25 = 0; with S_11 = 0.3 the sum of row 1 is 0.05
    set matrix [classifier_test::combiner {0.25 0} {-0.5 0} {0.25 0} {{1 2 {-0.75 0}} {2 1 {-0.75 0}} {3 4 {-0.75 0}} {4 3 {-0.75 0}} {1 1 {0.3 0}}}]
    set gammas [viocomb::classifier::active_reflections $matrix {1 2 3 4}]
    lmap port {1 2 3 4} {format %.4f [lindex [dict get $gammas $port] 0]}
} -result {0.0500 0.0000 0.0000 0.0000}

# ---- worst picks, unequal values in both orders ----

tcltest::test classifier-worst-pair {the worst reflection pair is found whether the greater deviation sits at port 1 or port 4} -body {
    lmap degrees {{3 5} {5 3}} {
        lassign $degrees first last
        set result [classifier_test::result [classifier_test::combiner [classifier_test::polar 0.8 0] \
            [classifier_test::polar 0.5 -90] [classifier_test::polar 0.1 0] \
            [list [list 1 1 [classifier_test::polar 0.8 $first]] [list 4 4 [classifier_test::polar 0.8 $last]]]]]
        set figure [dict get $result figures reflections]
        list [dict get $figure ports] [format %.1f [dict get $figure deg]]
    }
} -result {{{2 4} 5.0} {{1 2} 5.0}}

tcltest::test classifier-worst-frequency {the worst point is found whether it is the first or the last frequency} -body {
    lmap degrees {{3 5} {5 3}} {
        set matrices [lmap degree $degrees {
            classifier_test::combiner [classifier_test::polar 0.8 0] [classifier_test::polar 0.5 -90] \
                [classifier_test::polar 0.1 0] [list [list 2 2 [classifier_test::polar 0.8 $degree]]]
        }]
        set figure [dict get [classifier_test::result {*}$matrices] figures reflections]
        list [format %g [expr {[dict get $figure frequency]*1e-9}]] [format %.1f [dict get $figure deg]]
    }
} -result {{29.75 5.0} {29.5 5.0}}

tcltest::test classifier-worst-coupling {the greatest coupling is found as S_1_2 or as S_4_3} -body {
    lmap values {{0.2 0.3} {0.3 0.2}} {
        lassign $values first last
        set result [classifier_test::result [classifier_test::combiner {0.0 0.0} [classifier_test::polar 0.5 -90] {0.0 0.0} \
            [list [list 1 2 [list $first 0]] [list 4 3 [list $last 0]]]]]
        set figure [dict get $result figures isolation]
        list [dict get $figure ports] [format %.2f [dict get $figure db]]
    }
} -result {{{4 3} -10.46} {{1 2} -10.46}}

tcltest::test classifier-worst-operation {the widest spread of active reflections is found at either end of the ports} -body {
    lmap apart {{0.01 0.03} {0.03 0.01}} {
        lassign $apart first last
        set reflection [classifier_test::polar 0.8 10]
        set result [classifier_test::result [classifier_test::combiner $reflection [classifier_test::polar 0.5 -90] {0.0 0.0} \
            [list [list 1 1 [math::complexnumbers::+ $reflection [list $first 0]]] \
                [list 4 4 [math::complexnumbers::+ $reflection [list 0 $last]]]]]]
        set figure [dict get $result figures operation]
        list [dict get $figure ports] [format %.4f [dict get $figure distance]]
    }
} -result {{{1 4} 0.0316} {{1 4} 0.0316}}

tcltest::test classifier-worst-index {the index of the greatest value, the first of equal ones} -body {
    list [viocomb::classifier::worst {1 3 2}] [viocomb::classifier::worst {3 1 2}] [viocomb::classifier::worst {1 2 3}] \
        [viocomb::classifier::worst {2 2 1}]
} -result {1 0 2 0}

# ---- the command ----

tcltest::test classifier-command-tree {viocomb classify prints the tree's labels and figures} -body {
    lassign [classifier_test::command [file join $classifier_test::fixtures combiner_tree.s5p]] status output
    list $status [regexp {(?n)^greatest coupling\s+-2\.50\s} $output] \
        [lrange [split $output \n] end-2 end]
} -result {0 1 {{symmetric: yes} {input-isolated: no} {operation: even-mode}}}

tcltest::test classifier-command-output {viocomb classify -output 1 takes port 1 as the output} -body {
    lassign [classifier_test::command -output 1 [file join $classifier_test::fixtures combiner_tree.s5p]] status output
    list $status [regexp {(?n)^output port 1, inputs 2, 3, 4, 5$} $output] [lindex [split $output \n] end]
} -result {0 1 {operation: odd-mode}}

tcltest::test classifier-command-garbled {a garbled file stops the command with the reason and prints no labels} -body {
    classifier_test::command [classifier_test::edited [file join $classifier_test::fixtures combiner_tree.s5p] \
        command_garbled.s5p {string map {0.24957550013937788 0.2495x}}]
} -match glob -result {1 {viocomb: *command_garbled.s5p line 19: not a number: '0.2495x'}}

tcltest::test classifier-command-missing {a missing file stops the command} -body {
    classifier_test::command [file join $classifier_test::scratch no_such.txt]
} -match glob -result {1 {viocomb: *no_such.txt: cannot be read}}
