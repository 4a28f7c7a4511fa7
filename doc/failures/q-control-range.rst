Q control ran out at both tuning ends
=====================================

In the first cut the Q pins moved the Q predistortion diodes by 100 uA either way against a 222 uA
total. At ratio 0.1, where Gm is a tenth of its top value, a small change of the Q cells' Gm moves
1/Q a lot, and Q = 2 needed u = -0.99. At ratio 0.9 the Q cells had to make up the phase lag of the
F poles, the negative input conductance of the buffer and the spread of both, all of which grow
with f0, while the damping that u sets does not grow with x.

Attempts, in order, each with the Q map of the whole biquad at tt (1/Q at u = -1, 0 and +1):

- The Q pins were shunted so that a tenth of their current reaches the diodes, with a common floor
  and 0.275 (I1 - I2) of tracking. Q = 2 moved to u = -0.67 at ratio 0.1, but the top of the high
  range needed u = +1 and more (Q = 2.2 at u = +1 at ff_cold).
- More tracking (0.32) brought the top of the high range to u = +1 at tt, and q200_max fell to
  2.78, because tracking damps every ratio alike.
- Compensating the buffer input (note "Buffer input conductance took X2's damping at high f0") and
  a larger X2 capacitor put the top of the high range at u = +0.44 at tt, but it needed u = +1.3
  at ff_cold, where the lead resistors are weakest, and the spread between corners was more than
  the control could cover at 0.1 per unit of u in 1/Q.

The fix scales the Q control with x. A cross-coupled npn pair on the Q diodes, with a tail current
of 0.48 (I1 - I2), divides the diode difference by 1 - 2 I_tail / I_sum, which is about 1.07 at
ratio 0.1 and 2.5 at 0.9. The tracking and the common floor of the Q diodes come from the tuning
pins as well, so the pair's loop gain stays under one whatever bias arrives first. The Q pins still
reach the diodes through a tenth-ratio shunt, and a 7.9 uA offset from the bias block sets where
Q = 2 falls.

The f0 bench prints the Q control used for Q = 2 (u_at_f0_*):

======== ========= ========= ========== ==========
corner   low, 0.1  low, 0.9  high, 0.1  high, 0.9
======== ========= ========= ========== ==========
tt       -0.71     -0.32     -0.69      +0.27
ss_hot   -0.74     -0.35     -0.73      +0.51
ss_cold  -0.70     -0.25     -0.70      +0.36
ff_cold  -0.71     -0.18     -0.69      +0.59
======== ========= ========= ========== ==========

The ends of the control stay stable: the least 1/Q of the qends bench is 0.084 to 0.133 over the
four corners and 0.129 at 2.97 V, 85 C with fast MOS and passives (ff_cold with --at). There the
f0 bench gives -0.74, -0.32, -0.73 and +0.70.

Figures are from the schematic: the f0 and qends benches with signoff sim at the four corners, and
the Q map (AC runs of the whole biquad at u = -1, 0 and +1) from copies of the netlists during the
attempts.

The netlist described here is the merged one of commit 2e8d558, which is the product netlist
again with the offset-loop tail switch of the note on open tuning pins and the offset loops.
