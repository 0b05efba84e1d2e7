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
