* buffer: hv PMOS source followers on X2, 200 fF load on each output
.subckt buffer inp inn outp outn vpb vdd vss

* SOURCES
XPS1 outp vpb vdd vdd sg13_hv_pmos w=72u l=0.45u ng=12         ; about 400 uA
XPS2 outn vpb vdd vdd sg13_hv_pmos w=72u l=0.45u ng=12

* FOLLOWERS
* bulk on the source for a gain near one, in its own n-well
XF1 vss inp outp outp sg13_hv_pmos w=40u l=0.45u ng=8
XF2 vss inn outn outn sg13_hv_pmos w=40u l=0.45u ng=8

* ESTIMATED WIRE LOADS
CWOP outp vss 5f
CWON outn vss 5f
.ends buffer
