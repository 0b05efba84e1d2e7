* Molvane lumped passives at 79 GHz, Q = 15

* Every inductor and capacitor carries a series resistor for Q = 15 at 79 GHz,
* because the kit has no inductor model and the lines are not drawn yet.

* ELEMENTS

.subckt lq a b l=100p
L1 a x {l}
R1 x b {2*3.14159265*79e9*l/15}
.ends lq

.subckt cq a b c=40f
C1 a x {c}
R1 x b {1/(2*3.14159265*79e9*c*15)}
.ends cq

* Lumped line of impedance z0 and electrical length deg, as a pi-section.
.subckt piline a b gnd z0=50 deg=90
.param w0=2*3.14159265*79e9
.param th=deg*3.14159265/180
Xl a b lq l={z0*sin(th)/w0}
Xca a gnd cq c={tan(th/2)/(z0*w0)}
Xcb b gnd cq c={tan(th/2)/(z0*w0)}
.ends piline

* INPUT BALUN

* Lattice balun, 50 ohm SE to 100 ohm differential, X = sqrt(50 * 100) = 70.7 ohm.
.subckt balun in outp outn gnd
Xlp in outp lq l=142.5p
Xcp outp gnd cq c=28.5f
Xcn in outn cq c=28.5f
Xln outn gnd lq l=142.5p
.ends balun

* WILKINSON DIVIDER

* One side of the differential divider, 50 ohm SE in, two 50 ohm SE outputs.
.subckt wilkinson in car aux gnd
Xarm_car in car gnd piline z0=70.7 deg=90
Xarm_aux in aux gnd piline z0=70.7 deg=90
Xiso car aux gnd rppd w=2u l=0.5u
.ends wilkinson

* INPUT MATCHING

* Shunt C on the 50 ohm side, series L to the core input.
.subckt inmatch in out gnd ls=100p cp=80f
Xcp in gnd cq c={cp}
Xls in out lq l={ls}
.ends inmatch

* OUTPUT NETWORK

* Carrier side of the inverter. The shunt element at the collector is the feed
* inductor lfeed in parallel with cinv, sized so that together with the
* carrier's own output capacitance it has the 40 fF admittance of the pi-section.
.subckt inverter car node_a feed gnd lfeed=200p cinv=20f
Xfeed car feed lq l={lfeed}
Xc1 car gnd cq c={cinv}
Xl car node_a lq l=101p
.ends inverter

* Auxiliary output offset: the feed inductor resonates the auxiliary output
* capacitance, so the off-state impedance at node A stays high, and a short
* line trims the phase.
.subckt aux_offset aux node_a feed gnd lfeed=80p deg=10
Xfeed aux feed lq l={lfeed}
Xline aux node_a gnd piline z0=50 deg={deg}
.ends aux_offset

* Node A shunt C of the inverter (40 fF) merged with the transformer's first
* shunt C (56.9 fF), then the 35.4 ohm quarter-wave section and the DC block.
* The 5 kohm bleed gives the output pin a DC level when the load is floating.
.subckt transformer node_a out gnd
Xca node_a gnd cq c=96.9f
Xl node_a out_l lq l=71.3p
Xcb out_l gnd cq c=56.9f
Xblock out out_l gnd cap_rfcmim w=15u l=15u wfeed=10u
Xbleed out gnd gnd rppd w=0.5u l=10u
.ends transformer
