Preamplifier coupling ratio, gain at sense enable, DC gain and idle current

.param step=5m
.param t_e2=6.25n t_e3=7.5n t_e4=8.75n edge=100p bl_edge=200p

* SUPPLIES
* The sense core has its own supply, so its current is the two inverters while the latch is reset.
vdd vdd 0 {vdd}
vcore vdd_core 0 {vdd}
vss vss 0 0

* PHASE DRIVERS
vaz az_in 0 pwl(0 0 {t_e2} 0 {t_e2+edge} {vdd})
vazn az_n_in 0 pwl(0 {vdd} {t_e2} {vdd} {t_e2+edge} 0)
vpre pre_in 0 pwl(0 {vdd} {t_e3} {vdd} {t_e3+edge} 0)
vsae sae_in 0 pwl(0 {vdd} {t_e4} {vdd} {t_e4+edge} 0)
xdrv_az az_in vss vss vdd vdd az sky130_fd_sc_hd__inv_2
xdrv_azn az_n_in vss vss vdd vdd az_n sky130_fd_sc_hd__inv_2
xdrv_pre pre_in vss vss vdd vdd pre_n sky130_fd_sc_hd__inv_2
xdrv_sae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__inv_2

* BITLINES
* Only bl steps, so blb and the right inverter are the reference for common-mode drift.
vbl bl_src 0 pwl(0 {vdd} {t_e3} {vdd} {t_e3+bl_edge} {vdd-step})
vblb blb_src 0 {vdd}
rbl bl_src bl 1k
rblb blb_src blb 1k
xload bl blb vdd vss cell_load
xprech bl blb pre_n vdd precharge

* SENSE CORE AND LATCH
xdut bl blb az az_n sae s_n r_n vdd_core vss sense_core
xlatch s_n r_n q q_n vdd vss sr_latch
.ic v(q)=0 v(q_n)={vdd}

* AC TEST CURRENTS
iin 0 xdut.inl dc 0 ac 0
iout 0 xdut.outl dc 0 ac 0

.control
set num_threads=1

* TRANSIENT
save v(bl) v(blb) v(xdut.inl) v(xdut.inr) v(xdut.outl) v(xdut.outr) i(vcore)
tran 5p 9n
meas tran bl_0 find v(bl) at=7.4n
meas tran blb_0 find v(blb) at=7.4n
meas tran inl_0 find v(xdut.inl) at=7.4n
meas tran inr_0 find v(xdut.inr) at=7.4n
meas tran outl_0 find v(xdut.outl) at=7.4n
meas tran outr_0 find v(xdut.outr) at=7.4n
meas tran bl_1 find v(bl) at=8.75n
meas tran blb_1 find v(blb) at=8.75n
meas tran inl_1 find v(xdut.inl) at=8.75n
meas tran inr_1 find v(xdut.inr) at=8.75n
meas tran outl_1 find v(xdut.outl) at=8.75n
meas tran outr_1 find v(xdut.outr) at=8.75n
meas tran i_core avg i(vcore) from=2n to=6n

* A measure that fails leaves its vector undefined, so the assignment of ok fails and ok stays 0.
let ok = 0
let d_bl = (bl_1 - blb_1) - (bl_0 - blb_0)
let d_in = (inl_1 - inr_1) - (inl_0 - inr_0)
let d_out = (outl_1 - outr_1) - (outl_0 - outr_0)
let k = d_in / d_bl
let gain_ae = -d_out / d_in
let gain_sense = -d_out / d_bl
let idd_inv_ua = -1e6 * i_core / 2
let ok = length(k) + length(gain_ae) + length(gain_sense) + length(idd_inv_ua)
if ok lt 4
  echo "preamp: a transient measure failed"
  quit 1
end
echo "k = $&k"
echo "gain_ae = $&gain_ae"
echo "gain_sense = $&gain_sense"
echo "idd_inv_ua = $&idd_inv_ua"

* DC GAIN
* Test currents into the left inverter's input and output give its two-port with the switch closed.
* The inverter's transconductance is the non-reciprocal part (gm = Yoi - Yio), and its output
* conductance is what is left of Yoo once the switch is taken out (gds = Yoo + Yio).
alter iin acmag = 1
ac lin 1 1k 1k
let z_ii = v(xdut.inl)
let z_oi = v(xdut.outl)
alter iin acmag = 0
alter iout acmag = 1
ac lin 1 1k 1k
let z_io = v(xdut.inl)
let z_oo = v(xdut.outl)
let z_ii = ac1.z_ii
let z_oi = ac1.z_oi
let det = z_ii * z_oo - z_io * z_oi
let ok = 0
let gm = real((z_io - z_oi) / det)
let gds = real((z_ii - z_io) / det)
let gain_dc = gm / gds
let ok = length(gain_dc)
if ok lt 1
  echo "preamp: the AC two-port failed"
  quit 1
end
echo "gain_dc = $&gain_dc"
.endc
.end
