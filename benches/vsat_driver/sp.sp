vsat_driver s-parameters over the band and mu from 1 to 100 GHz
* RFIN and RFOUT are 50 ohm ports; VCC and IREF are ideal bench sources
vcc vcc 0 {vdd}
iiref 0 iref 100u
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc iref 0 vsat_driver

.control
set num_threads=1
op
let idc_ma = -1000*i(vcc)
echo idc_ma = $&idc_ma

* the band, 29.5 to 30 GHz in 51 points
sp lin 51 29.5g 30g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
let s22_db = db(s_2_2)
let s21_min_db = vecmin(s21_db)
let s21_max_db = vecmax(s21_db)
let s11_max_db = vecmax(s11_db)
let s22_max_db = vecmax(s22_db)
echo s21_min_db = $&s21_min_db
echo s21_max_db = $&s21_max_db
echo s11_max_db = $&s11_max_db
echo s22_max_db = $&s22_max_db

* S21 at the band centre, point 25 of the 51, for the prover
let s21_centre_db = s21_db[25]
let centre_ghz = real(frequency[25])/1e9
echo s21_centre_db = $&s21_centre_db
echo centre_ghz = $&centre_ghz

* stability, 1 to 100 GHz in 0.25 GHz steps
sp lin 397 1g 100g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - abs(s_1_1)^2)/(abs(s_2_2 - delta*conj(s_1_1)) + abs(s_1_2*s_2_1))
let mu_min = vecmin(real(mu))
let k = 0
let at = 0
while k < length(mu)
  if real(mu[k]) = mu_min
    let at = k
  end
  let k = k + 1
end
let mu_min_ghz = real(frequency[at])/1e9
echo mu_min = $&mu_min
echo mu_min_ghz = $&mu_min_ghz
.endc
.end
