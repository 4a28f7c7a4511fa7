Fold cascode in its own well opened the X1 common-mode loop
===========================================================

With the fold cascode XMT in a well on its own source, its threshold falls by about 0.25 V, so we
first halved it to 8 um (two fingers) to take half its drain off F. The cmfb bench then showed the
X1 loop in the high range encircling -1 (crossing at 126 MHz, tt), and X2's loop gain fell from 48
to 39 dB. At 12 um the loops passed at tt (73 degrees) but not at ss_hot, and at 16 um in its own
well they failed at ss_hot as well.

The M3/M4 mirror reaches F through the source of XMT, where it meets the output resistance of the
fold sources. XMT in its own well has no gmb, so less of the mirror current gets through, and the
residual common-mode gain of each cell, held near zero by the 1.15 mirror ratio, moves. With X1's
loop opened the cross loop through gm12 and gm21 then carries a right-half-plane pole (the loop
gain peaks at 1.6 MHz with a phase turn of 270 degrees), and the bench cannot read a margin.
Mirror ratios of 1.18 and 1.21 did not cure it at ss_hot.

XMT is back at 16 um with its bulk on vdd, which passed at ss_hot with 66 degrees in a copy of the
netlists with every other change of this round. Only the output cascode keeps its own well, on tp.

Figures are from the schematic: the cmfb bench with signoff sim at tt and ss_hot on copies of the
netlists, one change at a time.

The netlist described here is the merged one of commit 2e8d558, which is the product netlist
again with the offset-loop tail switch of the note on open tuning pins and the offset loops.
