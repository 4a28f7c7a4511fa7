Output cascode well on F lowered the F pole
===========================================

The first attempt at a faster fold node put the wells of both hv PMOS on F at their own sources:
the fold cascode XMT on tp and the output cascode XMO on F. With the bulk on its source XMO loses
its body transconductance (0.11 of 0.47 mS at tt), and F gains the source-to-well junction. The F
pole fell from 2.80 to 2.25 GHz at tt, high range, ratio 0.9, before any well-to-substrate
capacitance was counted.

The F pole is set by gm + gmb of XMO over the capacitance on F. At a fixed 100 uA this ratio hardly
moves with the width of XMO (6, 10 and 14 um gave 3.09, 3.14 and 3.08 GHz in the biquad), so we
kept the body effect, took capacitance off F and raised the current instead.

- XMT sits in a well on its own source, so its threshold falls from 0.88 to 0.63 V and it needs
  less width (12 um, two fingers, against 16 um in four), which takes drain overlap and junction off
  F. At 8 um the X1 common-mode loop went unstable (note "Small fold cascode opened the X1
  common-mode loop").
- XMO shares that well on tp. It keeps gmb, its threshold falls from 1.14 to 1.03 V, and F sits
  on its shared middle diffusion.
- XMO carries 150 uA instead of 100 uA: a fixed 50 uA source on each fold node and 150 uA sinks.
  That costs 0.5 mA from the supply.
- The replicas follow: the vpc diode is in a well on its source at the new density, and the vcasp
  diode has its well on pd, the level of tp.

With 5 fF of wire on F and 11 fF of well junction on tp, the fpole bench gives 3.34 GHz at tt and
2.83 to 3.73 GHz over the corners, 5.1 to 6.0 times the response peak at Q = 2 (the first cut: 2.8
GHz and 3.9 at tt with the same bench).

Figures are from the schematic: the fpole bench (AC of the whole biquad at high range, ratio 0.9)
with signoff sim at the four corners, and the same bench on copies of the netlists for each variant.
