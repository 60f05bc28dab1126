source [file join $root benches cascode_cell mismatch.tcl]

proc rounded {statistics} {
    dict map {key value} $statistics { format %.4f $value }
}

# hand figures: mean 2.5, sigma sqrt(5/3) = 1.2910; for {2 -7 9 3}, sigma sqrt(130.75/3) = 6.6018
tcltest::test mismatch-statistics {mean, sample sigma, least and greatest} -body {
    rounded [mismatch::statistics {1 2 3 4}]
} -result {mean 2.5000 sigma 1.2910 least 1.0000 greatest 4.0000}

tcltest::test mismatch-statistics-reversed {the same figures from the values in the other order} -body {
    rounded [mismatch::statistics {4 3 2 1}]
} -result {mean 2.5000 sigma 1.2910 least 1.0000 greatest 4.0000}

tcltest::test mismatch-statistics-inner {least and greatest found away from the ends} -body {
    rounded [mismatch::statistics {2 -7 9 3}]
} -result {mean 1.7500 sigma 6.6018 least -7.0000 greatest 9.0000}

tcltest::test mismatch-statistics-one {one value gives no spread} -body {
    mismatch::statistics {8.9}
} -returnCodes error -result {1 values; a spread needs two at least}

tcltest::test mismatch-statistics-garbled {a value that is no number fails} -body {
    mismatch::statistics {8.9 9,1}
} -returnCodes error -result {not a number: '9,1'}

tcltest::test mismatch-parse {each figure is read from its line} -body {
    mismatch::parse "step 0\ns21_db = 11.5\ns11_db = -7.4\nmu_min = 1.08\n" {s21_db s11_db mu_min}
} -result {s21_db 11.5 s11_db -7.4 mu_min 1.08}

tcltest::test mismatch-parse-missing {a figure that the run did not print fails} -body {
    mismatch::parse "s21_db = 11.5\n" {s21_db mu_min}
} -returnCodes error -result {mu_min: printed 0 times, once expected}

tcltest::test mismatch-parse-twice {a figure printed twice fails} -body {
    mismatch::parse "ic_ma = 8.9\nic_ma = 9.1\n" {ic_ma}
} -returnCodes error -result {ic_ma: printed 2 times, once expected}

tcltest::test mismatch-parse-nan {a figure printed as nan fails} -body {
    mismatch::parse "psat_dbm = nan\n" {psat_dbm}
} -returnCodes error -result {psat_dbm: not a number: 'nan'}

tcltest::test mismatch-deck {the deck holds the mismatch sections, the seed and both netlists} -body {
    set text [mismatch::deck [file join $root benches cascode_cell dc.sp] models {cell.spice chain.spice} 7301]
    list [regexp -all -line {^\.lib models/corner(MOSlv|RES|CAP|HBT)\.lib (mos|res|cap|hbt)_tt_mismatch$} $text] \
        [regexp -all -line {^\.lib models/corner(RES|CAP|HBT)\.lib (res|cap|hbt)_typ_mismatch$} $text] \
        [regexp -line {^\.option seed=7301$} $text] [regexp -line {^\.param vdd=2.2$} $text] \
        [regexp -line "^\\.include [file normalize cell.spice]\$" $text] \
        [regexp -line "^\\.include [file normalize chain.spice]\$" $text] \
        [regexp -line {^xchain iref chain_vcc bias cas 0 bias_chain$} $text]
} -result {1 3 1 1 1 1 1}

tcltest::test mismatch-missing-netlist {a missing extracted netlist fails} -body {
    mismatch::run $root [file join $root build tests mismatch] [list [netlist cascode_cell] [file join $root tests cases nothing.spice]] 7301 2 2 1
} -returnCodes error -match glob -result {no extracted netlist at *nothing.spice*}

tcltest::test mismatch-failed-run {a run whose netlist has no cell fails with its log named} -body {
    mismatch::run $root [file join $root build tests mismatch] [list [file join $root tests cases cascode_cell_garbled.spice] [file join $root tests cases bias_chain_ideal.spice]] 7301 2 0 2
} -returnCodes error -match glob -result {*run.log: ic_ma: printed 0 times, once expected}
