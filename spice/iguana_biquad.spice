* iguana_biquad: gm-C bandpass biquad, f0 25 to 400 MHz in two ranges
.subckt iguana_biquad inp inn outp outn vcm ibias itp itn iqp iqn range vdd vss

* BIAS AND TUNING
Xbias ibias vcm eref vcasn vcasp vpl vpc vnb vnc vnh vcq1 vdd vss bias
Xpf itp itn vcf1 vcf2 vcq1 vcq2 eref vnh vdd vss predist
Xpq iqp iqn vcq1 vcq2 vdd vdd eref vnh vdd vss predist

* TRANSCONDUCTORS
* gm12 and gmi have crossed inputs for the signs of the state equations. The X2 loop moves the
* controlled sources of all four cells on X2, because with gm22 left on a fixed level the current
* that X2's loop cannot move exceeds the sinks at the typical and fast corners.
Xgmi inn inp x2p x2n vcf1 vcf2 vcm2 vpl vpc vcasp vcasn vnb vnc vdd vss gm_cell
Xgm12 x2n x2p x1p x1n vcf1 vcf2 vcm1 vpl vpc vcasp vcasn vnb vnc vdd vss gm_cell
Xgm21 x1p x1n x2p x2n vcf1 vcf2 vcm2 vpl vpc vcasp vcasn vnb vnc vdd vss gm_cell
Xgm22a x2p x2n x2p x2n vcq1 vcq2 vcm2 vpl vpc vcasp vcasn vnb vnc vdd vss gm_cell
Xgm22b x2p x2n x2p x2n vcq1 vcq2 vcm2 vpl vpc vcasp vcasn vnb vnc vdd vss gm_cell

* COMMON-MODE LOOPS
Xcmfb1 x1p x1n vcm vcm1 ibias vdd vss gm_cmfb
Xcmfb2 x2p x2n vcm vcm2 ibias vdd vss gm_cmfb

* CAPACITORS
Xcb1 x1p x1n range vdd vss capbank cfix=8.2u csw=16.4u
Xcb2 x2p x2n range vdd vss capbank cfix=7.2u csw=16.4u

* OUTPUT
Xbuf x2p x2n outp outn ibias vdd vss buffer
.ends iguana_biquad
