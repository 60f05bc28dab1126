* a bias chain with a resistor of one node, so ngspice stops before the operating point
.subckt bias_chain iref vcc bias cas vss
riref iref vss 14k
rvcc vcc vss 1k
vbias bias vss 0.9
vcas cas vss 1.6
rleak cas
.ends
