iguana-biquad datasheet
=======================

iguana-biquad is a fully differential gm-C bandpass biquad on IHP SG13G2. Its centre frequency
tunes from 25 to 400 MHz in two capacitor ranges by the ratio of two tuning currents, and its Q
by the ratio of two more. The transconductors (gm_cell) and their CMFB amplifiers (gm_cmfb) are
drawn, and the corner results simulate them from their extracted layouts, with every other block
from its schematic (kit transistors and estimated wire loads). The corner results are the tables
of the README, written from the last whole sign-off run; this sheet gives the conditions and
controls behind them.

.. image:: plots/response.png

Responses at the typical corner with Q searched to 2 (``make plots`` on commit 7c44a31, schematic).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - supply
     - 3.3 V +-10 %
   * - temperature
     - -20 to 85 C
   * - signal source
     - 100 ohm differential, common mode from the vcm pin
   * - load
     - 200 fF on each output to ground
   * - corners signed off
     - tt (3.3 V, 27 C), ss_hot (2.97 V, 85 C), ss_cold (2.97 V, -20 C), ff_cold (3.63 V, -20 C),
       with the kit's worst or best resistor, capacitor and HBT sections

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - inp, inn
     - in
     - signal
   * - outp, outn
     - out
     - bandpass output from hv PMOS source followers, common mode about 2.0 to 2.3 V
   * - vcm
     - out
     - input common-mode reference (vref_x), high impedance
   * - ibias
     - in
     - 50 uA sunk from the pin
   * - itp, itn
     - in
     - f0 tuning: I1 = 50 uA (1 + x) and I2 = 50 uA (1 - x) sunk from the pins
   * - iqp, iqn
     - in
     - Q control: 50 uA (1 + u) and 50 uA (1 - u) sunk from the pins
   * - range
     - in
     - 0 V selects the high range, VDD the low range
   * - vdd, vss
     - supply
     - 3.3 V and ground

Controls
--------

- The tuning ends are x = 0.1 and x = 0.9. Gm of the f0 cells is linear in x, and f0 follows it
  up to the lift that the node conductances give at x = 0.1.
- u = -1 gives the highest Q and u = +1 the lowest. The Q pins move the Q predistortion by a tenth
  of their current, around a common part and a tracking part of 0.13 (I1 - I2) from the tuning
  pins, and a cross-coupled npn pair makes the control act about x times as hard at the top of
  the tuning. Q = 2 is reached with u between about -0.8 and +0.6 at every tuning end of both
  ranges (f0 bench, schematic, signoff sim runs at the four corners).
- A missing iqp or iqn lands on the damped side (qends bench).
- The pins may come up in any order. The supply-ramp runs of the swing bench cover every current
  present from the start, the tuning currents arriving 2 us late, and ibias arriving 2 us late.
  While the tuning currents are missing the offset loops are switched off and X1 and X2 rest
  balanced.

Capacitors
----------

.. list-table::
   :header-rows: 1

   * - node
     - C_fix (cap_cmim)
     - C_sw (cap_cmim, low range)
     - lead resistor
   * - X1
     - 7 um x 7 um
     - 16.4 um x 16.4 um
     - rppd 1 um x 10 um
   * - X2
     - 5.3 um x 5.3 um
     - 16.4 um x 16.4 um
     - rppd 1 um x 10 um

X2 carries the buffer and three more cell outputs than X1, so its fixed capacitor is smaller.

Layout
------

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - n-wells and their nets
     - matching
   * - gm_cell
     - 48.3 um x 30.9 um (1492 um2)
     - two on vdd (136 um2 each), one on tp and one on tn (24.5 um2 each)
     - M1, M2 and the M3/M4 halves in one common-centroid row with end dummies; the npn quad
       as a cross-quad with 12.56 um emitter straps on both sides
   * - gm_cmfb
     - 57.2 um x 54.6 um (3123 um2)
     - one on ta under the sense resistors (603 um2), one on vdd (258 um2)
     - sense legs interleaved ABBA; fast pair split in halves in common centroid

.. image:: plots/gm_cell.png

.. image:: plots/gm_cmfb.png

The pictures come from the GDS that ``make layout`` writes (``make plots``, commit 86de3ef). Every
device region lies within 5.9 um of its tie (LU.a and LU.b allow 20 um), as the layout scripts
measure on their own geometry. The extracted netlists carry Magic's wire capacitance and the
drawn wells' junctions.

Known limits of this cut
------------------------

- Two slow offset loops hold X1 and X2 within about 12 mV under mismatch, but at ratio 0.1 the gain
  mismatch of the quads (the kit draws a 10 % area error for each npn13G2 instance) still scatters
  Q and selectivity in some samples, so the mismatch selectivity row is not met there.
- The n-well junction under the offset loops' sense resistors (about 120 fF) is not in the
  netlist. Those blocks are not drawn.
- A power-up made straight at ratio 0.1 does not settle in some mismatch samples. Power up at mid
  tuning, then tune.
- Input noise is far above the 15 nV/rtHz stretch row, dominated by the quads and the CM-mirror
  outputs.
- Only gm_cell and gm_cmfb are drawn. No Verilog-A model exists yet.
