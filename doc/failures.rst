Design failures
===============

Each design attempt that did not work is kept here with its cause and the
fix that followed. Figures name the run that gave them.

RF path
-------

- **Output pins without a DC path.** A floating 100 ohm differential load left
  the operating point singular, because the output DC block isolates the
  pins. Each output now has a 5 kohm rppd bleed to ground.
- **Low off-state impedance at node A.** An 80 pH auxiliary feed left about
  55 - j106 ohm at node A with the auxiliary off. A 62 pH feed resonates the
  58 fF auxiliary output and gives about 250 ohm.
- **No load modulation.** The carrier's load moved only from 86 to 76 ohm,
  because the auxiliary's base swing at carrier compression was two thirds of
  the carrier's. The auxiliary input was rematched for base voltage (42 pH,
  119 fF) and offset_in was set to 60 degrees from a sweep at full drive.
- **Cascode base rising under drive.** The cascode base rose 80 mV at full
  drive, because the follower rectified the even-harmonic base current across
  a 20 ohm damped bypass. The damping was lowered to 5 ohm and an undamped
  220 fF capacitor was added, which leaves 6 to 10 mV.
- **Stabilisation too heavy.** An RC stabiliser of 69 ohm and 97 fF in series
  with each carrier base cost about 3 dB while mu had margin. 600 ohm and
  143 fF raised the tt gain from 3.9 to 7.6 dB.
- **Inverter capacitor over-compensated.** A 20 fF carrier-side inverter
  capacitor over-compensated the carrier's 50 fF output capacitance. 5 fF
  gained 1 dB at tt and lifted slow_hot from 2.5 to 4.0 dB.
- **Cascode follower output resistance.** An Nx=4 follower at 0.7 mA gave
  48 ohm at tt and more at slow_hot. Nx=6 at 0.84 mA gives 38 ohm at tt and
  54 ohm at slow_hot, still above the 50 ohm aim there.

- **Per-side CB base stoppers.** An rppd stopper at each side's CB bases damped
  the common mode but also the differential signal, and cost about 3 dB of gain
  at tt in a scratch run. One stopper from the common cb pin to both sides'
  bases damps only the common mode and is what the cores carry.
- **RF capacitors after the change to cap_rfcmim.** cap_rfcmim of the old
  cap_cmim sizes shifted the matches, since its RF model is not that of
  cap_cmim. The carrier input, stabiliser, auxiliary unit input
  and cascode capacitors were resized and the matches retuned (carrier 60 pH
  and 91 fF, auxiliary 30 pH and 119 fF), in single-frequency S21 sweeps.
- **Carrier reference resistor in rhigh.** An rhigh reference resistor of
  0.7 um length gave singular-matrix warnings at the operating point. It is
  now 1.1 um long, and the bench code no longer counts a singular-matrix
  warning, after which ngspice steps gmin and goes on, as a failure; a failed
  gmin or source stepping still is one.
- **Carrier turn-on with the base loop.** With the carrier's base loop and no
  dominant pole, the calibrate run at slow_hot stopped with 'timestep too
  small' 200 ns after en in 3 of 8 mismatch samples. About 5 pF of cap_cmim at
  the reference makes the loop's pole dominant; the samples then run to their
  end. 15 pF did the same but slowed the loop so that the power stair needed
  many more windows, and one tt power run passed 25 CPU minutes.
- **Base feed resistance of the carrier.** A 2 um rppd feed (about 400 ohm)
  left Psat at slow_hot near 11.0 dBm; 1 um by 0.5 um (about 200 ohm) gave
  0.7 dB more (power, slow_hot, scratch copies). The carrier base still moves
  15 mV at Psat at slow_hot against the 5 mV aim.
- **Auxiliary turn-on at slow_hot.** zcar_ratio stayed above 0.8 at slow_hot
  through four attempts, each a scratch power run at slow_hot: stiffer unit
  feeds with the auxiliary input rematched to 30 pH (about 0.84 to 0.90);
  auxiliary quiescent current raised 1.5, 2 and 2.7 times by a higher vbias
  (0.84 to 0.82, and more back-off loss); offset_in moved to 45 degrees
  (slightly better, within 0.01); auxiliary units of Nx = 2 (worse). With the
  stiff vbias of the new DAC it read 0.823. The stated temperature law of the
  target (rppd sense against rsil reference) then gave 0.797, and with the
  stiffer DAC follower and carrier base follower 0.767 (power at slow_hot,
  scratch copies of this revision).
