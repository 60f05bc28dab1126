package require Tcl 8.6
package require math::complexnumbers

namespace eval viocomb::classifier {
    namespace export read read_touchstone read_ngspice difference spread coupling_spread \
        isolation active_reflections classify_point classify worst
    namespace import ::math::complexnumbers::*

    # equal coefficients: the balance rows of the specification, or a difference below -40 dB
    variable magnitude_db 0.2
    variable phase_deg 2.0
    variable negligible 0.01

    variable isolation_db -20.0

    # magnitudes under -180 dB are the rounding noise of an exact zero and have no phase
    variable zero 1e-9

    # a spread of 0.02 moves the port voltage a (1 + gamma) of a near-matched combiner
    # by less than 0.2 dB and 1.2 degrees
    variable operation 0.02

    variable units {hz 1.0 khz 1e3 mhz 1e6 ghz 1e9}
}

proc viocomb::classifier::read_text {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "$file: cannot be read"
    }
    set channel [open $file]
    set text [::read $channel]
    close $channel
    return $text
}

proc viocomb::classifier::value {where text {infinite 0}} {
    if {![string is double -strict $text] || [string match -nocase *nan* $text]
            || (!$infinite && [string match -nocase *inf* $text])} {
        error "$where: not a number: '$text'"
    }
    expr {double($text)}
}

# S-parameters of a file: .sNp is Touchstone 1, anything else ngspice wrdata output
proc viocomb::classifier::read {file} {
    if {[regexp -nocase {\.s(\d+)p$} $file -> ports]} {
        return [read_touchstone $file [scan $ports %d]]
    }
    read_ngspice $file
}

# one S-matrix of the numbers of a block, in Touchstone order
proc viocomb::classifier::matrix {numbers ports format} {
    set pairs {}
    foreach {first second} $numbers {
        switch $format {
            ri { lappend pairs [complex $first $second] }
            ma { lappend pairs [polar_degrees $first $second] }
            db { lappend pairs [polar_degrees [expr {10**($first/20.0)}] $second] }
        }
    }

    # a two-port is written by columns, S11 S21 S12 S22
    if {$ports == 2} {
        set pairs [list [lindex $pairs 0] [lindex $pairs 2] [lindex $pairs 1] [lindex $pairs 3]]
    }
    set rows {}
    for {set row 0} {$row < $ports} {incr row} {
        lappend rows [lrange $pairs [expr {$row*$ports}] [expr {($row + 1)*$ports - 1}]]
    }
    return $rows
}

proc viocomb::classifier::polar_degrees {magnitude degrees} {
    set radians [expr {$degrees*acos(-1)/180.0}]
    complex [expr {$magnitude*cos($radians)}] [expr {$magnitude*sin($radians)}]
}

proc viocomb::classifier::read_touchstone {file ports} {
    variable units
    if {$ports < 1} {
        error "$file: a Touchstone file holds at least one port"
    }
    set text [read_text $file]
    set options {}
    set frequencies {}
    set matrices {}
    set block {}
    set row_values [expr {2*$ports}]
    set block_values [expr {1 + 2*$ports*$ports}]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$file line $number"
        set line [string trim [lindex [split $line !] 0]]
        if {$line eq ""} continue

        # option line
        if {[string index $line 0] eq "#"} {
            if {$options ne ""} {
                error "$where: a second option line"
            }
            set options [dict create unit ghz format ma resistance 50.0]
            set tokens [regexp -all -inline {\S+} [string tolower [string range $line 1 end]]]
            for {set index 0} {$index < [llength $tokens]} {incr index} {
                set token [lindex $tokens $index]
                if {[dict exists $units $token]} {
                    dict set options unit $token
                } elseif {$token in {ri ma db}} {
                    dict set options format $token
                } elseif {$token eq "s"} {
                } elseif {$token in {y z g h}} {
                    error "$where: [string toupper $token]-parameters, only S-parameters are read"
                } elseif {$token eq "r"} {
                    incr index
                    dict set options resistance [value "$where, reference resistance" [lindex $tokens $index]]
                } else {
                    error "$where: unknown option '$token'"
                }
            }
            continue
        }
        if {[string index $line 0] eq "\["} {
            error "$where: Touchstone 2 keyword $line, only Touchstone 1 is read"
        }
        if {$options eq ""} {
            error "$where: data before the option line"
        }

        # data: every row of a matrix of three or more ports starts a line
        set numbers {}
        foreach token [regexp -all -inline {\S+} $line] {
            lappend numbers [value $where $token [expr {[dict get $options format] eq "db"}]]
        }
        set before [llength $block]
        if {$before == 0} {
            set start $where
        }
        lappend block {*}$numbers
        set after [llength $block]
        if {$after > $block_values} {
            error "$where: more values than a block of $ports ports holds"
        }
        set first [expr {(max($before, 1) - 1)/$row_values}]
        set last [expr {($after - 2)/$row_values}]
        if {$ports > 2 && $after > 1 && $first != $last} {
            error "$where: the line holds parts of two matrix rows of $ports ports"
        }
        if {$ports <= 2 && $after != $block_values} {
            error "$where: [llength $numbers] values, a line of $ports ports holds $block_values"
        }
        if {$after == $block_values} {
            set frequency [expr {[lindex $block 0]*[dict get $units [dict get $options unit]]}]
            if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
                error "$start: frequency [lindex $block 0] is not above the one before"
            }
            lappend frequencies $frequency
            lappend matrices [matrix [lrange $block 1 end] $ports [dict get $options format]]
            set block {}
        }
    }
    if {$options eq ""} {
        error "$file: no option line"
    }
    if {[llength $block]} {
        error "$file: truncated, the last block holds [llength $block] of $block_values values"
    }
    if {![llength $frequencies]} {
        error "$file: no data"
    }
    dict create file $file ports $ports resistance [dict get $options resistance] \
        frequencies $frequencies matrices $matrices
}

