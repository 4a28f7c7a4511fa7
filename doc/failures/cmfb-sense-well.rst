CMFB sense well junction
========================

The sense resistors of gm_cmfb lie over one n-well tied to sense. Its junction to the substrate is
about 170 fF at zero bias (some 29 x 50 um of well for 20 pieces at 1.3 um pitch with 1.5 um
enclosure, 70 aF/um2 of area and 0.45 fF/um of edge from the kit's n-well junction data), against
27 fF of bypass from X to sense. The schematic does not carry it yet.

With 170 fF from sense to ground, the capacitive divider of bypass and junction leaves the
common-mode sense about 14 % of its gain above a few MHz. The X1 loop's unity-gain frequency fell
from 114 to 29 MHz at tt and its least phase margin from 77 to 60 degrees. The power-up transients
of the cmfb and startup benches stalled with 'timestep too small' at ss_hot, ss_cold and ff_cold,
at the predistortion diode and at the CMFB slow-path tail.

With the well tied to vref instead (the same DC level, so the resistor model stays within its
limits) and the junction on vref, the least margin was 60.9 degrees at tt, 59.7 at ss_hot and 51.1
at ff_cold, and the power-ups still stalled at ss_cold (cmfb, startup) and ff_cold (startup). The
resistors' own capacitance to the well then goes to an AC ground, which costs the margin.

Both variants were taken out again. What we expect to work is a fast path that does not rely on
the bypass alone, for example a larger bypass taken from a replica of the X common mode, together
with the well on vref. Tying the well to vref also changes the context lines of the planted CMFB
fault, whose patch then has to be regenerated.

A 120 fF estimate for the well of the offset loop's sense resistors on its tail node stalled the
power-up at ff_cold in the same way and was taken out as well.

A third attempt put the 170 fF back on sense after the power-ups of the command benches moved to
trtol = 3 (note on open tuning pins and the offset loops). The cmfb bench then ran without a
stall: least margin 60.9 deg at tt and 57.7 deg at ff_cold. The startup deck, which keeps its own
options, settled at tt in 1.80 us against 0.86 us without the junction, and stalled with
'timestep too small' at ss_hot (1.21 us), ss_cold (1.06 us) and ff_cold (0.54 us). The estimate
stays out of the netlist and the item stays open.

A larger bypass cannot simply be taken out of the capacitor banks, which would keep the X nodes'
capacitance: the fixed capacitor of the X2 bank is 5.3 x 5.3 um of cap_cmim, about 43 fF a side at
the kit's 1.5 fF/um2 and 40 aF/um of edge, and that of X1 7 x 7 um, about 75 fF. Even 150 fF of
bypass a side would leave the divider at about 0.64 against the 170 fF junction. The junction's
size is a figure of the drawn gm_cmfb (well enclosure and pitch of the sense pieces), so the next
attempt comes with that cell: a smaller well, a sense that does not rely on the bypass alone, or
the well driven from a replica of the X common mode.

Figures are from the schematic: the cmfb, startup and offset_loop benches with signoff sim at the
corners named, with the offset loops in place.

The netlist described here is the merged one of commit 2e8d558, which is the product netlist
again with the offset-loop tail switch of the note on open tuning pins and the offset loops.
