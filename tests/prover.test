lappend auto_path [file join $root lib]
package require viocomb::prover

namespace eval prover_test {
    variable cases [file join $::root tests cases]
    variable benches {
        sp        {deck benches/vsat_driver/sp.sp}
        dc        {deck benches/vsat_driver/dc.sp}
        power     {deck benches/vsat_driver/power.sp}
        resonance {command {tclsh benches/vsat_driver/resonance.tcl}}
    }
    # the tool's figures for the VSAT driver, near those of viocomb prove
    variable predictions {psat 16.30 gain 13.34 pae 24.0 iq 35.91 resonance 35.39}
}


# a test body in a scope of its own, so that the globals of tests/all.tcl stay as they are
proc prover_test::local {script} {
    apply [list {} $script ::prover_test]
}

# the slow_low header with the project's models, as viocomb prove writes it
proc prover_test::header {} {
    set corner [viocomb::prover::corner [viocomb::equations::read_file [file join $::root signoff cells.toml]] slow_low]
    set header [viocomb::prover::header [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models] $corner]
    foreach model {inductor2.lib tm2_line.lib} {
        append header "\n.include [file join $::root models $model]"
    }
    return $header
}

proc prover_test::driver {} {
    set netlists {}
    foreach cell {cascode_cell bias_chain vsat_driver} {
        lappend netlists [netlist $cell]
    }
    return $netlists
}

# result and reason of every row, in the order of the comparisons
proc prover_test::prove {name netlists {benches {}} {f_ghz 29.75}} {
    variable predictions
    set benches [dict merge $prover_test::benches $benches]
    set rows [viocomb::prover::prove $predictions $benches [file join $::root build tests prover_$name] \
        $::root [header] $netlists $f_ghz]
    lmap row $rows { list [dict get $row name] [dict get $row result] [dict get $row reason] }
}

# ---- the comparisons at their tolerances ----

tcltest::test prover-psat-limit {Psat within 1 dB of the power bench passes, just past it fails, both signs} -body {prover_test::local {
    lmap predicted {16.34 16.36 14.36 14.34} { viocomb::prover::compare psat $predicted 15.35 }
}} -result {1 0 1 0}

tcltest::test prover-gain-limit {gain within 1.5 dB of S21 passes, just past it fails, both signs} -body {prover_test::local {
    lmap predicted {13.66 13.68 10.68 10.66} { viocomb::prover::compare gain $predicted 12.17 }
}} -result {1 0 1 0}

tcltest::test prover-pae-limit {peak PAE within 15 % of the power bench passes, just past it fails, both signs} -body {prover_test::local {
    lmap predicted {22.95 23.05 17.05 16.95} { viocomb::prover::compare pae $predicted 20.0 }
}} -result {1 0 1 0}

tcltest::test prover-iq-limit {Iq within 15 % of the dc bench passes, just past it fails, both signs} -body {prover_test::local {
    lmap predicted {41.3 41.5 30.7 30.5} { viocomb::prover::compare iq $predicted 36.0 }
}} -result {1 0 1 0}

tcltest::test prover-resonance-limit {the tank resonance within 10 % of the crossing passes, just past it fails, both signs} -body {prover_test::local {
    lmap predicted {39.3 39.4 32.2 32.1} { viocomb::prover::compare resonance $predicted 35.76 }
}} -result {1 0 1 0}

tcltest::test prover-garbled {a figure that is not a number, a PAE or current that is not positive and an unknown comparison fail} -body {prover_test::local {
    list [catch {viocomb::prover::compare psat 16.3 none} one] $one \
        [catch {viocomb::prover::compare gain nan 12.17} two] $two \
        [catch {viocomb::prover::compare pae 26.39 0} three] $three \
        [catch {viocomb::prover::compare iq -35.91 36.99} four] $four \
        [catch {viocomb::prover::compare op1db 10 11} five] $five
}} -result {1 {simulated: not a number: 'none'} 1 {predicted: not a number: 'nan'} 1 {simulated: must be positive, got 0.0} 1 {predicted: must be positive, got -35.91} 1 {no comparison op1db}}

# ---- reading the benches ----

tcltest::test prover-figures {every figure printed once is read; a missing, repeated or garbled one fails} -body {prover_test::local {
    set log "iq_ma = 36.9942\niref_v = 0.8"
    list [viocomb::prover::read_figures $log {iq_ma} dc] \
        [catch {viocomb::prover::read_figures "iref_v = 0.8" {iq_ma} dc} one] $one \
        [catch {viocomb::prover::read_figures "iq_ma = 36.9\niq_ma = 37.0" {iq_ma} dc} two] $two \
        [catch {viocomb::prover::read_figures "iq_ma = nan" {iq_ma} dc} three] $three
}} -result {{iq_ma 36.9942} 1 {dc bench: iq_ma missing from its output} 1 {dc bench: iq_ma printed 2 times, once expected} 1 {dc bench iq_ma: not a number: 'nan'}}

tcltest::test prover-corner {slow_low of the cells sign-off gives the kit header of the tests, and an unknown corner fails} -body {prover_test::local {
    set toml [viocomb::equations::read_file [file join $::root signoff cells.toml]]
    set corner [viocomb::prover::corner $toml slow_low]
    list [expr {[viocomb::prover::header $::models $corner] eq [kit_header slow_low]}] \
        [catch {viocomb::prover::corner $toml nokit_low} message] $message
}} -result {1 1 {corner nokit_low: not in the configuration}}