- **Carrier base follower current.** With about 0.1 mA standing in the carrier's
  base follower, the carrier base read 15 mV low at Psat at slow_hot; 0.5 mA
  gave 14 mV, so the follower is not the main cause, and its lower output
  impedance loaded the bases at 79 GHz: S21 fell from 4.38 to 4.14 dB at
  slow_hot. It is back at 0.1 mA.
- **Carrier base feed against gain at slow_hot.** S21 at slow_hot is 4.38 dB
  against the 4.5 dB design aim. Feeds of 1 um by 1 um rppd (about 400 ohm)
  in place of 0.5 um long gave 4.50 dB, but Psat fell from 13.14 to
  12.67 dBm, zcar_ratio rose from 0.790 to 0.812 and the base read 25 mV low
  at Psat (sparam and power at slow_hot, scratch copy). The 200 ohm feeds
  stay. The stair's levels
  last about 0.5 ns, shorter than the base loop's settling behind its
  dominant pole; the 30 ns hold gives the settled figure (see the hold
  record).

Calibration chain
-----------------

- **DAC tap drop.** With the multiplier at 85 uA, its base current through six
  series gates of the tap tree dropped 39 mV at slow_hot and put the target
  below code 0. Unit devices at about 20 uA and wider gates bring the drop to
  about 6 mV.
- **DAC Miller compensation.** 0.1 pF of Miller capacitance left 3 mV of
  settling error after 100 ns. Without it the loop settles fully and keeps at
  least 60 degrees of phase margin.
- **Operating points with self-heating on.** With the hand-drawn DAC on, every
  .op of the whole IP fell back to gmin stepping after a NaN in the
  temperature limiting of the self-heated HBTs, and at code 24 at tt the gmin
  stepping ran for more than 7 minutes without end; a DC sweep of the codes
  hung the same way at slow_hot. A .nodeset of the DAC's loop carried that
  code but not the next revision of the DAC. The cause of the NaN was not
  found: with self-heating off in every cell's HBT it is gone, with it off in
  any one block it stays. The RF benches now take every operating point
  with self-heating off and each HBT's dtemp set from its own dissipation,
  four passes from cold, then the trim search, then two more passes; an
  operating point then takes a few seconds. The DAC window bench reads the
  codes from a slow transient stair instead of a DC sweep.
- **Comparator kickback on the sense pair.** With the sense resistor in rppd
  (4 um by 14.9 um) against the rsil reference (1 um by 149 um), the two nodes
  no longer carried equal parasitic capacitance, and the comparator's
  kickback read as about -45 mV of offset at fast_cold: the search cleared
  bits with sense 17 to 53 mV below ref and ended 37% low, 7 of 32 mismatch
  samples outside the limit (sign-off run of this revision before the fix).
  150 fF on each node left about -6 mV (-12.6%, scratch run at fast_cold);
  0.5 pF of cap_cmim on each gives -18.9 to -2.3% over the eight fast_cold
  samples (calibrate at fast_cold, this revision).
- **DAC window bench on the whole IP.** Reading the 64 codes from a slow
  stair of the whole IP took over 11 CPU minutes at slow_hot, because the
  79 GHz passives rang after every code edge. The bench now holds the DAC
  with what vbias feeds (the auxiliary core and the replica with its
  comparator) and takes about 3.5 minutes at tt and 6 at slow_hot, with the
  same figures at tt to within 0.2 mV.
- **Full-drive states of the S-parameter bench.** A twelve-step bisection of
  the forcing source took twelve operating points a state, each with gmin
  stepping. A secant on the logarithm of the core current reaches 2% of the
  target in three to five.
- **Logic output delay.** A 5 ps d_cosim output delay gave time reversal
  errors in the Icarus interface and voided the run. The delay is 300 ps,
  which stands for a flop's clock to output time.
