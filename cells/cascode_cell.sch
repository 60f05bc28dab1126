v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/npn13G2.sym} 400 -120 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/npn13G2.sym} 400 60 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=8
}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=C1
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 200 -60 0 0 {name=R1
w=0.5e-6
l=1.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 160 0 0 {name=R2
w=6e-6
l=0.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 200 260 0 0 {name=C2
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 -200 0 0 {name=C3
model=cap_cmim
w=9e-6
l=9e-6
m=1
spiceprefix=X}
C {sg13g2_pr/rsil.sym} 200 -200 0 0 {name=R3
w=10e-6
l=0.5e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 -60 0 0 {name=R4
w=1e-6
l=2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 600 40 0 0 {name=C4
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {ipin.sym} -100 0 0 0 {name=p_in lab=in}
C {opin.sym} -100 40 0 0 {name=p_out lab=out}
C {ipin.sym} -100 80 0 0 {name=p_bias lab=bias}
C {ipin.sym} -100 120 0 0 {name=p_cas lab=cas}
C {iopin.sym} -100 160 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} 420 -150 0 0 {name=p1 sig_type=std_logic lab=out}
C {lab_pin.sym} 380 -120 0 0 {name=p2 sig_type=std_logic lab=cb}
C {lab_pin.sym} 420 -90 0 0 {name=p3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 -120 2 0 {name=p4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=p5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 380 60 0 0 {name=p6 sig_type=std_logic lab=b}
C {lab_pin.sym} 420 90 0 0 {name=p7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 2 0 {name=p8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 30 0 0 {name=p9 sig_type=std_logic lab=in}
C {lab_pin.sym} 100 90 0 0 {name=p10 sig_type=std_logic lab=b}
C {lab_pin.sym} 200 -90 0 0 {name=p11 sig_type=std_logic lab=bias}
C {lab_pin.sym} 200 -30 0 0 {name=p12 sig_type=std_logic lab=b}
C {lab_pin.sym} 200 130 0 0 {name=p13 sig_type=std_logic lab=b}
C {lab_pin.sym} 200 190 0 0 {name=p14 sig_type=std_logic lab=s}
C {lab_pin.sym} 200 230 0 0 {name=p15 sig_type=std_logic lab=s}
C {lab_pin.sym} 200 290 0 0 {name=p16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -230 0 0 {name=p17 sig_type=std_logic lab=cas}
C {lab_pin.sym} 100 -170 0 0 {name=p18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 200 -230 0 0 {name=p19 sig_type=std_logic lab=cas}
C {lab_pin.sym} 200 -170 0 0 {name=p20 sig_type=std_logic lab=cb}
C {lab_pin.sym} 600 -90 0 0 {name=p21 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 -30 0 0 {name=p22 sig_type=std_logic lab=o}
C {lab_pin.sym} 600 10 0 0 {name=p23 sig_type=std_logic lab=o}
C {lab_pin.sym} 600 70 0 0 {name=p24 sig_type=std_logic lab=vss}
