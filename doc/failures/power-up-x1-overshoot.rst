X1 overshoot in the power-up with every current on
===================================================

With the fold boost and the output-cascode well on tp, the swing bench's power-up orders with
every pin current on from the start (order_all_on, order_all_on_low) drove X1 up to about 2 V
near the end of the ramp. The peaks were on gm12: VCE of its quad up to 1.79 V and drain to bulk
of its output sinks up to 2.11 V (ss_hot), against 1.5 and 1.32 V. On the branch that brought in
the boost, one change at a time at ss_hot:

============================================= ========= =========
netlist                                       VCE (V)   lv (V)
============================================= ========= =========
boost and well on tp                          1.79      2.11
no boost, well on tp                          1.50      1.84
boost, bulk on vdd                            1.47      1.83
no boost, bulk on vdd                         1.38      1.19
============================================= ========= =========

Cause
-----

The boost and the well only made the overshoot larger. We traced it in the order_all_on run at
ss_hot with the currents of gm12, gm21 and both CMFBs saved.

- Up to 0.74 us of the ramp (VDD 2.2 V) both X nodes sit between 0.1 and 0.45 V. The input
  devices of the cells are then below threshold, so the CM mirror adds nothing to the fold node,
  and the fixed fold sources cannot beat the 150 uA sinks. Both CMFBs see X far under vref, and
  the slow path integrates ci up. XNS of the X1 CMFB reached 180 uA against 23 uA settled.
- Once X crosses vref, the wound slow path keeps the controlled sources at up to 145 uA (59 uA
  settled). X1 overshoots, and gm21's input devices, driven from X1, take 650 to 720 uA each.
  The CM mirror cannot follow at that supply (M3/M4 and the mirror outputs drop into triode), so
  gm21's fold node collapses to 0.45 V, its output cascode turns off, and X2 falls to 0.78 V.
- With X2 low, gm12's input devices carry under 60 uA, and its fold sources with the wound
  CMFB give about 14 uA more than the sink. X1 holds near 2 V for about 100 ns, until ci has run
  down. The state flipped twice more before 1 us.

So the cross loop of X1 and X2 latches for a while in large signal, and the windup of the slow
CMFB path holds it. The offset loops were alive through the ramp (their outputs track VDD minus
0.68 V) and play no part. The sinks are up by 0.2 us in these orders, so the boost could not
reach X before them.

Attempts
--------

All at ss_hot, order_all_on, on the schematic of this branch (offset loops merged), runs of the
power-up deck of the swing bench at a 2 ns step with trtol = 1, because with trtol = 7 the two
first netlists stalled at xpf.xd1 near 0.99 us.

============================================================ ========= =========
netlist                                                      VCE (V)   lv (V)
============================================================ ========= =========
as merged (boost gate on a floating node, boost off)         1.66      2.01
boost gate from a copy of the sink master                    1.66      1.99
and M3/M4 cascode and its vcasn replica four times wider     1.55      1.98
boost copy, slow CMFB path capped                            1.24      1.22
============================================================ ========= =========

The merge had left the boost gate on the old port name vpl, which is no longer a port of
gm_cell, so each boost hung on a floating node at about VDD minus 0.23 V and carried nearly no
current. The wider cascode let M3/M4 follow the input devices (633 against 710 uA), but the
mirror outputs still ran out of headroom, so it was dropped.

Fix
---

- The fold boost takes its gate from a diode fed by a copy of the sink master (vnb, vnc), with
  an hv device on vcasn above the lv pair for its drain limit. The boost is 42 uA at tt and
  41 uA at ss_hot.
- The slow path of the CMFB is capped by a long hv NMOS in the source of XNS, biased at 2 uA
  from the ibias gate and 32 times wider than its diode. In the ramp XNS now stops at 54 to
  57 uA (ss_hot), and X1 peaks at 1.05 V.
