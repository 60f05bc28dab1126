* test circuit for the kick of the driver's odd-mode bench, in place of vsat_driver: every collector (out) holds a
* parallel tank to ground of resistance r, 66.7 ohm of L and C at f, and 1 kohm, so that each rings alone;
* every other node of the bench holds 1 kohm, and each cell input reaches RFOUT through a gain
.param r=1k f=30g x_tank=66.67 tank_pi=3.141592653589793

.subckt ring_tank a r=1k f=30g
l1 a 0 {x_tank/(2*tank_pi*f)}
c1 a 0 {1/(2*tank_pi*f*x_tank)}
r1 a 0 {r}
r2 a 0 1k
.ends

.subckt ring_cell gnd
rb b gnd 1k
rcb cb gnd 1k
.ends

.subckt vsat_driver rfin rfout vcc iref gnd
x1 gnd ring_cell
x2 gnd ring_cell
x3 gnd ring_cell
x4 gnd ring_cell
xo1 out_1 ring_tank r={r} f={f}
xo2 out_2 ring_tank r={r} f={f}
xo3 out_3 ring_tank r={r} f={f}
xo4 out_4 ring_tank r={r} f={f}
rfeed vfeed gnd 1k
rvcc vcc gnd 1k
riref iref gnd 10k
rrfin rfin gnd 50
rin1 in_1 gnd 50
rin2 in_2 gnd 50
rin3 in_3 gnd 50
rin4 in_4 gnd 50
go1 gnd rfout in_1 gnd 10m
go2 gnd rfout in_2 gnd 10m
go3 gnd rfout in_3 gnd 10m
go4 gnd rfout in_4 gnd 10m
.ends
