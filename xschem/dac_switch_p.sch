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
C {iopin.sym} -100 -220 0 1 {name=p6 lab=vdd}
N -100 -220 160 -220 {lab=vdd}
N 160 -220 360 -220 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=Mpass0
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mpass1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
N -100 -100 120 -100 {lab=in0}
N 120 -100 120 -30 {lab=in0}
N -100 -160 320 -160 {lab=in1}
N 320 -160 320 -30 {lab=in1}
N 120 30 120 80 {lab=out}
N 320 30 320 80 {lab=out}
N 120 80 320 80 {lab=out}
N 320 80 460 80 {lab=out}
N 120 0 160 0 {lab=vdd}
N 160 0 160 -220 {lab=vdd}
N 320 0 360 0 {lab=vdd}
N 360 0 360 -220 {lab=vdd}
N -100 140 60 140 {lab=sel}
N 60 140 60 0 {lab=sel}
N 60 0 80 0 {lab=sel}
N -100 200 260 200 {lab=sel_b}
N 260 200 260 0 {lab=sel_b}
N 260 0 280 0 {lab=sel_b}
T {in0 passes while sel is low} 140 -70 0 0 0.2 0.2 {}
T {4 um: three in series stay near 10 kohm at slow_hot,
so the multiplier base current drops about 1 mV} 140 110 0 0 0.2 0.2 {}
