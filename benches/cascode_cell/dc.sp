cascode_cell dc operating point
vcc vcc 0 {vdd}
xdut in vcc bias cas ret cascode_cell
* the bias chain, and three more cells on its lines as in the driver, each on a supply of its own
xchain iref chain_vcc bias cas 0 bias_chain
iiref 0 iref 100u
vchain chain_vcc 0 {vdd}
vcompanion companion_vcc 0 {vdd}
xcompanion1 in1 companion_vcc bias cas 0 cascode_cell
xcompanion2 in2 companion_vcc bias cas 0 cascode_cell
xcompanion3 in3 companion_vcc bias cas 0 cascode_cell
rin1 in1 0 50
rin2 in2 0 50
rin3 in3 0 50
rin in 0 50
lgnd ret 0 2p

.control
set num_threads=1
op
let ic_ma = -1000*i(vcc)
let vce_ce_v = v(xdut.mid) - v(ret)
let vce_cb_v = v(vcc) - v(xdut.mid)
let vcb_cb_v = v(vcc) - v(xdut.cb)
echo ic_ma = $&ic_ma
echo vce_ce_v = $&vce_ce_v
echo vce_cb_v = $&vce_cb_v
echo vcb_cb_v = $&vcb_cb_v
.endc
.end
