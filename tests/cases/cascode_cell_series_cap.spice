.subckt cascode_cell in out bias cas gnd
r1 in x 10
r2 x gnd 100
c1 x out 2p
.ends
