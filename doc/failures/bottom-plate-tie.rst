Bottom-plate tie loaded X
=========================

The first capbank tied each switched bottom plate down through 14 Mohm of rhigh. The resistor's own
capacitance, about 200 fF, hung on the floating plate and so, through the switched capacitor, on X in
the high range, which lowered f0(0.9).

Each plate now has two anti-parallel diode-connected hv NMOS (0.3 um / 2 um) to ground. They are far
above 10 Mohm near 0 V and clamp at about 0.6 V, so the plate cannot be kicked to -0.7 V when the
switch opens. The startup bench toggles range after settling and shows the common mode back within
30 mV in under 0.2 us at every corner.

Figures are from the schematic: the startup bench in the whole sign-off run of the README table.
