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
L 4 0 -60 0 -40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=iref dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=vcc dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=bias dir=out}
B 5 77.5 17.5 82.5 22.5 {name=cas dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {iref} -55 -5 0 0 0.2 0.2 {}
T {vcc} -8 -35 0 0 0.2 0.2 {}
T {bias} 55 -25 0 1 0.2 0.2 {}
T {cas} 55 15 0 1 0.2 0.2 {}
T {vss} -8 22 0 0 0.2 0.2 {}
T {@symname} -40 -15 0 0 0.25 0.25 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
