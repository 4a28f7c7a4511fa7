* gm_cell: current-steering BiCMOS transconductor, i(outp) = -(gm1/2) x v(inp,inn)
.subckt gm_cell inp inn outp outn vc1 vc2 vcmfb vpl vpc vcasp vcasn vnb vnc vdd vss

* INPUT PAIR
* sources at signal ground for a linear V-I, 150 uA each at the vref_x gate level
XM1 e1 inp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
XM2 e2 inn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4

* BLEEDS
* About 1 uA each. While the ramp still holds X and the inputs low, E would follow the bases and the
* joined M3/M4 drain its cascode gate, both past the lv drain limit.
XB1 e1 vnb vss vss sg13_lv_nmos w=0.3u l=3u
XB2 e2 vnb vss vss sg13_lv_nmos w=0.3u l=3u
XB3 e34 vnb vss vss sg13_lv_nmos w=0.3u l=3u

* STEERING QUAD
* minimum emitter for the least collector-substrate charge on F
XQ1 fp vc1 e1 vss npn13G2 Nx=1 selft=0
XQ2 fn vc2 e1 vss npn13G2 Nx=1 selft=0
XQ11 fp vc2 e2 vss npn13G2 Nx=1 selft=0
XQ12 fn vc1 e2 vss npn13G2 Nx=1 selft=0

* SPLIT CROSS-COUPLED INPUTS
* four quarter-width halves, same finger as M1, so the joined drain carries only common mode
XM3A e34 inp vss vss sg13_lv_nmos w=0.3u l=0.13u
XM3B e34 inn vss vss sg13_lv_nmos w=0.3u l=0.13u
XM4A e34 inp vss vss sg13_lv_nmos w=0.3u l=0.13u
XM4B e34 inn vss vss sg13_lv_nmos w=0.3u l=0.13u
XMC34 m34 vcasn e34 vss sg13_hv_nmos w=4u l=0.45u ng=4       ; holds the joined drain at E like M1 and M2

* COMMON-MODE MIRROR
* lv PMOS for speed: the mirror must keep pace with the quad, or the cell gains common mode at f0.
* With a plain diode input the mirror gain stays under one, also in overload, so every cell has an
* inverting CM gain of about 15 % of gm1 and X1 and X2 cannot latch high.
XMP0 m34 m34 vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4           ; gm/ID 8
XMP1 tp m34 vdd vdd sg13_lv_pmos w=13.8u l=0.18u ng=4
XMP2 tn m34 vdd vdd sg13_lv_pmos w=13.8u l=0.18u ng=4

* FOLD SOURCES
* fixed 50 uA and a CMFB-controlled 50 uA against the 100 uA sink, so a dead loop leaves X low.
* The controlled half is large because the CM conductance of the loop is at most gm/ID of its pair
* times this current, and X1 needs about 150 uS against the CM gain of gm21 and gm12.
XMF1 tp vpl vdd vdd sg13_lv_pmos w=2.3u l=0.18u
XMF2 tn vpl vdd vdd sg13_lv_pmos w=2.3u l=0.18u
XMK1 tp vcmfb vdd vdd sg13_lv_pmos w=4u l=0.18u
XMK2 tn vcmfb vdd vdd sg13_lv_pmos w=4u l=0.18u
XMT1 fp vpc tp vdd sg13_hv_pmos w=16u l=0.45u ng=4            ; one drain on F
XMT2 fn vpc tn vdd sg13_hv_pmos w=16u l=0.45u ng=4

* OUTPUT CASCODES
XMO1 outp vcasp fp vdd sg13_hv_pmos w=10u l=0.45u ng=2
XMO2 outn vcasp fn vdd sg13_hv_pmos w=10u l=0.45u ng=2

* OUTPUT SINKS
* cascoded and long, over 2 Mohm, because four cell outputs on X2 must damp less than 0.02 Gm at x = 1
XMN1 np vnb vss vss sg13_lv_nmos w=8u l=1u ng=4
XMNC1 outp vnc np vss sg13_lv_nmos w=8u l=1u ng=4
XMN2 nn vnb vss vss sg13_lv_nmos w=8u l=1u ng=4
XMNC2 outn vnc nn vss sg13_lv_nmos w=8u l=1u ng=4

* ESTIMATED WIRE LOADS
CWFP fp vss 3f
CWFN fn vss 3f
CWXP outp vss 4f
CWXN outn vss 4f
.ends gm_cell
