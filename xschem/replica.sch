v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS MIRRORS} 80 -400 0 0 0.3 0.3 {}
T {REPLICA UNITS} -180 170 0 0 0.3 0.3 {}
T {SENSE RESISTORS} 320 160 0 0 0.3 0.3 {}
T {WIRE LOADS} 940 100 0 0 0.3 0.3 {}
C {iopin.sym} -200 100 0 1 {name=p1 lab=vbias}
C {iopin.sym} 820 100 0 0 {name=p2 lab=sense}
C {iopin.sym} 820 140 0 0 {name=p3 lab=ref}
C {iopin.sym} 820 -100 0 0 {name=p4 lab=iref}
C {iopin.sym} -200 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -200 300 0 1 {name=p6 lab=gnd}
N -200 -300 820 -300 {lab=vdd}
N -200 300 1220 300 {lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -220 0 1 {name=Mdiode_rep format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=40u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8.5p ad=6.8p ps=53.4u pd=42.72u}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -220 0 0 {name=Mmirror_rep format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=40u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8.5p ad=6.8p ps=53.4u pd=42.72u}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -220 0 1 {name=Mmirror_ref format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=40u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8.5p ad=6.8p ps=53.4u pd=42.72u}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -220 0 0 {name=Mdiode_ref format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=40u l=0.5u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=8.5p ad=6.8p ps=53.4u pd=42.72u}
N 100 -300 100 -250 {lab=vdd}
N 300 -300 300 -250 {lab=vdd}
N 500 -300 500 -250 {lab=vdd}
N 700 -300 700 -250 {lab=vdd}
C {lab_pin.sym} 100 -220 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -220 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -220 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -220 0 1 {name=l4 sig_type=std_logic lab=vdd}
N 140 -220 260 -220 {lab=rc}
N 200 -220 200 -160 {lab=rc}
N 200 -160 100 -160 {lab=rc}
N 540 -220 660 -220 {lab=iref}
N 600 -220 600 -160 {lab=iref}
N 600 -160 700 -160 {lab=iref}
T {wide, keeps the replica's Vce
above 0.4 V at vdd = 1.08 V} -180 -220 0 0 0.2 0.2 {}
T {1:1 copies,
0.5 um long
for matching} 320 -170 0 0 0.2 0.2 {}
T {matched to the replica
side, both mirrors
share their error} 720 -190 0 0 0.2 0.2 {}
N 100 -190 100 -160 {lab=rc}
N 100 -160 100 40 {lab=rc}
C {lab_pin.sym} 100 -100 0 0 {name=l5 sig_type=std_logic lab=rc}
N 700 -190 700 -160 {lab=iref}
N 700 -160 700 -100 {lab=iref}
N 700 -100 820 -100 {lab=iref}
N 300 -190 300 100 {lab=sense}
N 300 100 300 200 {lab=sense}
N 300 100 680 100 {lab=sense}
N 680 100 820 100 {lab=sense}
N 500 -190 500 140 {lab=ref}
N 500 140 500 200 {lab=ref}
N 500 140 740 140 {lab=ref}
N 740 140 820 140 {lab=ref}
C {replica_unit.sym} 100 100 0 0 {name=xunit[11:0] lfeed=5u}
N -200 100 40 100 {lab=vbias}
N 100 160 100 300 {lab=gnd}
N 140 160 140 300 {lab=gnd}
T {12 units, copies of the auxiliary's
unit: 12 of its 48, so I_r = I_AQ / 4,
feed 5 um long as in the auxiliary} -180 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 230 0 0 {name=Rsense w=4u l=14.9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 500 230 0 0 {name=Rref w=1u l=149.1u model=rsil body=gnd spiceprefix=X b=0 m=1}
N 300 260 300 300 {lab=gnd}
N 500 260 500 300 {lab=gnd}
T {1 kohm of rppd to ground, nodes near
0.2 V; rppd (+170 ppm/K) against the rsil
Rref (+3100 ppm/K) makes the target
follow the stated law: x0.80 at -40 C,
x1.28 at 125 C; 4 um wide for matching} 320 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 50 0 0 {name=Csense model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 680 80 680 100 {lab=sense}
N 680 20 680 0 {lab=gnd}
C {lab_pin.sym} 680 0 0 0 {name=l40 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 740 190 0 0 {name=Cref model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
N 740 160 740 140 {lab=ref}
N 740 220 740 240 {lab=gnd}
C {lab_pin.sym} 740 240 0 0 {name=l41 sig_type=std_logic lab=gnd}
T {0.5 pF each, matched: hold sense and
ref against the comparator's kickback,
which read as -45 mV of offset at
fast_cold with 10 fF of wiring} 860 -60 0 0 0.2 0.2 {}
T {5% above Rsense, threshold
half a step above target} 520 210 0 0 0.2 0.2 {}
C {capa.sym} 960 250 0 0 {name=Cw_vbias value=20f m=1 lvs_ignore=open}
C {capa.sym} 1020 250 0 0 {name=Cw_rc value=15f m=1 lvs_ignore=open}
C {capa.sym} 1080 250 0 0 {name=Cw_sense value=10f m=1 lvs_ignore=open}
C {capa.sym} 1140 250 0 0 {name=Cw_ref value=10f m=1 lvs_ignore=open}
C {capa.sym} 1200 250 0 0 {name=Cw_iref value=15f m=1 lvs_ignore=open}
N 960 280 960 300 {lab=gnd}
N 1020 280 1020 300 {lab=gnd}
N 1080 280 1080 300 {lab=gnd}
N 1140 280 1140 300 {lab=gnd}
N 1200 280 1200 300 {lab=gnd}
C {lab_pin.sym} 960 220 0 0 {name=l6 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1020 220 0 0 {name=l7 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1080 220 0 0 {name=l8 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1140 220 0 0 {name=l9 sig_type=std_logic lab=ref}
C {lab_pin.sym} 1200 220 0 0 {name=l10 sig_type=std_logic lab=iref}
T {wire-load estimates, ignored by LVS,
removed once the cell is drawn} 940 130 0 0 0.2 0.2 {}
