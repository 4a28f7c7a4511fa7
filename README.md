# iguana-biquad

iguana-biquad is a fully differential gm-C bandpass biquad for the receive equalizer of a
copper-link transceiver, on IHP SG13G2 at 3.3 V +-10 % and -20 to 85 C. Its centre frequency f0
tunes continuously from 25 to 400 MHz in two capacitor ranges. Each transconductor steers the
signal current of its sg13_lv input devices through an npn13G2 quad, and a Gilbert predistortion
pair turns the tuning-current ratio x = (I1 - I2)/(I1 + I2) into Vc1 - Vc2, so Gm is linear in x
while input swing, DC gain and output common mode stay put. A second predistortion pair sets Q
through a +-Gm damping cell.

```
 inp/inn ->[Gmi]---> X2 <---[Gm21]<--- X1 <---[Gm12]<--- X2
                     X2 ---[Gm22a, Gm22b: +-Gm]---> X2        (damping, sets Q)
                     X2 ---[buffer]---> outp/outn
 X1 ->[CMFB X1]-> fold sources of Gm12
 X2 ->[CMFB X2]-> fold sources of Gmi, Gm21, Gm22a, Gm22b
 X1 ->[offset loop 1]-> fixed fold sources of Gmi, Gm21, Gm22a, Gm22b   (slow, differential)
 X2 ->[offset loop 2]-> fixed fold sources of Gm12
 itp/itn ->[predist f0]-> vc of Gmi, Gm12, Gm21 (and the common and tracking currents of the Q pair)
 iqp/iqn ->[predist Q]->  vc of Gm22a, Gm22b
 ibias ->[bias]-> every block          range ->[capbank X1], [capbank X2]
```

## Results

