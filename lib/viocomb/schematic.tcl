# helpers of the schematic generators under cells/, which keep their sizes in
# the global sizes and their pin labels in the global labels

proc size {instance parameter} {
    global sizes
    set key [list [string tolower $instance] [string tolower $parameter]]
    if {![dict exists $sizes {*}$key]} {
        error "no $parameter for $instance in the parameter file"
    }
    format %g [dict get $sizes {*}$key]
}

proc label {x y net {rotation 0}} {
    global labels
    lappend labels "C {lab_pin.sym} $x $y $rotation 0 {name=p[expr {[llength $labels] + 1}] sig_type=std_logic lab=$net}"
}
