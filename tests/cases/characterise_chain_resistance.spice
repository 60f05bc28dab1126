* the bias chain's lines from ideal sources, cas behind 300 ohm and bias behind 5 ohm
.subckt bias_chain iref vcc bias cas vss
riref iref vss 14k
rvcc vcc vss 1k
vbias biasref vss 0.9
rbias biasref bias 5
vcas casref vss 1.6
rcas casref cas 300
.ends
