cascode_cell operating point on the bias stand-in
.include standin.inc
.param ncell=1 vbias=0.9 vcas=1.7
.csparam ncell={ncell}
vcc vcc 0 {vdd}
vout vcc out 0
rin in 0 {50/ncell}
xdut in out bias cas ret cascode_cell
lgnd ret 0 2p
xbias bias cas bias_standin

.control
set num_threads=1
op
let ic_cell_ma = 1000*i(vout)/ncell
let bias_v = v(bias)
let cas_v = v(cas)
echo ic_cell_ma = $&ic_cell_ma
echo bias_v = $&bias_v
echo cas_v = $&cas_v
.endc
.end
