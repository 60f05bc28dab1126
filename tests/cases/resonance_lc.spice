* a driver stand-in whose combining node holds 1 nH and 28.145 fF to ground, 30.0 GHz by hand, and an output match's series capacitor that the bench takes off
.subckt series_c a b
c1 a b 200f
.ends
.subckt vsat_driver rfin rfout vcc iref gnd
XCOUT cmb rfout series_c
rin rfin gnd 50
rout rfout gnd 50
rvcc vcc gnd 1k
riref iref gnd 10k
lcmb cmb gnd 1n
ccmb cmb gnd 28.145f
.ends
