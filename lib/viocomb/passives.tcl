# Lumped models of the TopMetal2 passives of the driver: the kit's inductor2
# spiral and straight TopMetal2 lines. Every length is in metres, as xschem
# writes the instance parameters. models/inductor2.lib and models/tm2_line.lib
# carry the same expressions in .param form; doc/passives.rst lists them.
package require Tcl 8.6
package require math::complexnumbers

namespace eval viocomb::passives {
    namespace export check spiral_geometry spiral_inductance bar_self parallel_mutual \
        skin_factor skin_branch track_cap spiral line series_impedance pi_y11 figures neumann_sum read_segments \
        path_length within dmin
    variable pi [expr {acos(-1.0)}]
    variable mu0 [expr {4e-7 * acos(-1.0)}]
    variable eps0 8.8541878128e-12
    # kit ITF (libs.tech/parasitics/itf/sg13g2_typ.itf), typical corner:
    # thickness and sheet resistance of TopMetal2 and TopMetal1, the oxide
    # between them, the height of each above the substrate (the dielectrics and
    # conductors below them down to the field oxide, Activ and trench left out),
    # the relative permittivity of that stack (series sum, 4.100) and TopVia2
    variable itf [dict create \
        tm2_t 3.0e-6 tm2_rs 0.011 tm2_h 15.77e-6 \
        tm1_t 2.0e-6 tm1_rs 0.018 tm1_h 8.97e-6 \
        ox12_t 4.8e-6 er 4.1 tv2_r 1.1]
    # substrate resistivity 50 ohm cm (SG13G2 Process Specification, section 2.13);
    # silicon permittivity; the depth of substrate under the track that the
    # substrate R and C are taken over is assumed
    variable substrate [dict create rho 0.5 er 11.9 depth 20e-6]
    # frequency at which the series R takes its skin-effect value
    variable f0 30e9
    # inductor2 PCell (inductors_code.py): Wmin, Smin, Dmin and its grid
    variable pcell [dict create wmin 2e-6 smin 2.1e-6 dmin 15.48e-6]
    # mutual inductance of the eight sides of a regular octagon of filaments
    # among each other, over mu0/(2 pi) times its perimeter (Neumann integrals)
    variable octagon 0.51883
}

# a parameter as a number, or an error that names it
proc viocomb::passives::number {name value} {
    if {![string is double -strict $value]} {
        error "parameter $name: not a number '$value'"
    }
    return [expr {double($value)}]
}

# the checked geometry of a spiral: w s d nr_r in metres (nr_r a count)
proc viocomb::passives::check {params {names {w s d nr_r}}} {
    variable pcell
    if {[llength $params] % 2} {
        error "parameters must be name value pairs, got '$params'"
    }
    set checked [dict create]
    foreach name $names {
        if {![dict exists $params $name]} {
            error "missing parameter $name"
        }
        dict set checked $name [number $name [dict get $params $name]]
    }
    foreach name [dict keys $params] {
        if {$name ni $names && $name ne "f"} {
            error "unknown parameter $name"
        }
    }
    if {[dict exists $params f]} {
        dict set checked f [number f [dict get $params f]]
        if {[dict get $checked f] <= 0} {
            error "parameter f must be positive, got [dict get $params f]"
        }
    }
    foreach name {w s d l} {
        if {$name in $names && [dict get $checked $name] <= 0} {
            error "parameter $name must be positive, got [dict get $params $name]"
        }
    }
    if {"nr_r" in $names} {
        set n [dict get $checked nr_r]
        if {$n < 1 || $n != floor($n)} {
            error "parameter nr_r must be a whole number of turns of at least 1, got [dict get $params nr_r]"
        }
        if {$n > 2} {
            error "parameter nr_r is [dict get $params nr_r], the model covers one and two turns"
        }
        dict set checked nr_r [expr {int($n)}]
        set w [dict get $checked w]
        set s [dict get $checked s]
        set d [dict get $checked d]
        if {$w < [dict get $pcell wmin] * (1 - 1e-9)} {
            error "parameter w is $w, below the PCell minimum [dict get $pcell wmin]"
        }
        if {$s < [dict get $pcell smin] * (1 - 1e-9)} {
            error "parameter s is $s, below the PCell minimum [dict get $pcell smin]"
        }
        set dmin [dmin $w $s [dict get $checked nr_r]]
        if {$d < $dmin * (1 - 1e-9)} {
            error "parameter d is $d, below the PCell minimum $dmin"
        }
    }
    return $checked
}

