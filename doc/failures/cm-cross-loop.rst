Common-mode loop through gm12 and gm21
======================================

Each cell had an inverting residual common-mode transconductance of about 15 % of gm1, because the
M3/M4 mirror ran at a ratio of one. Through gm21 (X1 to X2) and gm12 (X2 to X1) the two inverting
gains form a positive loop that couples the two CMFB loops. The first CMFB had too little
conductance on X1 and the pair settled off target, so its fast path was raised.

The cmfb bench then showed the coupling plainly. Opened at vcm1, X1's loop gain was negative at DC,
because the opened loop carried the unstable pole of the cross loop, so its phase margin could not
be read from the loop gain. Read at the crossover it was 44 to 54 degrees in the high range.

We raised the mirror outputs to 13.8 um (ratio 1.15) and cut the fixed fold sources from 4 um to
2.3 um, so the DC current into F stays the same and the residual common-mode gain of each cell
comes close to zero. X1's loop gain is now positive at DC with 64 to 70 dB, and every loop has at
least 72 degrees at every corner. The supply-ramp runs of the swing bench show no latch.

Figures are from the schematic: the cmfb bench at each corner with signoff sim before and after the change, and the whole sign-off run of the README table.
