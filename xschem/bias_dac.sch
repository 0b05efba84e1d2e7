v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CODE COMPLEMENTS} -160 -420 0 0 0.3 0.3 {}
T {STRING} 860 -760 0 0 0.3 0.3 {}
T {LEVEL SHIFT} 1260 -780 0 0 0.3 0.3 {}
T {FINE SELECT} 1300 -500 0 0 0.3 0.3 {}
T {COARSE SELECT} 1300 -20 0 0 0.3 0.3 {}
T {LOOP PROBE} 1960 -180 0 0 0.3 0.3 {}
T {FEED, MULTIPLIER AND FOLLOWER} 2060 -920 0 0 0.3 0.3 {}
T {SHUTDOWN} 2960 -920 0 0 0.3 0.3 {}
T {WIRE LOADS} 2580 120 0 0 0.3 0.3 {}
C {iopin.sym} -300 -500 0 1 {name=p1 lab=code5}
C {iopin.sym} -300 -460 0 1 {name=p2 lab=code4}
C {iopin.sym} -300 -420 0 1 {name=p3 lab=code3}
C {iopin.sym} -300 -380 0 1 {name=p4 lab=code2}
C {iopin.sym} -300 -340 0 1 {name=p5 lab=code1}
C {iopin.sym} -300 -300 0 1 {name=p6 lab=code0}
C {iopin.sym} 2880 -200 0 1 {name=p7 lab=en}
C {iopin.sym} 2800 -540 0 0 {name=p8 lab=vbias}
C {iopin.sym} -300 -850 0 1 {name=p9 lab=vcc}
C {iopin.sym} -300 -750 0 1 {name=p10 lab=vdd}
C {iopin.sym} -300 700 0 1 {name=p11 lab=gnd}
N -300 -850 1200 -850 {lab=vcc}
N 1200 -850 2200 -850 {lab=vcc}
N 2200 -850 2400 -850 {lab=vcc}
N 2400 -850 3000 -850 {lab=vcc}
N -300 700 2200 700 {lab=gnd}
N 2200 700 2500 700 {lab=gnd}
N 2500 700 3100 700 {lab=gnd}
N 3100 700 3300 700 {lab=gnd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -300 0 0 {name=xinv[5:0] VDD=vdd VSS=gnd prefix=sg13g2_}
N -40 -300 -80 -300 {lab=code5,code4,code3,code2,code1,code0}
C {lab_pin.sym} -80 -300 0 0 {name=l1 sig_type=std_logic lab=code5,code4,code3,code2,code1,code0}
N 40 -300 80 -300 {lab=code5_b,code4_b,code3_b,code2_b,code1_b,code0_b}
C {lab_pin.sym} 80 -300 0 1 {name=l2 sig_type=std_logic lab=code5_b,code4_b,code3_b,code2_b,code1_b,code0_b}
T {each tree level takes a code bit and its complement} -160 -240 0 0 0.2 0.2 {}
N 1000 -650 1000 -620 {lab=top}
C {sg13g2_pr/rppd.sym} 1000 -590 0 0 {name=Rtop w=1u l=190.77u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 900 -600 0 0 {name=Cspeedup model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
N 1000 -650 900 -650 {lab=top}
N 900 -650 900 -630 {lab=top}
N 900 -570 900 -560 {lab=fine[0]}
N 900 -560 1000 -560 {lab=fine[0]}
N 1000 -560 1040 -560 {lab=fine[0]}
C {lab_pin.sym} 1040 -560 0 1 {name=l3 sig_type=std_logic lab=fine[0]}
T {200 fF across the upper leg
balances the tree's capacitance
at the taps: flat to 400 MHz} 560 -700 0 0 0.2 0.2 {}
T {legs 1 um wide; their ratio puts
the top near twice VBE at mid code} 560 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -470 0 0 {name=Rfine[6:0] w=16u l=3u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 -500 1040 -500 {lab=fine[6:0]}
C {lab_pin.sym} 1040 -500 0 1 {name=l4 sig_type=std_logic lab=fine[6:0]}
N 1000 -440 1040 -440 {lab=fine[7:1]}
C {lab_pin.sym} 1040 -440 0 1 {name=l5 sig_type=std_logic lab=fine[7:1]}
T {fine steps, 53 ohm each; 16 um wide so that
the contacts weigh as in the 1 um coarse segments} 560 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -370 0 0 {name=Rbottom w=1u l=177.77u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 -400 1040 -400 {lab=fine[7]}
C {lab_pin.sym} 1040 -400 0 1 {name=l6 sig_type=std_logic lab=fine[7]}
N 1000 -340 1000 -300 {lab=coarse[7]}
N 1000 -300 1040 -300 {lab=coarse[7]}
C {lab_pin.sym} 1040 -300 0 1 {name=l7 sig_type=std_logic lab=coarse[7]}
C {sg13g2_pr/rppd.sym} 1000 -240 0 0 {name=Rcoarse7 w=1u l=2.925u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 -300 1000 -270 {lab=coarse[7]}
N 1000 -210 1000 -180 {lab=coarse[6]}
N 1000 -180 1040 -180 {lab=coarse[6]}
C {lab_pin.sym} 1040 -180 0 1 {name=l8 sig_type=std_logic lab=coarse[6]}
C {sg13g2_pr/rppd.sym} 1000 -120 0 0 {name=Rcoarse6 w=1u l=2.955u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 -180 1000 -150 {lab=coarse[6]}
N 1000 -90 1000 -60 {lab=coarse[5]}
N 1000 -60 1040 -60 {lab=coarse[5]}
C {lab_pin.sym} 1040 -60 0 1 {name=l9 sig_type=std_logic lab=coarse[5]}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rcoarse5 w=1u l=2.98u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 -60 1000 -30 {lab=coarse[5]}
N 1000 30 1000 60 {lab=coarse[4]}
N 1000 60 1040 60 {lab=coarse[4]}
C {lab_pin.sym} 1040 60 0 1 {name=l10 sig_type=std_logic lab=coarse[4]}
C {sg13g2_pr/rppd.sym} 1000 120 0 0 {name=Rcoarse4 w=1u l=3.01u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 60 1000 90 {lab=coarse[4]}
N 1000 150 1000 180 {lab=coarse[3]}
N 1000 180 1040 180 {lab=coarse[3]}
C {lab_pin.sym} 1040 180 0 1 {name=l11 sig_type=std_logic lab=coarse[3]}
C {sg13g2_pr/rppd.sym} 1000 240 0 0 {name=Rcoarse3 w=1u l=3.04u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 180 1000 210 {lab=coarse[3]}
N 1000 270 1000 300 {lab=coarse[2]}
N 1000 300 1040 300 {lab=coarse[2]}
C {lab_pin.sym} 1040 300 0 1 {name=l12 sig_type=std_logic lab=coarse[2]}
C {sg13g2_pr/rppd.sym} 1000 360 0 0 {name=Rcoarse2 w=1u l=3.07u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 300 1000 330 {lab=coarse[2]}
N 1000 390 1000 420 {lab=coarse[1]}
N 1000 420 1040 420 {lab=coarse[1]}
C {lab_pin.sym} 1040 420 0 1 {name=l13 sig_type=std_logic lab=coarse[1]}
C {sg13g2_pr/rppd.sym} 1000 480 0 0 {name=Rcoarse1 w=1u l=3.10u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 420 1000 450 {lab=coarse[1]}
N 1000 510 1000 540 {lab=coarse[0]}
N 1000 540 1040 540 {lab=coarse[0]}
C {lab_pin.sym} 1040 540 0 1 {name=l14 sig_type=std_logic lab=coarse[0]}
T {coarse segments of eight fine steps;
each is 1% shorter than the one below,
so that every coarse step matches the
fine steps beside it as the lower leg
shrinks with the code} 560 -60 0 0 0.2 0.2 {}
N 1000 -650 1100 -650 {lab=top}
N 1100 -650 1200 -650 {lab=top}
C {lab_wire.sym} 1100 -650 0 0 {name=l15 sig_type=std_logic lab=top}
C {sg13g2_pr/rppd.sym} 1200 -740 0 0 {name=Rlevel w=0.5u l=38.65u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1200 -850 1200 -770 {lab=vcc}
N 1200 -710 1200 -650 {lab=top}
C {sg13g2_pr/npn13G2.sym} 1180 -600 0 0 {name=Qlevel model=npn13G2 spiceprefix=X Nx=2}
N 1200 -650 1200 -640 {lab=top}
N 1200 -640 1200 -630 {lab=top}
N 1160 -600 1160 -640 {lab=top}
N 1160 -640 1200 -640 {lab=top}
N 1200 -600 1230 -600 {lab=gnd}
C {lab_pin.sym} 1230 -600 0 1 {name=l16 sig_type=std_logic lab=gnd}
N 1200 -570 1200 -540 {lab=vbias}
T {top = vbias + VBE, so the loop holds
vbias itself and the follower sits inside it} 1260 -720 0 0 0.2 0.2 {}
T {20 kohm, about 50 uA: 15 uA for the
string, the rest keeps two emitters
at the multiplier's density} 1260 -660 0 0 0.2 0.2 {}
N 1200 -540 2400 -540 {lab=vbias}
N 2400 -540 2500 -540 {lab=vbias}
N 2500 -540 2800 -540 {lab=vbias}
C {dac_switch_p.sym} 1400 -350 0 0 {name=xfine0[3:0]}
N 1340 -370 1300 -370 {lab=fine[6],fine[4],fine[2],fine[0]}
C {lab_pin.sym} 1300 -370 0 0 {name=l17 sig_type=std_logic lab=fine[6],fine[4],fine[2],fine[0]}
N 1340 -330 1300 -330 {lab=fine[7:1:2]}
C {lab_pin.sym} 1300 -330 0 0 {name=l18 sig_type=std_logic lab=fine[7:1:2]}
N 1460 -350 1500 -350 {lab=fine_pair[3:0]}
C {lab_pin.sym} 1500 -350 0 1 {name=l19 sig_type=std_logic lab=fine_pair[3:0]}
N 1400 -410 1400 -450 {lab=vdd}
C {lab_pin.sym} 1400 -450 3 0 {name=l20 sig_type=std_logic lab=vdd}
N 1380 -290 1380 -250 {lab=code0}
C {lab_pin.sym} 1380 -250 1 0 {name=l21 sig_type=std_logic lab=code0}
N 1420 -290 1420 -250 {lab=code0_b}
C {lab_pin.sym} 1420 -250 1 0 {name=l22 sig_type=std_logic lab=code0_b}
C {dac_switch_p.sym} 1640 -350 0 0 {name=xfine1[1:0]}
N 1580 -370 1540 -370 {lab=fine_pair[2],fine_pair[0]}
C {lab_pin.sym} 1540 -370 0 0 {name=l23 sig_type=std_logic lab=fine_pair[2],fine_pair[0]}
N 1580 -330 1540 -330 {lab=fine_pair[3],fine_pair[1]}
C {lab_pin.sym} 1540 -330 0 0 {name=l24 sig_type=std_logic lab=fine_pair[3],fine_pair[1]}
N 1700 -350 1740 -350 {lab=fine_quad[1:0]}
C {lab_pin.sym} 1740 -350 0 1 {name=l25 sig_type=std_logic lab=fine_quad[1:0]}
N 1640 -410 1640 -450 {lab=vdd}
C {lab_pin.sym} 1640 -450 3 0 {name=l26 sig_type=std_logic lab=vdd}
N 1620 -290 1620 -250 {lab=code1}
C {lab_pin.sym} 1620 -250 1 0 {name=l27 sig_type=std_logic lab=code1}
N 1660 -290 1660 -250 {lab=code1_b}
C {lab_pin.sym} 1660 -250 1 0 {name=l28 sig_type=std_logic lab=code1_b}
C {dac_switch_p.sym} 1880 -350 0 0 {name=xfine2}
N 1820 -370 1780 -370 {lab=fine_quad[0]}
C {lab_pin.sym} 1780 -370 0 0 {name=l29 sig_type=std_logic lab=fine_quad[0]}
N 1820 -330 1780 -330 {lab=fine_quad[1]}
C {lab_pin.sym} 1780 -330 0 0 {name=l30 sig_type=std_logic lab=fine_quad[1]}
N 1880 -410 1880 -450 {lab=vdd}
C {lab_pin.sym} 1880 -450 3 0 {name=l31 sig_type=std_logic lab=vdd}
N 1860 -290 1860 -250 {lab=code2}
C {lab_pin.sym} 1860 -250 1 0 {name=l32 sig_type=std_logic lab=code2}
N 1900 -290 1900 -250 {lab=code2_b}
C {lab_pin.sym} 1900 -250 1 0 {name=l33 sig_type=std_logic lab=code2_b}
T {binary tree of PMOS pairs on the taps; the taps sit
near one VBE (0.6 to 0.9 V), so every gate is on vdd
and the multiplier base current is all they carry} 1300 -230 0 0 0.2 0.2 {}
C {dac_switch_n.sym} 1400 150 0 0 {name=xcoarse0[3:0]}
N 1340 130 1300 130 {lab=coarse[6],coarse[4],coarse[2],coarse[0]}
C {lab_pin.sym} 1300 130 0 0 {name=l34 sig_type=std_logic lab=coarse[6],coarse[4],coarse[2],coarse[0]}
N 1340 170 1300 170 {lab=coarse[7:1:2]}
C {lab_pin.sym} 1300 170 0 0 {name=l35 sig_type=std_logic lab=coarse[7:1:2]}
N 1460 150 1500 150 {lab=coarse_pair[3:0]}
C {lab_pin.sym} 1500 150 0 1 {name=l36 sig_type=std_logic lab=coarse_pair[3:0]}
N 1400 210 1400 250 {lab=gnd}
C {lab_pin.sym} 1400 250 1 0 {name=l37 sig_type=std_logic lab=gnd}
N 1380 90 1380 50 {lab=code3}
C {lab_pin.sym} 1380 50 3 0 {name=l38 sig_type=std_logic lab=code3}
N 1420 90 1420 50 {lab=code3_b}
C {lab_pin.sym} 1420 50 3 0 {name=l39 sig_type=std_logic lab=code3_b}
C {dac_switch_n.sym} 1640 150 0 0 {name=xcoarse1[1:0]}
N 1580 130 1540 130 {lab=coarse_pair[2],coarse_pair[0]}
C {lab_pin.sym} 1540 130 0 0 {name=l40 sig_type=std_logic lab=coarse_pair[2],coarse_pair[0]}
N 1580 170 1540 170 {lab=coarse_pair[3],coarse_pair[1]}
C {lab_pin.sym} 1540 170 0 0 {name=l41 sig_type=std_logic lab=coarse_pair[3],coarse_pair[1]}
N 1700 150 1740 150 {lab=coarse_quad[1:0]}
C {lab_pin.sym} 1740 150 0 1 {name=l42 sig_type=std_logic lab=coarse_quad[1:0]}
N 1640 210 1640 250 {lab=gnd}
C {lab_pin.sym} 1640 250 1 0 {name=l43 sig_type=std_logic lab=gnd}
N 1620 90 1620 50 {lab=code4}
C {lab_pin.sym} 1620 50 3 0 {name=l44 sig_type=std_logic lab=code4}
N 1660 90 1660 50 {lab=code4_b}
C {lab_pin.sym} 1660 50 3 0 {name=l45 sig_type=std_logic lab=code4_b}
C {dac_switch_n.sym} 1880 150 0 0 {name=xcoarse2}
N 1820 130 1780 130 {lab=coarse_quad[0]}
C {lab_pin.sym} 1780 130 0 0 {name=l46 sig_type=std_logic lab=coarse_quad[0]}
N 1820 170 1780 170 {lab=coarse_quad[1]}
C {lab_pin.sym} 1780 170 0 0 {name=l47 sig_type=std_logic lab=coarse_quad[1]}
N 1940 150 1980 150 {lab=gnd}
C {lab_pin.sym} 1980 150 0 1 {name=l48 sig_type=std_logic lab=gnd}
N 1880 210 1880 250 {lab=gnd}
C {lab_pin.sym} 1880 250 1 0 {name=l49 sig_type=std_logic lab=gnd}
N 1860 90 1860 50 {lab=code5}
C {lab_pin.sym} 1860 50 3 0 {name=l50 sig_type=std_logic lab=code5}
N 1900 90 1900 50 {lab=code5_b}
C {lab_pin.sym} 1900 50 3 0 {name=l51 sig_type=std_logic lab=code5_b}
T {NMOS tree grounds one coarse node, so the lower leg
ends there; the nodes sit within 0.1 V of ground} 1300 300 0 0 0.2 0.2 {}
N 1940 -350 2000 -350 {lab=tap}
N 2000 -350 2050 -350 {lab=tap}
N 2050 -350 2100 -350 {lab=tap}
C {lab_wire.sym} 2050 -350 0 0 {name=l52 sig_type=std_logic lab=tap}
C {isource.sym} 2000 -290 0 0 {name=Iprobe_dac value=0 lvs_ignore=open}
N 2000 -350 2000 -320 {lab=tap}
N 2000 -260 2000 -230 {lab=gnd}
C {lab_pin.sym} 2000 -230 1 0 {name=l53 sig_type=std_logic lab=gnd}
C {vsource.sym} 2100 -320 0 0 {name=Vprobe_dac value=0 lvs_ignore=short}
N 2100 -290 2100 -200 {lab=base}
N 2100 -200 2140 -200 {lab=base}
N 2140 -200 2160 -200 {lab=base}
C {lab_wire.sym} 2140 -200 0 0 {name=l54 sig_type=std_logic lab=base}
T {loop break for the
double injection,
+ on the tap side} 1960 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2180 -200 0 0 {name=Qmult model=npn13G2 spiceprefix=X Nx=2}
N 2200 -200 2230 -200 {lab=gnd}
C {lab_pin.sym} 2230 -200 0 1 {name=l55 sig_type=std_logic lab=gnd}
N 2200 -170 2200 700 {lab=gnd}
N 2200 -230 2200 -480 {lab=drive}
N 2200 -480 2200 -640 {lab=drive}
N 2200 -640 2200 -710 {lab=drive}
C {lab_wire.sym} 2200 -480 0 0 {name=l56 sig_type=std_logic lab=drive}
C {sg13g2_pr/rppd.sym} 2200 -740 0 0 {name=Rfeed w=0.5u l=53.44u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2200 -850 2200 -770 {lab=vcc}
C {sg13g2_pr/cap_cmim.sym} 2140 -420 0 0 {name=Cmiller model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
N 2200 -480 2140 -480 {lab=drive}
N 2140 -480 2140 -450 {lab=drive}
N 2140 -390 2140 -200 {lab=base}
T {two emitters at the auxiliary
unit's density: twice their VBE
less the level shift is the
unit's VBE at every corner} 2240 -280 0 0 0.2 0.2 {}
T {50 fF Miller pole at the
base: 85 to 95 degrees} 1960 -460 0 0 0.2 0.2 {}
T {27.6 kohm, about 34 uA at tt; the follower's
base current at 120 uA of load is 1.5% of it at
slow_hot, a 1 mV error that no loop gain removes} 2240 -800 0 0 0.2 0.2 {}
N 2200 -640 2360 -640 {lab=drive}
C {sg13g2_pr/npn13G2.sym} 2380 -640 0 0 {name=Qfollow model=npn13G2 spiceprefix=X Nx=1}
N 2400 -670 2400 -850 {lab=vcc}
N 2400 -640 2430 -640 {lab=gnd}
C {lab_pin.sym} 2430 -640 0 1 {name=l57 sig_type=std_logic lab=gnd}
N 2400 -610 2400 -540 {lab=vbias}
C {sg13g2_pr/rppd.sym} 2500 -470 0 0 {name=Rload w=2u l=12u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2500 -540 2500 -500 {lab=vbias}
N 2500 -440 2500 700 {lab=gnd}
T {collector on vcc; inside the loop,
its VBE step under load is divided
by the loop gain, 18 to 25 dB} 2460 -700 0 0 0.2 0.2 {}
T {1.6 kohm, about 460 uA standing at tt,
so the base current of full drive at
slow_hot (about 0.2 mA) moves the
follower's VBE by under a third of VT;
holds vbias at ground when it is off} 2540 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 -740 0 0 {name=Rshut w=0.5u l=183.8u model=rhigh body=gnd spiceprefix=X b=0 m=1}
N 3000 -850 3000 -770 {lab=vcc}
N 3000 -710 3000 -600 {lab=shut}
N 3000 -600 3000 -500 {lab=shut}
C {lab_wire.sym} 3000 -600 0 0 {name=l72 sig_type=std_logic lab=shut}
N 3000 -500 3060 -500 {lab=shut}
C {sg13g2_pr/npn13G2.sym} 3080 -500 0 0 {name=Qshut_drive model=npn13G2 spiceprefix=X Nx=1}
N 3100 -530 3100 -570 {lab=drive}
C {lab_pin.sym} 3100 -570 3 0 {name=l58 sig_type=std_logic lab=drive}
N 3100 -500 3130 -500 {lab=gnd}
C {lab_pin.sym} 3130 -500 0 1 {name=l59 sig_type=std_logic lab=gnd}
N 3100 -470 3100 700 {lab=gnd}
N 3000 -500 3000 -380 {lab=shut}
N 3000 -380 3220 -380 {lab=shut}
N 3220 -380 3220 -420 {lab=shut}
N 3220 -420 3260 -420 {lab=shut}
C {sg13g2_pr/npn13G2.sym} 3280 -420 0 0 {name=Qshut_top model=npn13G2 spiceprefix=X Nx=1}
N 3300 -450 3300 -490 {lab=top}
C {lab_pin.sym} 3300 -490 3 0 {name=l60 sig_type=std_logic lab=top}
N 3300 -420 3330 -420 {lab=gnd}
C {lab_pin.sym} 3330 -420 0 1 {name=l61 sig_type=std_logic lab=gnd}
N 3300 -390 3300 700 {lab=gnd}
N 3000 -380 3000 -300 {lab=shut}
N 3000 -300 3020 -300 {lab=shut}
N 3020 -300 3020 -230 {lab=shut}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=Men
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
N 2980 -200 2880 -200 {lab=en}
N 3020 -170 3020 -140 {lab=gnd}
C {lab_pin.sym} 3020 -140 1 0 {name=l62 sig_type=std_logic lab=gnd}
N 3020 -200 3050 -200 {lab=gnd}
C {lab_pin.sym} 3050 -200 0 1 {name=l63 sig_type=std_logic lab=gnd}
T {en low, or vdd absent: Rshut turns both shunts
on, drive and top fall and Rload takes vbias to
ground. 550 kohm gives 2 uA of base drive for the
200 uA of the two feeds at slow_cold} 3060 -840 0 0 0.2 0.2 {}
T {drain at one VBE at most} 3060 -160 0 0 0.2 0.2 {}
C {capa.sym} 2600 250 0 0 {name=Cw_drive value=20f m=1 lvs_ignore=open}
N 2600 220 2600 190 {lab=drive}
C {lab_pin.sym} 2600 190 3 0 {name=l64 sig_type=std_logic lab=drive}
N 2600 280 2600 310 {lab=gnd}
C {lab_pin.sym} 2600 310 1 0 {name=l65 sig_type=std_logic lab=gnd}
C {capa.sym} 2680 250 0 0 {name=Cw_top value=10f m=1 lvs_ignore=open}
N 2680 220 2680 190 {lab=top}
C {lab_pin.sym} 2680 190 3 0 {name=l66 sig_type=std_logic lab=top}
N 2680 280 2680 310 {lab=gnd}
C {lab_pin.sym} 2680 310 1 0 {name=l67 sig_type=std_logic lab=gnd}
C {capa.sym} 2760 250 0 0 {name=Cw_tap value=10f m=1 lvs_ignore=open}
N 2760 220 2760 190 {lab=tap}
C {lab_pin.sym} 2760 190 3 0 {name=l68 sig_type=std_logic lab=tap}
N 2760 280 2760 310 {lab=gnd}
C {lab_pin.sym} 2760 310 1 0 {name=l69 sig_type=std_logic lab=gnd}
C {capa.sym} 2840 250 0 0 {name=Cw_vbias value=30f m=1 lvs_ignore=open}
N 2840 220 2840 190 {lab=vbias}
C {lab_pin.sym} 2840 190 3 0 {name=l70 sig_type=std_logic lab=vbias}
N 2840 280 2840 310 {lab=gnd}
C {lab_pin.sym} 2840 310 1 0 {name=l71 sig_type=std_logic lab=gnd}
T {estimates until the cell is drawn} 2580 350 0 0 0.2 0.2 {}
