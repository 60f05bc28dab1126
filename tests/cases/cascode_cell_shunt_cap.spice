.subckt cascode_cell in out bias cas gnd
r1 in x 10
r2 x gnd 100
r3 x out 10
c1 out gnd 50f
.ends
