Planted over-voltages in a two-level hierarchy for the stress flattener tests
* Generates stress_tran.raw in the folder it runs in (the test session runs it in build/test-cases)
* Planted peaks, every other terminal pair staying lower:
*   VCE 1.3 V on xdut.xb.xq1 at 0.6 us, emitter pulled to -0.1 V
*   VCE -1.5 V and reverse VBE 1.8 V on xdut.xa.xq1 at 0.6 us, emitter pushed to 2.7 V
*   1.9 V from drain to gate of xdut.xa.xm1 at 1.3 us, gate pulled to -1.7 V

* KIT STAND-INS
* resistors in place of the kit devices, so the deck runs without the PDK
.subckt sg13_lv_nmos d g s b w=1u l=1u
Rds d s 1meg
Rgs g s 1meg
Rbs b s 1meg
.ends sg13_lv_nmos
.subckt npn13G2 c b e bn Nx=1 selft=0
Rce c e 1meg
Rbe b e 1meg
.ends npn13G2
.subckt sg13_hv_nmos d g s b w=1u l=1u
Rds d s 1meg
.ends sg13_hv_nmos

* CELL
.subckt cell c g vss drop=0 spike=0
Vb b vss 0.9
Vd dm vss 0.2
Ve e vss pwl(0 0.2 0.5u 0.2 0.6u {0.2 - drop} 0.7u 0.2 2u 0.2)
Vgi gi g pwl(0 0 1.2u 0 1.3u {-spike} 1.4u 0 2u 0)
XQ1 c b e vss npn13G2 Nx=1 selft=0
XM1 dm gi vss vss ; comment inside the card
+ sg13_lv_nmos w = 1u l=0.13u
XMH c gi e vss sg13_hv_nmos w=1u l=0.45u    ; an hv device is not counted
.ends cell

* PAIR
.subckt pair c g vss
Xa c g vss cell drop=-2.5 spike=2.3
Xb c g vss cell drop=0.3
.ends pair

Vc c 0 1.2
Vg g 0 0.6
Xdut c g 0 pair

.control
set num_threads=1
set filetype=binary
tran 10n 2u
write stress_tran.raw v(c) v(g) v(xdut.xa.b) v(xdut.xa.dm) v(xdut.xa.e) v(xdut.xa.gi) v(xdut.xb.b) v(xdut.xb.dm) v(xdut.xb.e) v(xdut.xb.gi)
.endc
.end
