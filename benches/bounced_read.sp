Waveforms of one 30 mV read under the 100 mV bounce, for the datasheet

.param split=30m bounce=0.1
.param t_e2=6.25n t_e3=7.5n t_e4=8.75n t_e5=10n edge=100p bl_edge=200p bounce_edge=200p

* SUPPLY AND BOUNCE
vsupply vdd_ext 0 {vdd}
vbounce_dd vdd_ext vdd pwl(0 0 {t_e4} 0 {t_e4+bounce_edge} {bounce})
vbounce_ss vss 0 pwl(0 0 {t_e4} 0 {t_e4+bounce_edge} {bounce})

* PHASE DRIVERS
vaz az_in vss pwl(0 0 {t_e2} 0 {t_e2+edge} {vdd})
vazn az_n_in vss pwl(0 {vdd} {t_e2} {vdd} {t_e2+edge} 0)
vpre pre_in vss pwl(0 {vdd} {t_e3} {vdd} {t_e3+edge} 0)
vsae sae_in vss pwl(0 {vdd} {t_e4} {vdd} {t_e4+edge} 0 {t_e5} 0 {t_e5+edge} {vdd})
xdrv_az az_in vss vss vdd vdd az sky130_fd_sc_hd__inv_2
xdrv_azn az_n_in vss vss vdd vdd az_n sky130_fd_sc_hd__inv_2
xdrv_pre pre_in vss vss vdd vdd pre_n sky130_fd_sc_hd__inv_2
xdrv_sae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__inv_2

* BITLINES
vbl bl_src vss pwl(0 {vdd} {t_e3} {vdd} {t_e3+bl_edge} {vdd-max(0,-split)})
vblb blb_src vss pwl(0 {vdd} {t_e3} {vdd} {t_e3+bl_edge} {vdd-max(0,split)})
rbl bl_src bl 1k
rblb blb_src blb 1k
xload bl blb vdd vss cell_load
xprech bl blb pre_n vdd precharge

* SENSE CORE AND LATCH
xdut bl blb az az_n sae s_n r_n vdd vss sense_core
xlatch s_n r_n q q_n vdd vss sr_latch
.ic v(q)=0 v(q_n)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vss v(bl) v(blb) v(sae) v(xdut.inl) v(xdut.inr) v(xdut.outl) v(xdut.outr) v(s_n) v(r_n) v(q)
tran 5p 11.25n
wrdata bounced_read.txt v(vdd) v(vss) v(bl) v(blb) v(sae) v(xdut.inl) v(xdut.inr) v(xdut.outl) v(xdut.outr) v(s_n) v(r_n) v(q)

let half = v(vdd)[0] / 2
meas tran q_end find v(q) at=11.2n
let read_ok = q_end gt half
echo "read_ok = $&read_ok"
.endc

.end
