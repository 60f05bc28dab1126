# The figures of doc/passives.rst: L, R and Q at 30 GHz of inductor2 by the
# closed form and by the partial-inductance sum over the drawn PCell, and the
# line model of one branch.   tclsh tests/passives_figures.tcl
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require viocomb::passives
source [file join $here lib.tcl]

proc pf {value scale} { format %.3g [expr {$value*$scale}] }

puts "geometry (w s d um, turns) | method | L 1 GHz pH | Leff 30 GHz pH | R 30 GHz ohm | Q 30 GHz | drawn length um"
foreach geometry {{2 2.1 15.48 1} {8 2.1 100 1} {8 2.1 100 2}} {
    lassign $geometry w s d n
    set model [viocomb::passives::spiral w [expr {$w*1e-6}] s [expr {$s*1e-6}] d [expr {$d*1e-6}] nr_r $n]
    set segments [viocomb::passives::read_segments [pcell_segments $w $s $d $n]]
    set drawn [viocomb::passives::path_length $segments]
    set peec $model
    dict set peec l [viocomb::passives::neumann_sum $segments]
    # R over the drawn length: the same sheet resistance and skin factor
    dict set peec r [expr {[dict get $model r]*$drawn/[dict get $model length]}]
    foreach {method m length} [list "closed form" $model [dict get $model length] "partial-inductance sum" $peec $drawn] {
        set low [viocomb::passives::figures $m 1e9]
        set high [viocomb::passives::figures $m 30e9]
        puts "$geometry | $method | [pf [dict get $low leff] 1e12] | [pf [dict get $high leff] 1e12] | [pf [dict get $m r] 1] | [pf [dict get $high q] 1] | [pf $length 1e6]"
    }
    puts "$geometry | ring only (current sheet / sum without leads) | [pf [dict get $model l_ring] 1e12] | | | | "
    set ring [lmap x $segments {if {[lindex $x 6] eq "lead"} continue; set x}]
    puts "$geometry | ring only sum | [pf [viocomb::passives::neumann_sum $ring] 1e12]"
    puts "$geometry | elements: [dict map {k v} $model {format %.4g $v}]"
}
set line [viocomb::passives::line l 100e-6 w 10e-6]
puts "tm2_line 100 x 10 um: [dict map {k v} $line {format %.4g $v}]"
