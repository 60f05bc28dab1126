bias_chain supply and reference ramps with the driver's four cascode cells
* VCC rises to 2.6 V with IREF off and holds, IREF rises to 100 uA, and VCC then falls to the
* corner's supply; the ramps are slow against the chain's time constants, so the figure is that
* of the states passed through
.param tramp=20u
vchain chain_vcc 0 pwl(0 0 {tramp} 2.6 {4*tramp} 2.6 {5*tramp} {vdd})
vcc vcc 0 pwl(0 0 {tramp} 2.6 {4*tramp} 2.6 {5*tramp} {vdd})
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
tran 0.1u 120u
meas tran ichain_off find i(vchain) at=39u
meas tran ichain_on find i(vchain) at=79u
let ichain_off_ma = -1000*ichain_off
let ichain_on_ma = -1000*ichain_on
echo ichain_off_ma = $&ichain_off_ma
echo ichain_on_ma = $&ichain_on_ma
set filetype=ascii
write stress.raw
.endc
.end
