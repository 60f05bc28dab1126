cascode_cell load-pull at 29.75 GHz
* the load is rload in parallel with lload, both from out to the supply; lload also feeds the
* collector its DC, so the load network needs no bias tee and settles at every drive step
.include standin.inc
.param f0=29.75e9 periods=30 steps=17 ncell=1 rload=120 lload=1.279n lmatch=217p cmatch=123f vbias=0.9 vcas=1.7
.csparam f0={f0} periods={periods} steps={steps} ncell={ncell}
vcc vcc 0 {vdd}
lload vcc load {lload}
rload vcc load {rload}
vout load out 0
iy22 vcc load dc 0 ac 1

* ncell cells see ncell copies of the single cell's source and match
bsource source 0 v = sqrt(0.4*pwr(10, (-20 + 2*floor(time*f0/periods))/10)) * sin(2*pi*f0*time)
rsource source match {50/ncell}
cmatch match 0 {cmatch*ncell}
lmatch match feed {lmatch/ncell}
vin feed in 0

xdut in out bias cas ret cascode_cell
lgnd ret 0 2p
xbias bias cas bias_standin

.control
set num_threads=1
let dt = 0.25e-12
let tstop = steps*periods/f0

* output admittance, input terminated in the source and match
op
let vdd_v = v(vcc)
let ic_cell_ma = 1000*i(vout)/ncell
let bias_v = v(bias)
let cas_v = v(cas)
echo vdd_v = $&vdd_v
echo ic_cell_ma = $&ic_cell_ma
echo bias_v = $&bias_v
echo cas_v = $&cas_v
ac lin 1 $&f0 $&f0
let y22 = i(vout)/v(out)
let y22_re_s = real(y22)
let y22_im_s = imag(y22)
echo y22_re_s = $&y22_re_s
echo y22_im_s = $&y22_im_s

tran $&dt $&tstop 0 $&dt
linearize v(load) v(vcc) i(vout) v(in) i(vin) i(vcc) v(cas) v(bias)

* fundamental phasors by quadrature over the last ten periods of each step, window mean removed
let step = 0
while step < steps
  let last = floor((step + 1)*periods/(f0*dt)) - 1
  let first = last - floor(10/(f0*dt)) + 1
  let t = time[first,last]
  let c = 2*cos(2*pi*f0*t)
  let s = 2*sin(2*pi*f0*t)
  let x = v(load)[first,last] - v(vcc)[first,last]
  let x = x - mean(x)
  let vout_a = mean(x*c)
  let vout_b = mean(x*s)
  let x = i(vout)[first,last]
  let x = x - mean(x)
  let iout_a = mean(x*c)
  let iout_b = mean(x*s)
  let x = v(in)[first,last]
  let x = x - mean(x)
  let vin_a = mean(x*c)
  let vin_b = mean(x*s)
  let x = i(vin)[first,last]
  let x = x - mean(x)
  let iin_a = mean(x*c)
  let iin_b = mean(x*s)
  let icc_a = -mean(i(vcc)[first,last])
  let cas_mean = mean(v(cas)[first,last])
  let bias_mean = mean(v(bias)[first,last])
  let pavs_dbm = -20 + 2*step
  echo step $&step pavs_dbm $&pavs_dbm vout $&vout_a $&vout_b iout $&iout_a $&iout_b vin $&vin_a $&vin_b iin $&iin_a $&iin_b icc $&icc_a cas $&cas_mean bias $&bias_mean
  let step = step + 1
end
.endc
.end
