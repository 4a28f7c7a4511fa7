iguana_biquad power from a supply-ramp transient
.param vsup={vdd}
.control
set num_threads=1
.endc

* DEVICE
.include ../spice/iguana_biquad.spice
Xdut inp inn outp outn vcm ibias itp itn iqp iqn range vdd 0 iguana_biquad

* SUPPLY AND BIAS
* the pin references ramp with the supply, as in the startup bench
Vdd vdd 0 pwl(0 0 1u {vsup})
Iib ibias 0 pwl(0 0 1u 50u)
Itp itp 0 pwl(0 0 1u 55u)
Itn itn 0 pwl(0 0 1u 45u)
Iqp iqp 0 pwl(0 0 1u 50u)
Iqn iqn 0 pwl(0 0 1u 50u)
Vrange range 0 pwl(0 0 1u {vsup})

* SOURCE AND LOADS
Ecm cmi 0 vcm 0 1
Rsp inp cmi 50
Rsn inn cmi 50
Cop outp 0 200f
Con outn 0 200f

.tran 10n 4u
.meas tran idd avg i(vdd) from=3u to=4u
.meas tran vx1p find v(xdut.x1p) at=4u
.meas tran vcmo find v(vcm) at=4u
.meas tran p_mw param='-idd*vsup*1e3'
.end
