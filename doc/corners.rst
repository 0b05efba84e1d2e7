Crossed corners
===============

The four locked corners put slow devices with low supplies and fast devices
with high supplies, at one temperature each. The specification's ranges also
allow the crossings below, which the locked corners do not reach. Each
block's shortest bench ran once at each of them, outside CI, with
``make corners``; the configuration is corners/crossed.toml and the record,
with the commit that made it, is runs/corners.txt. The locked corners stay
as they are.

Corners
-------

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 10 10 10

   * - name
     - MOS
     - res, cap
     - hbt
     - vcc, V
     - vdd, V
     - temp, C
   * - fast_hot_low
     - ff
     - bcs
     - bcs
     - 2.3
     - 1.08
     - 125
   * - slow_cold_high
     - ss
     - wcs
     - wcs
     - 2.7
     - 1.32
     - -40
   * - passive_slow_active_fast
     - ff
     - wcs
     - bcs
     - 2.5
     - 1.2
     - 27
   * - passive_fast_active_slow
     - ss
     - bcs
     - wcs
     - 2.5
     - 1.2
     - 27

Benches
-------

- RF path: sparam (S21 and mu in the calibrated state, with the auxiliary at
  its full-drive current, and with both cores at theirs).
- Bias DAC: dac_window (vbias at every code from a slow code stair, window
  around the replica's target, steps, supply shift).
- Replica and DAC before trim: midcode.
- Bias loops: loops (phase margin of the carrier's base loop, both
  cascode-base followers and the DAC).
- Calibration chain with the logic: calibrate, without mismatch.

The power stair was not run at the crossings: it is the longest bench, and
the sparam runs show the small-signal gain inside the locked corners' range
there (6.5 to 9.4 dB against 4.4 to 11.0 dB).

Results
-------

Figures from runs/corners.txt (``make corners``, commit ef0c88f, the
revision with 0.5 pF on the replica's sense nodes and before the DAC window
bench was reduced to the DAC and its loads; the DAC's circuit is the same).

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 21 21

   * - figure
     - fast_hot_low
     - slow_cold_high
     - passive_slow_active_fast
     - passive_fast_active_slow
   * - S21 at 79 GHz, dB
     - 8.55
     - 7.55
     - 9.39
     - 6.47
   * - lowest mu, three states
     - 1.023
     - 1.020
     - 1.020
     - 1.023
   * - DAC window around the target, mV
     - -45.9 / +34.4
     - -45.3 / +63.7
     - -48.2 / +48.3
     - -43.2 / +55.8
   * - largest step, mV; monotonic
     - 1.39; yes
     - 1.90; yes
     - 1.68; yes
     - 1.71; yes
   * - supply shift of the window, mV
     - 16.7
     - 7.7
     - 10.5
     - 12.5
   * - aux_iq at mid code, %
     - -16.7
     - 53.2
     - 2.9
     - 19.3
   * - lowest phase margin, deg
     - 67.4
     - 67.4
     - 61.0
     - 76.3
   * - aux_iq after calibration, %
     - -0.7
     - 2.2
     - 2.9
     - -5.0
   * - cal_time, us
     - 1.83
     - 1.83
     - 1.83
     - 1.83
   * - quiescent power, mW
     - 75.1
     - 60.1
     - 55.9
     - 74.0

What failed
-----------

No block stopped working and no row that applies at these corners was
missed. Two figures are outside their aims, and one row is outside its
limit at a corner where the specification does not apply it:

- The DAC window above the target is +34 mV at fast_hot_low, against the
  plan's +-60 mV; at slow_hot it is +27 mV (plan:dac_window). The window
  covered the calibrated code there (37 of 63), so the search converged.
- The window's supply shift of 16.7 mV at fast_hot_low is inside the 20 mV
  aim; at the locked slow_hot corner it is 20.4 mV (plan:dac_supply_shift).
- The quiescent power row is bounded at tt only. At fast_hot_low
  (75.1 mW) and passive_fast_active_slow (74.0 mW) it reads above the
  70 mW of that row, so the calibrate runs there exit non-zero in the
  record; at tt it is 63.8 mW.