- **Bridge thresholds.** An input bridge with separate low and high
  thresholds read edges as unknown, Icarus counted two clock edges a period
  and the search ran wrong. The bridge uses one threshold at half of vdd.
- **Calibrate CPU time.** At a 0.2 ns maximum step the calibrate run took over
  6 minutes of CPU. A 10 ns maximum step with `xtrtol=7` (XSPICE otherwise
  forces 1) takes about 3 minutes and gives the same figures.
- **Crossing times.** A `meas when` on done found no crossing in the fault run
  and voided it. Crossing times are now taken from the vectors.
- **Sequence runner.** The runner replaced `$ROOT` only in the deck, so
  d_cosim could not find its compiled logic. It now writes a resolved copy of
  the whole-IP netlist.

Measurement and RF benches
--------------------------

- **Saved current names.** ngspice writes saved `@r...[i]` vectors as
  `i(@r...[i])`, so the first look-up of the inverter currents failed. The
  raw reader accepts both forms.
- **Gear damping at 79 GHz.** At 50 steps a period, gear integration gave
  0.3 dB less gain than the small-signal run. The RF transients use the
  trapezoidal rule, which at 32 steps a period is within about 0.1 dB of a run
  at 80 steps a period.
- **Power bench CPU time.** With reltol at 1e-4 the stair and the hold ran past
  25 CPU minutes before the hold was half done. reltol was eased to 1e-3 and
  the stair stops one level past 3.5 dB of compression. The bench still takes
  about 42 to 46 CPU minutes, 72% of each time step going into the lv MOS of
  the DAC's tap tree, which do not move during RF.
- **Lost save list.** `delete all`, used to clear the stop points between stair
  levels, also drops the save list, so the hold saved every vector and lost the
  inverter currents. The save list is given again after each `delete all`.
- **Inline comments.** Inline `$` comments in the RF netlist broke the netlist
  reader, which now strips them.
- **Cells of the RF benches.** The netlist that signoff gives a command bench
  holds only the listed cells, and the first RF benches lacked the comparator
  and the kit buffer. Both are now listed.
- **Loops operating point at slow_hot.** With the Cref slot of the carrier
  filled, its extraction lost a 2 aF coupling and moved a few others by under
  1 fF, and the loops bench's operating point at slow_hot then failed dynamic
  gmin, true gmin and source stepping at reltol 1e-4 (the clean-clone
  sign-off run of that revision). The same deck had passed on the previous
  extraction. The bench now takes reltol 1e-3, at which both extractions pass
  at every corner, also with one or two 1e-21 F capacitors added between
  supply and control nets, with the same margins (scratch runs of the bench's
  decks).

Whole IP
--------

- **Carrier turn-on at slow_hot and fast_cold.** The calibrate run stopped with
  'timestep too small' in the carrier's CE devices as en rose, also with a
  20 ns en edge, trapezoidal integration or ramped supplies. The charge
  tolerance was lowered from 1e-14 to 1e-15 for every run, after which both
  corners calibrate (4.4% at slow_hot and 1.5% at fast_cold, schematic,
  `signoff sim ... calibrate` without mismatch).
- **Follower loop gain.** Tian's method reads no loop at the cascode-base
  follower probes, because a follower's feedback stays inside its device. The
  loops bench takes their loop gain as the load impedance over the emitter
  impedance instead, from the share of injected current that the emitter
  carries.
- **Common-mode oscillation of the auxiliary at full drive.** With the stated
  10 pH cascode-base wiring inductance shared by both sides of the auxiliary,
  its common-mode two-port reads mu = 0.658 at 87.5 GHz at fast_cold when the
  auxiliary is raised to its full-drive average current (sparam, sign-off
  run of 2026-12-19). The same run with the auxiliary's wiring at 1 pH, or with
  10 ohm in series with the 10 pH, reads 1.043 (sparam at fast_cold, scratch
  copies). A base stopper of about 10 ohm of rppd at the auxiliary's CB bases
  is the fix for the next revision. It was not taken into this revision
  because its effect on load modulation at tt has not been run.
