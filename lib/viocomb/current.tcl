namespace eval viocomb::current {
    namespace export width_fault
}

# a track of width w (m) carrying i (A) at most density (A/m); empty when it holds
proc viocomb::current::width_fault {width current density} {
    foreach {name value} [list width $width current $current density $density] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be a positive number, got '$value'"
        }
    }
    set least [expr {$current / $density}]
    if {$width < $least} {
        return [format "%.3f um carries %.1f mA at most, %.1f mA needs %.3f um" \
            [expr {$width * 1e6}] [expr {$width * $density * 1e3}] [expr {$current * 1e3}] [expr {$least * 1e6}]]
    }
    return ""
}
