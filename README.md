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
Run: `signoff run signoff/iguana_biquad.toml` on commit 4214fe1, schematic netlists. A mismatch row shows its worst sample, and the offset row its mean minus and plus 3 sigma.

| row | figure | limit | unit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| f0_low_min | f0.f0_low_r01_mhz | <= 25 | MHz | 16.31 | 12.5 | 13.97 | 19.76 | met on the schematic |
| f0_low_max | f0.f0_low_r09_mhz | >= 100 | MHz | 163.4 | 125 | 145.6 | 200.3 | met on the schematic |
| f0_high_min | f0.f0_high_r01_mhz | <= 90 | MHz | 56.57 | 43.93 | 49.79 | 66.86 | met on the schematic |
| f0_high_max | f0.f0_high_r09_mhz | >= 400 | MHz | 704.9 | 532.2 | 669.1 | 821.4 | met on the schematic |
| q50_low | q.q50_min | <= 1.5 |  | 0.1509 | 0.1922 | 0.1629 | 0.1244 | met on the schematic |
| q50_high | q.q50_max | >= 3 |  | 3.621 | 3.738 | 3.715 | 3.496 | met on the schematic |
| q200_low | q.q200_min | <= 1.5 |  | 0.194 | 0.2277 | 0.1876 | 0.1699 | met on the schematic |
| q200_high | q.q200_max | >= 3 |  | 3.382 | 3.544 | 3.172 | 3.587 | met on the schematic |
| hd3_low_r01 | swing.hd3_low_r01_dbc | <= -40 | dBc | -74.79 | -78.13 | -72.34 | -74.3 | met on the schematic |
| hd3_low_r09 | swing.hd3_low_r09_dbc | <= -40 | dBc | -75.06 | -77.54 | -73.41 | -78.32 | met on the schematic |
| hd3_high_r01 | swing.hd3_high_r01_dbc | <= -40 | dBc | -77.68 | -81.94 | -73.13 | -79.95 | met on the schematic |
| hd3_high_r09 | swing.hd3_high_r09_dbc | <= -40 | dBc | -62.04 | -68.99 | -64.14 | -59.91 | met on the schematic |
| vce_peak | swing.vce_max_v | <= 1.5 | V | 1.273 | 1.301 | 1.31 | 1.241 | met on the schematic |
| vlv_peak | swing.vlv_max_v | <= 1.32 | V | 1.102 | 1.257 | 1.225 | 1.039 | met on the schematic |
| cmfb_pm | cmfb.pm_deg | >= 55 | deg | 77.57 | 72.57 | 78.23 | 81.51 | met on the schematic |
| power | power.p_mw | <= 22 | mW | 18.03 |  |  |  | met on the schematic |
| bandpass_tt | bandpass_tran.sel_db | >= 9 | dB | 13.91 |  |  |  | met on the schematic |
| bandpass | bandpass.sel_db | >= 9 | dB | 12.65 | 12.94 | 12.34 | 12.45 | met on the schematic |
| bandpass_mc | bandpass.sel_db | >= 9 | dB |  |  |  |  | not measured |
| startup | startup.settle_us | <= 2 | us | 0.8564 | 0.8798 | 0.8592 | 0.8462 | met on the schematic |
| model_f0 | model.f0_err_pct | <= 5 | % |  |  |  |  | not measured |
| cm_shift | tuning.vocm_shift_mv | <= 25 | mV | 0.007054 | 0.00792 | 0.004256 | 0.00652 | met on the schematic (stretch) |
| noise_in | noise.vn_in_nv | <= 15 | nV/rtHz | 180.3 | 164.4 | 168.6 | 190.7 | missed on the schematic (stretch) |
| offset | offset.vos_mv | reported | mV | -128.1 to 140.3 |  |  |  | measured on the schematic (stretch) |
| q_control_stable | qends.inv_q_min | >= 0.02 |  | 0.146 | 0.1147 | 0.1459 | 0.07519 | met on the schematic |
| f0_at_q2 | f0.q_at_f0 | >= 1.9 and <= 2.1 |  | 2.008 | 1.955 | 1.957 | 1.995 | met on the schematic |
| q2_control | f0.u_q2_abs_max | <= 0.8 |  | 0.991 | 0.9938 | 0.992 | 0.9905 | missed on the schematic |
| q_f0_target | q.f0_miss_pct | <= 1 | % | 0.469 | 0.223 | 0.126 | 0.274 | met on the schematic |
| hd3_at_q2 | swing.q_at_hd3 | >= 1.9 and <= 2.1 |  | 1.995 | 1.996 | 1.996 | 1.966 | met on the schematic |
| bandpass_tran_at_q2 | bandpass_tran.q_at_tran | >= 1.9 and <= 2.1 |  | 1.984 |  |  |  | met on the schematic |
| noise_at_q2 | noise.q | >= 1.9 and <= 2.1 |  | 1.994 | 1.973 | 1.97 | 1.995 | met on the schematic (stretch) |
| noise_f0_target | noise.f0_miss_pct | <= 2 | % | 0.27 | 0.15 | 0.574 | 0.288 | met on the schematic (stretch) |
| startup_range_open | startup.settle_open_us | <= 2 | us | 5e-05 | 5e-05 | 5e-05 | 5e-05 | met on the schematic |
| startup_range_close | startup.settle_close_us | <= 2 | us | 1.4e-05 | 5e-05 | 4.5e-05 | 4.2e-05 | met on the schematic |
| swing_reruns | swing.reruns | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_f0 | f0.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_q | q.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_qends | qends.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_swing | swing.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_cmfb | cmfb.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_tuning | tuning.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_noise | noise.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_bandpass_tran | bandpass_tran.retries | <= 0 |  | 0 |  |  |  | met on the schematic |
| fpole_ratio | fpole.fpole_ratio | >= 3.5 |  | 3.98 | 3.903 | 3.646 | 3.842 | met on the schematic |
| vlv_offset_mc | offset.vlv_max_v | <= 1.32 | V | 1.727 |  |  |  | missed on the schematic |
| offset_powerup_mc | offset.powerup_settled | >= 1 |  | 1 |  |  |  | met on the schematic |
| offset_max_abs | offset.vos_max_abs_mv | reported | mV | 158.2 |  |  |  | measured on the schematic (stretch) |
| retries_offset | offset.retries | <= 0 |  | 1 |  |  |  | missed on the schematic |
| bandpass_at_q2 | bandpass.q_at_sel | >= 1.8 and <= 2.2 |  | 1.912 | 2.091 | 2.057 | 1.926 | met on the schematic |
| bandpass_at_q2_mc | bandpass.q_at_sel | >= 1.8 and <= 2.2 |  |  |  |  |  | not measured |
| q2_control_bandpass | bandpass.u_q2_abs | <= 0.8 |  | 0.9884 | 0.9938 | 0.992 | 0.9905 | missed on the schematic |
| q2_control_mc | bandpass.u_q2_abs | <= 0.8 |  |  |  |  |  | not measured |
| retries_bandpass | bandpass.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
| retries_bandpass_mc | bandpass.retries | <= 0 |  |  |  |  |  | not measured |
| retries_fpole | fpole.retries | <= 0 |  | 0 | 0 | 0 | 0 | met on the schematic |
<!-- results end -->

Every figure above comes from the schematic (transistors of the kit, estimated wire loads), in the
run named above the table. No block is drawn yet, so nothing here is from an extracted layout.
Rows that are not met, and the parts that are not built, are listed in `signoff/pending` with
their reasons. The run was `bash .ci/run` on a clean clone with an empty HOME, which ended
SIGNOFF OPEN in 760 s of wall time on 8 cores. The bandpass_mc, bandpass_at_q2_mc, q2_control_mc
and retries_bandpass_mc cells are empty because 8 of the 12 mismatch samples ended the bandpass
bench before it printed, which those rows count as failed. The product netlist is still the first
cut. The circuit fixes of the first-cut review were merged and measured, but not taken into the
product (doc/failures/merged-circuit-late-tune.rst).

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