- **Carrier turn-on in the slow_hot mismatch samples.** The lower charge
  tolerance does not carry every mismatch sample. At slow_hot the calibrate
  runs of the samples stop with 'timestep too small' in the carrier's CE
  devices about 100 ns after en. On sample 1, a charge tolerance of 1e-16 or
  trapezoidal integration ran past that point and reltol = 1e-3 did not
  (runs to 0.45 us in a scratch copy). Neither has been run over the whole
  bench yet.
- **Figures from aborted runs.** A calibrate run that stopped with 'timestep
  too small' still printed code 0 and an error of -100%, because its measures
  kept their start values. The calibrate and midcode benches now print no
  figure and exit with an error unless the transient reached its end.

Layout
------

- **Loop probes in the cores.** The 0 V and 0 A loop-gain probes sat in the
  carrier and auxiliary schematics, and an ideal element fails LVS. The loops
  bench now splits each follower's emitter in the netlist under test (the
  schematic or the extracted one) and puts its probe there.
- **Vias off the grid.** Via arrays centred at computed positions fell off the
  5 nm grid and failed DRC. Via origins are snapped to 5 nm.
- **Overlapping via arrays.** Two Via1 arrays on the carrier's ground bus
  overlapped (V1.b). They became one array.
- **Straps to a MIM plate.** The cap_rfcmim TopMetal1 and Metal5 feeds are only
  wfeed tall, and a cap_cmim's TopMetal1 lies about 0.55 um inside its PCell
  outline. Vias outside the feed failed DRC, and straps that met a plate
  outside its feed or edge left base_p, base_n and two cap_cmim top plates open
  in LVS. Every strap now overlaps the feed or plate by several um.
- **Open ground ring.** Ccasc_direct's Metal1 ring stood 0.5 um off its ground
  strap, so gnd was open in LVS. They were joined.
- **Mid node split.** With one Metal2 strap per finger, the carrier's mid node
  fell into one net per device pair. A Metal2 link joins the two groups.
- **Carrier output wiring (first carrier layout).** Full Metal2 and Metal3
  collector and mid sheets put 16.9 fF on each carrier output. At slow_hot the
  power bench gave Psat 10.17 dBm and zcar_ratio 0.882 against 13.49 and 0.764
  on the schematic (signoff sim power, extracted carrier). One via a finger on
  the collector bars and one 1 um mid strap a finger brought the output to
  10.5 fF (12.05 dBm, zcar_ratio 0.817), and most of the rest is the npn13G2
  cell's own metal. The carrier inverter's feed inductors went from 240 to
  170 pH to resonate the drawn output (190 pH left zcar_ratio at 0.787 and
  150 pH cost gain).
- **Auxiliary CB devices spread along the row.** One CB device under each eight
  units put 62 fF on each auxiliary output through a 400 um TopMetal2 bar, and
  the gain fell to 1.42 dB at slow_hot (signoff sim sparam, extracted
  auxiliary). The CB group was gathered next to the output port.
- **Auxiliary feed detuned.** The 62 pH auxiliary feed resonated about 65 fF,
  and the drawn output wiring (30 to 37 fF more) detuned it: 2.70 dB at
  slow_hot. The feed became 40 pH.
- **Auxiliary cascode-base rail.** With the CB group at the far end of the row
  the rail from the stopper was 470 um of 0.58 um Metal1. The CB group moved
  next to the stopper and follower and the rail widened to 1.58 um.
- **Carrier sides side by side.** The first carrier layout put side p left and
  side n right of a vertical centre line, with each side's emitters strapped
  sideways to its ve pin: 21 um to the emitter centroid and 38 um to the
  farthest emitter on a 3.4 um strap, about 12 pH, or 6 ohm at 79 GHz in each
  side's emitter against a CE group gm near 0.4 S. The carrier was redrawn
  about a horizontal centre line with the two sides facing each other, each
  side's emitters 2.6 um from the gap on a 35 um plate (about 1.5 pH).
