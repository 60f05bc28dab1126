.subckt cascode_cell in out bias cas gnd
r1 out mid 100
r2 mid gnd 60
r3 out cb 1k
r4 cb gnd 3.7k
.ends
