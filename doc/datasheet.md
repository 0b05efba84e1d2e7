# Molvane datasheet

Molvane is a 79 GHz differential Doherty power amplifier IP for the transmitter
of an automotive OFDM radar on the IHP SG13G2 kit. A class-AB carrier and a
class-C auxiliary amplifier, both cascodes of npn13G2 devices, share a 100 ohm
differential load through a lumped quarter-wave inverter and a 35.4 ohm
transformer. On every enable, before each chirp frame, the auxiliary's bias is
calibrated against a replica of its input device by a 6-bit DAC, an rsil
sense, a PMOS StrongARM comparator and a binary search, so that the auxiliary
stays off in back-off and turns on near the carrier's compression from -40 to
125 C.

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

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| vcc | 2.3 | 2.5 | 2.7 | V |
| vdd | 1.08 | 1.2 | 1.32 | V |
| junction temperature of the die | -40 | 27 | 125 | C |
| carrier frequency | | 79 | | GHz |
| clk | | 10 | | MHz |
| iref | | 200 | | uA |
| load, differential | | 100 | | ohm |
| source | | 50 | | ohm |

The sign-off corners are tt (typical devices, 2.5 and 1.2 V, 27 C), slow_hot
(ss with the resistor, capacitor and HBT worst cases, 2.3 and 1.08 V, 125 C),
slow_cold (the same at -40 C) and fast_cold (ff with the best cases, 2.7 and
1.32 V, -40 C).

## Calibration sequence

en may rise only when both supplies are in range, and the RF input must stay
off while done is low. With en low the carrier bias is off, vbias rests below
0.3 V and the comparator is not clocked.

| step | clock cycles | time at 10 MHz |
|---|---|---|
| en synchronised | 2 | 0.2 us |
| carrier bias settles, code set to 100000 | 4 | 0.4 us |
| six bits, each a settle and a compare cycle with one cmp_clk pulse | 12 | 1.2 us |
| done (or cal_err) rises | 1 | 0.1 us |
| en to done | 19 | 1.9 us, against 5 us |

A bit is cleared when the replica current is above the threshold, which sits
half a DAC step above the target. The target follows a temperature law set by
the two resistor types of the sense pair: 0.64 mA at -40 C, 0.8 mA at 27 C and
1.02 mA at 125 C for the whole auxiliary, so that it turns on at the same drive
at every temperature. A search that ends at code 0 or 63 raises cal_err
instead of done, which is what happens when vcc is absent as en rises. en low
clears the synchroniser, the search, the code, done and cal_err at once, so a
low pulse on en (at least 1 ns at the pin) always forces a new search.

![calibration from enable](datasheet_calibration.png)

## Results

Every row of the specification with its figure at each corner. Rows marked
carrier_core extracted come from the whole IP with the drawn carrier's
extracted netlist and the other cells' transistor schematics with their
wire-load estimates, model rows from the real-number model, RTL rows from the
calibration logic in Icarus and the flow rows from the routed logic. The
auxiliary's layout is not put back. With its present drawing in the whole IP,
function is missed at every corner and psat and pae_backoff at slow_hot, so the
RF rows hold for the auxiliary's schematic only. A range is the spread over the
fixed-seed mismatch samples of that corner. Limits are the specification's.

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

Gain and stability from 1 to 160 GHz (gain in the calibrated state, mu the
lowest of the differential and common-mode output over the calibrated state,
the auxiliary at its full-drive current and both cores at full-drive current):

![gain and mu](datasheet_sparam.png)

Output power and PAE against the power delivered into the balun, thermally
settled at each level:

![Pout and PAE](datasheet_power.png)

![AM-PM](datasheet_ampm.png)

## Quiescent power over mismatch

The kit draws about 10 % of current mismatch for every npn13G2 instance,
whatever its size. The carrier's mirror reference is two Nx = 1 instances
against four CE instances, so the carrier current, and with it the quiescent
power, spreads by about 8.7 % at 1 sigma (11 % with the single reference of
the earlier revision). The row is judged at the nominal run, and the design
aims at every tt sample within 70 mW. The calibration runs of the mismatch
samples give:

<!-- generated: quiescent -->
Written by doc/datasheet.py (`make datasheet`) from the sign-off run in /tmp/ci25b/src/build/signoff/molvane (`signoff run signoff/molvane.toml`, finished 2026-12-24 05:13 UTC, commit 1a7697c).

| corner | runs | nominal, mW | lowest, mW | highest, mW | above 70 mW |
|---|---|---|---|---|---|
| tt | 9 | 60.0 | 54.9 | 66.0 | 0 |
| slow_hot | 9 | 61.4 | 56.3 | 66.7 | 0 |
| slow_cold | 9 | 28.7 | 26.6 | 31.2 | 0 |
| fast_cold | 9 | 68.8 | 62.7 | 76.2 | 2 |
<!-- end of generated: quiescent -->

