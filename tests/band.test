lappend auto_path [file join $root lib]
package require viocomb::band
source [file join $root benches characterise band.tcl]
source [file join $root benches characterise band_check.tcl]

namespace eval band_test {
    variable data_file [file join $::root tech sg13g2_cascode_band.tcl]
    variable unequal [file join $::root tests cases band_unequal sg13g2_cascode_band.tcl]
    variable reversed [file join $::root tests cases band_reversed sg13g2_cascode_band.tcl]
}

# a copy of a band file with its text edited, under build/tests
proc band_test::copy {source name edit} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set folder [file join $::root build tests band_$name]
    file mkdir $folder
    set file [file join $folder sg13g2_cascode_band.tcl]
    set channel [open $file w]
    puts -nonewline $channel [string map $edit $text]
    close $channel
    return $file
}

proc band_test::rounded {figures names} {
    set result {}
    foreach name $names {
        lappend result $name [lmap part [dict get $figures $name] { format %.4f $part }]
    }
    return $result
}

# ---- the committed data ----

tcltest::test band-data-frequencies {the band data holds slow_low, typical and slow_high from 24 to 40 GHz, 29.75 among them} -body {
    set band [viocomb::band::read $band_test::data_file]
    list [lsort [viocomb::band::corners $band]] [viocomb::band::frequencies $band slow_low] \
        [viocomb::band::frequencies $band typical] [viocomb::band::frequencies $band slow_high]
} -result {{slow_high slow_low typical} {24.0 27.0 29.75 33.0 36.5 40.0} {24.0 27.0 29.75 33.0 36.5 40.0} {24.0 27.0 29.75 33.0 36.5 40.0}}

tcltest::test band-data-drive {every frequency holds the drive tables of its own grid at every corner, swept from -20 to +12 dBm} -body {
    set band [viocomb::band::read $band_test::data_file]
    set result {}
    dict for {f_ghz entry} [dict get $band frequencies] {
        if {![dict exists $entry drive]} {
            lappend result "$f_ghz: no drive tables"
            continue
        }
        if {[catch {characterise::read_drive [dict get $entry drive] [dict get $entry grid] {slow_low typical slow_high}} found]} {
            lappend result "$f_ghz: $found"
        } else {
            lappend result [dict get $found sweep_dbm]
        }
    }
    lsort -unique $result
} -result {{-20.0 12.0 2.0}}

# the same deck, netlists and stand-in as the technology data at 29.75 GHz
tcltest::test band-data-reference {at 29.75 GHz the band data is the technology data's cell} -body {
    set band [viocomb::band::read $band_test::data_file]
    set reader [interp create -safe]
    set channel [open [file join $::root tech sg13g2_cascode.tcl]]
    $reader eval [read $channel]
    close $channel
    set tech [$reader eval {set sg13g2_cascode}]
    interp delete $reader
    set result {}
    foreach corner {slow_low typical slow_high} {
        set here [viocomb::band::cell $band $corner 29.75]
        set there [dict get $tech corners $corner 1]
        foreach name {po_dbm gp_ss_db pae_peak_pct zopt_ohm cout_ff} {
            set apart 0.0
            foreach a [dict get $here $name] b [dict get $there $name] {
                set apart [expr {max($apart, abs($a - $b))}]
            }
            lappend result [expr {$apart <= 0.011 ? "ok" : "$corner $name $apart"}]
        }
    }
    lsort -unique $result
} -result ok

tcltest::test band-data-grid {each frequency's lload grid is the reference grid times (29.75/f)^2, its rload grid the same} -body {
    set band [viocomb::band::read $band_test::data_file]
    set result {}
    dict for {f_ghz entry} [dict get $band frequencies] {
        set grid [dict get $entry grid]
        set scale [expr {(29.75/$f_ghz)**2}]
        set apart 0.0
        foreach lload [dict get $grid lload_ph] reference {410 480 560 650 760 880 1030} {
            set apart [expr {max($apart, abs($lload/($reference*$scale) - 1))}]
        }
        lappend result [expr {$apart < 0.001 && [dict get $grid rload_ohm] eq {60 75 94 117 146 183}}]
    }
    lsort -unique $result
} -result 1

