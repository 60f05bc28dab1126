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

# a bench deck run as sign-off runs it, with its cells replaced by test circuits (a list of files)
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
    foreach file $dut {
        append text ".include [file normalize $file]\n"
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

# ---- helpers of the passives tests ----

# centreline of the kit's inductor2 PCell at a geometry (um), written by KLayout
proc pcell_segments {w s d nr} {
    set out [file join $::root build tests inductor2_segments_w${w}_s${s}_d${d}_n${nr}.txt]
    file mkdir [file dirname $out]
    file delete $out
    exec env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] \
        klayout -zz -r [file join $::root tests cases inductor2_segments.py] \
        -rd w=$w -rd s=$s -rd d=$d -rd nr=$nr -rd out=$out 2>@1
    return $out
}

# an ngspice deck run in build/tests/NAME, one thread; figures printed as 'name = value'
proc run_spice {name text} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp > run.log 2>@1} message]
    cd $here
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    set figures [dict create]
    foreach {line key value} [regexp -all -inline -line {^(\w+) = ([^,\s]+)} $log] {
        dict set figures $key $value
    }
    set errors [regexp -all -inline -line {^.*[Ee]rror.*$} $log]
    return [dict create figures $figures errors $errors log $log status $status]
}

# a schematic netlisted as the Makefile does, with the repository's cells on
# the symbol path; lvs 1 sets xschem's lvs_ignore variable
proc xschem_netlist {schematic name {lvs 0}} {
    set folder [file join $::root build tests $name]
    file delete -force $folder
    file mkdir $folder [file join $::env(HOME) .xschem]
    set tcl {set top_is_subckt 1; set undo_type memory}
    if {$lvs} { append tcl {; set lvs_ignore 1} }
    set here [pwd]
    cd [file dirname $schematic]
    catch {
        exec env XSCHEM_USER_LIBRARY_PATH=[file join $::root cells] xschem -n -s -q -x \
            --rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc] \
            --tcl $tcl -o $folder [file tail $schematic] 2>@1
    } message
    cd $here
    set netlist [file join $folder [file rootname [file tail $schematic]].spice]
    if {![file exists $netlist]} {
        error "xschem wrote no netlist: $message"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    return $text
}
