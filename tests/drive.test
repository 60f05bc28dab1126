# rating at the drive: the drive tables, a cell at a drive between and outside the steps, a
# block's sweep, the margins and the shared load

lappend auto_path [file join $root lib]
package require viocomb::drive

namespace eval drive_test {
    # three steps of 2 dB from -20 dBm at two loads
    variable drive {
        sweep_dbm {-20 -16 2}
        slow_low {
            {94 650} {po_dbm {-6 -4 -3} pin_dbm {-20.5 -18.5 -16.6} icc_ma {8 10 14}}
            {117 650} {po_dbm {-5 -3.5 -3.2} pin_dbm {-20.4 -18.4 -16.5} icc_ma {8 9 12}}
        }
    }
}

proc drive_test::local {script} {
    apply [list {} $script ::drive_test]
}

proc drive_test::entry {key} {
    variable drive
    set table [viocomb::drive::tables $drive slow_low]
    list [dict get $table sweep] [dict get $table loads $key]
}

proc drive_test::cell {key pavs} {
    lassign [entry $key] sweep entry
    set found [viocomb::drive::at $sweep $entry $pavs]
    list [format %.4f [viocomb::equations::dbm [dict get $found po_w]]] [format %.4f [expr {1e3*[dict get $found icc_a]}]]
}

# a cell at a drive

tcltest::test drive-at-between {halfway between two steps: Po linear in dB, the current in mA, with unequal neighbours rising by 2 and by 1 dB} -body {drive_test::local {
    list [cell {94 650} -19] [cell {94 650} -17] [cell {94 650} -16.5]
}} -result {{-5.0000 9.0000} {-3.5000 12.0000} {-3.2500 13.0000}}

tcltest::test drive-at-falling {neighbours that fall are read in the same way, at both loads} -body {drive_test::local {
    variable drive
    set falling $drive
    dict set falling slow_low {94 650} po_dbm {-3 -4 -6}
    dict set falling slow_low {94 650} icc_ma {14 10 8}
    set table [viocomb::drive::tables $falling slow_low]
    set found [viocomb::drive::at [dict get $table sweep] [dict get $table loads {94 650}] -17]
    list [format %.4f [viocomb::equations::dbm [dict get $found po_w]]] [format %.4f [expr {1e3*[dict get $found icc_a]}]] [cell {117 650} -17]
}} -result {-5.0000 9.0000 {-3.3500 10.5000}}

tcltest::test drive-at-ends {at the first and last step the entries themselves; below the first the cell is linear, with the first step's current} -body {drive_test::local {
    list [cell {94 650} -20] [cell {94 650} -16] [cell {94 650} -30]
}} -result {{-6.0000 8.0000} {-3.0000 14.0000} {-16.0000 8.0000}}