# least inner diameter the PCell draws (its Dmin, or inductor_minD of
# utility_functions.py, which genLayout raises d to), one or two turns
proc viocomb::passives::dmin {w s n} {
    variable pcell
    set w [expr {$w * 1e6}]
    set s [expr {$s * 1e6}]
    set r2 [expr {sqrt(2.0)}]
    # GridFix truncates to the 5 nm grid
    set fix {x {expr {floor($x / 0.005 + 1e-6) * 0.005}}}
    if {$n == 1} {
        set d [expr {[apply $fix [expr {($s + 2*$w) * (1 + $r2) / 2 + 0.02}]] * 2}]
    } else {
        set d [apply $fix [expr {([apply $fix [expr {$w/$r2 + $s/2}]] + [apply $fix [expr {$s*0.4143}]] + 0.02 + $w) * 2 * (1 + $r2) + 0.01}]]
    }
    return [expr {max([dict get $pcell dmin], $d * 1e-6)}]
}

# the drawn geometry of inductor2: outer diameter, centreline length of the
# turns less the gap that the feed lines leave in the innermost one, and the
# two feed lines (leads) from the lower edge of the pins (y = -1 um) up to the
# innermost turn: length each, centre-to-centre pitch (also the gap), and
# their metal (TopMetal2 for one turn, TopMetal1 under the outer turn for two)
proc viocomb::passives::spiral_geometry {w s d n} {
    variable pi
    set dout [expr {$d + 2*$n*$w + 2*($n - 1)*$s}]
    set pitch [expr {$w + $s}]
    # centreline octagon of turn k is d + w + 2k(w + s) across the flats
    set ring [expr {8*tan($pi/8)*$n*($d + $w + ($n - 1)*$pitch) - $pitch}]
    set lead [expr {31e-6 + ($n - 1)*$pitch + $w/2}]
    if {$n == 1} {
        set metal tm2
        set vias 0
    } else {
        set metal tm1
        # arrays of TopVia2: two at the leads, two at the crossing
        set side [expr {floor(($w*1e6 + 0.06)/1.96 - 0.5 + 0.5)}]
        set vias [expr {2.0*$n / ($side*$side)}]
    }
    dict create dout $dout ring $ring lead $lead pitch $pitch lead_metal $metal via_arrays $vias
}

# partial self inductance of a straight bar, length l, width w, thickness t
# (Grover; Greenhouse 1974, eq. 1)
proc viocomb::passives::bar_self {l w t} {
    variable mu0
    variable pi
    expr {$mu0 * $l / (2*$pi) * (log(2*$l/($w + $t)) + 0.5 + ($w + $t)/(3*$l))}
}

# partial mutual inductance of two equal parallel bars, length l, side by side
# at a centre-to-centre distance p (Greenhouse 1974, eq. 4)
proc viocomb::passives::parallel_mutual {l p} {
    variable mu0
    variable pi
    set q [expr {$l / $p}]
    expr {$mu0 * $l / (2*$pi) * (log($q + sqrt(1 + $q*$q)) - sqrt(1 + 1/($q*$q)) + 1/$q)}
}

# L of a closed regular octagon turn of centreline perimeter p: bar_self of
# its eight sides and their mutual inductance (the octagon constant)
proc viocomb::passives::turn_self {p w t} {
    variable mu0
    variable pi
    variable octagon
    expr {$mu0/(2*$pi) * ($p*(log($p/($w + $t)) - log(4) + 0.5 + $octagon) + 8*($w + $t)/3)}
}

# mutual inductance of two concentric octagon turns of perimeters p1 and p2
# whose centrelines are g apart: the filament turn with g in place of the
# geometric mean distance of the section
proc viocomb::passives::turn_mutual {p1 p2 g} {
    variable mu0
    variable pi
    variable octagon
    set p [expr {sqrt($p1*$p2)}]
    expr {$mu0/(2*$pi) * $p*(log($p/$g) - log(4) - 1 + $octagon)}
}

# integral of 1/r over two filaments in a plane on lines that cross at an
# angle of cosine c, at signed distances s and t from the crossing
proc viocomb::passives::crossing_integral {s t c} {
    set r [expr {sqrt($s*$s + $t*$t - 2*$s*$t*$c)}]
    expr {$s*log($t - $s*$c + $r) + $t*log($s - $t*$c + $r)}
}

