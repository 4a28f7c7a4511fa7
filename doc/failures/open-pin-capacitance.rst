Late currents and pin capacitance
=================================

The swing bench used to drive every current pin from an ideal source with no capacitance. With
0.5 pF from each current pin to ground and 10 Mohm of output resistance on each sink while it is
on, a late tuning current or a late ibias put an lv output cascode of gm12 over the 1.32 V limit.
The late orders at x = 0.1, u = 0 showed it most, so the bench now runs the four late orders at
x = 0.1 as well as at x = 0.9 and keeps the pin loads in every order.

What was seen
-------------

Power-up decks of the swing bench run one order at a time, with the drawn core extracted, before
any circuit change. The device is the output cascode on X1n (gate vnc), source to bulk.

========= ============================= ========== ==========
corner    order                         x, u       lv peak
========= ============================= ========== ==========
ff_cold   late tuning, 10 ns edge       0.1, 0     1.631 V
ff_cold   late tuning, 1 us edge        0.1, 0     1.321 V
ff_cold   late tuning, 10 ns edge       0.9, +1    1.150 V
tt        late ibias, 10 ns edge        0.1, 0     1.396 V
tt        late ibias, 10 ns edge        0.9, +1    1.356 V
========= ============================= ========== ==========

Cause: late tuning currents
---------------------------

The offset loops' tail switch reads a quarter of each tuning pin current from the gate of the
pin's diode. An open pin with its capacitance charges through that diode during the ramp
(about 1.7 uA for 0.5 pF and a 1 us ramp) and for microseconds after it. At ff_cold vnt stood at
0.66 V, so the steering tails ran partly on while vc1 = vc2 and the quads of gm12 and gm21 steered
nothing. The two loops then closed on each other, X1 split, and the integrator of offset loop 1
wound to 0.31 V under rf by the time the tuning currents arrived. The full tails then applied that
trim at once, and at x = 0.1, where gm12 and gm21 are weakest, X1n rose past 1.6 V.

Cause: late ibias
-----------------

The ibias pin node was itself the vpb line, so the tails of both CMFBs, both offset loops and the
buffer's current sources came on with the pin. The sink lines vnb and vnc, which charge the gates
of ten cascoded sinks through 25 and 12.5 uA mirrors, come up later. While X is still under vref
each CMFB pulls its controlled fold sources on, and X1 overshot to a common mode of 1.30 V 30 ns
after the edge (tt, x = 0.1). The pin capacitance slows the pin node further. We moved each group
of tails back onto the pin node in turn, with the rest on the internal diode of the fix, in the
same order. Each group on the pin node raises the peak, the CMFBs most:

================================== ==========
tails on the pin node              lv peak
================================== ==========
all (offset-loop fix alone)        1.392 V
both CMFBs                         1.277 V
buffer                             1.259 V
both offset loops                  1.162 V
none                               1.096 V
none, and no pin capacitance       1.101 V
================================== ==========

Fix
---

- offset_loop: a 5 uA sink from vnh holds vnt at ground until the tuning pins carry a fifth of
  their current (20 uA of the 100 uA sum), far above any charge current. While vnt is down an hv
  NMOS shorts the integrating capacitor, so the integrator starts from rf with no trim when the
  current arrives. The diode on vnt is narrowed to 1.6 um so vnt keeps its level with the
  remaining 20 uA.
- bias: an internal hv PMOS diode, fed 25 uA from vnh, carries the vpb line. The pin node keeps
  only the mirror gates of the bias block, and the vpb tails come up after vnh.

After the fix, every order at the four corners with the pin loads (same decks):

========= ============== ============================ ==========
corner    worst lv peak  order                        VCE peak
========= ============== ============================ ==========
tt        1.096 V        late ibias, x = 0.1          1.308 V
ss_hot    1.234 V        late ibias, x = 0.1          1.371 V
ss_cold   1.188 V        late ibias, x = 0.1          1.235 V
ff_cold   1.143 V        late ibias, x = 0.1          1.288 V
========= ============== ============================ ==========

The late-tuning order at ff_cold, x = 0.1 now peaks at 0.97 V, with X1 balanced within 9 mV
until the currents arrive. signoff sim of the swing bench gave vlv_peak 1.096 V at tt and
1.234 V at ss_hot with no rerun, in 424 and 427 s a corner.

Outside the bench
-----------------

- A late sink that draws current through 10 Mohm to ground while it is off, in the four late
  orders at x = 0.1 at the four corners, peaked at 1.227 V (ss_hot, in the ramp), as with an
  open pin.
- With 2 pF in place of 0.5 pF, the late-ibias order at x = 0.1 reached 1.78 V and a VCE of
  1.505 V at ss_cold. The open ibias pin charges through its own diode as the tuning pins do, and
  the bias block runs partly before the current arrives. X1 already stood at 1.35 V at 3 us.
  The other orders run with 2 pF (late tuning at tt, ss_hot and ff_cold, late ibias at tt,
  ss_hot and ff_cold) stayed under 1.25 V. The datasheet states the 0.5 pF as a condition.

Figures are from the power-up decks of the swing bench with gm_cell and gm_cmfb extracted and
every other block from its schematic. The runs before the fix used the netlist of
commit 6243763, and every run after it the netlist of commit 0295f43.
