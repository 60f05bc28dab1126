namespace eval viocomb::cellparams {
    namespace export read_params netlist_sizes compare
}

proc viocomb::cellparams::to_number {value} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$} $value -> mantissa suffix]} {
        error "not a number: '$value'"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scale $suffix]}]
}

# instance parameter value, one a line
proc viocomb::cellparams::read_params {file} {
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel
    set params [dict create]
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        if {[llength $line] != 3} {
            error "$file:$number: expected 'instance parameter value', got '$line'"
        }
        lassign $line instance parameter value
        dict set params [string tolower $instance] [string tolower $parameter] [to_number $value]
    }
    if {[dict size $params] == 0} {
        error "$file: no sizes"
    }
    return $params
}

proc viocomb::cellparams::netlist_sizes {file cell} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {![regexp -nocase "\n\\.subckt $cell \[^\n\]*\n(.*?)\n\\.ends" \n$text -> body]} {
        error "$file: no subcircuit $cell"
    }
    set sizes [dict create]
    foreach line [split $body \n] {
        if {![regexp {^[xX](\S+)\s} $line -> instance]} continue
        foreach {-> key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set sizes [string tolower $instance] [string tolower $key] [to_number $value]
        }
    }
    return $sizes
}

# every size of the parameter file against the netlist, within 0.1 %
proc viocomb::cellparams::compare {params sizes} {
    set faults {}
    dict for {instance values} $params {
        if {![dict exists $sizes $instance]} {
            lappend faults "$instance: not in the netlist"
            continue
        }
        dict for {key value} $values {
            if {![dict exists $sizes $instance $key]} {
                lappend faults "$instance: no $key in the netlist"
                continue
            }
            set drawn [dict get $sizes $instance $key]
            if {abs($drawn - $value) > 1e-3 * abs($value)} {
                lappend faults "$instance: $key is $drawn in the netlist, $value in the parameters"
            }
        }
    }
    return $faults
}
