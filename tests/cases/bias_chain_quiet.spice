* a bias line held through 1 kohm with 1 pF, settled within a few ns, and cells that load neither line
.subckt bias_chain iref vcc bias cas vss
rref iref vss 10k
vbias bias_source vss 0.9
rbias bias_source bias 1k
cbias bias vss 1p
vcas cas_source vss 1.7
rcas cas_source cas 200
.ends
.subckt cascode_cell in out bias cas gnd
rout out gnd 1k
.ends
