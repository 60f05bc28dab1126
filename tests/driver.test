lappend auto_path [file join $root lib]
package require viocomb::equations
source [file join $root benches vsat_driver resonance.tcl]
source [file join $root lib viocomb stress.tcl]

namespace eval driver_test {
    variable cases [file join $::root tests cases]
    variable driver_ports "rfin rfout vcc iref gnd"
}

# the resonance command run as signoff runs it, on a netlist, at a corner
proc driver_test::resonance {name netlist {corner typical}} {
    set folder [file join $::root build tests driver_$name]
    file delete -force $folder
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel [kit_header $corner]
    foreach model {inductor2.lib tm2_line.lib} {
        puts $channel ".include [file join $::root models $model]"
    }
    close $channel
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_NETLIST) $netlist
    set ::env(SIGNOFF_HEADER) $header
    set here [pwd]
    cd $::root
    set status [catch {resonance::main} output]
    cd $here
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} {
        return -code error $output
    }
    set log [resonance::read_file [file join $folder resonance.log]]
    regexp -line {^f_res_ghz = (\S+)$} $log -> f_res
    return $f_res
}

# ---- bringing the combining node out ----

tcltest::test driver-expose {cmb is added to the driver's ports and nothing else changes} -body {
    set text ".subckt vsat_driver rfin rfout vcc iref gnd\nl1 cmb gnd 1n\n.ends\n.subckt other a\n.ends"
    resonance::expose $text vsat_driver cmb
} -result ".subckt vsat_driver rfin rfout vcc iref gnd cmb\nl1 cmb gnd 1n\n.ends\n.subckt other a\n.ends"

tcltest::test driver-expose-no-cell {a netlist without the driver fails} -body {
    resonance::expose ".subckt other a cmb\n.ends" vsat_driver cmb
} -returnCodes error -result {no subcircuit vsat_driver in the netlist}

tcltest::test driver-expose-no-node {a driver without a combining node fails} -body {
    resonance::expose ".subckt vsat_driver rfin rfout vcc iref gnd\nl1 cmbx gnd 1n\n* cmb\n.ends" vsat_driver cmb
} -returnCodes error -result {no net cmb inside vsat_driver}

tcltest::test driver-expose-port {a driver with cmb as a port already fails} -body {
    resonance::expose ".subckt vsat_driver rfin cmb\nl1 cmb 0 1n\n.ends" vsat_driver cmb
} -returnCodes error -result {cmb is a port of vsat_driver already}

# ---- the crossing ----

tcltest::test driver-resonance-hand {1 nH with 28.145 fF at the combining node crosses at 30.0 GHz by hand} -body {
    set f [driver_test::resonance lc [file join $driver_test::cases resonance_lc.spice]]
    expr {abs($f - 30.0) <= 0.03 ? "ok" : $f}
} -result ok

tcltest::test driver-resonance-none {a combining node without a rising crossing fails} -body {
    driver_test::resonance c [file join $driver_test::cases resonance_c.spice]
} -returnCodes error -result {Im(Y22) at cmb does not rise through zero from 10 to 60 GHz}

