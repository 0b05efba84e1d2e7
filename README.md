# Molvane

Molvane is a 79 GHz differential Doherty power amplifier IP for the transmitter
of an automotive OFDM radar on the IHP SG13G2 kit. A class-AB carrier and a
class-C auxiliary amplifier share a 100 ohm differential load through a lumped
quarter-wave inverter and a 35.4 ohm transformer. On every enable, before each
chirp frame, the auxiliary's class-C bias is calibrated against a scaled
replica of its input device, so that load modulation holds from -40 to 125 C.

The RF path and the DAC run from vcc = 2.3 to 2.7 V, the replica sense,
comparator and logic from vdd = 1.08 to 1.32 V. A 10 MHz clock and a 200 uA
reference current come from the system.

## Block diagram

```
 rf_in 50 ohm SE
   |
 [balun] SE 50 -> 100 diff
   |
 [wilkinson] 100 diff, equal split
   |                          |
 [carrier_in_match]         [offset_in], then [aux_in_match]
   |                          |
 [carrier_core] class AB    [aux_core] class C <---- vbias ---- [bias_dac] <-- code[5:0]
   | ve_p ve_n cb vcasc       | ve_p ve_n cb vcasc   |                ^
   |                        [aux_offset]             +--> [replica]   |
   |                          |                           | sense,ref |
 [inverter] carrier Cout absorbed                         v           |
   +---- node A, 50 diff -----+                      [comparator] --> [cal_search]
   |                                                      ^ cmp_clk     ^ clk, rst_n, en
 [transformer] 35.4 ohm SE
   |
 rf_outp, rf_outn: 100 ohm differential load
```

The leaf cells are xschem schematics drawn by hand; the passives and the
wiring between the cells are hand-written SPICE in spice/. The two cores bring
out these ports, so that every wiring inductance between them and the ground
or bias stays a stated estimate in spice/doherty.sp beside the element:

| core | ports |
|---|---|
| carrier_core | inp inn outp outn vcc ve_p ve_n gnd en cb vcasc |
| aux_core | inp inn outp outn vbias vcc ve_p ve_n gnd cb vcasc |
| bias_dac | code5 code4 code3 code2 code1 code0 en vbias vcc vdd gnd |
| replica | vbias sense ref iref vdd gnd |
| comparator | inp inn clk out vdd gnd |

- ve_p, ve_n: each side's CE emitter plate. In both drawn cores the p and n
  groups face each other across the horizontal centre line, and the two
  plates end at a gap that the level above bridges along its length: 2 um
  between the carrier's Metal3 plates, 5 um between the auxiliary's
  TopMetal2 plates, the kit's space beside a TopMetal2 line wider than 5 um
  over more than 50 um (TM2.bR).
- cb: the CB bases of both sides, reached inside the core through a common
  rppd stopper that damps the common mode only; vcasc: the cascode-base
  follower and its bypass.

Extraction gives capacitance only, so the inductance of each emitter, base
and cascode-base run stays a stated estimate in spice/doherty.sp beside its
element. The carrier's are its drawn floorplan's runs; the auxiliary's are
still the plan's estimates until it is redrawn (see Drawn cores).
- en (carrier): the carrier's base loop is off while en is low.

## Results

The datasheet (doc/datasheet.md) gives every row of the specification with
its figure at each corner, the calibration sequence, the quiescent power over
the mismatch samples, the real-number model and the plots. Its results table,
repeated below, and its plots are written by `make datasheet` from the sign-off
run that `make check` leaves in build/signoff/molvane; the committed tables
come from `.ci/run` on a clean clone with an empty HOME, whose folder and
commit the note under the table names. The whole IP simulates the drawn
and extracted carrier_core and the auxiliary's schematic, so the table marks
its figures "carrier_core extracted". The drawn cores' own rows are judged in
their configurations (see Drawn cores).

<!-- generated: results -->
Written by doc/datasheet.py (`make datasheet`) from the sign-off run in /tmp/ci25b/src/build/signoff/molvane (`signoff run signoff/molvane.toml`, finished 2026-12-24 05:13 UTC, commit 1a7697c).

