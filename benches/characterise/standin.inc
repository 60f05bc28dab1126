* the bias stand-in holds the bias line and the cascode reference at vbias and vcas, which
* characterise.tcl sets at each corner so that the cells sit at the bias chain's operating point.
* Both lines are decoupled by 0.6 pF, as CB and CC decouple them in the chain, because the
* cascode base's termination sets the cell's Cout and gain: 10 pF on the bias line and none on
* cas gave 3.7 fF more Cout and 0.4 dB less Psat than the chain at slow_low.
* The feeds emulate four cells on one chain, whatever ncell is, so that cas and the bias line
* sag under drive as in the driver. The chain's output resistance at slow_low is 306 ohm on cas
* and 5.3 ohm on the bias line (chain_resistance.sp, 100 uA drawn), and ncell cells draw ncell/4
* of the current of four, so each feed is four times the chain's divided by ncell.
.param rcas_chain=306 rbias_chain=5.3
.subckt bias_standin bias cas
vbiasref biasref 0 {vbias}
rhelper biasref bias {4*rbias_chain/ncell}
chelper bias 0 0.6p
vcasref casref 0 {vcas}
rcasref casref cas {4*rcas_chain/ncell}
ccas cas 0 0.6p
.ends
