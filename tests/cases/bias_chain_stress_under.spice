* an off sg13_lv nmos whose drain sits on a divider of 10.168k over 10k from vcc, beside one with less on it
.subckt bias_chain iref vcc bias cas vss
r1 vcc a 10.168k
r2 a vss 10k
r3 vcc c 30k
r4 c vss 10k
xm1 c vss vss vss sg13_lv_nmos w=1e-06 l=1e-06 ng=1 m=1
xm2 a vss vss vss sg13_lv_nmos w=1e-06 l=1e-06 ng=1 m=1
rref iref vss 10k
rbias bias vss 10k
rcas cas vss 10k
.ends