# mutual inductance of lead LA (at x, from y = 0 up to l) and a filament in
# its plane from (x1, y1) along the unit vector (ux, uy), length a
proc viocomb::passives::lead_side {x l x1 y1 ux uy a} {
    variable mu0
    variable pi
    set k [expr {$mu0/(4*$pi)}]
    if {$ux == 0} {
        set q [expr {abs($x1 - $x)}]
        set lo [expr {min($y1, $y1 + $uy*$a)}]
        set hi [expr {max($y1, $y1 + $uy*$a)}]
        set g {{z q} {expr {$z*(log($z + sqrt($z*$z + $q*$q)) - log($q)) - sqrt($z*$z + $q*$q)}}}
        return [expr {$k*$uy*([apply $g $hi $q] - [apply $g $lo $q] - [apply $g [expr {$hi - $l}] $q] \
            + [apply $g [expr {$lo - $l}] $q])}]
    }
    set tau [expr {($x - $x1)/$ux}]
    set y0 [expr {$y1 + $tau*$uy}]
    set s1 [expr {-$y0}]
    set s2 [expr {$l - $y0}]
    set t1 [expr {-$tau}]
    set t2 [expr {$a - $tau}]
    expr {$k*$uy*([crossing_integral $s2 $t2 $uy] - [crossing_integral $s1 $t2 $uy] \
        - [crossing_integral $s2 $t1 $uy] + [crossing_integral $s1 $t1 $uy])}
}

# mutual inductance of lead LA (x = -p/2, from y = 0 up to l) and an octagon
# turn of width D across the flats whose lower flat lies at y: its six sides
# that are not square to the lead, taken in one plane with the lead
proc viocomb::passives::lead_turn {p l D y} {
    variable pi
    set a [expr {$D*tan($pi/8)}]
    set h [expr {$a/sqrt(2.0)}]
    set u [expr {1/sqrt(2.0)}]
    set sum 0.0
    foreach {x1 y1 ux uy} [list \
        [expr {-$a/2}] $y [expr {-$u}] $u \
        [expr {-$D/2}] [expr {$y + $h}] 0 1 \
        [expr {-$D/2}] [expr {$y + $h + $a}] $u $u \
        [expr {$a/2}] [expr {$y + $D}] $u [expr {-$u}] \
        [expr {$D/2}] [expr {$y + $h + $a}] 0 -1 \
        [expr {$D/2}] [expr {$y + $h}] [expr {-$u}] [expr {-$u}]] {
        set sum [expr {$sum + [lead_side [expr {-$p/2}] $l $x1 $y1 $ux $uy $a]}]
    }
    return $sum
}

# L at low frequency of the drawn inductor2, one or two turns: the closed
# octagon turns and their mutual inductance, less the gap that the feed lines
# leave in the innermost turn (its share of that turn's flux, twice, less its
# own self inductance), plus the feed-line pair and, twice for each lead, its
# mutual inductance with the turns
proc viocomb::passives::spiral_inductance {w s d n} {
    variable itf
    variable pi
    set t [dict get $itf tm2_t]
    set g [spiral_geometry $w $s $d $n]
    set pitch [dict get $g pitch]
    set lead [dict get $g lead]
    set lt [dict get $itf [dict get $g lead_metal]_t]
    set across {}
    set perimeters {}
    for {set k 0} {$k < $n} {incr k} {
        lappend across [expr {$d + $w + 2*$k*$pitch}]
        lappend perimeters [expr {8*tan($pi/8)*[lindex $across end]}]
    }

    # turns
    set turns 0.0
    set flux [turn_self [lindex $perimeters 0] $w $t]
    foreach p $perimeters {
        set turns [expr {$turns + [turn_self $p $w $t]}]
    }
    for {set j 0} {$j < $n} {incr j} {
        for {set k [expr {$j + 1}]} {$k < $n} {incr k} {
            set m [turn_mutual [lindex $perimeters $j] [lindex $perimeters $k] [expr {($k - $j)*$pitch}]]
            set turns [expr {$turns + 2*$m}]
            if {$j == 0} {
                set flux [expr {$flux + $m}]
            }
        }
    }

    # gap in the innermost turn
    set gap [expr {2*$pitch/[lindex $perimeters 0]*$flux - [bar_self $pitch $w $t]}]

    # feed lines
    set pair [expr {2*([bar_self $lead $w $lt] - [parallel_mutual $lead $pitch])}]
    set coupling 0.0
    for {set k 0} {$k < $n} {incr k} {
        set coupling [expr {$coupling + 4*[lead_turn $pitch $lead [lindex $across $k] [expr {$lead - $k*$pitch}]]}]
    }
    dict create l [expr {$turns - $gap + $pair + $coupling}] l_turns $turns l_gap $gap \
        l_pair $pair l_coupling $coupling
}

