Offset loops relaxing rail to rail
==================================

The first offset loop sensed X1 alone and trimmed the fixed fold sources of the four cells on X2.
At ratio 0.1 it held X1 within a few mV in half of the samples, but X2 then carried the offset
current of X1's own node over Gm12, up to 0.5 V. A second loop was added that senses X2 and trims
the fold sources of gm12.

With both loops, mismatch sample 3 at tt and ratio 0.1 never settled. In a 12 us power-up (high
range, Q control 0) X1 swung from rail to rail with a period of about 4.5 us, and both integrator
nodes swept their whole range. At ratio 0.1 gm12 and gm21 can steer only some 15 uA, less than the
offset currents of the nodes, so each loop sees a useful error only once the other loop has
brought its node into range. While X1 sits at a rail the input devices of gm21 leave their square
law region and the railed state holds, so an integrator that winds up past full steering turns
the pair of loops into a relaxation oscillator.

Three changes stopped it:

- Each integrating capacitor is tied to the reference level rf instead of ground, so the power-up
  starts with the steering balanced rather than at one end. rf carries 10 uA, far above the sense
  tail, so the capacitor cannot pull it off while the sense pair slews.
- Two hv PMOS diodes clamp ci to about one threshold from rf, just past full steering, to avoid
  windup.
- The two loops slew at different rates (sense tails 2 uA and 1 uA, integrating capacitors about
  1.9 pF and 2.4 pF), so the X1 loop sets X2 against the rail while the X2 loop removes the offset
  of X1's node.

Sample 3 then settles within 5 us. Figures are from the schematic, power-up transients of the
whole biquad at tt with the kit's mismatch sections, seed 3.
