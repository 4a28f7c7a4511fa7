* gm_cmfb: resistive-sense CMFB with a fast proportional path and a slow integrating path
.subckt gm_cmfb xp xn vref vcmfb vpb vdd vss

* SENSE
* Each leg is ten straight 44 um rhigh pieces joined in metal, 1.45 Mohm in all. The pieces lie
* over an n-well, because with the substrate as body the resistor model passes its vmax and the
* power-up transient stalls at 85 C. The well is tied to ta and not to sense, so that its junction
* (104 fF at 0 V, 60 fF at 2.15 V, carried by the wells file of the layout) loads the pair's tail
* and not the sense. ta sits 1.2 to 1.3 V above the pieces, which moves their resistance by under
* 1 ppm in the model.
XRA1 xp ra1 ta rhigh w=0.5u l=44u
XRA2 ra1 ra2 ta rhigh w=0.5u l=44u
XRA3 ra2 ra3 ta rhigh w=0.5u l=44u
XRA4 ra3 ra4 ta rhigh w=0.5u l=44u
XRA5 ra4 ra5 ta rhigh w=0.5u l=44u
XRA6 ra5 ra6 ta rhigh w=0.5u l=44u
XRA7 ra6 ra7 ta rhigh w=0.5u l=44u
XRA8 ra7 ra8 ta rhigh w=0.5u l=44u
XRA9 ra8 ra9 ta rhigh w=0.5u l=44u
XRA10 ra9 sense ta rhigh w=0.5u l=44u
XRB1 xn rb1 ta rhigh w=0.5u l=44u
XRB2 rb1 rb2 ta rhigh w=0.5u l=44u
XRB3 rb2 rb3 ta rhigh w=0.5u l=44u
XRB4 rb3 rb4 ta rhigh w=0.5u l=44u
XRB5 rb4 rb5 ta rhigh w=0.5u l=44u
XRB6 rb5 rb6 ta rhigh w=0.5u l=44u
XRB7 rb6 rb7 ta rhigh w=0.5u l=44u
XRB8 rb7 rb8 ta rhigh w=0.5u l=44u
XRB9 rb8 rb9 ta rhigh w=0.5u l=44u
XRB10 rb9 sense ta rhigh w=0.5u l=44u
* The bypass keeps the sense wideband. With the well on ta the pieces' own capacitance no longer
* bypasses to sense, and 3 x 3 um left the extracted cell 55.9 deg at ff_cold.
XCA xp sense cap_cmim w=3.5u l=3.5u                          ; 18 fF
XCB xn sense cap_cmim w=3.5u l=3.5u

* FAST PATH
* hv PMOS pair for the low X level; four times its side current sets the CM conductance
XT1 ta vpb vdd vdd sg13_hv_pmos w=6.4u l=1u                  ; 20 uA
XMA da sense ta vdd sg13_hv_pmos w=4u l=0.45u
XMB db vref ta vdd sg13_hv_pmos w=4u l=0.45u
XNA da da vss vss sg13_hv_nmos w=1u l=1u
XNB db db vss vss sg13_hv_nmos w=1u l=1u
XNO vcmfb da vss vss sg13_hv_nmos w=4u l=1u                  ; 40 uA
* XMA and XMB are each drawn as two 2 um halves in the order A B B A, so the pair shares one
* centroid; the halves are parallel and keep the total W and L given here.

* SLOW PATH
* integrates the remaining error on ci, so X settles on vref whatever the source and sink ratios
XT3 t3 vpb vdd vdd sg13_hv_pmos w=0.64u l=1u                 ; 2 uA
XMC ci sense t3 vdd sg13_hv_pmos w=0.5u l=4u
XMD dd vref t3 vdd sg13_hv_pmos w=0.5u l=4u
XND dd dd vss vss sg13_hv_nmos w=0.5u l=2u
XNC ci dd vss vss sg13_hv_nmos w=0.5u l=2u
XCI ci vss cap_cmim w=12u l=12u
XNS vcmfb ci sl vss sg13_hv_nmos w=6u l=1u                   ; 23 uA (ss_hot)

* SLOW PATH LIMIT
* Caps the slow path near 55 uA (ss_hot). While the supply ramp holds X under vref, ci winds up,
* and without the cap XNS reached 180 uA and held X1 near 2 V for 100 ns after it crossed vref.
XT4 nl vpb vdd vdd sg13_hv_pmos w=0.64u l=1u                 ; 2 uA
XNL0 nl nl vss vss sg13_hv_nmos w=0.5u l=2u
XNL sl nl vss vss sg13_hv_nmos w=16u l=2u

* OUTPUT
* the diode that the controlled fold sources mirror one to one
XPO vcmfb vcmfb vdd vdd sg13_lv_pmos w=4u l=0.18u
.ends gm_cmfb