- **Auxiliary as one long row.** One row of 24 units a side was 443 um long,
  near a quarter wave at 79 GHz on chip, so the far units were driven and
  collected late in a way that a capacitance-only extraction cannot show. A
  compact array of four rows of six followed, but it put the units 24 to
  210 um from the ve pin through column strips and a 7.5 um bar (about
  39 pH a side) and fed the inputs through a 44.5 um spine (about 38 pH).
  The transistors then went into two rows of 12 a side right at the centre
  line under a ve plate that ends at the gap, with the input capacitors
  outward.
- **Long carrier cascode-base run.** With the follower at the end of the CB
  groups and each side's CB base line fed from its end, the run from vcasc to
  the CB bases came to about 24 pH. The power bench at slow_hot then ran about
  five times slower per time point and passed its 30-minute limit, while the
  same run with 10 pH kept its usual pace (signoff sim power, scratch copies
  of this revision).
- **Stopper stack over the bias line.** The first Metal2-to-Metal5 stack on
  each carrier Rstop half stood, on side n, over the Metal4 bias line and its
  Via3 (DRC M4.c1, V3.a and V3.b, and cb shorted to bias in LVS). The stack's
  Via3 and Via4 are split in two spans that leave the crossing clear.
- **Via2 arrays overlapping at the follower.** The array that ties the Metal3
  plate to the carrier follower's emitter bar overlapped Ccasc_direct's stack
  (V2.b). It starts past that stack.
- **Auxiliary capacitor rings.** At 18.5 um pitch the rfcmim guard rings left
  0.24 um between their pSD (pSD.b, 0.31 um), and the dummy taps sat 0.22 um
  from the dummies' pSD. The pitch became 18.6 um and the taps 0.62 um clear.
- **Auxiliary output straps.** CB collector straps stacked from Metal1 to
  TopMetal2 along their length put 34 fF on each auxiliary output, 15.5 fF of
  it to the mid node. Three 2 um taps a device under a TopMetal2 bar give
  22 fF.
- **Auxiliary put back.** With both drawn cores in the whole IP, the power
  bench at slow_hot gave Psat 10.6 dBm, PAE 2.3 % and zcar_ratio 0.98
  against 13.1 dBm, 3.8 % and 0.79 on the schematic, with each of three
  auxiliary floorplans, an input offset of 80 degrees and feeds of 37 to
  44 pH. With the signal nets' wiring capacitance taken out of the compact
  array's extraction the run gave 11.6 dBm and 0.87, so the auxiliary's
  input, mid and output wiring is the cause. The auxiliary is not put back in
  this revision; the whole IP keeps its schematic (scratch copies of this
  revision, signoff sim power).
