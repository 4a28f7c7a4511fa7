* predist: Gilbert predistortion, vc1 - vc2 = VT ln(I1/I2) above the emitter reference
.subckt predist itp itn vc1 vc2 qt1 qt2 eref vnh vdd vss

* PIN DIODES
* the bench sinks I1 and I2 from the pins, up to 100 uA each
XPA itp itp vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XPB itn itn vdd vdd sg13_hv_pmos w=8u l=1u ng=2

* MIRRORS INTO THE DIODES
XPA1 vc1 itp vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XPB1 vc2 itn vdd vdd sg13_hv_pmos w=8u l=1u ng=2
XD1 vc1 vc1 eref vss npn13G2 Nx=1 selft=0                             ; quad emitter size
XD2 vc2 vc2 eref vss npn13G2 Nx=1 selft=0

* TRACKING OUTPUTS
* 0.22 I1 and 0.22 I2 for the Q predistortion, so the least damping of the Q cell grows with f0
XPAT qt1 itp vdd vdd sg13_hv_pmos w=1.76u l=1u
XPBT qt2 itn vdd vdd sg13_hv_pmos w=1.76u l=1u

* HOLD
* 10 uA less a fifth of I1 + I2 feeds both diodes equally, so vc stays up while the pin currents are missing
* and is exactly zero once they exceed 50 uA together
XPAH hold itp vdd vdd sg13_hv_pmos w=1.6u l=1u
XPBH hold itn vdd vdd sg13_hv_pmos w=1.6u l=1u
XNHS hold vnh vss vss sg13_hv_nmos w=0.8u l=1u               ; 10 uA
XPH hold hold vdd vdd sg13_hv_pmos w=2u l=1u
XPH1 vc1 hold vdd vdd sg13_hv_pmos w=1u l=1u
XPH2 vc2 hold vdd vdd sg13_hv_pmos w=1u l=1u
.ends predist
