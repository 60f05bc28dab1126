package require Tcl 8.6
package require math::complexnumbers
package require viocomb::passives
package require viocomb::equations
package require viocomb::explore

namespace eval viocomb::writer {
    namespace export drawable sizes cmim_capacitance cmim rppd_resistance rppd high_pass \
        tree_impedance tree_load bypass damping rsil_resistance rsil schematic symbol params write
    variable pi [expr {acos(-1.0)}]

    # cap_cmim as doc/cascode_cell.rst takes it: area and edge capacitance,
    # and the PCell's largest single capacitor (cmim_maxC)
    variable cmim {area 1.5e-3 edge 40e-12 max 8e-12}

    # rppd of the kit's model: sheet resistance, head resistance of each end
    # (rzspec over w), the width gain and the least length
    variable rppd {sheet 260.0 head 35e-6 dw 0.006e-6 least 0.5e-6}

    # rsil of the kit's model: sheet resistance and the head resistance of each end (rzspec
    # over w); the damping resistor is drawn 1 um long
    variable rsil {sheet 7.0 head 4.5e-6 length 1e-6}

    # drawn sizes snap to 0.01 um, on the kit's 5 nm grid
    variable grid 0.01e-6

    # CBYP reactance a twentieth of the shunt spiral's, CDAMP ten times CBYP
    variable bypass_ratio 20.0
    variable damping_ratio 10.0

    # the VCC feed runs the explorer's straight stub from the pad to vfeed
    variable feed_width 10e-6

    variable generator "bin/viocomb write"

    # symbol pins: name, direction, x, y
    variable pins {
        RFIN  in    -80   0
        RFOUT out    80   0
        VCC   inout -20 -60
        IREF  in     20 -60
        GND   inout   0  60
    }
}

proc viocomb::writer::snap {value} {
    variable grid
    expr {round($value/$grid)*$grid}
}

# ---- the pick ----

# a pick the writer can draw: one stage of cascode cells on a binary tree,
# all of them on one bias chain
proc viocomb::writer::drawable {option} {
    set name [viocomb::explore::name $option]
    if {[dict get $option gain] ne "cascode"} {
        error "pick $name: the writer draws one stage of cascode cells, not a cascade"
    }
    if {[dict get $option combining] ne "tree"} {
        error "pick $name: the writer draws a binary tree, not a [dict get $option combining]"
    }
    set count [dict get $option cells]
    if {$count > $viocomb::explore::cells_a_chain} {
        error "pick $name: $count cells need [dict get $option chains] bias chains, the writer draws one"
    }
    if {$count < 2} {
        error "pick $name: one cell has no splitter or combiner for the writer to draw"
    }
    return $option
}

# ---- kit devices ----

proc viocomb::writer::cmim_capacitance {side} {
    variable cmim
    expr {[dict get $cmim area]*$side*$side + 4*[dict get $cmim edge]*$side}
}

# square cap_cmim of c: side and count of equal units, each within the PCell's largest
proc viocomb::writer::cmim {c} {
    variable cmim
    set c [viocomb::equations::positive capacitance $c]
    set units [expr {int(ceil($c/[dict get $cmim max] - 1e-9))}]
    set unit [expr {$c/$units}]
    set area [dict get $cmim area]
    set edge [dict get $cmim edge]
    set side [expr {(-4*$edge + sqrt(16*$edge*$edge + 4*$area*$unit))/(2*$area)}]
    list [snap $side] $units
}

proc viocomb::writer::rppd_resistance {w l} {
    variable rppd
    dict with rppd {}
    expr {$sheet*$l/($w + $dw) + 2*$head/$w}
}

# rppd of r at the least length: the width from R w (w + dw) = sheet l w + 2 head (w + dw)
proc viocomb::writer::rppd {r} {
    variable rppd
    set r [viocomb::equations::positive resistance $r]
    dict with rppd {}
    set b [expr {$r*$dw - $sheet*$least - 2*$head}]
    set c [expr {-2*$head*$dw}]
    set w [expr {(-$b + sqrt($b*$b - 4*$r*$c))/(2*$r)}]
    list [snap $w] $least
}

# ---- networks ----

