* the capacitor returns through the gnd port, so the bench's lgnd is in its path
.subckt cascode_cell in out bias cas gnd
r1 in out 10
c1 out gnd 1p
.ends
