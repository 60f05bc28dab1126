package require Tcl 8.6

namespace eval viocomb::band {
    namespace export read corners frequencies cell
    variable figures {
        po_dbm pin_dbm gp_db gp_ss_db pae_pct pae_peak_pct eff_pct icc_ma vmax_v imax_ma
        zopt_ohm zin_ohm cout_ff ic_quiescent_ma
    }
    variable complex_figures {zopt_ohm zin_ohm}
}

proc viocomb::band::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value] \
            || [string match -nocase *inf* $value]} {
        error "$name: not a number: '$value'"
    }
    expr {double($value)}
}

# the band data file sets one dict named as the file
proc viocomb::band::read {file} {
    variable figures
    variable complex_figures
    if {![file readable $file]} {
        error "band data $file: cannot be read"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    set name [file rootname [file tail $file]]
    set reader [interp create -safe]
    set status [catch {
        $reader eval $text
        $reader eval [list set $name]
    } data]
    interp delete $reader
    if {$status} {
        error "band data $file: $data"
    }
    if {[catch {dict size $data}] || ![dict exists $data frequencies]} {
        error "band data $file: no frequencies"
    }
    set frequencies [dict get $data frequencies]
    if {[catch {dict size $frequencies} count] || $count < 1} {
        error "band data $file: no frequency"
    }
    dict for {f_ghz entry} $frequencies {
        number "band data $file: frequency" $f_ghz
        if {[catch {dict get $entry corners} corners] || [catch {dict size $corners}]} {
            error "band data $file: $f_ghz GHz has no corners"
        }
        dict for {corner cell} $corners {
            foreach figure $figures {
                if {[catch {dict get $cell $figure} value]} {
                    error "band data $file: $corner at $f_ghz GHz has no $figure"
                }
                set parts [expr {$figure in $complex_figures ? 2 : 1}]
                if {[llength $value] != $parts} {
                    error "band data $file: $figure of $corner at $f_ghz GHz is '$value'"
                }
                foreach part $value {
                    number "band data $file: $figure of $corner at $f_ghz GHz" $part
                }
            }
        }
    }
    return $data
}

# corners held at every frequency
proc viocomb::band::corners {band} {
    set common {}
    set first 1
    dict for {f_ghz entry} [dict get $band frequencies] {
        set here [dict keys [dict get $entry corners]]
        if {$first} {
            set common $here
            set first 0
        } else {
            set common [lmap corner $common { expr {$corner in $here ? $corner : [continue]} }]
        }
    }
    return $common
}

proc viocomb::band::frequencies {band corner} {
    set list {}
    dict for {f_ghz entry} [dict get $band frequencies] {
        if {[dict exists $entry corners $corner]} {
            lappend list [number frequency $f_ghz]
        }
    }
    lsort -real $list
}

# the cell's figures at f_ghz, linear in frequency between the two characterised neighbours
proc viocomb::band::cell {band corner f_ghz} {
    variable figures
    set f_ghz [number "requirement field band_ghz" $f_ghz]
    set list [frequencies $band $corner]
    if {[llength $list] < 2} {
        error "band data: corner $corner is held at [llength $list] frequencies, two or more are needed"
    }
    set low [lindex $list 0]
    set high [lindex $list end]
    if {$f_ghz < $low || $f_ghz > $high} {
        error "requirement field band_ghz: $f_ghz GHz lies outside the band data's $low to $high GHz"
    }
    set index 0
    while {$index < [llength $list] - 2 && [lindex $list [expr {$index + 1}]] < $f_ghz} {
        incr index
    }
    set f1 [lindex $list $index]
    set f2 [lindex $list [expr {$index + 1}]]
    set weight [expr {($f_ghz - $f1)/($f2 - $f1)}]
    set one [entry $band $corner $f1]
    set two [entry $band $corner $f2]
    set result [dict create]
    foreach figure $figures {
        set values {}
        foreach a [dict get $one $figure] b [dict get $two $figure] {
            lappend values [expr {$a + $weight*($b - $a)}]
        }
        dict set result $figure $values
    }
    dict set result frequency_ghz $f_ghz
    dict set result between [list $f1 $f2]
    return $result
}

# the entry of a frequency given as a number, whatever its spelling in the file
proc viocomb::band::entry {band corner f_ghz} {
    dict for {key entry} [dict get $band frequencies] {
        if {[number frequency $key] == $f_ghz} {
            return [dict get $entry corners $corner]
        }
    }
    error "band data: no entry at $f_ghz GHz"
}

package provide viocomb::band 0.1
