v {xschem version=3.4.7 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 40 0 60 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=la dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=lb dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=vss dir=inout}
T {la} -5 -35 0 0 0.2 0.2 {}
T {lb} -5 22 0 0 0.2 0.2 {}
T {vss} 35 -5 0 1 0.2 0.2 {}
T {@symname} -35 -15 0 0 0.25 0.25 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
