X1 offset under mismatch
========================

In the 12-sample mismatch run of the bandpass bench two samples fall under 9 dB (worst 7.09 dB at
tt). In those samples X1 settles up to 0.5 V off balance. At DC the loop holds X2 near zero, so X1
carries the offset current of the four cells on X2 divided by Gm21, plus the input offset of gm21.
Such an X1 offset drives one input device of gm21 nearly off, Gm21 compresses and Q stays near 1
whatever the Q control does.

We ran the power-up at mid tuning (tt, seeds 3 and 8) with the mismatch of one device group switched
off at a time (mm_ok = 0 on its instances). The kit then draws the other devices differently, so
the runs compare only roughly.

.. list-table::
   :header-rows: 1

   * - mismatch switched off
     - X1 offset, seed 3 (mV)
     - X1 offset, seed 8 (mV)
   * - none
     - -185
     - 530
   * - npn quads of gm_cell
     - -24
     - -33
   * - M1 and M2
     - 5
     - -61
   * - output sinks
     - -273
     - -58
   * - lv PMOS mirror and fold sources
     - 1
     - 229

Doubling the length and width of the lv PMOS mirror and fold sources, or of the output sinks,
changed the offsets by under 10 %, and so did Nx = 2 for the quads and the predistortion diodes.
The kit's npn13G2 mismatch model draws one 10 % spread of the emitter area for each instance,
whatever its Nx, which is some 2.6 mV of VBE offset per device. At x near 0 (the Gm22 cells) each
quad pair then moves several uA of M1's current from one side to the other, and four cells load
X2. The model rewards only more instances, so the fix we expect to work is a quad of parallel unit
devices in common centroid (and predistortion diodes to match). That adds collector capacitance on
F and needs the F-pole and Q-tracking balance redone, so the row stays pending for now.

Attempt 1 (not kept). Each quad transistor was doubled into two parallel unit devices. Over seeds
1 to 8 at tt the rms X1 offset fell from about 210 mV to 35 mV. The added collector capacitance on F
took the high-Q end at ratio 0.9 in the high range to Q = 690 at ff_cold with 0.25 tracking, and to
Q = 50 with 0.28 tracking, where q200_high at ss_cold drops to about 3.1. A 9 um lead resistor
instead of 7.5 um left Q = 36 at ff_cold and 2.7 at 200 MHz, ss_cold. The F pole has to come up
before the larger quad can stay.

Figures are from the schematic: the bandpass bench in the whole sign-off run of the README table, and power-up runs of the whole biquad at tt with the kit's mismatch sections for the table and the attempt.

Offset loops
------------

Each X node now has a slow loop of its own (block offset_loop). At DC the loop of the biquad holds
X2 at the offset current of X1's node over Gm12 and X1 at that of X2's node over Gm21, both
proportional to 1/x. So Xofs1 senses X1 and trims the fixed fold sources (XMF) of the four cells
on X2, and Xofs2 senses X2 across (gm12 has crossed inputs) and trims those of gm12. Each loop has
a degenerated hv PMOS pair on its node (bootstrapped, some 5 fF a side), a mirror integrator on a
MIM capacitor tied to a reference rf, and a level-shifted hv NMOS pair that steers two 30 uA tails
between two lv PMOS diodes. The diodes replace vpl on the XMF gates, with 3 uA fixed and one tail
each, so the fold sources keep their 33 uA. Full steering moves 60 uA between the sides of every
trimmed cell, which is 240 uA of differential current at X2 and 60 uA at X1.

Attempt 2 (not kept). One loop on X1 with 10 uA tails. At ratio 0.1, seeds 2, 3 and 5 ran out of
range with X1 up to 1.4 V off, and where X1 held, X2 sat up to 0.33 V off.

Attempt 3 (not kept). Both loops with their capacitors on ground. Some samples relaxed rail to rail
after power-up, see the note on the offset loops relaxing.

Attempt 4 (kept). Capacitors on rf, clamps, smaller mirror. The offset bench (signoff sim offset,
tt, 16 samples, high range, Q control 0, operating points from a power-up at mid tuning) gives:

.. list-table::
   :header-rows: 1

   * - figure, 16 samples
     - ratio 0.1
     - ratio 0.5
     - ratio 0.9
   * - X1 offset (mV)
     - -4.97 to 10.14
     - -4.80 to 10.29
     - -4.62 to 10.69
   * - X2 offset (mV)
     - -9.42 to 5.47
     - -9.32 to 4.75
     - -9.21 to 4.64
   * - largest lv terminal voltage (V)
     - 0.940
     - 0.941
     - 0.941
   * - output offset (mV)
     - -9.68 to 15.83
     - -9.34 to 15.54
     - -9.41 to 15.36