| row | unit | limit | tt | slow_hot | slow_cold | fast_cold | figure from | status |
|---|---|---|---|---|---|---|---|---|
| gain | dB | at least 3 | 7.390 | 4 | 3.813 | 10.39 | carrier_core extracted | met |
| psat | dBm | at least 11 | 15.79 | 12.62 | 14.95 | 17.03 | carrier_core extracted | met |
| pae_backoff | % | at least 2.5 | 8.061 | 3.287 | 4.824 | 10.28 | carrier_core extracted | met |
| pae_backoff_stretch | % | at least 5 | 8.061 | 3.287 | 4.824 | 10.28 | carrier_core extracted | stretch, missed |
| mu |  | at least 1 | 1.021 | 1.020 | 1.020 | 1.023 | carrier_core extracted | met |
| function_tt |  | at most 0.8 | 0.7116 |  |  |  | carrier_core extracted | met |
| function |  | at most 0.8 | 0.7116 | 0.7770 | 0.5592 | 0.7319 | carrier_core extracted | met |
| calibration_tt | % | -30 to 30 | -1.517 |  |  |  | carrier_core extracted | met |
| aux_iq | % | -30 to 30 | -0.05983 to 12.23 | 6.167 to 17.89 | 0.1342 to 13.61 | -13.53 to 9.544 | carrier_core extracted | met |
| aux_iq_midcode | % | printed | 10.34 | -25.13 | 1.719 | 69.45 | carrier_core extracted | printed |
| cal_time | us | at most 5 | 1.831 | 1.831 | 1.831 | 1.831 | carrier_core extracted | met |
| quiescent_power | mW | at most 70 | 60.04 |  |  |  | carrier_core extracted | met |
| bias_stability | deg | at least 45 | 72.85 | 90.52 | 75.22 | 60.99 | carrier_core extracted | met |
| model_psat | dB | -1 to 1 | -0.01133 | -0.008275 | -0.008789 | -0.01067 | model | met |
| evm | % | at most 3 | 2.374 | 3.347 | 2.308 | 1.667 | model | stretch, missed |
| logic_bench |  | at most 0 | 0 |  |  |  | RTL | met |
| logic_reset |  | at most 0 | 0 |  |  |  | RTL | met |
| flow_setup | ns | at least 0 | 8.600 |  |  |  | routed logic | met |
| flow_hold | ns | at least 0 | 0.1116 |  |  |  | routed logic | met |
| flow_violations |  | at most 0 | 0 |  |  |  | routed logic | met |
<!-- end of generated: results -->

The power bench also prints the drift of the bias nets and the device stress
at Psat. The cascode devices reach about 3.2 V between collector and base at
fast_cold, beyond the 2.0 V of collector-emitter voltage for which the
npn13G2 model is stated; that figure is a caveat of the model, not a measured
limit. signoff/pending gives each open item with its reason, and the plan
figures that are not met with theirs.

## Drawn cores

Each core is drawn by one KLayout script (layout/) with the kit's PCells,
side n mirrored from side p about a horizontal centre line. Each side's CE
group sits against the centre line with its emitters on a wide plate (ve_p
above, ve_n below) that ends at a gap (2 um in the carrier, 5 um in the
auxiliary), which the level above bridges along its whole length, and the CB
group is stacked outward of it.

| core | floorplan | area | wiring (extracted) |
|---|---|---|---|
| carrier_core | two Nx = 8 CE and two Nx = 8 CB devices a side; the reference pair Qref1 and Qref2, one a side beside the RF groups, with Csense beside them; input RC networks to the left, cascode follower and Rstop halves at the groups' right end, bias mirror further right with the bias line shielded under the cascode bypass | 18,944 um2 | 423.1 fF |
| aux_core | two rows of 12 unit transistors a side at the centre line with a shorted dummy at each row end, the units' input capacitors and feeds outward in four rows of six, the three CB devices a side at the row end beside the follower | 47,433 um2 | 954.3 fF |

Area and wiring are the lvs and pex figures of `signoff run
signoff/aux_core.toml` in the clean-clone run that the note under the results
table names.

![carrier_core](doc/carrier_core.png)

![aux_core](doc/aux_core.png)

