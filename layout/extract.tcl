# usage: tclsh layout/extract.tcl GDS SCHEMATIC CELL OUT [FOLDER]

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require viocomb::passives

namespace eval viocomb::extract {
    variable here [file dirname [file normalize [info script]]]
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

proc viocomb::extract::need {tool} {
    if {[auto_execok $tool] eq ""} {
        error "extract: $tool is not on PATH"
    }
}

proc viocomb::extract::slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# spice lines with their continuations joined
proc viocomb::extract::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# ports and device lines of one subcircuit
proc viocomb::extract::subcircuit {file cell} {
    set ports {}
    set body {}
    set inside 0
    foreach line [lines [slurp $file]] {
        set words [regexp -all -inline {\S+} [regsub {\s[$;].*$} $line ""]]
        if {!$inside} {
            if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
                set ports [lrange $words 2 end]
                set inside 1
            }
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            return [dict create ports $ports body $body]
        }
        if {[llength $words] && ![string match {[*.]*} [lindex $words 0]]} {
            lappend body $words
        }
    }
    error "extract: $file has no subcircuit $cell"
}

# the cut: KLayout removes the spirals and marks the npn13G2 emitters
proc viocomb::extract::cut {gds folder} {
    variable here
    need klayout
    if {![info exists ::env(KLAYOUT_PATH)]} {
        set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    }
    set report [file join $folder cut.txt]
    file delete $report
    file mkdir [file join $folder tmp]
    if {[catch {
        exec env TMPDIR=[file join $folder tmp] klayout -zz -r [file join $here extract_cut.py] -rd gds=[file normalize $gds] \
            -rd out=[file join $folder cut.gds] -rd marked=[file join $folder marked.gds] \
            -rd report=$report 2>@1
    } message]} {
        set lines [regexp -all -inline -line {^extract: .*$} $message]
        error [expr {[llength $lines] ? [lindex $lines 0] : "extract: KLayout failed on $gds: $message"}]
    }
    set rows [dict create top "" spirals {} npns {}]
    foreach line [split [slurp $report] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            top { dict set rows top [lindex $words 1] }
            spiral { dict lappend rows spirals [lrange $words 1 end] }
            npn { dict lappend rows npns [lrange $words 1 end] }
            "" {}
            default { error "extract: $report: unread line '$line'" }
        }
    }
    return $rows
}

# Magic in its own folder; plain gives the .ext only, rc the netlist with wire R and C
proc viocomb::extract::magic {folder gds top mode} {
    variable here
    variable magicrc
    need magic
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder magic.log]
    set status [catch {
        exec env VIOCOMB_CUT=[file normalize $gds] VIOCOMB_TOP=$top VIOCOMB_MODE=$mode \
            sh -c "cd '$folder' && magic -dnull -noconsole -rcfile '$magicrc' '[file join $here extract_magic.tcl]'" \
            < /dev/null > $log 2>@1
    } message]
    if {![file exists $log]} {
        error "extract: Magic did not start: $message"
    }
    set text [slurp $log]
    if {[regexp -line {^extract_magic: (?!done).*$} $text problem]} {
        error "extract: Magic: [string range $problem 15 end] (log $log)"
    }
    if {![regexp -line {^extract_magic: done$} $text]} {
        error "extract: Magic did not finish (log $log)"
    }
    set result [file join $folder $top[expr {$mode eq "rc" ? ".spice" : ".ext"}]]
    if {![file exists $result]} {
        error "extract: Magic wrote no $result (log $log)"
    }
    return $result
}

