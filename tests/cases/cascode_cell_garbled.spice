.subckt cascode_cell in out bias cas gnd
r1 out mid 100
* r2 has one node
r2 mid
r3 out cb 1k
.ends
