Open tuning pins and the offset loops
=====================================

The review of the first cut asked for an offset loop (R3.1), a higher F pole (R3.2), a re-centred
Q control (R3.3) and more estimated loads (R3.9). Each was designed on a branch of its own and
then merged with the measurement repairs (commit 2e8d558). That merged netlist missed the locked
row vlv_peak in the swing bench's late-tune power-up orders, which the first cut met, so for one
commit range the product netlist went back to the first cut. It is the product netlist again,
with the fix below.

What was seen
-------------

With the tuning pins left open while the supply and ibias come up, the largest lv terminal
voltage reached 1.345 V at tt, 1.37 V at ss_cold and 1.432 V at ff_cold against the 1.32 V limit,
each time across the cascode of an output sink of gm12, that is on X1 (swing bench, signoff sim
of commit 2e8d558 at ss_cold and ff_cold).

The cause
---------

An earlier reading blamed the common mode: with no tuning current the input devices of gm12
starve while M3 and M4 keep their current, so the CM mirror's surplus would push X1 up. The
operating point with the tuning pins open says otherwise. At ff_cold X1 stood at 0.240 V and
1.402 V, a common mode of 0.82 V, the same as with the tuning current on (0.81 V), and X2 at
0.744 V and 0.870 V. The fault is differential.

With the pins open both f0 predistortion diodes carry the same hold current, so vc1 = vc2 and the
quads of gm12 and gm21 steer nothing. Each offset loop senses one X node and trims the fold
sources of the other, and its correction reaches its own node only through gm12 or gm21. With
both at zero the two integrators form a loop of their own with no path back through the biquad,
and they drove X1 and X2 apart until the clamps of the integrators stopped them.

The fix
-------

The steering tails of each offset loop sit on a wide hv NMOS whose gate comes from a quarter of
each tuning pin current, as the predistortion's pin diodes see it (offset_loop, TAIL SWITCH).
With the pins open the tails carry nothing, the trimmed fold sources stay equal, and X1 and X2
rest balanced (0.800 V to 0.801 V at ff_cold, pins open). With the pins on the switch sits in
triode 45 mV under the tails (tt) and the tails still follow vnh as the bias comes up.

A first version took the tail current itself from the tuning pins. It let the tails run before
the bias arrived, and in the late-bias orders X1 then reached 1.397 V at tt; a second version
switched both the tail and its diode from vnh and left the diode's gate at the supply before the
bias came, and the late-bias orders stalled. Both were replaced by the switch above.

Swing bench with the fix, signoff sim at each corner on the schematic:

=======  =========================  ===================  =============
corner   lv peak, late-tune orders  lv peak, all orders  VCE peak
=======  =========================  ===================  =============
tt       1.036 V                    1.093 V              1.309 V
ss_hot   1.200 V                    1.233 V              1.362 V
ss_cold  1.062 V                    1.168 V              1.222 V
ff_cold  0.928 V                    1.093 V              1.293 V
=======  =========================  ===================  =============

Numerical stalls met on the way
-------------------------------

The circuit change moved where ngspice's step control jumps the fast edges of the power-up. With
the default trtol of 7 the late-bias orders stalled at the f0 predistortion diode at tt and
ss_cold (3.03 and 3.18 us), and the mid-tuning power-up of the AC runs at ff_cold stalled at
0.55 us, where X1 rises 0.25 V in 4 ns. Every such run passed at trtol = 3 (19 s for the late-bias
order at ss_cold, 26 s for the ff_cold power-up, against 35 s for a default run that did not
stall). The power-ups of bench.settle and every swing order except the late-tune pair (trtol = 1)
now run at trtol = 3, and the swing bench ran at all four corners with no rerun.

The q bench at ss_hot also missed the operating point at the low-Q end (iqn open) from the
nodesets of mid control, and the run was tried again from its own power-up (retries = 1).
Raising ngspice's op iteration, gmin-step or source-step counts did not find it. The low-Q end now
has a power-up of its own in SettledBiquad; it is the most damped state, so that power-up cannot
latch. Later every range powered up there (note on an oscillating power-up under mismatch).

Figures are from the schematic: signoff sim runs of single benches at the corners named, and a
transient to 5 us of the whole biquad at ff_cold with the tuning pins open for the operating
points.
