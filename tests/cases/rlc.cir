Series RLC bandpass pair for the biquad fit tests
* Generates rlc_ac.raw in the folder it runs in (the test session runs it in build/test-cases)
* f0 = 1/(2 pi sqrt(L C)) = 5.0329 MHz and Q = sqrt(L/C)/R, so Q = 2 for
* rp and Q = -3 for rn. The negative resistor puts the poles in the right
* half plane, which .ac evaluates without complaint.
vin in 0 dc 0 ac 1

lp in mp 1u
cp mp outp 1n
rp outp 0 15.8113883

ln in mn 1u
cn mn outn 1n
rn outn 0 -10.5409255

.control
set num_threads=1
ac dec 20 500k 50meg
set filetype=binary
write rlc_ac.raw v(outp) v(outn)
.endc
.end
