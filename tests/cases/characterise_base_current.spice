* a cell that loads its bias and cas ports and draws 10 mS times the bias voltage at out
.subckt cascode_cell in out bias cas vss
rin in vss 50
rbias bias vss 10k
rcas cas vss 20k
gout out vss bias vss 0.01
.ends
