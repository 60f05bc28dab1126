vsat_driver operating point with its bias chain
* RFIN and RFOUT in 50 ohm; VCC and IREF are ideal bench sources
vcc vcc 0 {vdd}
iiref 0 iref 100u
rin rfin 0 50
rout rfout 0 50
xdut rfin rfout vcc iref 0 vsat_driver

.control
set num_threads=1
op
let iq_ma = -1000*i(vcc)
let vref_v = v(iref)
echo iq_ma = $&iq_ma
echo iref_v = $&vref_v
set filetype=ascii
write stress.raw
.endc
.end
