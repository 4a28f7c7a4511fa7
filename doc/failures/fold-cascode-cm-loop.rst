Small fold cascode opened the X1 common-mode loop
=================================================

With the fold cascode XMT in a well on its own source, its threshold falls by about 0.25 V, so we
first halved it to 8 um (two fingers) to take half its drain off F. The cmfb bench then showed the
X1 loop in the high range encircling -1 (two encirclements, crossing at 126 MHz), and X2's loop
gain fell from 48 to 39 dB at tt.

The M3/M4 mirror reaches F through the source of XMT, where it meets the output resistance of the
fold sources. A smaller XMT in its own well has no gmb and less gm, so less of the mirror current
gets through and later. The residual common-mode gain of each cell, held near zero by the 1.15
mirror ratio, moved enough to make the cross loop through gm12 and gm21 unstable.

- XMT at 16 um in its own well gave 78 degrees and 44 dB, at 12 um 73 degrees and 42 dB (tt).
- A mirror ratio of 1.22 with the 8 um cascode gave 75 degrees but only 30 dB on X2.
- XMT is 12 um. The F pole gave up about 5 % against the 8 um device.

Figures are from the schematic: the cmfb bench with signoff sim at tt on copies of the netlists.
