Design review
=============

The plan was reviewed before any design work, and a second review of the plan added two cases
later. Each finding below is kept with its severity, what we did about it, and the bench or test
that covers it. Bench names are those of the sign-off configuration; every bench runs at tt,
ss_hot, ss_cold and ff_cold on the schematic. Figures in the table are from the schematic, in the
whole sign-off run of the README table unless a row names an earlier run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - M3/M4 drains on the PMOS mirror diode see 2.0 to 2.7 V, and their DIBL differs from M1/M2,
       which breaks the common-mode cancellation.
     - serious
     - hv NMOS cascode (XMC34) holds the joined M3/M4 drain at E, with its gate from a replica on
       E_ref. All four drains join into one lv PMOS mirror input. A 1 uA bleed holds the joined
       drain down while the inputs are still off in the ramp.
     - swing (vlv_max_v over every lv device, six power-up orders); cmfb (the X1 loop, which
       depends on the residual common-mode gain of the cells)
   * - DR2
     - The F pole and the negative input conductance of the buffer leave too little damping to set
       Q = 2 at ratio 0.9 in the high range.
     - serious
     - Gm22 is two repeated cells. A series lead resistor on C_fix (rppd 1 um x 7.5 um) cancels
       part of the F-pole lag. The least damping of the Q cell follows the f0 tuning current
       (second review, case 1). We did not count the F pole item by item, so the 3.5 times rule
       is not shown, and the f0 and swing benches stand in for it.
     - f0 and swing (Q searched to 2 at ratio 0.9 in the high range at every corner); qends
   * - DR3
     - X2 carries far more parasitic capacitance than its budget, so f0(0.9) falls under 400 MHz
       at ss_hot.
     - serious
     - One CMFB per node, and C_fix sized per node (8.2 um and 7.2 um squares for X1 and X2). The
       itemized capacitance table per node is not written yet.
     - f0 (both ends of the high range, every corner)
   * - DR4
     - 750 fF per node puts the low range's f0(0.9) under 100 MHz at ss_hot.
     - serious
     - Both ranges were centred on the worst corners from f0 bench runs (C_sw 16.4 um square), with
       the worst-corner margins within about 10 % of each other at both ends of each range.
     - f0 (low range at ss_hot and ff_cold)
   * - DR5
     - Predistortion diodes referred from VDD put VCE at 1.66 to 1.9 V in the ramp.
     - serious
     - The diodes sit on E_ref and are fed from above, and vcas_p is made from E_ref through a
       fixed 20 k drop, so F - E is fixed.
     - swing (vce_max_v over every npn, six power-up orders)
   * - DR6
     - A 30 to 40 dB CMFB leaves X 30 to 90 mV off vref_x.
     - serious
     - One CMFB per node with a slow integrating path. X1's loop has 64 to 70 dB of DC gain.
       X2's has 45 to 57 dB, under the 60 dB aim, but its end error stays under 5 mV.
     - startup (settle_us and the end error), tuning, cmfb (DC gain printed)
   * - DR7
     - A full-size +-Q cell, or a missing Q current, reaches the unstable side.
     - serious
     - 100 uA from bias into the vc1 diode of the Q predistortion cancels iqn at the high-Q end,
       and 0.22 I1 and 0.22 I2 from the f0 predistortion set the least damping. A missing iqp or
       iqn lands on the damped side.
     - q (signed Q at both ends of the control at 50 and 200 MHz); qends (both ends and each open
       Q pin at ratio 0.1 and 0.9 in both ranges, own row q_control_stable)
   * - DR8
     - The noise budget omits the partition noise of the quad.
     - serious
     - Budget restated. The stretch row is expected to stay unmet.
     - noise (stretch row, printed)
   * - DR9
     - The planned swing bench costs 11 to 27 minutes of all eight cores.
     - serious
     - Coarse-step power-up runs for the stress peaks, and HD3 runs from the operating point with
       the fine step only over about 7 tau plus five periods and the level from the AC gain. The
       Q search runs its grid of Q controls in one ngspice run.
     - swing (prints its run count); the wall time that CI prints
   * - DR10
     - Opening the C_sw switch kicks the floating bottom plate to -0.7 V and X by -0.5 V.
     - serious
     - Each bottom plate has two anti-parallel diode-connected hv NMOS to ground (far above
       10 Mohm near 0 V, clamping at 0.6 V), and the second switch inverter is weak to slow the
       gate edge.
     - startup (range toggled both ways after settling, settle_us after each)
   * - DR11
     - With the CMFB dead in the ramp, X charges onto the lv gates.
     - serious
     - The CMFB controls the fold sources, so a dead loop leaves the sources off and X low.
     - swing (vlv_max_v in the power-up runs)
   * - DR12
     - An hv NMOS error pair needs more input common mode than X has at ss_cold.
     - minor
     - hv PMOS input pair.
     - cmfb at ss_cold
   * - DR13
     - The power table lacks the tuning currents and the vref_x replica.
     - minor
     - Power is taken from the supply in a transient, with every pin current drawn from it.
     - power
   * - DR14
     - The state equations used C where the differential state has C/2.
     - minor
     - One convention, Q = Gm/(Gm22 + g2/2), in the extractor and its tests.
     - tests/test_fit.py
   * - DR15
     - gm/ID at L = 0.13 um is lower than planned, so f0 falls about 20 %.
     - minor
     - Sizes come from the gm/ID tables that sizing/extract.py makes.
     - sizing tables (make tables)
   * - DR16
     - Six quad bases on the predistortion diode cost about 2 % of x at 0.9.
     - minor
     - Counted in the f0 margins, not compensated.
     - f0
   * - DR17
     - The 5 % node-conductance rule cannot hold on X2.
     - minor
     - The rule applies to X1 only. X2's loss is taken up by the Q search.
     - f0 at ratio 0.1

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R2.1
     - A fixed Q offset cannot keep the high-Q end stable at the top of the high range and still
       reach Q = 2 at ratio 0.1. It held: with a 103 uA offset and 0.15 I tracking the biquad
       reached only Q = 1.56 at ratio 0.1 in the high range, while ratio 0.9 sat at Q = 11 (tt, an
       earlier AC run of the whole biquad at u = -1).
     - serious
     - The fixed offset now cancels iqn exactly at the high-Q end, so the least damping is the
       tracking part, 0.22 (I1 - I2) from the f0 predistortion, which follows the f0 current. The
       lead resistor was set at 7.5 um, because a longer one lowered the damping at 0.9 and a
       shorter one let 0.9 go unstable at ff_cold. The range does not enter, since the low range
       stays far from the F pole.
     - qends (own row q_control_stable), q, f0 and swing (Q = 2 reached at ratio 0.1 and 0.9 in
       both ranges)
   * - R2.2
     - Late f0 tuning currents leave the quad without base drive and X1 high.
     - serious
     - The predistortion block holds both vc lines up with 5 uA each while I1 + I2 is under
       50 uA, and lets go once the tuning currents arrive, so the tuning ratio is unchanged. The
       swing bench powers up with the tuning currents late and with ibias late. The late-ibias
       runs found two further faults, now fixed: vpl collapsed while the shared vpc line lagged,
       so the vpl master has a local cascode level, and vcas_p floated high, so it has a weak
       pull-down.
     - swing (order_late_tune, order_late_tune_slow, order_late_bias, order_late_bias_slow)
