Last whole run
==============

The results tables of the README and the datasheet come from the run below. These notes will be
replaced when the tables are written from a new run.

Run of 86de3ef
--------------

The run was ``bash .ci/run`` on a clean clone of commit 86de3ef with an empty HOME and CI=true.
Every bench simulated gm_cell and gm_cmfb from their extracted layouts and the other five blocks
from their schematics.

- 314 tests passed.
- ``signoff run signoff/gm_core.toml`` ended SIGNOFF PASS (DRC, LVS, extraction, core_cmfb_pm
  and the layout fault).
- ``signoff run signoff/iguana_biquad.toml`` ended SIGNOFF OPEN. 47 of 52 spec items were met,
  and both planted CMFB faults were caught on the drawn, faulty gm_cmfb.
- The five open spec items were model_f0 (no model at that commit), bandpass_mc,
  bandpass_at_q2_mc and q2_control_mc (the quads' gain mismatch) and offset_powerup_mc. They stand
  on the pending list with their reasons.

The run printed 1862 s of wall time on 8 cores, 62 s over the 30 minutes we aim at. By the times
of its files, its slowest bench runs were offset sample 10 (717 s) and bandpass_tran (675 s)
against their 30-minute limits. Swing took 425 to 450 s a corner (up to 476 s in the run of
0854975), and its limit is now 20 minutes.

Against the schematic run of 7c44a31
------------------------------------

The drawn core moved these figures against the schematic run of commit 7c44a31:

.. list-table::
   :header-rows: 1

   * - figure
     - 7c44a31 (schematic)
     - 86de3ef (extracted core)
     - limit
   * - top of the high range at ss_hot
     - 448.8 MHz
     - 418.3 MHz
     - >= 400 MHz
   * - largest Q control for Q = 2
     - 0.777
     - 0.785
     - <= 0.8
   * - F pole over the response peak
     - 5.3 to 5.5
     - 7.1 to 7.5
     - >= 3.5
   * - start-up settle
     - 0.84 to 1.06 us
     - 1.01 to 1.02 us
     - <= 2 us
