v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 1 {name=p1 lab=in}
C {iopin.sym} -300 140 0 1 {name=p2 lab=vbias}
C {iopin.sym} 20 -120 0 0 {name=p3 lab=c}
C {iopin.sym} 20 140 0 0 {name=p4 lab=e}
C {iopin.sym} 100 0 0 0 {name=p5 lab=gnd}
N -300 0 -230 0 {lab=in}
C {sg13g2_pr/cap_rfcmim.sym} -200 0 1 0 {name=Cin model=cap_rfcmim w=7u l=7u wfeed=2u spiceprefix=X}
N -200 -30 -200 -160 {lab=gnd}
N -200 -160 100 -160 {lab=gnd}
N 100 -160 100 0 {lab=gnd}
N -170 0 -100 0 {lab=base}
N -100 0 -20 0 {lab=base}
C {lab_wire.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=base}
C {sg13g2_pr/rppd.sym} -100 60 2 0 {name=Rfeed w=0.5u l=\{lfeed\} model=rppd body=gnd spiceprefix=X b=0 m=1}
N -100 30 -100 0 {lab=base}
N -100 90 -100 140 {lab=vbias}
N -300 140 -100 140 {lab=vbias}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qunit model=npn13G2 spiceprefix=X Nx=1}
N 20 -120 20 -30 {lab=c}
N 20 30 20 140 {lab=e}
N 20 0 100 0 {lab=gnd}
T {about 75 fF coupling,
7 um is the RF MIM's
smallest} -330 -110 0 0 0.2 0.2 {}
T {length lfeed from the
parent, the replica
copies it} -260 60 0 0 0.2 0.2 {}
T {one emitter, its own instance
so that it draws its own mismatch} 40 -90 0 0 0.2 0.2 {}
