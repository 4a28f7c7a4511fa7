two-stage loop with loading on both sides of a double-injection probe

* FIRST STAGE
* inverting, the only sign change in the loop
G1 m 0 b 0 1m
R1 m 0 100k
C1 m 0 120p

* SECOND STAGE
G2 0 a m 0 1m
Ra a 0 20k
Ca a 0 1p

* FIRST-STAGE INPUT LOAD
Rb b 0 10k
Cb b 0 0.5p

* PROBE
Vprobe b a dc 0 ac 1
Iprobe 0 a dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
ac dec 10 1e3 1e9
write loop_ac.raw v(a) v(b) i(vprobe)
set appendwrite
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 10 1e3 1e9
write loop_ac.raw v(a) v(b) i(vprobe)
.endc

.end
