set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc kit_header {{corner typical}} {
    set table {
        typical {tt typ 2.4}
        slow_low {ss wcs 2.2}
        fast_high {ff bcs 2.6}
    }
    lassign [dict get $table $corner] mos other vdd
    set header {}
    lappend header ".lib $::models/cornerMOSlv.lib mos_$mos"
    foreach {file section} {cornerRES.lib res cornerCAP.lib cap cornerHBT.lib hbt} {
        lappend header ".lib $::models/$file ${section}_$other"
    }
    lappend header ".temp 27" ".param vdd=$vdd"
    return [join $header \n]
}

# a bench deck run as sign-off runs it, with its cell replaced by a test circuit
proc run_bench {name deck dut {corner typical} {edits {}}} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open $deck]
    set lines [split [read $channel] \n]
    close $channel
    set body [join [lrange $lines 1 end] \n]
    foreach {from to} $edits {
        set body [string map [list $from $to] $body]
    }
    foreach include [glob -nocomplain -directory [file dirname $deck] *.inc] {
        file copy $include $folder
    }
    set text [lindex $lines 0]\n[kit_header $corner]\n
    if {$dut ne ""} {
        append text ".include [file normalize $dut]\n"
    }
    append text $body\n
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set here [pwd]
    cd $folder
    set status [catch {
        exec env PDK=ihp-sg13g2 ngspice -b run.sp << "" > run.log 2>@1
    } message]
    cd $here
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    set figures [dict create]
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        dict set figures $key $value
    }
    set errors [regexp -all -inline -line {^.*[Ee]rror.*$} $log]
    return [dict create figures $figures errors $errors log $log status $status]
}

# the netlist as make builds it
proc netlist {cell} {
    exec make -C $::root -s build/netlist/$cell.spice
    return [file join $::root build netlist $cell.spice]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}
