Last whole run
==============

The results tables of the README and the datasheet come from the run below. These notes will be
replaced when the tables are written from a new run.

Run of 4fa193b
--------------

The run was ``bash .ci/run`` on a clean clone of commit 4fa193b with an empty HOME and CI=true.
Every bench simulated gm_cell and gm_cmfb from their extracted layouts and the other five blocks
from their schematics. The model bench compiled the Verilog-A blocks of ``make model`` and took
their parameters from block benches of the extracted cells at each corner.

- 427 tests passed.
- ``signoff run signoff/gm_core.toml`` ended SIGNOFF PASS (DRC, LVS, extraction, core_cmfb_pm
  and the layout fault).
- ``signoff run signoff/iguana_biquad.toml`` ended SIGNOFF OPEN. 50 of 54 spec items were met,
  and the three planted faults were caught.
- The swing bench ran its ten power-up orders, with 0.5 pF on every current pin, at every
  corner with no rerun. vlv_peak read 1.096 V (tt), 1.234 V (ss_hot), 1.188 V (ss_cold) and
  1.143 V (ff_cold), and vce_peak 1.308, 1.371, 1.235 and 1.288 V.
- model_f0 read 1.70 % (tt), 2.02 % (ss_hot), 1.83 % (ss_cold) and 1.84 % (ff_cold), with no
  retry.
- The four open spec items were bandpass_mc, bandpass_at_q2_mc and q2_control_mc (the quads' gain
  mismatch) and offset_powerup_mc. They stand on the pending list with this run's figures by
  sample.

The netlist of this run has new devices in bias and offset_loop, so the kit's mismatch draws of
a sample number are not those of the earlier runs, and the mismatch rows cannot be compared
sample by sample with them.

The run printed 1827 s of wall time on 8 cores, 27 s over the 30 minutes we aim at, and 12156 s
of CPU time. The spec rows took 1457 s and the three faults 327 s. The swing bench took 491 to
511 s a corner with its ten orders (372 to 379 s with six orders in the run of 52547cd). By the
times of its files the slowest bench runs were bandpass_tran (580 s) and offset sample 16 (445 s)
against their 30-minute limits.

Against the schematic run of 7c44a31
------------------------------------

The drawn core moved these figures against the schematic run of commit 7c44a31. The run of
4fa193b read 418.7 MHz, 0.784, 7.0 to 7.5 and 0.84 to 1.01 us for the four figures.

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