# wrdata with wr_singlescale and wr_vecnames: frequency, then re and im of every s_i_j
proc viocomb::classifier::read_ngspice {file} {
    set text [read_text $file]
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines $number [regexp -all -inline {\S+} $line]
        }
    }
    if {![llength $lines]} {
        error "$file: empty"
    }

    # header
    lassign $lines number header
    set count [llength $header]
    if {$count < 3 || $count % 2 == 0 || [lindex $header 0] ne "frequency"} {
        error "$file line $number: not a wrdata header of frequency and s_i_j vectors"
    }
    set columns [dict create]
    set ports 0
    set index 0
    foreach {real imaginary} [lrange $header 1 end] {
        if {$real ne $imaginary || ![regexp {^s_(\d+)_(\d+)$} $real -> row column]
                || $row == 0 || $column == 0} {
            error "$file line $number: '$real $imaginary' is not the pair of columns of a vector s_i_j"
        }
        scan $row %d row
        scan $column %d column
        if {[dict exists $columns $row,$column]} {
            error "$file line $number: s_${row}_$column twice"
        }
        dict set columns $row,$column $index
        set ports [expr {max($ports, $row, $column)}]
        incr index
    }
    for {set row 1} {$row <= $ports} {incr row} {
        for {set column 1} {$column <= $ports} {incr column} {
            if {![dict exists $columns $row,$column]} {
                error "$file: no s_${row}_$column, $ports ports need [expr {$ports*$ports}] vectors"
            }
        }
    }

    # rows
    set frequencies {}
    set matrices {}
    foreach {number line} [lrange $lines 2 end] {
        set where "$file line $number"
        if {[llength $line] != [llength $header]} {
            error "$where: [llength $line] values, the header names [llength $header] columns"
        }
        set numbers [lmap token $line {value $where $token}]
        set frequency [lindex $numbers 0]
        if {[llength $frequencies] && $frequency <= [lindex $frequencies end]} {
            error "$where: frequency $frequency is not above the one before"
        }
        set rows {}
        for {set row 1} {$row <= $ports} {incr row} {
            set cells {}
            for {set column 1} {$column <= $ports} {incr column} {
                set at [expr {1 + 2*[dict get $columns $row,$column]}]
                lappend cells [complex [lindex $numbers $at] [lindex $numbers $at+1]]
            }
            lappend rows $cells
        }
        lappend frequencies $frequency
        lappend matrices $rows
    }
    if {![llength $frequencies]} {
        error "$file: no data rows"
    }
    dict create file $file ports $ports resistance {} frequencies $frequencies matrices $matrices
}

proc viocomb::classifier::element {matrix row column} {
    lindex $matrix [expr {$row - 1}] [expr {$column - 1}]
}

# magnitude ratio in dB, phase in degrees, magnitude of the difference, and the
# excess over the tolerance (two values are equal when it is at most 1)
proc viocomb::classifier::difference {a b} {
    variable magnitude_db
    variable phase_deg
    variable negligible
    variable zero
    set ma [mod $a]
    set mb [mod $b]
    if {$ma < $zero || $mb < $zero} {
        set db [expr {$ma < $zero && $mb < $zero ? 0.0 : Inf}]
        set deg 0.0
    } else {
        set db [expr {abs(20*log10($ma/$mb))}]
        set deg [expr {abs(fmod([arg $a]*180/acos(-1) - [arg $b]*180/acos(-1) + 540.0, 360.0) - 180)}]
    }
    set distance [mod [- $a $b]]
    set excess [expr {min($distance/$negligible, max($db/$magnitude_db, $deg/$phase_deg))}]
    dict create db $db deg $deg distance $distance excess $excess
}

# the most different pair of a dict of port to value by a key of difference; the first of equal ones
proc viocomb::classifier::spread {values {key excess}} {
    set worst {}
    set ports [dict keys $values]
    foreach first $ports {
        foreach second [lrange $ports [expr {[lsearch -exact $ports $first] + 1}] end] {
            set pair [difference [dict get $values $first] [dict get $values $second]]
            if {$worst eq "" || [dict get $pair $key] > [dict get $worst $key]} {
                set worst [dict replace $pair ports [list $first $second]]
            }
        }
    }
    return $worst
}

