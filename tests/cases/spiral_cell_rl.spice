* spiral_cell stand-in for the bench test: 2 ohm and 250 pH in series, 10 fF across
.subckt spiral_cell la lb vss
rs la mid 2
ls mid lb 250p
cp la vss 10f
.ends