- **Carrier put back.** With the drawn carrier in the whole IP, the power,
  sparam and loops benches held their rows, but the calibrate and midcode
  transients could not find their operating point at full supply ('timestep
  too small' at the cascode follower, with every HBT self-heated). Ramping
  both supplies from zero got past it, but a calibrate run then passed 9 CPU
  minutes against 161 s on the schematic. The whole IP keeps the carrier's
  schematic in this revision, and the level above stays tuned for it (scratch
  runs of this revision, signoff sim calibrate and midcode).
- **Wide-line spaces in both cores.** The kit's DRC deck, as the sign-off
  runs it with the recommended rules on, passed both cores with two spaces
  beside wide lines that the rules forbid. The auxiliary's ve_p and
  ve_n TopMetal2 plates, 13.9 um wide, faced each other 2 um apart over
  108 um, against 5 um beside a TopMetal2 line wider than 5 um over more than
  50 um (TM2.bR); the gap is now 5 um. The carrier's two Cref bottom plates
  left a 0.4 um Metal5 slot over 62 um, against 0.6 um beside a line wider
  than 10 um over more than 10 um (M5.f); the slot is filled, and both
  plates are one gnd plate.

Model, logic and flow
---------------------

- **Flow under make.** The flow bench ran clean by hand, but in the sign-off
  run of a clean clone it stopped at the floorplan with no rule for
  2_1_floorplan.sdc, because `make -j 2 check` passed its MAKEFLAGS to the
  flow's own make, which then ran its stages in parallel. flow/run.py now
  starts the flow without the calling make's flags.
- **CI time.** With the model bench added, a whole `.ci/run` on a clean clone
  took 45 min 49 s of wall time against 45, 265 CPU minutes in all. The
  sign-off runs the model bench last, and it held two ngspice runs (stair,
  then chain sweep) in series, about 8 minutes at each corner on a loaded
  machine. The 36 calibrate runs took 62% of the CPU. The model bench now
  runs its stair and its chain sweep side by side, and calibrate stops at
  3 us instead of 4, reading the quiescent state from 2.4 us, about 0.4 us
  after done.

Carrier put back
----------------

- **Reference with emitter degeneration.** Four reference devices at a
  quarter of the CE current density, or two at half, over a shared rppd
  emitter resistor made the mirror ratio follow Iref x Re / VT: the carrier
  current rose 29 % at fast_cold (95.6 mW) and fell 35 % at slow_hot. The
  reference has no degeneration, and its current scales with its number of
  instances.
- **Four reference devices.** The carrier current's mismatch fell to 3.7 %
  at 1 sigma, but the mirror's dominant pole moved with the reference
  current, to a 1.0 GHz crossover and 28.7 degrees at fast_cold on the
  schematic. The reference is two Nx = 1 instances and Cref was doubled.
- **Sense resistors cut to 1.5 kohm.** The mirror then had 62 degrees, but
  the base-current offset across Rsense that raises the hot current was lost,
  and the carrier current fell 13 % at slow_hot. Rsense stays at 5.3 kohm,
  and Csense went from 37.5 to 10 fF instead.
- **One large Cref.** A single 110 x 61 um MIM capacitor broke the kit's
  rule of at most 5625 um2 of MIM a device (MIM.g). Cref is two 55 x 61 um
  devices with their top plates joined by a wide TopMetal1 bridge, since the
  top plate is inset 0.41 um and a narrow bridge left them apart in LVS.
- **Reference pair and Csense drawn too close.** The pair sat 0.22 um from
  Rsense's pSD and EXTBlock, a small cmim's inset top plate left a TopMetal1
  notch at its lead, and Csense stood 1.38 um from the vcasc TopMetal1
  against 1.64 um. The pair moved up 0.37 um and Csense's lead onto its
  plate, away from vcasc.
- **cb pin moved.** One intermediate floorplan put the cb pin 7 um from the
  follower, which would have lengthened the cascode-base run. Csense moved
  outside the cb plate and the pin went back to its place.
- **Logic bridge in the calibration's operating point.** The first dtemp
  operating point fed the trim search's code through an adc_bridge into the
  logic's output bridge, and with event-driven nodes in the loop every .op
  was solved twice. The operating-point deck ties the bridge's outputs to
  the trim sources through 1 ohm instead; only V, R and A statements differ
  from the transient deck, so both see the same mismatch draws.
- **KLU in calibrate.** KLU cut a calibrate run with the drawn carrier from
  about 200 to 100 CPU s with the same figures, but the transient's
  operating point then failed on a singular matrix in 3 of 8 tt samples at
  the default pivot threshold, at slow_hot with pivrel 1e-2, and at tt and
  slow_cold with 0.5. calibrate and midcode keep the default solver.
- **Loops with the drawn carrier.** Each of the loops bench's eight ac runs
  solves the operating point again through gmin stepping with the drawn
  carrier, and one run at slow_hot took about 300 to 600 CPU s. With KLU it
  took 39 CPU s and gave the same margins.
- **Carrier feed at 200 pH.** Sweeps at slow_hot with the drawn carrier
  (170 to 260 pH) first set the retuned inverter feed at 200 pH, where S21,
  Psat and zcar_ratio each kept margin in the whole IP. With the reference
  of two instances, which lowers the carrier current 17 % at slow_cold, and
  both drawn cores in carrier_core's configuration, the gain row then read
  2.886 dB at slow_cold against 3. The feed is 230 pH, which gives 3.31 dB
  there and 3.58 dB at slow_hot, with zcar_ratio 0.777 at slow_hot in the
  whole IP (signoff sim sparam and power, scratch copies of this revision).
