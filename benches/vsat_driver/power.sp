vsat_driver power sweep at 29.75 GHz
* available input power from -20 to +6 dBm in 2 dB steps into RFIN from 50 ohm, 50 ohm at RFOUT;
* VCC and IREF are ideal bench sources, the source and the load ideal bench elements
* short form, 0.5 ps, 20 periods a step and 20 more at each of the top three steps (held, hold);
* make driver-power-long runs 0.25 ps and 80 periods at every step, and make driver-power-hold
* holds the top three steps for 500 more periods each
.param f0=29.75e9 tstep=0.5p periods=20 pstart=-20 pstep=2 steps=14 held=3 hold=20 rload=50 irefdc=100u
.param s0={max(steps - held, 0)}
.csparam f0={f0} tstep={tstep} periods={periods} pstart={pstart} pstep={pstep} steps={steps}
.csparam held={held} hold={hold} s0={s0} rload={rload} irefdc={irefdc}
vcc vcc 0 {vdd}
iiref 0 iref {irefdc}
bsource source 0 v = sqrt(8*rload*1e-3*pwr(10, (pstart + pstep*(time*f0 < s0*periods ?
+ floor(time*f0/periods) : s0 + floor((time*f0 - s0*periods)/(periods + hold))))/10)) * sin(2*pi*f0*time)
rsource source rfin {rload}
rl rfout 0 {rload}
xdut rfin rfout vcc iref 0 vsat_driver

.control
set num_threads=1
* quiescent point, the bias chain included
op
let iq_ma = -1000*i(vcc)
let bias_q_v = v(xdut.bias)
let cas_q_v = v(xdut.cas)
echo iq_ma = $&iq_ma
set qplot = $curplot

let tstop = (steps*periods + (steps - s0)*hold)/f0
tran $&tstep $&tstop 0 $&tstep
linearize v(rfout) i(vcc) v(iref) v(vcc) v(xdut.bias) v(xdut.cas) v(xdut.x1.mid) v(xdut.x2.mid) v(xdut.x3.mid) v(xdut.x4.mid) v(xdut.out_1) v(xdut.out_2) v(xdut.out_3) v(xdut.out_4) v(xdut.x1.cb) v(xdut.x2.cb) v(xdut.x3.cb) v(xdut.x4.cb)
set tplot = $curplot
let dt = tstep
let vdd = v(vcc)[0]

* peaks over the whole sweep, every common-emitter and common-base device
let vce_ce_peak_v = 0
let vcb_cb_peak_v = 0
let k = 1
while k <= 4
  let vce = vecmax(v(xdut.x{$&k}.mid))
  let vcb = vecmax(v(xdut.out_{$&k}) - v(xdut.x{$&k}.cb))
  echo cell $&k peak vce $&vce V vcb $&vcb V
  if vce > vce_ce_peak_v
    let vce_ce_peak_v = vce
  end
  if vcb > vcb_cb_peak_v
    let vcb_cb_peak_v = vcb
  end
  let k = k + 1
end

