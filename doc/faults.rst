Planted faults
==============

Each planted fault is a slip that a designer could make, kept as a patch in
tests/faults/ whose first lines say that it is a deliberate test bug. The
sign-off applies each patch to a copy of the project, reruns the row that its
[[fault]] entry names at every corner of that row, and counts the fault as
caught only when that row turns from met to failed. A crash is not a catch.

.. list-table::
   :header-rows: 1
   :widths: 22 34 16 28

   * - fault
     - slip
     - row that fails
     - effect
   * - swapped_comparator_inputs
     - The replica's sense and the reference reach the comparator's inputs
       the wrong way round.
     - calibration_tt (molvane)
     - The search clears a bit whenever the replica current is below the
       threshold and runs the wrong way.
   * - offset_line_in_carrier_arm
     - The 60 degree input offset line is placed in the carrier's arm of each
       Wilkinson instead of the auxiliary's, so the auxiliary leads the carrier
       where it should lag.
     - function_tt (molvane)
     - See below.
   * - carrier_cb_link_via
     - The Via1 that ties each side's CB base line to the link across the
       centre line is left out of the carrier layout.
     - lvs (carrier_core)
     - Each Rstop half feeds only its own side's cascode bases.
   * - bit_index_wraps
     - The search finishes when the bit index has wrapped from bit 0 to 7
       instead of at bit 0.
     - logic_bench (molvane)
     - The final code is unchanged, but a seventh cmp_clk pulse is sent and
       done or cal_err rises on the 21st clock edge after en instead of the
       19th.

Offset line in the carrier's arm
--------------------------------

With the offset line in the wrong arm, the auxiliary's current reaches node A
about 120 degrees away from the phase that lowers the carrier's load, so the
carrier's load rises at full drive instead of falling. The power bench at tt
(``signoff sim signoff/molvane.toml power --corner tt --samples 0`` on a copy
with the patch applied, at the revision that added the fault) gave:

.. list-table::
   :header-rows: 1

   * - figure at tt
     - as designed
     - with the fault
   * - zcar_ratio (limit at most 0.8)
     - 0.704
     - 1.163
   * - psat_dbm, transistors
     - 16.17
     - 12.41
   * - pae_backoff_pct
     - 8.49
     - 4.69
   * - gain_lin_db
     - 8.07
     - 7.42

The model bench at tt on the same patched copy (``signoff sim
signoff/molvane.toml model --corner tt --samples 0``) builds its tables from
the patched transistors, so the model moves with them:

.. list-table::
   :header-rows: 1

   * - figure at tt
     - as designed
     - with the fault
   * - psat_model_dbm
     - 16.17
     - 12.41
   * - psat_transistor_dbm (the model bench's own stair)
     - 16.17
     - 12.41
   * - ampm_deg
     - -26.6
     - -15.0
   * - evm_pct
     - 2.07
     - 1.24

psat_err_db stays within 0.005 dB, because the model is fitted to the stair
that it is compared with. The figures as designed come from the same benches
on the unpatched revision.
