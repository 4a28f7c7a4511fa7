iguana-biquad datasheet
=======================

iguana-biquad is a fully differential gm-C bandpass biquad on IHP SG13G2 for the receive
equalizer of a copper-link transceiver. Its centre frequency f0 tunes from 25 to 400 MHz in two
capacitor ranges by the ratio of two tuning currents, and its Q is set by the ratio of two more.
Five identical transconductors (gm_cell) steer the signal current of their sg13_lv input devices
through npn13G2 quads, and a Gilbert predistortion pair makes each Gm linear in the tuning ratio.
The transconductors and their CMFB amplifiers (gm_cmfb) are drawn. The bias, predistortion,
offset loops, capacitor banks and output buffer are schematics with estimated wire loads.

Block diagram
-------------

::

    inp/inn ->[Gmi]---> X2 <---[Gm21]<--- X1 <---[Gm12]<--- X2
                        X2 ---[Gm22a, Gm22b: +-Gm]---> X2        (damping, sets Q)
                        X2 ---[buffer]---> outp/outn
    X1 ->[CMFB X1]-> fold sources of Gm12
    X2 ->[CMFB X2]-> fold sources of Gmi, Gm21, Gm22a, Gm22b
    X1 ->[offset loop 1]-> fixed fold sources of Gmi, Gm21, Gm22a, Gm22b   (slow, differential)
    X2 ->[offset loop 2]-> fixed fold sources of Gm12
    itp/itn ->[predist f0]-> vc of Gmi, Gm12, Gm21 (and the common and tracking currents of the Q pair)
    iqp/iqn ->[predist Q]->  vc of Gm22a, Gm22b
    ibias ->[bias]-> every block          range ->[capbank X1], [capbank X2]

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - inp, inn
     - in
     - signal input
   * - outp, outn
     - out
     - bandpass output, from hv PMOS source followers
   * - vcm
     - out
     - input common-mode reference (vref_x), a diode-connected sg13_lv NMOS in the bias block,
       not buffered
   * - ibias
     - in
     - 50 uA drawn from the pin
   * - itp, itn
     - in
     - f0 tuning, I1 = 50 uA (1 + x) and I2 = 50 uA (1 - x) drawn from the pins
   * - iqp, iqn
     - in
     - Q control, 50 uA (1 + u) and 50 uA (1 - u) drawn from the pins
   * - range
     - in
     - 0 V selects the high range, VDD the low range
   * - vdd, vss
     - supply
     - 3.3 V and ground

Every current pin is the drain of a diode-connected hv PMOS to vdd, so the external source sinks
the current and the supply delivers it.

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

f0 tuning
---------

The f0 predistortion pair turns the tuning currents into the control voltage of the quads,

    vc1 - vc2 = VT ln(I1 / I2),

and each quad steers its input current as

    Gm = Gm_max tanh((vc1 - vc2) / 2VT).

With x = (I1 - I2) / (I1 + I2) the two combine to Gm = Gm_max x, so Gm of Gmi, Gm12 and Gm21 is
linear in x and free of VT, while input swing, DC gain and output common mode stay put. The six
quad bases on each predistortion diode cost about 2 % of x at 0.9. This is not compensated and
is counted in the f0 margins.

The drawn parts follow the two laws with different slopes. The gm_cell bench of the run of
4fa193b (extracted cell) fits the quad's steering with nq = 1.24 to 1.40 in place of 1 and the
diodes' logarithm with n_pd = 1.06 to 1.08, over the four corners. Gm then follows
Gm_max tanh((n_pd / nq) artanh x): at tt, Gm / x is 0.285 mS at x = 0.1 and 0.313 mS at x = 0.9,
so Gm is linear in x within about 10 % of its slope. The quad's Gm against its own vc1 - vc2
follows the tanh law with nq within 0.35 % of Gm_max at every corner. The model carries both
factors.

