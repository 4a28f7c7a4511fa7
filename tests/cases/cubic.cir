Cubic distortion of a sine for the HD3 tests
* Generates cubic_tran.raw in the folder it runs in (the test session runs it in build/test-cases)
* y = x + 0.02 x^3 with x = sin(2 pi 10 MHz t), so the third harmonic is
* 0.005 and the fundamental 1.015, HD3 = 20 log10(0.005/1.015) = -46.15 dBc.
* The cube is written as a product because ngspice takes x^3 as |x|^3.
vx x 0 dc 0 sin(0 1 10meg)
by y 0 v = v(x) + 0.02 * v(x) * v(x) * v(x)

* The default reltol leaves v(y) off by up to 0.4 mV, which moves the
* -46 dBc harmonic by 0.4 dB, so it is tightened.
.options reltol=1e-6

.control
set num_threads=1
tran 2n 2u
set filetype=binary
write cubic_tran.raw v(y)
.endc
.end
