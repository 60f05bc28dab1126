* spiral_cell stand-in for the bench test: two lossy tanks in series, the 70 GHz one at la
.subckt spiral_cell la lb vss
xa la mid tank_70
xb mid lb tank_120
.ends
.subckt tank_70 a b
l1 a b 200p
c1 a b 25.85f
r1 a b 2k
.ends
.subckt tank_120 a b
l1 a b 200p
c1 a b 8.795f
r1 a b 2k
.ends