With C1 and C2 the differential capacitances of X1 and X2 and G1 and G2 their differential
conductances (G2 contains the net damping of Gm22a and Gm22b), the biquad has

    w0^2 = (Gm12 Gm21 + G1 G2) / (C1 C2).

At the top of the tuning Gm12 Gm21 dominates and f0 follows x. Towards x = 0.1 the product of the
node conductances is no longer small against Gm^2, so f0 lifts above the straight line through the
origin. The tuning ends used by the f0 rows are x = 0.1 and x = 0.9.

.. image:: records/f0_tuning.png

f0 against x at Q = 2 in both ranges at every corner, from the behavioural model (``make
records``). The title of the plot names the commit of the run that made it.

Q control
---------

The Q control is u = (Iqp - Iqn) / (Iqp + Iqn). u = -1 gives the highest Q and u = +1 the lowest.

- Shunt diodes beside the Q pins take 90 % of their current, so the Q pins move the Q
  predistortion by a tenth of their range.
- The f0 pins feed the two Q diodes a common 1.19 (I1 + I2) and a difference of 0.13 (I1 - I2),
  so the least damping of the Q cells follows x.
- A cross-coupled npn pair on the Q diodes, with a tail of 0.48 (I1 - I2), gives the Q control a
  gain of 1.07 at x = 0.1 and about 2.5 at x = 0.9. The control then grows with x like the Gm it
  has to damp, and one control range covers both tuning ends.
- A missing iqp or iqn leaves the pole pair stable. A missing iqn lowers Q and a missing iqp
  raises it above its value at u = 0. The qends bench checks both ends of the control and each
  open Q pin at both tuning ends of each range.

The rows q2_control and q2_control_bandpass give the largest control needed for Q = 2, and the
rows q50_low to q200_high give the Q range at 50 and 200 MHz.

.. image:: records/q_map.png

Q against the Q control at several x at the typical corner, from the behavioural model (``make
records``). The title of the plot names the commit of the run that made it.

Capacitor ranges
----------------

Each of X1 and X2 has a fixed cap_cmim with a series lead resistor (C_fix) and a switched
cap_cmim (C_sw). The range pin at VDD closes the switches and selects the low range.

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
The lead resistor cancels part of the phase lag of the fold-node pole (F pole). Each open bottom
plate of C_sw is clamped within about 0.6 V of ground by two anti-parallel diode-connected hv NMOS,
and the switch gate edge is slowed, to limit the kick on X when the range changes. The rows
startup_range_open and startup_range_close cover both edges.

Power-up
--------

The supply ramps from 0 V to its full value in 1 us in the swing bench's power-up runs. A much
faster ramp, of some tens of nanoseconds, drives the VCE of the quads over 1.5 V and is not
supported. The runs load every current pin with 0.5 pF to ground, and give each sink 10 Mohm of
output resistance while it is on. They cover ten orders:

- every current present from the start, in the high and in the low range (x = 0.9, u = +1)
- the tuning currents arriving 2 us after the ramp, with a 10 ns and a 1 us edge, at x = 0.9,
  u = +1 and at x = 0.1, u = 0
- ibias arriving 2 us after the ramp, with the same edges and settings

Until a late current arrives, its pin is open and its source draws no current. A source that
leaks while off, for example through 10 Mohm to ground, is not among the orders. The four late
orders at x = 0.1 with such a source, run once at each corner outside the sign-off on the
netlist of 0295f43 with the core extracted, peaked at 1.227 V on an lv device (ss_hot), as with an open pin.

While the tuning pins carry less than a fifth of their current, the offset loops are switched off
with their integrators held at the reference, and a hold current keeps the predistortion outputs
equal, so X1 and X2 rest balanced. The hv PMOS tails of the CMFBs, the offset loops and the buffer
take their gate from an internal diode fed from the bias block, not from the ibias pin. Orders
with late Q currents or a late range pin are not simulated.

