Floating fold-boost gates after the merge
=========================================

Each gm cell has a fixed 50 uA fold boost (XMB1, XMB2) whose gates should sit on the bias line
vpl, next to the fixed fold sources. The offset-loop work renamed the vpl port of gm_cell to vplp
and vpln for the fixed sources, and the F-pole work added the boost on vpl. In the merged netlist
vpl is no longer a port of gm_cell, so the boost gates of every cell form a local node with no DC
path (xdut.xgm12.vpl and the like). In the supply ramp they follow vdd through the gate
capacitance, 0.15 to 0.2 V below it, so the boost stays off, while the bias line vpl sits about
0.67 V below vdd.

We met it as two stalls of the power-up benches.

- The startup deck stopped with "timestep too small" at xpf.xd1 at ss_cold (0.713 us, vdd 2.1 V)
  and at ff_cold (0.541 us). It ran at tt (settle 0.857 us) and ss_hot (0.877 us). An earlier
  stall at tt (0.756 us) did not occur on this netlist. At ss_cold the CM loops come alive near
  2.1 V of supply, and X1 and X2 rise from 0.2 to 0.6 V at about 40 mV/ns in the last 20 ns
  before the stall. With the boost off, the gm12 fold nodes stay under the quad bases on vcf1
  (1.45 V) until that edge, so the quads are saturated and draw base current from vcf1, and they
  leave saturation on the edge. The diode carries 52 uA there, so it is not starved. Newton fails
  at the diode while the 5 ns steps try to cross the edge.
- The cmfb bench no longer stalled in its power-up at ss_cold, but the operating point of its
  loop deck did not converge from the power-up nodesets and ended in a transient op, which the
  bench rejects. The power-up left the boost gates at 2.69 V (vdd 2.97 V), and the transient op
  put them at 2.13 V with X2 at 1.20 V and its CMFB integrator railed at 0.07 V. A node held only
  by the 1 pS rshunt and gate leakage has no useful DC level. At ss_hot the same operating point
  was still in the fallback steps after about 4 minutes.

With trtol = 1 the startup deck ran through at every corner (40 s for the four corners at -j 2),
and the slow-pair fault still failed the startup rows. That only steps over the edge and leaves
the boost undefined, so the deck stays on the default trtol.

Fix
---

vpl goes back into the port list of gm_cell, after vpln, and the five gm instances in the top
cell get vpl in that position. The figures below come from a copy of the merged netlist with this
fix.

=================  ===================  =============  ====================
corner             startup settle (us)  CM error (mV)  cmfb least PM (deg)
=================  ===================  =============  ====================
tt                 0.858                2.8            73.0
ss_hot             0.875                0.99           67.6
ss_cold            0.900                0.39           79.1
ff_cold            0.840                3.5            77.4
=================  ===================  =============  ====================

The CM error is the largest of X1 and X2 against vcm in the last 0.5 us of the startup deck. On
the merged netlist it was 5.7 to 6.8 mV, because the boost current was missing from the fold
nodes. With the boost back on vpl, the startup deck needs neither a smaller step nor a smaller
trtol. It took 16 to 20 s a corner, and the slow-pair fault still ran through and failed the
startup rows at every corner (settle 4.99 us, CM error 79 to 294 mV at the end). The fast-pair
fault stalled at xpf.xd1 at every corner, tt included, so it stays a listed miss.

The cmfb bench then ran at ss_cold, but its high-range power-up at ff_cold stopped with "timestep
too small" at xpf.xd1 at 0.527 us. It is the same CM edge (X1 from 0.2 to 0.8 V at up to 60 mV/ns,
vdd 1.9 V), with the gm12 fold nodes 0.1 V under the quad bases, so the quads are saturated and
take their base current from vcf1. The edge itself stays a hazard for the step control, and the
floating gates only moved it. The power-up of the cmfb bench now runs with trtol = 1, which brings
the step down to 0.33 ns on the edge and runs through at every corner. Each corner then took
about 72 s in signoff sim at -j 2, with 8 ngspice runs and no retry. The same power-up with a
5 ns step limit and the default trtol also ran through at ff_cold, but we did not rely on a step
sequence that happens to miss the fold.

Note that the boost now comes on in the ramp again, and the X1 overshoot of the all-on power-up
orders in the swing bench was measured with it on. Any work on that overshoot done on the merged
netlist saw the boost floating.

Figures are from the schematic: startup deck and cmfb bench with signoff sim on the merged
netlist and on a copy with the vpl port restored.

The netlist described here is the merged one of commit 2e8d558, which is the product netlist
again with the offset-loop tail switch of the note on open tuning pins and the offset loops.
