* the load-pull keeps the cascode cell's first bias stand-in: a copy of the cell's
* common-emitter device and ballast, fed the cell current and followed by an ideal beta
* helper, and an ideal 1.7 V cascode reference. A run on the bias chain takes some 14 times
* longer (about 6 minutes against 26 s), because of the chain's MOS devices.
.subckt bias_standin bias cas
.param icell=9.2m
iref 0 ref {icell}
xqref ref rbase 0 0 npn13G2 Nx=8
xrref bline rbase 0 rppd w=0.5e-6 l=1.8e-6 m=1 b=0
ehelper bline 0 ref 0 1
rhelper bline bias 20
chelper bias 0 10p
vcasref casref 0 1.7
rcasref casref cas 200
.ends
