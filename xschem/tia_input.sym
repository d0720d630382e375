v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 60 -30 80 -30 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=fb dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=nw dir=inout}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {in} -55 -6 0 0 0.15 0.15 {}
T {out} 55 -6 0 1 0.15 0.15 {}
T {fb} 55 -36 0 1 0.15 0.15 {}
T {nw} -55 24 0 0 0.15 0.15 {}
T {vdd} 4 -48 0 0 0.15 0.15 {}
T {vss} 4 36 0 0 0.15 0.15 {}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {@name} -50 55 0 0 0.2 0.2 {}
