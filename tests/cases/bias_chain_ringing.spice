* a bias line that rings at 1.41 GHz and decays with 200 ns (2 R C), and cells that load neither line
.subckt bias_chain iref vcc bias cas vss
rref iref vss 10k
vbias bias_source vss 0.9
rbias bias_source bias 100k
ctank bias vss 1p
ltank bias block 12.7n
cblock block vss 100p
vcas cas_source vss 1.7
rcas cas_source cas 200
.ends
.subckt cascode_cell in out bias cas gnd
rout out gnd 1k
.ends
