* the bias stand-in holds the bias line and the cascode reference at vbias and vcas, which
* characterise.tcl sets at each corner so that the cells sit at the bias chain's operating point.
* A run on the bias chain itself takes some 14 times longer (about 6 minutes against 26 s),
* because of the chain's MOS devices.
.subckt bias_standin bias cas
vbiasref biasref 0 {vbias}
rhelper biasref bias 20
chelper bias 0 10p
vcasref casref 0 {vcas}
rcasref casref cas 200
.ends
