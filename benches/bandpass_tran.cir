iguana_biquad bandpass from power-up, tones at f0 against f0/3 and 3 f0
.include ../spice/iguana_biquad.spice

* TONES
* grid of 9.55 MHz, so the f0 tone (32nd line) and its neighbours (11th and 97th) fit one window
* exactly and no tone is a low harmonic or third-order product of another
.param fgrid=9.55e6
.param atone=10m
.param ton=2.7u

* DEVICE
Xdut inp inn outp outn vcm ibias itp itn iqp iqn range vdd 0 iguana_biquad

* SUPPLY, BIAS AND RANGE
* the range pin comes up with the supply in the low range and a 1 ns edge selects the high range
Vdd vdd 0 pwl(0 0 1u {vdd})
Vrange range 0 pwl(0 0 1u {vdd} 1.5u {vdd} 1.501u 0)
* the pin references ramp with the supply, as in the startup bench
Iib ibias 0 pwl(0 0 1u 50u)
Itp itp 0 pwl(0 0 1u 75u)
Itn itn 0 pwl(0 0 1u 25u)
* Q control -0.84 gives Q = 1.9 at mid tuning, typical corner
Iqp iqp 0 pwl(0 0 1u 8u)
Iqn iqn 0 pwl(0 0 1u 92u)

* SOURCE
Ecm cmi 0 vcm 0 1
Vlp s1p cmi sin(0 {atone} {11*fgrid} {ton})
Vfp s2p s1p sin(0 {atone} {32*fgrid} {ton})
Vhp inp_s s2p sin(0 {atone} {97*fgrid} {ton})
Vln s1n cmi sin(0 {-atone} {11*fgrid} {ton})
Vfn s2n s1n sin(0 {-atone} {32*fgrid} {ton})
Vhn inn_s s2n sin(0 {-atone} {97*fgrid} {ton})
Rsp inp inp_s 50
Rsn inn inn_s 50

* LOADS
Cop outp 0 200f
Con outn 0 200f

.control
set num_threads=1
set filetype=binary
tran 0.05n 2.9u 2.79u
write bandpass_tran.raw v(outp) v(outn) v(inp) v(inn)
.endc
.end
