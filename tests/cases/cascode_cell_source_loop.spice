* parses, but two sources in parallel leave no operating point
.subckt cascode_cell in out bias cas gnd
r1 in gnd 50
v1 out gnd 1
v2 out gnd 2
.ends
