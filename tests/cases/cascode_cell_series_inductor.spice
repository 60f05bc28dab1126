* returns go to node 0, clear of the bench's lgnd
.subckt cascode_cell in out bias cas gnd
r1 in x 10
r2 x 0 100
l1 x out 0.1n
.ends
