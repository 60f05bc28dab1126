combiner star of four quarter-wave branches, outer branches one cell pitch longer
* ports 1 to 4 are the cell inputs, port 5 the combined output
.param f0=29.75e9 zs=100
* one 70 um pitch is about 4 degrees
.param pitch_deg=4

.subckt combiner_star in1 in2 in3 in4 out
t1 in1 0 out 0 z0={zs} td={(0.25 + pitch_deg/360)/f0}
t2 in2 0 out 0 z0={zs} td={0.25/f0}
t3 in3 0 out 0 z0={zs} td={0.25/f0}
t4 in4 0 out 0 z0={zs} td={(0.25 + pitch_deg/360)/f0}
.ends

x1 p1 p2 p3 p4 p5 combiner_star
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
v3 p3 0 dc 0 ac 1 portnum 3 z0 50
v4 p4 0 dc 0 ac 1 portnum 4 z0 50
v5 p5 0 dc 0 ac 1 portnum 5 z0 50

.control
set num_threads=1
sp lin 3 29.5e9 30e9
set wr_singlescale
set wr_vecnames
wrdata combiner_star.txt s_1_1 s_1_2 s_1_3 s_1_4 s_1_5 s_2_1 s_2_2 s_2_3 s_2_4 s_2_5 s_3_1 s_3_2 s_3_3 s_3_4 s_3_5 s_4_1 s_4_2 s_4_3 s_4_4 s_4_5 s_5_1 s_5_2 s_5_3 s_5_4 s_5_5
.endc
.end
