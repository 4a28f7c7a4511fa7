Model f0 off by the sense loads
===============================

The first model bench run (commit e670119 less its sense-load fit, ``signoff sim`` at tt) read the
model 5.44 % under the transistors at x = 0.9 in the high range, 3.8 % under at x = 0.5, and 3.2 to
4.2 % over at x = 0.1 in both ranges. The model's Q control for Q = 2 also sat 0.27 away from the
transistors' at the top of the high range. Every block bench then took its capacitance at 100 MHz
and modelled it as a fixed capacitor.

Two X loads are not capacitors. The CMFB sense resistors carry capacitance to their well along
1.45 Mohm, and the offset loop senses X through a degenerated hv PMOS pair whose source network is
rhigh. Read from the block benches' own sweeps at tt, per side:

.. list-table::
   :header-rows: 1

   * - load
     - C at 10 MHz
     - C at 100 MHz
     - C at 500 MHz
     - G at 500 MHz
   * - gm_cmfb sense
     - 36.7 fF
     - 27.5 fF
     - 25.0 fF
     - 5.7 uS
   * - offset loop sense
     - 22.6 fF
     - 13.1 fF
     - 7.5 fF
     - 11.1 uS

So the constant capacitors put some 8 fF too much on each X node at 500 MHz and some 18 fF too
little at 15 MHz, which is the sign and size of the f0 errors above.

Fix: both loads are modelled as a shunt conductance and capacitance with two series R-C branches
per side, fitted from 5 to 1000 MHz (``fit_sense_load`` in the block benches, within 0.5 % for
gm_cmfb and 3.8 % for the offset loop at tt). The offset loop's load became its own Verilog-A
block. With the same transistor figures the model then read within 1.53 % at every point of both
sweeps, and its Q control for Q = 2 within 0.06 of the transistors'.
