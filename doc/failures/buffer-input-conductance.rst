Buffer input conductance took X2's damping at high f0
=====================================================

The hv PMOS followers drive 200 fF, so their gain lags and their input conductance goes negative:
-8.5 uS at 160 MHz, -84 uS at 640 MHz and -114 uS at 800 MHz (tt). On X2 that is about 0.12 of
1/Q at the top of the high range, which the Q control had to make up and which the low range never
sees. It was the main reason why Q = 2 at ratio 0.9 in the high range needed the far end of the Q
control, and why the X2 lead resistor had been tuned so hard.

For a follower of gate capacitance Cgs and load time constant tau = C_L / gm the input admittance
is j w Cgs (j w tau) / (1 + j w tau). A series R-C of Cgs and tau / Cgs from the gate to ground adds
j w Cgs / (1 + j w tau), and the sum is j w Cgs at every frequency. A fit of the follower's input
gave Cgs = 43 fF and tau = 0.21 ns, so each input now carries a 5.33 um cap_cmim in series with a
1 x 16 um rppd. The input conductance is under 10 uS up to 800 MHz and the input capacitance a flat
54 fF, against 12 to 28 fF before. X2's fixed capacitor gave back part of that (5.3 um against 7.2 um).

Figures are from the schematic: an AC run of the buffer alone at tt with 200 fF loads and its
inputs at 0.87 V, and the Q map of the whole biquad at tt.

The netlist described here is the merged one of commit 2e8d558, which is the product netlist
again with the offset-loop tail switch of the note on open tuning pins and the offset loops.