* fourier over whole periods at the end of each step, on ngspice's own grid:
* f0/10 reads the last ten periods (f0 is harmonic 10), f0/5 the last five;
* both print exactly in four digits, as fourier's argument must
let f10 = f0/10
let f5 = f0/5
set f10 = $&f10
set f5 = $&f5
set nfreqs=31
set fourgridsize=1280
* settled: the fundamental within 0.05 dB and the supply current within 1 % of the five periods before;
* the thermal tail of npn13G2 (5.4 ns, 161 periods) moves them by up to 0.017 dB and 0.35 % at the top steps
let settle_db = 0.05
let settle_pct = 1
let calls = 0
let unsettled = 0
let drift_db_max = 0
let drift_pct_max = 0
let step = 0
while step < steps
  let held_before = step - s0 + 1
  if held_before < 0
    let held_before = 0
  end
  let last = floor(((step + 1)*periods + held_before*hold)/(f0*dt))
  let first = last - ceil(10/(f0*dt)) - 2
  let mid = last - floor(5/(f0*dt))
  let t = time[first,last]
  let vout = v(rfout)[first,last]
  let ivcc = i(vcc)[first,last]
  let viref = v(iref)[first,last]
  let te = time[first,mid]
  let voute = v(rfout)[first,mid]
  let ivcce = i(vcc)[first,mid]
  setplot new
  set fplot = $curplot
  let time = {$tplot}.t
  let vout = {$tplot}.vout
  let ivcc = {$tplot}.ivcc
  let viref = {$tplot}.viref
  setscale time
  fourier $f10 vout ivcc viref
  fourier $f5 vout ivcc
  setplot new
  set eplot = $curplot
  let time = {$tplot}.te
  let vout = {$tplot}.voute
  let ivcc = {$tplot}.ivcce
  setscale time
  fourier $f5 vout ivcc
  setplot $tplot

  * last ten periods: the fundamental, its harmonics, and the supply power with the reference current's
  let calls = calls + 1
  let vmag = {$fplot}.fourier{$&calls}1[1]
  let idc = {$fplot}.fourier{$&calls}2[1]
  let vrdc = {$fplot}.fourier{$&calls}3[1]
  let calls = calls + 1
  let vlate = {$fplot}.fourier{$&calls}1[1]
  let ilate = {$fplot}.fourier{$&calls}2[1]
  let calls = calls + 1
  let vearly = {$eplot}.fourier{$&calls}1[1]
  let iearly = {$eplot}.fourier{$&calls}2[1]
  let pavs_dbm = pstart + pstep*step
  let pout = vmag[10]^2/(2*rload)
  let pout_dbm = 10*log10(pout/1e-3)
  let pdc = -vdd*idc[0] + irefdc*vrdc[0]
  let pae = 100*(pout - 1e-3*10^(pavs_dbm/10))/pdc
  let gain = pout_dbm - pavs_dbm
  let drift_db = abs(20*log10(vlate[5]/vearly[5]))
  let drift_pct = 100*abs(ilate[0]/iearly[0] - 1)
  echo step $&step pavs $&pavs_dbm dBm pout $&pout_dbm dBm gain $&gain dB pdc $&pdc W pae $&pae % drift $&drift_db dB $&drift_pct %
  if drift_db > settle_db
    let unsettled = unsettled + 1
    echo step $&step has not settled: Pout moved $&drift_db dB over five periods
  end
  if drift_pct > settle_pct
    let unsettled = unsettled + 1
    echo step $&step has not settled: the supply current moved $&drift_pct % over five periods
  end
  if drift_db > drift_db_max
    let drift_db_max = drift_db
  end
  if drift_pct > drift_pct_max
    let drift_pct_max = drift_pct
  end

  if step = 0
    let gain_ss_db = gain
    let psat_dbm = pout_dbm
    let pae_peak_pct = pae
    let h2_dbc = 20*log10(vmag[20]/vmag[10])
    let h3_dbc = 20*log10(vmag[30]/vmag[10])
    let op1db_dbm = 0
    let compressed = 0
    let gain_first = gain
  else
    if step = 1
      let gain_second = gain
    end
    if pout_dbm > psat_dbm
      let psat_dbm = pout_dbm
      let h2_dbc = 20*log10(vmag[20]/vmag[10])
      let h3_dbc = 20*log10(vmag[30]/vmag[10])
    end
    if pae > pae_peak_pct
      let pae_peak_pct = pae
    end
    * output 1 dB compression, linear in gain between the two steps about it
    if compressed = 0
      if gain <= gain_ss_db - 1
        let frac = (gain_prev - (gain_ss_db - 1))/(gain_prev - gain)
        let op1db_dbm = pout_prev + frac*(pout_dbm - pout_prev)
        let compressed = 1
      end
    end
  end
  let gain_prev = gain
  let pout_prev = pout_dbm
  let step = step + 1
end

* the top step's last ten periods, for the cross-check of the fourier figures
setplot $fplot
set wr_singlescale
set wr_vecnames
wrdata top_step.txt vout ivcc viref
setplot $tplot

* the lines at the top step, all four cells driven, beside their quiescent values
let bias_top_v = mean(v(xdut.bias)[first,last])
let cas_top_v = mean(v(xdut.cas)[first,last])
let bias_q_v = {$qplot}.bias_q_v
let cas_q_v = {$qplot}.cas_q_v
echo bias line: quiescent $&bias_q_v V and $&bias_top_v V at the top step
echo cas line: quiescent $&cas_q_v V and $&cas_top_v V at the top step
echo drift of the last five periods at most $&drift_db_max dB and $&drift_pct_max %

* an unsettled step is not read: its figures are not printed, and the run fails on them
if unsettled = 0
  echo psat_dbm = $&psat_dbm
  echo pae_peak_pct = $&pae_peak_pct
  echo gain_db = $&gain_ss_db
  echo h2_dbc = $&h2_dbc
  echo h3_dbc = $&h3_dbc
  echo vce_ce_peak_v = $&vce_ce_peak_v
  echo vcb_cb_peak_v = $&vcb_cb_peak_v
  echo bias_q_v = $&bias_q_v
  echo bias_top_v = $&bias_top_v
  echo cas_q_v = $&cas_q_v
  echo cas_top_v = $&cas_top_v
  * op1db needs a sweep that starts in the linear region and ends compressed
  if abs(gain_first - gain_second) > 0.05
    echo op1db_dbm is not read: the first two steps differ by more than 0.05 dB in gain
  else
    if compressed = 1
      echo op1db_dbm = $&op1db_dbm
    else
      echo op1db_dbm is not read: the output is not compressed by 1 dB at the top step
    end
  end
else
  echo $&unsettled settling failures: no power figure is read
end
.endc
.end
