* the capacitor returns through the ground port, so the bench's lgnd is in its path
.subckt cascode_cell in out bias cas vss
r1 in out 10
c1 out vss 1p
.ends