The output offset at ratio 0.5 (the locked figure) has a mean of 1.2 mV, 3 sigma of 22 mV, a
median of 1.5 mV and a largest magnitude of 15.5 mV, against -128 to 140 mV (mean minus and plus
3 sigma) before the loops. A power-up straight at ratio 0.1 ended more than 0.47 V away from the operating
point in 6 of 16 samples (3, 8, 12, 13, 14, 15), and one at ratio 0.9 within 5.2 mV in all of
them. This run had the integrating capacitors at 30 and 15 um, the final ones are 36 and 30 um.
The DC figures do not depend on them.

The loop-gain bench (offset_loop, tt) gives a phase margin of 67 degrees or more and a crossover
of 505 kHz (X1 loop) and 208 kHz (X2 loop) at ratio 0.1, where f0 at Q control 0 is 12.9 MHz in
the low range. At ratio 0.9 the crossovers are 58 and 20 kHz.

What remains
------------

The bandpass bench now runs at ratios 0.1, 0.5 and 0.9 in both ranges with Q searched to 2. At tt
without mismatch every point meets 9 dB (11.97 to 14.58 dB), but Q = 2 needs Q control -0.99 to -1
at ratio 0.1. Under mismatch (signoff sim bandpass, tt, 12 samples) 5 samples meet 9 dB at all six
points. At ratios 0.5 and 0.9, 11 of 12 meet it (worst 7.37 dB, sample 3, against 2 of 12 missing
at ratio 0.5 before, worst 7.09 dB). At ratio 0.1 samples 3 and 6 miss (-1.2 to 2.1 dB) and
samples 2, 7, 8, 11 and 12 give no value. The misses are no longer DC offsets. In sample 3 the X offsets are 10 and -7 mV, yet Q tops out at 0.87 to 0.93 at ratio 0.5
with the Q control at its end, for 7.4 to 7.8 dB. At ratio 0.1 several samples lose the bandpass
shape altogether (Q near 0.1 to 0.3, f0 from under 1 to 24 MHz in the low range), so the fit fails
and the sample gives no value. The control voltage at ratio 0.1 is about 5 mV, while the quads'
VBE spread is some 3.7 mV a pair, so each cell's effective ratio, and with it Gm21, Gm12 and the
net damping of Gm22a and Gm22b, scatters by tens of percent. That needs quads of several unit
instances (with the F pole raised first, see attempt 1) or a Q control with more range, not an
offset loop.

Attempt 5: the product netlist
------------------------------

The merged netlist with the re-centred Q control, the raised F pole and the offset-loop tail
switch (signoff sim bandpass, tt, 12 samples): all 12 samples ran through with no retry, every
value at ratio 0.5 and 0.9 in both ranges meets 9 dB, and 7 of the 24 values at ratio 0.1 miss
(samples 1, 2, 8, 11 and 12; worst 1.31 dB, sample 1, low range). The offset bench (tt, 16
samples) holds X1 within -8.0 to 8.7 mV and X2 within -6.4 to 12.1 mV at ratio 0.1, 0.5 and 0.9,
with the largest lv voltage 0.965 V. A power-up straight at ratio 0.1 still ends 0.36 to 1.48 V
off the operating point in 10 of 16 samples; at ratio 0.9, 15 of 16 end within 10 mV (sample 2,
12.4 mV).

Attempt 6: repeated predistortion devices
-----------------------------------------

The two predistortion diodes of each predist instance and the Q gain pair were each made four
repeated instances, since these devices are shared by every cell and are not on F. In 12 samples
at tt, 5 values at ratio 0.1 missed 9 dB (worst 3.52 dB) in the 11 samples that printed, and
sample 5 ended the bench at ratio 0.1 with a -3 dB band of two sweep points. That is no clear gain
over attempt 5, and the change lowers every vc by about 36 mV, so it was not taken.

Why ratio 0.1 is out of reach on this kit
-----------------------------------------

The kit gives each npn13G2 instance one area draw of 10 % (1 sigma), whatever Nx, so each VBE
moves by VT x 0.1, 2.6 mV at 27 C. A quad's gain depends on vc1 - vc2 plus half the difference of
its two pairs' offsets, 2.6 mV (1 sigma). At ratio 0.1 the predistortion gives vc1 - vc2 =
2 VT atanh(0.1) = 5.2 mV, so Gm12, Gm21 and each damping cell scatter by about 50 % (1 sigma)
each, and the damping error alone moves Q by more than the Q control's whole range at that ratio
(Q 0.34 to 14 at tt without mismatch, qends). At ratio 0.9 the same spread is 2.6 mV against
75.7 mV, which is why every sample meets there. Averaging by N repeated instances cuts the spread
by the root of N; to bring the scatter to about 10 % takes 25 instances a device, 25 times the
2.8 fF of quad collectors on F, which would bring the F pole from about 5.4 to about 2 times the
highest f0, under the 3.5 budget (R3.2). The row therefore stays open with its best figure, 7 of
72 values under 9 dB, worst 1.31 dB (attempt 5).

Figures are from the schematic: signoff sim runs of the bench named, at tt.

