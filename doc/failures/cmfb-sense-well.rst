CMFB sense well junction
========================

The sense resistors of gm_cmfb lie over one n-well. In the drawn cell the twenty rhigh pieces sit
at the least poly space of the deck (0.68 um pitch), and the well covers the poly of the pieces
and their heads with no margin, because the deck sets no NWell enclosure for a resistor. With the
small bay for its tap the well is 603 um2 with 119 um of edge, against the 29 x 50 um of the first
estimate.

The well is tied to ta, the common source of the fast pair, and no longer to sense. ta follows
sense at about half its swing from the sources of the pair, so the junction loads a low-impedance
node and the pieces' own capacitance to the well (about 90 fF in the model) is half bootstrapped.
ta sits at 2.13 to 2.20 V over the four corners (startup deck, schematic of attempt 8 below), 1.2
to 1.3 V above the pieces. A DC run of one piece with its body at 0, 0.87, 2.0 and 2.5 V moved its
resistance by under 1 ppm. In the extracted netlist every piece has ta as its third terminal, and
sense carries 10.4 fF of wiring and no junction.

With the well on sense, the pieces' own capacitance had bypassed X to sense. To buy that back the
bypass capacitors grew from 3 x 3 to 3.5 x 3.5 um (18 fF a side). With the drawn cell extracted and
104 fF on ta, the startup deck settles in 0.91 to 1.02 us at the four corners and the least CMFB
margin is 70.4 deg at ff_cold (attempt 14).

Junction of the drawn wells
---------------------------

The junction is taken from the card ddnwpsub in the kit's diode library (dio_tt of
cornerDIO.lib), which has no corner parameters:

- doutcaparea_mod: cj = 70.13 aF/um2, mj = 0.3874, vj = 0.3357 V, and at xd = 0 cjsw = 471 aF/um,
  mjsw = 0.284, php = 0.637 V
- doutcapcorner_mod: a fixed 14.4 um of edge at 390 aF/um, mjsw = 0.303, php = 0.51 V

An AC run of the card with each drawn well's area and edge gave these figures (fF). 0.87 V is the
sense level at tt and 2.15 V the level of ta.

.. list-table::
   :header-rows: 1

   * - well
     - net
     - area (um2)
     - edge (um)
     - 0 V
     - 0.87 V
     - 2.15 V
   * - sense resistors
     - ta
     - 603.4
     - 118.7
     - 103.9
     - 73.8
     - 59.7
   * - PMOS row
     - vdd
     - 258.4
     - 90.5
     - 66.4
     - 48.6
     - 39.8

The layout script writes area and edge of each well to build/gds/gm_cmfb.wells.json.

Attempts 4 onward
-----------------

Each attempt put the junction into a private copy of the schematic, as a capacitor from the named
node to vss unless said otherwise, and ran the startup deck at the four corners and the cmfb bench
at tt and ss_hot with `signoff sim`. Attempts 4 to 8 started from the schematic of commit feb5121.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - settle_us tt, ss_hot, ss_cold, ff_cold
     - least cmfb_pm tt, ss_hot (deg)
   * - 4
     - one well on sense at the least pitch and enclosure, 107 fF on sense (hand figure at 0 V)
     - 1.22, 1.37, 1.73, stall at 0.540 us
     - 66.9, 61.4
   * - 5
     - as 4 at the value for 0.87 V, 76 fF
     - 1.03, 1.13, stall at 0.735 us, 0.92
     - 70.3, 65.9
   * - 6
     - a well per leg tied to its middle node (ra5, rb5), 129 fF on each (estimate, not drawn), none
       on sense
     - 1.87, stall at 0.957 us, stall at 1.047 us, stall at 0.537 us
     - 93.5, 0 as printed for the X1 loops
   * - 7
     - as 4 with both bypass capacitors 4.24 x 4.24 um (twice the area)
     - 1.13, 1.27, 1.66, stall at 0.540 us
     - 74.8, 70.8
   * - 8
     - well on ta, pieces' bodies on ta, 107 fF on ta
     - 1.01, 0.99, 0.99, 0.96
     - 69.2, 66.4

Every stall was "timestep too small" at the predistortion diode xpf.xd1, at the instant in the
ramp (vdd near 2 V) when X leaves ground. On the sense node the junction divides the bypass, and
in attempts 4 and 6 X1 and X2 rang against each other through that instant, where the unloaded
netlist rises without ringing. In attempt 6 the sense sees R/2 of each leg to an AC ground above a
few MHz, and the ramp set off a common-mode oscillation of X1 against X2 of some 0.2 us period that
lasted to 1.7 us at tt.

Attempt 8 is the arrangement that was drawn. Runs of it in the drawn form follow, each with
104 fF on ta (the drawn well at 0 V). The extracted netlists are those of `signoff extract` with
that capacitor added.

