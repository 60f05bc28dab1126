* spiral_cell stand-in for the bench test: 2 ohm and 250 pH in series, no capacitance
.subckt spiral_cell la lb vss
rs la mid 2
ls mid lb 250p
.ends
