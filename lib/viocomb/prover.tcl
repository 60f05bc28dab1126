package require Tcl 8.6
package require viocomb::equations
package require viocomb::deck

namespace eval viocomb::prover {
    namespace export corner header predictions written read_figures run_deck run_command compare prove
    # prediction, its label and unit, the bench and figure it is held to, the comparison and its tolerance
    variable comparisons {
        psat      Psat                dBm power     psat_dbm      psat_within      {1 dB}
        gain      {small-signal gain} dB  sp        s21_centre_db gain_within      {1.5 dB}
        pae       {peak PAE}          %   power     pae_peak_pct  pae_within       {15 %}
        iq        {quiescent current} mA  dc        iq_ma         iq_within        {15 %}
        resonance {output resonance}  GHz resonance f_res_ghz     resonance_within {10 %}
    }

    # the sp bench's S21 must be read at the frequency the tool rated at
    variable centre_tolerance_ghz 1e-6
}

# corner of a signoff configuration: process hbt res cap vdd temp
proc viocomb::prover::corner {toml name} {
    set found [dict create]
    set block {}
    set inside 0
    foreach line [concat [split $toml \n] {{[end]}}] {
        if {[regexp {^\s*\[} $line]} {
            if {$inside && [dict exists $block name]} {
                dict set found [dict get $block name] $block
            }
            set inside [expr {[string trim $line] eq {[[corner]]}}]
            set block {}
        } elseif {$inside && [regexp {^\s*(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            dict set block $key $value
        }
    }
    if {![dict exists $found $name]} {
        error "corner $name: not in the configuration"
    }
    set corner [dict get $found $name]
    foreach key {process hbt res cap vdd temp} {
        if {![dict exists $corner $key]} {
            error "corner $name: no $key"
        }
    }
    viocomb::equations::number "corner $name vdd" [dict get $corner vdd]
    viocomb::equations::number "corner $name temp" [dict get $corner temp]
    dict remove $corner name
}

# the kit's corner libraries and the corner's supply and temperature
proc viocomb::prover::header {models corner} {
    dict with corner {
        set lines [list ".lib [file join $models cornerMOSlv.lib] mos_$process"]
        lappend lines ".lib [file join $models cornerRES.lib] res_$res"
        lappend lines ".lib [file join $models cornerCAP.lib] cap_$cap"
        lappend lines ".lib [file join $models cornerHBT.lib] hbt_$hbt"
        lappend lines ".temp $temp" ".param vdd=$vdd"
    }
    join $lines \n
}

# the tool's figure for each comparison at a corner: the option's rating on its shared load there
# and the writer's tank resonance, in the units of the benches
proc viocomb::prover::predictions {option corner sizes} {
    if {![dict exists $option corners $corner]} {
        error "the option has no rating at $corner"
    }
    if {![dict exists $option iq $corner]} {
        error "the option has no quiescent current at $corner"
    }
    set found [dict get $option corners $corner]
    dict create psat [dict get $found psat_dbm] gain [dict get $found gain_db] \
        pae [dict get $found pae_pct] iq [dict get $option iq $corner] \
        resonance [expr {[dict get [dict get $sizes figures] f_res]*1e-9}]
}

# the written block must be the one the writer draws now, and its netlists built after it
proc viocomb::prover::written {params text netlists schematic} {
    if {![file exists $params] || [viocomb::equations::read_file $params] ne "$text\n"} {
        error "[file tail $params] is not the block that the writer draws now; run make netlist"
    }
    foreach netlist $netlists {
        if {![file exists $netlist]} {
            error "[file tail $netlist] is missing; run make netlist"
        }
        if {[file mtime $netlist] < [file mtime $schematic]} {
            error "[file tail $netlist] is older than [file tail $schematic]; run make netlist"
        }
    }
}

# every named figure printed exactly once as 'name = value'
proc viocomb::prover::read_figures {log names bench} {
    set figures [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $log]
        if {[llength $found] == 0} {
            error "$bench bench: $name missing from its output"
        }
        if {[llength $found] != 2} {
            error "$bench bench: $name printed [expr {[llength $found]/2}] times, once expected"
        }
        dict set figures $name [viocomb::equations::number "$bench bench $name" [lindex $found 1]]
    }
    return $figures
}

proc viocomb::prover::write_file {file text} {
    set channel [open $file w]
    puts $channel $text
    close $channel
}

# an empty run folder with the kit's .spiceinit, the corner header and the netlists in one file
proc viocomb::prover::prepare {folder header netlists} {
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    write_file [file join $folder header.spice] $header
    set texts {}
    foreach netlist $netlists {
        lappend texts [viocomb::equations::read_file $netlist]
    }
    write_file [file join $folder netlist.spice] [join $texts \n]
}

proc viocomb::prover::failed {log} {
    regexp -nocase -line {^\s*error} $log
}

# a deck run by ngspice in a folder of its own; the log must hold no error
proc viocomb::prover::run_deck {folder deck header netlists} {
    lassign [viocomb::deck::bench_text $deck] title body
    prepare $folder $header $netlists
    write_file [file join $folder run.sp] \
        "$title\n.include [file join $folder header.spice]\n.include [file join $folder netlist.spice]\n$body"
    set here [pwd]
    cd $folder
    set status [catch {
        exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp << "" > run.log 2>@1
    }]
    cd $here
    set log [viocomb::equations::read_file [file join $folder run.log]]
    if {$status || [failed $log]} {
        set first {}
        regexp -nocase -line {^\s*(error.*)$} $log -> first
        error "ngspice failed[expr {$first eq "" ? "" : " ([string trim $first])"}], see [file join $folder run.log]"
    }
    return $log
}

# a bench command run from the project's root as signoff runs it
proc viocomb::prover::run_command {folder root command header netlists} {
    prepare $folder $header $netlists
    set here [pwd]
    cd $root
    set status [catch {
        exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 SIGNOFF_DIR=$folder \
            SIGNOFF_NETLIST=[file join $folder netlist.spice] SIGNOFF_HEADER=[file join $folder header.spice] \
            {*}$command << "" 2>@1
    } output]
    cd $here
    write_file [file join $folder command.log] $output
    if {$status} {
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
        error "[lindex $command end] failed: [lindex $lines end]"
    }
    return $output
}

proc viocomb::prover::compare {name predicted simulated} {
    variable comparisons
    foreach {key label unit bench figure within tolerance} $comparisons {
        if {$key eq $name} {
            return [viocomb::equations::$within $predicted $simulated]
        }
    }
    error "no comparison $name"
}

# every comparison: the benches run under folder, one folder each, and a row
# for each prediction with its figure, the simulation's and the result
proc viocomb::prover::prove {predictions benches folder root header netlists {f_ghz {}}} {
    variable comparisons
    variable centre_tolerance_ghz

    # figures of each bench, or why there are none
    set needed [dict create]
    foreach {key label unit bench figure within tolerance} $comparisons {
        dict lappend needed $bench $figure
    }
    set results [dict create]
    dict for {bench names} $needed {
        set status [catch {
            if {![dict exists $benches $bench]} {
                error "no $bench bench given"
            }
            lassign [dict get $benches $bench] kind path
            set file [expr {$kind eq "deck" ? $path : [lindex $path end]}]
            if {![file exists [file join $root $file]]} {
                error "the $bench bench is missing ($file)"
            }
            set run [file join $folder $bench]
            if {$kind eq "deck"} {
                set log [run_deck $run [file join $root $path] $header $netlists]
            } else {
                set log [run_command $run $root $path $header $netlists]
            }
            if {$bench eq "sp" && $f_ghz ne ""} {
                lappend names centre_ghz
            }
            set figures [read_figures $log $names $bench]
            if {[dict exists $figures centre_ghz] && abs([dict get $figures centre_ghz] - $f_ghz) > $centre_tolerance_ghz} {
                error [format "sp bench: S21 read at %g GHz, the tool rated at %g GHz" [dict get $figures centre_ghz] $f_ghz]
            }
            set figures
        } found]
        dict set results $bench [list $status $found]
    }

    set rows {}
    foreach {key label unit bench figure within tolerance} $comparisons {
        lassign [dict get $results $bench] status found
        set predicted [dict get $predictions $key]
        set row [dict create name $key label $label unit $unit bench $bench figure $figure tolerance $tolerance \
            predicted $predicted simulated {}]
        if {$status} {
            dict set row result failed
            dict set row reason $found
        } else {
            set simulated [dict get $found $figure]
            dict set row simulated $simulated
            if {[catch {compare $key $predicted $simulated} met]} {
                dict set row result failed
                dict set row reason $met
            } else {
                dict set row result [expr {$met ? "within" : "past"}]
                dict set row reason {}
            }
        }
        lappend rows $row
    }
    return $rows
}

package provide viocomb::prover 0.1
