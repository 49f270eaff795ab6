v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}

L 4 -40 -50 40 -50 {}
L 4 -40 70 40 70 {}
L 4 -40 -50 -40 70 {}
L 4 40 -50 40 70 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=in dir=in}
T {in} -35 -46 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=clrb dir=in}
T {clrb} -35 -26 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=out dir=out}
T {out} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=foot dir=inout}
T {foot} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vdd dir=inout}
T {vdd} -35 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vss dir=inout}
T {vss} -35 54 0 0 0.15 0.15 {}
T {@symname} -35 75 0 0 0.15 0.15 {}
T {@name} -35 -65 0 0 0.15 0.15 {}
