core_cmfb: CM loop gain of one gm_cell closed by its gm_cmfb, X1 of the biquad at ratio 0.5

* PINS
* as the biquad's benches set them at ratio 0.5 and Q control 0
Vdd vdd 0 {vdd}
Iib ibias 0 50u
Itp itp 0 75u
Itn itn 0 25u
Iqp iqp 0 50u
Iqn iqn 0 50u
* The range pin follows the supply through a gain that the control block switches, 0 for the
* high range and 1 for the low range, so one deck serves every corner's supply.
Erange range 0 vdd 0 0

* SURROUNDING BLOCKS
* Bias, tuning, offset loop and capacitor bank stay on their schematics. They are included here
* rather than listed as cells, so the configuration holds the drawn core alone.
.include ../spice/bias.spice
.include ../spice/predist.spice
.include ../spice/offset_loop.spice
.include ../spice/capbank.spice

* BIAS AND TUNING
Xbias ibias vcm eref vcasn vcasp vpl vpc vnb vnc vnh vpb vcq1 vdd 0 bias
Xpf itp itn vcf1 vcf2 vcq1 vcq2 eref vnh vdd 0 predist
Xpq iqp iqn vcq1 vcq2 vdd vdd eref vnh vdd 0 predist

* INPUT AND X2
* X2 is held at the reference by the bench, so the X2 loop stays out of this one.
Ex2p x2p 0 vcm 0 1
Ex2n x2n 0 vcm 0 1

* CORE UNDER TEST
* gm12 and the X1 CMFB, with a double-injection probe between the CMFB output and the
* controlled fold sources. The probe is 0 V and 0 A at DC, so the loop keeps its operating point.
Xgm12 x2n x2p x1p x1n vcf1 vcf2 vcm1 vof2p vof2n vpl vpc vcasp vcasn vnb vnc vdd 0 gm_cell
Xcmfb1 x1p x1n vcm vcm1_drive vpb vdd 0 gm_cmfb
Vprobe vcm1 vcm1_drive dc 0 ac 0
Iprobe 0 vcm1_drive dc 0 ac 0

* X1 LOADS
* capacitor bank, the inputs of gm21 and the top's wire estimate
Xcb1 x1p x1n range vdd 0 capbank cfix=7u csw=16.4u rlead=10u
Xgm21 x1p x1n x2p x2n vcf1 vcf2 vcm2 vpl vpl vpl vpc vcasp vcasn vnb vnc vdd 0 gm_cell
CWX1P x1p 0 10f
CWX1N x1n 0 10f

* X1 OFFSET LOOP
* It trims the fixed fold sources of gm12 itself here, not those of the X2 cells. With X2 held,
* nothing else sets the differential level of X1, and an offset loop with its integrator left
* open stops the operating point at ss_hot. A common-mode signal at X1 does not move it.
Xofs1 x1p x1n vof2p vof2n vpb vnh itp itn vdd 0 offset_loop wsense=0.64u lsense=1u wtail=2.4u wfix=0.24u lab=4u cint=36u

* GM21 CONTROLLED SOURCES
* gm21 steers into the held X2, so its fold sources only need their levels
Xcmfb2 x2p x2n vcm vcm2 vpb vdd 0 gm_cmfb

.control
set num_threads=1
set filetype=binary

* HIGH RANGE
op
write core_cmfb.raw v(x1p) v(x1n) v(vcm) v(vcm1) v(vcm1_drive)
set appendwrite
alter @vprobe[acmag]=1
ac dec 20 1 20e9
write core_cmfb.raw v(vcm1) v(vcm1_drive) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 20e9
write core_cmfb.raw v(vcm1) v(vcm1_drive) i(vprobe)
alter @iprobe[acmag]=0

* LOW RANGE
alter @erange[gain]=1
op
write core_cmfb.raw v(x1p) v(x1n) v(vcm) v(vcm1) v(vcm1_drive)
alter @vprobe[acmag]=1
ac dec 20 1 20e9
write core_cmfb.raw v(vcm1) v(vcm1_drive) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 20e9
write core_cmfb.raw v(vcm1) v(vcm1_drive) i(vprobe)
.endc
.end
