* test circuit for the driver's odd-mode bench, in place of vsat_driver: at the cells' bases (b), collectors
* (out) and cascode bases (cb) a parallel tank that only the pair pattern sees and one that only the half
* pattern sees, a tank at vfeed, and cell inputs that reach RFOUT through a set gain and delay
* every node also holds 1 kohm to ground, so a tank of resistance r reads r in parallel with 1 kohm at its crossing;
* the L and C of every tank are 66.7 ohm at its frequency, which keeps its Q low enough for the bench's grid
.param x_tank=66.67 tank_pi=3.141592653589793
.param f_pair_b=10g f_half_b=15g f_pair_out=20g f_half_out=30g f_pair_cb=40g f_half_cb=50g f_feed=5g
.param r_pair_b=200 r_half_b=200 r_pair_out=200 r_half_out=200 r_pair_cb=200 r_half_cb=200 r_feed=200
.param g1=10m g2=10m g3=10m g4=10m td1=1p td2=1p td3=1p td4=1p

.subckt odd_tank a b r=200 f=10g
l1 a b {x_tank/(2*tank_pi*f)}
c1 a b {1/(2*tank_pi*f*x_tank)}
r1 a b {r}
.ends

.subckt odd_cell gnd pb hb pcb hcb
rb b gnd 1k
rcb cb gnd 1k
xpb b pb odd_tank r={r_pair_b} f={f_pair_b}
xhb b hb odd_tank r={r_half_b} f={f_half_b}
xpcb cb pcb odd_tank r={r_pair_cb} f={f_pair_cb}
xhcb cb hcb odd_tank r={r_half_cb} f={f_half_cb}
.ends

* pair nets join cells 1 and 2, and 3 and 4; half nets join cells 1 and 3, and 2 and 4
.subckt vsat_driver rfin rfout vcc iref gnd
x1 gnd pb12 hb13 pcb12 hcb13 odd_cell
x2 gnd pb12 hb24 pcb12 hcb24 odd_cell
x3 gnd pb34 hb13 pcb34 hcb13 odd_cell
x4 gnd pb34 hb24 pcb34 hcb24 odd_cell
rpb12 pb12 gnd 1meg
rpb34 pb34 gnd 1meg
rhb13 hb13 gnd 1meg
rhb24 hb24 gnd 1meg
rpcb12 pcb12 gnd 1meg
rpcb34 pcb34 gnd 1meg
rhcb13 hcb13 gnd 1meg
rhcb24 hcb24 gnd 1meg

rout1 out_1 gnd 1k
rout2 out_2 gnd 1k
rout3 out_3 gnd 1k
rout4 out_4 gnd 1k
xpo1 out_1 po12 odd_tank r={r_pair_out} f={f_pair_out}
xpo2 out_2 po12 odd_tank r={r_pair_out} f={f_pair_out}
xpo3 out_3 po34 odd_tank r={r_pair_out} f={f_pair_out}
xpo4 out_4 po34 odd_tank r={r_pair_out} f={f_pair_out}
xho1 out_1 ho13 odd_tank r={r_half_out} f={f_half_out}
xho2 out_2 ho24 odd_tank r={r_half_out} f={f_half_out}
xho3 out_3 ho13 odd_tank r={r_half_out} f={f_half_out}
xho4 out_4 ho24 odd_tank r={r_half_out} f={f_half_out}
rpo12 po12 gnd 1meg
rpo34 po34 gnd 1meg
rho13 ho13 gnd 1meg
rho24 ho24 gnd 1meg

rfeed vfeed gnd 1k
xfeed vfeed gnd odd_tank r={r_feed} f={f_feed}
rvcc vcc gnd 1k
riref iref gnd 10k
rrfin rfin gnd 50

* cell k: 50 ohm at its input, a matched 1 kohm line of delay tdk, and gk into RFOUT
rin1 in_1 gnd 50
rin2 in_2 gnd 50
rin3 in_3 gnd 50
rin4 in_4 gnd 50
gp1 gnd p1 in_1 gnd 1m
gp2 gnd p2 in_2 gnd 1m
gp3 gnd p3 in_3 gnd 1m
gp4 gnd p4 in_4 gnd 1m
rp1 p1 gnd 1k
rp2 p2 gnd 1k
rp3 p3 gnd 1k
rp4 p4 gnd 1k
t1 p1 gnd q1 gnd z0=1k td={td1}
t2 p2 gnd q2 gnd z0=1k td={td2}
t3 p3 gnd q3 gnd z0=1k td={td3}
t4 p4 gnd q4 gnd z0=1k td={td4}
rq1 q1 gnd 1k
rq2 q2 gnd 1k
rq3 q3 gnd 1k
rq4 q4 gnd 1k
go1 gnd rfout q1 gnd {g1}
go2 gnd rfout q2 gnd {g2}
go3 gnd rfout q3 gnd {g3}
go4 gnd rfout q4 gnd {g4}
.ends
