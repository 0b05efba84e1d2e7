v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT, CE AND CB GROUPS, SIDE P} -280 -700 0 0 0.3 0.3 {}
T {INPUT, CE AND CB GROUPS, SIDE N} 1120 -700 0 0 0.3 0.3 {}
T {ENABLE SHUNT} 2300 -700 0 0 0.3 0.3 {}
T {BIAS MIRROR} 2660 -700 0 0 0.3 0.3 {}
T {CASCODE BASE FOLLOWER} 3420 -700 0 0 0.3 0.3 {}
C {iopin.sym} -300 -160 0 1 {name=p1 lab=inp}
C {iopin.sym} 2100 -160 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -500 0 1 {name=p3 lab=outp}
C {iopin.sym} 2100 -500 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -600 0 1 {name=p5 lab=vcc}
C {iopin.sym} 600 0 0 0 {name=p6 lab=ve_p}
C {iopin.sym} 1200 0 0 1 {name=p7 lab=ve_n}
C {iopin.sym} -300 260 0 1 {name=p8 lab=gnd}
C {iopin.sym} 2300 -200 0 1 {name=p9 lab=en}
C {iopin.sym} 900 -540 0 0 {name=p10 lab=cb}
C {iopin.sym} 4940 -200 0 0 {name=p11 lab=vcasc}
N -300 -600 3940 -600 {lab=vcc}
N -300 260 4800 260 {lab=gnd}
N -300 -160 -210 -160 {lab=inp}
C {sg13g2_pr/cap_rfcmim.sym} -180 -160 1 0 {name=Cin_p model=cap_rfcmim w=10.5u l=10.5u wfeed=5u spiceprefix=X}
C {lab_pin.sym} -180 -190 0 0 {name=l39 sig_type=std_logic lab=gnd}
N -150 -160 -100 -160 {lab=stab_p}
C {lab_wire.sym} -130 -160 0 0 {name=l1 sig_type=std_logic lab=stab_p}
N -100 -160 -70 -160 {lab=stab_p}
N -100 -160 -100 -240 {lab=stab_p}
N -100 -240 -70 -240 {lab=stab_p}
C {sg13g2_pr/rppd.sym} -40 -160 3 0 {name=Rstab_p w=4u l=9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_rfcmim.sym} -40 -240 1 0 {name=Cstab_p model=cap_rfcmim w=9.5u l=9.5u wfeed=5u spiceprefix=X}
C {lab_pin.sym} -40 -270 0 0 {name=l40 sig_type=std_logic lab=gnd}
N -10 -160 20 -160 {lab=base_p}
N -10 -240 20 -240 {lab=base_p}
N 20 -240 20 -160 {lab=base_p}
N 20 -160 60 -160 {lab=base_p}
N 60 -160 110 -160 {lab=base_p}
N 110 -160 160 -160 {lab=base_p}
N 160 -160 320 -160 {lab=base_p}
C {lab_wire.sym} 135 -160 0 0 {name=l2 sig_type=std_logic lab=base_p}
T {DC block, 167 fF} -290 -130 0 0 0.2 0.2 {}
T {about 600 ohm, RC
stabilisation} -90 -130 0 0 0.2 0.2 {}
T {137 fF, bypasses
Rstab at 79 GHz} -110 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 -20 2 0 {name=Rfeed_p w=1u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 60 -160 60 -50 {lab=base_p}
N 60 10 60 100 {lab=bias}
T {about 200 ohm, stiff base
feed; RF loss under 0.2 dB;
the mirror loop holds the DC} -150 20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 110 -20 0 0 {name=Rsense_p w=0.5u l=10u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 110 -160 110 -50 {lab=base_p}
N 110 10 110 50 {lab=ref_base}
N 110 50 1690 50 {lab=ref_base}
C {lab_wire.sym} 1000 50 0 0 {name=l44 sig_type=std_logic lab=ref_base}
T {about 5.3 kohm each} 120 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Qce_p1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 360 -100 0 0 {name=Qce_p2 model=npn13G2 spiceprefix=X Nx=8}
N 180 -100 160 -100 {lab=base_p}
N 160 -100 160 -160 {lab=base_p}
N 340 -100 320 -100 {lab=base_p}
N 320 -100 320 -160 {lab=base_p}
C {lab_pin.sym} 220 -100 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 -100 0 1 {name=l4 sig_type=std_logic lab=gnd}
N 220 -70 220 0 {lab=ve_p}
N 380 -70 380 0 {lab=ve_p}
N 220 0 380 0 {lab=ve_p}
N 380 0 600 0 {lab=ve_p}
T {each side's emitters on
their own pin, for the
per-side wiring estimate
above} 640 -60 0 0 0.2 0.2 {}
N 220 -130 220 -300 {lab=mid_p}
N 380 -130 380 -300 {lab=mid_p}
N 220 -300 380 -300 {lab=mid_p}
C {lab_wire.sym} 300 -300 0 0 {name=l5 sig_type=std_logic lab=mid_p}
T {two Nx = 8 a side, 16 emitters at
0.65 mA each, nearer peak fT; Psat as with 20} 470 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=Qcb_p1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 360 -400 0 0 {name=Qcb_p2 model=npn13G2 spiceprefix=X Nx=8}
N 220 -370 220 -300 {lab=mid_p}
N 380 -370 380 -300 {lab=mid_p}
N 220 -430 220 -500 {lab=outp}
N 380 -430 380 -500 {lab=outp}
N -300 -500 220 -500 {lab=outp}
N 220 -500 380 -500 {lab=outp}
N 180 -400 160 -400 {lab=cbb}
N 160 -400 160 -460 {lab=cbb}
N 340 -400 320 -400 {lab=cbb}
N 320 -400 320 -460 {lab=cbb}
N 160 -460 320 -460 {lab=cbb}
N 320 -460 900 -460 {lab=cbb}
C {lab_wire.sym} 600 -460 0 0 {name=l43 sig_type=std_logic lab=cbb}
N 900 -540 900 -520 {lab=cb}
C {sg13g2_pr/rppd.sym} 900 -490 0 0 {name=Rstop w=10u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=2}
T {common-mode base stopper;
the differential base current
returns between the sides
and never flows in it;
drawn as two w = 10u halves,
one at each side's CB group} 1020 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -400 0 1 {name=l6 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 -400 0 1 {name=l7 sig_type=std_logic lab=gnd}
T {two Nx = 8,
like the CE group} 470 -420 0 0 0.2 0.2 {}
N 2100 -160 2010 -160 {lab=inn}
C {sg13g2_pr/cap_rfcmim.sym} 1980 -160 3 1 {name=Cin_n model=cap_rfcmim w=10.5u l=10.5u wfeed=5u spiceprefix=X}
C {lab_pin.sym} 1980 -190 0 1 {name=l41 sig_type=std_logic lab=gnd}
N 1950 -160 1900 -160 {lab=stab_n}
C {lab_wire.sym} 1930 -160 0 0 {name=l8 sig_type=std_logic lab=stab_n}
N 1900 -160 1870 -160 {lab=stab_n}
N 1900 -160 1900 -240 {lab=stab_n}
N 1900 -240 1870 -240 {lab=stab_n}
C {sg13g2_pr/rppd.sym} 1840 -160 1 0 {name=Rstab_n w=4u l=9u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_rfcmim.sym} 1840 -240 3 1 {name=Cstab_n model=cap_rfcmim w=9.5u l=9.5u wfeed=5u spiceprefix=X}
C {lab_pin.sym} 1840 -270 0 1 {name=l42 sig_type=std_logic lab=gnd}
N 1810 -160 1780 -160 {lab=base_n}
N 1810 -240 1780 -240 {lab=base_n}
N 1780 -240 1780 -160 {lab=base_n}
N 1780 -160 1740 -160 {lab=base_n}
N 1740 -160 1690 -160 {lab=base_n}
N 1690 -160 1640 -160 {lab=base_n}
N 1640 -160 1480 -160 {lab=base_n}
C {lab_wire.sym} 1710 -160 0 0 {name=l9 sig_type=std_logic lab=base_n}
C {sg13g2_pr/rppd.sym} 1740 -20 2 0 {name=Rfeed_n w=1u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1740 -160 1740 -50 {lab=base_n}
N 1740 10 1740 100 {lab=bias}
C {sg13g2_pr/rppd.sym} 1690 -20 0 1 {name=Rsense_n w=0.5u l=10u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1690 -160 1690 -50 {lab=base_n}
N 1690 10 1690 50 {lab=ref_base}
N 1690 50 2880 50 {lab=ref_base}
C {sg13g2_pr/npn13G2.sym} 1600 -100 0 1 {name=Qce_n1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1440 -100 0 1 {name=Qce_n2 model=npn13G2 spiceprefix=X Nx=8}
N 1620 -100 1640 -100 {lab=base_n}
N 1640 -100 1640 -160 {lab=base_n}
N 1460 -100 1480 -100 {lab=base_n}
N 1480 -100 1480 -160 {lab=base_n}
C {lab_pin.sym} 1580 -100 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1420 -100 0 0 {name=l11 sig_type=std_logic lab=gnd}
N 1580 -70 1580 0 {lab=ve_n}
N 1420 -70 1420 0 {lab=ve_n}
N 1580 0 1420 0 {lab=ve_n}
N 1420 0 1200 0 {lab=ve_n}
N 1580 -130 1580 -300 {lab=mid_n}
N 1420 -130 1420 -300 {lab=mid_n}
N 1580 -300 1420 -300 {lab=mid_n}
C {lab_wire.sym} 1500 -300 0 0 {name=l12 sig_type=std_logic lab=mid_n}
C {sg13g2_pr/npn13G2.sym} 1600 -400 0 1 {name=Qcb_n1 model=npn13G2 spiceprefix=X Nx=8}
C {sg13g2_pr/npn13G2.sym} 1440 -400 0 1 {name=Qcb_n2 model=npn13G2 spiceprefix=X Nx=8}
N 1580 -370 1580 -300 {lab=mid_n}
N 1420 -370 1420 -300 {lab=mid_n}
N 1580 -430 1580 -500 {lab=outn}
N 1420 -430 1420 -500 {lab=outn}
N 2100 -500 1580 -500 {lab=outn}
N 1580 -500 1420 -500 {lab=outn}
N 1620 -400 1640 -400 {lab=cbb}
N 1640 -400 1640 -460 {lab=cbb}
N 1460 -400 1480 -400 {lab=cbb}
N 1480 -400 1480 -460 {lab=cbb}
N 1640 -460 1480 -460 {lab=cbb}
N 1480 -460 900 -460 {lab=cbb}
C {lab_pin.sym} 1580 -400 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1420 -400 0 0 {name=l14 sig_type=std_logic lab=gnd}
N 60 100 1740 100 {lab=bias}
N 1740 100 2960 100 {lab=bias}
C {lab_wire.sym} 1000 100 0 0 {name=l15 sig_type=std_logic lab=bias}
N 2300 -200 2360 -200 {lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -200 0 0 {name=Men format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.290p ad=0.290p ps=2.58u pd=2.58u}
C {lab_pin.sym} 2400 -200 0 1 {name=l16 sig_type=std_logic lab=gnd}
N 2400 -170 2400 -140 {lab=gnd}
C {lab_pin.sym} 2400 -140 0 0 {name=l17 sig_type=std_logic lab=gnd}
T {drain stays below
one VBE} 2420 -140 0 0 0.2 0.2 {}
N 2400 -230 2400 -300 {lab=shunt_base}
N 2400 -300 2400 -420 {lab=shunt_base}
C {sg13g2_pr/rhigh.sym} 2400 -450 0 0 {name=Rshunt_pull w=0.5u l=30u model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 2400 -600 2400 -480 {lab=vcc}
T {about 90 kohm, keeps the
shunt on with vdd absent} 2180 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2560 -300 0 0 {name=Qshunt model=npn13G2 spiceprefix=X Nx=1}
N 2400 -300 2540 -300 {lab=shunt_base}
C {lab_wire.sym} 2460 -300 0 0 {name=l18 sig_type=std_logic lab=shunt_base}
N 2580 -270 2580 -240 {lab=gnd}
C {lab_pin.sym} 2580 -240 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2580 -300 0 1 {name=l20 sig_type=std_logic lab=gnd}
N 2580 -330 2580 -380 {lab=ref}
N 2580 -380 2800 -380 {lab=ref}
T {pulls ref low
when en is low} 2590 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 -540 0 0 {name=Rref_ppd w=4u l=1u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2800 -600 2800 -570 {lab=vcc}
N 2800 -510 2800 -480 {lab=ref_mid}
C {lab_pin.sym} 2800 -500 0 0 {name=l21 sig_type=std_logic lab=ref_mid}
C {sg13g2_pr/rhigh.sym} 2800 -450 0 0 {name=Rref_high w=3.2u l=1.1u model=rhigh body=gnd spiceprefix=X b=0 m=1}
T {about 80 ohm, rppd share
of the reference resistor} 2620 -580 0 0 0.2 0.2 {}
T {about 480 ohm; the rhigh share raises
the current when hot, so the CE groups
draw 22 mA at slow_hot and 19 mA at tt} 2910 -480 0 0 0.2 0.2 {}
N 2690 -380 2690 -360 {lab=ref}
C {sg13g2_pr/cap_cmim.sym} 2690 -330 0 0 {name=Cref model=cap_cmim w=55u l=61u m=2 spiceprefix=X}
N 2690 -300 2690 -280 {lab=gnd}
C {lab_pin.sym} 2690 -280 0 0 {name=l45 sig_type=std_logic lab=gnd}
T {about 10 pF, dominant pole, sized with
the reference current, which sets the
mirror loop's crossover; ref rises slowly
at enable, so the CE bases never overshoot;
two 55 x 61 um plates span the core's
height, since one device may hold at
most 5625 um2 of MIM} 2380 -560 0 0 0.2 0.2 {}
N 2800 -420 2800 -400 {lab=ref}
N 2800 -400 2800 -380 {lab=ref}
N 2800 -380 2800 -330 {lab=ref}
C {lab_pin.sym} 2800 -400 0 0 {name=l22 sig_type=std_logic lab=ref}
C {sg13g2_pr/npn13G2.sym} 2820 -300 0 1 {name=Qref1 model=npn13G2 spiceprefix=X Nx=1}
N 2800 -270 2800 -240 {lab=gnd}
C {lab_pin.sym} 2800 -240 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2800 -300 0 0 {name=l24 sig_type=std_logic lab=gnd}
T {two Nx = 1 instances, one a
side in the layout; the kit's
draw per instance spreads the
mirror ratio 8.7% at 1 sigma} 2420 -60 0 0 0.2 0.2 {}
N 2840 -300 2880 -300 {lab=ref_base}
N 2880 -300 2920 -300 {lab=ref_base}
C {sg13g2_pr/npn13G2.sym} 2940 -300 0 0 {name=Qref2 model=npn13G2 spiceprefix=X Nx=1}
N 2960 -400 2960 -330 {lab=ref}
C {lab_pin.sym} 2960 -300 0 1 {name=l46 sig_type=std_logic lab=gnd}
N 2960 -270 2960 -240 {lab=gnd}
C {lab_pin.sym} 2960 -240 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 2850 -300 0 0 {name=l25 sig_type=std_logic lab=ref_base}
N 2880 -300 2880 -180 {lab=ref_base}
N 2880 -180 2880 50 {lab=ref_base}
C {sg13g2_pr/cap_cmim.sym} 2850 -180 1 0 {name=Csense model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {about 10 fF, filters the bases'
even harmonics; more would pull
the sense pole down towards the
mirror loop's crossover} 2975 -180 0 0 0.2 0.2 {}
N 2820 -180 2800 -180 {lab=gnd}
N 2800 -240 2800 -180 {lab=gnd}
T {Qref1 and Qref2 sense the CE bases,
so the loop holds their DC
level under drive} 2680 -140 0 0 0.2 0.2 {}
N 2960 -200 2960 100 {lab=bias}
C {sg13g2_pr/npn13G2.sym} 3100 -400 0 0 {name=Qbuffer model=npn13G2 spiceprefix=X Nx=1}
N 2800 -400 2960 -400 {lab=ref}
N 2960 -400 3080 -400 {lab=ref}
N 3120 -430 3120 -600 {lab=vcc}
C {lab_pin.sym} 3120 -400 0 1 {name=l26 sig_type=std_logic lab=gnd}
T {supplies the CE
base currents} 3140 -470 0 0 0.2 0.2 {}
N 3120 -370 3120 -200 {lab=bias}
N 2960 -200 3120 -200 {lab=bias}
C {lab_wire.sym} 3040 -200 0 0 {name=l28 sig_type=std_logic lab=bias}
N 3120 -200 3300 -200 {lab=bias}
N 3300 -200 3300 -180 {lab=bias}
C {sg13g2_pr/rppd.sym} 3300 -150 0 0 {name=Rbuffer_pull w=1u l=28u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3300 -120 3300 260 {lab=gnd}
T {keeps the follower on, about
0.1 mA; 0.5 mA loaded the bases
at 79 GHz (0.24 dB at slow_hot) and
moved the base drift by 1 mV} 3410 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 -440 0 0 {name=Rcasc_top w=2u l=1u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3700 -600 3700 -470 {lab=vcc}
N 3700 -410 3700 -340 {lab=casc_ref}
N 3700 -340 3700 -250 {lab=casc_ref}
N 3700 -250 3700 -130 {lab=casc_ref}
N 3700 -250 3580 -250 {lab=casc_ref}
N 3580 -250 3580 -130 {lab=casc_ref}
C {lab_pin.sym} 3700 -300 0 1 {name=l29 sig_type=std_logic lab=casc_ref}
C {sg13g2_pr/rppd.sym} 3700 -100 0 0 {name=Rcasc_bottom w=0.5u l=60u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3580 -100 0 0 {name=Ccasc_ref model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
N 3700 -70 3700 260 {lab=gnd}
N 3580 -70 3580 260 {lab=gnd}
T {small drop, cascode base
one VBE below vcc} 3440 -480 0 0 0.2 0.2 {}
T {divider about 80 uA} 3710 -30 0 0 0.2 0.2 {}
T {filters supply noise
at the follower base} 3410 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3920 -340 0 0 {name=Qcasc model=npn13G2 spiceprefix=X Nx=6}
N 3700 -340 3900 -340 {lab=casc_ref}
N 3940 -370 3940 -600 {lab=vcc}
C {lab_pin.sym} 3940 -340 0 1 {name=l30 sig_type=std_logic lab=gnd}
N 3940 -310 3940 -200 {lab=vcasc}
T {Nx = 6 at 0.84 mA,
38 ohm at vcasc at tt} 3960 -440 0 0 0.2 0.2 {}
N 3940 -200 4200 -200 {lab=vcasc}
N 4200 -200 4500 -200 {lab=vcasc}
N 4500 -200 4800 -200 {lab=vcasc}
N 4800 -200 4940 -200 {lab=vcasc}
C {sg13g2_pr/rppd.sym} 4200 -140 0 0 {name=Rcasc_pull w=1u l=7.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 4200 -200 4200 -170 {lab=vcasc}
N 4200 -110 4200 260 {lab=gnd}
T {sets the follower
current} 4310 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4500 -140 0 0 {name=Ccasc_bypass model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
N 4500 -200 4500 -170 {lab=vcasc}
N 4500 -110 4500 -50 {lab=casc_damp}
C {lab_pin.sym} 4500 -80 0 0 {name=l32 sig_type=std_logic lab=casc_damp}
C {sg13g2_pr/rppd.sym} 4500 -20 0 0 {name=Rcasc_damp w=40u l=0.5u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 4500 10 4500 260 {lab=gnd}
T {about 1.4 pF, RF ground
for the CB bases} 4610 -170 0 0 0.2 0.2 {}
T {about 5 ohm, damps the
bypass against the base
wiring inductance} 4610 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_rfcmim.sym} 4800 -140 0 0 {name=Ccasc_direct model=cap_rfcmim w=12u l=12u wfeed=5u spiceprefix=X}
N 4800 -200 4800 -170 {lab=vcasc}
N 4800 -110 4800 -90 {lab=gnd}
N 4800 -90 4800 260 {lab=gnd}
N 4770 -140 4770 -90 {lab=gnd}
N 4770 -90 4800 -90 {lab=gnd}
T {undamped 220 fF for the
even harmonics of the
CB base current, RF MIM
for its feed inductance} 4910 -160 0 0 0.2 0.2 {}