<!-- results begin -->
<!-- written by doc/results.py from the run's spec/values.csv -->
Run: `signoff run signoff/iguana_biquad.toml` on commit 4fa193b, with gm_cell and gm_cmfb from their extracted layouts (Magic's capacitance with the n-well junctions added by layout/extraction.py), every other block from its schematic; the status column is the one signoff prints, which names the schematic because five blocks of every bench stay schematic. A mismatch row shows its worst sample, and the offset row its mean minus and plus 3 sigma.

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| f0_low_min | f0.f0_low_r01_mhz | <= 25 | MHz | 14.64 | 11.3 | 12.89 | 17.5 | met on the schematic |
| f0_low_max | f0.f0_low_r09_mhz | >= 100 | MHz | 149.6 | 115.5 | 135.6 | 179.2 | met on the schematic |
| f0_high_min | f0.f0_high_r01_mhz | <= 90 | MHz | 45.75 | 35.96 | 41.61 | 52.96 | met on the schematic |
| f0_high_max | f0.f0_high_r09_mhz | >= 400 | MHz | 536 | 418.7 | 516 | 616 | met on the schematic |
| q50_low | q.q50_min | <= 1.5 |  | 0.8292 | 0.9368 | 0.8977 | 0.7455 | met on the schematic |
| q50_high | q.q50_max | >= 3 |  | 5.29 | 4.575 | 5.298 | 5.652 | met on the schematic |
| q200_low | q.q200_min | <= 1.5 |  | 0.9546 | 1.051 | 0.9744 | 0.9156 | met on the schematic |
| q200_high | q.q200_max | >= 3 |  | 3.853 | 4.006 | 3.734 | 4.179 | met on the schematic |
| hd3_low_r01 | swing.hd3_low_r01_dbc | <= -40 | dBc | -71.61 | -73.77 | -70.44 | -70.89 | met on the schematic |
| hd3_low_r09 | swing.hd3_low_r09_dbc | <= -40 | dBc | -75.61 | -77.53 | -73.27 | -77.83 | met on the schematic |
| hd3_high_r01 | swing.hd3_high_r01_dbc | <= -40 | dBc | -70.24 | -70.53 | -67.63 | -70.74 | met on the schematic |
| hd3_high_r09 | swing.hd3_high_r09_dbc | <= -40 | dBc | -64.47 | -71.19 | -66.05 | -61.74 | met on the schematic |
| vce_peak | swing.vce_max_v | <= 1.5 | V | 1.308 | 1.371 | 1.235 | 1.288 | met on the schematic |
| vlv_peak | swing.vlv_max_v | <= 1.32 | V | 1.096 | 1.234 | 1.188 | 1.143 | met on the schematic |
| cmfb_pm | cmfb.pm_deg | >= 55 | deg | 78.65 | 74.56 | 83.91 | 72.78 | met on the schematic |
| power | power.p_mw | <= 22 | mW | 20.66 |  |  |  | met on the schematic |
| bandpass_tt | bandpass_tran.sel_db | >= 9 | dB | 13.79 |  |  |  | met on the schematic |
| bandpass | bandpass.sel_db | >= 9 | dB | 13.53 | 13.57 | 13.5 | 13.45 | met on the schematic |
| bandpass_mc | bandpass.sel_db | >= 9 | dB | 4.38 |  |  |  | missed on the schematic |
| startup | startup.settle_us | <= 2 | us | 1.013 | 0.9821 | 1.012 | 0.8441 | met on the schematic |
| model_f0 | model.f0_err_pct | <= 5 | % | 1.7 | 2.02 | 1.83 | 1.84 | met on the schematic |
| cm_shift | tuning.vocm_shift_mv | <= 25 | mV | 0.1349 | 0.2107 | 0.1189 | 0.1241 | met on the schematic (stretch) |
| noise_in | noise.vn_in_nv | <= 15 | nV/rtHz | 160.4 | 148 | 152.3 | 168.2 | missed on the schematic (stretch) |
| offset | offset.vos_mv | reported | mV | -24.41 to 20.79 |  |  |  | measured on the schematic (stretch) |
| q_control_stable | qends.inv_q_min | >= 0.02 |  | 0.07516 | 0.1213 | 0.07106 | 0.0897 | met on the schematic |
| f0_at_q2 | f0.q_at_f0 | >= 1.9 and <= 2.1 |  | 2.039 | 2.039 | 2.05 | 2.048 | met on the schematic |
| q2_control | f0.u_q2_abs_max | <= 0.8 |  | 0.7527 | 0.7842 | 0.7369 | 0.7663 | met on the schematic |
| q_f0_target | q.f0_miss_pct | <= 1 | % | 0.272 | 0.231 | 0.0793 | 0.206 | met on the schematic |
| hd3_at_q2 | swing.q_at_hd3 | >= 1.9 and <= 2.1 |  | 2.002 | 2.041 | 1.972 | 1.962 | met on the schematic |
| bandpass_tran_at_q2 | bandpass_tran.q_at_tran | >= 1.9 and <= 2.1 |  | 1.956 |  |  |  | met on the schematic |
| noise_at_q2 | noise.q | >= 1.9 and <= 2.1 |  | 1.967 | 1.965 | 1.972 | 1.973 | met on the schematic (stretch) |
| noise_f0_target | noise.f0_miss_pct | <= 2 | % | 0.126 | 0.0563 | 0.32 | 1.28 | met on the schematic (stretch) |
| startup_range_open | startup.settle_open_us | <= 2 | us | 9e-06 | 1.1e-05 | 1.1e-05 | 8e-06 | met on the schematic |
| startup_range_close | startup.settle_close_us | <= 2 | us | 3e-06 | 9e-06 | 7e-06 | 7e-06 | met on the schematic |
| swing_reruns | swing.reruns | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_f0 | f0.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_q | q.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_qends | qends.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_swing | swing.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_cmfb | cmfb.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_tuning | tuning.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_noise | noise.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_bandpass_tran | bandpass_tran.retries | <= 0 |  | 0 |  |  |  | met on the schematic |
| fpole_ratio | fpole.fpole_ratio | >= 3.5 |  | 7.219 | 7.51 | 7.237 | 7.032 | met on the schematic |
| offset_loop_pm | offset_loop.pm_deg | >= 55 | deg | 83.25 | 83.66 | 85.85 | 80.69 | met on the schematic |
| offset_loop_crossover | offset_loop.f0_over_ugf | >= 10 |  | 24.39 | 24.16 | 34.19 | 20.48 | met on the schematic |
| retries_offset_loop | offset_loop.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| vlv_offset_mc | offset.vlv_max_v | <= 1.32 | V | 0.9236 |  |  |  | met on the schematic |
| offset_powerup_mc | offset.powerup_settled | >= 1 |  | 0 |  |  |  | missed on the schematic |
| offset_max_abs | offset.vos_max_abs_mv | reported | mV | 16.33 |  |  |  | measured on the schematic (stretch) |
| retries_offset | offset.retries | <= 0 |  | 0 |  |  |  | met on the schematic |
| bandpass_at_q2 | bandpass.q_at_sel | >= 1.8 and <= 2.2 |  | 1.956 | 2.039 | 2.05 | 2.048 | met on the schematic |
| bandpass_at_q2_mc | bandpass.q_at_sel | >= 1.8 and <= 2.2 |  | -25.59 |  |  |  | missed on the schematic |
| q2_control_bandpass | bandpass.u_q2_abs | <= 0.8 |  | 0.7527 | 0.7842 | 0.7369 | 0.7663 | met on the schematic |
| q2_control_mc | bandpass.u_q2_abs | <= 0.8 |  | 1 |  |  |  | missed on the schematic |
| retries_bandpass | bandpass.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_bandpass_mc | bandpass.retries | <= 0 |  | 0 |  |  |  | met on the schematic |
| retries_fpole | fpole.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_model | model.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| gm_law_zero | gm_cell.x_zero | >= -0.02 and <= 0.02 |  | 2.3e-06 | -1.234e-05 | -4.464e-06 | 5.699e-06 | met on the schematic |
<!-- results end -->

### Drawn core

<!-- core results begin -->
<!-- written by doc/results.py from the run's spec/values.csv -->
Run: `signoff run signoff/gm_core.toml` on commit 4fa193b, with gm_cell and gm_cmfb from their extracted layouts, the blocks around them in the bench from their schematics.

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| core_cmfb_pm | core_cmfb.pm_deg | >= 55 | deg | 74.93 | 76.27 | 82.26 | 67.33 | met |
<!-- core results end -->

Both tables are written by `doc/results.py` from the spec/values.csv and spec/table.md of the
last whole run, and no figure in them is typed by hand. Every bench simulates gm_cell and gm_cmfb
from their extracted layouts and the other five blocks from their schematics, which is why
signoff's status column names the schematic. Each row that is not met stands in
`signoff/pending` with its reason. The datasheet carries the same run with the margin and the
source of each row, and the notes on the run (wall time, open items, changes against the previous
run) are in Last whole run.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. Its configurations
are `signoff/iguana_biquad.toml` (kind models, the whole biquad), which includes the locked limits
`signoff/iguana_biquad.limits.toml`, and `signoff/gm_core.toml` (kind analog, the drawn gm_cell and
gm_cmfb: DRC, LVS, extraction and the core_cmfb_pm row), which includes
`signoff/gm_core.limits.toml`. The last line of `signoff run` is the verdict. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

## Use

Every target needs ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `make setup` builds a
virtual environment in `build/venv` with numpy, scipy, pytest, gdstk, klayout, shapely and
psutil, and every other target runs in it, so nothing is installed into the machine's own
Python. CI uses the same environment. `make model` also needs OpenVAF.

| command | what it does |
|---|---|
| `make setup` | builds `build/venv` (once; the other targets call it) |
| `make demo` | runs the biquad at the typical corner, searches Q to 2 at mid tuning in both ranges, and prints f0, Q and gain |
| `make test` | runs the pytest tests of the measurement package (the CI test command) |
| `make layout` | draws gm_cell and gm_cmfb into `build/gds`, prints the own latch-up and wide-metal measurements, and writes the extracted netlists that both configurations read |
| `make signoff` | `make layout` and `make model`, then `signoff run signoff/iguana_biquad.toml`, every bench at every corner |
| `make model` | compiles `model/*.va` with OpenVAF into `build/model` |
| `make tables` | regenerates the gm/ID and delay tables in `sizing/tables` from ngspice sweeps |
| `make records` | model records of f0 against x, the Q map and HD3 against level, committed as small CSV and PNG files under `doc/records` |
| `make plots` | regenerates `doc/plots/response.png` and the pictures of the drawn cells (needs matplotlib) |
| `make crossings` | power-up and f0 ends at the crossing corners outside the sign-off, recorded in `doc/crossings.md` |
| `bash .ci/run` | what CI runs: tests, `make layout` and a whole `signoff run` of each configuration, with its wall time |

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: bias, gm_cell, gm_cmfb, offset_loop, predist, capbank, buffer and the top iguana_biquad |
| `layout/` | one gdstk script a drawn cell, the shared kit helpers and own rule measurements, and the own extraction step |
| `model/` | Verilog-A model of each block and the model top, wired as the transistor top |
| `benches/` | plain ngspice decks and Python command benches, one a bench name of the sign-off |
| `iguana/` | measurement package: raw-file reader, biquad fit, response reading (peak and -3 dB bandwidth where the fit misses), pole reading, tone and HD3 by DFT, worst-case pick, loop gain, device stress, bench harness |
| `sizing/` | gm/ID and delay table extraction and lookup |
| `tests/` | pytest tests, self-made inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, notes on the design failures met and on the last whole run, plots, model records, and `results.py`, which writes the results tables |

## Design notes

- The DC solver of ngspice often fails on the whole biquad from its own first guess. Every
  command bench therefore powers the biquad up in a transient first, once a range at the low-Q
  end of the Q control where it damps the most, with the Q pins moved to control 0 for the last
  0.5 us, and passes the states before and after the move as nodesets to the operating points
  of later runs. A run that falls back to a transient operating point fails, and a run tried a
  second time counts in a retries row held to 0.
  Every run also has 1 pS from each node to ground (rshunt) against a singular matrix at the
  internal nodes of the kit's resistor model.
- The CMFB sense resistors are rhigh over an n-well, because with the substrate as body the
  resistor model returns NaN at the slow corners. The well is tied to ta, the tail of the fast
  pair, so its junction stays off the sense node (note CMFB sense well junction).
- Magic's extraction leaves out the n-well junctions and writes every npn13G2 without the
  schematic's selft=0. `make layout` therefore adds the junctions of the drawn wells (the kit's
  n-well to substrate diode at each well's bias) and the schematic's selft to Magic's netlist,
  and both configurations read that netlist. The drawn cells' schematics carry no estimated
  loads, because ideal capacitors fail LVS; the other blocks keep theirs.
- The Design review keeps each finding with the bench that covers it, and `doc/failures/` holds
  one short note for each design failure met on the way.
