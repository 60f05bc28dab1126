lappend auto_path [file join $root lib]
package require viocomb::odd

namespace eval odd_test {
    variable deck [file join $::root benches vsat_driver odd.sp]
    variable post [file join $::root benches vsat_driver odd.tcl]
    variable dut [file join $::root tests cases odd_dut.spice]
    variable ring [file join $::root tests cases odd_ring.spice]
    variable pi [expr {acos(-1)}]
}

proc odd_test::local {script} {
    apply [list {} $script ::odd_test]
}

proc odd_test::read_text {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc odd_test::write_text {file text} {
    file mkdir [file dirname $file]
    set channel [open $file w]
    puts $channel $text
    close $channel
    return $file
}

# the test circuit with its parameters changed, written into build/tests
proc odd_test::dut {name {params {}} {file {}}} {
    variable dut
    if {$file eq ""} {
        set file $dut
    }
    set text [read_text $file]
    foreach {key value} $params {
        if {![regsub "(\\m$key)=\\S+" $text "\\1=$value" text]} {
            error "no parameter $key in the test circuit"
        }
    }
    write_text [file join $::root build tests odd_dut_$name.spice] $text
}

# the written driver's netlists, the driver's own text changed by edits
proc odd_test::driver {name {edits {}}} {
    set text [read_text [netlist vsat_driver]]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "no '$from' in the written driver"
        }
        set text [string map [list $from $to] $text]
    }
    list [netlist cascode_cell] [netlist bias_chain] \
        [write_text [file join $::root build tests odd_driver_$name.spice] $text] \
        [file join $::root models tm2_line.lib] [file join $::root models inductor2.lib]
}

# the bench as signoff runs it: the deck, then the figures script in its folder
proc odd_test::run {name circuits {corner typical} {edits {}}} {
    variable deck
    variable post
    set run [run_bench odd_$name $deck $circuits $corner $edits]
    set folder [file join $::root build tests odd_$name]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh $post 2>@1} output]
    set figures [dict get $run figures]
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    dict set run figures $figures
    dict set run post $output
    dict set run post_status $status
    return $run
}

proc odd_test::figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} {
        return none
    }
    dict get $figures $name
}

# the crossings that the figures script prints for an impedance, as {GHz ohm}
proc odd_test::printed {run name} {
    if {![regexp -line "^$name: crossings at (.*);" [dict get $run post] -> text]} {
        return {}
    }
    lmap {all f r} [regexp -all -inline {(\S+) GHz \((\S+) ohm\)} $text] { list $f $r }
}

proc odd_test::near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# a wrdata file of a scale and one complex vector
proc odd_test::impedance_file {name rows} {
    set text "frequency z z"
    foreach row $rows {
        append text \n[join $row " "]
    }
    write_text [file join $::root build tests odd_unit $name.txt] $text
}

# reading the bench's files

tcltest::test odd-read {a wrdata file of frequency and a complex vector reads as rows} -body {odd_test::local {
    viocomb::odd::read_columns [impedance_file read {{1e9 2.0 -3.0} {2e9 2.5 -1.0}}] frequency 3
}} -result {{1e9 2.0 -3.0} {2e9 2.5 -1.0}}

