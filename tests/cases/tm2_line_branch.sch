v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 40 0 100 0 {}
C {tm2_line.sym} 0 0 0 0 {name=X1
spiceprefix=X
l=100e-6
w=10e-6
sub=vss}
C {sg13g2_pr/rsil.sym} 100 30 0 0 {name=R1
w=0.5e-6
l=5e-6
model=rsil
body=vss
spiceprefix=X
b=0
m=1}
C {ipin.sym} -40 0 0 0 {name=p1 lab=in}
C {iopin.sym} 100 60 0 0 {name=p2 lab=vss}
