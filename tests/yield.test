# the driver's Monte Carlo sample (mc.tcl) and the yield report (yield.tcl)

source [file join $root benches vsat_driver yield.tcl]

namespace eval yield_test {
    variable limits {
        {s21 sp s21_min_db min 10.0}
        {s11 sp s11_max_db max -10.0}
        {psat power psat_dbm min 13.0}
        {pae power pae_peak_pct min 15.0}
    }
}

proc yield_test::local {script} {
    apply [list {} $script ::yield_test]
}

# the two logs of a sample with the four figures
proc yield_test::logs {s21 s11 psat pae} {
    dict create sp "s21_min_db = $s21\ns11_max_db = $s11\nmu_min = 1.02" \
        power "step 4 pavs 6 dBm\npsat_dbm = $psat\npae_peak_pct = $pae\nop1db_dbm = 10.1"
}

proc yield_test::judged {logs} {
    variable limits
    lassign [mc::judge $logs $::yield_test::limits] pass figures reasons
    list $pass $reasons
}

# limits

tcltest::test yield-limits {the four rows' bounds come from the locked limits} -body {yield_test::local {
    mc::limits [mc::read_file [file join $::root signoff vsat_driver.limits.toml]]
}} -result {{s21 sp s21_min_db min 10.0} {s11 sp s11_max_db max -10.0} {psat power psat_dbm min 13.0} {pae power pae_peak_pct min 15.0}}

tcltest::test yield-limits-missing {limits without the pae row, or with a row on another figure, fail} -body {yield_test::local {
    set toml "\[\[spec\]\]\nname = \"s21\"\nfigure = \"sp.s21_min_db\"\nmin = 10\n\[\[spec\]\]\nname = \"s11\"\nfigure = \"sp.s11_max_db\"\nmax = -10\n"
    append toml "\[\[spec\]\]\nname = \"psat\"\nfigure = \"power.psat_dbm\"\nmin = 13\n"
    list [catch {mc::limits $toml} one] $one \
        [catch {mc::limits [string map {sp.s21_min_db sp.s21_db} $toml]} two] $two
}} -result {1 {no row pae in the limits} 1 {row s21 does not read sp.s21_min_db}}

# one sample

tcltest::test yield-sample-pass {a sample at every limit passes} -body {yield_test::local {
    judged [logs 10.0 -10.0 13.0 15.0]
}} -result {1 {}}

tcltest::test yield-sample-each-row {a sample just past each row in turn fails with that row's reason} -body {yield_test::local {
    list [judged [logs 9.99 -12 14 20]] [judged [logs 12 -9.99 14 20]] \
        [judged [logs 12 -12 12.99 20]] [judged [logs 12 -12 14 14.99]]
}} -result {{0 {{s21_min_db 9.99 against at least 10}}} {0 {{s11_max_db -9.99 against at most -10}}} {0 {{psat_dbm 12.99 against at least 13}}} {0 {{pae_peak_pct 14.99 against at least 15}}}}

tcltest::test yield-sample-unsettled {an unsettled step fails the sample with its reason and reads no power figure} -body {yield_test::local {
    set logs [logs 12 -12 14 20]
    dict set logs power "step 3 has not settled: Pout moved 0.06 dB over five periods\n1 settling failures: no power figure is read"
    lassign [mc::judge $logs $::yield_test::limits] pass figures reasons
    list $pass [dict keys $figures] $reasons
}} -result {0 {s21_min_db s11_max_db} {{step 3 has not settled: Pout moved 0.06 dB over five periods}}}

tcltest::test yield-sample-garbled {a missing, repeated or garbled figure fails the run, not the sample} -body {yield_test::local {
    set one [logs 12 -12 14 20]
    dict set one sp "s21_min_db = 12"
    set two [logs 12 -12 14 20]
    dict set two power "psat_dbm = 14\npsat_dbm = 14\npae_peak_pct = 20"
    set three [logs 12 -12 nan 20]
    list [catch {mc::judge $one $::yield_test::limits} a] $a [catch {mc::judge $two $::yield_test::limits} b] $b [catch {mc::judge $three $::yield_test::limits} c] $c
}} -result {1 {sp bench: s11_max_db missing from its output} 1 {power bench: psat_dbm printed 2 times, once expected} 1 {power bench psat_dbm: not a number: 'nan'}}