# least of the greatest excess over every one-to-one pairing of two lists
proc viocomb::classifier::pairing {first second {bound Inf}} {
    if {![llength $first]} {
        return [dict create excess 0.0 worst {}]
    }
    set head [lindex $first 0]
    set best [dict create excess Inf worst {}]
    set index 0
    foreach candidate $second {
        set pair [difference $head $candidate]
        set excess [dict get $pair excess]
        if {$excess < min($bound, [dict get $best excess])} {
            set rest [pairing [lrange $first 1 end] [lreplace $second $index $index] \
                [expr {min($bound, [dict get $best excess])}]]
            set total [expr {max($excess, [dict get $rest excess])}]
            if {$total < [dict get $best excess]} {
                set worst [expr {$excess >= [dict get $rest excess] ? $pair : [dict get $rest worst]}]
                set best [dict create excess $total worst $worst]
            }
        }
        incr index
    }
    return $best
}

# couplings: every input must see the same set of couplings to the other inputs
proc viocomb::classifier::coupling_spread {matrix inputs} {
    set worst {}
    foreach first $inputs {
        foreach second [lrange $inputs [expr {[lsearch -exact $inputs $first] + 1}] end] {
            set couplings {}
            foreach port [list $first $second] {
                set list {}
                foreach other $inputs {
                    if {$other != $port} {
                        lappend list [element $matrix $port $other]
                    }
                }
                lappend couplings $list
            }
            set match [pairing {*}$couplings]
            set pair [dict get $match worst]
            if {$pair eq ""} {
                set pair [dict create db Inf deg Inf distance Inf excess Inf]
            }
            if {$worst eq "" || [dict get $match excess] > [dict get $worst excess]} {
                set worst [dict replace $pair ports [list $first $second] excess [dict get $match excess]]
            }
        }
    }
    return $worst
}

# the greatest transmission between two inputs, either direction
proc viocomb::classifier::isolation {matrix inputs} {
    set worst {}
    foreach row $inputs {
        foreach column $inputs {
            if {$row == $column} continue
            set magnitude [mod [element $matrix $row $column]]
            if {$worst eq "" || $magnitude > [dict get $worst magnitude]} {
                set worst [dict create magnitude $magnitude ports [list $row $column]]
            }
        }
    }
    dict set worst db [expr {[dict get $worst magnitude] > 0 ? 20*log10([dict get $worst magnitude]) : -Inf}]
    return $worst
}

# equation 3.1 with equal incident waves and a matched load: gamma_i = sum over inputs j of S_ij
proc viocomb::classifier::active_reflections {matrix inputs} {
    set gammas [dict create]
    foreach row $inputs {
        set sum [complex 0 0]
        foreach column $inputs {
            set sum [+ $sum [element $matrix $row $column]]
        }
        dict set gammas $row $sum
    }
    return $gammas
}

proc viocomb::classifier::classify_point {matrix output} {
    set ports [llength $matrix]
    set inputs {}
    for {set port 1} {$port <= $ports} {incr port} {
        if {$port != $output} {
            lappend inputs $port
        }
    }
    set reflections [dict create]
    set transmissions [dict create]
    foreach port $inputs {
        dict set reflections $port [element $matrix $port $port]
        dict set transmissions $port [element $matrix $output $port]
    }
    set gammas [active_reflections $matrix $inputs]
    dict create reflections [spread $reflections] transmissions [spread $transmissions] \
        couplings [coupling_spread $matrix $inputs] isolation [isolation $matrix $inputs] \
        operation [spread $gammas distance] gammas $gammas
}

# index of the greatest of a list of numbers, the first of equal ones
proc viocomb::classifier::worst {values} {
    set best 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# labels over every frequency of the data, each with its worst point
proc viocomb::classifier::classify {data {output {}}} {
    variable isolation_db
    variable operation
    set ports [dict get $data ports]
    if {$ports < 3} {
        error "[dict get $data file]: $ports ports, a combiner has at least two inputs and an output"
    }
    if {$output eq ""} {
        set output $ports
    }
    if {![string is integer -strict $output] || $output < 1 || $output > $ports} {
        error "output port $output: the data has ports 1 to $ports"
    }
    set points [lmap matrix [dict get $data matrices] {classify_point $matrix $output}]
    set frequencies [dict get $data frequencies]

    set figures [dict create]
    foreach {name key} {reflections excess transmissions excess couplings excess isolation magnitude operation distance} {
        set index [worst [lmap point $points {dict get $point $name $key}]]
        dict set figures $name [dict replace [dict get [lindex $points $index] $name] \
            frequency [lindex $frequencies $index]]
        if {$name eq "operation"} {
            dict set figures gammas [dict get [lindex $points $index] gammas]
        }
    }
    set symmetric [expr {[dict get $figures reflections excess] <= 1
        && [dict get $figures transmissions excess] <= 1 && [dict get $figures couplings excess] <= 1}]
    set isolated [expr {[dict get $figures isolation db] < $isolation_db}]
    set even [expr {[dict get $figures operation distance] <= $operation}]
    dict create output $output inputs [dict keys [dict get $figures gammas]] symmetric $symmetric isolated $isolated \
        operation [expr {$even ? "even-mode" : "odd-mode"}] figures $figures
}

package provide viocomb::classifier 0.1