- With the boost off vpl, the vpl line has no load left in the cells. With a late ibias it
  floated down to about 0.6 V and put 1.69 V across the gate of XPL (order_late_bias, ss_hot,
  also on the merged netlist before these changes). A weak pull-up of about 1 uA now holds it
  at VDD until ibias arrives, and the order peaks at 1.27 V.

Results
-------

The swing bench at ss_hot with signoff sim after the cap (before the vpl pull-up) gave VCE
1.24 V and lv 1.22 V in both all-on orders, with no rerun and no retry. The remaining lv miss
of that run (1.69 V) was XPL in the late-bias orders, fixed by the pull-up. The fpole bench at
ss_hot gave a ratio of 5.48 (F pole 2.47 GHz, peak 450 MHz) with the boost copy and the cap.

With every change, the swing bench at the four corners with signoff sim gave these peaks:

========= ================= ================= ============================
corner    all-on VCE, lv    worst VCE         worst lv
========= ================= ================= ============================
tt        1.18, 1.08        1.43 (late tune)  1.345 (late tune)
ss_hot    1.24, 1.22        1.44 (late tune)  1.27 (late bias)
ss_cold   1.15, 1.08        1.37 (late tune)  1.37 (late tune, slow)
ff_cold   1.17, 0.94        1.45 (late tune)  1.43 (late tune, slow)
========= ================= ================= ============================

The vce_peak row is met at every corner. The vlv_peak row still fails at tt, ss_cold and
ff_cold, now in the late-tune orders only, and at ss_cold order_late_bias_slow stalled once and
was run again (swing_reruns 1).

With the boost live, the f0 bench at ss_hot found Q = 2 at u = -0.80 (high range, ratio 0.1),
just past the q2_control limit of 0.8. The Q offset source was trimmed from 2.53 to 2.45 um,
which gave these results with signoff sim:

========= ============ ============== ==============
corner    q2_control   f0_high_max    fpole_ratio
========= ============ ============== ==============
tt        0.747        579 MHz        5.43
ss_hot    0.777        450 MHz        5.48
ss_cold   0.731        561 MHz        not run
ff_cold   0.759        664 MHz        not run
========= ============ ============== ==============

The fpole figures come from the fpole bench run outside signoff sim, because its sign-off entry
does not list the offset loop cell. After the trim the swing bench at ss_hot stopped with
"timestep too small" at the bias edge of order_late_bias (3.03 us, xpf.xd1) at both its steps.
The same deck runs through with trtol = 1 and peaks at 1.24 V (VCE) and 1.27 V (lv). The swing
figures in the table above are from before the trim.

With the cap and the trim the cmfb bench gave at least 73.3 degrees at tt and 67.5 degrees at
ss_hot (limit 55), the startup bench settled in 0.86 us at tt and 0.88 us at ss_hot, and the
power bench gave 20.2 mW at tt. The cmfb figure at ss_hot and the startup figures are from
before the trim.

Open: late tuning
-----------------

On the merged netlist before these changes the late-tune orders already missed (1.35 V at tt,
1.58 V at ff_cold, both in the ramp). They now peak when the tuning currents arrive, but the
state that sets them comes earlier. At ff_cold with the tuning pins open X1 stands at 1.33 V
from about 2.9 us on, with X2 at 0.91 V. The predistortion diodes then hold vcf1 and vcf2 at
1.24 V, so E of gm12 sits low and its input devices carry 62 to 76 uA, while M3/M4 behind their
cascode keep about 145 uA and the mirror gives 164 uA to each fold node. The fixed sources and
the boost alone (38 and 43 uA) then exceed the sink with the mirror surplus, the CMFB is at the
bottom of its range (XMK 39 uA), and X1 cannot come down. The boost adds its 43 uA to that
surplus, so a boost that follows the tuning current, or a mirror that follows E rather than the
cascoded M3/M4 drain, is the next step.

Figures are from the schematic.

The netlist described here is the merged one of commit 2e8d558, which is the product netlist
again with the offset-loop tail switch of the note on open tuning pins and the offset loops.
