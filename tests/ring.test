source [file join $root benches bias_chain ring.tcl]

set ring_script [file join $root benches bias_chain ring.tcl]

# a run of 20 ns in 0.1 ns points: flat to the kick at 1 ns, then each line alternates about its
# level with one peak-to-peak swing until 15 ns and another from 15 ns, in volts
proc ring_raw {early late_bias late_cas} {
    set text "Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
    append text "No. Variables: 3\nNo. Points: 201\nVariables:\n\t0\ttime\ttime\n\t1\tv(bias)\tvoltage\n\t2\tv(cas)\tvoltage\nValues:\n"
    for {set point 0} {$point <= 200} {incr point} {
        set sign [expr {$point % 2 ? 1 : -1}]
        if {$point < 10} {
            lassign {0 0} bias cas
        } elseif {$point < 150} {
            lassign [list $early $early] bias cas
        } else {
            lassign [list $late_bias $late_cas] bias cas
        }
        append text " $point\t[format %.6e [expr {$point * 1e-10}]]\n"
        append text "\t[expr {0.9 + $sign * $bias / 2}]\n\t[expr {1.7 + $sign * $cas / 2}]\n"
    }
    return $text
}

proc ring_figures {text} {
    set figures [ring::figures [viocomb::stress::read_raw $text] 1e-9 5e-9]
    dict map {name value} $figures { format %.4f $value }
}

# the limit of the row, as the configuration gives it
proc ring_limit {} {
    set channel [open [file join $::root signoff cells.toml]]
    set text [read $channel]
    close $channel
    if {![regexp {figure = "chain_ring\.ring_pp_mv"\nmax = (\S+)\n} $text -> limit]} {
        error "no row on chain_ring.ring_pp_mv"
    }
    return $limit
}

# figures
tcltest::test ring-swings {the late swings of both lines and the decay of bias} -body {
    ring_figures [ring_raw 0.02 0.0005 0.0002]
} -result {bias_pp_mv 0.5000 cas_pp_mv 0.2000 ring_pp_mv 0.5000 ring_decay_db -32.0412}

tcltest::test ring-cas-greater {the greater swing is taken when it is on cas} -body {
    dict get [ring_figures [ring_raw 0.02 0.0002 0.0007]] ring_pp_mv
} -result 0.7000

tcltest::test ring-bias-greater {the greater swing is taken when it is on bias} -body {
    dict get [ring_figures [ring_raw 0.02 0.0007 0.0002]] ring_pp_mv
} -result 0.7000

tcltest::test ring-just-past {a late swing of 1.001 mV is past the row's limit} -body {
    set value [dict get [ring_figures [ring_raw 0.02 0.001001 0.0002]] ring_pp_mv]
    list $value [expr {$value > [ring_limit]}]
} -result {1.0010 1}

tcltest::test ring-just-under {a late swing of 0.999 mV is within the row's limit} -body {
    set value [dict get [ring_figures [ring_raw 0.02 0.0002 0.000999]] ring_pp_mv]
    list $value [expr {$value <= [ring_limit]}]
} -result {0.9990 1}

tcltest::test ring-settled {a line that has settled exactly reads a decay floored at 1 nV} -body {
    dict get [ring_figures [ring_raw 0.02 0 0]] ring_decay_db
} -result -146.0206

# failures
tcltest::test ring-no-kick {a bias line that does not move after the kick fails} -body {
    ring_figures [ring_raw 0 0 0]
} -returnCodes error -result {v(bias) does not move after the kick}

tcltest::test ring-missing-vector {a raw file without v(cas) fails} -body {
    ring_figures [string map {v(cas) v(other)} [ring_raw 0.02 0.0005 0.0002]]
} -returnCodes error -result {no vector v(cas) in the raw file}

tcltest::test ring-no-time {a raw file without time fails} -body {
    ring_figures [string map {"\t0\ttime\ttime" "\t0\tfrequency\tfrequency"} [ring_raw 0.02 0.0005 0.0002]]
} -returnCodes error -result {no vector time in the raw file}

tcltest::test ring-short-run {a run too short for both windows fails} -body {
    ring::figures [viocomb::stress::read_raw [ring_raw 0.02 0.0005 0.0002]] 1e-9 10e-9
} -returnCodes error -match glob -result {the run ends at 2*e-08 s, too early for two windows of 10e-9 s after the kick at 1e-9 s}

tcltest::test ring-bad-window {a window that is no number fails} -body {
    ring::figures [viocomb::stress::read_raw [ring_raw 0.02 0.0005 0.0002]] 1e-9 5ns
} -returnCodes error -result {kick '1e-9' and window '5ns' must be numbers of seconds, the window above zero}

tcltest::test ring-garbled {a garbled value in the raw file fails} -body {
    ring_figures [string map {"\t0.9\n" "\t0.9x\n"} [ring_raw 0.02 0.0005 0.0002]]
} -returnCodes error -result {raw file: point 0 holds '0.9x'}

tcltest::test ring-post-missing-raw {the post script fails when the run wrote no raw file} -body {
    set folder [file join $root build tests ring_no_raw]
    file delete -force $folder
    file mkdir $folder
    exec env SIGNOFF_DIR=$folder tclsh $ring_script ring.raw 1e-9 5e-9
} -returnCodes error -match glob -result {*ring: couldn't open*ring.raw*}

tcltest::test ring-post-usage {the post script fails without its three arguments} -body {
    exec env SIGNOFF_DIR=[file join $root build tests] tclsh $ring_script ring.raw
} -returnCodes error -result {ring: usage: ring.tcl raw_file kick_s window_s}

# the deck and the post script on test circuits in place of the chain and the cells
proc ring_run {name chain_case} {
    set run [run_bench $name [file join $::root benches bias_chain ring.sp] [list [file join $::cases $chain_case]]]
    if {[dict get $run status] || [llength [dict get $run errors]]} {
        error "ngspice failed: [dict get $run errors]"
    }
    set folder [file join $::root build tests $name]
    set output [exec env SIGNOFF_DIR=$folder tclsh $::ring_script ring.raw 1e-9 5e-9]
    set figures [dict create]
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $key $value
    }
    return $figures
}

# 22 fC (200 uA for 100 ps and half of each 10 ps edge) into 1 pF, at 0.968 of its amplitude for a
# pulse of 0.156 periods, and a decay of exp(-t/200 ns) from about 1.05 ns to 15 ns
tcltest::test ring-ringing {a tank on the bias line rings on past the limit, as by hand} -body {
    set figures [ring_run ring_ringing bias_chain_ringing.spice]
    set early [expr {2 * 22e-15 / 1e-12 * 0.968 * 1e3}]
    set late [expr {$early * exp(-(15e-9 - 1.05e-9) / 200e-9)}]
    list [within [dict get $figures bias_pp_mv] $late 0.05] [within [dict get $figures ring_decay_db] [expr {20 * log10($late / $early)}] 0.2] \
        [expr {[dict get $figures ring_pp_mv] > [ring_limit]}]
} -result {1 1 1}

tcltest::test ring-quiet {a bias line held through 1 kohm settles within the limit} -body {
    set figures [ring_run ring_quiet bias_chain_quiet.spice]
    list [expr {[dict get $figures ring_pp_mv] <= [ring_limit]}] [expr {[dict get $figures ring_decay_db] < -60}]
} -result {1 1}
