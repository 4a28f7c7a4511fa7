An oscillating power-up under mismatch
======================================

In the clean-clone CI run of the merged circuit on commit c18cb80 (a whole ``signoff run``,
schematic) the bandpass bench took 1692 s on mismatch sample 10 (tt) and the offset bench 1339 s on
the same sample, against 105 to 238 s on every other sample. Their limit is 30 minutes a run, and a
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
state, and 0.5 us before the end of the run the Q pins move to control 0 in 50 ns. The state
just before the move steers the runs at the low-Q end, and the end state every other control,
as the end of a power-up at control 0 did before. A sample that is unstable at control 0 now
oscillates for at most the last 0.5 us of one run a range.

Two first tries:

- Every operating point straight from the low-Q end's nodesets. The AC runs at the high-Q end
  then went through gmin and source stepping (up to 79 s for one batched run at tt, against
  8 s), the swing bench took 405 to 433 s a corner against its 300 s half-limit, and at ss_hot
  the noise bench missed two operating points altogether and was tried again from its own
  power-up.
- The operating point at control 0 found by a DC run from the low-Q end's nodesets (12 s at tt),
  with a power-up at control 0 where it failed. Every corner ran without a retry, but in the
  clean-clone CI run of that version (commit cb906a6) the DC run failed after 130 s in mismatch
  sample 6 (low range, gmin and source stepping and ngspice's transient operating point all
  failed at the predistortion diode xpf.xd1), and the retries rows of the bandpass and offset
  benches failed on it. That run ended SIGNOFF FAIL.

Run alone on the schematic of commit 7c44a31 with the models of samples 6 and 10 (tt, one ngspice
thread, seven other runs on the machine), the bandpass bench took 36 and 37 s and the offset bench
75 and 144 s, with no retry. Every figure matched the CI run on commit c18cb80, to 0.001 mV, except
vos_power_up_mv, the output offset at the end of the power-up, which is now read just before the
move at the low-Q end (20.38 and -7.67 mV); in sample 10 it was -1056 mV at a point of the limit
cycle. No row reads that figure.

Every command bench that uses these power-ups (bandpass without samples, bandpass_tran, f0, fpole,
noise, offset_loop, q, qends, swing, tuning) then ran with signoff sim on the schematic of that
commit at the four corners and printed the same figures as the CI run on commit c18cb80, with no
retry and one or two fewer ngspice runs, because the low-Q end no longer needs a power-up of its
own. The swing bench took 204 to 223 s a corner with seven other runs on the machine.

The limit cycle itself is a fault of the circuit under mismatch, not of the bench: it is the
sample whose Q control misses Q = 2 at every tuning point, which the pending rows
q2_control_mc and bandpass_at_q2_mc hold open.
