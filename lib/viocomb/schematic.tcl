# helpers of the schematic generators under cells/, which keep their sizes in
# the global sizes, their symbols in the global parts and their pin labels in
# the global labels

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

# two-pin kit symbols: pin 1 at (0,-30), pin 2 at (0,30)
proc two_terminal {symbol name x y plus minus properties} {
    global parts
    lappend parts "C {sg13g2_pr/$symbol.sym} $x $y 0 0 {name=$name\n$properties}"
    label $x [expr {$y - 30}] $plus
    label $x [expr {$y + 30}] $minus
}

proc resistor {model name x y plus minus} {
    two_terminal $model $name $x $y $plus $minus "w=[size $name w]\nl=[size $name l]\nmodel=$model\nbody=vss\nspiceprefix=X\nb=0\nm=1\n"
}

proc capacitor {name x y top bottom} {
    two_terminal cap_cmim $name $x $y $top $bottom "model=cap_cmim\nw=[size $name w]\nl=[size $name l]\nm=1\nspiceprefix=X"
}
