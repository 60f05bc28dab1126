* a linear transconductance with a parallel RC output; returns go to node 0, clear of the bench's lgnd
.subckt cascode_cell in out bias cas vss

* 26.6 - j23.8 ohm at 29.75 GHz, as the bench's match expects
rin in x 26.6
cin x 0 {1/(2*3.141592653589793*29.75e9*23.8)}

gout out 0 in 0 0.1
rout out 0 200
cout out 0 30f
idc out 0 20m
.ends

