* the bias chain's ports held by ideal sources: 0.9 V bias, 1.6 V cas, 1 kohm from vcc
.subckt bias_chain iref vcc bias cas vss
riref iref vss 14k
rvcc vcc vss 1k
vbias bias vss 0.9
vcas cas vss 1.6
.ends
