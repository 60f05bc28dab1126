bias_chain operating point with the driver's four cascode cells
* the chain and the cells have their own supplies, and cell 1 its own collector source
vchain chain_vcc 0 {vdd}
vcc vcc 0 {vdd}
iiref 0 iref 100u
xchain iref chain_vcc bias cas ret bias_chain
vout1 vcc out1 0
xcell1 in1 out1 bias cas ret cascode_cell
xcell2 in2 vcc bias cas ret cascode_cell
xcell3 in3 vcc bias cas ret cascode_cell
xcell4 in4 vcc bias cas ret cascode_cell
rin1 in1 0 50
rin2 in2 0 50
rin3 in3 0 50
rin4 in4 0 50
lgnd ret 0 2p

.control
set num_threads=1
op
let ichain_ma = -1000*i(vchain)
let ic_cell_ma = 1000*i(vout1)
let cas_v = v(cas)
let bias_v = v(bias)
echo ichain_ma = $&ichain_ma
echo ic_cell_ma = $&ic_cell_ma
echo cas_v = $&cas_v
echo bias_v = $&bias_v
set filetype=ascii
write stress.raw
.endc
.end
