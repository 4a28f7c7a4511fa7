RC low-pass for the raw-file reader tests
* Generates every rc_*.raw file in the folder it runs in (the test session runs it in build/test-cases)
v1 in 0 dc 0 ac 1 pulse(0 1 0 1n 1n 5u 10u)
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
tran 50n 4u
ac dec 5 1k 10meg

* SINGLE PLOTS
set filetype=ascii
setplot tran1
write rc_tran_ascii.raw v(in) v(out) i(v1)
setplot ac1
write rc_ac_ascii.raw v(out) i(v1)

set filetype=binary
setplot tran1
write rc_tran_binary.raw v(in) v(out) i(v1)
setplot ac1
write rc_ac_binary.raw v(out) i(v1)

* APPENDED PLOTS
* appendwrite adds to an existing file, so the old copies are removed first.
shell rm -f rc_both_binary.raw rc_both_ascii.raw
set appendwrite
setplot tran1
write rc_both_binary.raw v(out)
setplot ac1
write rc_both_binary.raw v(out)

set filetype=ascii
setplot tran1
write rc_both_ascii.raw v(out)
setplot ac1
write rc_both_ascii.raw v(out)
.endc
.end
