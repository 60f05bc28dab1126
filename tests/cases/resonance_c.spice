* a driver stand-in whose combining node holds only a capacitance, so Im(Y22) never crosses zero
.subckt series_c a b
c1 a b 200f
.ends
.subckt vsat_driver rfin rfout vcc iref gnd
XCOUT cmb rfout series_c
rin rfin gnd 50
rout rfout gnd 50
rvcc vcc gnd 1k
riref iref gnd 10k
rcmb cmb gnd 1k
ccmb cmb gnd 100f
.ends
