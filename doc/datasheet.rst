iguana-biquad datasheet
=======================

iguana-biquad is a fully differential gm-C bandpass biquad on IHP SG13G2. Its centre frequency
tunes from 25 to 400 MHz in two capacitor ranges by the ratio of two tuning currents, and its Q
by the ratio of two more. Every figure here comes from the schematic (kit transistors and
estimated wire loads). The corner results are the table of the README, written from the last whole
sign-off run; this sheet gives the conditions and controls behind them.

.. image:: plots/response.png

Responses at the typical corner with Q searched to 2 (``make plots``, schematic).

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
- u = -1 gives the highest Q and u = +1 the lowest. At u = -1 a fixed 100 uA inside the block
  cancels iqn, and the least damping is 0.22 (I1 - I2) of the f0 tuning current, so the high-Q end
  stays stable over the whole tuning range. Q = 2 is reached at every tuning end of both ranges at
  every corner, at u near -0.99 for x = 0.1 and -0.4 to -0.7 for x = 0.9.
- A missing iqp or iqn lands on the damped side (qends bench).
- The pins may come up in any order. The supply-ramp runs of the swing bench cover every current
  present from the start, the tuning currents arriving 2 us late, and ibias arriving 2 us late.

Capacitors
----------

.. list-table::
   :header-rows: 1

   * - node
     - C_fix (cap_cmim)
     - C_sw (cap_cmim, low range)
     - lead resistor
   * - X1
     - 8.2 um x 8.2 um
     - 16.4 um x 16.4 um
     - rppd 1 um x 7.5 um
   * - X2
     - 7.2 um x 7.2 um
     - 16.4 um x 16.4 um
     - rppd 1 um x 7.5 um

X2 carries the buffer and three more cell outputs than X1, so its fixed capacitor is smaller.

Known limits of this cut
------------------------

- Under fixed-seed mismatch the differential offset at X1 reaches about 0.5 V in some samples, which
  compresses gm21 and caps Q near 1 there, so the mismatch selectivity row is not met.
- Input noise is about 160 to 190 nV/rtHz at 200 MHz, dominated by the quads and the CM-mirror
  outputs, against the 15 nV/rtHz stretch row.
- No block is drawn yet, and no Verilog-A model exists yet.