# high-pass L section from a series-form rlow + j xlow up to rhigh: a series
# capacitor at the low side, which also takes out xlow, and a shunt inductor
# at the high side
proc viocomb::writer::high_pass {name rlow xlow rhigh f} {
    set omega [viocomb::equations::omega $f]
    set rlow [viocomb::equations::positive "low resistance" $rlow]
    set rhigh [viocomb::equations::positive "high resistance" $rhigh]
    if {$rlow >= $rhigh} {
        error [format "%s: %.2f ohm is not below the %.2f ohm it is matched to" $name $rlow $rhigh]
    }
    set q [expr {sqrt($rhigh/$rlow - 1)}]
    set reactance [expr {$q*$rlow + $xlow}]
    if {$reactance <= 0} {
        error [format "%s: the series reactance %.2f ohm leaves no capacitor to size" $name $xlow]
    }
    dict create q $q c [expr {1.0/($omega*$reactance)}] l [expr {$rhigh/($omega*$q)}]
}

# impedance at the root of a binary tree of lines with a load z at every leaf:
# each level puts its line's end capacitances and series impedance in front of
# the load, and two branches meet in parallel at its junction
proc viocomb::writer::tree_impedance {z count f} {
    namespace import -force ::math::complexnumbers::*
    set omega [viocomb::equations::omega $f]
    set one [complex 1 0]
    set segments [lindex [dict get [viocomb::explore::tree $count $f] paths] 0]
    foreach segment $segments {
        set y [complex 0 [expr {$omega*[dict get $segment c]}]]
        set z [/ $one [+ [/ $one $z] $y]]
        set z [+ $z [dict get $segment z]]
        set z [/ $one [+ [/ $one $z] $y]]
        set z [/ $z [complex 2 0]]
    }
    return $z
}

# load that the root of a binary tree of lines must present so that every leaf sees zleaf:
# tree_impedance run backwards, from the leaves to the root
proc viocomb::writer::tree_load {zleaf count f} {
    namespace import -force ::math::complexnumbers::*
    set omega [viocomb::equations::omega $f]
    set one [complex 1 0]
    set z [viocomb::equations::complex_value zleaf $zleaf]
    set segments [lindex [dict get [viocomb::explore::tree $count $f] paths] 0]
    foreach segment $segments {
        set y [complex 0 [expr {$omega*[dict get $segment c]}]]
        set z [/ $one [- [/ $one $z] $y]]
        set z [- $z [dict get $segment z]]
        set z [/ $one [- [/ $one $z] $y]]
        set z [/ $z [complex 2 0]]
    }
    return $z
}

proc viocomb::writer::rsil_resistance {w l} {
    variable rsil
    expr {[dict get $rsil sheet]*$l/$w + 2*[dict get $rsil head]/$w}
}

# rsil of r at the drawn length: w from r w = sheet l + 2 head
proc viocomb::writer::rsil {r} {
    variable rsil
    set r [viocomb::equations::positive resistance $r]
    dict with rsil {}
    list [snap [expr {($sheet*$length + 2*$head)/$r}]] $length
}

# RF bypass of the feed: a twentieth of the shunt spiral's reactance
proc viocomb::writer::bypass {l f} {
    variable bypass_ratio
    set omega [viocomb::equations::omega $f]
    expr {$bypass_ratio/($omega*$omega*[viocomb::equations::positive l $l])}
}

# damping of the shunt spiral's resonance with the bypass: RDAMP at the
# characteristic impedance of the two, CDAMP ten times the bypass
proc viocomb::writer::damping {l cbyp} {
    variable damping_ratio
    set l [viocomb::equations::positive l $l]
    set cbyp [viocomb::equations::positive capacitance $cbyp]
    list [expr {$damping_ratio*$cbyp}] [expr {sqrt($l/$cbyp)}]
}

