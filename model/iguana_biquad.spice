* iguana_biquad_model: the biquad of the Verilog-A blocks, wired as the transistor top
* Every parameter comes from a .param file of block-bench results at one corner (benches/model.py
* writes it); the compiled modules are loaded with pre_osdi. vss must be the ground node, because
* the modules return their currents to it.
.subckt iguana_biquad_model inp inn outp outn vcm ibias itp itn iqp iqn range vdd vss

* BIAS
* vcm drives the X level through a resistor, as the high-impedance reference pin does
Vref vref vss {vref}
Rvcm vcm vref 10k
Rib vdd ibias 10k

* TUNING
Npf itp itn vcf1 vcf2 vcq1 vcq2 vdd predist_f0
Npq iqp iqn vcq1 vcq2 vdd vdd vdd predist_q

* TRANSCONDUCTORS
Ngmi inn inp x2p x2n vcf1 vcf2 cell
Ngm12 x2n x2p x1p x1n vcf1 vcf2 cell
Ngm21 x1p x1n x2p x2n vcf1 vcf2 cell
Ngm22a x2p x2n x2p x2n vcq1 vcq2 cell
Ngm22b x2p x2n x2p x2n vcq1 vcq2 cell

* COMMON-MODE LOOPS
Ncm1 x1p x1n vref sense
Ncm2 x2p x2n vref sense

* OFFSET LOOP INPUTS
Nof1 x1p x1n sense_ofs
Nof2 x2p x2n sense_ofs

* CAPACITORS
Ncb1 x1p x1n range vdd bank1
Ncb2 x2p x2n range vdd bank2

* OUTPUT
Nbuf x2p x2n outp outn follower

* WIRE LOADS
* the estimates of the transistor top
Cw1p x1p vss {cw_x1}
Cw1n x1n vss {cw_x1}
Cw2p x2p vss {cw_x2}
Cw2n x2n vss {cw_x2}

.model cell iguana_gm gm_max={gm_max} nq={nq} c3={c3} fp={fp} go={go} cout={cout} gin={gin}
+ cin={cin} ibase={ibase}
.model predist_f0 iguana_predist share=1 i_hold=0 n_pd={n_pd} vos={vos_pd} vbe0={vbe0}
+ veref={veref} t_same={t_same} t_cross={t_cross} g_tail={g_tail}
.model predist_q iguana_predist share={share} i_hold={i_hold} n_pd={n_pd} vos={vos_q}
+ vbe0={vbe0} veref={veref}
.model sense iguana_cmfb gs={gs} cs={cs} cs1={cs1} rs1={rs1} cs2={cs2} rs2={rs2}
.model sense_ofs iguana_offset_loop g_ofs={g_ofs} c_ofs={c_ofs} c_ofs1={c_ofs1}
+ r_ofs1={r_ofs1} c_ofs2={c_ofs2} r_ofs2={r_ofs2}
.model bank1 iguana_capbank cfix={cb1_cfix} rlead={cb1_rlead} csw={cb1_csw} rsw={cb1_rsw}
+ coff={cb1_coff}
.model bank2 iguana_capbank cfix={cb2_cfix} rlead={cb2_rlead} csw={cb2_csw} rsw={cb2_rsw}
+ coff={cb2_coff}
.model follower iguana_buffer av={av} vshift={vshift} rout={rout} cout_b={cout_b}
+ gin_b={gin_b} cin_b={cin_b}
.ends iguana_biquad_model
