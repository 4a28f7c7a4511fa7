X2 common-mode loop out of range
================================

Gm22a and Gm22b first had their controlled fold sources on the fixed vpl level, so X2's CMFB moved
only gmi and gm21. At tt and ff_cold the current into X2 that the loop could not move exceeded the
sinks. vcm2 ran to 2.7 V (3.1 V at ff_cold), the loop gain fell under 0 dB, and X2 settled 32 mV
(69 mV) above vref_x, which failed the start-up row.

X2's CMFB now drives the controlled sources of all four cells on X2. Its end error is under 5 mV at
every corner.

Figures are from the schematic: the cmfb and startup benches with signoff sim at tt and ff_cold, before and after the change.
