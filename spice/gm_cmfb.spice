* gm_cmfb: resistive-sense CMFB with a fast proportional path and a slow integrating path
.subckt gm_cmfb xp xn vref vcmfb vpb vdd vss

* SENSE
XRA xp sense vss rhigh w=0.5u l=44u b=9                     ; about 1.2 Mohm, no differential load
XRB xn sense vss rhigh w=0.5u l=44u b=9
XCA xp sense cap_cmim w=3u l=3u                              ; bypass keeps the sense wideband
XCB xn sense cap_cmim w=3u l=3u

* FAST PATH
* hv PMOS pair for the low X level; four times its side current sets the CM conductance
XT1 ta vpb vdd vdd sg13_hv_pmos w=6.4u l=1u                  ; 20 uA
XMA da sense ta vdd sg13_hv_pmos w=4u l=0.45u
XMB db vref ta vdd sg13_hv_pmos w=4u l=0.45u
XNA da da vss vss sg13_hv_nmos w=1u l=1u
XNB db db vss vss sg13_hv_nmos w=1u l=1u
XNO vcmfb da vss vss sg13_hv_nmos w=4u l=1u                  ; 40 uA

* SLOW PATH
* integrates the remaining error on ci, so X settles on vref whatever the source and sink ratios
XT3 t3 vpb vdd vdd sg13_hv_pmos w=0.64u l=1u                 ; 2 uA
XMC ci sense t3 vdd sg13_hv_pmos w=0.5u l=4u
XMD dd vref t3 vdd sg13_hv_pmos w=0.5u l=4u
XND dd dd vss vss sg13_hv_nmos w=0.5u l=2u
XNC ci dd vss vss sg13_hv_nmos w=0.5u l=2u
XCI ci vss cap_cmim w=12u l=12u
XNS vcmfb ci vss vss sg13_hv_nmos w=6u l=1u

* OUTPUT
* the diode that the controlled fold sources mirror one to one
XPO vcmfb vcmfb vdd vdd sg13_lv_pmos w=4u l=0.18u
.ends gm_cmfb
