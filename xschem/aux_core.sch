v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CB GROUP AND CE UNITS, SIDE P} -20 -600 0 0 0.3 0.3 {}
T {CB GROUP AND CE UNITS, SIDE N} 1040 -600 0 0 0.3 0.3 {}
T {CASCODE BASE FOLLOWER} 2120 -600 0 0 0.3 0.3 {}
T {VBIAS BYPASS} -180 190 0 0 0.3 0.3 {}
T {WIRE LOADS} 3780 100 0 0 0.3 0.3 {}
C {iopin.sym} -300 -60 0 1 {name=p1 lab=inp}
C {iopin.sym} 1900 -60 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -400 0 1 {name=p3 lab=outp}
C {iopin.sym} 1900 -400 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 160 0 1 {name=p5 lab=vbias}
C {iopin.sym} -300 -500 0 1 {name=p6 lab=vcc}
C {iopin.sym} 600 120 0 0 {name=p7 lab=ve_p}
C {iopin.sym} 1000 120 0 1 {name=p8 lab=ve_n}
C {iopin.sym} -300 300 0 1 {name=p9 lab=gnd}
C {iopin.sym} 800 -460 0 0 {name=p10 lab=cb}
C {iopin.sym} 3640 -200 0 0 {name=p11 lab=vcasc}
N -300 -500 2640 -500 {lab=vcc}
N -300 300 4100 300 {lab=gnd}
C {sg13g2_pr/npn13G2.sym} 160 -300 0 0 {name=Qcb_p1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 320 -300 0 0 {name=Qcb_p2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 480 -300 0 0 {name=Qcb_p3 model=npn13G2 spiceprefix=X Nx=8}
N 180 -330 180 -400 {lab=outp}
N 340 -330 340 -400 {lab=outp}
N 500 -330 500 -400 {lab=outp}
N -300 -400 180 -400 {lab=outp}
N 180 -400 340 -400 {lab=outp}
N 340 -400 500 -400 {lab=outp}
N 140 -300 120 -300 {lab=cbb}
N 120 -300 120 -360 {lab=cbb}
N 300 -300 280 -300 {lab=cbb}
N 280 -300 280 -360 {lab=cbb}
N 460 -300 440 -300 {lab=cbb}
N 440 -300 440 -360 {lab=cbb}
N 120 -360 280 -360 {lab=cbb}
N 280 -360 440 -360 {lab=cbb}
N 440 -360 800 -360 {lab=cbb}
C {lab_wire.sym} 620 -360 0 0 {name=l21 sig_type=std_logic lab=cbb}
N 800 -460 800 -420 {lab=cb}
C {sg13g2_pr/rppd.sym} 800 -390 0 0 {name=Rstop w=20u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {common-mode base stopper;
the differential base current
returns between the sides
and never flows in it} 860 -490 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -300 0 1 {name=l1 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 340 -300 0 1 {name=l2 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 500 -300 0 1 {name=l3 sig_type=std_logic lab=gnd}
N 180 -270 180 -200 {lab=mid_p}
N 340 -270 340 -200 {lab=mid_p}
N 500 -270 500 -200 {lab=mid_p}
N 180 -200 340 -200 {lab=mid_p}
N 340 -200 500 -200 {lab=mid_p}
C {lab_wire.sym} 260 -200 0 0 {name=l4 sig_type=std_logic lab=mid_p}
N 340 -200 340 -120 {lab=mid_p}
T {three Nx = 8 a side,
24 emitters like the CE units} 0 -480 0 0 0.2 0.2 {}
C {aux_unit.sym} 340 -60 0 0 {name=xunit_p[23:0] lfeed=5u}
N -300 -60 280 -60 {lab=inp}
N 320 0 320 160 {lab=vbias}
N 360 0 360 120 {lab=ve_p}
N 360 120 600 120 {lab=ve_p}
T {each side's emitters on
their own pin, for the
per-side wiring estimate
above} 640 20 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -60 0 1 {name=l5 sig_type=std_logic lab=gnd}
T {24 units a side, 18 mA fundamental
at 2 mA peak each, separate
instances for their own mismatch} -280 -30 0 0 0.2 0.2 {}
T {feed 5 um long, about 2.7 kohm,
so the full-drive base current
moves a unit's base under 5 mV} -280 30 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1440 -300 0 1 {name=Qcb_n1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1280 -300 0 1 {name=Qcb_n2 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1120 -300 0 1 {name=Qcb_n3 model=npn13G2 spiceprefix=X Nx=8}
N 1420 -330 1420 -400 {lab=outn}
N 1260 -330 1260 -400 {lab=outn}
N 1100 -330 1100 -400 {lab=outn}
N 1100 -400 1260 -400 {lab=outn}
N 1260 -400 1420 -400 {lab=outn}
N 1420 -400 1900 -400 {lab=outn}
N 1460 -300 1480 -300 {lab=cbb}
N 1480 -300 1480 -360 {lab=cbb}
N 1300 -300 1320 -300 {lab=cbb}
N 1320 -300 1320 -360 {lab=cbb}
N 1140 -300 1160 -300 {lab=cbb}
N 1160 -300 1160 -360 {lab=cbb}
N 800 -360 1160 -360 {lab=cbb}
N 1160 -360 1320 -360 {lab=cbb}
N 1320 -360 1480 -360 {lab=cbb}
C {lab_pin.sym} 1420 -300 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1260 -300 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 -300 0 0 {name=l8 sig_type=std_logic lab=gnd}
N 1420 -270 1420 -200 {lab=mid_n}
N 1260 -270 1260 -200 {lab=mid_n}
N 1100 -270 1100 -200 {lab=mid_n}
N 1100 -200 1260 -200 {lab=mid_n}
N 1260 -200 1420 -200 {lab=mid_n}
C {lab_wire.sym} 1340 -200 0 0 {name=l9 sig_type=std_logic lab=mid_n}
N 1260 -200 1260 -120 {lab=mid_n}
C {aux_unit.sym} 1260 -60 0 1 {name=xunit_n[23:0] lfeed=5u}
N 1320 -60 1900 -60 {lab=inn}
N 1280 0 1280 160 {lab=vbias}
N 1240 0 1240 120 {lab=ve_n}
N 1240 120 1000 120 {lab=ve_n}
C {lab_pin.sym} 1200 -60 0 0 {name=l10 sig_type=std_logic lab=gnd}
N -300 160 -200 160 {lab=vbias}
N -200 160 320 160 {lab=vbias}
N 320 160 1280 160 {lab=vbias}
C {sg13g2_pr/cap_cmim.sym} -200 230 0 0 {name=Cvbias model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
N -200 160 -200 200 {lab=vbias}
N -200 260 -200 300 {lab=gnd}
T {RF ground at the feed ends} -180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 -440 0 0 {name=Rcasc_top w=2u l=1u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2400 -500 2400 -470 {lab=vcc}
N 2400 -410 2400 -340 {lab=casc_ref}
N 2400 -340 2400 -250 {lab=casc_ref}
N 2400 -250 2400 -130 {lab=casc_ref}
N 2400 -250 2280 -250 {lab=casc_ref}
N 2280 -250 2280 -130 {lab=casc_ref}
C {lab_pin.sym} 2400 -300 0 1 {name=l11 sig_type=std_logic lab=casc_ref}
C {sg13g2_pr/rppd.sym} 2400 -100 0 0 {name=Rcasc_bottom w=0.5u l=60u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2280 -100 0 0 {name=Ccasc_ref model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 2400 -70 2400 300 {lab=gnd}
N 2280 -70 2280 300 {lab=gnd}
T {small drop, cascode base
one VBE below vcc} 2140 -480 0 0 0.2 0.2 {}
T {divider about 80 uA} 2410 -30 0 0 0.2 0.2 {}
T {filters supply noise
at the follower base} 2110 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2620 -340 0 0 {name=Qcasc model=npn13G2 spiceprefix=X Nx=6}
N 2400 -340 2600 -340 {lab=casc_ref}
N 2640 -370 2640 -500 {lab=vcc}
C {lab_pin.sym} 2640 -340 0 1 {name=l12 sig_type=std_logic lab=gnd}
N 2640 -310 2640 -200 {lab=vcasc}
T {Nx = 6 at 0.84 mA,
38 ohm at vcasc at tt} 2660 -440 0 0 0.2 0.2 {}
N 2640 -200 2900 -200 {lab=vcasc}
N 2900 -200 3200 -200 {lab=vcasc}
N 3200 -200 3500 -200 {lab=vcasc}
N 3500 -200 3640 -200 {lab=vcasc}
C {sg13g2_pr/rppd.sym} 2900 -140 0 0 {name=Rcasc_pull w=1u l=7.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2900 -200 2900 -170 {lab=vcasc}
N 2900 -110 2900 300 {lab=gnd}
T {sets the follower
current} 3010 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -140 0 0 {name=Ccasc_bypass model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 3200 -200 3200 -170 {lab=vcasc}
N 3200 -110 3200 -50 {lab=casc_damp}
C {lab_pin.sym} 3200 -80 0 0 {name=l14 sig_type=std_logic lab=casc_damp}
C {sg13g2_pr/rppd.sym} 3200 -20 0 0 {name=Rcasc_damp w=40u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3200 10 3200 300 {lab=gnd}
T {about 1.4 pF, RF ground
for the CB bases} 3310 -170 0 0 0.2 0.2 {}
T {about 5 ohm, damps the
bypass against the base
wiring inductance} 3310 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 3500 -140 0 0 {name=Ccasc_direct model=cap_rfcmim w=12u l=12u wfeed=5u spiceprefix=X}
N 3500 -200 3500 -170 {lab=vcasc}
N 3500 -110 3500 -90 {lab=gnd}
N 3500 -90 3500 300 {lab=gnd}
N 3470 -140 3470 -90 {lab=gnd}
N 3470 -90 3500 -90 {lab=gnd}
T {undamped 220 fF for the
even harmonics of the
CB base current, RF MIM
for its feed inductance} 3610 -160 0 0 0.2 0.2 {}
C {capa.sym} 3800 250 0 0 {name=Cw_mid_p value=6f m=1 lvs_ignore=open}
C {capa.sym} 3860 250 0 0 {name=Cw_out_p value=6f m=1 lvs_ignore=open}
C {capa.sym} 3920 250 0 0 {name=Cw_mid_n value=6f m=1 lvs_ignore=open}
C {capa.sym} 3980 250 0 0 {name=Cw_out_n value=6f m=1 lvs_ignore=open}
C {capa.sym} 4040 250 0 0 {name=Cw_vbias value=10f m=1 lvs_ignore=open}
C {capa.sym} 4100 250 0 0 {name=Cw_vcasc value=10f m=1 lvs_ignore=open}
N 3800 280 3800 300 {lab=gnd}
N 3860 280 3860 300 {lab=gnd}
N 3920 280 3920 300 {lab=gnd}
N 3980 280 3980 300 {lab=gnd}
N 4040 280 4040 300 {lab=gnd}
N 4100 280 4100 300 {lab=gnd}
C {lab_pin.sym} 3800 220 0 0 {name=l15 sig_type=std_logic lab=mid_p}
C {lab_pin.sym} 3860 220 0 0 {name=l16 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3920 220 0 0 {name=l17 sig_type=std_logic lab=mid_n}
C {lab_pin.sym} 3980 220 0 0 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4040 220 0 0 {name=l19 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 4100 220 0 0 {name=l20 sig_type=std_logic lab=vcasc}
T {wire-load estimates for the schematic
runs, ignored by LVS} 3780 130 0 0 0.2 0.2 {}
