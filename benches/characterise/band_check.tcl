# The band data's interpolation against a load-pull at frequencies that the data does not hold.
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require viocomb::band
package require math::complexnumbers

namespace eval band_check {
    variable po_tolerance_db 0.3
    variable gain_tolerance_db 0.5
    variable zopt_tolerance 0.1
}

# one corner at one frequency: interpolated figures against the load-pull's
proc band_check::compare {interpolated simulated} {
    variable po_tolerance_db
    variable gain_tolerance_db
    variable zopt_tolerance
    namespace import -force ::math::complexnumbers::*
    set po [expr {[dict get $interpolated po_dbm] - [dict get $simulated po_dbm]}]
    set gain [expr {[dict get $interpolated gp_ss_db] - [dict get $simulated gp_ss_db]}]
    set zsim [dict get $simulated zopt_ohm]
    if {[mod $zsim] == 0} {
        error "simulated Zopt is zero"
    }
    set zopt [expr {[mod [- [dict get $interpolated zopt_ohm] $zsim]]/[mod $zsim]}]
    dict create po_db $po gain_db $gain zopt $zopt \
        met [expr {abs($po) <= $po_tolerance_db && abs($gain) <= $gain_tolerance_db && $zopt <= $zopt_tolerance}]
}

proc band_check::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: band_check.tcl BAND_DATA CHECK_DATA"
    }
    lassign $argv band_file check_file
    set band [viocomb::band::read $band_file]
    set check [viocomb::band::read $check_file]
    set failed 0
    set count 0
    foreach corner [viocomb::band::corners $check] {
        foreach f_ghz [viocomb::band::frequencies $check $corner] {
            if {$f_ghz in [viocomb::band::frequencies $band $corner]} {
                error "$f_ghz GHz at $corner is held by the band data itself"
            }
            set simulated [viocomb::band::entry $check $corner $f_ghz]
            set interpolated [viocomb::band::cell $band $corner $f_ghz]
            set result [compare $interpolated $simulated]
            puts [format "%s %g GHz (between %s GHz): Po %.2f against %.2f dBm (%+.3f dB), Gss %.2f against %.2f dB (%+.3f dB), Zopt %s against %s ohm (%.1f %%): %s" \
                $corner $f_ghz [join [dict get $interpolated between] " and "] \
                [dict get $interpolated po_dbm] [dict get $simulated po_dbm] [dict get $result po_db] \
                [dict get $interpolated gp_ss_db] [dict get $simulated gp_ss_db] [dict get $result gain_db] \
                [lmap part [dict get $interpolated zopt_ohm] { format %.2f $part }] [dict get $simulated zopt_ohm] \
                [expr {100*[dict get $result zopt]}] [expr {[dict get $result met] ? "met" : "missed"}]]
            incr count
            if {![dict get $result met]} {
                incr failed
            }
        }
    }
    if {$count == 0} {
        error "$check_file holds no corner to compare"
    }
    puts [format "band check: %d of %d within Po %g dB, gain %g dB and Zopt %g %%" [expr {$count - $failed}] $count \
        $band_check::po_tolerance_db $band_check::gain_tolerance_db [expr {100*$band_check::zopt_tolerance}]]
    return $failed
}

if {[info exists argv0] && [file tail $argv0] eq "band_check.tcl"} {
    if {[catch {band_check::main $argv} failed]} {
        puts stderr "band check: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
