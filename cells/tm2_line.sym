v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist @sub @symname l=@l w=@w"
template="name=X1
spiceprefix=X
l=100e-6
w=10e-6
sub=vss
lvs_ignore=short"
lvs_ignore=short
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
B 4 -20 -6 20 6 {fill=true}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
T {@name} -20 -24 0 0 0.2 0.2 {}
T {TopMetal2 l=@l w=@w to @sub} -20 10 0 0 0.15 0.15 {}
