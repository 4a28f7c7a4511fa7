* capbank: fixed and range-switched capacitance of one X node pair, with phase-lead resistors
.subckt capbank xp xn range vdd vss cfix=8u csw=16u

* FIXED
* the series resistor adds a zero that cancels the phase lag of the F pole
XCFP xp lp cap_cmim w={cfix} l={cfix}
XCFN xn ln cap_cmim w={cfix} l={cfix}
XRLP lp vss vss rppd w=1u l=5u
XRLN ln vss vss rppd w=1u l=5u

* SWITCHED
XCSP xp bp cap_cmim w={csw} l={csw}
XCSN xn bn cap_cmim w={csw} l={csw}
XSWP bp gsw vss vss sg13_hv_nmos w=10u l=0.45u ng=4
XSWN bn gsw vss vss sg13_hv_nmos w=10u l=0.45u ng=4
XRTP bp vss vss rhigh w=0.5u l=100u b=49                     ; bottom-plate tie, about 14 Mohm
XRTN bn vss vss rhigh w=0.5u l=100u b=49

* SWITCH DRIVER
* the second inverter is weak so the switch gate edge is slow and the X kick small
XI1P rangeb range vdd vdd sg13_hv_pmos w=1u l=0.45u
XI1N rangeb range vss vss sg13_hv_nmos w=0.5u l=0.45u
XI2P gsw rangeb vdd vdd sg13_hv_pmos w=0.3u l=4u
XI2N gsw rangeb vss vss sg13_hv_nmos w=0.3u l=2u
.ends capbank
