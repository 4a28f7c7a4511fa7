iguana_biquad start-up of both common-mode loops from the supply ramp and across range changes

* DEVICE
.include ../spice/iguana_biquad.spice
Xdut inp inn outp outn vcm ibias itp itn iqp iqn range vdd 0 iguana_biquad

* SUPPLY AND RANGE
* The range pin follows the ramp into the low range, falls at 5 us to open the C_sw switches and
* rises again at 8.5 us.
Vdd vdd 0 pwl(0 0 1u {vdd})
Vrange range 0 pwl(0 0 1u {vdd} 5u {vdd} 5.001u 0 8.5u 0 8.501u {vdd})

* PIN CURRENTS
* Ratio 0.5, Q control 0. The references ramp with the supply, as a bias generator on the same
* supply would. Fixed sinks pull the pins below ground at a few hundred mV of supply, where the
* VBIC diode stalls ngspice at ss_hot. The swing bench keeps fixed sinks from the start.
Iib ibias 0 pwl(0 0 1u 50u)
Itp itp 0 pwl(0 0 1u 75u)
Itn itn 0 pwl(0 0 1u 25u)
Iqp iqp 0 pwl(0 0 1u 50u)
Iqn iqn 0 pwl(0 0 1u 50u)

* SOURCE AND LOADS
Ecm cmi 0 vcm 0 1
Rsp inp cmi 50
Rsn inn cmi 50
Cop outp 0 200f
Con outn 0 200f

* 5 ns step limit: at 20 ns the VBIC predistortion diode stalled ngspice in the ramp at ff_cold
.control
set num_threads=1
tran 10n 12u 0 5n

* CM ERROR
let error1 = abs((v(xdut.x1p) + v(xdut.x1n))/2 - v(vcm))
let error2 = abs((v(xdut.x2p) + v(xdut.x2n))/2 - v(vcm))
let error = (error1 + error2 + abs(error1 - error2))/2
let outside = error gt 0.03

* SETTLING WINDOWS
* Each flag is forced high just after its event and low just before the window ends, so the
* last falling edge always exists. A loop that never settles then reads the whole window.
let flag_ramp = (outside or (time lt 1.001u)) and (time lt 4.99u)
let flag_open = (outside or (time lt 5.001u)) and (time lt 8.49u)
let flag_close = (outside or (time lt 8.501u)) and (time lt 11.99u)
meas tran ramp_done when flag_ramp=0.5 fall=last from=0.5u to=5u
meas tran open_done when flag_open=0.5 fall=last from=4.5u to=8.5u
meas tran close_done when flag_close=0.5 fall=last from=8u to=12u

* FIGURES
let settle_us = (ramp_done - 1u)*1e6
print settle_us
let settle_us = (open_done - 5u)*1e6
print settle_us
let settle_us = (close_done - 8.5u)*1e6
print settle_us
meas tran error_end max error from=11.5u to=12u
let cm_error_mv = error_end*1e3
print cm_error_mv
.endc

.end
