CMFB sense well junction
========================

The sense resistors of gm_cmfb lie over one n-well. Its junction to the substrate is about 170 fF at
zero bias (some 29 x 50 um of well for 20 pieces at 1.3 um pitch with 1.5 um enclosure, 70 aF/um2
of area and 0.45 fF/um of edge from the kit's n-well junction data), against 27 fF of bypass from
X to sense.

With the well on sense, as first drawn, the load sits on the sense node itself. The capacitive
divider of bypass and junction leaves the common-mode sense about 14 % of its gain above a few MHz.
The X1 loop's unity-gain frequency fell from 114 to 29 MHz at tt and its phase margin from 77 to
60 degrees, and the power-up transients of the cmfb bench stalled with 'timestep too small' at
ss_hot, ss_cold and ff_cold (at the predistortion diode and at the CMFB slow-path tail).

The well is now tied to vref, which sits at the same DC level as sense, so the model stays within
its limits and the junction hangs on the low-impedance reference. The resistors' own capacitance
to the well then goes to an AC ground. The cmfb bench runs again, with a least margin of 60.9
degrees at tt and 59.7 degrees at ss_hot (55 required).

Figures are from the schematic: the cmfb bench with signoff sim at the corners named, with the
offset loops in place, without the load, with it on sense and with it on vref.
