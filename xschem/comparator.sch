v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCK INVERTER} -20 -20 0 0 0.3 0.3 {}
T {STRONGARM} 380 -380 0 0 0.3 0.3 {}
T {NOR SR LATCH} 900 -380 0 0 0.3 0.3 {}
T {OUTPUT BUFFER} 1420 -160 0 0 0.3 0.3 {}
T {WIRE LOADS} 1420 120 0 0 0.3 0.3 {}
C {iopin.sym} -120 -130 0 1 {name=p1 lab=inp}
C {iopin.sym} -120 -90 0 1 {name=p2 lab=inn}
C {iopin.sym} -120 120 0 1 {name=p3 lab=clk}
C {iopin.sym} 1640 -60 0 0 {name=p4 lab=out}
C {iopin.sym} -120 -300 0 1 {name=p5 lab=vdd}
C {iopin.sym} -120 300 0 1 {name=p6 lab=gnd}
N -120 -300 1700 -300 {lab=vdd}
N -120 300 1700 300 {lab=gnd}
N -120 -130 380 -130 {lab=inp}
N -120 -90 -60 -90 {lab=inn}
C {lab_pin.sym} -60 -90 0 1 {name=l1 sig_type=std_logic lab=inn}
N -120 120 40 120 {lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 60 0 0 {name=Mclk_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 180 0 0 {name=Mclk_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 40 60 40 120 {lab=clk}
N 40 120 40 180 {lab=clk}
N 80 90 80 120 {lab=clkb}
N 80 120 80 150 {lab=clkb}
N 80 120 160 120 {lab=clkb}
C {lab_pin.sym} 160 120 0 1 {name=l2 sig_type=std_logic lab=clkb}
N 80 30 80 10 {lab=vdd}
C {lab_pin.sym} 80 10 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 80 210 80 300 {lab=gnd}
C {lab_pin.sym} 80 60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 180 0 1 {name=l5 sig_type=std_logic lab=gnd}
T {drives the tail and four reset gates} 120 30 0 0 0.2 0.2 {}
T {half the PMOS width} 120 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -240 0 0 {name=Mtail format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=8u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.36p ps=17.36u pd=8.68u}
N 500 -300 500 -270 {lab=vdd}
N 460 -240 440 -240 {lab=clkb}
C {lab_pin.sym} 440 -240 0 0 {name=l6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 500 -240 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {tail on while clk is high} 560 -260 0 0 0.2 0.2 {}
N 500 -210 500 -180 {lab=tail}
N 420 -180 500 -180 {lab=tail}
N 500 -180 580 -180 {lab=tail}
N 420 -180 420 -160 {lab=tail}
N 580 -180 580 -160 {lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -130 0 0 {name=Min_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -130 0 1 {name=Min_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=20u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.1p ad=3.4p ps=32.04u pd=21.36u}
C {lab_pin.sym} 420 -130 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -130 0 0 {name=l9 sig_type=std_logic lab=vdd}
N 620 -130 660 -130 {lab=inn}
C {lab_pin.sym} 660 -130 0 1 {name=l10 sig_type=std_logic lab=inn}
T {large input pair, 5 mV offset at 3 sigma} 680 -180 0 0 0.2 0.2 {}
N 420 -100 420 -60 {lab=xm}
N 420 -60 420 -20 {lab=xm}
N 580 -100 580 -60 {lab=xp}
N 580 -60 580 -20 {lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 10 0 0 {name=Mlatch_pm format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 10 0 1 {name=Mlatch_pp format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=4u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.68p ps=9.36u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 130 0 0 {name=Mlatch_nm format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 130 0 1 {name=Mlatch_np format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 10 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 10 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 130 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 580 130 0 0 {name=l14 sig_type=std_logic lab=gnd}
N 420 40 420 70 {lab=om}
N 420 70 420 100 {lab=om}
N 580 40 580 50 {lab=op}
N 580 50 580 70 {lab=op}
N 580 70 580 100 {lab=op}
N 380 10 380 50 {lab=op}
N 380 50 380 130 {lab=op}
N 620 10 620 90 {lab=om}
N 620 90 620 130 {lab=om}
N 580 50 380 50 {lab=op}
N 420 70 500 70 {lab=om}
N 500 70 500 90 {lab=om}
N 500 90 620 90 {lab=om}
C {lab_wire.sym} 460 -180 0 0 {name=l51 sig_type=std_logic lab=tail}
C {lab_wire.sym} 340 -60 0 0 {name=l52 sig_type=std_logic lab=xm}
C {lab_wire.sym} 700 -60 0 0 {name=l53 sig_type=std_logic lab=xp}
C {lab_wire.sym} 320 70 0 0 {name=l54 sig_type=std_logic lab=om}
C {lab_wire.sym} 700 70 0 0 {name=l55 sig_type=std_logic lab=op}
N 420 160 420 300 {lab=gnd}
N 580 160 580 300 {lab=gnd}
T {latch 0.5 um long, its offset is divided by little gain} 620 180 0 0 0.2 0.2 {}
T {NMOS latch at the same length} 620 200 0 0 0.2 0.2 {}
T {outputs reset low, op rises when inp is above inn} 620 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -30 0 0 {name=Mreset_xm format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 100 0 0 {name=Mreset_om format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -30 0 1 {name=Mreset_xp format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 1 {name=Mreset_op format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 260 -60 420 -60 {lab=xm}
N 260 70 420 70 {lab=om}
N 580 -60 740 -60 {lab=xp}
N 580 70 740 70 {lab=op}
N 220 -30 200 -30 {lab=clkb}
N 220 100 200 100 {lab=clkb}
N 780 -30 800 -30 {lab=clkb}
N 780 100 800 100 {lab=clkb}
C {lab_pin.sym} 200 -30 0 0 {name=l15 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 200 100 0 0 {name=l16 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 800 -30 0 1 {name=l17 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 800 100 0 1 {name=l18 sig_type=std_logic lab=clkb}
N 260 0 260 20 {lab=gnd}
N 260 130 260 150 {lab=gnd}
N 740 0 740 20 {lab=gnd}
N 740 130 740 150 {lab=gnd}
C {lab_pin.sym} 260 20 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 260 150 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 20 0 1 {name=l21 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 150 0 1 {name=l22 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 260 -30 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 260 100 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 -30 0 0 {name=l25 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 740 100 0 0 {name=l26 sig_type=std_logic lab=gnd}
T {reset switches, small to limit kickback} 150 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 0 {name=Mset_pa format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=Mset_pb format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 0 0 0 {name=Mset_na format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=Mset_nb format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1020 -300 1020 -270 {lab=vdd}
N 1020 -210 1020 -180 {lab=set_mid}
C {lab_pin.sym} 1020 -200 0 0 {name=l56 sig_type=std_logic lab=set_mid}
N 1020 -120 1020 -60 {lab=q}
N 960 -60 1020 -60 {lab=q}
N 1020 -60 1080 -60 {lab=q}
N 1080 -60 1120 -60 {lab=q}
N 960 -60 960 -30 {lab=q}
N 1080 -60 1080 -30 {lab=q}
N 960 30 960 300 {lab=gnd}
N 1080 30 1080 300 {lab=gnd}
N 980 -240 960 -240 {lab=om}
N 980 -150 960 -150 {lab=qb}
N 920 0 900 0 {lab=om}
N 1040 0 1030 0 {lab=qb}
C {lab_pin.sym} 960 -240 0 0 {name=l27 sig_type=std_logic lab=om}
C {lab_pin.sym} 960 -150 0 0 {name=l28 sig_type=std_logic lab=qb}
C {lab_pin.sym} 900 0 0 0 {name=l29 sig_type=std_logic lab=om}
C {lab_pin.sym} 1030 0 0 0 {name=l30 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1120 -60 0 1 {name=l31 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 -240 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -150 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 0 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1080 0 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -240 0 0 {name=Mrst_pa format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -150 0 0 {name=Mrst_pb format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 0 0 0 {name=Mrst_na format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=Mrst_nb format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u}
N 1260 -300 1260 -270 {lab=vdd}
N 1260 -210 1260 -180 {lab=rst_mid}
C {lab_pin.sym} 1260 -200 0 0 {name=l57 sig_type=std_logic lab=rst_mid}
N 1260 -120 1260 -60 {lab=qb}
N 1200 -60 1260 -60 {lab=qb}
N 1260 -60 1320 -60 {lab=qb}
N 1320 -60 1360 -60 {lab=qb}
N 1200 -60 1200 -30 {lab=qb}
N 1320 -60 1320 -30 {lab=qb}
N 1200 30 1200 300 {lab=gnd}
N 1320 30 1320 300 {lab=gnd}
N 1220 -240 1200 -240 {lab=op}
N 1220 -150 1200 -150 {lab=q}
N 1160 0 1140 0 {lab=op}
N 1280 0 1270 0 {lab=q}
C {lab_pin.sym} 1200 -240 0 0 {name=l36 sig_type=std_logic lab=op}
C {lab_pin.sym} 1200 -150 0 0 {name=l37 sig_type=std_logic lab=q}
C {lab_pin.sym} 1140 0 0 0 {name=l38 sig_type=std_logic lab=op}
C {lab_pin.sym} 1270 0 0 0 {name=l39 sig_type=std_logic lab=q}
C {lab_pin.sym} 1360 -60 0 1 {name=l40 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1260 -240 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 -150 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 0 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 0 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {minimum NOR gates, light load on om and op} 900 -360 0 0 0.2 0.2 {}
T {holds the decision while om and op sit low in reset} 900 60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1540 -60 0 0 {name=xout VDD=vdd VSS=gnd prefix=sg13g2_}
N 1460 -60 1500 -60 {lab=q}
C {lab_pin.sym} 1460 -60 0 0 {name=l45 sig_type=std_logic lab=q}
N 1580 -60 1640 -60 {lab=out}
T {kit buffer drives the logic input} 1440 -120 0 0 0.2 0.2 {}
C {capa.sym} 1440 250 0 0 {name=Cw_om value=3f m=1 lvs_ignore=open}
C {capa.sym} 1500 250 0 0 {name=Cw_op value=3f m=1 lvs_ignore=open}
C {capa.sym} 1560 250 0 0 {name=Cw_clkb value=5f m=1 lvs_ignore=open}
C {capa.sym} 1620 250 0 0 {name=Cw_q value=2f m=1 lvs_ignore=open}
C {capa.sym} 1680 250 0 0 {name=Cw_qb value=2f m=1 lvs_ignore=open}
N 1440 280 1440 300 {lab=gnd}
N 1500 280 1500 300 {lab=gnd}
N 1560 280 1560 300 {lab=gnd}
N 1620 280 1620 300 {lab=gnd}
N 1680 280 1680 300 {lab=gnd}
C {lab_pin.sym} 1440 220 0 0 {name=l46 sig_type=std_logic lab=om}
C {lab_pin.sym} 1500 220 0 0 {name=l47 sig_type=std_logic lab=op}
C {lab_pin.sym} 1560 220 0 0 {name=l48 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1620 220 0 0 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 1680 220 0 0 {name=l50 sig_type=std_logic lab=qb}
T {wire-load estimates, ignored by LVS,
removed once the cell is drawn} 1420 150 0 0 0.2 0.2 {}
