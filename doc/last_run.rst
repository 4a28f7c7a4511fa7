Last whole run
==============

The results tables of the README and the datasheet come from the run below. These notes will be
replaced when the tables are written from a new run.

Run of 52547cd
--------------

The run was ``bash .ci/run`` on a clean clone of commit 52547cd with an empty HOME and CI=true.
Every bench simulated gm_cell and gm_cmfb from their extracted layouts and the other five blocks
from their schematics. The model bench compiled the Verilog-A blocks of ``make model`` and took
their parameters from block benches of the extracted cells at each corner.

- 425 tests passed.
- ``signoff run signoff/gm_core.toml`` ended SIGNOFF PASS (DRC, LVS, extraction, core_cmfb_pm
  and the layout fault).
- ``signoff run signoff/iguana_biquad.toml`` ended SIGNOFF OPEN. 50 of 54 spec items were met,
  and the three planted faults (the two CMFB faults on the drawn, faulty gm_cmfb and the
  predistortion fault with unequal diode emitters) were caught.
- model_f0 was met at every corner: the largest f0 error of the model against the transistors,
  over x = 0.1 to 0.9 in both ranges at Q near 2, was 1.52 % at tt, 2.04 % at ss_hot, 1.75 % at
  ss_cold and 1.65 % at ff_cold, with no retry. gm_law_zero read |x_zero| under 1.3e-5.
- The four open spec items were bandpass_mc, bandpass_at_q2_mc and q2_control_mc (the quads' gain
  mismatch) and offset_powerup_mc. They stand on the pending list with this run's figures by
  sample.

The run printed 1788 s of wall time on 8 cores, 12 s under the 30 minutes we aim at. It printed
a CPU time of 0 s, which is wrong: .ci/run piped the shell's ``times`` into awk, and in a pipe it
runs in a subshell that has waited for nothing. .ci/run now writes ``times`` to a file first, so
this run has no CPU figure. By the times of its files, its slowest bench runs were bandpass_tran
(594 s) and offset sample 10 (563 s) against their 30-minute limits, then swing at 372 to 379 s a
corner against 20 minutes. The model bench took 146 to 222 s a corner, and gm_cell 16 to 19 s.

Run of 72afedb
--------------

Commit 72afedb wrote the results above into the docs and mended the CPU count of .ci/run. Its
clean-clone run (empty HOME, CI=true) exited 0 with the same verdicts: 425 tests passed, gm_core
SIGNOFF PASS, iguana_biquad SIGNOFF OPEN on the same four mismatch rows, and its values.csv is
identical to the run of 52547cd. It printed 2018 s of wall time, 218 s over the 30 minutes we aim
at, and 13562 s of CPU time. On 8 cores that CPU time alone is 1695 s, so the whole check sits
at the edge of the aim, and the spread between the two runs (1788 and 2018 s for the same work)
decides which side it lands on. By the times of its files the benches took 12148 s in all, the
offset bench 3495 s of it: in sample 10 the power-up straight at ratio 0.1 took 431 s of that
sample's 691 s.

Run of 59ad163
--------------

Commit 59ad163 added the notes above and changed no source. Its clean-clone run (empty HOME,
CI=true) exited 0 with the same verdicts: 425 tests passed, gm_core SIGNOFF PASS, iguana_biquad
SIGNOFF OPEN on the same four mismatch rows and the three faults caught. doc/results.py, run on
its build folder, wrote the README and datasheet tables byte for byte as they stand from the run
of 52547cd. It printed 1688 s of wall time and 11198 s of CPU time. The log, stamped line by line
outside .ci/run, splits the wall time into 24 s before sign-off (setup, tests, layout, model),
17 s for gm_core, 1384 s for iguana_biquad's spec rows and 262 s for its three faults, whose
runs use two jobs a fault. The three clean-clone runs of the same work printed 1788, 2018 and
1688 s.

Against the schematic run of 7c44a31
------------------------------------

The drawn core moved these figures against the schematic run of commit 7c44a31. The run of
52547cd read the same figures as 86de3ef in every cell of this table.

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
