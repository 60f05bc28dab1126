# The driver's output tank: its netlist with the combining node brought out as a port and the
# output match's series capacitor taken off, and the sp deck that finds where Im(Y22) there first
# rises through zero.

namespace eval resonance {
    variable cell vsat_driver
    variable node cmb
    variable match XCOUT
}

proc resonance::read_file {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# the subcircuit's port list with node added; node must be a net inside it
# first and last line of the subcircuit
proc resonance::bounds {lines cell} {
    set start [lsearch -regexp -nocase $lines "^\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "no subcircuit $cell in the netlist"
    }
    set end [lsearch -regexp -nocase -start $start $lines {^\.ends}]
    if {$end < 0} {
        error "subcircuit $cell has no .ends"
    }
    list $start $end
}

proc resonance::expose {netlist cell node} {
    set lines [split $netlist \n]
    lassign [bounds $lines $cell] start end
    set header [lindex $lines $start]
    if {[regexp -nocase "\\s${node}(\\s|\$)" $header]} {
        error "$node is a port of $cell already"
    }
    set used 0
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        if {[regexp -nocase "^\[^*\].*\\s${node}(\\s|\$)" $line]} {
            set used 1
            break
        }
    }
    if {!$used} {
        error "no net $node inside $cell"
    }
    lset lines $start "$header $node"
    join $lines \n
}

# the netlist without the instance named, which must stand inside the subcircuit once
proc resonance::remove {netlist cell name} {
    set lines [split $netlist \n]
    lassign [bounds $lines $cell] start end
    set found [lsearch -all -regexp -nocase [lrange $lines $start $end] "^${name}\\s"]
    if {[llength $found] != 1} {
        error "[llength $found] instances $name in $cell, one expected"
    }
    join [lreplace $lines [expr {$start + $found}] [expr {$start + $found}]] \n
}

proc resonance::main {} {
    variable cell
    variable node
    variable match
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    set netlist [expose [read_file $::env(SIGNOFF_NETLIST)] $cell $node]
    set netlist [remove $netlist $cell $match]
    set channel [open [file join $folder resonance_cell.spice] w]
    puts $channel $netlist
    close $channel
    set lines [split [read_file [file join $root benches vsat_driver resonance.sp]] \n]
    set channel [open [file join $folder resonance.sp] w]
    puts $channel [lindex $lines 0]
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include [file join $folder resonance_cell.spice]"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel

    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b resonance.sp > resonance.log 2>@1} message]
    set log [read_file resonance.log]
    if {$status || [regexp -nocase -line {^\s*error} $log]
            || ![regexp -line {^crossings = (\S+)$} $log -> crossings]
            || ![regexp -line {^f_res_ghz = (\S+)$} $log -> f_res]} {
        error "ngspice failed, see [file join $folder resonance.log]"
    }
    if {$crossings < 1} {
        error "Im(Y22) at $node does not rise through zero from 10 to 60 GHz"
    }
    puts "f_res_ghz = $f_res"
    puts "crossings = $crossings"
}

if {[info exists argv0] && [file tail $argv0] eq "resonance.tcl"} {
    if {[catch {resonance::main} message]} {
        puts stderr "resonance: $message"
        exit 1
    }
}
