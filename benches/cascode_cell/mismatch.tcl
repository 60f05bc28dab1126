# Mismatch spread of the extracted cell at typical_low, with the kit's mismatch sections and
# fixed seeds, for the figures that the sign-off row does not print (S21, S11, mu, Psat, PAE).

namespace eval mismatch {
    variable figures {
        dc {ic_ma}
        sp {s21_db s11_db mu_min}
        power {psat_dbm pae_peak_pct}
    }
}

proc mismatch::read_file {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# mean, sample sigma (n - 1), least and greatest
proc mismatch::statistics {values} {
    if {[llength $values] < 2} {
        error "[llength $values] values; a spread needs two at least"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    set least [lindex $values 0]
    set greatest $least
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
        if {$value < $least} { set least $value }
        if {$value > $greatest} { set greatest $value }
    }
    set sigma [expr {sqrt($squares / ([llength $values] - 1))}]
    dict create mean $mean sigma $sigma least $least greatest $greatest
}

# every named figure once, as the bench prints it
proc mismatch::parse {log names} {
    set result [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (\\S+)\$" $log]
        if {[llength $found] != 2} {
            error "$name: printed [expr {[llength $found] / 2}] times, once expected"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$name: not a number: '$value'"
        }
        dict set result $name $value
    }
    return $result
}

proc mismatch::header {models seed} {
    set lines {}
    foreach {file section} {cornerMOSlv.lib mos_tt_mismatch cornerRES.lib res_typ_mismatch cornerCAP.lib cap_typ_mismatch cornerHBT.lib hbt_typ_mismatch} {
        lappend lines ".lib [file join $models $file] $section"
    }
    lappend lines ".option seed=$seed" ".temp 27" ".param vdd=2.2"
    join $lines \n
}

# the cell's netlist and the bias chain's, which the decks instantiate
proc mismatch::deck {bench_deck models netlists seed} {
    set lines [split [read_file $bench_deck] \n]
    set includes [lmap netlist $netlists { string cat ".include " [file normalize $netlist] }]
    return "[lindex $lines 0], mismatch seed $seed\n[header $models $seed]\n[join $includes \n]\n[join [lrange $lines 1 end] \n]\n"
}

proc mismatch::run {root base netlists first count power_count jobs} {
    variable figures
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            error "no extracted netlist at $netlist; run the cells sign-off first"
        }
    }
    file delete -force $base
    set folders {}
    dict for {bench names} $figures {
        set samples [expr {$bench eq "power" ? $power_count : $count}]
        for {set seed $first} {$seed < $first + $samples} {incr seed} {
            set folder [file join $base ${bench}_$seed]
            file mkdir $folder
            set channel [open [file join $folder run.sp] w]
            puts $channel [deck [file join $root benches cascode_cell $bench.sp] $models $netlists $seed]
            close $channel
            file copy $spiceinit $folder
            lappend folders $folder
        }
    }

    # one thread a run, at most jobs runs at once; a failed run shows in its log
    set list [file join $base runs.txt]
    set channel [open $list w]
    puts $channel [join $folders \n]
    close $channel
    catch {exec env PDK=ihp-sg13g2 xargs -a $list -P $jobs -I@ sh -c {cd @ && ngspice -b run.sp > run.log 2>&1} < /dev/null}

    set values [dict create]
    foreach folder $folders {
        regexp {(\w+)_(\d+)$} [file tail $folder] -> bench seed
        set log [read_file [file join $folder run.log]]
        if {[catch {parse $log [dict get $figures $bench]} found]} {
            error "[file join $folder run.log]: $found"
        }
        dict for {name value} $found {
            dict lappend values $name $value
        }
    }
    return $values
}

proc mismatch::main {argv} {
    lassign $argv netlists first count power_count jobs
    set root [pwd]
    set values [run $root [file join $root build mismatch] $netlists $first $count $power_count $jobs]
    puts [format "%-14s %8s %10s %10s %10s %10s" figure samples mean sigma least greatest]
    dict for {name list} $values {
        set s [statistics $list]
        puts [format "%-14s %8d %10.4g %10.4g %10.4g %10.4g" $name [llength $list] \
            [dict get $s mean] [dict get $s sigma] [dict get $s least] [dict get $s greatest]]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "mismatch.tcl"} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
}