tcltest::test prover-written {a parameter file that is not the writer's, a missing netlist and one older than the schematic fail} -body {prover_test::local {
    set folder [file join $::root build tests prover_written]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} {block.params "xlsh d 66.44u" block.sch "v {}" block.spice ".subckt block"} {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
    set params [file join $folder block.params]
    set schematic [file join $folder block.sch]
    set netlist [file join $folder block.spice]
    file mtime $schematic [expr {[file mtime $netlist] - 10}]
    set results [list [viocomb::prover::written $params "xlsh d 66.44u" [list $netlist] $schematic]]
    lappend results [catch {viocomb::prover::written $params "xlsh d 66.45u" [list $netlist] $schematic} message] $message
    lappend results [catch {viocomb::prover::written $params "xlsh d 66.44u" [list [file join $folder none.spice]] $schematic} message] $message
    file mtime $schematic [expr {[file mtime $netlist] + 10}]
    lappend results [catch {viocomb::prover::written $params "xlsh d 66.44u" [list $netlist] $schematic} message] $message
}} -result {{} 1 {block.params is not the block that the writer draws now; run make netlist} 1 {none.spice is missing; run make netlist} 1 {block.spice is older than block.sch; run make netlist}}

# ---- runs ----

tcltest::test prover-broken {a netlist that does not simulate fails every comparison} -body {prover_test::local {
    set rows [prover_test::prove broken [list [file join $prover_test::cases prove_broken.spice]] \
        [dict create power [list deck tests/cases/prove_power.sp]]]
    lmap row $rows {
        lassign $row name result reason
        list $name $result [expr {[string match "ngspice failed (Error: unknown subckt: *" $reason] \
            || [string match "*resonance.tcl failed: resonance: ngspice failed*" $reason]}]
    }
}} -result {{psat failed 1} {gain failed 1} {pae failed 1} {iq failed 1} {resonance failed 1}}

tcltest::test prover-power-read {a power bench that exists is run, and its Psat and peak PAE are compared} -body {prover_test::local {
    lmap row [prover_test::prove power [prover_test::driver] [dict create power [list deck tests/cases/prove_power.sp]]] {
        lrange $row 0 1
    }
}} -result {{psat within} {gain within} {pae within} {iq within} {resonance within}}

tcltest::test prover-s21-centre {S21 at the band centre lies between the band's least and greatest S21 of the same run, at 29.75 GHz} -body {prover_test::local {
    prover_test::prove centre_read [prover_test::driver] [dict create power [list deck tests/cases/prove_power.sp]]
    set log [viocomb::equations::read_file [file join $::root build tests prover_centre_read sp run.log]]
    set figures [viocomb::prover::read_figures $log {s21_min_db s21_centre_db s21_max_db centre_ghz} sp]
    puts "sp bench at slow_low: [dict map {name value} $figures { format %.4f $value }]"
    dict with figures {
        list [expr {$s21_min_db <= $s21_centre_db && $s21_centre_db <= $s21_max_db}] $centre_ghz
    }
}} -result {1 29.75}

tcltest::test prover-power-no-pae {a power bench that does not print its peak PAE fails both its comparisons} -body {prover_test::local {
    lmap row [prover_test::prove no_pae [prover_test::driver] [dict create power [list deck tests/cases/prove_power_no_pae.sp]]] {
        lindex $row 1
    }
}} -result {failed within failed within within}

tcltest::test prover-power-no-pae-reason {the missing figure is named} -body {prover_test::local {
    lindex [prover_test::prove no_pae [prover_test::driver] [dict create power [list deck tests/cases/prove_power_no_pae.sp]]] 0 2
}} -result {power bench: pae_peak_pct missing from its output}

tcltest::test prover-centre {S21 read away from the frequency the tool rated at fails the gain} -body {prover_test::local {
    lrange [lindex [prover_test::prove centre [prover_test::driver] [dict create power [list deck tests/cases/prove_power.sp]] 30.0] 1] 1 2
}} -result {failed {sp bench: S21 read at 29.75 GHz, the tool rated at 30 GHz}}

# ---- the committed design ----

# viocomb prove on the VSAT driver: exit status and the result of each row
proc prover_test::run {} {
    exec make -C $::root -s netlist
    set status [catch {exec tclsh [file join $::root bin viocomb] prove [file join $::root specs vsat_driver.tcl] 2>@1} output]
    puts $output
    set results {}
    foreach label {Psat {small-signal gain} {peak PAE} {quiescent current} {output resonance}} {
        set found [regexp -all -inline -line "^$label  .*  (\\S+)\$" $output]
        if {[llength $found] == 0} {
            lappend results none
        }
        foreach {line result} $found {
            lappend results $result
        }
    }
    list $status $results $output
}

tcltest::test prover-vsat-power {viocomb prove on the committed driver at slow_low, slow_high and typical: every prediction within} -body {prover_test::local {
    lrange [prover_test::run] 0 1
}} -result {0 {within within within within within within within within within within within within within within within}}

tcltest::test prover-predictions-corner {the predictions at a corner are the option's rating there; a corner the option was not rated at fails} -body {prover_test::local {
    set option {corners {slow_low {psat_dbm 15.4 pae_pct 26.6 gain_db 13.9} slow_high {psat_dbm 16.2 pae_pct 26.7 gain_db 14.1}}
        iq {slow_low 35.9 slow_high 38.8}}
    set sizes {figures {f_res 36.5e9}}
    list [viocomb::prover::predictions $option slow_high $sizes] \
        [catch {viocomb::prover::predictions $option typical $sizes} message] $message
}} -result {{psat 16.2 gain 14.1 pae 26.7 iq 38.8 resonance 36.5} 1 {the option has no rating at typical}}
