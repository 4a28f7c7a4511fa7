* capbank: fixed and range-switched capacitance of one X node pair, with phase-lead resistors
.subckt capbank xp xn range vdd vss cfix=8u csw=16u rlead=10u

* FIXED
* The series resistor (rppd, 2.6 kohm at the 10 um of the biquad) makes the fixed capacitor lossy at the top of
* the high range. Its loss damps against the phase lag of the F poles, and its effective capacitance
* falls there, which lifts f0(0.9). In the low range the switched capacitor hides it.
XCFP xp lp cap_cmim w={cfix} l={cfix}
XCFN xn ln cap_cmim w={cfix} l={cfix}
XRLP lp vss vss rppd w=1u l={rlead}
XRLN ln vss vss rppd w=1u l={rlead}

* SWITCHED
XCSP xp bp cap_cmim w={csw} l={csw}
XCSN xn bn cap_cmim w={csw} l={csw}
XSWP bp gsw vss vss sg13_hv_nmos w=10u l=0.45u ng=4
XSWN bn gsw vss vss sg13_hv_nmos w=10u l=0.45u ng=4
* BOTTOM-PLATE TIES
* anti-parallel diode-connected hv NMOS, far above 10 Mohm near 0 V and clamping at about 0.6 V.
* A 10 Mohm poly tie would hang some 200 fF on the floating plate and so on X in the high range.
XTP1 bp bp vss vss sg13_hv_nmos w=0.3u l=2u
XTP2 vss vss bp vss sg13_hv_nmos w=0.3u l=2u
XTN1 bn bn vss vss sg13_hv_nmos w=0.3u l=2u
XTN2 vss vss bn vss sg13_hv_nmos w=0.3u l=2u

* SWITCH DRIVER
* the second inverter is weak so the switch gate edge is slow and the X kick small
XI1P rangeb range vdd vdd sg13_hv_pmos w=1u l=0.45u
XI1N rangeb range vss vss sg13_hv_nmos w=0.5u l=0.45u
XI2P gsw rangeb vdd vdd sg13_hv_pmos w=0.3u l=4u
XI2N gsw rangeb vss vss sg13_hv_nmos w=0.3u l=2u
.ends capbank
