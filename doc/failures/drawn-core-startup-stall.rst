Start-up stall with the drawn core
==================================

With both drawn cells in the biquad (own extraction with the n-well junctions, commit 1a6e043),
the startup deck stopped with "timestep too small" at the f0 predistortion diode xpf.xd1, at
0.785 us of the supply ramp at ss_cold and 0.570 us at ff_cold. tt and ss_hot settled in 1.02 and
1.01 us. Each drawn cell alone had settled at all four corners.

A probe run of the ss_cold deck saved the nodes up to the stall. vc1 and vc2 rose smoothly and
stayed within 2 mV of their values 30 ns before. In the last 20 ns both X nodes came up fast (X2
from 0.43 to 0.89 V, X1 from 0.35 to 0.65 V), gm12's emitter node fell from 0.73 to 0.63 V and
the supply current rose by 0.7 mA. The quads of every f0 cell then drew their base current from
vc1 within a few ns, and ngspice could not follow the diode through that edge with its 5 ns step
limit. Nothing in the probe showed an oscillation or a node past its normal range.

Fix: the deck's step limit is now 1 ns. All four corners settle (1.018, 1.010, 1.012 and
1.010 us at tt, ss_hot, ss_cold and ff_cold). With the four corners run at once, a corner now
takes about 2.5 minutes. The slow-pair and fast-pair CMFB faults run through the same deck, and their patches
now change the layout script as well as the schematic, so make layout extracts the faulty cell.
With the fast pair swapped, the deck ran through at every corner and read 4.99 us.

The power-ups of the command benches stalled at the same diode and instant in the first clean-clone
run with the drawn core (f0, q, qends at ss_cold; swing, bandpass, tuning at ff_cold), at trtol = 3
and the default 10 ns step. With trtol = 1 the two settle decks tried (f0 at ss_cold, bandpass at
ff_cold) ran through in 17 s each, against 31 to 35 s with a 2 ns and 56 to 58 s with a 1 ns step
limit, so every power-up of the command benches now runs at trtol = 1.

The stall has the same source as the one in the note on the swing power-up stall, where trtol = 1
on the late-tune orders was the fix. Both show that this diode's node is where ngspice first
loses the step when many quads turn on at once.

Figures are from signoff sim of the startup bench on commit 1a6e043 with the drawn gm_cell and
gm_cmfb (own extraction) and every other block from its schematic.
