CM mirror too slow, X latched
=============================

The first gm_cell used an hv PMOS mirror for the M3/M4 common-mode current. In the common-mode kick
transient X1 and X2 did not come back to vref_x: the slow mirror let the cells gain common mode and
the two nodes latched.

We moved the mirror to lv PMOS (12 um / 0.18 um, four fingers) with a plain diode input. The plain
diode keeps the mirror gain under one, also in overload, so every cell keeps an inverting
common-mode gain and X cannot latch high. The kick transient then settled at every corner.

The kick transient was a schematic run of the whole biquad at each corner during design.
