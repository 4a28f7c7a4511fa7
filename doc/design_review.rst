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
     - swing (vlv_max_v over every lv device, ten power-up orders); cmfb (the X1 loop, which
       depends on the residual common-mode gain of the cells); gm_cell, the block bench of one
       extracted cell, prints the cell's common-mode over differential transconductance at x = 0.5
       (cm_ratio_10mhz_db, cm_ratio_db at 200 MHz). In its ``signoff sim`` runs of commit a72cb94
       the cancellation held to -11 to -26 dB at 10 MHz and was gone at 200 MHz (-0.6 to +1.3 dB),
       so it is listed open as cell_cm_gain
   * - DR2
     - The F pole and the negative input conductance of the buffer leave too little damping to set
       Q = 2 at ratio 0.9 in the high range.
     - serious
     - Gm22 is two repeated cells. A series lead resistor on C_fix (rppd 1 um x 10 um in the
       netlist since the F-pole work of R3.2; 7.5 um in the second review, R2.1) cancels part of
       the F-pole lag. The least damping of the Q cell follows the f0 tuning current
       (second review, case 1). The F pole is now counted item by item and measured against the
       response peak (R3.2 below).
     - fpole (own row fpole_ratio); f0 and swing (Q searched to 2 at ratio 0.9 in the high range
       at every corner); qends
   * - DR3
     - X2 carries far more parasitic capacitance than its budget, so f0(0.9) falls under 400 MHz
       at ss_hot.
     - serious
     - One CMFB per node, and C_fix sized per node: 7 um and 5.3 um squares for X1 and X2 in the
       netlist since the smaller fixed capacitors of R3.2 (8.2 um and 7.2 um before). The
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
     - swing (vce_max_v over every npn, ten power-up orders)
   * - DR6
     - A 30 to 40 dB CMFB leaves X 30 to 90 mV off vref_x.
     - serious
     - One CMFB per node with a slow integrating path. In the run of 52547cd (extracted core,
       cmfb bench, ratio 0.1 and 0.5, high range) X1's loop has 62.7 to 64.2 dB of DC gain and
       X2's 43.6 to 50.0 dB at tt, ss_hot and ss_cold and 60.2 to 62.8 dB at ff_cold, under the
       60 dB aim at three corners (listed open as x2_cmfb_dc_gain); the startup and cm_shift rows
       hold.
     - startup (settle_us and the end error), tuning, cmfb (DC gain printed)
   * - DR7
     - A full-size +-Q cell, or a missing Q current, reaches the unstable side.
     - serious
     - In the netlist now (R3.3): the Q pins reach the Q diodes through a tenth-ratio shunt,
       the f0 predistortion feeds them a common 1.19 (I1 + I2) and 0.13 (I1 - I2) of tracking,
       and a cross-coupled pair scales the Q control with x. The second review's version (100 uA
       from bias cancelling iqn at the high-Q end, 0.22 I1 and 0.22 I2 of tracking) is R2.1. A
       missing iqp or iqn leaves the pole pair stable. A missing iqn lowers Q and a missing iqp
       raises it above its value at u = 0.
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
     - startup (range toggled both ways after settling, settle_open_us and settle_close_us from
       each edge, own rows startup_range_open and startup_range_close)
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
       stays far from the F pole. The F-pole work (R3.2) and the Q control of R3.3 later replaced
       this: 10 um lead resistors, 0.13 (I1 - I2) of tracking and the cross-coupled gain pair.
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
     - swing (order_late_tune, order_late_tune_slow, order_late_bias, order_late_bias_slow, and
       the same at x = 0.1 with the suffix _r01)

Review of the first cut
-----------------------

