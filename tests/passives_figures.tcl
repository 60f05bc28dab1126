# The figures of doc/passives.rst: L, R and Q of inductor2 by the model and
# by the partial-inductance sum over the drawn PCell, the grid of L against
# that sum, and the line model of one branch.   tclsh tests/passives_figures.tcl [grid]
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require viocomb::passives
source [file join $here lib.tcl]

proc pf {value scale} { format %.3g [expr {$value*$scale}] }

puts "geometry (w s d um, turns) | method | L 1 GHz pH | Leff 30 GHz pH | R DC ohm | R 30 GHz ohm | Q 30 GHz | drawn length um"
foreach geometry {{2 2.1 15.48 1} {8 2.1 100 1} {8 2.1 100 2}} {
    lassign $geometry w s d n
    set model [viocomb::passives::spiral w [expr {$w*1e-6}] s [expr {$s*1e-6}] d [expr {$d*1e-6}] nr_r $n]
    set segments [viocomb::passives::read_segments [pcell_segments $w $s $d $n]]
    set drawn [viocomb::passives::path_length $segments]
    set peec $model
    dict set peec l [viocomb::passives::neumann_sum $segments]
    foreach {method m} [list model $model "partial-inductance sum" $peec] {
        set low [viocomb::passives::figures $m 1e9]
        set high [viocomb::passives::figures $m 30e9]
        puts "$geometry | $method | [pf [dict get $low leff] 1e12] | [pf [dict get $high leff] 1e12] | [pf [dict get $m r_dc] 1] | [pf [dict get $m r] 1] | [pf [dict get $high q] 1] | [pf $drawn 1e6]"
    }
    set turns [lmap x $segments {if {[lindex $x 6] eq "lead"} continue; set x}]
    puts "$geometry | turns alone | model [pf [expr {[dict get $model l_turns] - [dict get $model l_gap]}] 1e12] | sum [pf [viocomb::passives::neumann_sum $turns] 1e12]"
    puts "$geometry | elements: [dict map {k v} $model {format %.4g $v}]"
}
set line [viocomb::passives::line l 100e-6 w 10e-6]
puts "tm2_line 100 x 10 um: [dict map {k v} $line {format %.4g $v}]"

# DC drop of the four-cell VCC feed (the shunt spiral of viocomb equations) at 95 mA, ngspice
set feed [run_spice passives_feed [join [list "four-cell feed at 95 mA" \
    ".include [file join $root models inductor2.lib]" \
    "x1 vcc 0 0 inductor2 w=8e-6 s=2.1e-6 d=70.2e-6 nr_r=1 f0=29.75e9" "i1 0 vcc dc 95m" \
    ".control" "set num_threads=1" "op" "let drop = v(vcc)" "print drop" ".endc" ".end"] \n]]
puts "four-cell feed w 8 um d 70.2 um at 95 mA: drop [dict get $feed figures drop] V, R(dc) [format %.4g [dict get [viocomb::passives::spiral w 8e-6 s 2.1e-6 d 70.2e-6 nr_r 1] r_dc]] ohm, errors [dict get $feed errors]"

# the grid: one and two turns, w 5 to 12 um, d from the PCell's least to 200 um
if {[lindex $argv 0] eq "grid"} {
    set worst [dict create 1 {} 2 {}]
    foreach n {1 2} {
        foreach w {5 8 10 12} {
            set least [expr {ceil([viocomb::passives::dmin [expr {$w*1e-6}] 2.1e-6 $n]*1e8 - 1e-6)/100.0}]
            foreach d [list $least 80 120 160 200] {
                if {$d < $least} continue
                set sum [viocomb::passives::neumann_sum [viocomb::passives::read_segments [pcell_segments $w 2.1 $d $n]]]
                set l [dict get [viocomb::passives::spiral w [expr {$w*1e-6}] s 2.1e-6 d [expr {$d*1e-6}] nr_r $n] l]
                set ratio [expr {$l/$sum}]
                puts [format "grid w %g d %g turns %d | model %.2f pH | sum %.2f pH | ratio %.4f" $w $d $n [expr {$l*1e12}] [expr {$sum*1e12}] $ratio]
                if {[dict get $worst $n] eq "" || abs($ratio - 1) > abs([dict get $worst $n] - 1)} {
                    dict set worst $n $ratio
                }
            }
        }
    }
    dict for {n ratio} $worst {
        puts [format "grid worst ratio, %d turn(s): %.4f" $n $ratio]
    }
}
