Power-up with a late ibias
==========================

The swing bench powers the biquad up with ibias, or the tuning currents, arriving at 3 us, 2 us
after the end of the supply ramp. With ibias late three faults showed.

- vpl collapsed to ground when ibias arrived, because the master's cascode took its gate from the
  shared vpc line, which carries every top cascode gate and comes down far slower. Every fold source
  turned fully on and the lv PMOS of the master saw 2.9 V. The master cascode now has a local vpc
  copy (12.5 uA).
- vcas_p floated high without ibias, so the output cascodes were off when the fold sources came on,
  and F rose to 2.3 V (VCE 2.2 to 2.7 V). A weak hv NMOS pull-down (0.3 um / 20 um, about 1 uA)
  keeps the line low until its replica takes over. A 50 uA replica sink was tried first, but it
  turned the output cascodes on early in the normal ramp and X1 overshot to 2.2 V at ss_cold.
- The joined M3/M4 drain rose to its cascode gate less a threshold while the inputs were still off
  (1.35 V at ss_hot). A 1 uA bleed on that node, as on the emitters below, holds it down.

In the normal ramp at ss_cold the quad emitters followed the bases to 1.36 V while X and the input
devices were still off, over the lv drain limit. Each emitter node has a 1 uA lv NMOS bleed on the
sink bias, which keeps E a VBE under the bases.

Figures are from the schematic: power-up runs of the swing bench at each corner with signoff sim during design.