# name sets from the equiv lines of a .ext file, and where each node lies
proc viocomb::extract::names {ext} {
    set parent [dict create]
    set places [dict create]
    foreach line [split [slurp $ext] \n] {
        if {[regexp {^node "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) } $line -> name x y]} {
            dict set places $name [list $x $y]
        } elseif {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> first second]} {
            dict lappend parent $first $second
            dict lappend parent $second $first
        }
    }
    return [dict create links $parent places $places]
}

proc viocomb::extract::alias_set {names name} {
    set links [dict get $names links]
    set found [list $name]
    set queue [list $name]
    while {[llength $queue]} {
        set queue [lassign $queue next]
        if {![dict exists $links $next]} continue
        foreach other [dict get $links $next] {
            if {$other ni $found} {
                lappend found $other
                lappend queue $other
            }
        }
    }
    return $found
}

# Magic's node names as spice names
proc viocomb::extract::node {name} {
    regsub -all {[^A-Za-z0-9_]} [string map {# "" . __} $name] _ name
    return $name
}

# the net of each emitter label: another label on it, else Magic's name for an unlabelled node
proc viocomb::extract::emitter_nets {ext labels} {
    set names [names $ext]
    set nets [dict create]
    foreach label $labels {
        set others {}
        foreach name [alias_set $names $label] {
            if {![string match zz_emitter_* $name] && $name ne "sub!"} {
                lappend others $name
            }
        }
        if {[llength $others]} {
            dict set nets $label [lsort $others]
            continue
        }
        set place {}
        foreach name [alias_set $names $label] {
            if {[dict exists $names places $name]} {
                set place [dict get $names places $name]
            }
        }
        if {$place eq ""} {
            error "extract: Magic placed no node for the emitter label $label"
        }
        lassign $place x y
        dict set nets $label [list [string map {- n} "a_${x}_$y#"]]
    }
    return $nets
}

proc viocomb::extract::spiral_name {schematic la lb} {
    set found {}
    foreach words [dict get $schematic body] {
        if {[string tolower [lindex $words 4]] eq "inductor2" && [lrange $words 1 2] eq [list $la $lb]} {
            lappend found [list [lindex $words 0] [lindex $words 3]]
        }
    }
    if {[llength $found] != 1} {
        error "extract: the spiral from $la to $lb matches [llength $found] inductor2 instances of the schematic, one expected"
    }
    return [lindex $found 0]
}

# Magic's length unit in um, from the scale line of a .ext file
proc viocomb::extract::unit {ext} {
    if {![regexp -line {^scale \S+ \S+ (\S+)$} [slurp $ext] -> length]} {
        error "extract: $ext has no scale line"
    }
    expr {$length / 100.0}
}

# the drawn npn13G2 around the emitter node that Magic names by its place
proc viocomb::extract::npn_mark {marks emitter unit} {
    if {![regexp {^a_(n?\d+)_(n?\d+)#$} $emitter -> x y]} {
        error "extract: npn13G2 emitter '$emitter' is not an unlabelled Magic node"
    }
    set x [expr {[string map {n -} $x] * $unit}]
    set y [expr {[string map {n -} $y] * $unit}]
    foreach mark $marks {
        lassign $mark label nx left bottom right top
        if {$x >= $left && $x <= $right && $y >= $bottom && $y <= $top} {
            return $mark
        }
    }
    error "extract: no drawn npn13G2 around the emitter at ($x, $y)"
}

proc viocomb::extract::npn_name {schematic nets fallback} {
    foreach words [dict get $schematic body] {
        if {[string tolower [lindex $words 5]] eq "npn13g2" && [lrange $words 1 3] eq [lrange $nets 0 2]} {
            return [lindex $words 0]
        }
    }
    return $fallback
}

# the oxide and substrate branches of a spiral's pi model, written out so that
# the netlist shows the spiral's capacitance; the model then runs with shunt=0
proc viocomb::extract::shunt {name la lb substrate model} {
    set lines {}
    foreach side {a b} net [list $la $lb] {
        set inner ${name}_sub$side
        lappend lines "C${name}_ox$side $net $inner [format %.6g [dict get $model cox]]"
        lappend lines "R${name}_sub$side $inner $substrate [format %.6g [dict get $model rsub]]"
        lappend lines "C${name}_sub$side $inner $substrate [format %.6g [dict get $model csub]]"
    }
    return $lines
}

proc viocomb::extract::metres {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $value -> mantissa suffix]} {
        error "extract: not a size: '$value'"
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    format %g [expr {$mantissa * [dict get $scale $suffix]}]
}

# the netlist: Magic's devices and wires, npn13G2 lines mended, one pi model per spiral
proc viocomb::extract::assemble {rc schematic cell cut emitters} {
    set magic [subcircuit $rc $cell]
    set known [dict create]
    set devices {}
    set wires {}
    set npns {}
    set count 0
    foreach words [dict get $magic body] {
        set kind [string toupper [string index [lindex $words 0] 0]]
        switch -- $kind {
            R - C {
                if {[llength $words] != 4} {
                    error "extract: unread line '$words' in $rc"
                }
                lappend wires $words
            }
            X {
                if {[string tolower [lindex $words 5]] eq "npn13g2"} {
                    lappend npns $words
                } else {
                    lappend devices $words
                }
            }
            default { error "extract: unread line '$words' in $rc" }
        }
        foreach name [lrange $words 1 end] {
            if {[string first = $name] >= 0} break
            if {[regexp {^(npn13g2|rppd|rsil|rhigh|cap_cmim|cap_rfcmim)$} [string tolower $name]]} break
            dict set known [node $name] 1
        }
    }
    foreach port [dict get $magic ports] {
        dict set known [node $port] 1
    }

    set out {}
    foreach port [dict get $schematic ports] {
        if {![dict exists $known $port]} {
            error "extract: port $port of the schematic has no label in the layout"
        }
    }
    foreach words $devices {
        set line [lindex $words 0]
        foreach word [lrange $words 1 end] {
            lappend line [expr {[string first = $word] < 0 && [dict exists $known [node $word]] ? [node $word] : $word}]
        }
        lappend out [join $line]
    }

    # npn13G2: Magic finds one emitter and leaves it open; each is tied to its strap's net
    set marks [dict get $cut npns]
    if {[llength $npns] != [llength $marks]} {
        error "extract: Magic found [llength $npns] npn13G2 and the layout holds [llength $marks]"
    }
    set unit [unit [file rootname $rc].ext]
    foreach words $npns {
        set mark [npn_mark $marks [lindex $words 3] $unit]
        lassign $mark label nx
        set emitter ""
        foreach name [dict get $emitters $label] {
            if {[dict exists $known [node $name]]} {
                set emitter [node $name]
                break
            }
        }
        if {$emitter eq ""} {
            error "extract: the emitter net of npn13G2 $label ([dict get $emitters $label]) is not in Magic's netlist"
        }
        set nets [list [node [lindex $words 1]] [node [lindex $words 2]] $emitter [node [lindex $words 4]]]
        set name [npn_name $schematic $nets X[string map {zz_emitter_ npn} $label]]
        lappend out "$name [join $nets] npn13g2 nx=$nx"
    }

    foreach spiral [dict get $cut spirals] {
        lassign $spiral la lb w s d nr_r
        lassign [spiral_name $schematic $la $lb] name substrate
        foreach net [list $la $lb $substrate] {
            if {![dict exists $known $net]} {
                error "extract: net $net of $name is not in Magic's netlist"
            }
        }
        set size [list w [metres $w] s [metres $s] d [metres $d] nr_r $nr_r]
        lappend out "$name $la $lb $substrate inductor2 [join [lmap {key value} $size {string cat $key = $value}]] leads=1 shunt=0"
        lappend out {*}[shunt $name $la $lb $substrate [viocomb::passives::spiral {*}$size]]
    }

    foreach words $wires {
        lassign $words name first second value
        lappend out "$name [node $first] [node $second] $value"
    }
    return "* $cell, RC extraction by layout/extract.tcl with inductor2 pi models\n.subckt $cell [join [dict get $schematic ports]]\n[join $out \n]\n.ends $cell\n"
}

proc viocomb::extract::run {gds schematic_file cell out {folder ""}} {
    if {$folder eq ""} {
        set folder [file join [file dirname [file normalize $out]] $cell.work]
    }
    foreach file [list $gds $schematic_file] {
        if {![file exists $file]} {
            error "extract: no file $file"
        }
    }
    need klayout
    need magic
    set schematic [subcircuit $schematic_file $cell]
    file delete -force $folder
    file mkdir $folder
    set cut [cut $gds $folder]
    if {[dict get $cut top] ne $cell} {
        error "extract: the top cell of $gds is [dict get $cut top], not $cell"
    }
    if {![llength [dict get $cut spirals]]} {
        error "extract: $gds holds no inductor2; sign such a cell off on Magic's own extraction"
    }
    set emitters [dict create]
    if {[llength [dict get $cut npns]]} {
        set labels {}
        foreach mark [dict get $cut npns] {
            lappend labels [lindex $mark 0]
        }
        set ext [magic [file join $folder plain] [file join $folder marked.gds] $cell plain]
        set emitters [emitter_nets $ext $labels]
    }
    set rc [magic [file join $folder rc] [file join $folder cut.gds] $cell rc]
    set text [assemble $rc $schematic $cell $cut $emitters]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    return $out
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 4 || [llength $::argv] > 5} {
        puts stderr "usage: tclsh layout/extract.tcl GDS SCHEMATIC CELL OUT \[FOLDER\]"
        exit 2
    }
    if {[catch {viocomb::extract::run {*}$::argv} message]} {
        puts stderr $message
        exit 1
    }
}
