Power-up stall in the swing bench
=================================

At ff_cold the two power-up orders with the tuning pins open stopped with "timestep too small"
at 0.51 us of the supply ramp (VDD 1.85 V), and the bench ran them again at a 0.5 ns step. Each
rerun took about 60 s, and on a busy machine the bench passed its time limit.

The log names the f0 predistortion diode xpf.xd1 in every case. With the tuning pins open it
carries only its 3.3 uA hold current. At that instant both common modes leave 0.2 V and reach
their level in about 15 ns, as the CM loops come alive in the ramp. With the default trtol of 7
the 2 ns steps jump that edge, and Newton then fails at the starved diode. The same deck runs
through at a 1 ns step (32 s), with trapezoidal integration (11 s) or with trtol = 1 (13 s).

- The two late-tune orders now run with trtol = 1, so the step follows the edge. The late-bias
  orders keep trtol = 7, because with trtol = 1 they spend about 3000 steps of 0.1 ps on the bias
  edge (50 s).
- A stalled order is still run once more at 0.5 ns, and the bench prints the count as reruns,
  which a row holds to 0.

We also cut the bench's work in three places.

- One power-up a range, at mid tuning and mid Q control, steers every AC and HD3 run. It was one
  power-up a point. (That power-up later moved to the low-Q end of the Q control, with the Q
  pins moved to control 0 for its last 0.5 us; note on an oscillating power-up under
  mismatch.)
- The Q search reads one AC run over an eight-point grid of the Q control and refines with
  single runs between the grid points.
- The all-on orders stop at 3 us, since their peaks fall in the ramp.

Every corner now takes 138 to 166 s in `signoff sim` with 19 or 20 ngspice runs, no rerun and
no retry, on the shared machine at a load of about 4, and the peaks are those of the first cut.
The six orders stay, although the late-tune pair gives the same peaks twice (both fall in the
ramp, before the late edge) and the all-on orders set no peak at these corners, because the
offset loop and the F-pole work change the circuit under them.

=======  ============  =========  ===========  ============================
corner   VCE peak (V)  set by     lv peak (V)  set by
=======  ============  =========  ===========  ============================
tt       1.273         late bias  1.102        late bias
ss_hot   1.301         late tune  1.257        late bias
ss_cold  1.310         late bias  1.225        late bias and late bias slow
ff_cold  1.241         late tune  1.039        late bias and late bias slow
=======  ============  =========  ===========  ============================

Figures are from the schematic. The times and peaks are from `signoff sim` of the swing bench at
each corner. The time before the change (323 s and 26 ngspice runs at ff_cold) is from
benches/swing.py run alone outside the sign-off.
