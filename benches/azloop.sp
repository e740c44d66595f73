Phase margin of the preamplifier auto-zero loops

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* PHASE DRIVERS
* The operating point is taken in auto-zero: az high, precharge on, latch reset.
vaz az_in 0 0
vazn az_n_in 0 {vdd}
vpre pre_in 0 {vdd}
vsae sae_in 0 {vdd}
xdrv_az az_in vss vss vdd vdd az sky130_fd_sc_hd__inv_2
xdrv_azn az_n_in vss vss vdd vdd az_n sky130_fd_sc_hd__inv_2
xdrv_pre pre_in vss vss vdd vdd pre_n sky130_fd_sc_hd__inv_2
xdrv_sae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__inv_2

* BITLINES
vbl bl_src 0 {vdd}
vblb blb_src 0 {vdd}
rbl bl_src bl 1k
rblb blb_src blb 1k
xload bl blb vdd vss cell_load
xprech bl blb pre_n vdd precharge

* SENSE CORE AND LATCH
xdut bl blb az az_n sae s_n r_n vdd vss sense_core
xlatch s_n r_n q q_n vdd vss sr_latch

* TEST CURRENTS
* The loop is never opened. Test currents into each inverter's input and output give the
* two-port of the closed loop (Z, then Y = inv(Z)). The only non-reciprocal part of Y is the
* inverter's transconductance G = Yoi - Yio, so with the switch, the finger capacitor and every
* load left in place, the return ratio of that transconductance is T = det(Y)/det(Y0) - 1
* = -Yio G / (Yii Yoo - Yio^2), where Y0 is Y with G removed.
iin_l 0 xdut.inl dc 0 ac 0
iout_l 0 xdut.outl dc 0 ac 0
iin_r 0 xdut.inr dc 0 ac 0
iout_r 0 xdut.outr dc 0 ac 0

.control
set num_threads=1
save xdut.inl xdut.outl xdut.inr xdut.outr

* LEFT LOOP
alter iin_l acmag = 1
ac dec 20 1k 100g
let z_ii = v(xdut.inl)
let z_oi = v(xdut.outl)
alter iin_l acmag = 0
alter iout_l acmag = 1
ac dec 20 1k 100g
let z_io = v(xdut.inl)
let z_oo = v(xdut.outl)
let z_ii = ac1.z_ii
let z_oi = ac1.z_oi
let det = z_ii * z_oo - z_io * z_oi
let y_ii = z_oo / det
let y_io = -z_io / det
let y_oi = -z_oi / det
let y_oo = z_ii / det
let loop = -y_io * (y_oi - y_io) / (y_ii * y_oo - y_io * y_io)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_l when loop_mag=1 fall=1
meas ac phase_l find loop_phase at=$&unity_l
let margin_l = 180 + phase_l
let gain_l = real(loop[0])
alter iout_l acmag = 0

* RIGHT LOOP
alter iin_r acmag = 1
ac dec 20 1k 100g
let z_ii = v(xdut.inr)
let z_oi = v(xdut.outr)
alter iin_r acmag = 0
alter iout_r acmag = 1
ac dec 20 1k 100g
let z_io = v(xdut.inr)
let z_oo = v(xdut.outr)
let z_ii = ac3.z_ii
let z_oi = ac3.z_oi
let det = z_ii * z_oo - z_io * z_oi
let y_ii = z_oo / det
let y_io = -z_io / det
let y_oi = -z_oi / det
let y_oo = z_ii / det
let loop = -y_io * (y_oi - y_io) / (y_ii * y_oo - y_io * y_io)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity_r when loop_mag=1 fall=1
meas ac phase_r find loop_phase at=$&unity_r
let margin_r = 180 + phase_r
let gain_r = real(loop[0])

* WORST SIDE
* The low-frequency loop gain must be the inverter's own gain, positive and well above 1.
let ok = 0
let ok = (ac2.gain_l gt 10) and (gain_r gt 10) and (length(ac2.margin_l) eq 1) and (length(margin_r) eq 1)
if ok eq 0
  echo "azloop: no unity crossing or no loop gain"
  quit 1
end
let phase_margin_deg = min(ac2.margin_l, margin_r)
let unity_ghz = 1e-9 * min(ac2.unity_l, unity_r)
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_ghz = $&unity_ghz"
.endc
.end
