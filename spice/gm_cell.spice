* gm_cell: current-steering BiCMOS transconductor, i(outp) = -(gm1/2) x v(inp,inn)
.subckt gm_cell inp inn outp outn vc1 vc2 vcmfb vplp vpln vpl vpc vcasp vcasn vnb vnc vdd vss

* INPUT PAIR
* sources at signal ground for a linear V-I, 140 uA each at the vref_x gate level (tt)
XM1 e1 inp vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
XM2 e2 inn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4

* BLEEDS
* About 2 uA each. While the ramp still holds X and the inputs low, E would follow the bases and the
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
* The outputs are 1.15 times the diode, so each side takes 167 uA into the fold node from 145 uA of
* M3 and M4 (tt). That ratio holds the residual CM gain of the cell near zero.
XMP0 m34 m34 vdd vdd sg13_lv_pmos w=12u l=0.18u ng=4           ; gm/ID 7.8
XMP1 tp m34 vdd vdd sg13_lv_pmos w=13.8u l=0.18u ng=4
XMP2 tn m34 vdd vdd sg13_lv_pmos w=13.8u l=0.18u ng=4

* FOLD SOURCES
* A fixed and a CMFB-controlled source against the 100 uA sink, so a dead loop leaves X low. The
* controlled half is large because the CM conductance of the loop is at most gm/ID of its pair
* times this current, and X1 needs about 150 uS against the CM gain of gm21 and gm12. The fixed
* sources take their gates from the offset loop of the other X node (vplp, vpln), which moves
* them apart by up to 60 uA. At tt, mid tuning, without mismatch all four sit in saturation.
XMF1 tp vplp vdd vdd sg13_lv_pmos w=2.3u l=0.18u               ; 33 uA
XMF2 tn vpln vdd vdd sg13_lv_pmos w=2.3u l=0.18u
XMK1 tp vcmfb vdd vdd sg13_lv_pmos w=4u l=0.18u                ; 44 uA
XMK2 tn vcmfb vdd vdd sg13_lv_pmos w=4u l=0.18u
XMT1 fp vpc tp vdd sg13_hv_pmos w=16u l=0.45u ng=4            ; one drain on F
XMT2 fn vpc tn vdd sg13_hv_pmos w=16u l=0.45u ng=4

* FOLD BOOST
* a fixed 42 uA more into each fold node, taken by the 150 uA sinks, because the output cascode
* current sets the F pole
* The gate comes from a copy of the sink master on vnb and vnc, so the boost can never lead the
* sinks in the ramp. The hv device on vcasn keeps the lv pair under the drain limit.
XBN bc vnb vss vss sg13_lv_nmos w=1u l=1u                     ; 12 uA, VDS 0.37 V (ss_hot)
XBNC bd vnc bc vss sg13_lv_nmos w=1u l=1u
XBNH vpb vcasn bd vss sg13_hv_nmos w=1u l=0.45u              ; bd at 0.92 V (ss_hot)
XBD vpb vpb vdd vdd sg13_lv_pmos w=1u l=0.18u
XMB1 tp vpb vdd vdd sg13_lv_pmos w=3.5u l=0.18u               ; 42 uA (tt), 41 uA (ss_hot)
XMB2 tn vpb vdd vdd sg13_lv_pmos w=3.5u l=0.18u

* OUTPUT CASCODES
* They set the F pole. Each has its own n-well on tp, the source of the fold cascode: on F itself
* the well costs gmb and adds its junction to F (2.25 against 2.8 GHz), while tp keeps gmb and
* lowers the threshold from 1.14 to 1.03 V. F is on the shared middle diffusion, so the terminals
* are written drain first from F.
XMO1 fp vcasp outp tp sg13_hv_pmos w=10u l=0.45u ng=2        ; 150 uA
XMO2 fn vcasp outn tn sg13_hv_pmos w=10u l=0.45u ng=2

* OUTPUT SINKS
* cascoded and long, 150 uA each, so four cell outputs on X2 damp little
XMN1 np vnb vss vss sg13_lv_nmos w=12u l=1u ng=6
XMNC1 outp vnc np vss sg13_lv_nmos w=12u l=1u ng=6
XMN2 nn vnb vss vss sg13_lv_nmos w=12u l=1u ng=6
XMNC2 outn vnc nn vss sg13_lv_nmos w=12u l=1u ng=6

* The drawn cell's extraction carries the wire loads and its wells file the n-well junctions, so
* this netlist alone simulates without either.
.ends gm_cell
