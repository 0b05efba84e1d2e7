Design review
=============

The plan was reviewed before design work, independently of its making, by
working concrete cases by hand from the requirements, the plan and the kit's
model files. A second reading of the plan against the specification followed.
Each fault found is listed here with its failing case, how bad it was, the fix
and the run or test that now covers it. No requirement was eased for any fix.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At slow_hot rsil is 14% high at wcs and 31% high at 125 C, so a
       vdd-referred sense drop of 200 uA in 3.75 kohm (1.12 V) exceeds
       vdd = 1.08 V. The sense node never reaches the reference, cmp stays
       low and the search ends at code 63.
     - blocks aux_iq, function, psat and pae at slow_hot
     - The sense is referred to ground and symmetric. Replica and reference
       currents are each mirrored 1:1 by matched lv PMOS into 1 kohm of
       rsil to ground (the reference resistor 5% larger).
     - calibrate prints v_sense and v_ref; aux_iq at all four corners
   * - DR2
     - Q = 15 passives lose 1.1 to 1.3 dB per quarter-wave section and
       4.2 dB in each Wilkinson arm, so the extracted gain at slow_hot
       falls to 2.2 to 2.7 dB. The first Psat line counted one side only.
     - blocks gain at slow_hot and the Psat margin
     - Carrier Cout absorbed into the inverter, 10 mA per carrier side, at
       least 18 carrier and 24 auxiliary emitters per side. The gain table
       keeps zero margin at slow_hot, with a PTAT share or a driver as the
       next step below 4 dB of schematic gain.
     - gain and psat at every corner; one sparam run at slow_hot
   * - DR3
     - The kit draws 10% current mismatch per HBT instance whatever its
       size. A replica of a few instances against a few large auxiliary
       devices gives 8 to 12% sigma, and about half of the mismatch
       samples would miss.
     - blocks aux_iq
     - 48 auxiliary and 12 replica unit instances, no m copies. DAC window
       of +-60 mV around a VBE-tracking centre with steps of 2 mV or less,
       threshold half a step above target.
     - aux_iq with 8 fixed-seed samples at each corner
   * - DR4
     - A PMOS-input StrongARM resets its outputs low, so a NAND SR latch
       reads 1 in every reset phase. Every bit is cleared and the search
       ends at code 0 while cal_time still passes.
     - blocks aux_iq
     - NOR SR latch holding the decision through reset, cmp sampled on the
       clock after cmp_clk.
     - calibration_tt; the swapped comparator input fault
   * - DR5
     - en rises while vcc is still ramping. The replica is off, cmp stays
       low and the search ends at code 63 with done high, so the frame runs
       with the auxiliary near class A.
     - blocks function for that frame
     - en only with both supplies in range; a final code of 0 or 63 raises
       cal_err and keeps done low.
     - sequence run with vcc rising after en
   * - DR6
     - A sparam bench with one floating output port sees no common-mode
       oscillation, so mu passes without meaning.
     - blocks mu
     - Three single-ended ports, with mu of the differential and of the
       common-mode two-port.
     - mu at every corner
   * - DR7
     - Stair levels of 0.5 ns are 39.5 periods (leakage up to 3.9 dB), a
       tenth of the HBT thermal time constant and shorter than the
       cascode-base divider. A transient calibration ahead of every RF
       bench costs about 180 CPU minutes in CI.
     - wrong Psat, PAE and zcar; CPU over the aim
     - Cascode bases driven by followers under 50 ohm, levels of 40 periods
       with the FFT on the last 20, a 30 ns hold at Psat, and a six-step
       .op trim search for the RF benches.
     - power prints psat_settle_db and bias_drift_mv; CI time recorded

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SR1
     - The carrier's Cout is absorbed into the inverter's first shunt
       capacitor, so a load taken as Re(Z) at the inverter's input mixes in
       that susceptance. A correct halving of the parallel load (100 to
       50 ohm) reads 1.25 and fails, while a wrongly phased auxiliary that
       doubles it reads 0.59 and passes.
     - blocks function; steers offset_in the wrong way
     - The carrier's load resistance is 1/Re(Y), with Y the fundamental
       admittance at the inverter's input, so absorbed shunt capacitance
       has no effect.
     - pytest case with the known reactive load of this example; function
       and function_tt
   * - SR2
     - mu is taken at the calibrated quiescent point, where the auxiliary
       carries 0.4 mA a side. At full drive it averages about 10 mA a side
       with a transconductance comparable to the carrier's, and an unstable
       auxiliary cascode would go unseen. The power bench reads only the
       79 GHz fundamental.
     - hides an oscillation on signal peaks
     - The sparam bench repeats the mu sweep with the auxiliary raised to
       its full-drive average current and reports the lower mu. The power
       bench prints the largest non-harmonic tone in the 30 ns hold.
     - mu at every corner (mu_cal and mu_full printed, the lower judged);
       spur_dbc in power
   * - SR3
     - The carrier and DAC take en directly, while the logic sees it through
       two flip-flops. An 80 ns low pulse between clock edges switches both
       biases off and on without a new search, and a pulse during a search
       can end it at a wrong code with done high.
     - RF allowed before calibration
     - en low clears the synchroniser, the search state, the code, done and
       cal_err asynchronously, with release synchronised to clk. Any low
       pulse drops done at once and forces a new search. The pulse must
       be at least 1 ns long at the pin.
     - sequence runs with en dropped mid-search and with an 80 ns low
       pulse between clock edges after calibration