Each core's own configuration (signoff/carrier_core.toml, signoff/aux_core.toml)
runs the kit's DRC, LVS against the LVS view and extraction (capacitance
only) of both cores, then judges its row on the extracted netlists of both.
Its sparam bench (benches/core_sparam.py) holds only the RF path, both cores
and the passives of the level above. The auxiliary's vbias comes from a source
behind the DAC's output resistance at that corner (8.3, 24.3, 10.5 and
3.0 ohm at tt, slow_hot, slow_cold and fast_cold, from operating points of
the DAC's schematic at the trimmed code), and the bench moves that source
until the auxiliary draws the target law's current within 1 %. The planted
layout fault leaves out the via that ties each side's CB base line to the
link across the centre line, and LVS catches it.

The carrier is put back: the whole IP simulates its extracted netlist, with
the runs below as inductance in the level above and the carrier's inverter
feed retuned from 240 to 230 pH for its extracted output. The auxiliary
keeps its schematic in the whole IP until it is redrawn with one base bar a
side; the pending list gives what putting the present drawing back showed.
Put back, the present drawing loses load modulation at every corner
(function missed) and misses psat and pae_backoff at slow_hot.

From the drawn floorplans, the runs that the level above keeps as lumped
inductance come to (straight-bar estimate, a run fed along its length taken
at its near end plus a third of the rest):

| run | carrier | auxiliary |
|---|---|---|
| emitters to the ve gap, a side | 2.6 um across a 35 um Metal3 plate, 1.5 pH | 2.4 to 9.9 um across a 108 um TopMetal2 plate, under 1 pH |
| input pin to the bases | 24 pH through the RC network | 18 pH of TopMetal2 spine to the capacitor block's centre, 33 pH to its farthest capacitor |
| vcasc to the CB bases | 8.5 pH | about 42 pH |

## Pins

| pin | direction | domain | use |
|---|---|---|---|
| rf_in | in | RF | 50 ohm single-ended input to the balun |
| rf_outp, rf_outn | out | RF | 100 ohm differential load, DC blocked |
| vcc | supply | 2.3 to 2.7 V | RF path, carrier bias, DAC |
| vdd | supply | 1.08 to 1.32 V | replica sense, comparator, logic, DAC switches |
| gnd | supply | 0 V | ground and substrate |
| clk | in | vdd | 10 MHz clock |
| rst_n | in | vdd | asynchronous reset, active low |
| en | in | vdd | enable; a rising edge starts a calibration |
| iref | in | vdd | 200 uA reference current sunk by the system; the pin sits near vdd - 0.6 V |
| done | out | vdd | calibration complete with a code inside the range |
| cal_err | out | vdd | the search ended at code 0 or 63 |
| code[5:0] | out | vdd | DAC code, for test |

## Operation

With en low the carrier bias is off, vbias rests below 0.3 V and the
comparator is not clocked. en may rise only when both supplies are in range,
and the RF input must stay off while done is low.

After en rises, the logic synchronises it in two cycles, waits four cycles for
the carrier bias, and then searches the six DAC bits from the top. Each bit
takes a settle cycle and a compare cycle with one comparator clock pulse, and
is cleared when the replica current is above the threshold. done rises 19
cycles (1.9 us at 10 MHz) after en. A search that ends at code 0 or 63 raises
cal_err instead of done; this is what happens when vcc is absent as en rises.

en low clears the synchroniser, the search, the code, done and cal_err at
once, and the release is synchronised to clk. Any low pulse on en therefore
drops done and forces a new search when en rises again. The pulse must be at
least 1 ns long at the pin (the kit flip-flop needs 0.17 ns of reset pulse at
the slow corner).

The sense is referred to ground. The replica's current and the reference
current are each mirrored 1:1 by matched lv PMOS into 1 kohm to ground, rppd
for the replica and rsil 5% larger for the reference, so both nodes sit about
0.1 to 0.33 V above ground and the comparator threshold is half a DAC step
above target. Each node carries 0.5 pF of cap_cmim against the comparator's
kickback.

The auxiliary's target current follows a stated temperature law, set by the
two resistor types of the sense pair (rsil 3100 ppm/K against rppd
170 ppm/K in the kit): 0.8 mA at 27 C, 0.64 mA at -40 C and 1.02 mA at
125 C, so that the auxiliary turns on at the same drive across temperature.
The calibrate and midcode benches print this target (aux_target_ma) and take
the error against it.

