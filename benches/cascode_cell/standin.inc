* the bias chain is not built yet: an npn13G2 reference at one eighth of the cell's
* emitters with an ideal beta helper, and an ideal 1.7 V cascode reference, stand in for it
.subckt bias_standin bias cas
.param icell=9.2m
iref 0 ref {icell/8}
xqref ref rbase 0 0 npn13G2 Nx=1
xrref1 bline r1 0 rppd w=0.5e-6 l=1.8e-6 m=1 b=0
xrref2 r1 r2 0 rppd w=0.5e-6 l=1.8e-6 m=1 b=0
xrref3 r2 r3 0 rppd w=0.5e-6 l=1.8e-6 m=1 b=0
xrref4 r3 r4 0 rppd w=0.5e-6 l=1.8e-6 m=1 b=0
xrref5 r4 r5 0 rppd w=0.5e-6 l=1.8e-6 m=1 b=0
xrref6 r5 r6 0 rppd w=0.5e-6 l=1.8e-6 m=1 b=0
xrref7 r6 r7 0 rppd w=0.5e-6 l=1.8e-6 m=1 b=0
xrref8 r7 rbase 0 rppd w=0.5e-6 l=1.8e-6 m=1 b=0
ehelper bline 0 ref 0 1
rhelper bline bias 20
chelper bias 0 10p
vcasref casref 0 1.7
rcasref casref cas 200
.ends
