Auto-zero start-up from either rail

.param edge=100p
.param t_e5=0.5n t_e2=6.75n t_e3=8n t_e4=9.25n t_next=10.5n

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* PHASE DRIVERS
* Auto-zero closes at e5 and opens at e2, then closes again at the next e5 for a long settle.
* The latch resets at e5 with the auto-zero closing, so its kick settles over the whole window.
vaz az_in 0 pwl(0 {vdd} {t_e5} {vdd} {t_e5+edge} 0 {t_e2} 0 {t_e2+edge} {vdd} {t_next} {vdd} {t_next+edge} 0)
vazn az_n_in 0 pwl(0 0 {t_e5} 0 {t_e5+edge} {vdd} {t_e2} {vdd} {t_e2+edge} 0 {t_next} 0 {t_next+edge} {vdd})
vpre pre_in 0 pwl(0 0 {t_e5} 0 {t_e5+edge} {vdd} {t_e3} {vdd} {t_e3+edge} 0 {t_next} 0 {t_next+edge} {vdd})
vsae sae_in 0 pwl(0 0 {t_e5} 0 {t_e5+edge} {vdd} {t_e4} {vdd} {t_e4+edge} 0)
xdrv_az az_in vss vss vdd vdd az sky130_fd_sc_hd__inv_2
xdrv_azn az_n_in vss vss vdd vdd az_n sky130_fd_sc_hd__inv_2
xdrv_pre pre_in vss vss vdd vdd pre_n sky130_fd_sc_hd__inv_2
xdrv_sae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__inv_2

* COLUMN A
* Left input starts at ground, right input at the supply.
vbl_a bl_a_src 0 {vdd}
vblb_a blb_a_src 0 {vdd}
rbl_a bl_a_src bl_a 1k
rblb_a blb_a_src blb_a 1k
xload_a bl_a blb_a vdd vss cell_load
xprech_a bl_a blb_a pre_n vdd precharge
xdut_a bl_a blb_a az az_n sae s_n_a r_n_a vdd vss sense_core
xlatch_a s_n_a r_n_a q_a q_n_a vdd vss sr_latch

* COLUMN B
* Left input starts at the supply, right input at ground.
vbl_b bl_b_src 0 {vdd}
vblb_b blb_b_src 0 {vdd}
rbl_b bl_b_src bl_b 1k
rblb_b blb_b_src blb_b 1k
xload_b bl_b blb_b vdd vss cell_load
xprech_b bl_b blb_b pre_n vdd precharge
xdut_b bl_b blb_b az az_n sae s_n_b r_n_b vdd vss sense_core
xlatch_b s_n_b r_n_b q_b q_n_b vdd vss sr_latch

.ic v(xdut_a.inl)=0 v(xdut_a.inr)={vdd} v(xdut_b.inl)={vdd} v(xdut_b.inr)=0

.control
set num_threads=1
save vdd xdut_a.inl xdut_a.inr xdut_b.inl xdut_b.inr
tran 10p 30n

* RELEASE AND SETTLED VALUES
* The release value is taken at e2, as the az driver starts to switch, so that the injection
* of the opening switch is left out.
meas tran a_l_release find v(xdut_a.inl) at=6.75n
meas tran a_r_release find v(xdut_a.inr) at=6.75n
meas tran b_l_release find v(xdut_b.inl) at=6.75n
meas tran b_r_release find v(xdut_b.inr) at=6.75n
meas tran a_l_settled find v(xdut_a.inl) at=29.9n
meas tran a_r_settled find v(xdut_a.inr) at=29.9n
meas tran b_l_settled find v(xdut_b.inl) at=29.9n
meas tran b_r_settled find v(xdut_b.inr) at=29.9n
meas tran a_l_start find v(xdut_a.inl) at=0
meas tran b_l_start find v(xdut_b.inl) at=0

* WORST CASE
* Both columns must settle to the same trip points, and each must have started at its rail.
let spread = 1e3 * max(abs(a_l_settled - b_l_settled), abs(a_r_settled - b_r_settled))
let ok = 0
let found = length(a_l_release) + length(a_r_release) + length(b_l_release) + length(b_r_release)
let supply = v(vdd)[0]
let ok = (found eq 4) and (a_l_start lt 0.05 * supply) and (b_l_start gt 0.95 * supply) and (spread lt 0.05)
if ok eq 0
  echo "startup: a start was not at its rail, or the two columns settled apart"
  quit 1
end
let residue = vector(4)
let residue[0] = 1e3 * abs(a_l_release - a_l_settled)
let residue[1] = 1e3 * abs(a_r_release - a_r_settled)
let residue[2] = 1e3 * abs(b_l_release - b_l_settled)
let residue[3] = 1e3 * abs(b_r_release - b_r_settled)
let residue_mv = maximum(residue)
echo "residue_mv = $&residue_mv"
.endc
.end
