cascode_cell s-parameters and mu, 1 to 100 GHz
vcc vcc 0 {vdd}
lchoke vcc out 1u
cblock out p2 1n
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 p2 0 dc 0 ac 1 portnum 2 z0 50
xdut in out bias cas ret cascode_cell
* the bias chain, and three more cells on its lines as in the driver, each on a supply of its own
xchain iref chain_vcc bias cas 0 bias_chain
iiref 0 iref 100u
vchain chain_vcc 0 {vdd}
vcompanion companion_vcc 0 {vdd}
xcompanion1 in1 companion_vcc bias cas 0 cascode_cell
xcompanion2 in2 companion_vcc bias cas 0 cascode_cell
xcompanion3 in3 companion_vcc bias cas 0 cascode_cell
rin1 in1 0 50
rin2 in2 0 50
rin3 in3 0 50
lgnd ret 0 2p

.control
set num_threads=1
op
sp lin 397 1g 100g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - abs(s_1_1)^2)/(abs(s_2_2 - delta*conj(s_1_1)) + abs(s_1_2*s_2_1))
let mu_min = vecmin(real(mu))
let band = 115
let s21_db = db(s_2_1[band])
let s11_db = db(s_1_1[band])
let s22_db = db(s_2_2[band])
let f_band_ghz = real(frequency[band])/1e9
echo mu_min = $&mu_min
echo f_band_ghz = $&f_band_ghz
echo s21_db = $&s21_db
echo s11_db = $&s11_db
echo s22_db = $&s22_db
.endc
.end