# one-turn spiral of the equations' class for l, which must lie in its range
proc viocomb::writer::spiral {name l f} {
    set spiral [viocomb::equations::spiral_for $l $f]
    if {![dict get $spiral fits]} {
        error [format "%s: %.1f pH lies outside the one-turn inductor2's range" $name [expr {$l*1e12}]]
    }
    # rounding must not take d below the PCell's least
    set least [viocomb::passives::dmin [dict get $spiral w] [dict get $spiral s] [dict get $spiral nr_r]]
    dict set spiral d [expr {max([snap [dict get $spiral d]], [snap [expr {$least + $viocomb::writer::grid/2}]])}]
    set model [viocomb::passives::spiral w [dict get $spiral w] s [dict get $spiral s] d [dict get $spiral d] \
        nr_r [dict get $spiral nr_r] f $f]
    set figures [viocomb::passives::figures $model $f]
    dict set spiral leff [dict get $figures leff]
    dict set spiral q [dict get $figures q]
    return $spiral
}

# ---- sizes ----

# every element of the block from the explorer's rating: name, symbol, the
# nets of its pins and its parameters, and the figures they come from
proc viocomb::writer::sizes {rating} {
    variable feed_width
    namespace import -force ::math::complexnumbers::*
    if {[dict get $rating pick] eq ""} {
        error "no option meets every field at [dict get $rating worst]"
    }
    set option [drawable [lindex [dict get $rating options] [dict get $rating pick]]]
    set cell [dict get $rating cell]
    set count [dict get $option cells]
    set f [expr {[dict get $rating f_ghz]*1e9}]
    set load [dict get $rating requirement load_ohm]
    set line_width $viocomb::explore::line_width
    set elements [dict create]

    # cells and chain
    for {set k 1} {$k <= $count} {incr k} {
        dict set elements X$k [dict create kind cell symbol cascode_cell \
            nets [list in in_$k out out_$k bias bias cas cas vss GND] params {}]
    }
    dict set elements XB [dict create kind cell symbol bias_chain \
        nets {iref IREF vcc VCC bias bias cas cas vss GND} params {}]

    # splitter and combiner, level by level from the cells to the root
    set levels [dict get [viocomb::explore::tree $count $f] paths]
    set lengths {}
    foreach segment [lindex $levels 0] {
        lappend lengths [snap [dict get $segment length]]
    }
    foreach {prefix side root} {TS s sin TC c cmb} {
        set nodes {}
        set leaves {}
        for {set k 1} {$k <= $count} {incr k} {
            lappend nodes [expr {$side eq "s" ? "in_$k" : "out_$k"}]
            lappend leaves $k
        }
        foreach length $lengths {
            set joined {}
            set joined_leaves {}
            foreach {a b} $nodes {left right} $leaves {
                set junction [expr {[llength $nodes] == 2 ? $root : "j$side[join [concat $left $right] {}]"}]
                foreach node [list $a $b] {
                    set index [expr {[llength [dict keys $elements $prefix*]] + 1}]
                    dict set elements $prefix$index [dict create kind line symbol tm2_line \
                        nets [list a $node b $junction] params [list l $length w $line_width]]
                }
                lappend joined $junction
                lappend joined_leaves [concat $left $right]
            }
            set nodes $joined
            set leaves $joined_leaves
        }
    }

    # output: the load that the combiner's root must present for every cell to see Zopt, its
    # parallel form's inductance drawn with the bypass in series, and the high-pass section to the load
    set zopt [tree_load [dict get $option zload_ohm] $count $f]
    lassign [viocomb::equations::parallel $zopt $f] ra lp
    set lsh [expr {$lp*(1 + 1/$viocomb::writer::bypass_ratio)}]
    set shunt [spiral LSH $lsh $f]
    set output [high_pass "output match COUT, LOUT" $ra 0.0 $load $f]
    set lout [spiral LOUT [dict get $output l] $f]

    # input: the cells' Zin/N through the splitter, then the high-pass section from the load
    set zin [tree_impedance [dict get $cell zin_ohm] $count $f]
    set input [high_pass "input match CIN, LIN" [real $zin] [imag $zin] $load $f]
    set lin [spiral LIN [dict get $input l] $f]

    # feed
    set cbyp [bypass $lp $f]
    lassign [damping $lsh $cbyp] cdamp rdamp

    foreach {name la lb spiral} [list LIN RFIN GND $lin LSH cmb vfeed $shunt LOUT RFOUT GND $lout] {
        dict set elements $name [dict create kind spiral symbol inductor nets [list la $la lb $lb sub GND] \
            params [list w [dict get $spiral w] s [dict get $spiral s] d [dict get $spiral d] nr_r [dict get $spiral nr_r]]]
    }
    foreach {name top bottom c} [list CIN RFIN sin [dict get $input c] COUT cmb RFOUT [dict get $output c] \
            CBYP vfeed GND $cbyp CDAMP vfeed damp $cdamp] {
        lassign [cmim $c] side units
        dict set elements $name [dict create kind capacitor symbol cap_cmim nets [list c0 $top c1 $bottom] \
            params [list w $side l $side m $units]]
    }
    lassign [rsil $rdamp] w l
    dict set elements RDAMP [dict create kind resistor symbol rsil nets {p damp m GND} params [list w $w l $l]]
    dict set elements TF [dict create kind line symbol tm2_line nets {a VCC b vfeed} \
        params [list l $viocomb::explore::stub w $feed_width]]

    # output tank: the parallel-form inductance with the cells' output capacitance
    set f_res [viocomb::equations::resonance $lp [expr {$count*[dict get $cell cout_ff]*1e-15}]]

    dict create option $option count $count f $f elements $elements figures [dict create \
        zopt $zopt ra $ra lp $lp lsh $lsh f_res $f_res shunt $shunt output $output lout $lout \
        zin_cells [viocomb::equations::scale $cell $count] zin $zin input $input lin $lin \
        cbyp $cbyp cdamp $cdamp rdamp $rdamp lengths $lengths]
}

