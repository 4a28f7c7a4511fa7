* offset_loop: slow integrator from the differential level of one X node to the fixed fold sources of the other
.subckt offset_loop x1p x1n vofp vofn vpb vnh itp itn vdd vss wsense=0.64u lsense=1u wtail=2.4u wfix=0.24u lab=4u cint=36u

* SENSE
* Degenerated hv PMOS pair, each device in its own well on its source, so its gate capacitance is
* bootstrapped and the X node sees only a few fF. The degeneration keeps the integrator gain low
* and its input range wide. The resistors are 1 um wide because their mismatch, times the 0.35 V
* across them, refers straight to the X node.
XT t vpb vdd vdd sg13_hv_pmos w={wsense} l={lsense}             ; 2.27 uA at 0.83 V, saturated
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
XS1 dd x1n s1 s1 sg13_hv_pmos w=2u l=8u                       ; 1.14 uA, vsd 1.0 V
XS2 ci x1p s2 s2 sg13_hv_pmos w=2u l=8u

* INTEGRATOR
* The mirror is long for matching, since its mismatch refers to the input through the low gm of
* the degenerated pair, and no larger, because its gates charge slowly in the supply ramp.
XND dd dd vss vss sg13_hv_nmos w=2u l=20u                     ; 1.14 uA, dd 1.09 V
XNC ci dd vss vss sg13_hv_nmos w=2u l=20u
XCI ci rf cap_cmim w={cint} l={cint}                          ; on rf, so the power-up starts with the steering balanced
XCK ci vss cap_cmim w=8u l=8u                                 ; takes the charge that the mirror gates would kick into ci

* CLAMP
* Keeps ci within about a threshold of rf, just past full steering. Without it ci winds up while
* the other loop still holds its node at a rail, and the two loops relax rail to rail.
XCL1 rf rf ci ci sg13_hv_pmos w=0.3u l=4u                     ; off, under 1e-16 A
XCL2 ci ci rf rf sg13_hv_pmos w=0.3u l=4u

* REFERENCE
* ci at rf gives no correction. rf carries far more than the sense tail, so the integrating cap
* cannot pull it off while the sense pair slews.
XTR rf vpb vdd vdd sg13_hv_pmos w=3.2u l=1u                   ; 10.3 uA
XNR rf rf vss vss sg13_hv_nmos w=2u l=2u                      ; rf 1.06 V

* LEVEL SHIFT
XBA ga vpb vdd vdd sg13_hv_pmos w=0.64u l=1u                  ; 2.29 uA
XFA vss ci ga ga sg13_hv_pmos w=2u l=1u                       ; ga 1.96 V
XBB gb vpb vdd vdd sg13_hv_pmos w=0.64u l=1u
XFB vss rf gb gb sg13_hv_pmos w=2u l=1u

* STEERING
* two tails joined through the degeneration, so the diodes share a fixed current at every corner
XNA vofp ga na vss sg13_hv_nmos w=4u l=1u                     ; 28.9 uA, vds 1.86 V
XNB vofn gb nb vss sg13_hv_nmos w=4u l=1u
XRAB na nb na rhigh w=0.5u l={lab}
XTA na vnh ta vss sg13_hv_nmos w={wtail} l=1u                ; 28.9 uA at vds 0.79 V with wtail 2.4u
XTB nb vnh tb vss sg13_hv_nmos w={wtail} l=1u
XSA ta vnt vss vss sg13_hv_nmos w=8u l=1u                     ; on only with the tuning current
XSB tb vnt vss vss sg13_hv_nmos w=8u l=1u

* TAIL SWITCH FROM THE TUNING PINS
* With the tuning pins open the quads steer nothing, the loop from this X node through the other
* and back is broken, and a loop left on drives both nodes apart to the rails. The wide devices
* under the tails take their gate from a quarter of each tuning pin current, as the
* predistortion's pin diodes see it, so they turn the tails off while the tuning current is
* missing and sit in triode under the tails once it is there. The tails' current still follows
* vnh, as the bias comes up.
* XNK holds vnt at ground until the pins carry a fifth of their current. An open pin with the
* capacitance of its source charges through its diode for microseconds after the ramp (1.7 uA for
* 0.5 pF in a 1 us ramp), and a quarter of that charge current turns the tails partly on.
XTP vnt itp vdd vdd sg13_hv_pmos w=2u l=1u                    ; I1 / 4
XTN vnt itn vdd vdd sg13_hv_pmos w=2u l=1u                    ; I2 / 4
XNT vnt vnt vss vss sg13_hv_nmos w=1.6u l=1u                  ; 20 uA at the density of vnh's master
XNK vnt vnh vss vss sg13_hv_nmos w=0.4u l=1u                  ; 5 uA threshold

* INTEGRATOR HOLD
* Shorts the integrating cap while vnt is down, so the integrator cannot wind up on its own offset
* with the loop open and starts from rf, with no trim, when the tuning current arrives.
XHU hd vss vdd vdd sg13_hv_pmos w=0.3u l=20u                  ; about 1 uA, on from the ramp
XHD hd vnt vss vss sg13_hv_nmos w=1u l=1u
XHS ci hd rf vss sg13_hv_nmos w=0.3u l=0.45u

* FOLD SOURCE GATES
* Each diode matches one fold source, and with the fixed sink and one tail it sets the 33 uA that
* vpl gives the fold sources of the untrimmed cells.
XDP vofp vofp vdd vdd sg13_lv_pmos w=2.3u l=0.18u             ; 33.1 uA, vofp 2.65 V as vpl
XDN vofn vofn vdd vdd sg13_lv_pmos w=2.3u l=0.18u
XKP vofp vnh vss vss sg13_hv_nmos w={wfix} l=1u               ; 4.2 uA with wfix 0.24u
XKN vofn vnh vss vss sg13_hv_nmos w={wfix} l=1u
XCV vofp vofn cap_cmim w=20u l=20u                            ; filters the diode noise, which reaches every trimmed cell
.ends offset_loop
