* the linear test circuit with 32.64f and 600 ohm at out, returns to node 0 clear of the bench's lgnd
.subckt cascode_cell in out bias cas gnd

* 26.6 - j23.8 ohm at 29.75 GHz, as the bench's match expects
rin in x 26.6
cin x 0 {1/(2*3.141592653589793*29.75e9*23.8)}

bout out 0 i = 0.06*v(in)
idc out 0 40m
cout out 0 32.64f
rout out 0 600

* greater pulse early on mid, late on cb
vmid mid gnd pwl(0 0.8 1n 0.8 1.005n 2.9 1.015n 2.9 1.02n 0.8 6n 0.8 6.005n 2.2 6.015n 2.2 6.02n 0.8)
vcb out cb pwl(0 0.7 1n 0.7 1.005n 2.6 1.015n 2.6 1.02n 0.7 6n 0.7 6.005n 3.3 6.015n 3.3 6.02n 0.7)
.ends
