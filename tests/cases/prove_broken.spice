* a driver that does not simulate: X1 names a subcircuit that no netlist holds
.subckt vsat_driver rfin rfout vcc iref gnd
X1 rfin cmb iref gnd no_such_cell
XCOUT cmb rfout cap_cmim w=1.2e-05 l=1.2e-05 m=1
rfeed vcc cmb 50
.ends
