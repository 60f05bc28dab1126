* a cell with only its bypass, for the loop bench's own tests
.subckt cascode_cell in out bias cas vss
XC3 cas vss cap_cmim w=10e-6 l=10e-6 m=1
r1 in out 50
.ends
