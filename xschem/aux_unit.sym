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
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
L 4 40 0 60 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vbias dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=c dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=e dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=gnd dir=inout}
T {@symname} -30 -25 0 0 0.2 0.2 {}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {lfeed=@lfeed} 45 -40 0 0 0.2 0.2 {}
T {in} -35 -5 0 0 0.15 0.15 {}
T {c} 5 -35 0 0 0.15 0.15 {}
T {vbias} -35 25 0 0 0.15 0.15 {}
T {e} 15 25 0 0 0.15 0.15 {}
T {gnd} 15 -5 0 0 0.15 0.15 {}
