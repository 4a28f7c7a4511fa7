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

- XMT in a well on its own source needs less width for its current, which takes drain off F, but
  without gmb it changed the cells' residual common-mode gain and the X1 loop failed (note "Fold
  cascode in its own well opened the X1 common-mode loop"). It keeps its bulk on vdd.
- XMO has its own well on tp. It keeps gmb, its threshold falls from 1.14 to 1.03 V, and F sits
  on its shared middle diffusion.
- XMO carries 150 uA instead of 100 uA: a fixed 50 uA source on each fold node and 150 uA sinks.
  That costs 0.5 mA from the supply.
- The vcasp replica diode has its well on pd, the level of tp.

With 5 fF of wire on F, the fpole bench gives 3.23 GHz at tt and 2.54 to 3.63 GHz over the
corners, 5.0 to 5.2 times the response peak at Q = 2. The first cut gave 2.8 GHz and 3.9 at tt on
the same bench.

Figures are from the schematic: the fpole bench (AC of the whole biquad at high range, ratio 0.9)
with signoff sim at the four corners, and the same bench on copies of the netlists for each variant.

The netlist described here is the merged one of commit 2e8d558, which is the product netlist
again with the offset-loop tail switch of the note on open tuning pins and the offset loops.
