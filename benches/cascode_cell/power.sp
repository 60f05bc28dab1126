cascode_cell power sweep at 29.75 GHz
* the source is matched to the cell's input, and lshunt resonates the output capacitance that the
* load-pull measures at typical, 32.64 fF, with the 0.20 fF that the 10 pF block adds in series with
* rload: 1/(w^2 32.84 fF) = 871 pH, so the collector sees a real 120 ohm there. The cell in this bench
* shows less (cout_ff), because the chain and the three undriven companions load the cas line.
* match and load are ideal bench elements
* short form, 0.5 ps and 25 periods a step; make power-long runs 0.25 ps and 30 periods
.param f0=29.75e9 tstep=0.5p periods=25 steps=14 rload=120 lshunt=871p lmatch=217p cmatch=123f
.csparam f0={f0} tstep={tstep} periods={periods} steps={steps} rload={rload}
vcc vcc 0 {vdd}
lshunt vcc out {lshunt}
cblock out load 10p
rload load 0 {rload}
iprobe 0 out dc 0 ac 1
bsource source 0 v = sqrt(0.4*pwr(10, (-20 + 2*floor(time*f0/periods))/10)) * sin(2*pi*f0*time)
rsource source match 50
cmatch match 0 {cmatch}
lmatch match in {lmatch}
xdut in out bias cas ret cascode_cell
* the bias chain, and three more cells on its lines as in the driver, each on a supply of its own
xchain iref chain_vcc feed cas 0 bias_chain
iiref 0 iref 100u
vchain chain_vcc 0 {vdd}
vcompanion companion_vcc 0 {vdd}
xcompanion1 in1 companion_vcc feed cas 0 cascode_cell
xcompanion2 in2 companion_vcc feed cas 0 cascode_cell
xcompanion3 in3 companion_vcc feed cas 0 cascode_cell
rin1 in1 0 50
rin2 in2 0 50
rin3 in3 0 50
vbias feed bias 0
lgnd ret 0 2p

.control
set num_threads=1
let dt = tstep
let tstop = steps*periods/f0
tran $&dt $&tstop 0 $&dt
linearize v(load) i(vcc) i(vbias) i(lgnd) v(vcc) v(out) v(ret) v(xdut.mid) v(xdut.cb)
let vdd = v(vcc)[0]
let vce_ce_peak_v = vecmax(v(xdut.mid) - v(ret))
let vcb_cb_peak_v = vecmax(v(out) - v(xdut.cb))

* fundamental by quadrature over the last ten periods of each step
let step = 0
while step < steps
  let last = floor((step + 1)*periods/(f0*dt)) - 1
  let first = last - floor(10/(f0*dt)) + 1
  let t = time[first,last]
  let vload = v(load)[first,last]
  let a = 2*mean(vload*cos(2*pi*f0*t))
  let b = 2*mean(vload*sin(2*pi*f0*t))
  let pout = (a*a + b*b)/(2*rload)
  let pdc = -vdd*mean(i(vcc)[first,last])
  let pavs_dbm = -20 + 2*step
  let pout_dbm = 10*log10(pout/1e-3)
  let pae = 100*(pout - 1e-3*10^(pavs_dbm/10))/pdc
  echo step $&step pavs $&pavs_dbm dBm pout $&pout_dbm dBm pdc $&pdc W pae $&pae %
  if step = 0
    let gain_ss_db = pout_dbm - pavs_dbm
    let psat_dbm = pout_dbm
    let pae_peak_pct = pae
  end
  if pout_dbm > psat_dbm
    let psat_dbm = pout_dbm
  end
  if pae > pae_peak_pct
    let pae_peak_pct = pae
  end
  let step = step + 1
end

* average currents of the top step, for the current density of the wiring
let idc_out_ma = -1e3*mean(i(vcc)[first,last])
let idc_vss_ma = 1e3*mean(i(lgnd)[first,last])
let idc_bias_ma = 1e3*mean(i(vbias)[first,last])
echo psat_dbm = $&psat_dbm
echo pae_peak_pct = $&pae_peak_pct
echo gain_db = $&gain_ss_db
echo vce_ce_peak_v = $&vce_ce_peak_v
echo vcb_cb_peak_v = $&vcb_cb_peak_v
echo idc_out_ma = $&idc_out_ma
echo idc_vss_ma = $&idc_vss_ma
echo idc_bias_ma = $&idc_bias_ma

* the cell's output capacitance in the bench, and the load that the collector sees with it resonated;
* 1 A flows into out, and the load takes v(load)/rload through the block and -i(lshunt)
ac lin 1 $&f0 $&f0
let yload = (v(load)/rload - i(lshunt))/v(out)
let ycell = (1 - v(out)*yload)/v(out)
let cout_ff = 1e15*imag(ycell)/(2*pi*f0)
let zcollector = 1/(yload + j(imag(ycell)))
let load_re_ohm = real(zcollector)
let load_im_ohm = imag(zcollector)
echo cout_ff = $&cout_ff
echo load_re_ohm = $&load_re_ohm
echo load_im_ohm = $&load_im_ohm
.endc
.end
