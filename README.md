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
Run: `signoff run signoff/iguana_biquad.toml` on commit 7c44a31, schematic netlists. A mismatch row shows its worst sample, and the offset row its mean minus and plus 3 sigma.

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| f0_low_min | f0.f0_low_r01_mhz | <= 25 | MHz | 14.87 | 11.49 | 13.09 | 17.74 | met on the schematic |
| f0_low_max | f0.f0_low_r09_mhz | >= 100 | MHz | 151.6 | 117.2 | 137.6 | 181.3 | met on the schematic |
| f0_high_min | f0.f0_high_r01_mhz | <= 90 | MHz | 48.05 | 37.84 | 43.78 | 55.46 | met on the schematic |
| f0_high_max | f0.f0_high_r09_mhz | >= 400 | MHz | 576.6 | 448.8 | 558.3 | 659.5 | met on the schematic |
| q50_low | q.q50_min | <= 1.5 |  | 0.8304 | 0.9418 | 0.8996 | 0.7465 | met on the schematic |
| q50_high | q.q50_max | >= 3 |  | 5.551 | 4.816 | 5.578 | 5.932 | met on the schematic |
| q200_low | q.q200_min | <= 1.5 |  | 0.9535 | 1.064 | 0.9741 | 0.9138 | met on the schematic |
| q200_high | q.q200_max | >= 3 |  | 4.216 | 4.509 | 4.073 | 4.619 | met on the schematic |
| hd3_low_r01 | swing.hd3_low_r01_dbc | <= -40 | dBc | -71.97 | -74.01 | -70.49 | -71.17 | met on the schematic |
| hd3_low_r09 | swing.hd3_low_r09_dbc | <= -40 | dBc | -77.19 | -78.14 | -74.16 | -80.74 | met on the schematic |
| hd3_high_r01 | swing.hd3_high_r01_dbc | <= -40 | dBc | -69.79 | -70.65 | -67.33 | -69.88 | met on the schematic |
| hd3_high_r09 | swing.hd3_high_r09_dbc | <= -40 | dBc | -62.49 | -69.9 | -64.17 | -59.92 | met on the schematic |
| vce_peak | swing.vce_max_v | <= 1.5 | V | 1.309 | 1.362 | 1.222 | 1.293 | met on the schematic |
| vlv_peak | swing.vlv_max_v | <= 1.32 | V | 1.093 | 1.233 | 1.168 | 1.093 | met on the schematic |
| cmfb_pm | cmfb.pm_deg | >= 55 | deg | 74.05 | 68.02 | 80.5 | 79.17 | met on the schematic |
| power | power.p_mw | <= 22 | mW | 20.29 |  |  |  | met on the schematic |
| bandpass_tt | bandpass_tran.sel_db | >= 9 | dB | 13.72 |  |  |  | met on the schematic |
| bandpass | bandpass.sel_db | >= 9 | dB | 13.23 | 13.29 | 13.1 | 13.15 | met on the schematic |
| bandpass_mc | bandpass.sel_db | >= 9 | dB | 1.31 |  |  |  | missed on the schematic |
| startup | startup.settle_us | <= 2 | us | 0.8584 | 0.8893 | 1.06 | 0.8432 | met on the schematic |
| model_f0 | model.f0_err_pct | <= 5 | % |  |  |  |  | not measured |
| cm_shift | tuning.vocm_shift_mv | <= 25 | mV | 0.1298 | 0.2062 | 0.1246 | 0.1196 | met on the schematic (stretch) |
| noise_in | noise.vn_in_nv | <= 15 | nV/rtHz | 169.5 | 156.9 | 161.5 | 175.3 | missed on the schematic (stretch) |
| offset | offset.vos_mv | reported | mV | -23 to 28.12 |  |  |  | measured on the schematic (stretch) |
| q_control_stable | qends.inv_q_min | >= 0.02 |  | 0.07183 | 0.1173 | 0.06687 | 0.08678 | met on the schematic |
| f0_at_q2 | f0.q_at_f0 | >= 1.9 and <= 2.1 |  | 1.993 | 1.994 | 1.992 | 2.007 | met on the schematic |
| q2_control | f0.u_q2_abs_max | <= 0.8 |  | 0.7462 | 0.7767 | 0.7307 | 0.7591 | met on the schematic |
| q_f0_target | q.f0_miss_pct | <= 1 | % | 0.338 | 0.262 | 0.083 | 0.268 | met on the schematic |
| hd3_at_q2 | swing.q_at_hd3 | >= 1.9 and <= 2.1 |  | 1.959 | 1.976 | 2.001 | 2.044 | met on the schematic |
| bandpass_tran_at_q2 | bandpass_tran.q_at_tran | >= 1.9 and <= 2.1 |  | 1.958 |  |  |  | met on the schematic |
| noise_at_q2 | noise.q | >= 1.9 and <= 2.1 |  | 1.969 | 1.97 | 1.974 | 1.973 | met on the schematic (stretch) |
| noise_f0_target | noise.f0_miss_pct | <= 2 | % | 0.137 | 0.137 | 0.361 | 0.12 | met on the schematic (stretch) |
| startup_range_open | startup.settle_open_us | <= 2 | us | 4.4e-05 | 5e-05 | 5e-05 | 5e-05 | met on the schematic |
| startup_range_close | startup.settle_close_us | <= 2 | us | 2.4e-05 | 5e-05 | 5e-05 | 1.2e-05 | met on the schematic |
| swing_reruns | swing.reruns | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_f0 | f0.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_q | q.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_qends | qends.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_swing | swing.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_cmfb | cmfb.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_tuning | tuning.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_noise | noise.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_bandpass_tran | bandpass_tran.retries | <= 0 |  | 0 |  |  |  | met on the schematic |
| fpole_ratio | fpole.fpole_ratio | >= 3.5 |  | 5.466 | 5.504 | 5.331 | 5.313 | met on the schematic |
| offset_loop_pm | offset_loop.pm_deg | >= 55 | deg | 83.36 | 83.81 | 85.97 | 80.74 | met on the schematic |
| offset_loop_crossover | offset_loop.f0_over_ugf | >= 10 |  | 24.94 | 24.65 | 34.63 | 20.94 | met on the schematic |
| retries_offset_loop | offset_loop.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| vlv_offset_mc | offset.vlv_max_v | <= 1.32 | V | 0.9646 |  |  |  | met on the schematic |
| offset_powerup_mc | offset.powerup_settled | >= 1 |  | 0 |  |  |  | missed on the schematic |
| offset_max_abs | offset.vos_max_abs_mv | reported | mV | 17.22 |  |  |  | measured on the schematic (stretch) |
| retries_offset | offset.retries | <= 0 |  | 0 |  |  |  | met on the schematic |
| bandpass_at_q2 | bandpass.q_at_sel | >= 1.8 and <= 2.2 |  | 2.052 | 2.052 | 2.063 | 2.064 | met on the schematic |
| bandpass_at_q2_mc | bandpass.q_at_sel | >= 1.8 and <= 2.2 |  | -8.674 |  |  |  | missed on the schematic |
| q2_control_bandpass | bandpass.u_q2_abs | <= 0.8 |  | 0.7462 | 0.7767 | 0.7307 | 0.7591 | met on the schematic |
| q2_control_mc | bandpass.u_q2_abs | <= 0.8 |  | 1 |  |  |  | missed on the schematic |
| retries_bandpass | bandpass.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_bandpass_mc | bandpass.retries | <= 0 |  | 0 |  |  |  | met on the schematic |
| retries_fpole | fpole.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
<!-- results end -->

