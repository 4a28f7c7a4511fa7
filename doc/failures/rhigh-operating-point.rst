Operating point lost in the rhigh sense resistors
=================================================

With the rhigh pieces of the CMFB sense on the substrate as body, ngspice stopped with "timestep too
small" in the predistortion npn during the power-up at 85 C, and the operating point of the whole
biquad often failed at every corner. The logs show the resistor model passing its vmax and NaN spreading from
its internal nodes. Plain resistors or rppd of the same value converge.

- The rhigh pieces now lie over an n-well tied to the sense node, so body and resistor stay within a
  signal swing of each other. The power-up transient then runs at every corner.
- The DC solver still fails from its own first guess on some settings. Every bench that needs an
  operating point first powers the biquad up in a transient and passes the end state as nodesets.
  A bench whose operating point falls back to a transient operating point fails.
- Even from its own power-up state the operating point failed once (q bench, ss_cold, x = 0.32 at
  the high-Q end) on a singular matrix at an internal node of an rhigh piece. Every run now has
  1 pS from each node to ground (rshunt), far below any conductance of the design.
- rppd of 1 Mohm would need five times the area, and its line capacitance lowered f0(0.9) from 760
  to 516 MHz in the high range, so we kept rhigh.

Figures are from the schematic: the f0 values come from AC runs of the whole biquad at tt, high range, x = 0.9, before and after the resistor change.
