* offset_loop: slow integrator from the X1 differential level to the fixed fold sources on X2
.subckt offset_loop x1p x1n vofp vofn vpb vnh vdd vss wsense=0.64u lsense=1u wtail=2.4u wfix=0.24u lab=4u cint=36u

* SENSE
* Degenerated hv PMOS pair on X1, each device in its own well on its source, so the gate
* capacitance is bootstrapped and X1 sees only a few fF. The degeneration keeps the
* integrator gain low and its input range wide.
XT t vpb vdd vdd sg13_hv_pmos w={wsense} l={lsense}
XRS1A t r1a t rhigh w=1u l=44u                               ; 310 kohm a side over one well on t
XRS1B r1a r1b t rhigh w=1u l=44u
XRS1C r1b r1c t rhigh w=1u l=44u
XRS1D r1c r1d t rhigh w=1u l=44u
XRS1E r1d s1 t rhigh w=1u l=44u
XRS2A t r2a t rhigh w=1u l=44u
XRS2B r2a r2b t rhigh w=1u l=44u
XRS2C r2b r2c t rhigh w=1u l=44u
XRS2D r2c r2d t rhigh w=1u l=44u
XRS2E r2d s2 t rhigh w=1u l=44u
XS1 dd x1n s1 s1 sg13_hv_pmos w=2u l=8u
XS2 ci x1p s2 s2 sg13_hv_pmos w=2u l=8u

* INTEGRATOR
* long mirror, because its mismatch refers to X1 through the low gm of the degenerated pair
XND dd dd vss vss sg13_hv_nmos w=2u l=20u
XNC ci dd vss vss sg13_hv_nmos w=2u l=20u
XCI ci rf cap_cmim w={cint} l={cint}                          ; on rf, so the power-up starts with the steering balanced
XCK ci vss cap_cmim w=8u l=8u                               ; matches the mirror gates on dd, whose charge would kick ci at power-up

* CLAMP
* Keeps ci within a threshold of rf, just past full steering. Without it ci winds up while the
* other loop still holds X1 at a rail, and the two loops then relax rail to rail.
XCL1 rf rf ci ci sg13_hv_pmos w=0.3u l=4u
XCL2 ci ci rf rf sg13_hv_pmos w=0.3u l=4u

* REFERENCE
* ci at rf gives no correction. rf carries far more than the sense tail, so the integrating
* cap cannot pull it off while the sense pair slews.
XTR rf vpb vdd vdd sg13_hv_pmos w=3.2u l=1u                  ; 10 uA
XNR rf rf vss vss sg13_hv_nmos w=2u l=2u

* LEVEL SHIFT
XBA ga vpb vdd vdd sg13_hv_pmos w=0.64u l=1u                 ; 2 uA
XFA vss ci ga ga sg13_hv_pmos w=2u l=1u
XBB gb vpb vdd vdd sg13_hv_pmos w=0.64u l=1u
XFB vss rf gb gb sg13_hv_pmos w=2u l=1u

* STEERING
* two tails (12.5 uA a um) joined through the degeneration, so the diodes share a fixed current
XNA vofp ga na vss sg13_hv_nmos w=4u l=1u
XNB vofn gb nb vss sg13_hv_nmos w=4u l=1u
XRAB na nb na rhigh w=0.5u l={lab}
XTA na vnh vss vss sg13_hv_nmos w={wtail} l=1u
XTB nb vnh vss vss sg13_hv_nmos w={wtail} l=1u

* FOLD SOURCE GATES
* Each diode matches one fold source, so the fixed sink and one tail set the same 33 uA that
* the fold sources carry from vpl.
XDP vofp vofp vdd vdd sg13_lv_pmos w=2.3u l=0.18u
XDN vofn vofn vdd vdd sg13_lv_pmos w=2.3u l=0.18u
XKP vofp vnh vss vss sg13_hv_nmos w={wfix} l=1u
XKN vofn vnh vss vss sg13_hv_nmos w={wfix} l=1u
XCV vofp vofn cap_cmim w=20u l=20u                           ; the diode noise would reach X2 four times over
.ends offset_loop