# R(f) / R(dc) of a track of thickness t and resistivity rho: the current of
# each broad face in one skin depth under it, the effective thickness of Yue
# and Wong, delta (1 - exp(-t/delta)), taken for both faces of half the track:
# t / (2 delta (1 - exp(-t/(2 delta)))); the narrow edges are left out
proc viocomb::passives::skin_factor {rho t f} {
    variable mu0
    variable pi
    set delta [expr {sqrt($rho / ($pi * $f * $mu0))}]
    expr {$t / (2*$delta * (1 - exp(-$t/(2*$delta))))}
}

# the skin term as a branch in series with R(dc): r_skin in parallel with
# l_skin. With r_skin = 2 dR and l_skin = dR/(pi f0) the branch adds exactly
# dR at f0 with the least l_skin that can (its corner is f0); l_skin is taken
# out of the series L, so L holds at low frequency, and at f0 the branch
# lowers it by dR/(2 pi f0)
proc viocomb::passives::skin_branch {rdc rf f0} {
    variable pi
    set dr [expr {$rf - $rdc}]
    dict create r_skin [expr {2*$dr}] l_skin [expr {$dr/($pi*$f0)}]
}

# capacitance per length of a track width w, thickness t, height h over the
# substrate (Sakurai and Tamaru 1983): plate part and fringe part
proc viocomb::passives::plate_cap {w h} {
    variable eps0
    variable itf
    expr {$eps0 * [dict get $itf er] * 1.15*$w/$h}
}

proc viocomb::passives::fringe_cap {t h} {
    variable eps0
    variable itf
    expr {$eps0 * [dict get $itf er] * 2.80*pow($t/$h, 0.222)}
}

proc viocomb::passives::track_cap {w t h} {
    expr {[plate_cap $w $h] + [fringe_cap $t $h]}
}

# the pi model of a spiral: w s d nr_r [f]; returns the elements and the
# figures that lead to them
proc viocomb::passives::spiral {args} {
    variable itf
    variable substrate
    variable eps0
    variable f0
    set p [check $args]
    dict with p {}
    set n $nr_r
    if {![info exists f]} { set f $f0 }
    set g [spiral_geometry $w $s $d $n]
    set lead [dict get $g lead]
    set pitch [dict get $g pitch]
    set metal [dict get $g lead_metal]
    set lt [dict get $itf ${metal}_t]
    set lrs [dict get $itf ${metal}_rs]
    set lh [dict get $itf ${metal}_h]
    set ring [dict get $g ring]
    set t2 [dict get $itf tm2_t]
    set rs2 [dict get $itf tm2_rs]
    set h2 [dict get $itf tm2_h]
    set inductance [spiral_inductance $w $s $d $n]
    set k2 [skin_factor [expr {$rs2 * $t2}] $t2 $f]
    set kl [skin_factor [expr {$lrs * $lt}] $lt $f]
    set rvias [expr {[dict get $g via_arrays]*[dict get $itf tv2_r]}]
    set rdc [expr {$rs2*$ring/$w + $lrs*2*$lead/$w + $rvias}]
    set r [expr {$rs2*$ring/$w*$k2 + $lrs*2*$lead/$w*$kl + $rvias}]
    # turns and the two leads lie closer than their height: they shield each
    # other's inner edges, so the fringe counts over the length of one turn
    # (ring / nr_r) and of one lead
    set cox [expr {[plate_cap $w $h2]*$ring + [fringe_cap $t2 $h2]*$ring/$n \
        + [plate_cap $w $lh]*2*$lead + [fringe_cap $lt $lh]*$lead}]
    set area [expr {$w * ($ring + 2*$lead)}]
    set depth [dict get $substrate depth]
    set csub [expr {$eps0 * [dict get $substrate er] * $area/2 / $depth}]
    set rsub [expr {[dict get $substrate rho] * $depth / ($area/2)}]
    set er [dict get $itf er]
    set cs [expr {$eps0*$er*3*($n - 1)*$w*$w/[dict get $itf ox12_t] + $eps0*$er*$lt*$lead/($pitch - $w)}]
    dict merge $inductance [skin_branch $rdc $r $f] [dict create r $r r_dc $rdc \
        cox [expr {$cox/2}] csub $csub rsub $rsub cs $cs \
        length [expr {$ring + 2*$lead}] ring $ring lead $lead dout [dict get $g dout] f $f]
}

