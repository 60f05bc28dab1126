* the bias stand-in holds the bias line and the cascode reference at vbias and vcas, which
* characterise.tcl sets at each corner so that the cells sit at the bias chain's operating point.
* Both lines are decoupled by 0.6 pF, as CB and CC decouple them in the chain, because the
* cascode base's termination sets the cell's Cout and gain: 10 pF on the bias line and none on
* cas gave 3.7 fF more Cout and 0.4 dB less Psat than the chain at slow_low.
.subckt bias_standin bias cas
vbiasref biasref 0 {vbias}
rhelper biasref bias 20
chelper bias 0 0.6p
vcasref casref 0 {vcas}
rcasref casref cas 200
ccas cas 0 0.6p
.ends
