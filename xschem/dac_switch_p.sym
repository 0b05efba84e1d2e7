v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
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
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=in0 dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=in1 dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=sel dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=sel_b dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
T {@symname} -35 -5 0 0 0.15 0.15 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {in0} -35 -27 0 0 0.15 0.15 {}
T {in1} -35 13 0 0 0.15 0.15 {}
T {out} 15 -7 0 0 0.15 0.15 {}
T {vdd} 5 -37 0 0 0.15 0.15 {}
T {s} -24 26 0 0 0.15 0.15 {}
T {sb} 10 26 0 0 0.15 0.15 {}
