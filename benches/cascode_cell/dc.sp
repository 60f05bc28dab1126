cascode_cell dc operating point
.include standin.inc
vcc vcc 0 {vdd}
xdut in vcc bias cas ret cascode_cell
xbias bias cas bias_standin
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
