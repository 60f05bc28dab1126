* ideal bias and cascode-base sources in place of the chain, for tests of the cell's benches
.subckt bias_chain iref vcc bias cas vss
rref iref vss 10k
vbias bias_source vss 0.9
rbias bias_source bias 20
vcas cas_source vss 1.7
rcas cas_source cas 200
.ends