Every figure above comes from the schematic (transistors of the kit, estimated wire and well
loads), in the run named above the table. No block is drawn yet, so nothing here is from an
extracted layout. The run was `bash .ci/run` on a clean clone of that commit with an empty HOME
and CI=true: 274 tests passed, `signoff run` ended SIGNOFF OPEN (lock passed, 47 of 52 spec
items met, both planted CMFB faults caught), and the run printed 835 s of wall time on 8 cores.
By the times of its files, its slowest bench run took 369 s (bandpass_tran, tt) against a
30-minute limit, and the swing bench 222 to 241 s a corner against its 10 minutes. The five open spec items are model_f0 (no model yet),
bandpass_mc, bandpass_at_q2_mc and q2_control_mc (the quads' gain mismatch at ratio 0.1) and
offset_powerup_mc; they and the parts not built yet are listed in `signoff/pending` with their
reasons. The status column of this table was written by doc/results.py after a fix to it made
after the run (rows that share an 'about' text had taken the last one's status); the figures are
the run's own.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine, and its configuration
is `signoff/iguana_biquad.toml` (kind models), which includes the locked limits
`signoff/iguana_biquad.limits.toml`. The last line of `signoff run` is the verdict. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

## Use

Every target needs ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. `make setup` builds a
virtual environment in `build/venv` with numpy, scipy and pytest, and every other target runs in
it, so nothing is installed into the machine's own Python. CI uses the same environment.

| command | what it does |
|---|---|
| `make setup` | builds `build/venv` (once; the other targets call it) |
| `make demo` | runs the biquad at the typical corner, searches Q to 2 at mid tuning in both ranges, and prints f0, Q and gain |
| `make test` | runs the pytest tests of the measurement package (the CI test command) |
| `make signoff` | `signoff run signoff/iguana_biquad.toml`, every bench at every corner |
| `make tables` | regenerates the gm/ID and delay tables in `sizing/tables` from ngspice sweeps |
| `make plots` | regenerates `doc/plots/response.png` (needs matplotlib) |
| `make crossings` | power-up and f0 ends at the crossing corners outside the sign-off, recorded in `doc/crossings.md` |
| `bash .ci/run` | what CI runs: tests and a whole `signoff run`, with its wall time |

## Layout of the repository

| path | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: bias, gm_cell, gm_cmfb, offset_loop, predist, capbank, buffer and the top iguana_biquad |
| `benches/` | plain ngspice decks and Python command benches, one a bench name of the sign-off |
| `iguana/` | measurement package: raw-file reader, biquad fit, response reading (peak and -3 dB bandwidth where the fit misses), pole reading, tone and HD3 by DFT, worst-case pick, loop gain, device stress, bench harness |
| `sizing/` | gm/ID and delay table extraction and lookup |
| `tests/` | pytest tests, self-made inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet (pins, operating conditions, controls), design review table, notes on the design failures met, plots |

## Design notes

- The DC solver of ngspice often fails on the whole biquad from its own first guess. Every
  command bench therefore powers the biquad up in a transient first, once a range at the low-Q
  end of the Q control where it damps the most, with the Q pins moved to control 0 for the last
  0.5 us, and passes the states before and after the move as nodesets to the operating points
  of later runs. A run that falls back to a transient operating point fails, and a run tried a
  second time counts in a retries row held to 0.
  Every run also has 1 pS from each node to ground (rshunt) against a singular matrix at the
  internal nodes of the kit's resistor model.
- The CMFB sense resistors are rhigh over an n-well tied to the sense node, because with the
  substrate as body the resistor model returns NaN at the slow corners.
- `doc/design_review.rst` keeps the findings of the design review with the bench that covers
  each, and `doc/failures/` one short note for each design failure met on the way.
