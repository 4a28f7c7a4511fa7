* buffer: hv PMOS source followers on X2, 200 fF load on each output
.subckt buffer inp inn outp outn vpb vdd vss

* SOURCES
* L = 0.45 um against the 1 um pin diode, so they carry 575 to 670 uA over the corners
XPS1 outp vpb vdd vdd sg13_hv_pmos w=72u l=0.45u ng=12
XPS2 outn vpb vdd vdd sg13_hv_pmos w=72u l=0.45u ng=12

* FOLLOWERS
* bulk on the source for a gain near one, in its own n-well
XF1 vss inp outp outp sg13_hv_pmos w=40u l=0.45u ng=8
XF2 vss inn outn outn sg13_hv_pmos w=40u l=0.45u ng=8

* INPUT COMPENSATION
* The follower's gain lags with its 200 fF load, so its input conductance is negative, -84 uS at
* 640 MHz (tt), and would eat the damping of X2 at the top of the high range. An R-C of the
* follower's input capacitance and load time constant on each input cancels it: the input then
* looks like a flat 54 fF, with under 10 uS left up to 800 MHz.
XCCP inp ccp cap_cmim w=5.33u l=5.33u
XRCP ccp vss vss rppd w=1u l=16u
XCCN inn ccn cap_cmim w=5.33u l=5.33u
XRCN ccn vss vss rppd w=1u l=16u

* ESTIMATED WIRE LOADS
CWOP outp vss 5f
CWON outn vss 5f

* ESTIMATED WELL JUNCTIONS
* each follower sits in a 7.2 x 8.2 um n-well on its output; 14 fF is the kit's deep n-well diode of
* that area and perimeter at 2.1 V, because the kit models no plain n-well junction
CWLP outp vss 14f
CWLN outn vss 14f
.ends buffer
