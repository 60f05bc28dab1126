# The extracted netlist has no inductance, so this bench puts the loop inductance of the
# cascode-base bypass (cap_cmim bottom plate to the ground ring) back in series with the
# bypass capacitor and runs the sp deck on the result.

namespace eval loop {}

proc loop::read_file {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# the bypass is the one cap_cmim of the cascode cell whose top plate is on the cas net
proc loop::insert {netlist inductance} {
    set lines [split $netlist \n]
    set found {}
    set index 0
    set inside 0
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name cascode_cell]
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^x\S*\s+(cas(?:__\S+)?)\s+(\S+)\s+cap_cmim\s} $line -> top bottom]} {
            lappend found $index $bottom
        }
        incr index
    }
    if {[llength $found] == 0} {
        error "no cap_cmim with its top plate on cas in cascode_cell"
    }
    if {[llength $found] > 2} {
        error "[expr {[llength $found] / 2}] cap_cmim devices on cas in cascode_cell; one bypass is expected"
    }
    lassign $found index bottom
    set line [lindex $lines $index]
    regexp -nocase {^(x\S*\s+\S+\s+)(\S+)(\s.*)$} $line -> head - tail
    set lines [lreplace $lines $index $index "${head}loop_return$tail" "lloop loop_return $bottom $inductance"]
    return [join $lines \n]
}

proc loop::deck {sp_deck header netlist} {
    set lines [split [read_file $sp_deck] \n]
    set body [join [lrange $lines 1 end] \n]
    return "[lindex $lines 0] with the bypass loop inductance\n.include $header\n.include $netlist\n$body\n"
}

proc loop::main {inductance} {
    set root [pwd]
    set folder $::env(SIGNOFF_DIR)
    set netlist [insert [read_file $::env(SIGNOFF_NETLIST)] $inductance]
    set channel [open [file join $folder loop_cell.spice] w]
    puts $channel $netlist
    close $channel
    set channel [open [file join $folder loop.sp] w]
    puts $channel [deck [file join $root benches cascode_cell sp.sp] $::env(SIGNOFF_HEADER) [file join $folder loop_cell.spice]]
    close $channel

    cd $folder
    set status [catch {exec ngspice -b loop.sp > loop.log 2>@1} message]
    set log [read_file loop.log]
    if {$status || ![regexp -line {^mu_min = (\S+)$} $log -> mu] || [regexp -nocase -line {^\s*error} $log]} {
        puts stderr "loop bench: ngspice failed, see [file join $folder loop.log]"
        exit 1
    }
    puts "mu_min = $mu"
}

if {[info exists argv0] && [file tail $argv0] eq "loop.tcl"} {
    loop::main [lindex $argv 0]
}