Third review
------------

The first cut was reviewed again after its sign-off run, with the figures of
that run. The fixes below are in the schematics and benches of this revision;
the runs named in the last column are the ones whose figures stand in the
README and in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Psat and PAE in back-off were read 0.25 to 0.5 ns into each 0.5 ns
       level, against a junction thermal time constant of about 5 ns. The
       30 ns hold at Psat lost 0.62 dB at slow_hot.
     - blocks psat and pae_backoff at slow_hot
     - The stair runs with self-heating off and each HBT's dtemp set from its
       own mean dissipation, updated window by window until Pout moves by
       less than 0.05 dB; the 30 ns hold with self-heating on is the make
       target ``make hold``, whose record the stair must meet within 0.2 dB.
     - power at every corner; ``make hold`` at tt and slow_hot, in the
       committed hold record
   * - R2
     - vbias sagged 43 to 58 mV under drive and collapsed above 110 uA; the
       carrier base sagged 68 mV through its feed.
     - blocks function at slow_hot; costs Psat and PAE
     - The DAC's follower has its collector on vcc, sits inside the VBE
       multiplier's loop and stands at about 460 uA. The carrier's base is
       held by a loop: a reference device senses the mean of both bases
       through rppd, with a dominant pole at its collector, and a follower
       drives both bases through 200 ohm feeds.
     - dac_step (vbias_step120_mv) at every corner; power
       (vbias_drift_mv, carrier_base_drift_mv) at every corner; the hold
       record for the settled carrier base
   * - R3
     - With a fixed target the auxiliary's turn-on drive scales with VT, so
       zcar_ratio was 0.833 at slow_hot.
     - blocks function at slow_hot
     - Stiff vbias first (R2), then a stated temperature law for the target:
       the replica's sense resistor is rppd and the comparator's reference
       resistor rsil, so the target follows the ratio of their kit
       temperature coefficients, 0.8 mA at 27 C, 0.80 times that at -40 C
       and 1.28 times at 125 C. calibrate and midcode print the law's target
       and judge the error against it.
     - power at every corner (zcar_ratio, rcar_low_ohm); calibrate
       (aux_target_ma) at every corner
   * - R4
     - Both sides' emitters joined at one pin, so the differential signal saw
       no emitter wiring.
     - gain at slow_hot optimistic
     - Each core brings out ve_p and ve_n, each with 1 pH of per-side wiring
       beside an 8 pH shared return in the RF level, taken from the
       floorplan in which the p and n groups face each other across one
       emitter bar.
     - sparam and power at every corner
   * - R5
     - The DAC string was rsil under an rppd top; the specification names an
       rppd string.
     - specification deviation
     - rppd string throughout: a coarse string of eight segments and a fine
       string of eight, each with its own switch tree.
     - dac_window and midcode at every corner
   * - R6
     - One power run took 38 to 45 CPU minutes, and CI 71 minutes; 72% of
       each RF step went into the 252 tap-tree MOS of the DAC.
     - blocks every later part
     - The DAC decodes with 28 pass MOS and 6 inverters (41 MOS with its
       enable switch), by design. The hold left CI. The RF benches take their
       operating points with self-heating off and dtemp set from each
       device's dissipation. Each bench run takes at most 10 CPU minutes.
     - CPU time of each bench at tt and CI wall time, in the revision's
       closing record
   * - R7
     - One cascode-base wiring element fed both sides of each core, so the
       common mode had no base damping: mu 0.658 at fast_cold with the
       auxiliary at full drive. The carrier's full-drive state was never
       checked.
     - blocks mu
     - A common rppd stopper at the CB bases of each core; sparam checks mu
       in three states: calibrated, auxiliary at 20 mA, and both cores at
       their full-drive average currents (carrier 40 mA).
     - sparam at every corner (mu_cal, mu_full, mu_both_full)
   * - R8
     - The leaf schematics were written by a script, with labels and no
       wires.
     - review and layout work
     - Every leaf cell is drawn by hand with wires, with unit cells placed by
       bus instances for the auxiliary and replica units and the DAC switch;
       wire loads are marked as estimates that LVS ignores. No script writes
       a schematic.
     - the netlists build from the drawn schematics in every CI run
   * - R9
     - The 79 GHz coupling, stabiliser and DC-block capacitors were
       cap_cmim.
     - minor
     - cap_rfcmim in the 79 GHz path; cap_cmim only for bias decoupling and
       the DAC.
     - gain and mu at every corner
   * - R10
     - Stress at the model's edges was never printed.
     - minor, caveat
     - The power bench prints vcb_peak_v, vce_ce_peak_v, vbe_aux_reverse_v
       and lv_max_v at Psat.
     - power at every corner

