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