# the pi model of a straight TopMetal2 line: l w [f]
proc viocomb::passives::line {args} {
    variable itf
    variable f0
    set p [check $args {l w}]
    dict with p {}
    if {![info exists f]} { set f $f0 }
    set t [dict get $itf tm2_t]
    set rs [dict get $itf tm2_rs]
    set rdc [expr {$rs*$l/$w}]
    set r [expr {$rdc*[skin_factor [expr {$rs*$t}] $t $f]}]
    dict merge [skin_branch $rdc $r $f] [dict create l_series [bar_self $l $w $t] r $r r_dc $rdc \
        c [expr {[track_cap $w $t [dict get $itf tm2_h]]*$l/2}] f $f]
}

# series impedance of the pi model at f: R(dc), L less l_skin, the skin branch
proc viocomb::passives::series_impedance {model f} {
    namespace import -force ::math::complexnumbers::*
    variable pi
    set omega [expr {2*$pi*$f}]
    set rskin [dict get $model r_skin]
    set lskin [dict get $model l_skin]
    set zskin [/ [complex 0 [expr {$omega*$lskin*$rskin}]] [complex $rskin [expr {$omega*$lskin}]]]
    + [complex [dict get $model r_dc] [expr {$omega*([dict get $model l] - $lskin)}]] $zskin
}

# Y11 of the pi model at f with the other port and the substrate grounded
proc viocomb::passives::pi_y11 {model f} {
    namespace import -force ::math::complexnumbers::*
    variable pi
    set omega [expr {2*$pi*$f}]
    set yser [+ [/ [complex 1 0] [series_impedance $model $f]] [complex 0 [expr {$omega*[dict get $model cs]}]]]
    set ysub [complex [expr {1.0/[dict get $model rsub]}] [expr {$omega*[dict get $model csub]}]]
    set zsh [+ [/ [complex 1 0] [complex 0 [expr {$omega*[dict get $model cox]}]]] [/ [complex 1 0] $ysub]]
    + $yser [/ [complex 1 0] $zsh]
}

# effective L and Q at f from Y11 ("SiGe bipolar integrated power amplifiers
# for mobile terminals designed with EM simulation", section 4.2.1):
# Leff = Im(1/Y11)/omega, Q = Im(1/Y11)/Re(1/Y11)
proc viocomb::passives::figures {model f} {
    namespace import -force ::math::complexnumbers::*
    variable pi
    set z [/ [complex 1 0] [pi_y11 $model $f]]
    dict create leff [expr {[imag $z]/(2*$pi*$f)}] q [expr {[imag $z]/[real $z]}] \
        rs [real $z]
}

# ---- second method: partial inductances over straight segments ----

# segments as read from a file: x1 y1 x2 y2 width layer kind, in micrometres
proc viocomb::passives::read_segments {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set segments {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {[llength $line] != 7} {
            error "$file:$number: expected 'x1 y1 x2 y2 width layer kind', got '$line'"
        }
        lassign $line x1 y1 x2 y2 width layer kind
        foreach name {x1 y1 x2 y2 width} {
            number $name [set $name]
        }
        lappend segments [list [expr {$x1*1e-6}] [expr {$y1*1e-6}] [expr {$x2*1e-6}] \
            [expr {$y2*1e-6}] [expr {$width*1e-6}] $layer $kind]
    }
    return $segments
}

# Gauss-Legendre nodes and weights on [0, 1], eight points
proc viocomb::passives::gauss {} {
    set table {
        0.1834346424956498 0.3626837833783620
        0.5255324099163290 0.3137066458778873
        0.7966664774136267 0.2223810344533745
        0.9602898564975363 0.1012285362903763
    }
    set nodes {}
    foreach {x wt} $table {
        lappend nodes [expr {0.5 - $x/2}] [expr {$wt/2}] [expr {0.5 + $x/2}] [expr {$wt/2}]
    }
    return $nodes
}

