# One mismatch sample of the driver on the netlist as given: the sp bench, and the power bench over
# its top steps only (-2 to +6 dBm; Psat and peak PAE are greatest values over the steps, so fewer
# steps can only read lower). pass = 1 when the sample meets the s21, s11, psat and pae rows of the
# specification together. A step that has not settled fails the sample, not the run.

set mc_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $mc_root lib]
package require viocomb::deck
package require viocomb::equations
package require viocomb::prover

namespace eval mc {
    # rows of the specification that a sample must meet, and the bench figure each reads
    variable rows {s21 sp s21_min_db s11 sp s11_max_db psat power psat_dbm pae power pae_peak_pct}
    # the power bench's top steps
    variable top {pstart -2 steps 5}
}

proc mc::read_file {file} {
    viocomb::equations::read_file $file
}

# each row's bound from the locked limits: a list of row, bench, figure, min or max, and the limit
proc mc::limits {toml} {
    variable rows
    set entries [viocomb::equations::toml_entries $toml spec {figure min max}]
    set limits {}
    foreach {row bench figure} $rows {
        set found {}
        foreach entry $entries {
            if {[dict exists $entry name] && [dict get $entry name] eq $row} {
                set found $entry
            }
        }
        if {$found eq ""} {
            error "no row $row in the limits"
        }
        if {![dict exists $found figure] || [dict get $found figure] ne "$bench.$figure"} {
            error "row $row does not read $bench.$figure"
        }
        foreach side {min max} {
            if {[dict exists $found $side]} {
                lappend limits [list $row $bench $figure $side \
                    [viocomb::equations::number "row $row $side" [dict get $found $side]]]
            }
        }
    }
    return $limits
}

# the power bench with its sweep cut to the top steps
proc mc::power_body {body} {
    variable top
    if {![regexp -line {^\.param f0=.*$} $body line]} {
        error "power bench: no .param line of f0"
    }
    set changed $line
    foreach {key value} $top {
        if {![regsub "(\\m$key)=\\S+" $changed "\\1=$value" changed]} {
            error "power bench: no parameter $key"
        }
    }
    string map [list $line $changed] $body
}

# a deck run by ngspice in folder with the sample's header and the netlist; an error fails the run
proc mc::run_deck {folder name title body header netlist} {
    set channel [open [file join $folder $name.sp] w]
    puts $channel "$title\n.include $header\n.include $netlist\n$body"
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $name.sp > $name.log 2>@1}]
    cd $here
    set log [read_file [file join $folder $name.log]]
    if {$status || [regexp -nocase -line {^\s*error} $log]} {
        error "$name bench: ngspice failed, see [file join $folder $name.log]"
    }
    return $log
}

# the sample's figures, pass and the reasons of a fail, from the two logs
proc mc::judge {logs limits} {
    set figures [dict create]
    set reasons {}
    set unsettled [regexp -all -inline -line {^step \d+ has not settled: .*$} [dict get $logs power]]
    if {[llength $unsettled]} {
        if {![regexp -line {settling failures: no power figure is read$} [dict get $logs power]]} {
            error "power bench: unsettled steps without its closing line"
        }
        lappend reasons {*}$unsettled
    }
    foreach limit $limits {
        lassign $limit row bench name side value
        if {$bench eq "power" && [llength $unsettled]} {
            continue
        }
        set figure [dict get [viocomb::prover::read_figures [dict get $logs $bench] [list $name] $bench] $name]
        dict set figures $name $figure
        if {($side eq "min" && $figure < $value) || ($side eq "max" && $figure > $value)} {
            lappend reasons [format "%s %.4g against %s %g" $name $figure [expr {$side eq "min" ? "at least" : "at most"}] $value]
        }
    }
    list [expr {[llength $reasons] == 0}] $figures $reasons
}

proc mc::main {} {
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    set limits [limits [read_file [file join $root signoff vsat_driver.limits.toml]]]
    set logs [dict create]
    foreach bench {sp power} {
        lassign [viocomb::deck::bench_text [file join $root benches vsat_driver $bench.sp]] title body
        if {$bench eq "power"} {
            set body [power_body $body]
        }
        dict set logs $bench [run_deck $folder $bench $title $body $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    }
    lassign [judge $logs $limits] pass figures reasons
    dict for {name value} $figures {
        puts "$name = $value"
    }
    foreach reason $reasons {
        puts "fails: $reason"
    }
    puts "pass = $pass"
}

if {[info exists argv0] && [file tail $argv0] eq "mc.tcl"} {
    if {[catch {mc::main} message]} {
        puts stderr "mc: $message"
        exit 1
    }
}
