* an off sg13_lv nmos on a divider of three equal resistors: d at 2/3 of vcc, s at 1/3, g and b on vss
.subckt bias_chain iref vcc bias cas vss
r1 vcc a 10k
r2 a b 10k
r3 b vss 10k
xm1 a vss b vss sg13_lv_nmos w=1e-06 l=1e-06 ng=1 m=1
rref iref vss 10k
rbias bias vss 10k
rcas cas vss 10k
.ends
