* bias: every reference from the ibias pin, ground-referred levels for the signal path
.subckt bias ibias vrefx eref vcasn vcasp vpl vpc vnb vnc vnh vpb qoff vdd vss

* PIN DIODE
* the bench sinks 50 uA from the pin; every hv PMOS copy has L = 1 um for 1 % ratio error without cascodes
XP0 ibias ibias vdd vdd sg13_hv_pmos w=16u l=1u ng=2

* HV NMOS MASTER
XP1 vnh ibias vdd vdd sg13_hv_pmos w=8u l=1u                  ; 25 uA
XNH0 vnh vnh vss vss sg13_hv_nmos w=2u l=1u

* VPB LINE
* The tails of both CMFBs, both offset loops and the buffer sources hang on a diode fed from vnh
* rather than on the pin node, so with a late ibias they cannot lead the sink lines. Ahead of the
* sinks the CMFBs push X1 past the lv limit.
XNPB vpb vnh vss vss sg13_hv_nmos w=2u l=1u                   ; 25 uA
XPB vpb vpb vdd vdd sg13_hv_pmos w=8u l=1u                    ; density of the pin diode

* LV PMOS MASTER
* high-swing diode at the density of the cell sources, 12.5 uA/um
XNH1 vpl vnh vss vss sg13_hv_nmos w=2u l=1u                   ; 25 uA
* The cascode takes its gate from a local copy of vpc. The shared vpc line carries every cell's
* top cascode gate and comes down far slower than vnh rises, so with a late ibias the master
* cascode stayed off, vpl fell to ground and turned every fold source fully on.
XPLC vpl vpcl sl vdd sg13_hv_pmos w=1.6u l=0.45u
XNH4 vpcl vnh vss vss sg13_hv_nmos w=1u l=1u                  ; 12.5 uA
XPD3 pdl pdl vdd vdd sg13_lv_pmos w=1u l=0.18u
XPD4 vpcl vpcl pdl vdd sg13_hv_pmos w=0.8u l=0.45u
XPL sl vpl vdd vdd sg13_lv_pmos w=2u l=0.18u
* Weak pull-up, about 1 uA. vpl has no load in the cells any more, and with a late ibias it
* floated down to 0.6 V and put 1.69 V across the gate of XPL.
XPUL vpl vss vdd vdd sg13_hv_pmos w=0.3u l=20u

* CASCODE LEVEL
* an lv diode at the source density puts the VSG of the mirror diode across every lv PMOS source,
* so the CM mirror of the cells has equal VSD at input and output
XNH2 vpc vnh vss vss sg13_hv_nmos w=1u l=1u                   ; 12.5 uA
XPD1 pd pd vdd vdd sg13_lv_pmos w=1u l=0.18u
XPD2 vpc vpc pd vdd sg13_hv_pmos w=0.68u l=0.45u              ; density of the fold cascode

* LV NMOS SINK MASTER
XP2 vnb ibias vdd vdd sg13_hv_pmos w=8u l=1u                  ; 25 uA
XNC0 vnb vnc n0 vss sg13_lv_nmos w=2u l=1u
XN0 n0 vnb vss vss sg13_lv_nmos w=2u l=1u                     ; quarter of the cell sink
XP3 vnc ibias vdd vdd sg13_hv_pmos w=4u l=1u                  ; 12.5 uA
* wide enough that vnc stays under 1.2 V in the ramp at ss_hot (0.3 um reached 1.33 V)
XND vnc vnc vss vss sg13_lv_nmos w=0.38u l=2u                 ; about 0.25 V across the bottom sink

* VREF_X REPLICA
* one finger of M1 at its finger current, so the CM loop fixes every input device current
XP4 vrefx ibias vdd vdd sg13_hv_pmos w=12u l=1u ng=2          ; 37.5 uA
XR vrefx vrefx vss vss sg13_lv_nmos w=0.3u l=0.13u

* EMITTER REFERENCE
* sinks the predistortion diode currents and the replica currents below
XE eref eref vss vss sg13_lv_nmos w=8u l=0.5u ng=4           ; 295 uA (tt)

* VCASN REPLICA
* half a finger of the M3/M4 cascode at its density, source on eref, so the joined drain sits at E
XP6 vcasn ibias vdd vdd sg13_hv_pmos w=12u l=1u ng=2          ; 37.5 uA
XCN vcasn vcasn eref vss sg13_hv_nmos w=1u l=0.45u

* VCASP REPLICA
* F = eref + 50 uA x 20 k, so VCE of the quad does not move with temperature
XP7 fr ibias vdd vdd sg13_hv_pmos w=20u l=1u ng=2             ; 62.5 uA
XRF fr eref vss rppd w=1u l=18u b=3
XCP vcasp vcasp fr pd sg13_hv_pmos w=0.83u l=0.45u          ; density and well of the output cascode
* Kept at 12.5 uA. A 50 uA sink brought the ten output cascodes on early in the supply ramp and X1
* overshot to 2.2 V at ss_cold, while it helped only where ibias arrives after the supply.
XNH3 vcasp vnh vss vss sg13_hv_nmos w=1u l=1u                 ; triode at 0.16 to 0.21 V, 8.7 to 11.7 uA (tt, ss_cold)
* weak pull-down, about 1 uA: with ibias missing vcasp would float high and hold the output
* cascodes off, and when ibias arrives the fold sources lift F to 2.3 V before the line comes down
XPDN vcasp vdd vss vss sg13_hv_nmos w=0.3u l=20u

* Q OFFSET
* About 8 uA into the vc1 diode of the Q predistortion sets where Q = 2 falls in the Q control. The Q
* pins move the diode pair by 10 uA either way, so a micro-ampere here shifts the control by 0.1.
* Trimmed from 2.53 um, where the f0 bench found Q = 2 at u = -0.80 (high range, ratio 0.1,
* ss_hot) once the fold boost was live.
XP8 qoff ibias vdd vdd sg13_hv_pmos w=2.45u l=1u
.ends bias