tcltest::test odd-read-missing {a missing file fails} -body {odd_test::local {
    viocomb::odd::read_columns [file join $::root build tests odd_unit no_such.txt] frequency 3
}} -returnCodes error -match glob -result {couldn't open *no_such.txt*}

tcltest::test odd-read-garbled {a line that is not numbers, a short line, a scale that falls and a single row fail} -body {odd_test::local {
    lmap rows {
        {{1e9 2.0 -3.0} {2e9 nan 1.0}}
        {{1e9 2.0 -3.0} {2e9 1.0}}
        {{2e9 2.0 -3.0} {1e9 1.0 1.0}}
        {{1e9 2.0 -3.0}}
    } name {nan short falls single} {
        list [catch {viocomb::odd::read_columns [impedance_file $name $rows] frequency 3} message] $message
    }
}} -result {{1 {nan.txt: unparsed line '2e9 nan 1.0'}} {1 {short.txt: unparsed line '2e9 1.0'}} {1 {falls.txt: frequency does not rise at '1e9 1.0 1.0'}} {1 {single.txt: 1 rows, at least 2 expected}}}

tcltest::test odd-read-header {a file without its header fails} -body {odd_test::local {
    set file [write_text [file join $::root build tests odd_unit bare.txt] "1e9 2.0 -3.0\n2e9 2.5 -1.0"]
    viocomb::odd::read_columns $file frequency 3
}} -returnCodes error -result {bare.txt: no header of frequency and 2 columns}

# crossings of the reactance

tcltest::test odd-crossing-hand {a reactance from -1 ohm at 10 GHz to +3 ohm at 14 GHz crosses at 11 GHz, with the resistance interpolated to 3 ohm} -body {
    viocomb::odd::crossings {{8e9 1 -2} {10e9 2 -1} {14e9 6 3} {20e9 7 5}}
} -result {{11000000000.0 3.0}}

tcltest::test odd-crossing-sign {a crossing with -0.001 ohm is unstable and one with +0.001 ohm is not} -body {
    lmap r {-0.001 0.001} {
        set crossings [viocomb::odd::crossings [list {1e9 1 -1} [list 2e9 $r -0.5] [list 3e9 $r 0.5] {4e9 1 1}]]
        list [llength $crossings] [viocomb::odd::unstable $crossings]
    }
} -result {{1 1} {1 0}}

tcltest::test odd-crossing-touch {a negative resistance whose reactance falls to +0.001 ohm has no crossing; to -0.001 ohm, two} -body {
    lmap x {0.001 -0.001} {
        set crossings [viocomb::odd::crossings [list {1e9 -5 2} [list 2e9 -5 $x] {3e9 -5 2}]]
        list [llength $crossings] [viocomb::odd::unstable $crossings]
    }
} -result {{0 0} {2 2}}

tcltest::test odd-crossing-zero {a reactance of exactly zero counts as positive, so a rise through it is one crossing} -body {
    viocomb::odd::crossings {{1e9 -2 -1} {2e9 -3 0} {3e9 -4 1}}
} -result {{2000000000.0 -3.0}}

tcltest::test odd-crossing-orders {two crossings, the unstable one first or last: one unstable, and the least resistance at a crossing is its own} -body {
    set first {{1e9 -4 -2} {2e9 -4 2} {3e9 6 2} {4e9 6 -2}}
    set last {{1e9 6 -2} {2e9 6 2} {3e9 -4 2} {4e9 -4 -2}}
    lmap rows [list $first $last] {
        set crossings [viocomb::odd::crossings $rows]
        list [llength $crossings] [viocomb::odd::unstable $crossings] [viocomb::odd::least_resistance $crossings]
    }
} -result {{2 1 {1500000000.0 -4.0}} {2 1 {3500000000.0 -4.0}}}

tcltest::test odd-least-orders {the least resistance is found first and last} -body {
    list [viocomb::odd::least_resistance {{1e9 0.5 1} {2e9 0.7 1} {3e9 0.6 1}}] \
        [viocomb::odd::least_resistance {{1e9 0.7 1} {2e9 0.6 1} {3e9 0.5 1}}]
} -result {{1e9 0.5} {3e9 0.5}}

# imbalance

# four responses on three frequencies, cell k's phasor given by magnitude and degrees at each
proc odd_test::responses {cells} {
    variable pi
    lmap cell $cells {
        lmap f {29.5e9 29.75e9 30e9} point $cell {
            lassign $point magnitude degrees
            list $f [expr {$magnitude*cos($degrees*$pi/180)}] [expr {$magnitude*sin($degrees*$pi/180)}]
        }
    }
}

proc odd_test::rounded {worst} {
    lmap key {amplitude_db amplitude_hz phase_deg phase_hz} { format %.4g [dict get $worst $key] }
}

tcltest::test odd-imbalance-orders {the odd cell first or last and the worst frequency first or last give the same spread} -body {odd_test::local {
    set even {{1 0} {1 0} {1 0}}
    set early {{1.02447 2.1} {1.0116 1.0} {1 0}}
    set late {{1 0} {1.0116 1.0} {1.02447 2.1}}
    list [rounded [viocomb::odd::imbalance [responses [list $early $even $even $even]]]] \
        [rounded [viocomb::odd::imbalance [responses [list $even $even $even $late]]]]
}} -result {{0.21 2.95e+10 2.1 2.95e+10} {0.21 3e+10 2.1 3e+10}}

tcltest::test odd-imbalance-wrap {phases on both sides of 180 degrees spread by their difference} -body {odd_test::local {
    set one {{1 179} {1 179} {1 179}}
    set two {{1 -179} {1 -179} {1 -179}}
    rounded [viocomb::odd::imbalance [responses [list $one $two $one $two]]]
}} -result {0 2.95e+10 2 2.95e+10}

tcltest::test odd-imbalance-bad {a cell without response, different frequencies, or one response fail} -body {odd_test::local {
    set even {{1 0} {1 0} {1 0}}
    set dead [responses [list $even $even $even {{1 0} {0 0} {1 0}}]]
    set shifted [responses [list $even $even $even $even]]
    lset shifted 2 1 0 29.8e9
    list [catch {viocomb::odd::imbalance $dead} one] $one \
        [catch {viocomb::odd::imbalance $shifted} two] $two \
        [catch {viocomb::odd::imbalance [lrange $shifted 0 0]} three] $three
}} -result {1 {cell 4: no response at 29.750 GHz} 1 {cell 3: its frequencies differ from cell 1's} 1 {1 responses, at least 2 expected}}

# decay

# a sine of 95 GHz from 10 ps, its envelope changing by db dB per period of 29.75 GHz, in 0.25 ps steps
proc odd_test::ring {db {stop 220e-12}} {
    variable pi
    set rows {}
    for {set k 0} {$k*0.25e-12 <= $stop} {incr k} {
        set t [expr {$k*0.25e-12}]
        if {$t < 10e-12} {
            lappend rows [list $t 0.0]
        } else {
            set envelope [expr {0.05*10**($db/20.0*($t - 10e-12)*29.75e9)}]
            lappend rows [list $t [expr {$envelope*sin(2*$pi*95e9*($t - 10e-12))}]]
        }
    }
    return $rows
}

tcltest::test odd-decay-hand {an envelope falling 16 dB a period reads -16, and one rising 0.5 dB reads +0.5, within 0.2 dB} -body {odd_test::local {
    lmap db {-16 0.5} {
        near [dict get [viocomb::odd::decay [ring $db]] db_per_period] $db 0.2
    }
}} -result {1 1}

tcltest::test odd-decay-short {a record that ends before the late period fails} -body {odd_test::local {
    viocomb::odd::decay [ring -16 150e-12]
}} -returnCodes error -result {the record ends at 150.00 ps, before period 6 after the onset at 10.25 ps ends at 211.93 ps}

tcltest::test odd-decay-none {a record without response fails} -body {
    viocomb::odd::decay {{0 0.0} {1e-12 0.0} {2e-12 0.0}}
} -returnCodes error -result {no response to the kick}

# the bench on the test circuit

# a tank of r in parallel with the node's 1 kohm
proc odd_test::parallel {r} {
    expr {1.0/(1.0/$r + 1.0/1000)}
}

tcltest::test odd-bench-feed-negative {a tank at vfeed of -200 ohm at 5 GHz reads one crossing at 5.00 GHz with -250 ohm, and nothing else} -body {odd_test::local {
    set run [run feed_negative [list [dut feed_negative {r_feed -200}]]]
    list [dict get $run errors] [dict get $run post_status] [figure $run unstable_crossings] \
        [near [lindex [printed $run feed] 0 0] 5.0 0.05] [near [figure $run feed_r_cross_ohm] [parallel -200] 2.5]
}} -result {{} 0 1 1 1}

tcltest::test odd-bench-feed-positive {the same tank with +200 ohm reads its crossing with 166.7 ohm and no unstable crossing} -body {odd_test::local {
    set run [run feed_positive [list [dut feed_positive]]]
    list [dict get $run errors] [figure $run unstable_crossings] [near [figure $run feed_r_cross_ohm] [parallel 200] 1.7]
}} -result {{} 0 1}

tcltest::test odd-bench-patterns {every pattern at every node sees its own tank alone, at its own frequency with -250 ohm} -body {odd_test::local {
    set params {}
    foreach name {pair_b half_b pair_out half_out pair_cb half_cb} {
        lappend params r_$name -200
    }
    set run [run patterns [list [dut patterns $params]]]
    set seen {}
    foreach {name ghz} {pair_b 10 half_b 15 pair_out 20 half_out 30 pair_cb 40 half_cb 50} {
        set crossings [printed $run $name]
        lappend seen [list $name [llength $crossings] [near [lindex $crossings 0 0] $ghz [expr {0.01*$ghz}]] \
            [near [figure $run ${name}_r_cross_ohm] [parallel -200] 2.5]]
    }
    list [dict get $run errors] [figure $run unstable_crossings] $seen
}} -result {{} 6 {{pair_b 1 1 1} {half_b 1 1 1} {pair_out 1 1 1} {half_out 1 1 1} {pair_cb 1 1 1} {half_cb 1 1 1}}}

# cell 4 (or 1) with a gain db above the others and a delay that lags it by degrees at 30 GHz; the spread
# of the gains is db at every frequency, and of the phases greatest at 30 GHz
proc odd_test::odd_cell {cell db degrees} {
    set params {}
    foreach k {1 2 3 4} {
        if {$k == $cell} {
            lappend params g$k [expr {10e-3*10**($db/20.0)}] td$k [expr {1e-12 + $degrees/360.0/30e9}]
        } else {
            lappend params g$k 10e-3 td$k 1e-12
        }
    }
    return $params
}

tcltest::test odd-bench-imbalance {the worst spread over the band, 0.21 dB and 2.1 degrees just past both rows on cell 4, 0.19 dB and 1.9 degrees just inside them on cell 1} -body {odd_test::local {
    lmap {name cell db degrees} {past 4 0.21 2.1 inside 1 0.19 1.9} {
        set run [run imbalance_$name [list [dut imbalance_$name [odd_cell $cell $db $degrees]]]]
        list [figure $run amplitude_imbalance_db] [figure $run phase_imbalance_deg] \
            [regexp -line {amplitude at \S+ GHz, phase at 30.00 GHz$} [dict get $run post]]
    }
}} -result {{0.2100 2.1000 1} {0.1900 1.9000 1}}

tcltest::test odd-bench-decay {collector tanks of 30 GHz and 1 kohm (500 ohm with the node's) ring down by 3.67 dB a period by hand; with -500 ohm (-1 kohm) they grow by 1.83 dB} -body {odd_test::local {
    variable ring
    set c [expr {1/(2*acos(-1)*30e9*66.67)}]
    lmap r {1000 -500} {
        set run [run decay_$r [list [dut decay_$r [list r $r] $ring]]]
        set hand [expr {-20*log10(exp(1))/(2*[parallel $r]*$c)/29.75e9}]
        list [format %.2f $hand] [near [figure $run odd_decay_db_per_period] $hand [expr {0.05*abs($hand)}]]
    }
}} -result {{-3.67 1} {1.83 1}}

tcltest::test odd-bench-missing-node {a driver without the cells' cascode bases leaves the bench's nets there floating, which voids the run} -body {odd_test::local {
    set text [string map {rcb {* rcb} xpcb {* xpcb} xhcb {* xhcb}} [read_text [dut plain]]]
    set run [run missing_node [list [write_text [file join $::root build tests odd_dut_missing_node.spice] $text]]]
    list [expr {[llength [dict get $run errors]] > 0}] [regexp -line {singular matrix:.*xdut\.x\d\.cb} [dict get $run log]]
}} -result {1 1}

# the figures script on a run folder, as signoff runs it after the deck
proc odd_test::post {folder} {
    variable post
    list [catch {exec env SIGNOFF_DIR=$folder tclsh $post 2>@1} output] $output
}

tcltest::test odd-bench-missing-file {the figures script fails on a run folder without the kick, and on a garbled impedance} -body {odd_test::local {
    set run [run files [list [dut files]]]
    set folder [file join $::root build tests odd_files]
    set before [lindex [post $folder] 0]
    set text [read_text [file join $folder pair_b.txt]]
    file delete [file join $folder kick.txt]
    lassign [post $folder] status output
    set without [list $status [regexp -line {^odd: couldn't open ".*kick.txt": no such file or directory$} $output]]
    set line [lindex [split $text \n] 5]
    write_text [file join $folder pair_b.txt] [string map [list $line "[lindex $line 0] 1.0e+00,"] $text]
    lassign [post $folder] status output
    list $before $without $status [regexp -line {^odd: pair_b.txt: unparsed line} $output]
}} -result {0 {1 1} 1 1}

# the written driver

# crossing of the feed by hand: 1 nH on VCC against CBYP, and CDAMP in series with RDAMP, as the writer sizes them
proc odd_test::feed_hand {} {
    set pi [expr {acos(-1)}]
    set low 0.5e9
    set high 5e9
    for {set step 0} {$step < 60} {incr step} {
        set f [expr {($low + $high)/2}]
        set w [expr {2*$pi*$f}]
        set damp_x [expr {-1/($w*43.37e-12)}]
        set damp_g [expr {5.654/(5.654**2 + $damp_x**2)}]
        set b [expr {-$damp_x/(5.654**2 + $damp_x**2) + $w*4.337e-12 - 1/($w*1e-9)}]
        if {$b < 0} {
            set low $f
        } else {
            set high $f
        }
    }
    list [expr {$f/1e9}] [expr {1/$damp_g}]
}

tcltest::test odd-driver-written {the written driver at typical: no unstable crossing, no imbalance, and its feed crossing within 10 % of the hand calculation in frequency and resistance} -body {odd_test::local {
    set run [run written [driver written]]
    lassign [feed_hand] f_hand r_hand
    lassign [lindex [printed $run feed] 0] f r
    puts [format "feed at typical: crossing at %.3f GHz with %.3f ohm, %.3f GHz and %.3f ohm by hand" $f $r $f_hand $r_hand]
    list [dict get $run errors] [figure $run unstable_crossings] [figure $run amplitude_imbalance_db] [figure $run phase_imbalance_deg] \
        [llength [printed $run feed]] [near $f $f_hand [expr {0.1*$f_hand}]] [near $r $r_hand [expr {0.1*$r_hand}]]
}} -result {{} 0 0.0000 0.0000 1 1 1}

tcltest::test odd-driver-decay {the kick's decay on the written driver at typical against the Q of the collectors' half-mode resonance in an ac sweep from 50 to 150 GHz, within 10 %} -body {odd_test::local {
    set run [run probe [driver probe] typical {{ac dec 200 1g 100g} {ac lin 1001 50g 150g}}]
    set rows [viocomb::odd::read_columns [file join $::root build tests odd_probe half_out.txt] frequency 3]
    set peak 0
    foreach row $rows {
        lassign $row f r x
        if {hypot($r, $x) > $peak} {
            set peak [expr {hypot($r, $x)}]
            set f_peak $f
        }
    }
    set band {}
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        set before [expr {hypot([lindex $row 1], [lindex $row 2]) - $peak/sqrt(2)}]
        set after [expr {hypot([lindex $next 1], [lindex $next 2]) - $peak/sqrt(2)}]
        if {($before < 0) != ($after < 0)} {
            lappend band [expr {[lindex $row 0] + $before/($before - $after)*([lindex $next 0] - [lindex $row 0])}]
        }
    }
    if {[llength $band] != 2} {
        error "[llength $band] half-power edges about the peak, two expected"
    }
    set q [expr {$f_peak/([lindex $band 1] - [lindex $band 0])}]
    set predicted [expr {-20*log10(exp(1))*acos(-1)*$f_peak/$q/29.75e9}]
    set decay [figure $run odd_decay_db_per_period]
    puts [format "odd-mode decay at typical: %.3f dB a period from the kick, %.3f dB from the half mode at the collectors (%.2f GHz, Q %.2f)" \
        $decay $predicted [expr {$f_peak/1e9}] $q]
    list [dict get $run errors] [near $decay $predicted [expr {0.1*abs($predicted)}]]
}} -result {{} 1}

tcltest::test odd-lengthened-branch {on the written driver at typical, XTC1 50 um longer moves the phase imbalance by 3.5 degrees, within 0.5} -body {odd_test::local {
    set nominal [run written [driver written]]
    set long [run lengthened [driver lengthened {
        {XTC1 out_1 jc12 GND tm2_line l=4.366e-05} {XTC1 out_1 jc12 GND tm2_line l=9.366e-05}
    }]]
    set shift [expr {[figure $long phase_imbalance_deg] - [figure $nominal phase_imbalance_deg]}]
    puts [format "lengthened branch at typical: phase imbalance %.4f to %.4f degrees, amplitude imbalance %.4f to %.4f dB" \
        [figure $nominal phase_imbalance_deg] [figure $long phase_imbalance_deg] \
        [figure $nominal amplitude_imbalance_db] [figure $long amplitude_imbalance_db]]
    expr {[near $shift 3.5 0.5] ? "ok" : [format "shift %.4f degrees" $shift]}
}} -result ok
