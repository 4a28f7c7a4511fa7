Start-up deck with a latched CMFB
=================================

A CMFB wired with the wrong sign should fail the startup row on its figures. With the gates of
the fast-path pair of gm_cmfb swapped, the deck instead stopped with "timestep too small" at
ss_hot, ss_cold and ff_cold, and only tt gave figures (settle 4.99 us, X1 2.1 V off vcm).

The swapped fast path works against the slow integrator, and the X1 loop relaxes between the
rails with a period of about 120 ns. On each falling edge the fold nodes of gm12 drop at about
1 V/ns to 0.6 V under the bases of their quads, which saturate and draw their base current from
vcf1. Newton fails there, at the diode xpf.xd1 that holds vcf1. The stall comes back at the same
instant with a 0.5 ns step, so the deck meets a fold of the device equations rather than a step
that is too long.

Attempts on the deck numerics at ss_hot with the fast pair swapped:

- step limit 5, 2, 1 and 0.5 ns: stall between 0.85 and 3.0 us
- gmin 1e-10, 1e-9 and 1e-8 S, abstol 1e-10 A, reltol 1e-3, itl4 = 100, KLU or Sparse: stall
- cshunt of 10 aF, 100 aF and 1 fF on every node, trapezoidal integration: stall
- trtol = 1 (at ff_cold): no stall within 5 minutes of run time, and no end either, far too slow
  for a fault that runs at every corner

None of these is a fix, so the deck keeps its 5 ns step limit. The planted fault is instead a
swapped gate pair on the slow path. That loop latches without the relaxation, runs through at
every corner and fails the startup row on settle_us (4.99 us, the whole window) and on the CM
error figures (80 to 250 mV at the end of the run). The swapped fast pair stays a listed fault
that the deck cannot judge yet.

Figures are from the schematic, startup deck runs with signoff sim on patched copies.

On the merged circuit with the offset-loop tail switch and the power-ups at trtol = 3, the
clean-clone CI run of that circuit (a whole ``signoff run``, schematic) ran the swapped fast pair
through at all four corners, and the startup row caught it on its figures: settle 4.989 to
4.99 us against at most 2 us. The fault is no longer a listed miss. The deck, its options and
the patch are those of the stalled runs; the circuit is not (offset loops, raised F pole,
re-centred Q control). Why the relaxation no longer meets the fold at xpf.xd1 was not looked into.
