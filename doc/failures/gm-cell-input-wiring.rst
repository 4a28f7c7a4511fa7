Input wiring of the drawn gm_cell lowered the top f0
====================================================

The first draw of gm_cell took both inputs to the left edge on Metal4, across the column of bias
trunks and 0.72 um apart for 15 um, and inn ran back along the whole input row from its far end.
The extraction put 5.4 fF on inp and 5.9 fF on inn, 1.3 fF of it between the two. The schematic
has no load on the inputs, and X2 carries the inputs of three cells. With the extracted cell in
the biquad the top of the high range at ss_hot fell to 433.7 MHz, against 448.8 MHz on the
schematic. The same run with the input capacitors taken out of the extracted netlist gave
472.0 MHz, so the input wiring was the cause.

We changed three things:

- The bias trunks moved to the right edge, which shortened both inputs by 8 um.
- inp leaves the row upward on Metal2 between two strips whose stubs run down, and inn leaves at
  the near end of its bar, so the two lines are 2.7 um apart.
- The substrate ties beside the row sit 0.54 um from the input bars instead of 0.24 um.

The inputs now carry 3.3 and 2.8 fF with 0.35 fF between them, and the top f0 at ss_hot is
446.7 MHz (570.8 MHz at tt, 576.6 MHz on the schematic).

All figures come from the f0 bench at one corner on the whole biquad, with the extracted gm_cell
(Magic, capacitance only, no n-well junctions, the npn13G2 self-heating left on as extracted) and
the schematics of every other block. The first draw is commit 90ea2a8 and the last one 1e904d4.
