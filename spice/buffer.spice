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

* ESTIMATED WIRE LOADS
CWOP outp vss 5f
CWON outn vss 5f

* ESTIMATED WELL JUNCTIONS
* each follower sits in a 7.2 x 8.2 um n-well on its output; 14 fF is the kit's deep n-well diode of
* that area and perimeter at 2.1 V, because the kit models no plain n-well junction
CWLP outp vss 14f
CWLN outn vss 14f
.ends buffer
