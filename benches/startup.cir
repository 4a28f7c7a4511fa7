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

* 1 ns step limit: the VBIC predistortion diode stalled ngspice at the end of the ramp, at 20 ns
* with the schematic at ff_cold and at 5 ns with the drawn core at ss_cold and ff_cold
.control
set num_threads=1
tran 10n 12u 0 1n

* CM ERRORS
* X1 and X2 against vcm, and vcm against its own level at the end of the ramp window
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
let error1 = abs(cm1 - v(vcm))
let error2 = abs(cm2 - v(vcm))
let error = (error1 + error2 + abs(error1 - error2))/2
meas tran vcm_level find v(vcm) at=4.99u
let drift = abs(v(vcm) - vcm_level)
let error_ramp = (error + drift + abs(error - drift))/2

* SETTLING
* Each flag is forced low just before its window ends, so the last falling edge always exists and
* a loop that never settles reads the whole window. From the ramp nothing is forced high, because
* vcm starts at 0 V, far from its level. A range change is forced high at its own instant only, so
* a kick that stays inside the band reads one time step.
let flag_ramp = (error_ramp gt 0.03) and (time lt 4.99u)
let flag_open = ((error gt 0.03) or (time le 5u)) and (time lt 8.49u)
let flag_close = ((error gt 0.03) or (time le 8.5u)) and (time lt 11.99u)
meas tran ramp_done when flag_ramp=0.5 fall=last from=0 to=5u
meas tran open_done when flag_open=0.5 fall=last from=4.9u to=8.5u
meas tran close_done when flag_close=0.5 fall=last from=8.4u to=12u

* LARGEST ERRORS AFTER EACH EVENT
meas tran error_ramp_max max error from=1u to=5u
meas tran error_open_max max error from=5u to=8.5u
meas tran error_close_max max error from=8.5u to=12u
meas tran error_end max error from=11.5u to=12u
meas tran error1_end max error1 from=11.5u to=12u
meas tran error2_end max error2 from=11.5u to=12u

* FIGURES
* settle_us counts from the start of the supply ramp, the range figures from their own edge
let settle_us = ramp_done*1e6
print settle_us
let settle_open_us = (open_done - 5u)*1e6
print settle_open_us
let settle_close_us = (close_done - 8.5u)*1e6
print settle_close_us
let cm_error_ramp_mv = error_ramp_max*1e3
print cm_error_ramp_mv
let cm_error_open_mv = error_open_max*1e3
print cm_error_open_mv
let cm_error_close_mv = error_close_max*1e3
print cm_error_close_mv
let cm_error_mv = error_end*1e3
print cm_error_mv
let cm_error_x1_mv = error1_end*1e3
print cm_error_x1_mv
let cm_error_x2_mv = error2_end*1e3
print cm_error_x2_mv
.endc

.end
