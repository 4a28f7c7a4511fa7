An oscillating power-up under mismatch
======================================

In the clean-clone CI run of the merged circuit (a whole ``signoff run``, schematic) the
bandpass bench took 1692 s on mismatch sample 10 (tt) and the offset bench 1339 s on the same
sample, against 105 to 238 s on every other sample. Their limit is 30 minutes a run, and a
bench is to stay under half of it.

Cause
-----

Each bench took its operating points from one power-up a range at mid tuning and Q control 0.
In sample 10 the quads' gain mismatch leaves the biquad without damping at Q control 0: the Q
control reaches only Q = 3.28 at its low-Q end at ratio 0.5 in the low range (the pending row
q2_control_mc). The 5 us power-up there ended in a limit cycle, X1 swinging 1.9 V peak to peak
at about 107 MHz in both ranges, and ngspice followed it with steps of 15 to 50 ps for the whole
run: 7 minutes for the high range and 18 minutes for the low range. The operating point
that the AC runs found from that end state was still the DC solution, so the figures were right
and only the time was lost.

Fix
---

Every range now powers up once at the low-Q end of the Q control (iqn open), the most damped
state; in sample 10 each of its two power-ups ran about half a minute. The state at Q control 0
is then the DC operating point found from those nodesets, which is the operating point whether
or not the sample is stable there, and every control under +1 takes its operating point from
that state. Where that operating point is not found, the range powers up at Q control 0 as
before, and the second try counts in retries, which rows hold to 0.

A first try took every operating point straight from the low-Q end's nodesets. The AC runs at
the high-Q end then went through gmin and source stepping (up to 79 s for one batched run at tt,
against 8 s), the swing bench took 405 to 433 s a corner against its 300 s half-limit, and at
ss_hot the noise bench missed two operating points altogether and was tried again from its own
power-up (502 s). The operating point at Q control 0 costs one run a range (12 s at tt) and
puts every later run back near its solution.

Run alone with the sample 10 models (tt, mismatch seed 10, one ngspice thread), the bandpass
bench took 97 s and printed the same figures as in the CI run; the offset bench took 172 s and
printed the same figures, to 0.001 mV, except vos_power_up_mv, the output offset at the end of
the power-up, which was -1056 mV at a point of the limit cycle and is now -6.14 mV at the
low-Q end. No row reads that figure.

The limit cycle itself is a fault of the circuit under mismatch, not of the bench: it is the
sample whose Q control misses Q = 2 at every tuning point, which the pending rows
q2_control_mc and bandpass_at_q2_mc hold open.
