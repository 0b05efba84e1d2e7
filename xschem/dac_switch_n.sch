v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -100 0 1 {name=p1 lab=in0}
C {iopin.sym} -100 -160 0 1 {name=p2 lab=in1}
C {iopin.sym} -100 140 0 1 {name=p3 lab=sel}
C {iopin.sym} -100 200 0 1 {name=p4 lab=sel_b}
C {iopin.sym} 460 80 0 0 {name=p5 lab=out}
C {iopin.sym} -100 260 0 1 {name=p6 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=Mpass0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mpass1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
w=10u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
N -100 -100 120 -100 {lab=in0}
N 120 -100 120 -30 {lab=in0}
N -100 -160 320 -160 {lab=in1}
N 320 -160 320 -30 {lab=in1}
N 120 30 120 80 {lab=out}
N 320 30 320 80 {lab=out}
N 120 80 320 80 {lab=out}
N 320 80 460 80 {lab=out}
N -100 260 160 260 {lab=gnd}
N 160 260 360 260 {lab=gnd}
N 120 0 160 0 {lab=gnd}
N 160 0 160 260 {lab=gnd}
N 320 0 360 0 {lab=gnd}
N 360 0 360 260 {lab=gnd}
N -100 200 40 200 {lab=sel_b}
N 40 200 40 0 {lab=sel_b}
N 40 0 80 0 {lab=sel_b}
N -100 140 260 140 {lab=sel}
N 260 140 260 0 {lab=sel}
N 260 0 280 0 {lab=sel}
T {in0 passes while sel is low} 140 -70 0 0 0.2 0.2 {}
T {10 um: near 110 ohm at slow_hot; three in series
carry the string current at every code, so they
add an offset to the lower leg and no step error} 140 100 0 0 0.2 0.2 {}
