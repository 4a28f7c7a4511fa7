X1 overshoot in the power-up with every current on (open)
=========================================================

With the fold boost and the output-cascode well on tp, the swing bench's power-up orders with
every pin current rising with the supply (order_all_on, order_all_on_low) drive X1 up to about
2 V near the end of the ramp. The peaks are on gm12: VCE of its quad up to 1.79 V and drain to bulk
of its output sinks up to 2.11 V (ss_hot), against 1.5 and 1.32 V. The orders with late tuning or
late bias stay inside the limits, and so do the HD3 runs.

Both changes bring fold current onto X1 earlier in the ramp. The boost is a fixed 50 uA on vpl,
and the well on tp lowers the threshold of the output cascodes, which the vcasp line then turns on
sooner (the first cut met the same overshoot with a stronger vcasp sink). At ss_hot, one change at
a time:

============================================= ========= =========
netlist                                       VCE (V)   lv (V)
============================================= ========= =========
boost and well on tp                          1.79      2.11
no boost, well on tp                          1.50      1.84
boost, bulk on vdd                            1.47      1.83
no boost, bulk on vdd                         1.38      1.19
============================================= ========= =========

Without both the F pole falls back towards the first cut and the top of the high range needs more
of the Q control, so the fix is not settled. The next step is to hold the boost and the vcasp line
off until the sinks are up in the ramp.

Figures are from the schematic: the swing bench with signoff sim at the four corners, and at ss_hot
on copies of the netlists for the variants.
