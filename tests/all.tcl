package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set log [file join $root build tests tcltest.out]
file mkdir [file dirname $log]
file delete $log

# KLayout runs of the tests, one at a time, keep the kit's PCell modules here
set env(TMPDIR) [file join $root build tests tmp]
file mkdir $env(TMPDIR)

tcltest::configure -singleproc 1 -verbose {error} -outfile $log -errfile $log
if {[llength $argv]} {
    tcltest::configure -match $argv
}

# misses: failing cases that stay in, listed with their reason
set misses [dict create]
set channel [open [file join $here misses.txt]]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $channel

source [file join $here lib.tcl]
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set total $tcltest::numTests(Total)
set skipped $tcltest::numTests(Skipped)
tcltest::configure -outfile stdout -errfile stderr
set channel [open $log]
set report [read $channel]
close $channel
set failed [regexp -all -inline -line {^==== (\S+) FAILED$} $report]
set failed_names {}
foreach {line name} $failed { lappend failed_names $name }

puts $report
set unlisted 0
foreach name $failed_names {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "FAILED: $name"
        incr unlisted
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failed_names && [llength $argv] == 0} {
        puts "listed miss passes now: $name"
    }
}
set nfailed [llength $failed_names]
puts "[expr {$total - $skipped - $nfailed}] passed, $nfailed failed"
exit [expr {$unlisted > 0}]