tcltest::test band-grid-hand {the grid at 40 GHz by hand: 410 pH times (29.75/40)^2 is 226.8 pH} -body {
    set grid [band::grid 40]
    list [lindex [dict get $grid lload_ph] 0] [lindex [dict get $grid lload_ph] end] [dict get $grid rload_ohm]
} -result {226.8 569.8 {60 75 94 117 146 183}}

tcltest::test band-match-hand {the input match at 40 GHz is the deck's, times 29.75/40} -body {
    band::params 40
} -result {f0 40e9 lmatch 1.614e-10 cmatch 9.148e-14}

tcltest::test band-frequency-garbled {a frequency that is not a number, or out of range, stops the run} -body {
    list [catch {band::grid forty} one] $one [catch {band::grid 0.5} two] $two
} -result {1 {frequency: not a number: 'forty'} 1 {frequency 0.5 GHz lies outside 1 to 300 GHz}}

# ---- interpolation ----

# at 29 GHz the weight of 32 GHz is 1/4
tcltest::test band-interpolate-hand {figures at 29 GHz lie a quarter of the way from 28 to 32 GHz} -body {
    set cell [viocomb::band::cell [viocomb::band::read $band_test::unequal] slow_low 29]
    band_test::rounded $cell {po_dbm gp_ss_db pae_peak_pct zopt_ohm cout_ff}
} -result {po_dbm 10.7500 gp_ss_db 14.5000 pae_peak_pct 29.0000 zopt_ohm {59.0000 52.0000} cout_ff 35.5000}

tcltest::test band-interpolate-order {the higher frequency written first gives the same figures} -body {
    set one [viocomb::band::cell [viocomb::band::read $band_test::unequal] slow_low 31]
    set two [viocomb::band::cell [viocomb::band::read $band_test::reversed] slow_low 31]
    list [expr {$one eq $two}] [band_test::rounded $two {po_dbm zopt_ohm}]
} -result {1 {po_dbm 10.2500 zopt_ohm {57.0000 56.0000}}}

tcltest::test band-interpolate-edges {the data's own frequencies give their own figures} -body {
    set band [viocomb::band::read $band_test::reversed]
    list [dict get [viocomb::band::cell $band slow_low 28] po_dbm] [dict get [viocomb::band::cell $band slow_low 32] po_dbm]
} -result {11.0 10.0}