tcltest::test drive-at-above {a drive 0.01 dB above the data's last step fails naming the drive; one at it does not} -body {drive_test::local {
    lassign [entry {94 650}] sweep entry
    list [catch {viocomb::drive::at $sweep $entry -15.99} message] $message [catch {viocomb::drive::at $sweep $entry -16.0}]
}} -result {1 {drive -15.99 dBm a cell lies above the data's -16 dBm} 0}

# the tables

tcltest::test drive-tables-bad {a missing step, a garbled value, a load that is not a pair, no sweep and no corner fail} -body {drive_test::local {
    variable drive
    set short $drive
    dict set short slow_low {94 650} po_dbm {-6 -4}
    set garbled $drive
    dict set garbled slow_low {94 650} icc_ma {8 ten 14}
    set single $drive
    dict set single slow_low {94} [dict get $drive slow_low {94 650}]
    set results {}
    foreach {data corner} [list $short slow_low $garbled slow_low $single slow_low [dict remove $drive sweep_dbm] slow_low $drive slow_high] {
        lappend results [catch {viocomb::drive::tables $data $corner} message] $message
    }
    return $results
}} -result {1 {drive data at slow_low, load 94 650: po_dbm has 2 steps, 3 expected} 1 {drive data at slow_low, load 94 650, icc_ma: not a number: 'ten'} 1 {drive data at slow_low: load '94' is not {rload lload}} 1 {drive data: no sweep_dbm} 1 {drive data: no corner slow_high}}

tcltest::test drive-sweep {the block's sweep: whole steps from -20 dBm and the top, on the grid or off it; a top below the start fails} -body {drive_test::local {
    list [viocomb::drive::sweep -14] [viocomb::drive::sweep -15] [catch {viocomb::drive::sweep -21} message] $message
}} -result {{-20.0 -18.0 -16.0 -14.0} {-20.0 -18.0 -16.0 -15.0} 1 {pavs_max_dbm: -21 dBm is below the sweep's start, -20 dBm}}

# a block

# four cells behind an input network of 0.5 and an output network of 0.8, at 2.2 V with 3 mA of
# chain: at -14 dBm each cell gets -14 - 3.01 - 6.02 = -23.03 dBm, below the data, so it is linear:
# Po = -6 - 3.03 = -9.03 dBm a cell, four cells 0.8 x 4 x 0.1250 mW = 0.4000 mW (-3.979 dBm),
# PDC = 2.2 x (4 x 8 + 3) mA = 77.0 mW, PAE = (0.4000 - 0.0398)/77.0 = 0.4678 %
tcltest::test drive-block-hand {four cells in the linear region against the hand calculation} -body {drive_test::local {
    lassign [entry {94 650}] sweep entry
    set found [viocomb::drive::block $sweep [list [dict create count 4 eta 0.5 entry $entry]] 0.8 2.2 3e-3 {-14}]
    dict map {name value} $found { format %.3f $value }
}} -result {psat_dbm -3.979 pae_pct 0.468 gain_db 10.021}

# one cell at -17 dBm of a block with no networks: Po -3.5 dBm, 12 mA at 2 V and no chain, PAE
# (0.44668 - 0.01995)/24 = 1.7780 %; at -16 dBm -3.0 dBm and 14 mA: (0.50119 - 0.02512)/28 = 1.7003 %
tcltest::test drive-block-greatest {Psat and peak PAE are the greatest over the sweep, found last or first} -body {drive_test::local {
    lassign [entry {94 650}] sweep entry
    set stages [list [dict create count 1 eta 1.0 entry $entry]]
    set rising [viocomb::drive::block $sweep $stages 1.0 2.0 0.0 {-17 -16}]
    set falling [viocomb::drive::block $sweep $stages 1.0 2.0 0.0 {-16 -17}]
    lmap found [list $rising $falling] { list [format %.4f [dict get $found psat_dbm]] [format %.4f [dict get $found pae_pct]] }
}} -result {{-3.0000 1.7780} {-3.0000 1.7780}}

# a driver cell before one output cell on one load: at -17 dBm the driver gives -3.5 dBm, which
# through 0.5 drives the output cell at -6.51 dBm, above the data's -16 dBm
tcltest::test drive-block-cascade-above {an output stage driven above the data fails naming the drive} -body {drive_test::local {
    lassign [entry {94 650}] sweep entry
    set stages [list [dict create count 1 eta 1.0 entry $entry] [dict create count 1 eta 0.5 entry $entry]]
    list [catch {viocomb::drive::block $sweep $stages 1.0 2.0 0.0 {-17}} message] $message
}} -result {1 {drive -6.51 dBm a cell lies above the data's -16 dBm}}

# margins and the shared load

# 10 log10(18/(15 x 1.15)) = 0.1848 dB, 10 log10(20.7/17.25) = 0.7918 dB
tcltest::test drive-margins-orders {the least margin over the corners and fields, Psat or PAE the smaller, in both orders of the corners} -body {drive_test::local {
    set a {slow_low {psat_dbm 14.5 pae_pct 20.0 gain_db 12} slow_high {psat_dbm 14.8 pae_pct 18.0 gain_db 12}}
    set b {slow_low {psat_dbm 14.1 pae_pct 21.0 gain_db 12} slow_high {psat_dbm 14.6 pae_pct 20.7 gain_db 12}}
    set results {}
    foreach figures [list $a [dict create slow_high [dict get $a slow_high] slow_low [dict get $a slow_low]] $b] {
        lappend results [dict map {name value} [viocomb::drive::margins $figures 13 15] { format %.4f $value }]
    }
    return $results
}} -result {{psat_db 0.5000 pae_db 0.1848 least 0.1848} {psat_db 0.5000 pae_db 0.1848 least 0.1848} {psat_db 0.1000 pae_db 0.7918 least 0.1000}}

tcltest::test drive-choose-orders {the load of the largest least margin whichever order the loads come in, the first of equal ones} -body {drive_test::local {
    set margins {{94 650} {least 0.10} {117 650} {least 0.18} {146 650} {least -0.2}}
    set reversed [dict create]
    foreach key [lreverse [dict keys $margins]] { dict set reversed $key [dict get $margins $key] }
    list [viocomb::drive::choose $margins] [viocomb::drive::choose $reversed] \
        [viocomb::drive::choose {{94 650} {least 0.18} {117 650} {least 0.18}}] [catch {viocomb::drive::choose {}} message] $message
}} -result {{117 650} {117 650} {94 650} 1 {no load to choose from}}
