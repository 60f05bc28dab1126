namespace eval viocomb::stress {
    namespace export read_raw lv_devices instances lv_vmax
    variable models {sg13_lv_nmos sg13_lv_pmos}
}

# one real plot of an ngspice ascii raw file, as names and one list of values a point
proc viocomb::stress::read_raw {text} {
    if {[regexp -all -line {^Plotname:} $text] != 1} {
        error "raw file: [regexp -all -line {^Plotname:} $text] plots, one expected"
    }
    if {[regexp -line {^Flags:.*complex} $text]} {
        error "raw file: complex values, a real plot expected"
    }
    set start [string first "\nVariables:" $text]
    set end [string first "\nValues:" $text]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
        || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]
        || $start < 0 || $end < $start} {
        error "raw file: no header of variables and values"
    }
    set header [string range $text [string first \n $text $start+1] $end]
    set body [string range $text [string first \n $text $end+1] end]
    set names {}
    foreach line [split [string trim $header] \n] {
        if {[llength $line] < 2 || [lindex $line 0] != [llength $names]} {
            error "raw file: garbled variable line '[string trim $line]'"
        }
        lappend names [string tolower [lindex $line 1]]
    }
    if {[llength $names] != $count} {
        error "raw file: [llength $names] variables listed, $count announced"
    }
    set words [regexp -all -inline {\S+} $body]
    if {$points == 0 || [llength $words] != $points * ($count + 1)} {
        error "raw file: [llength $words] values for $points points of $count variables"
    }
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        set first [expr {$point * ($count + 1)}]
        if {[lindex $words $first] ne $point} {
            error "raw file: point $point is numbered '[lindex $words $first]'"
        }
        set row [lrange $words [expr {$first + 1}] [expr {$first + $count}]]
        foreach value $row {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "raw file: point $point holds '$value'"
            }
        }
        lappend rows $row
    }
    dict create names $names points $rows
}

proc viocomb::stress::subckt {netlist cell} {
    set text [string map [list "\r" ""] $netlist]
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase "\n\\.subckt\\s+$cell\\s+(\[^\n\]*)\n(.*?)\n\\.ends" \n$text -> ports body]} {
        error "no subcircuit $cell"
    }
    set ports [lmap port [regexp -all -inline {\S+} $ports] {
        if {[string first = $port] >= 0} break
        string tolower $port
    }]
    list $ports $body
}

# the sg13_lv devices of a cell, each as name and its d g s b nets
proc viocomb::stress::lv_devices {netlist cell} {
    variable models
    lassign [subckt $netlist $cell] ports body
    set devices {}
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {![regexp {^[xm]} [lindex $words 0]]} continue
        set at [lsearch -regexp $words "^([join $models |])\$"]
        if {$at < 0} continue
        if {$at != 5} {
            error "$cell: [lindex $words 0] has [expr {$at - 1}] nets, d g s b expected"
        }
        lappend devices [list [lindex $words 0] {*}[lrange $words 1 4]]
    }
    return $devices
}

# every top-level instance of the cell in a deck, as its name and a dict from port to net
proc viocomb::stress::instances {deck netlist cell} {
    lassign [subckt $netlist $cell] ports
    set found {}
    set inside 0
    regsub -all {\n\+} [string map [list "\r" ""] $deck] " " deck
    foreach line [split [string tolower $deck] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $words 0] {
            .subckt { incr inside }
            .ends { incr inside -1 }
            x* {
                set nets [lmap word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    set word
                }]
                if {$inside || [lindex $nets end] ne [string tolower $cell]} continue
                set nets [lrange $nets 0 end-1]
                if {[llength $nets] != [llength $ports]} {
                    error "[lindex $words 0]: [llength $nets] nets for the [llength $ports] ports of $cell"
                }
                set map [dict create]
                foreach port $ports net $nets {
                    dict set map $port $net
                }
                lappend found [list [lindex $words 0] $map]
            }
        }
    }
    if {![llength $found]} {
        error "no instance of $cell in the deck"
    }
    return $found
}

# every instance of the cell inside each top-level instance of parent in a deck, named by its
# path (xdut.xb) and with its ports mapped to the nets of the deck (xdut.bias, or a deck net)
proc viocomb::stress::nested {deck netlist cell parent} {
    lassign [subckt $netlist $cell] ports
    lassign [subckt $netlist $parent] parent_ports body
    set inner {}
    foreach line [split [string tolower $body] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match x* [lindex $words 0]]} continue
        set nets [lmap word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set word
        }]
        if {[lindex $nets end] ne [string tolower $cell]} continue
        set nets [lrange $nets 0 end-1]
        if {[llength $nets] != [llength $ports]} {
            error "$parent: [lindex $words 0]: [llength $nets] nets for the [llength $ports] ports of $cell"
        }
        lappend inner [list [lindex $words 0] $nets]
    }
    if {![llength $inner]} {
        error "no instance of $cell in $parent"
    }
    set found {}
    foreach outer [instances $deck $netlist $parent] {
        lassign $outer outer_name outer_map
        foreach item $inner {
            lassign $item name nets
            set map [dict create]
            foreach port $ports net $nets {
                dict set map $port [expr {[dict exists $outer_map $net] ? [dict get $outer_map $net] : "$outer_name.$net"}]
            }
            lappend found [list $outer_name.$name $map]
        }
    }
    return $found
}

# the vector of a cell's net, or {} for ground
proc viocomb::stress::vector {instance map net} {
    if {[dict exists $map $net]} {
        set net [dict get $map $net]
        if {$net in {0 gnd}} {
            return {}
        }
        return "v($net)"
    }
    return "v($instance.$net)"
}

# the highest voltage between two terminals of any sg13_lv device at any point
proc viocomb::stress::lv_vmax {raw devices instances} {
    if {![llength $devices]} {
        error "no sg13_lv device to measure"
    }
    set names [dict get $raw names]
    set points [dict get $raw points]
    set pairs {{0 1} {0 2} {0 3} {1 2} {1 3} {2 3}}
    set labels {d-g d-s d-b g-s g-b s-b}
    set worst [dict create vmax -1.0]
    foreach item $instances {
        lassign $item instance map
        foreach device $devices {
            set columns {}
            foreach net [lrange $device 1 4] {
                set name [vector $instance $map $net]
                if {$name eq ""} {
                    lappend columns -1
                    continue
                }
                set column [lsearch -exact $names $name]
                if {$column < 0} {
                    error "no vector $name in the raw file"
                }
                lappend columns $column
            }
            set index 0
            foreach row $points {
                set volts [lmap column $columns {
                    expr {$column < 0 ? 0.0 : [lindex $row $column]}
                }]
                foreach pair $pairs label $labels {
                    lassign $pair a b
                    set difference [expr {abs([lindex $volts $a] - [lindex $volts $b])}]
                    if {$difference > [dict get $worst vmax]} {
                        set worst [dict create vmax $difference device $instance.[lindex $device 0] pair $label point $index]
                    }
                }
                incr index
            }
        }
    }
    return $worst
}