.. list-table::
   :header-rows: 1

   * - attempt
     - netlist
     - settle_us tt, ss_hot, ss_cold, ff_cold
     - least cmfb_pm tt, ss_hot, ss_cold, ff_cold (deg)
   * - 9
     - schematic of commit 01bae61
     - 1.01, 0.99, 0.99, stall at 0.577 us
     - 69.2, 66.3, 76.3, 60.8
   * - 10
     - extracted, commit 01bae61
     - 1.02, 1.02, 1.03, stall at 0.565 us
     - 63.1, 59.3, 70.2, 54.8
   * - 11
     - extracted, commit edd4746 (shorter sense track with free tracks beside it, sense wiring
       12.1 to 10.2 fF)
     - not run
     - not run, 60.7, not run, 55.9
   * - 12
     - as 11 with both bypass capacitors 3.5 x 3.5 um
     - 1.02, 1.02, 0.90, 1.01
     - 77.7, 74.1, 83.5, 70.4
   * - 13
     - schematic of commit cd1f2fe (bypass 3.5 x 3.5 um)
     - 1.02, 0.99, 0.87, stall at 0.578 us
     - 81.7, 78.5, 86.6, 74.7
   * - 14
     - extracted, commit cd1f2fe
     - 1.02, 1.02, 0.91, 1.01
     - 77.6, 74.1, 83.5, 70.4

The least margin is always the X1 loop in the low range, near 11 MHz. Two runs of the cmfb bench
show where the margin of attempts 9 and 10 went:

- with the pieces' bodies on ta and no junction at all, 67.9 deg at tt and 59.5 deg at ff_cold,
  against 74.1 and 79.2 deg with the bodies on sense (Results table of the project overview, run on commit 7c44a31). The junction on ta costs
  nothing. The loss comes from the pieces' own capacitance, which bypasses X to sense while the
  well is on sense.
- with the bodies and 104 fF back on sense (the drawn well on sense), 67.3, 61.8, 66.4 and 66.0
  deg at the four corners, and settle times of 1.20, 1.35, 1.71 and 1.09 us with a 1 ns step.

The larger bypass buys that capacitance back. It adds about 5 fF a side to X, and the f0 bench
at ss_hot gave f0_high_max 432.6 MHz against 448.8 MHz (schematic of attempt 9 and the same with
3.5 x 3.5 um), q2_control 0.775 against 0.777. With the extracted gm_cmfb of attempt 14 the same
bench gave 423.4 MHz and 0.779. No capacitor bank was changed.

The stalls at ff_cold in attempts 9 and 10 come from the deck's numerics and not from the
circuit. With the ta junction at 0, 40, 60, 80, 104, 107, 130 and 170 fF (schematic of attempt 9)
the deck stalled at 0, 60, 80 and 104 fF and settled in 0.96 to 0.97 us at the others. With its
step limit at 1 ns instead of 5 ns, attempt 9 settled in 1.01, 0.99, 0.99 and 0.97 us and attempt
10 in 1.02, 1.02, 1.03 and 1.01 us at the four corners. Attempt 13 stalls in the same way at
ff_cold and settled in 0.97 us there with the 1 ns limit (1.02 us at tt). The deck is unchanged.

Both planted CMFB faults still apply to the schematic. With the slow pair swapped (schematic of
commit cd1f2fe) the startup row fails at every corner, settle_us 4.99 us.

Earlier attempts
----------------

These attempts used the estimate of 170 fF for a 29 x 50 um well (20 pieces at 1.3 um pitch with
1.5 um enclosure), against 27 fF of bypass from X to sense.

1. With 170 fF from sense to ground, the divider of bypass and junction leaves the common-mode
   sense about 14 % of its gain above a few MHz. The X1 loop's unity-gain frequency fell from 114
   to 29 MHz at tt and its least phase margin from 77 to 60 degrees. The power-up transients of
   the cmfb and startup benches stalled at ss_hot, ss_cold and ff_cold, at the predistortion
   diode and at the CMFB slow-path tail.
2. With the well tied to vref instead (the same DC level) and the junction on vref, the least
   margin was 60.9 degrees at tt, 59.7 at ss_hot and 51.1 at ff_cold, and the power-ups still
   stalled at ss_cold (cmfb, startup) and ff_cold (startup). The resistors' own capacitance to
   the well then goes to an AC ground, which costs the margin. Tying the well to vref also
   changes the context lines of the planted CMFB fault.
3. With 170 fF back on sense after the command benches moved to trtol = 3, the cmfb bench ran
   without a stall (least margin 60.9 deg at tt and 57.7 deg at ff_cold). The startup deck, which
   keeps its own options, settled at tt in 1.80 us against 0.86 us without the junction, and
   stalled at ss_hot (1.21 us), ss_cold (1.06 us) and ff_cold (0.54 us).

A 120 fF estimate for the well of the offset loop's sense resistors on its tail node stalled the
power-up at ff_cold in the same way.

A larger bypass cannot simply be taken out of the capacitor banks, which would keep the X nodes'
capacitance. The fixed capacitor of the X2 bank is 5.3 x 5.3 um of cap_cmim, about 43 fF a side,
and that of X1 7 x 7 um, about 75 fF.

Figures in this note are from `signoff sim` runs of the cmfb and startup benches at the corners
named, on the schematic unless the table says extracted, with the offset loops in place.
