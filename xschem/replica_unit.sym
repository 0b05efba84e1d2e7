v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname lfeed=@lfeed"
template="name=x1 lfeed=20u"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 0 -60 0 -40 {}
L 4 -60 0 -40 0 {}
L 4 0 40 0 60 {}
L 4 40 40 40 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=c dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=vbias dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=e dir=inout}
B 5 37.5 57.5 42.5 62.5 {name=gnd dir=inout}
T {@symname} -35 -5 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {lfeed=@lfeed} 45 -40 0 0 0.2 0.2 {}
T {c} 5 -35 0 0 0.15 0.15 {}
T {vbias} -35 -15 0 0 0.15 0.15 {}
T {e} 5 25 0 0 0.15 0.15 {}
T {gnd} 20 25 0 0 0.15 0.15 {}
