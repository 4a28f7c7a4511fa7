Output cascode well on F lowered the F pole
===========================================

The first attempt at a faster fold node put the wells of both hv PMOS on F at their own sources:
the fold cascode XMT on tp and the output cascode XMO on F. With the bulk on its source XMO loses
its body transconductance (0.11 of 0.47 mS at tt), and F gains the source-to-well junction. The F
pole fell from 2.80 to 2.25 GHz at tt, high range, ratio 0.9, before any well-to-substrate
capacitance was counted.

The F pole is set by gm + gmb of XMO over the capacitance on F, and the table sweep at L = 0.45 um
shows that at a fixed 100 uA this ratio hardly moves with the width (6, 10 and 14 um gave 3.09,
3.14 and 3.08 GHz). So we kept the body effect and took the capacitance off F instead.

- XMT sits in a well on its own source, so its threshold falls from 0.88 to 0.63 V and it carries
  its 245 uA in half the width (8 um, two fingers), which halves its drain overlap and junction
  on F.
- XMO shares that well on tp. It keeps gmb, its threshold falls from 1.14 to 1.03 V, and F sits
  on its shared middle diffusion.
- The replicas follow: the vpc diode is in a well on its source at the new density, and the vcasp
  diode has its well on pd, the level of tp.

The F pole came to 3.3 GHz with the old 3 fF wire estimate, and 2.9 GHz with 5 fF of wire and
11 fF of well junction on tp. The pole over the response peak at Q = 2 went from 3.9 to 4.6 at tt.

Figures are from the schematic: the fpole bench (AC of the whole biquad at high range, ratio 0.9)
at tt, run with signoff sim and from a copy of the netlists for each variant.
