Q control offset against tracking
=================================

With a fixed 103 uA offset in the Q predistortion and 0.15 I1, 0.15 I2 tracking, the high-Q end of
the Q control gave Q = 1.56 at ratio 0.1 and Q = 11 at ratio 0.9 in the high range (tt), so Q = 2
was out of reach at 0.1 while 0.9 was close to oscillation. The fixed part of the damping dominates
at low f0 and the lag of the F pole eats the damping at high f0.

- The offset is now 100 uA and cancels iqn exactly at the high-Q end, so the least damping there is
  the tracking part alone, which grows with the f0 current.
- Tracking is 0.25 I1 and 0.25 I2 (2 um mirrors against the 8 um pin diodes).
- The lead resistor on C_fix behaves like a real-part conductance that peaks where omega R C is
  one. At 14 um the high range went unstable at ratio 0.9, and at 5 um too, with 10 um best at 0.9
  but too lossy at 200 MHz. 7.5 um with 0.25 tracking gives Q(u = -1) from 2.1 at ratio 0.1 to 19 at
  0.9 at ff_cold, and Q = 3.2 or more at 200 MHz.
