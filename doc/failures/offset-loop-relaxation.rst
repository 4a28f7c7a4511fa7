Offset loops relaxing rail to rail
==================================

The first offset loop sensed X1 alone and trimmed the fixed fold sources of the four cells on X2.
At ratio 0.1 it held X1 within a few mV in half of the samples, but X2 then carried the offset
current of X1's own node over Gm12, up to 0.5 V. A second loop was added that senses X2 and trims
the fold sources of gm12.

With both loops and their integrating capacitors on ground, mismatch sample 3 at tt and ratio 0.1
never settled. In a 12 us power-up (high range, Q control 0) X1 swung from rail to rail with a
period of about 4.5 us, and both integrator nodes swept their whole range. At ratio 0.1 gm12 and
gm21 steer only some 15 uA, less than the offset currents of the nodes, so each loop sees a useful
error only once the other loop has brought its node into range. While a node sits at a rail the
input devices of the cell it drives leave their square-law region and deliver several times that
current, so the railed state holds, and an integrator that winds up past full steering turns the
pair of loops into a relaxation oscillator.

These changes stopped it in most samples:

- Each integrating capacitor is tied to the reference level rf instead of ground, so the power-up
  starts with the steering balanced rather than at one end. rf carries 10 uA, far above the sense
  tail, so the capacitor cannot pull it off while the sense pair slews.
- Two hv PMOS diodes clamp ci to about one threshold from rf, just past full steering, to limit
  windup.
- The mirror under the sense pair was cut from 4 x 40 um to 2 x 20 um, and a small capacitor on ci
  balances the charge of its gates. The large mirror charged so slowly in the supply ramp that ci
  took a 0.25 V kick, and X1 was still 20 mV off 5 us into the power-up at mid tuning.

In the offset bench run listed in the mismatch note, a power-up straight at ratio 0.1 still ends
away from the operating point in some samples. The operating point itself exists in every sample
and is found from the power-up at mid tuning, so the benches power up at mid tuning. No transient
of a ratio change after power-up has been run. The offset bench prints the direct power-up at
ratios 0.1 and 0.9 as its own figure (powerup_settled), which stays a listed miss.

Figures are from the schematic: power-up transients of the whole biquad at tt with the kit's
mismatch sections (seeds 3 and 8) and at tt without mismatch.

The cmfb stall at ss_cold that followed the merge with the F-pole work came from the fold-boost
gates left floating by the merge, not from the offset loops. The note on the floating fold-boost
gates gives the cause and the fix.
The netlist described here is the merged one of commit 2e8d558, which is the product netlist
again with the offset-loop tail switch of the note on open tuning pins and the offset loops.
