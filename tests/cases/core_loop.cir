core_cmfb stand-in: two-stage loop with the bench's net names, two loads in turn

* FIRST STAGE
* inverting, the only sign change in the loop
G1 m 0 vcm1 0 1m
R1 m 0 100k
C1 m 0 120p

* SECOND STAGE
G2 0 vcm1_drive m 0 1m
Ra vcm1_drive 0 20k
Ca vcm1_drive 0 1p

* FIRST-STAGE INPUT LOAD
Rb vcm1 0 10k
Cb vcm1 0 0.5p

* PROBE
Vprobe vcm1 vcm1_drive dc 0 ac 0
Iprobe 0 vcm1_drive dc 0 ac 0

* X1 AND REFERENCE LEVELS
Vx1p x1p 0 0.905
Vx1n x1n 0 0.905
Vvcm vcm 0 0.91

.control
set num_threads=1
set filetype=binary

* FIRST LOAD
op
write core_loop.raw v(x1p) v(x1n) v(vcm) v(vcm1) v(vcm1_drive)
set appendwrite
alter @vprobe[acmag]=1
ac dec 20 1 20e9
write core_loop.raw v(vcm1) v(vcm1_drive) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 20e9
write core_loop.raw v(vcm1) v(vcm1_drive) i(vprobe)
alter @iprobe[acmag]=0

* SECOND LOAD
alter ca 4p
op
write core_loop.raw v(x1p) v(x1n) v(vcm) v(vcm1) v(vcm1_drive)
alter @vprobe[acmag]=1
ac dec 20 1 20e9
write core_loop.raw v(vcm1) v(vcm1_drive) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 20e9
write core_loop.raw v(vcm1) v(vcm1_drive) i(vprobe)
.endc

.end
