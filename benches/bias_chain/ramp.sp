bias_chain supply and reference ramps with the driver's four cascode cells
* VCC rises to 2.6 V with IREF off, holds, and IREF then rises to 100 uA; both ramps are slow
* against the chain's time constants, so the figure is that of the states passed through
.param tramp=20u
vchain chain_vcc 0 pwl(0 0 {tramp} 2.6)
vcc vcc 0 pwl(0 0 {tramp} 2.6)
iiref 0 iref pwl(0 0 {2*tramp} 0 {3*tramp} 100u)
xchain iref chain_vcc bias cas ret bias_chain
xcell1 in1 vcc bias cas ret cascode_cell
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
tran 0.1u 80u
meas tran ichain_off find i(vchain) at=39u
let ichain_off_ma = -1000*ichain_off
echo ichain_off_ma = $&ichain_off_ma
set filetype=ascii
write stress.raw
.endc
.end