A pin capacitance above 0.5 pF is not supported. With 2 pF on a late ibias pin, the late-ibias
deck at x = 0.1 and ss_cold, run once outside the sign-off on the netlist of 0295f43 with the core
extracted, put 1.78 V on an lv device of Gm12 (design failure note on late currents and pin capacitance).

Results
-------

Every bench simulates the drawn gm_cell and gm_cmfb from their extracted layouts (Magic's
capacitance with the n-well junctions and the schematic's selft that ``make layout`` adds) and the
other blocks from their schematics, at the four corners of the operating conditions. The tables
are written by doc/results.py from the values of the last whole sign-off run. The README carries
the same run with the status that signoff gives each row.

- A corner holds the worst value at that corner. A mismatch row holds its worst sample, and a
  statistic row its range (mean minus and plus 3 sigma).
- The margin is the least over the corners, in percent of the limit, positive when the limit is
  met and negative when it is missed. Against a limit of 0 it is given in the row's unit. A
  reported row has none.
- The source is "extracted core" for a bench that holds the drawn core, "model against extracted
  core" for the row model_f0, which compares the behavioural model with those transistors, and
  "schematic" for a bench with no drawn cell.
- Stretch rows gate nothing.

.. results begin

.. written by doc/results.py from the run's spec/values.csv

Run: ``signoff run signoff/iguana_biquad.toml`` on commit 4fa193b.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - margin (%)
     - source
   * - f0_low_min
     - <= 25
     - MHz
     - 14.64
     - 11.3
     - 12.89
     - 17.5
     - 30.0
     - extracted core
   * - f0_low_max
     - >= 100
     - MHz
     - 149.6
     - 115.5
     - 135.6
     - 179.2
     - 15.5
     - extracted core
   * - f0_high_min
     - <= 90
     - MHz
     - 45.75
     - 35.96
     - 41.61
     - 52.96
     - 41.2
     - extracted core
   * - f0_high_max
     - >= 400
     - MHz
     - 536
     - 418.7
     - 516
     - 616
     - 4.7
     - extracted core
   * - q50_low
     - <= 1.5
     -
     - 0.8292
     - 0.9368
     - 0.8977
     - 0.7455
     - 37.5
     - extracted core
   * - q50_high
     - >= 3
     -
     - 5.29
     - 4.575
     - 5.298
     - 5.652
     - 52.5
     - extracted core
   * - q200_low
     - <= 1.5
     -
     - 0.9546
     - 1.051
     - 0.9744
     - 0.9156
     - 29.9
     - extracted core
   * - q200_high
     - >= 3
     -
     - 3.853
     - 4.006
     - 3.734
     - 4.179
     - 24.5
     - extracted core
   * - hd3_low_r01
     - <= -40
     - dBc
     - -71.61
     - -73.77
     - -70.44
     - -70.89
     - 76.1
     - extracted core
   * - hd3_low_r09
     - <= -40
     - dBc
     - -75.61
     - -77.53
     - -73.27
     - -77.83
     - 83.2
     - extracted core
   * - hd3_high_r01
     - <= -40
     - dBc
     - -70.24
     - -70.53
     - -67.63
     - -70.74
     - 69.1
     - extracted core
   * - hd3_high_r09
     - <= -40
     - dBc
     - -64.47
     - -71.19
     - -66.05
     - -61.74
     - 54.4
     - extracted core
   * - vce_peak
     - <= 1.5
     - V
     - 1.308
     - 1.371
     - 1.235
     - 1.288
     - 8.6
     - extracted core
   * - vlv_peak
     - <= 1.32
     - V
     - 1.096
     - 1.234
     - 1.188
     - 1.143
     - 6.5
     - extracted core
   * - cmfb_pm
     - >= 55
     - deg
     - 78.65
     - 74.56
     - 83.91
     - 72.78
     - 32.3
     - extracted core
   * - power
     - <= 22
     - mW
     - 20.66
     -
     -
     -
     - 6.1
     - extracted core
   * - bandpass_tt
     - >= 9
     - dB
     - 13.79
     -
     -
     -
     - 53.2
     - extracted core
   * - bandpass
     - >= 9
     - dB
     - 13.53
     - 13.57
     - 13.5
     - 13.45
     - 49.4
     - extracted core
   * - bandpass_mc
     - >= 9
     - dB
     - 4.38
     -
     -
     -
     - -51.3
     - extracted core
   * - startup
     - <= 2
     - us
     - 1.013
     - 0.9821
     - 1.012
     - 0.8441
     - 49.4
     - extracted core
   * - model_f0
     - <= 5
     - %
     - 1.7
     - 2.02
     - 1.83
     - 1.84
     - 59.6
     - model against extracted core
   * - cm_shift
     - <= 25 (stretch)
     - mV
     - 0.1349
     - 0.2107
     - 0.1189
     - 0.1241
     - 99.2
     - extracted core
   * - noise_in
     - <= 15 (stretch)
     - nV/rtHz
     - 160.4
     - 148
     - 152.3
     - 168.2
     - -1021.3
     - extracted core
   * - offset
     - reported (stretch)
     - mV
     - -24.41 to 20.79
     -
     -
     -
     -
     - extracted core
   * - q_control_stable
     - >= 0.02
     -
     - 0.07516
     - 0.1213
     - 0.07106
     - 0.0897
     - 255.3
     - extracted core
   * - f0_at_q2
     - >= 1.9 and <= 2.1
     -
     - 2.039
     - 2.039
     - 2.05
     - 2.048
     - 2.4
     - extracted core
   * - q2_control
     - <= 0.8
     -
     - 0.7527
     - 0.7842
     - 0.7369
     - 0.7663
     - 2.0
     - extracted core
   * - q_f0_target
     - <= 1
     - %
     - 0.272
     - 0.231
     - 0.0793
     - 0.206
     - 72.8
     - extracted core
   * - hd3_at_q2
     - >= 1.9 and <= 2.1
     -
     - 2.002
     - 2.041
     - 1.972
     - 1.962
     - 2.8
     - extracted core
   * - bandpass_tran_at_q2
     - >= 1.9 and <= 2.1
     -
     - 1.956
     -
     -
     -
     - 2.9
     - extracted core
   * - noise_at_q2
     - >= 1.9 and <= 2.1 (stretch)
     -
     - 1.967
     - 1.965
     - 1.972
     - 1.973
     - 3.4
     - extracted core
   * - noise_f0_target
     - <= 2 (stretch)
     - %
     - 0.126
     - 0.0563
     - 0.32
     - 1.28
     - 36.0
     - extracted core
   * - startup_range_open
     - <= 2
     - us
     - 9e-06
     - 1.1e-05
     - 1.1e-05
     - 8e-06
     - 100.0
     - extracted core
   * - startup_range_close
     - <= 2
     - us
     - 3e-06
     - 9e-06
     - 7e-06
     - 7e-06
     - 100.0
     - extracted core
   * - swing_reruns
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - extracted core
   * - retries_f0
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - extracted core
   * - retries_q
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - extracted core
   * - retries_qends
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - extracted core
   * - retries_swing
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - extracted core
   * - retries_cmfb
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - extracted core
   * - retries_tuning
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - extracted core
   * - retries_noise
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - extracted core
   * - retries_bandpass_tran
     - <= 0
     -
     - 0
     -
     -
     -
     - 0 (absolute)
     - extracted core
   * - fpole_ratio
     - >= 3.5
     -
     - 7.219
     - 7.51
     - 7.237
     - 7.032
     - 100.9
     - extracted core
   * - offset_loop_pm
     - >= 55
     - deg
     - 83.25
     - 83.66
     - 85.85
     - 80.69
     - 46.7
     - extracted core
   * - offset_loop_crossover
     - >= 10
     -
     - 24.39
     - 24.16
     - 34.19
     - 20.48
     - 104.8
     - extracted core
   * - retries_offset_loop
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - extracted core
   * - vlv_offset_mc
     - <= 1.32
     - V
     - 0.9236
     -
     -
     -
     - 30.0
     - extracted core
   * - offset_powerup_mc
     - >= 1
     -
     - 0
     -
     -
     -
     - -100.0
     - extracted core
   * - offset_max_abs
     - reported (stretch)
     - mV
     - 16.33
     -
     -
     -
     -
     - extracted core
   * - retries_offset
     - <= 0
     -
     - 0
     -
     -
     -
     - 0 (absolute)
     - extracted core
   * - bandpass_at_q2
     - >= 1.8 and <= 2.2
     -
     - 1.956
     - 2.039
     - 2.05
     - 2.048
     - 6.8
     - extracted core
   * - bandpass_at_q2_mc
     - >= 1.8 and <= 2.2
     -
     - -25.59
     -
     -
     -
     - -1521.7
     - extracted core
   * - q2_control_bandpass
     - <= 0.8
     -
     - 0.7527
     - 0.7842
     - 0.7369
     - 0.7663
     - 2.0
     - extracted core
   * - q2_control_mc
     - <= 0.8
     -
     - 1
     -
     -
     -
     - -25.0
     - extracted core
   * - retries_bandpass
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - extracted core
   * - retries_bandpass_mc
     - <= 0
     -
     - 0
     -
     -
     -
     - 0 (absolute)
     - extracted core
   * - retries_fpole
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - extracted core
   * - retries_model
     - <= 0
     -
     - 0
     - 0
     - 0
     - 0
     - 0 (absolute)
     - model against extracted core
   * - gm_law_zero
     - >= -0.02 and <= 0.02
     -
     - 2.3e-06
     - -1.234e-05
     - -4.464e-06
     - 5.699e-06
     - 99.9
     - extracted core

.. results end

.. image:: plots/response.png

Responses at the typical corner with Q searched to 2 (``make plots`` on commit 7c44a31, schematic).

Linearity
~~~~~~~~~

HD3 is read with a tone at f0 that gives 200 mVpp differential at the output, with Q near 2, at
x = 0.1 and 0.9 in both ranges (rows hd3_low_r01 to hd3_high_r09).

.. image:: records/hd3_level.png

HD3 against output level at f0 with Q = 2 at the typical corner, from the behavioural model
(``make records``). The title of the plot names the commit of the run that made it.

Mismatch
~~~~~~~~

Mismatch rows run with fixed seeds at the typical corner. A sample misses when any of its values
misses the limit.

.. mismatch results begin

.. written by doc/results.py from the run's spec/values.csv

Run: ``signoff run signoff/iguana_biquad.toml`` on commit 4fa193b.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - samples with a value
     - worst sample
     - worst value
     - samples that miss
   * - bandpass_mc
     - >= 9
     - dB
     - 12 of 12
     - tt sample 12
     - 4.38
     - 5
   * - offset
     - reported (stretch)
     - mV
     - 3sigma of 16 samples
     -
     - -24.41 to 20.79
     - reported
   * - vlv_offset_mc
     - <= 1.32
     - V
     - 16 of 16
     - tt sample 16
     - 0.9236
     - 0
   * - offset_powerup_mc
     - >= 1
     -
     - 16 of 16
     - tt sample 1
     - 0
     - 7
   * - offset_max_abs
     - reported (stretch)
     - mV
     - 16 of 16
     - tt sample 13
     - 16.33
     - reported
   * - retries_offset
     - <= 0
     -
     - 16 of 16
     - tt sample 1
     - 0
     - 0
   * - bandpass_at_q2_mc
     - >= 1.8 and <= 2.2
     -
     - 12 of 12
     - tt sample 2
     - -25.59
     - 7
   * - q2_control_mc
     - <= 0.8
     -
     - 12 of 12
     - tt sample 1
     - 1
     - 9
   * - retries_bandpass_mc
     - <= 0
     -
     - 12 of 12
     - tt sample 1
     - 0
     - 0

.. mismatch results end

Drawn core
~~~~~~~~~~

The gm_core configuration closes one gm_cell with its gm_cmfb, both from their extracted layouts,
and checks the phase margin of that common-mode loop at every corner.

.. core results begin

.. written by doc/results.py from the run's spec/values.csv

Run: ``signoff run signoff/gm_core.toml`` on commit 4fa193b.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - margin (%)
     - source
   * - core_cmfb_pm
     - >= 55
     - deg
     - 74.93
     - 76.27
     - 82.26
     - 67.33
     - 22.4
     - extracted core

.. core results end

Power
-----

Total power is the average supply current from 3 to 4 us in a transient at the typical corner,
after a 1 us supply ramp, at x = 0.1 and u = 0 in the low range (row power). Every pin current is
delivered by the supply through its pin diode, so the row includes the bias, tuning and Q
currents.

Noise
-----

Input-referred noise is read with .noise at 200 MHz in the high range, with Q searched to 2 and f0
within 2 % of 200 MHz (rows noise_at_q2 and noise_f0_target). It is referred to the open-circuit
differential source, the 100 ohm of the source included. The row noise_in is a stretch row that
the design does not aim to meet. The quads and the CM mirrors give most of the noise at X2, and
the partition noise of the quads does not fall with x, so the row would need about four times the
cell current (Design review, Review of the first cut, R3.11).

Behavioural model
-----------------

model/ holds a Verilog-A model of each block and a model top, ``iguana_biquad_model`` in
model/iguana_biquad.spice, with the pins of the IP and the wiring of the transistor top. A system
simulation can drop it in place of the transistors. ``make model`` compiles each block with
OpenVAF into build/model/*.osdi, which ngspice loads with ``pre_osdi``. Every node returns its
current to ground, so vss must be node 0.

.. list-table::
   :header-rows: 1

   * - block
     - module
     - equations
   * - gm_cell
     - iguana_gm
     - i(outp) = -gm_max tanh((vc1 - vc2) / 2 nq VT) (vd + c3 vd^3) / (1 + j f / fp), go and cout
       on each output, gin and cin on each input, quad base current ibase split by the steering
   * - predist
     - iguana_predist
     - diodes v = veref + vbe0 + n_pd VT ln(I / 50 uA) +- vos / 2 fed with share I1 + i_hold and
       share I2 + i_hold less the base currents, tracking outputs t_same and t_cross, cross-coupled
       Q gain pair with tail g_tail (I1 - I2)
   * - capbank
     - iguana_capbank
     - C_fix in series with R_lead, C_sw through the switch (rsw) in the low range and through the
       bottom-plate capacitance (coff in all) in the high range
   * - buffer
     - iguana_buffer
     - v(out) = av v(in) + vshift behind rout, cout_b and cin_b, gin_b
   * - gm_cmfb
     - iguana_cmfb
     - holds the mean of xp and xn at vcm, sense load gs, cs and two series R-C branches a side
   * - offset_loop
     - iguana_offset_loop
     - sense load g_ofs, c_ofs and two series R-C branches a side; the slow correction is left out

The model bench measures every parameter with block benches of the extracted core at the corner it
runs (iguana/blocks.py) and writes them as a .param file beside the run. The CMFB and offset-loop
sense loads take two R-C branches each, because their capacitance falls by a third to two thirds
across the f0 range (design failure note "Model f0 off by the sense loads"). The model leaves out
mismatch, the offset loops' correction and the common-mode loop dynamics, and holds no noise.
The row model_f0 compares its f0 with the transistors over x = 0.1 to 0.9 in both ranges, each
biquad at Q near 2 with its own Q control. In the run of 4fa193b the largest f0 error of that
sweep was 1.70 % at tt, 2.02 % at ss_hot, 1.83 % at ss_cold and 1.84 % at ff_cold, against 5 %.

The model's distortion comes from the quad's cubic term c3 alone (c3 = -0.35 to -0.49 over the
corners, from the gm_cell bench). At 200 mVpp and tt its HD3 (``make records``) is -70.9 and
-69.5 dBc in the low range and -66.8 and -68.6 dBc in the high range at x = 0.1 and 0.9 (records
of commit 4fa193b), where the transistors' swing bench of the run of 4fa193b reads -71.6, -75.6,
-70.2 and -64.5 dBc. The model is
within 6.1 dB of the transistors there, on both sides, so it gives the level of HD3 and its slope
against level, not a figure to sign off.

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

Known limits
------------

- The kit draws a 10 % area error for each npn13G2 instance, which spreads the gain of each quad
  by about 50 % at x = 0.1. Under mismatch the Q control then ends before Q = 2 in some samples,
  and the selectivity is read off its end point there, so bandpass_mc, bandpass_at_q2_mc and
  q2_control_mc stay open. In the run of 4fa193b the selectivity missed in 5 of 12 samples,
  each time at x = 0.1. In samples 6, 7 and 12 the Q control ended at Q = 0.57 to 0.93 (u = -1),
  and in samples 6, 9 and 11 the selectivity missed with Q between 1.92 and 2.33 (X1 offset
  under mismatch).
- In that run 3 of the 72 mismatch points at x = 0.1 (sample 1 in the low range, sample 2 in
  both ranges) gave Q < 0, a right-half-plane pole pair, at u = +1. Some dice oscillate, at x = 0.1 at either end of the Q control and at x = 0.9
  at its high-Q end (u = -1). The bandpass bench still printed a selectivity for those points,
  read off the response peak. The Q-control span that holds on every die has not been worked
  out, and the stability row q_control_stable runs without mismatch only.
- A power-up made straight at x = 0.1 ends 0.32 to 0.98 V off the operating point in 6 of 16
  mismatch samples, because the offset loops relax while Gm12 and Gm21 steer less than the
  offset currents (offset_powerup_mc). At x = 0.9, 2 samples are 10.1 and 12.9 mV off at the end
  of the run, the X2 loop still settling. A power-up at mid tuning, then tuned, holds in every
  sample.
- The n-well under the offset loops' sense resistors (on their tail node t) is not drawn, and its
  junction estimate of 120 fF is not in the schematic, because it stalled the ff_cold power-up
  (CMFB sense well junction). The gm_cmfb sense well is drawn on ta, and its junction is in the
  extracted netlist.
- The output common mode is 2.03 V (ff_cold) to 2.26 V (ss_cold) in the run of 4fa193b against
  the planned 1.85 V. At ss_hot, 2.97 V, it is 2.25 V, which leaves about 0.72 V across the
  buffer's current source.
- The X2 CMFB has 43.5 to 50.3 dB of DC gain at tt, ss_hot and ss_cold and 58.7 to 64.4 dB at
  ff_cold in the run of 4fa193b, against the 60 dB aim (Design review, First review, DR6). The
  startup and cm_shift rows hold.
- The gm_cell bench reads the cell's common-mode over differential transconductance at x = 0.5
  at -11.1 to -26.0 dB at 10 MHz but -0.6 to +1.3 dB at 200 MHz, over the corners of the run of
  4fa193b: the M3/M4 mirror does not keep pace with the quad at f0 (Design review, First review,
  DR1). The CM loops that this feeds keep their phase margin (rows cmfb_pm and core_cmfb_pm).
- The design does not meet the input noise stretch row (see Noise).
- The behavioural model holds no mismatch, noise, offset correction or common-mode loop
  dynamics, and its HD3 is within 6.1 dB of the transistors' (see Behavioural model).
- Only gm_cell and gm_cmfb are drawn.
