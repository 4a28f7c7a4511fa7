* iguana_biquad: gm-C bandpass biquad, f0 25 to 400 MHz in two ranges
.subckt iguana_biquad inp inn outp outn vcm ibias itp itn iqp iqn range vdd vss

* BIAS AND TUNING
Xbias ibias vcm eref vcasn vcasp vpl vpc vnb vnc vnh vpb vcq1 vdd vss bias
Xpf itp itn vcf1 vcf2 vcq1 vcq2 eref vnh vdd vss predist
Xpq iqp iqn vcq1 vcq2 vdd vdd eref vnh vdd vss predist

* TRANSCONDUCTORS
* gm12 and gmi have crossed inputs for the signs of the state equations. The X2 loop moves the
* controlled sources of all four cells on X2, because with gm22 left on a fixed level the current
* that X2's loop cannot move exceeds the sinks at the typical and fast corners.
Xgmi inn inp x2p x2n vcf1 vcf2 vcm2 vof2p vof2n vpl vpc vcasp vcasn vnb vnc vdd vss gm_cell
Xgm12 x2n x2p x1p x1n vcf1 vcf2 vcm1 vof1p vof1n vpl vpc vcasp vcasn vnb vnc vdd vss gm_cell
Xgm21 x1p x1n x2p x2n vcf1 vcf2 vcm2 vof2p vof2n vpl vpc vcasp vcasn vnb vnc vdd vss gm_cell
Xgm22a x2p x2n x2p x2n vcq1 vcq2 vcm2 vof2p vof2n vpl vpc vcasp vcasn vnb vnc vdd vss gm_cell
Xgm22b x2p x2n x2p x2n vcq1 vcq2 vcm2 vof2p vof2n vpl vpc vcasp vcasn vnb vnc vdd vss gm_cell

* COMMON-MODE LOOPS
Xcmfb1 x1p x1n vcm vcm1 vpb vdd vss gm_cmfb
Xcmfb2 x2p x2n vcm vcm2 vpb vdd vss gm_cmfb

* OFFSET LOOPS
* X1 carries the offset current on X2 over Gm21 and X2 the one on X1 over Gm12, both large at low
* ratio. Each loop senses one node and trims the fixed fold sources on the other. The X2 loop
* senses across, because gm12 has crossed inputs.
Xofs1 x1p x1n vof2p vof2n vpb vnh itp itn vdd vss offset_loop wsense=0.64u lsense=1u wtail=2.4u wfix=0.24u lab=4u cint=36u
Xofs2 x2n x2p vof1p vof1n vpb vnh itp itn vdd vss offset_loop wsense=0.64u lsense=1u wtail=2.4u wfix=0.24u lab=4u cint=30u

* CAPACITORS
Xcb1 x1p x1n range vdd vss capbank cfix=7u csw=16.4u rlead=10u
Xcb2 x2p x2n range vdd vss capbank cfix=5.3u csw=16.4u rlead=10u

* OUTPUT
Xbuf x2p x2n outp outn vpb vdd vss buffer

* ESTIMATED WIRE LOADS
* 0.1 fF/um for Metal2 and Metal3 lines with their neighbours, lengths from a floorplan of the five
* transconductors in a row with the capacitor banks above, bias and predistortion at the gm12 end
* and the buffer at the gm22 end
CWX1P x1p vss 10f                 ; 100 um
CWX1N x1n vss 10f
CWX2P x2p vss 20f                 ; 200 um
CWX2N x2n vss 20f
CWVF1 vcf1 vss 15f                ; 150 um, three cells
CWVF2 vcf2 vss 15f
CWVQ1 vcq1 vss 15f                ; 150 um, two cells beyond gm21
CWVQ2 vcq2 vss 15f
CWCASP vcasp vss 25f              ; 250 um, five cells
CWCASN vcasn vss 25f
CWPC vpc vss 25f
CWPL vpl vss 25f
CWNB vnb vss 25f
CWNC vnc vss 25f
CWREF vcm vss 25f                 ; 250 um, both CMFBs and the input
CWPB vpb vss 25f                  ; 250 um, both CMFBs, both offset loops and the buffer
CWER eref vss 5f                  ; 50 um, both predistortion pairs
CWNH vnh vss 5f
.ends iguana_biquad