tcltest::test yield-sample-broken {a netlist that does not simulate fails the run} -body {yield_test::local {
    set folder [file join $::root build tests yield_broken]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set corner [viocomb::prover::corner [mc::read_file [file join $::root signoff vsat_driver.limits.toml]] typical_low]
    set channel [open [file join $folder header.spice] w]
    puts $channel [yield::header $::root $corner 1]
    close $channel
    set saved [array get ::env]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $::root tests cases prove_broken.spice]]
    set status [catch {mc::main} message]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    list $status [string match "sp bench: ngspice failed, see *sp.log" $message]
}} -result {1 1}

tcltest::test yield-power-top {the power bench is cut to -2 to +6 dBm; a bench without its sweep line fails} -body {yield_test::local {
    lassign [viocomb::deck::bench_text [file join $::root benches vsat_driver power.sp]] title body
    regexp -line {^\.param f0=.*$} [mc::power_body $body] line
    list [regexp {\mpstart=-2 } $line] [regexp {\msteps=5 } $line] [regexp {\mpstep=2 } $line] \
        [catch {mc::power_body "* no sweep"} message] $message
}} -result {1 1 1 1 {power bench: no .param line of f0}}

# the report

tcltest::test yield-bound-all-pass {all of n passing bounds the yield at 0.05^(1/n), by hand: 0.990064 for 300} -body {yield_test::local {
    list [format %.6f [yield::lower_bound 300 300]] [format %.6f [expr {0.05**(1.0/300)}]] [yield::lower_bound 0 300]
}} -result {0.990064 0.990064 0.0}

tcltest::test yield-bound-nine-of-ten {9 of 10: the p at which 10 p^9 (1 - p) + p^10 = 0.05, solved by bisection here} -body {yield_test::local {
    set low 0.0
    set high 1.0
    for {set i 0} {$i < 60} {incr i} {
        set p [expr {($low + $high)/2}]
        if {10*$p**9*(1 - $p) + $p**10 < 0.05} { set low $p } else { set high $p }
    }
    list [format %.5f [yield::lower_bound 9 10]] [format %.5f $p]
}} -result {0.60584 0.60584}

tcltest::test yield-bound-garbled {a pass count above the samples, a negative one or no samples fail} -body {yield_test::local {
    list [catch {yield::lower_bound 301 300} one] $one [catch {yield::lower_bound -1 300} two] $two [catch {yield::lower_bound 0 0} three] $three
}} -result {1 {passes 301 of 300 samples: not a count} 1 {passes -1 of 300 samples: not a count} 1 {passes 0 of 0 samples: not a count}}

tcltest::test yield-report-each-row {a sample failing each row in turn is listed with its figures, and the spread is of every sample} -body {yield_test::local {
    set samples {}
    set seed 0
    foreach figures {{12 -12 14 20} {9.99 -12 14 20} {12 -9.99 14 20} {12 -12 12.99 20} {12 -12 14 14.99}} {
        lassign [mc::judge [logs {*}$figures] $::yield_test::limits] pass found reasons
        lappend samples [list [incr seed] $pass $found $reasons]
    }
    set text [yield::report $samples $::yield_test::limits]
    list [regexp -line {^passed 1 of 5 samples, yield 0.200, one-sided 95 % lower bound 0.010$} $text] \
        [regexp -all -line {^seed [2-5]: } $text] \
        [regexp -line {^seed 4: psat_dbm 12.99 against at least 13 \(s21_min_db 12.0000, s11_max_db -12.0000, psat_dbm 12.9900, pae_peak_pct 20.0000\)$} $text] \
        [regexp -line {^s21_min_db +5 +11\.5980 +0\.8989 +9\.9900 +12\.0000  at least 10$} $text] \
        [regexp -line {^failing samples: 4$} $text]
}} -result {1 4 1 1 1}

tcltest::test yield-parse {a sample's output is read; one without its pass line, or failing without a reason, fails} -body {yield_test::local {
    list [yield::parse "s21_min_db = 12\npass = 1"] \
        [catch {yield::parse "s21_min_db = 12"} one] $one [catch {yield::parse "pass = 0"} two] $two
}} -result {{1 {s21_min_db 12.0} {}} 1 {no line 'pass = 0 or 1'} 1 {a failing sample without its reason}}
