* Molvane RF path

.include passives.sp

* Nets kept stable for the benches: car_p and car_n are the carrier collectors
* and the inverter input, node_a_p and node_a_n are node A, aux_p and aux_n the
* auxiliary collectors, and car_cb and aux_cb the cascode bases. The
* current into the inverter is the sum of its series inductor Xinv_p.Xl.L1, its
* feed inductor Xinv_p.Xfeed.L1 and its shunt capacitor Xinv_p.Xc1.C1, each
* positive out of car_p.

.subckt doherty rf_in rf_outp rf_outn vbias vcc gnd en

* INPUT SPLIT
Xbalun rf_in split_p split_n gnd balun
Xwil_p split_p car_in_p aux_split_p gnd wilkinson
Xwil_n split_n car_in_n aux_split_n gnd wilkinson

* CARRIER INPUT
Xmatch_car_p car_in_p car_wire_p gnd inmatch ls=60p cp=91f
Xmatch_car_n car_in_n car_wire_n gnd inmatch ls=60p cp=91f
Xlb_car_p car_wire_p car_base_p lq l=24p     $ drawn run, pin through Cin and Cstab to the base bars
Xlb_car_n car_wire_n car_base_n lq l=24p     $ drawn run, pin through Cin and Cstab to the base bars

* AUXILIARY INPUT
* The 60 degree offset was set by sweeping it at full drive for the lowest
* carrier load, because the core phases differ from the ideal inverter case.
Xoffset_in_p aux_split_p aux_in_p gnd piline z0=50 deg=60
Xoffset_in_n aux_split_n aux_in_n gnd piline z0=50 deg=60
Xmatch_aux_p aux_in_p aux_wire_p gnd inmatch ls=30p cp=119f
Xmatch_aux_n aux_in_n aux_wire_n gnd inmatch ls=30p cp=119f
Xlb_aux_p aux_wire_p aux_base_p lq l=20p     $ base wiring estimate
Xlb_aux_n aux_wire_n aux_base_n lq l=20p     $ base wiring estimate

* CORES
Xcar car_base_p car_base_n car_p car_n vcc car_ve_p car_ve_n gnd en car_cb car_vcasc carrier_core
Xaux aux_base_p aux_base_n aux_p aux_n vbias vcc aux_ve_p aux_ve_n gnd aux_cb aux_vcasc aux_core

* WIRING INDUCTANCE
* The extraction gives capacitance only, so the carrier's drawn runs stay here
* as inductance. The auxiliary's are still the plan's estimates.
* The p and n groups of each core face each other across the centre line, so a
* side reaches the gap between ve_p and ve_n through a few um of wide plate.
Xle_car_p car_ve_p car_ve lq l=1.5p           $ drawn run, 2.6 um of plate to the gap, side p
Xle_car_n car_ve_n car_ve lq l=1.5p           $ drawn run, 2.6 um of plate to the gap, side n
Xle_car car_ve gnd lq l=8p                   $ shared emitter return estimate
Xle_aux_p aux_ve_p aux_ve lq l=1p             $ emitter wiring estimate, side p
Xle_aux_n aux_ve_n aux_ve lq l=1p             $ emitter wiring estimate, side n
Xle_aux aux_ve gnd lq l=8p                   $ shared emitter return estimate
Xlcb_car car_vcasc car_cb lq l=8.5p          $ drawn run, follower to the cb plate and the Rstop halves
Xlcb_aux aux_vcasc aux_cb lq l=10p           $ cascode-base wiring estimate

* SUPPLY FEED
Xbyp_car feed_car gnd cap_cmim w=40u l=40u
Xbyp_aux feed_aux gnd cap_cmim w=40u l=40u
Xls_car vcc feed_car lq l=6p                 $ supply wiring estimate
Xls_aux vcc feed_aux lq l=6p                 $ supply wiring estimate

* OUTPUT COMBINER
* The carrier's feed is tuned for its extracted output. At slow_hot 170 to
* 260 pH moved S21 from 3.34 to 4.07 dB, Psat from 14.0 to 12.3 dBm and
* zcar_ratio from 0.70 to 0.79. With both drawn cores 200 pH left 2.9 dB at
* slow_cold, so 230 pH, which keeps zcar_ratio at 0.78 and 12.6 dBm.
Xinv_p car_p node_a_p feed_car gnd inverter lfeed=230p cinv=5f
Xinv_n car_n node_a_n feed_car gnd inverter lfeed=230p cinv=5f
Xoff_p aux_p node_a_p feed_aux gnd aux_offset lfeed=62p deg=10
Xoff_n aux_n node_a_n feed_aux gnd aux_offset lfeed=62p deg=10
Xtr_p node_a_p rf_outp gnd transformer
Xtr_n node_a_n rf_outn gnd transformer

.ends doherty