tcltest::test band-interpolate-below {a band centre just below the data fails naming band_ghz} -body {
    viocomb::band::cell [viocomb::band::read $band_test::unequal] slow_low 27.99
} -returnCodes error -result {requirement field band_ghz: 27.99 GHz lies outside the band data's 28.0 to 32.0 GHz}

tcltest::test band-interpolate-above {a band centre just above the data fails naming band_ghz} -body {
    viocomb::band::cell [viocomb::band::read $band_test::unequal] slow_low 32.01
} -returnCodes error -result {requirement field band_ghz: 32.01 GHz lies outside the band data's 28.0 to 32.0 GHz}

tcltest::test band-interpolate-corner {a corner that the data lacks fails} -body {
    viocomb::band::cell [viocomb::band::read $band_test::unequal] fast_high 30
} -returnCodes error -result {band data: corner fast_high is held at 0 frequencies, two or more are needed}

# ---- bad data ----

tcltest::test band-read-missing {a missing band file fails} -body {
    viocomb::band::read [file join $::root build tests no_such_band sg13g2_cascode_band.tcl]
} -returnCodes error -match glob -result {band data *: cannot be read}

tcltest::test band-read-garbled {band data cut short fails} -body {
    viocomb::band::read [band_test::copy $band_test::unequal garbled {"28 \{" "28 \{\{"}]
} -returnCodes error -match glob -result {band data *}

tcltest::test band-read-missing-figure {a cell without Cout fails, naming the figure, corner and frequency} -body {
    viocomb::band::read [band_test::copy $band_test::unequal no_cout {"cout_ff 34.0" ""}]
} -returnCodes error -match glob -result {band data *: slow_low at 32 GHz has no cout_ff}

tcltest::test band-read-bad-number {a figure that is not a number fails} -body {
    viocomb::band::read [band_test::copy $band_test::unequal bad_number {"po_dbm 10.0" "po_dbm ten"}]
} -returnCodes error -match glob -result {band data *: po_dbm of slow_low at 32 GHz: not a number: 'ten'}

tcltest::test band-read-one-frequency {data with one frequency cannot be interpolated and fails} -body {
    viocomb::band::read [band_test::copy $band_test::unequal one {"        32 \{" "        32 \{" "        28 \{" "        x28 \{"}]
} -returnCodes error -match glob -result {band data *: frequency: not a number: 'x28'}

# ---- the interpolation check ----

proc band_test::cell {po gain zopt} {
    dict create po_dbm $po gp_ss_db $gain zopt_ohm $zopt
}

tcltest::test band-check-limits {Po, gain and Zopt each just inside and just past their limits} -body {
    set simulated [band_test::cell 10.0 14.0 {100.0 0.0}]
    set result {}
    foreach interpolated [list [band_test::cell 10.29 14.0 {100.0 0.0}] [band_test::cell 9.69 14.0 {100.0 0.0}] \
            [band_test::cell 10.0 14.49 {100.0 0.0}] [band_test::cell 10.0 13.49 {100.0 0.0}] \
            [band_test::cell 10.0 14.0 {109.9 0.0}] [band_test::cell 10.0 14.0 {100.0 -10.1}]] {
        lappend result [dict get [band_check::compare $interpolated $simulated] met]
    }
    set result
} -result {1 0 1 0 1 0}

tcltest::test band-check-order {the comparison is signed, interpolated less simulated} -body {
    set one [band_check::compare [band_test::cell 10.2 14.0 {100.0 0.0}] [band_test::cell 10.0 14.0 {100.0 0.0}]]
    set two [band_check::compare [band_test::cell 10.0 14.0 {100.0 0.0}] [band_test::cell 10.2 14.0 {100.0 0.0}]]
    list [format %.2f [dict get $one po_db]] [format %.2f [dict get $two po_db]]
} -result {0.20 -0.20}

tcltest::test band-check-held {a check at a frequency that the data holds fails} -body {
    band_check::main [list $band_test::unequal $band_test::reversed]
} -returnCodes error -result {28.0 GHz at slow_low is held by the band data itself}

tcltest::test band-check-missing {a missing check file fails} -body {
    band_check::main [list $band_test::unequal [file join $::root build tests no_such_band sg13g2_cascode_band.tcl]]
} -returnCodes error -match glob -result {band data *: cannot be read}

tcltest::test band-check-usage {the check takes exactly two files} -body {
    band_check::main [list $band_test::unequal]
} -returnCodes error -result {usage: band_check.tcl BAND_DATA CHECK_DATA}

tcltest::test band-data-generator {the committed band data names this generator and version in its first line and the sweep of its figures in the second} -body {
    set channel [open $band_test::data_file]
    gets $channel line
    gets $channel note
    close $channel
    list [string equal $line "# generated by $band::generator version $band::version with make characterise-band; edit the generator, not this file"] \
        [string equal $note [characterise::sweep_note]]
} -result {1 1}

tcltest::test band-interpolate-one {a corner held at one frequency cannot be interpolated and fails} -body {
    viocomb::band::cell [viocomb::band::read [file join $::root tests cases band_one sg13g2_cascode_band.tcl]] slow_low 28
} -returnCodes error -result {band data: corner slow_low is held at 1 frequencies, two or more are needed}

tcltest::test band-read-empty {band data without a frequency fails} -body {
    viocomb::band::read [band_test::copy $band_test::unequal empty [list "frequencies \{" "frequencies \{\}\nunused \{"]]
} -returnCodes error -match glob -result {band data *: no frequency}
