v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -20 -60 -20 -40 {}
L 4 20 -60 20 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -22.5 -62.5 -17.5 -57.5 {name=bias dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=cas dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {in} -55 -5 0 0 0.2 0.2 {}
T {out} 55 -5 0 1 0.2 0.2 {}
T {bias} -25 -35 0 0 0.2 0.2 {}
T {cas} 15 -35 0 0 0.2 0.2 {}
T {vss} -8 22 0 0 0.2 0.2 {}
T {@symname} -40 -15 0 0 0.25 0.25 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
