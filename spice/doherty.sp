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
* The match's series inductor gives up what the drawn base run adds, so the
* series total stays 80 pH.
Xmatch_car_p car_in_p car_wire_p gnd inmatch ls=56p cp=91f
Xmatch_car_n car_in_n car_wire_n gnd inmatch ls=56p cp=91f
Xlb_car_p car_wire_p car_base_p lq l=24p     $ base run, drawn carrier (below)
Xlb_car_n car_wire_n car_base_n lq l=24p     $ base run, drawn carrier (below)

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
* Extraction gives capacitance only, so each run's inductance is an estimate
* from the drawn floorplan: a straight bar of length l and width w (um) has
* 0.2 l (ln(2 l / w) + 0.5 + w / 3 l) pH, a run fed along its length counts
* with its near end plus a third of the rest, and parallel runs divide.
* Carrier base run: 3.8 um TopMetal1 (5 um wide), 4.4 um Metal5 (4 um) and
* 8 um Metal5 (2 um) between Cin and Cstab, 11.6 um TopMetal1 (2 um) and the
* 1.18 um Metal1 base bus, 3.2 to 36.4 um to its fingers: 24 pH.
* Carrier emitters: 2.6 um from the fingers to the gap between ve_p and ve_n,
* across a Metal3 plate 35 um wide: 1.5 pH a side. The level above joins the
* two plates along the whole gap, and its return to ground is estimated.
* Carrier cascode base: a 6 um Metal3 plate over the follower's emitters, 4.1
* to 13.4 um from vcasc, 1.4 um from vcasc to cb, then for each side 7.7 um
* across and 5.7 to 15.7 um up the 9.7 um Metal5 cb plate to its stopper, 2.9 um
* of Metal1 (4.9 um) to its base line and the 4.9 um Metal1 base line, 1.75 to
* 35 um to its fingers, the two sides in parallel: 8.5 pH.
* The auxiliary is drawn but not put back, so its runs keep the plan's
* estimates for the schematic core.
Xle_car_p car_ve_p car_ve lq l=1.5p           $ emitter run, drawn carrier
Xle_car_n car_ve_n car_ve lq l=1.5p           $ emitter run, drawn carrier
Xle_car car_ve gnd lq l=8p                   $ return to ground, level above, estimate
Xle_aux_p aux_ve_p aux_ve lq l=1p             $ emitter wiring estimate, side p
Xle_aux_n aux_ve_n aux_ve lq l=1p             $ emitter wiring estimate, side n
Xle_aux aux_ve gnd lq l=8p                   $ return to ground, level above, estimate
Xlcb_car car_vcasc car_cb lq l=8.5p          $ cascode-base run, drawn carrier
Xlcb_aux aux_vcasc aux_cb lq l=10p           $ cascode-base wiring estimate

* SUPPLY FEED
Xbyp_car feed_car gnd cap_cmim w=40u l=40u
Xbyp_aux feed_aux gnd cap_cmim w=40u l=40u
Xls_car vcc feed_car lq l=6p                 $ supply wiring estimate
Xls_aux vcc feed_aux lq l=6p                 $ supply wiring estimate

* OUTPUT COMBINER
* The carrier feed inductors also resonate the drawn carrier's output wiring,
* 10.5 fF a side from extraction. With 240 pH that wiring cost 1.4 dB of Psat
* and raised zcar_ratio to 0.817 at slow_hot, and 170 pH gives 13.2 dBm and
* 0.759 (power bench, extracted carrier). The auxiliary is not put back yet,
* so its feed still resonates the schematic core.
Xinv_p car_p node_a_p feed_car gnd inverter lfeed=170p cinv=5f
Xinv_n car_n node_a_n feed_car gnd inverter lfeed=170p cinv=5f
Xoff_p aux_p node_a_p feed_aux gnd aux_offset lfeed=62p deg=10
Xoff_n aux_n node_a_n feed_aux gnd aux_offset lfeed=62p deg=10
Xtr_p node_a_p rf_outp gnd transformer
Xtr_n node_a_n rf_outn gnd transformer

.ends doherty
