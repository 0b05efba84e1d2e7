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
schematic come from the transistor schematics with their wire-load estimates,
model rows from the real-number model, RTL rows from the calibration logic in
Icarus and the flow rows from the routed logic. A range is the spread over the
fixed-seed mismatch samples of that corner. Limits are the specification's.

<!-- generated: results -->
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

The carrier's mirror reference is one npn13G2 instance against four CE
instances, and the kit draws about 10 % of current mismatch for every
instance, so the carrier current, and with it the quiescent power, spreads
by about 11 % at 1 sigma. The row is judged at the nominal run. The
calibration runs of the mismatch samples give:

<!-- generated: quiescent -->
<!-- end of generated: quiescent -->

## Real-number model

<!-- generated: model -->
<!-- end of generated: model -->

## Wiring estimates

The schematics are simulated with estimated wire loads, capacitors named Cw
in each leaf cell, which are removed from a cell once it is drawn and put
back. The wiring inductance that extraction cannot give stays a stated
estimate in the RF path beside its element:

| run | estimate |
|---|---|
| carrier and auxiliary base wiring, a side | 20 pH |
| emitter plate to the ve gap, a side | 1 pH |
| shared emitter return, a core | 8 pH |
| cascode-base wiring, a core | 10 pH |
| supply feed, a core | 6 pH, bypassed by a 40 x 40 um cap_cmim |
| carrier_core wire loads | 4 fF on each mid node, 6 fF on each output, 5 fF on the mirror's bias node, 10 fF on vcasc |
| aux_core wire loads | 6 fF on each mid node and output, 10 fF on vbias and on vcasc |
| bias_dac wire loads | 20 fF on the follower's drive, 10 fF on the string's top and tap, 30 fF on vbias |
| replica wire loads | 20 fF on vbias, 15 fF on the replica collectors (the PMOS diode) and on iref, 10 fF on sense and ref |
| comparator wire loads | 3 fF on each StrongARM output, 5 fF on the inverted clock, 2 fF on each latch node |

Both cores are drawn (see the layout pictures below). Their floorplans' own
runs are smaller than some of these estimates and larger than others; the
whole IP is judged with the estimates until the drawn cores are put back.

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
