* test circuit for the driver's power bench, in place of vsat_driver: a matched input, a tanh limiter
* behind 50 ohm, an output and a supply draw that may ramp with time, and four cell stand-ins whose probed
* nodes sit at set voltages
.param gain=4 vsat=0.5 idraw=40m ramp_i=0 ramp_v=0
.param vce1=1.1 vce2=1.0 vce3=1.0 vce4=1.0 vcb1=2.0 vcb2=1.9 vcb3=1.9 vcb4=1.9
.subckt vsat_driver rfin rfout vcc iref gnd
rin rfin gnd 50
* ramp_v and ramp_i: the rise per five periods of 29.75 GHz
bout drive gnd v = 2*gain*vsat*tanh(v(rfin)/vsat)*(1 + ramp_v*time*29.75e9/5)
rout drive rfout 50
bdraw vcc gnd i = idraw*(1 + ramp_i*time*29.75e9/5)
riref iref gnd 10k
vbias bias gnd 0.9
vcas cas gnd 1.6
vout1 out_1 gnd 2.2
vout2 out_2 gnd 2.2
vout3 out_3 gnd 2.2
vout4 out_4 gnd 2.2
x1 out_1 gnd cell_probe vce={vce1} vcb={vcb1}
x2 out_2 gnd cell_probe vce={vce2} vcb={vcb2}
x3 out_3 gnd cell_probe vce={vce3} vcb={vcb3}
x4 out_4 gnd cell_probe vce={vce4} vcb={vcb4}
.ends

.subckt cell_probe out gnd vce=1 vcb=2
vmid mid gnd {vce}
vcb out cb {vcb}
.ends