tcltest::test driver-resonance-missing {a missing netlist fails} -body {
    driver_test::resonance missing [file join $driver_test::cases no_such_driver.spice]
} -returnCodes error -match glob -result {couldn't open *no_such_driver.spice*}

# ---- the comparison's limit ----

tcltest::test driver-resonance-limit {the prediction within 10 % of the crossing passes, just past it fails, both signs} -body {
    list [viocomb::equations::resonance_within 32.9 30.0] [viocomb::equations::resonance_within 33.1 30.0] \
        [viocomb::equations::resonance_within 27.1 30.0] [viocomb::equations::resonance_within 26.9 30.0]
} -result {1 0 1 0}

tcltest::test driver-resonance-garbled {a figure that is not a positive number fails} -body {
    list [catch {viocomb::equations::resonance_within 33 none} one] $one \
        [catch {viocomb::equations::resonance_within 0 30} two] $two
} -result {1 {simulated: not a number: 'none'} 1 {predicted: must be positive, got 0.0}}

# ---- the chain in place ----

tcltest::test driver-stress-nested {the chain inside the driver maps its ports to the deck's nets and its own nets under its path} -body {
    set netlist ".subckt bias_chain iref vcc bias cas vss\nxm1 bias iref vss vss sg13_lv_nmos w=1u l=1u\n.ends\n.subckt vsat_driver rfin rfout vcc iref gnd\nxb iref vcc bias cas gnd bias_chain\n.ends"
    set deck "title\nxdut in out supply ref 0 vsat_driver\n.end"
    viocomb::stress::nested $deck $netlist bias_chain vsat_driver
} -result {{xdut.xb {iref ref vcc supply bias xdut.bias cas xdut.cas vss 0}}}

tcltest::test driver-stress-nested-none {a driver without the chain fails} -body {
    set netlist ".subckt bias_chain iref vcc bias cas vss\n.ends\n.subckt vsat_driver rfin rfout vcc iref gnd\nr1 rfin gnd 50\n.ends"
    viocomb::stress::nested "title\nxdut a b c d 0 vsat_driver\n.end" $netlist bias_chain vsat_driver
} -returnCodes error -result {no instance of bias_chain in vsat_driver}

tcltest::test driver-stress-nested-ports {a chain instance with a port short fails} -body {
    set netlist ".subckt bias_chain iref vcc bias cas vss\n.ends\n.subckt vsat_driver rfin rfout vcc iref gnd\nxb iref vcc bias gnd bias_chain\n.ends"
    viocomb::stress::nested "title\nxdut a b c d 0 vsat_driver\n.end" $netlist bias_chain vsat_driver
} -returnCodes error -result {vsat_driver: xb: 4 nets for the 5 ports of bias_chain}

# ---- the written driver ----

# the writer's sizes of the VSAT driver, as bin/viocomb write makes them
proc driver_test::sizes {} {
    package require viocomb::writer
    package require viocomb::band
    set read {{file} { viocomb::equations::read_file [file join $::root {*}$file] }}
    set rating [viocomb::explore::rate [viocomb::equations::read_requirement [file join $::root specs vsat_driver.tcl]] \
        [viocomb::equations::read_tech [file join $::root tech sg13g2_cascode.tcl]] \
        [viocomb::explore::supplies [apply $read {signoff cells.toml}]] \
        [viocomb::explore::read_limits [apply $read {signoff vsat_driver.limits.toml}]] \
        [viocomb::band::read [file join $::root tech sg13g2_cascode_band.tcl]]]
    viocomb::writer::sizes $rating
}

proc driver_test::written {} {
    exec make -C $::root -s netlist
    set file [file join $::root build tests driver_written.spice]
    set channel [open $file w]
    foreach cell {cascode_cell bias_chain vsat_driver} {
        puts $channel [resonance::read_file [file join $::root build netlist $cell.spice]]
    }
    close $channel
    return $file
}

tcltest::test driver-resonance-written {the writer's tank resonance lies within 10 % of the crossing at slow_low, and 10.1 % above it does not} -body {
    set measured [driver_test::resonance written [driver_test::written] slow_low]
    set predicted [expr {1e-9*[dict get [driver_test::sizes] figures f_res]}]
    puts [format "tank resonance at slow_low: writer %.2f GHz, Im(Y22) crossing %.2f GHz, %.1f %% apart" \
        $predicted $measured [expr {100*($predicted - $measured)/$measured}]]
    list [viocomb::equations::resonance_within $predicted $measured] \
        [viocomb::equations::resonance_within [expr {1.101*$measured}] $measured]
} -result {1 0}

tcltest::test driver-remove {the output match's capacitor is taken off the driver, once} -body {
    set text ".subckt vsat_driver rfin rfout\nXCOUT cmb rfout c\nl1 cmb 0 1n\n.ends\nXCOUT a b c"
    list [resonance::remove $text vsat_driver XCOUT] \
        [catch {resonance::remove ".subckt vsat_driver a\nl1 a 0 1n\n.ends" vsat_driver XCOUT} one] $one \
        [catch {resonance::remove ".subckt vsat_driver a\nXCOUT a 0 c\nxcout a 0 c\n.ends" vsat_driver XCOUT} two] $two
} -result {{.subckt vsat_driver rfin rfout
l1 cmb 0 1n
.ends
XCOUT a b c} 1 {0 instances XCOUT in vsat_driver, one expected} 1 {2 instances XCOUT in vsat_driver, one expected}}
