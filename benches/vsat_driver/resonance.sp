vsat_driver admittance at the combining node, the first rising zero crossing of Im(Y22) from 10 to 60 GHz
* resonance.tcl brings the combining node cmb out of the driver as a port; RFIN is port 1 and RFOUT sees 50 ohm
vcc vcc 0 {vdd}
iiref 0 iref 100u
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
rout rfout 0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
cblk p2 cmb 10n
xdut rfin rfout vcc iref 0 cmb vsat_driver
.control
set num_threads=1
op
sp lin 501 10g 60g
let y = (1 - s_2_2)/(1 + s_2_2)/50
let b = imag(y)
let k = 1
let f_res = 0
let crossings = 0
while k < length(b)
  if b[k-1] < 0
    if b[k] >= 0
      if crossings = 0
        let f_res = real(frequency[k-1]) - b[k-1]*(real(frequency[k]) - real(frequency[k-1]))/(b[k] - b[k-1])
      end
      let crossings = crossings + 1
    end
  end
  let k = k + 1
end
let f_res_ghz = f_res/1e9
echo crossings = $&crossings
echo f_res_ghz = $&f_res_ghz
.endc
.end
