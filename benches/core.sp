Sense core alone reading a 30 mV bitline split set through 1 kohm, both polarities

.param split=30m latch_q=0
.param t_e2=6.25n t_e3=7.5n t_e4=8.75n t_e5=10n edge=100p bl_edge=200p

* END OF A READ
* The read checks run to e6, 1.25 ns after sense enable falls.
.param t_sense_end=11.25n
.csparam t_sense_end={t_sense_end}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* PHASE DRIVERS
* Auto-zero is closed from the operating point, standing in for the previous e5.
vaz az_in 0 pwl(0 0 {t_e2} 0 {t_e2+edge} {vdd})
vazn az_n_in 0 pwl(0 {vdd} {t_e2} {vdd} {t_e2+edge} 0)
vsae sae_in 0 pwl(0 {vdd} {t_e4} {vdd} {t_e4+edge} 0 {t_e5} 0 {t_e5+edge} {vdd})
xdrv_az az_in vss vss vdd vdd az sky130_fd_sc_hd__inv_2
xdrv_azn az_n_in vss vss vdd vdd az_n sky130_fd_sc_hd__inv_2
xdrv_sae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__inv_2

* BITLINES
* The wordline stays low, so the bench sources set the split and no cell is read.
vbl bl_src 0 pwl(0 {vdd} {t_e3} {vdd} {t_e3+bl_edge} {vdd-max(0,-split)})
vblb blb_src 0 pwl(0 {vdd} {t_e3} {vdd} {t_e3+bl_edge} {vdd-max(0,split)})
rbl bl_src bl 1k
rblb blb_src blb 1k
* Kit MIM capacitors stand for the bitline, about 150 fF each.
xcbl bl vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
xcblb blb vss sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6

* SENSE CORE AND LATCH
* The set-reset latch is built from kit NAND gates, so the core is the only cell of the project here.
xdut bl blb az az_n sae s_n r_n vdd vss sense_core
xnand_q s_n q_n vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
xnand_qn r_n q vss vss vdd vdd q_n sky130_fd_sc_hd__nand2_1

* Each read starts from the opposite data, so the latch must flip.
.ic v(q)={latch_q*vdd} v(q_n)={(1-latch_q)*vdd}

.include benches/split_read.inc
.end
