.subckt cascode_cell in out bias cas gnd
*.PININFO in:I out:O bias:I cas:I gnd:B
XQ2 out cb mid gnd npn13G2 Nx=8
XQ1 mid b gnd gnd npn13G2 Nx=8
XC1 in b cap_cmim w=36e-6 l=36e-6 m=1
XR1 bias b gnd rppd w=0.5e-6 l=1.8e-6 m=1 b=0
XR2 b s gnd rppd w=4.04e-6 l=0.5e-6 m=1 b=0
XC2 s gnd cap_cmim w=26e-6 l=26e-6 m=1
XC3 cas gnd cap_cmim w=20e-6 l=20e-6 m=1
XR3 cas cb gnd rsil w=10e-6 l=0.5e-6 m=1 b=0
XR4 out o gnd rppd w=1e-6 l=2e-6 m=1 b=0
XC4 o gnd cap_cmim w=10e-6 l=10e-6 m=1
.ends