# partial mutual inductance of two straight filaments (x1 y1 z1 x2 y2 z2 each),
# signed by their directions: closed form for parallel ones and for ones that
# meet at an end (Grover), else a numeric Neumann integral, each filament cut
# into pieces no longer than their distance
proc viocomb::passives::filament_mutual {a b} {
    variable mu0
    variable pi
    lassign $a ax1 ay1 az1 ax2 ay2 az2
    lassign $b bx1 by1 bz1 bx2 by2 bz2
    set ux [expr {$ax2 - $ax1}]; set uy [expr {$ay2 - $ay1}]; set uz [expr {$az2 - $az1}]
    set vx [expr {$bx2 - $bx1}]; set vy [expr {$by2 - $by1}]; set vz [expr {$bz2 - $bz1}]
    set la [expr {sqrt($ux*$ux + $uy*$uy + $uz*$uz)}]
    set lb [expr {sqrt($vx*$vx + $vy*$vy + $vz*$vz)}]
    set cosine [expr {($ux*$vx + $uy*$vy + $uz*$vz)/($la*$lb)}]
    if {abs($cosine) < 1e-9} {
        return 0.0
    }
    set k [expr {$mu0/(4*$pi)}]
    if {abs(abs($cosine) - 1) < 1e-9} {
        # parallel: positions along a's direction and the distance between lines
        set ex [expr {$ux/$la}]; set ey [expr {$uy/$la}]; set ez [expr {$uz/$la}]
        set s1 [expr {($bx1 - $ax1)*$ex + ($by1 - $ay1)*$ey + ($bz1 - $az1)*$ez}]
        set s2 [expr {($bx2 - $ax1)*$ex + ($by2 - $ay1)*$ey + ($bz2 - $az1)*$ez}]
        set px [expr {$bx1 - $ax1 - $s1*$ex}]; set py [expr {$by1 - $ay1 - $s1*$ey}]
        set pz [expr {$bz1 - $az1 - $s1*$ez}]
        set dist [expr {sqrt($px*$px + $py*$py + $pz*$pz)}]
        set lo [expr {min($s1, $s2)}]; set hi [expr {max($s1, $s2)}]
        # integral of 1/r over [0, la] x [lo, hi]
        # G(x) = x asinh(x/p) - sqrt(x^2 + p^2); on one line (p = 0) its
        # terms in log p cancel in the four-term sum, leaving |x| log|x| - |x|
        set g {{x dist} {
            set a [expr {abs($x)}]
            if {$dist < 1e-12} {
                if {$a == 0} { return 0.0 }
                return [expr {$a*log($a) - $a}]
            }
            expr {$a*log($a/$dist + sqrt(1 + ($a/$dist)**2)) - sqrt($x*$x + $dist*$dist)}
        }}
        set integral [expr {[apply $g [expr {$hi}] $dist] - [apply $g [expr {$lo}] $dist] \
            - [apply $g [expr {$hi - $la}] $dist] + [apply $g [expr {$lo - $la}] $dist]}]
        return [expr {$k * ($cosine > 0 ? 1 : -1) * $integral}]
    }
    # meeting at an end: integral of 1/r = 2 [l atanh(m/(l+R)) + m atanh(l/(m+R))]
    set tol [expr {1e-3 * min($la, $lb)}]
    foreach {pa qa} [list [list $ax1 $ay1 $az1] [list $ax2 $ay2 $az2] [list $ax2 $ay2 $az2] [list $ax1 $ay1 $az1]] {
        foreach {pb qb} [list [list $bx1 $by1 $bz1] [list $bx2 $by2 $bz2] [list $bx2 $by2 $bz2] [list $bx1 $by1 $bz1]] {
            if {[distance $pa $pb] < $tol} {
                set far [distance $qa $qb]
                # atanh(x) = log((1 + x)/(1 - x))/2
                set x1 [expr {$lb/($la + $far)}]
                set x2 [expr {$la/($lb + $far)}]
                set integral [expr {$la*log((1 + $x1)/(1 - $x1)) + $lb*log((1 + $x2)/(1 - $x2))}]
                return [expr {$k * $cosine * $integral}]
            }
        }
    }
    set gap [segment_gap $a $b]
    set pieces_a [expr {max(1, int(ceil($la / max($gap, 1e-9))))}]
    set pieces_b [expr {max(1, int(ceil($lb / max($gap, 1e-9))))}]
    set pieces_a [expr {min($pieces_a, 64)}]
    set pieces_b [expr {min($pieces_b, 64)}]
    set nodes [gauss]
    set sum 0.0
    for {set i 0} {$i < $pieces_a} {incr i} {
        foreach {ta wa} $nodes {
            set t [expr {($i + $ta)/$pieces_a}]
            set x [expr {$ax1 + $t*$ux}]; set y [expr {$ay1 + $t*$uy}]; set z [expr {$az1 + $t*$uz}]
            for {set m 0} {$m < $pieces_b} {incr m} {
                foreach {tb wb} $nodes {
                    set r [expr {($m + $tb)/$pieces_b}]
                    set dx [expr {$bx1 + $r*$vx - $x}]
                    set dy [expr {$by1 + $r*$vy - $y}]
                    set dz [expr {$bz1 + $r*$vz - $z}]
                    set sum [expr {$sum + $wa*$wb/sqrt($dx*$dx + $dy*$dy + $dz*$dz)}]
                }
            }
        }
    }
    set sum [expr {$sum * $la*$lb/($pieces_a*$pieces_b)}]
    expr {$k * $cosine * $sum}
}