# ---- written files ----

proc viocomb::writer::notice {sources comment} {
    lassign $sources spec tech band
    list "${comment}generated by $viocomb::writer::generator $spec, from the requirement $spec" \
        "${comment}and the technology data $tech and $band; do not edit, run the writer"
}

proc viocomb::writer::format_value {value} {
    format %g $value
}

proc viocomb::writer::params {sizes sources} {
    set lines [notice $sources "# "]
    lappend lines "# instance  parameter  value"
    dict for {name element} [dict get $sizes elements] {
        foreach {key value} [dict get $element params] {
            if {$key in {m nr_r}} {
                set text [format %d [expr {int($value)}]]
            } else {
                set text [format %gu [expr {round($value*1e8)/100.0}]]
            }
            lappend lines [format "%-6s %-5s %s" [string tolower $name] $key $text]
        }
    }
    join $lines \n
}

# the kit symbols' pins relative to the symbol's origin, and the project's
variable viocomb::writer::pin_places {
    cascode_cell {in {-80 0} out {80 0} bias {-20 -60} cas {20 -60} vss {0 60}}
    bias_chain {iref {-80 0} vcc {0 -60} bias {80 -20} cas {80 20} vss {0 60}}
    tm2_line {a {-40 0} b {40 0}}
    inductor {la {0 -30} lb {0 30} sub {30 30}}
    cap_cmim {c0 {0 -30} c1 {0 30}}
    rppd {p {0 -30} m {0 30}}
    rsil {p {0 -30} m {0 30}}
}

proc viocomb::writer::instance {name element x y} {
    variable pin_places
    set symbol [dict get $element symbol]
    set params [dict get $element params]
    switch [dict get $element kind] {
        cell {
            set reference $symbol.sym
            set properties "name=$name"
        }
        line {
            set reference tm2_line.sym
            set properties "name=$name\nspiceprefix=X\nl=[format_value [dict get $params l]]\nw=[format_value [dict get $params w]]\nsub=GND\nlvs_ignore=short"
        }
        spiral {
            set reference sg13g2_pr/inductor.sym
            set properties "name=$name\nm=1\ndevice=inductor2\nspiceprefix=X\nw=[format_value [dict get $params w]]\ns=[format_value [dict get $params s]]\nd=[format_value [dict get $params d]]\nnr_r=[format %d [expr {int([dict get $params nr_r])}]]\n"
        }
        capacitor {
            set reference sg13g2_pr/cap_cmim.sym
            set properties "name=$name\nmodel=cap_cmim\nw=[format_value [dict get $params w]]\nl=[format_value [dict get $params l]]\nm=[dict get $params m]\nspiceprefix=X"
        }
        resistor {
            set reference sg13g2_pr/$symbol.sym
            set properties "name=$name\nw=[format_value [dict get $params w]]\nl=[format_value [dict get $params l]]\nmodel=$symbol\nbody=GND\nspiceprefix=X\nb=0\nm=1\n"
        }
    }
    set lines [list "C {$reference} $x $y 0 0 {$properties}"]
    foreach {pin net} [dict get $element nets] {
        lassign [dict get $pin_places $symbol $pin] dx dy
        set rotation [expr {$dx > 0 ? 2 : 0}]
        lappend lines "C {lab_pin.sym} [expr {$x + $dx}] [expr {$y + $dy}] $rotation 0 {name=l_[string tolower $name]_$pin sig_type=std_logic lab=$net}"
    }
    return $lines
}