## Design notes

- The two cores bring their cascode bases out as pins cb (the CB bases) and
  vcasc (the follower and its bypass), so that the cascode-base wiring
  inductance stays a stated estimate in spice/doherty.sp beside the emitter and
  base wiring, and survives extraction of the cores.
- The carrier's load is taken as 1/Re(Y) of the fundamental admittance at the
  inverter's input, so the carrier output capacitance absorbed into the
  inverter does not bias zcar_ratio.
- The auxiliary quiescent current is read as the current in the auxiliary's
  emitter wiring, which exceeds the sum of the CE collector currents by the
  base current (about 0.3%).
- Bias loop margins come from Tian's double injection at a probe in each loop
  (a 0 V source and a 0 A source). The cores hold no ideal element, so the
  loops bench splits each follower's emitter from the net it drives in the
  netlist under test, schematic or extracted, and puts the probe there; the
  DAC keeps its probe in its schematic. A follower's feedback stays inside its
  device, so its loop gain is taken as the load impedance over the emitter
  impedance.
- The RF benches take the calibrated code from a six-step .op search on the
  transistor DAC and replica inside the same ngspice run, so a mismatch
  sample keeps its draw. Their operating points run with self-heating off
  and each HBT's dtemp set from its own dissipation; with self-heating on,
  .op of the whole IP could run for many minutes in gmin stepping.
- The whole IP's transients, calibrate and midcode, run the same way
  (benches/dtemp.py): with self-heating on, the extracted carrier's floating
  resistor-body nets stop the operating point. For calibrate the en-high
  operating point comes from the trim search, with the logic and its output
  bridge replaced by the trim sources. Both decks expand the same instances
  in the same order, so a mismatch sample's draws agree, and the bench checks
  every HBT's area in both runs.
- The power stair runs with self-heating off and each HBT's dtemp set from
  its own mean dissipation, updated window by window until Pout moves by
  less than 0.05 dB, so psat_dbm and pae_backoff_pct are thermally settled
  figures. `make hold` runs a 30 ns hold with self-heating on at tt and
  slow_hot and records how far it lies from the stair.
- The bias DAC is a VBE multiplier whose tap moves along an rppd string of
  a coarse and a fine part, each with a three-level tree of pass switches
  (28 MOS and 6 inverters), with the emitter follower inside the
  multiplier's loop and its collector on vcc.
- The drawn cores use the kit's KLayout PCells, npn13G2 at Nx = 1, 6 and 8
  among them; they pass the kit's DRC deck (main and extra rules; the density
  rules judge a whole chip and were not run), and an Nx = 8 PCell extracts as
  one device that keeps its schematic name.
- A drawn core is matched in LVS against its LVS view, the schematic netlisted
  without its Cw wire-load estimates (build/xschem/lvs/). The carrier's
  schematic has no estimates left, since the whole IP simulates its
  extraction; the auxiliary's keeps them until it is put back.
- Every run uses a charge tolerance of 1e-15, without which the carrier's
  turn-on at en stops the transient at slow_hot and fast_cold.

## Model, logic and flow

- The real-number model (rtl/molvane_model.sv) takes its tables at each
  corner from the model bench, which runs a short settled stair and a sweep
  of every code on the transistors, fits the AM-AM and AM-PM tables and the
  calibration chain, and then runs the model in Icarus on the same stair and
  on a 64-QAM OFDM signal. The datasheet gives its use and valid range.
- The logic testbench (benches/logic_tb.sv) runs cal_search against the
  model's calibration chain with cases of its own: targets near the bottom,
  middle and top of the code range with comparator offsets of both signs,
  targets outside the range, en dropped in every state and rst_n asserted
  mid-search. It prints each failing case by name and the count of failures.
- The reset test (benches/reset_tb.sv) holds rst_n low with the clock, en and
  cmp unknown and counts every output bit that is unknown after reset.
- flow/run.py takes cal_search through the kit's stock OpenROAD flow with
  the slow and fast corners and a 5 % derate, then times the routed block at
  both corners and counts routing DRC, antenna, unrouted, slew, capacitance
  and fanout violations.
- doc/faults.rst lists the four planted faults and what each one moves.

## Tools

