Power-up stall in the swing bench
=================================

At ff_cold the two power-up orders with the tuning pins open stopped with "timestep too small"
at 0.51 us of the supply ramp (VDD 1.85 V), and the bench ran them again at a 0.5 ns step. Each
rerun took about 60 s, and with the busy machine the bench passed its time limit.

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

The other cuts in the bench's work: one power-up a range at mid tuning steers every AC and HD3
run (it was one a point), the Q search reads one AC run over an eight-point grid and refines
with single runs, and the all-on orders stop at 3 us, since their peaks fall in the ramp.

Figures are from the schematic, swing bench runs outside the sign-off at ff_cold: 323 s and 26
ngspice runs before, 149 s and 19 runs after, with the same peaks (VCE 1.241 V, lv 1.039 V).
