bias_chain ring of the bias and cas lines with the driver's four cascode cells, no RF drive
* 20 fC into the bias line at 1 ns; ring.tcl reads the swing of bias and cas in the last 5 ns
* against the 5 ns after the kick. The 5 ps step limit follows a ring near 1.4 GHz, at which a
* coarser step once stopped the run on the helper's timestep.
vchain chain_vcc 0 {vdd}
vcc vcc 0 {vdd}
iiref 0 iref 100u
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
ikick 0 bias pulse(0 200u 1n 10p 10p 100p 1)

.control
set num_threads=1
tran 5p 20n 0 5p
set filetype=ascii
write ring.raw v(bias) v(cas)
.endc
.end