The project needs the following on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off, installed on the machine; `signoff run signoff/NAME.toml` judges every row of a configuration. Its last line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on signoff/pending. |
| ngspice 45 with XSPICE and d_cosim | every simulation |
| xschem | netlists of the leaf cells |
| Icarus Verilog | the calibration logic inside ngspice, the real-number model, the logic testbench and the reset test |
| Yosys and OpenROAD with OpenROAD-flow-scripts in $FLOW_HOME | the kit's stock flow for the calibration logic |
| IHP SG13G2 kit under $PDK_ROOT | devices, models and standard cells |
| Python 3 with numpy, pytest and matplotlib | measurement package and its tests, the datasheet's plots |
| KLayout's Python module (klayout) | the layout scripts, with the kit's PCells, and the layout pictures |
| Magic and Netgen | used by `signoff` for LVS and extraction of the drawn cores |

## Use

These commands do the set-up and work:

- `make sim` builds the netlists and the logic, calibrates the whole IP from
  enable at the typical corner, then runs the 79 GHz power stair and prints
  its figures (about 3 and 5 CPU minutes).
- `make layout` draws the two cores into build/layout/CELL.gds (never
  committed); `make plots` writes their pictures doc/carrier_core.png and
  doc/aux_core.png from that GDS.
- `make check` runs the tests: pytest on the measurement package, the
  sequence runs, and `signoff run` on every configuration in signoff/
  (molvane, carrier_core and aux_core). CI calls `.ci/run`, which installs
  what it uses and runs `make check`. The sign-off is done only where the
  last line of `signoff run` reads SIGNOFF PASS.
- `make datasheet` writes the results tables of doc/datasheet.md and of
  this README, and the datasheet's plots, from the sign-off run that
  `make check` leaves in build/signoff/molvane.
- `make doc/cal_search.png` runs the kit's stock OpenROAD flow on the
  calibration logic (flow/run.py, as the sign-off's flow bench does) and
  draws the routed block.

Two longer runs stay out of CI, and each appends its figures, or its
failure, with the commit and command that made them to a committed record:

- `make hold` runs the power bench with a 30 ns hold at Psat with
  self-heating on, at tt and slow_hot (runs/hold.txt); each takes one to two
  CPU hours.
- `make corners` runs the shortest bench of each block at the crossed
  corners of corners/crossed.toml (runs/corners.txt); the document Crossed
  corners reads the record.

The DAC's own benches, dac_window and dac_step, carry no specification row,
so `signoff run` does not run them; their figures are plan figures, taken
with `signoff sim signoff/molvane.toml dac_window dac_step --corner ...` and
given on the pending list.

## Layout of the project

| folder | contents |
|---|---|
| layout/ | one KLayout script a drawn core (carrier_core.py, aux_core.py) and kit.py, which loads the kit's PCells |
| xschem/ | leaf cells drawn by hand: carrier_core, aux_core (unit aux_unit), bias_dac (units dac_switch_p and dac_switch_n), replica (unit replica_unit), comparator |
| spice/ | hand-written levels: passives.sp, doherty.sp, molvane.sp |
| rtl/ | cal_search.sv, the binary search; molvane_model.sv, the real-number model |
| flow/ | the kit's stock OpenROAD flow for cal_search: configuration, constraints and flow/run.py |
| benches/ | calibrate and midcode decks, run by dtemp.py; loops, dac_window and dac_step decks; sparam, power, model and core_sparam command benches; trim.py; the logic testbench and the reset test with rtl_bench.py, which runs them |
| rfmeas/ | measurement code: raw files, tones, power stair, S-parameters, OFDM signal and EVM |
| tests/ | pytest cases, sequence runs, planted faults |
| signoff/ | sign-off configurations (molvane, carrier_core, aux_core), locked limits copies, pending list |
| corners/ | the crossed-corner configuration that `make corners` runs |
| runs/ | committed records of the long runs: `make hold` and `make corners` |
| doc/ | datasheet with datasheet.py, which writes its tables and plots; design review, design failures, planted faults, crossed corners; the layout pictures with plot_layout.py and plot_flow.py, which write them |

## Open items

signoff/pending lists every row that is not met yet, with its best figure
and the run that gave it, and every part of the specification that is not
built yet. CI prints it after the sign-off run.