proc viocomb::writer::schematic {sizes sources} {
    variable pins
    set lines [list "v {xschem version=3.4.7 file_version=1.2\n* [join [notice $sources {}] "\n* "]\n}"]
    lappend lines G\ {} K\ {} V\ {} S\ {} E\ {}
    lappend lines "T {[join [notice $sources {}] \n]} -200 -400 0 0 0.3 0.3 {}"

    # one column of each kind, left to right from the input to the feed
    set columns {spiral 0 capacitor 200 resistor 400 cell 600 line 900}
    set rows [dict create]
    dict for {name element} [dict get $sizes elements] {
        set kind [dict get $element kind]
        set row [expr {[dict exists $rows $kind] ? [dict get $rows $kind] : 0}]
        dict set rows $kind [expr {$row + 1}]
        lappend lines {*}[instance $name $element [dict get $columns $kind] [expr {$row*(($kind eq "cell") ? 200 : 120)}]]
    }

    set y 0
    foreach {name direction x0 y0} $pins {
        set kind [dict get {in ipin out opin inout iopin} $direction]
        lappend lines "C {$kind.sym} -200 $y 0 0 {name=p_[string tolower $name] lab=$name}"
        incr y 40
    }
    join $lines \n
}

proc viocomb::writer::symbol {sizes sources} {
    variable pins
    set lines [list "v {xschem version=3.4.7 file_version=1.2\n* [join [notice $sources {}] "\n* "]\n}"]
    lappend lines "G {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines V\ {} S\ {} E\ {}
    lappend lines "L 4 -60 -40 60 -40 {}" "L 4 60 -40 60 40 {}" "L 4 60 40 -60 40 {}" "L 4 -60 40 -60 -40 {}"
    foreach {name direction x y} $pins {
        if {abs($x) == 80} {
            lappend lines "L 4 $x $y [expr {$x > 0 ? 60 : -60}] $y {}"
        } else {
            lappend lines "L 4 $x $y $x [expr {$y > 0 ? 40 : -40}] {}"
        }
    }
    foreach {name direction x y} $pins {
        lappend lines [format "B 5 %g %g %g %g {name=%s dir=%s}" [expr {$x - 2.5}] [expr {$y - 2.5}] \
            [expr {$x + 2.5}] [expr {$y + 2.5}] $name $direction]
    }
    lappend lines "T {RFIN} -55 -5 0 0 0.2 0.2 {}" "T {RFOUT} 55 -5 0 1 0.2 0.2 {}" \
        "T {VCC} -30 -35 0 0 0.2 0.2 {}" "T {IREF} 10 -35 0 0 0.2 0.2 {}" "T {GND} -10 22 0 0 0.2 0.2 {}" \
        "T {@symname} -40 -15 0 0 0.25 0.25 {}" "T {@name} 65 -55 0 0 0.2 0.2 {}"
    join $lines \n
}

# the three files of the pick under folder, each written only when its text
# changes, so that make sees no newer file after a run that changes nothing
proc viocomb::writer::write {rating folder sources} {
    set sizes [sizes $rating]
    set name [dict get $rating requirement name]
    set written {}
    foreach {extension text} [list sch [schematic $sizes $sources] sym [symbol $sizes $sources] \
            params [params $sizes $sources]] {
        set file [file join $folder $name.$extension]
        set old {}
        if {[file exists $file]} {
            set old [viocomb::equations::read_file $file]
        }
        if {$old ne "$text\n"} {
            set channel [open $file w]
            puts $channel $text
            close $channel
            lappend written $file
        }
    }
    list $sizes $written
}

package provide viocomb::writer 0.1