The first cut met every corner row on the schematic. Its review ran short single-corner
simulations of the netlists, benches and measurement code, and a whole CI run on a clean clone,
and found where it is not yet a product. The measurement repairs (R3.4 to R3.8, R3.11, R3.12) and
the circuit fixes (R3.1 to R3.3, R3.10, and R3.9 except the CMFB sense well, which came with the
drawn gm_cmfb) are in the product
netlist. The circuit fixes were designed on three branches and merged; the merged netlist first
missed vlv_peak with the tuning pins open, which the offset-loop tail switch mended (note on open
tuning pins and the offset loops). The figures in the fix column come from `signoff sim` runs of
single benches on the schematic at the corners named; the README table holds those of the last
whole run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3.1
     - Under the kit's mismatch at tt the X1 offset is 95 mV rms at ratio 0.5 and 864 mV rms at
       0.1, and at 0.1 one side of X1 reaches 1.73 V. Every offset current at X2 appears at X1
       divided by Gm21, which falls with x.
     - serious
     - Two slow offset loops: one senses X1 and trims the fixed fold sources of the four X2
       cells, the other senses X2 and trims those of gm12. Their tails are switched off while the
       tuning current is missing, since the quads then steer nothing and the loops would drive
       the nodes apart. In 16 samples at tt X1 stays within -8.0 to 8.7 mV and X2 within -6.4 to
       12.1 mV at ratio 0.1, 0.5 and 0.9, the largest lv voltage is 0.965 V, and vos_mv is -23.0 to
       28.1 mV (3 sigma). Loop phase margin 83 to 86 deg and f0 over crossover at least 24.7 at
       tt, ss_hot and ss_cold at ratio 0.1 and 0.9 in both ranges; their integrating capacitors are
       on rf, not on X2, so they add no X2 capacitance. Open: a power-up made straight at ratio
       0.1 ends off its operating point in 10 of 16 samples (offset_powerup_mc), and bandpass_mc
       misses at ratio 0.1 in 7 of 24 values (worst 1.31 dB), from the quads' gain mismatch (note
       on the X1 offset under mismatch).
     - offset (own rows vlv_offset_mc, offset_powerup_mc); offset_loop (own rows
       offset_loop_pm, offset_loop_crossover); bandpass at ratio 0.1, 0.5 and 0.9 in both ranges,
       corners and samples; signoff/pending
   * - R3.2
     - The F pole lies about 2.3 times above the highest f0, so the response at the top of the
       high range carries 46 degrees of extra lag, the fit's f0 sits 10 to 14 % under the peak and
       the high-Q end nearly oscillates at the fast-hot crossing.
     - serious
     - The output cascode has its own n-well on tp and carries 150 uA, with a fold boost, 10 um
       lead resistors and a compensated buffer input. F counts 22.7 fF at tt: quad collectors
       2.8, fold cascode drain 5.5, output cascode 9.3, wire 5.0 (AC reading 20.9 fF against
       0.6 mS). The F pole over the response peak is 5.47 at tt, 5.50 at ss_hot and 5.33 at
       ss_cold (fpole bench). The high-Q end keeps 1/Q of at least 0.067 at the four corners and
       0.152 at the fast-hot crossing (ff, 2.97 V, 85 C), where the first cut reached Q = 29
       (qends; the crossing by signoff sim at ff_cold with temp and vdd set). The crossing record
       meets its f0, Q and stress limits at all four crossing corners.
     - fpole (own row fpole_ratio, at least 3.5); f0 and q; qends; make crossings
   * - R3.3
     - Q = 2 at ratio 0.1 needs the Q control at its end (u = -0.99) at every corner.
     - serious
     - A Q predistortion with the Q pins shunted to a tenth, a common part and tracking from the
       tuning pins, and a cross-coupled gain pair. The largest |u| for Q = 2 is 0.731 to 0.777 at
       the four f0 points over the four corners (f0 bench) and at most 0.754 at tt over the six
       bandpass points. Under mismatch at ratio 0.1 the control still ends before Q = 2 in some
       samples (q2_control_mc), from the same gain mismatch as bandpass_mc.
     - f0 (own row q2_control); bandpass (own rows q2_control_bandpass and q2_control_mc);
       qends (q_control_stable)
   * - R3.4
     - The swing bench passed its 10 minutes at ff_cold on a busy machine, because two power-up
       orders stalled and were rerun at a finer step.
     - serious
     - The stall is the f0 predistortion diode, which carries only its hold current with the
       tuning pins open, at a 15 ns common-mode edge in the ramp. The late-tune orders run with
       trtol = 1 and the other orders and every mid-tuning power-up at trtol = 3, since with the
       offset loops the default also stalled in the late-bias orders and in one power-up at
       ff_cold. One power-up a range steers every AC and HD3 run, the Q search reads one batched
       AC run over a grid, and the all-on orders stop at 3 us. 216 to 221 s a corner with four
       swing runs and other benches at once on 8 cores, with no rerun.
     - swing (runs and reruns printed, own row swing_reruns); the wall time that CI prints
   * - R3.5
     - A failed AC or operating-point run was retried from another power-up without a word.
     - serious
     - Retries are counted in the bench context and every command bench prints retries. Each
       range powers up once at the low-Q end of the Q control and moves to control 0 for the
       last 0.5 us; the state before the move steers the low-Q end and the end state every other
       control. At ss_hot the low-Q end was not found from the nodesets of mid control, and
       mismatch sample 10 oscillated through a whole power-up at mid control for 18 minutes
       (tests/test_response.py; note on an oscillating power-up under mismatch).
     - own rows retries_* at 0
   * - R3.6
     - settle_us read 0.001 us at every corner, because each flag was forced high after its
       event.
     - minor
     - settle_us is the time into the 30 mV band from the start of the supply ramp, against the
       settled vcm. The largest CM error after each event and the range settle times are printed
       under their own names.
     - startup; own rows startup_range_open and startup_range_close
   * - R3.7
     - The planted CMFB fault wired a sense leg to the CMFB output, an unlikely slip, while the
       likely slips stopped ngspice.
     - serious
     - The planted faults swap the gates of the slow-path pair or of the fast-path pair. Both fail
       the startup row at every corner on its figures (settle 4.99 us against 2 us). The swapped
       fast pair makes the X1 loop relax between the rails, and on the first cut ngspice stopped
       at three corners whatever the deck options; on the merged circuit it runs through.
     - [[fault]] cmfb_slow_pair_swapped and cmfb_fast_pair_swapped
   * - R3.8
     - No bench bounded the fit error, which is 4.9 to 9.4 % at the low-Q end, and the tests
       stopped at Q = 0.7 with no extra pole.
     - serious
     - Every f0 and Q comes with its fit error printed. Past 2 % they are read from the response
       (peak, -3 dB bandwidth), with a finer sweep where the band is narrow. Known-answer tests
       hold Q down to 0.2 and a biquad with a real pole at 2.3 and 2.5 times f0. The Q and f0 at
       which each locked figure is read are held by rows.
     - tests/test_reading.py, tests/test_response.py; own rows f0_at_q2, q_f0_target,
       hd3_at_q2, bandpass_at_q2, bandpass_tran_at_q2
   * - R3.9
     - The well junctions of the CMFB sense resistors, the follower wells and the top-level
       wires carried no load.
     - serious
     - Estimated well junctions of the buffer followers' wells and a section of top-level wire
       loads are in the netlist. The drawn gm_cmfb puts its sense resistors over the least well
       the rules allow (603 um2, 119 um of edge) and ties it to ta, the fast pair's tail, so the
       sense node carries no junction. The bypass capacitors grew to 3.5 x 3.5 um to make up for
       the resistors' own capacitance, which the well on sense had bootstrapped. The drawn wells'
       junctions are in the extracted netlists (table below). Open: the well of the offset
       loop's sense resistors, which is not drawn and whose 120 fF estimate stalled the ff_cold
       power-up of the schematic (note on the CMFB sense well).
     - startup and cmfb at four corners on the extracted core; signoff/pending
   * - R3.10
     - Comments disagreed with the operating point and many sizes had no reason.
     - minor
     - The comments beside the devices were written from the operating point of each block at
       tt and ss_cold when it was designed on its branch, with the reason for each size; those of
       the offset-loop tail switch come from the tt operating point of this change (tail 45 mV,
       XTA at 0.78 V). No whole re-reading of every comment against one operating point of the
       product netlist was made after the merge.
     - the op comments in spice/
   * - R3.11
     - The input noise misses the 15 nV/rtHz stretch row by a factor of about 12.
     - minor
     - The noise at X2 is 16.9 pA/rtHz from five cells (quads 63 %, CM mirror 19 %), which
       over Gmi = 94 uS gives about 180 nV/rtHz. Ideal cells at this Gm and capacitance would
       give 23 nV/rtHz. The quads' partition noise does not fall with x, and 15 nV/rtHz needs
       about four times the cell current (about 50 mW) even near x = 0.9, beyond the 22 mW
       power row. The stretch row stays printed as missed.
     - noise (stretch row noise_in)
   * - R3.12
     - vos_mv gave mean and 3 sigma of a heavy-tailed set, the README table used an untested
       worst pick, and bandpass_tran carried a Q control and tone typed in from an earlier run.
     - minor
     - The offset bench also prints the median and largest magnitude over its three ratios.
       doc/results.py uses the tested worst pick of the iguana package. bandpass_tran searches
       Q = 2 and sets its tone grid in the run.
     - tests/test_worst.py, tests/test_results.py, tests/test_bandpass_tran.py; own row
       bandpass_tran_at_q2

