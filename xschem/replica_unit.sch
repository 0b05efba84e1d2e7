v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 20 -120 0 0 {name=p1 lab=c}
C {iopin.sym} -200 0 0 1 {name=p2 lab=vbias}
C {iopin.sym} 20 120 0 0 {name=p3 lab=e}
C {iopin.sym} 100 0 0 0 {name=p4 lab=gnd}
N -200 0 -110 0 {lab=vbias}
C {sg13g2_pr/rppd.sym} -80 0 3 0 {name=Rfeed w=0.5u l=\{lfeed\} model=rppd body=gnd spiceprefix=X b=0 m=1}
N -50 0 -20 0 {lab=base}
C {lab_wire.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=base}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qunit model=npn13G2 spiceprefix=X Nx=1}
N 20 -120 20 -30 {lab=c}
N 20 30 20 120 {lab=e}
N 20 0 100 0 {lab=gnd}
T {length lfeed from the parent,
the same feed as each
auxiliary unit} -180 40 0 0 0.2 0.2 {}
T {one emitter, its own instance
so that it draws its own mismatch} 40 -90 0 0 0.2 0.2 {}
