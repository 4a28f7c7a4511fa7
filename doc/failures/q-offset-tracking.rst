Q control offset against tracking
=================================

With a fixed 103 uA offset in the Q predistortion and 0.15 I1, 0.15 I2 tracking, the high-Q end of
the Q control gave Q = 1.56 at ratio 0.1 and Q = 11 at ratio 0.9 in the high range (tt), so Q = 2
was out of reach at 0.1 while 0.9 was close to oscillation. The fixed part of the damping dominates
at low f0 and the lag of the F pole eats the damping at high f0.

- The offset is now 100 uA and cancels iqn exactly at the high-Q end, so the least damping there is
  the tracking part alone, which grows with the f0 current.
- Tracking is 0.22 I1 and 0.22 I2 (1.76 um mirrors against the 8 um pin diodes).
- The lead resistor on C_fix behaves like a real-part conductance that peaks where omega R C is
  one. At 14 um the high range went unstable at ratio 0.9, and at 5 um too, with 10 um best at 0.9
  but too lossy at 200 MHz. We settled on 7.5 um. With 0.25 tracking the q200_high row missed at
  ss_cold (Q = 2.97), so the tracking came down to 0.22, which gives Q = 3.18 there and keeps the
  least 1/Q over the Q-control ends and open Q pins at 0.075 (Q = 13) at ff_cold.

Figures are from the schematic: AC runs of the whole biquad at u = -1 during design, and the q and qends benches with signoff sim.
