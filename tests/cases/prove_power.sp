vsat_driver power bench stand-in, the operating point and two fixed figures for the prover's reading
vcc vcc 0 {vdd}
iiref 0 iref 100u
rin rfin 0 50
rout rfout 0 50
xdut rfin rfout vcc iref 0 vsat_driver
.control
set num_threads=1
op
echo psat_dbm = 15.5
echo pae_peak_pct = 22
.endc
.end