Review of the drawn cores
-------------------------

Both cores were drawn and passed DRC and LVS, but neither could be put back
into the whole IP. Their netlists, layout scripts, put-back attempts and a
whole sign-off run were reviewed, and the revised plan (one base bar a side
for the auxiliary, the put-back procedure, the analog configurations on the
drawn cores alone, the dtemp scheme for the whole IP's transients) was then
reviewed again by hand calculation at the worst corners. R11 to R13, R19 and
R21 concern the auxiliary, which keeps its schematic in the whole IP until it
is redrawn with one base bar a side; their runs come with that redraw and are
listed as not yet run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 14 26 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - Each of the 48 auxiliary units had its own DC block and rppd feed, so
       the extraction put 71.5 fF on the input and 139 fF on the base nodes
       a side. The base drive near Psat came out 5 dB low and 38 degrees
       late, and at slow_hot the power bench gave 10.74 dBm and zcar_ratio
       0.985 against 13.14 dBm and 0.790 on the schematic.
     - blocks psat, pae_backoff and function with the drawn auxiliary
     - 48 Nx = 1 units on one base bar a side, fed by four DC blocks on a
       short tree and one rppd feed at the bar's centre.
     - not run yet: power at every corner with the redrawn auxiliary put
       back, and aux_iq with mismatch on its new schematic (pending row
       put_back_aux_core)
   * - R12
     - The put-back attempts retuned only the auxiliary's output feed; its
       input match and offset_in stayed tuned for the schematic.
     - blocks function after put-back
     - The put-back retunes the input match and offset_in by the base
       drive's amplitude and phase at Psat, then the output feed.
     - not run yet: power at every corner after the auxiliary's put-back,
       with the retuned values stated in the RF level
   * - R13
     - Each row of auxiliary CE collectors reached the CB group through a
       Metal2 strap 119 um long, which a capacitance-only extraction cannot
       see. The 42 pH cascode-base run had no bypass at the CB bases.
     - blocks function; hidden from the sign-off
     - CB devices in line with the CE units, the mid node a short wide
       plate, no signal run inside a core longer than about 15 um, and a
       damped bypass at the CB group.
     - not run yet: the redrawn auxiliary's floorplan and power at slow_hot
       with it. The carrier's runs are within the limit (see R14 row's runs)
   * - R14
     - With the drawn carrier, calibrate and midcode failed their operating
       point, because the extraction's floating resistor-body nets and HBT
       self-heating together sent the thermal nodes to NaN.
     - blocks the carrier's put-back
     - The whole IP's transients run with self-heating off and each HBT's
       dtemp set from its own dissipation at the en-high operating point.
     - calibrate and midcode (benches/dtemp.py) at every corner with the
       drawn carrier, with mismatch for calibrate, in CI. On the schematic at
       tt the dtemp run gave the self-heated run's code (30), pq_mw 63.492
       against 63.491 and aux_iq_err_pct -1.546 against -1.590. The small
       difference comes from the operating point's ideal search, which
       settles the auxiliary's rise one code above (signoff sim
       calibrate at tt on the schematic, scratch runs of this revision). The
       bench
       checks that every HBT's mismatch draw is the same in its operating
       point and its transient. In CI the 36 calibrate runs took 148 to
       253 CPU s each (.ci/run on a clean clone of commit 82bee96).
   * - R15
     - The analog configurations' bench also simulated the undrawn DAC,
       replica and comparator, so signoff held gain and mu as met only on the
       schematic.
     - blocks the drawn cores' sign-off
     - The cores' sparam bench holds the two drawn cores and the passives.
       The auxiliary's vbias comes from a bench source behind the DAC's
       output resistance at that corner, searched to the target current.
     - carrier_core.toml and aux_core.toml end SIGNOFF PASS in CI
       (benches/core_sparam.py): gain 6.63, 3.58, 3.31 and 9.37 dB and mu
       1.020 to 1.023 at tt, slow_hot, slow_cold and fast_cold, 17 to 62 CPU s
       a run (.ci/run on a clean clone of commit 82bee96)
   * - R16
     - With the drawn carrier the mirror's phase margin at fast_cold fell to
       49.3 degrees, as ref_base and bias picked up capacitance to vcc and
       casc_damp. The auxiliary's rings and dummies reached gnd only through
       the substrate.
     - bias_stability at fast_cold; an ideal ground assumed
     - ref_base and bias are routed clear of vcc and casc_damp. Rings,
       dummies and taps are strapped to ground metal.
     - loops at every corner with the drawn carrier in CI: 72.9, 90.5, 75.2
       and 61.0 degrees at tt, slow_hot, slow_cold and fast_cold, against
       49.3 at fast_cold before (.ci/run on a clean clone of commit 82bee96);
       LVS of the carrier.
       The auxiliary's straps come with its redraw (not run yet)
   * - R17
     - One reference instance against four CE instances spread the
       quiescent power to 81.9 mW in one tt mismatch sample.
     - yield; no locked row
     - The reference is two Nx = 1 instances, one a side beside the RF
       groups, so the mirror ratio spreads about 8.7 % at 1 sigma instead of
       11 %. A larger rhigh share in the reference resistor lowers the
       carrier current at 27 C by about 10 % while slow_hot keeps its own.
     - calibrate's pq_mw for every mismatch sample, in the datasheet's
       quiescent table: 54.9 to 66.0 mW over the 8 tt samples (60.0
       nominal), .ci/run on a clean clone of commit 82bee96
   * - R18
     - Claimed that whole-IP rows would be held as schematic once a core is
       drawn. A probe configuration showed they pass, with 'schematic'
       written in values.csv.
     - not a fault; a labelling trap
     - none to the design. The datasheet and README mark each figure whose
       bench holds the drawn carrier 'carrier extracted'.
     - the whole IP's sign-off run in CI and the datasheet written from it
   * - R19
     - One DC block at the centre of a shared base bar drives the end units
       of 12 about 22% harder than the centre ones.
     - Psat and device current density, hidden from the sign-off
     - Four taps a side, one per group of six units, each with its own DC
       block.
     - not run yet: the redrawn auxiliary's floorplan with its tap lengths,
       power at slow_hot and fast_cold
   * - R20
     - The dtemp stair is checked only by the self-heated hold, which could
       not run on the extracted cores, and no slow_hot hold had finished.
     - Psat at slow_hot unverified
     - The hold's own netlist drops the floating resistor-body nets, and the
       slow_hot hold is recorded on the extracted cores.
     - not run yet: ``make hold`` at slow_hot on both extracted cores
   * - R21
     - A 110 ohm bar feed becomes about 123 ohm at slow_hot and drops
       5.2 mV at full drive on top of vbias's own sag.
     - function and Psat at slow_hot, minor
     - The feed is sized at slow_hot, and the power bench states the bar's
       drift with vbias's.
     - not run yet: power at slow_hot with the redrawn auxiliary
