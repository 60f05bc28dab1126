bias_chain output resistance of cas and the bias line
* the chain alone on its supply, with 100 uA drawn first from cas and then from the bias line
vcc vcc 0 {vdd}
iiref 0 iref 100u
xchain iref vcc bias cas 0 bias_chain
icas cas 0 dc 0
ibias bias 0 dc 0

.control
set num_threads=1
* every op is a plot of its own, so the quiescent voltages are kept as variables
op
let cas_v = v(cas)
let bias_v = v(bias)
echo cas_v = $&cas_v
echo bias_v = $&bias_v
set cas_quiescent = $&cas_v
set bias_quiescent = $&bias_v
alter icas dc = 100e-6
op
let rcas_ohm = ($cas_quiescent - v(cas))/100e-6
echo rcas_ohm = $&rcas_ohm
alter icas dc = 0
alter ibias dc = 100e-6
op
let rbias_ohm = ($bias_quiescent - v(bias))/100e-6
echo rbias_ohm = $&rbias_ohm
.endc
.end