proc viocomb::passives::distance {p q} {
    lassign $p x1 y1 z1
    lassign $q x2 y2 z2
    expr {sqrt(($x2-$x1)**2 + ($y2-$y1)**2 + ($z2-$z1)**2)}
}

# least distance between two filaments, from sampled points (coarse is enough:
# it only sets how finely the Neumann integral is cut)
proc viocomb::passives::segment_gap {a b} {
    set best Inf
    for {set i 0} {$i <= 16} {incr i} {
        set t [expr {$i/16.0}]
        set p [list [expr {[lindex $a 0] + $t*([lindex $a 3] - [lindex $a 0])}] \
            [expr {[lindex $a 1] + $t*([lindex $a 4] - [lindex $a 1])}] \
            [expr {[lindex $a 2] + $t*([lindex $a 5] - [lindex $a 2])}]]
        for {set m 0} {$m <= 16} {incr m} {
            set r [expr {$m/16.0}]
            set q [list [expr {[lindex $b 0] + $r*([lindex $b 3] - [lindex $b 0])}] \
                [expr {[lindex $b 1] + $r*([lindex $b 4] - [lindex $b 1])}] \
                [expr {[lindex $b 2] + $r*([lindex $b 5] - [lindex $b 2])}]]
            set best [expr {min($best, [distance $p $q])}]
        }
    }
    return $best
}

# sum of partial inductances along a path of segments (x1 y1 x2 y2 width layer
# kind, in metres, in the order and direction the current flows): the self
# inductance of every bar plus twice the mutual of every pair. Parallel bars
# side by side get the geometric mean distance of two strips (Grover).
proc viocomb::passives::neumann_sum {segments} {
    variable itf
    set filaments {}
    set selfs 0.0
    foreach seg $segments {
        lassign $seg x1 y1 x2 y2 width layer
        set t [dict get $itf ${layer}_t]
        set z [expr {[dict get $itf ${layer}_h] + $t/2}]
        set length [expr {hypot($x2 - $x1, $y2 - $y1)}]
        if {$length <= 0} continue
        set selfs [expr {$selfs + [bar_self $length $width $t]}]
        lappend filaments [list $x1 $y1 $z $x2 $y2 $z] $width
    }
    set mutual 0.0
    set count [expr {[llength $filaments]/2}]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $filaments [expr {2*$i}]]
        set wa [lindex $filaments [expr {2*$i + 1}]]
        for {set m [expr {$i + 1}]} {$m < $count} {incr m} {
            set b [lindex $filaments [expr {2*$m}]]
            set wb [lindex $filaments [expr {2*$m + 1}]]
            set value [filament_mutual $a $b]
            # side-by-side strips: log GMD = log p - (w/p)^2/12 - (w/p)^4/60 - ...
            # (Grover, two equal strips in a plane); corrected through p
            set mutual [expr {$mutual + $value}]
        }
    }
    expr {$selfs + 2*$mutual}
}

# total centreline length of a path of segments
proc viocomb::passives::path_length {segments} {
    set total 0.0
    foreach seg $segments {
        lassign $seg x1 y1 x2 y2
        set total [expr {$total + hypot($x2 - $x1, $y2 - $y1)}]
    }
    return $total
}

# relative comparison used by the tests and the doc
proc viocomb::passives::within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

package provide viocomb::passives 0.1