Review of the drawn core
------------------------

gm_cell and gm_cmfb are drawn by the scripts in layout/ and pass DRC and LVS in the gm_core
configuration. Every bench of the biquad simulates both from their extracted layouts, with every
other block from its schematic. The figures below are from single-bench runs with `signoff sim`
on the merged layouts unless a row names the whole run of the README table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - Magic's netlist has no n-well junctions and writes every npn13G2 without the schematic's
       selft=0, so the quads simulate with self-heating and the ss_hot and ss_cold operating
       points of core_cmfb failed.
     - serious
     - make layout adds the junction of every drawn well (the kit's n-well to substrate diode at
       the well's bias, 0 V where no bias is listed) and the schematic's selft to Magic's netlist,
       and both configurations read that netlist. The drawn cells' schematics carry no estimated
       loads, because ideal capacitors fail LVS.
     - tests/test_layout.py; pex of gm_core; every row on the extracted core
   * - L2
     - F of the drawn gm_cell carries 4.9 fF of wire beside 5.7 fF of quad collectors, 3.5 fF of
       fold-cascode drains and 9.1 fF of output-cascode source, about 23 fF at tt.
     - serious
     - F is one Metal2 strap over the collectors with straight drops from XMT and XMO, mirrored
       for fn. The F pole over the response peak is 7.07 to 7.52 at the four corners with the
       drawn core (README run), against 5.3 to 5.5 on the schematic with its 5 fF wire estimate
       on F.
       The extraction gives the drawn drain and source areas, which the schematic left to the
       kit's pre-layout estimates (pre_layout=1). We have not split the rise between the two.
     - fpole (own row fpole_ratio)
   * - L3
     - The first draw of gm_cell took the inputs across the bias trunks, 5.4 and 5.9 fF with
       1.3 fF between them, and the top of the high range at ss_hot fell from 448.8 to
       433.7 MHz.
     - serious
     - Trunks at the right edge, inputs 2.7 um apart and the substrate ties 0.54 um off the input
       bars: 3.3 and 2.8 fF, 446.7 MHz (note on the drawn gm_cell's input wiring).
     - f0 (f0_high_max)
   * - L4
     - Coupling from the offset-loop gate lines onto vc1 stalled the ff_cold power-up.
     - minor
     - vc1 and vc2 run between the supply trunks (note on the tuning-line coupling).
     - startup
   * - L5
     - With both drawn cells, the power-ups stalled at the predistortion diode at the end of the
       supply ramp at ss_cold and ff_cold, in the startup deck and in six command benches, and
       the cmfb bench's operating point at ss_cold fell back to a transient op.
     - serious
     - The startup deck runs at a 1 ns step limit, the command benches' power-ups at trtol = 1,
       and every operating point may take up to 500 Newton steps (note on the start-up stall with
       the drawn core).
     - startup, and every command bench's retries row
   * - L6
     - A slip in the drawn cell that the schematic does not share must not pass.
     - serious
     - The layout fault straps the gate of the fast-path mirror diode XNA to the db track. The
       CMFB pair faults now patch the layout script together with the schematic and rebuild the
       layout, so the benches read the faulty extracted cell.
     - gm_core fault layout_mirror_gate_on_db (lvs:gm_cmfb); iguana_biquad faults
       cmfb_slow_pair_swapped and cmfb_fast_pair_swapped (startup)
   * - L7
     - The CMFB loop of the drawn core had to be shown alone on its extracted netlist.
     - serious
     - Bench core_cmfb: gm12 closed by its gm_cmfb, the capacitor bank and the next cell's input
       on X1, X2 held at vcm, double injection at vcm1, both ranges at ratio 0.5.
     - gm_core (core_cmfb_pm)
   * - L8
     - A late tuning current or ibias with 0.5 pF per pin put 1.63 V on a gm12 lv cascode
       (ff_cold, before the fix).
     - serious
     - Offset loops held off below a fifth of the tuning current, vpb from an internal diode.
     - swing
