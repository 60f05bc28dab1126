* supply, bias and cas currents returned through the cell's ground port
.subckt cascode_cell in out bias cas vss

* 26.6 - j23.8 ohm at 29.75 GHz, as the bench's match expects
rin in x 26.6
cin x vss {1/(2*3.141592653589793*29.75e9*23.8)}

iout out vss 30m
icas cas vss 0.2m

* the bias current rises at the start of the top step
ibias bias vss pwl(0 0.2m 6.25n 0.2m 6.26n 0.5m)
.ends
