* predist: Gilbert predistortion, vc1 - vc2 = VT ln(I1/I2) above the emitter reference
.subckt predist itp itn vc1 vc2 qt1 qt2 eref vnh vdd vss

* PIN DIODES
* the bench sinks I1 and I2 from the pins, up to 100 uA each
XPA itp itp vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XPB itn itn vdd vdd sg13_hv_pmos w=8u l=1u ng=2

* Q PIN SHUNTS
* With qt1 and qt2 on vdd (the Q instance) these are diodes beside XPA and XPB that take 90 % of the
* pin currents, so the Q control moves the Q diodes by a tenth as much. Where qt1 and qt2 drive the
* Q diodes (the f0 instance) gate and drain are the high side and the shunts stay off.
XPAS itp itp qt1 vdd sg13_hv_pmos w=72u l=1u ng=8
XPBS itn itn qt2 vdd sg13_hv_pmos w=72u l=1u ng=8

* MIRRORS INTO THE DIODES
XPA1 vc1 itp vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XPB1 vc2 itn vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XD1 vc1 vc1 eref vss npn13G2 Nx=1 selft=0                             ; quad emitter size
XD2 vc2 vc2 eref vss npn13G2 Nx=1 selft=0

* TRACKING OUTPUTS
* 0.66 I1 + 0.53 I2 into the vc1 Q diode and 0.53 I1 + 0.66 I2 into vc2: a common 1.19 (I1 + I2)
* against which the Q pins move the pair little, and 0.13 (I1 - I2) of tracking, so the least
* damping of the Q cells follows x. The common part comes from the tuning pins like the tail of the
* Q gain pair, so the pair stays under a loop gain of one whichever bias arrives first.
XPAT qt1 itp vdd vdd sg13_hv_pmos w=5.27u l=1u
XPBT qt2 itn vdd vdd sg13_hv_pmos w=5.27u l=1u
XPAX qt2 itp vdd vdd sg13_hv_pmos w=4.25u l=1u
XPBX qt1 itn vdd vdd sg13_hv_pmos w=4.25u l=1u

* Q GAIN
* A cross-coupled npn pair on the Q diodes, with a tail of 0.48 (I1 - I2), divides the Q diode
* difference by 1 - 2 I_tail / (sum of the Q diode currents): a gain of 1.07 at ratio 0.1 and about
* 2.5 at 0.9. The Q control then grows with x like the Gm it has to damp, so one control range
* covers both tuning ends. In the Q instance the pair sits on vdd and idles.
XPAD dif itp vdd vdd sg13_hv_pmos w=3.84u l=1u
XPBD m2 itn vdd vdd sg13_hv_pmos w=3.84u l=1u
XNM2 m2 m2 vss vss sg13_hv_nmos w=4u l=1u
XNM2B dif m2 vss vss sg13_hv_nmos w=4u l=1u
XNTD dif dif vss vss sg13_hv_nmos w=4u l=1u                   ; 0.48 (I1 - I2), off for I2 > I1
XNT tail dif vss vss sg13_hv_nmos w=4u l=1u
XQA qt1 qt2 tail vss npn13G2 Nx=1 selft=0
XQB qt2 qt1 tail vss npn13G2 Nx=1 selft=0

* HOLD
* 10 uA less a fifth of I1 + I2 feeds both diodes equally, so vc stays up while the pin currents are missing
* and is exactly zero once they exceed 50 uA together. The Q instance keeps 5 uA a side, because its
* shunts leave a fiftieth of the Q pin currents here.
XPAH hold itp vdd vdd sg13_hv_pmos w=1.6u l=1u
XPBH hold itn vdd vdd sg13_hv_pmos w=1.6u l=1u
XNHS hold vnh vss vss sg13_hv_nmos w=0.8u l=1u               ; 10 uA
XPH hold hold vdd vdd sg13_hv_pmos w=2u l=1u
XPH1 vc1 hold vdd vdd sg13_hv_pmos w=1u l=1u
XPH2 vc2 hold vdd vdd sg13_hv_pmos w=1u l=1u
.ends predist