## Real-number model

The model (rtl/molvane_model.sv) is for system simulation: records too long
for transistors, such as OFDM frames, and the calibration logic's testbench.
It has two modules.

- molvane_rf_model maps the complex envelope of the input to that of the
  output. The envelope is in sqrt(W), so that P = I^2 + Q^2, the input being
  the power delivered into the balun and the output the power into the
  100 ohm differential load. The output amplitude (AM-AM) and the phase shift
  (AM-PM) are straight lines in input amplitude between the points of a table.
- molvane_cal_model maps the code to vbias by a table of the 64 codes, the
  replica current by I = Is exp(vbias / nVT), the sense and reference drops
  by their transresistances, and the comparator's decision by the difference
  of the two plus the comparator's offset, after its decision time.

Both tables are written at each corner by the model bench from the
transistors: a short thermally settled stair at 79 GHz (the power bench's
stair code, seven levels), gridded at 0.5 dB of input power, for the RF path,
and a sweep of every code on the whole IP with a separate comparator run for
the calibration chain. The replica law is fitted over six codes each side of
the calibrated code. No parameter is typed in by hand.

The RF model is valid over the stair's input range, from -14 dBm available
to 3.5 dB of compression, at 79 GHz and for envelopes much slower than the
HBTs' thermal time constant (about 5 ns), because the stair is thermally
settled at each level. Below the first point the small-signal gain and phase
hold. Above the last point the last point's output and phase shift hold, as
in hard saturation, and the model counts each such sample. The model has no
memory, so it does not show the bias networks' settling or self-heating
within a symbol.

psat_err_db compares the model's saturated output with the transistors' on
the same stair, so it checks the table, its units and its interpolation, not
an independent prediction. The EVM is for 64-QAM OFDM, 10 MHz wide
(64 subcarriers at 156.25 kHz, 40 MS/s, a 64-sample cyclic prefix, 100
symbols from a fixed seed), at 1 dBm average output power, after a single
complex gain correction.

<!-- generated: model -->
Written by doc/datasheet.py (`make datasheet`) from the sign-off run in /tmp/ci25b/src/build/signoff/molvane (`signoff run signoff/molvane.toml`, finished 2026-12-24 05:13 UTC, commit 1a7697c).

| corner | Psat, transistors, dBm | Psat, model, dBm | model minus transistors, dB | EVM, % | bench CPU, s |
|---|---|---|---|---|---|
| tt | 15.79 | 15.78 | -0.011 | 2.37 | 191 |
| slow_hot | 12.54 | 12.53 | -0.008 | 3.35 | 209 |
| slow_cold | 14.95 | 14.94 | -0.009 | 2.31 | 247 |
| fast_cold | 17.03 | 17.02 | -0.011 | 1.67 | 205 |
<!-- end of generated: model -->

## Wiring estimates

The schematics are simulated with estimated wire loads, capacitors named Cw
in each leaf cell, which are removed from a cell once it is drawn and put
back. The wiring inductance that extraction cannot give stays a stated
estimate in the RF path beside its element. The carrier is put back, so its
runs are those of its drawn floorplan and it has no wire loads left:

| run | estimate |
|---|---|
| carrier input pin to the bases, a side (drawn) | 24 pH |
| carrier emitter plate to the ve gap, a side (drawn) | 1.5 pH |
| carrier cascode-base run (drawn) | 8.5 pH |
| auxiliary base wiring, a side | 20 pH |
| auxiliary emitter plate to the ve gap, a side | 1 pH |
| shared emitter return, a core | 8 pH |
| auxiliary cascode-base wiring | 10 pH |
| supply feed, a core | 6 pH, bypassed by a 40 x 40 um cap_cmim |
| aux_core wire loads | 6 fF on each mid node and output, 10 fF on vbias and on vcasc |
| bias_dac wire loads | 20 fF on the follower's drive, 10 fF on the string's top and tap, 30 fF on vbias |
| replica wire loads | 20 fF on vbias, 15 fF on the replica collectors (the PMOS diode) and on iref, 10 fF on sense and ref |
| comparator wire loads | 3 fF on each StrongARM output, 5 fF on the inverted clock, 2 fF on each latch node |

Both cores are drawn (see the layout pictures below). The auxiliary's drawn
runs differ from its estimates, and the whole IP keeps its schematic until it
is redrawn with one base bar a side and put back.

## Layout

![carrier_core](carrier_core.png)

![aux_core](aux_core.png)

The calibration logic routed by the kit's stock OpenROAD flow:

![cal_search](cal_search.png)

## Caveats

- The npn13G2 model is stated for Vce 0.4 to 2.0 V and under 3 mA per emitter.
  At fast_cold the cascode devices reach about 3.2 V between collector and
  base at Psat, outside the range for which the model is stated.
- ngspice's devices are silent in transient, so no noise figure is given.
