Sense core input-referred offset by bisection of the bitline split

.param split=0
.param t_e2=6.25n t_e3=7.5n t_e4=8.75n t_e5=10n edge=100p bl_edge=200p

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* PHASE DRIVERS
* Auto-zero is closed from the operating point, standing in for the previous e5.
vaz az_in 0 pwl(0 0 {t_e2} 0 {t_e2+edge} {vdd})
vazn az_n_in 0 pwl(0 {vdd} {t_e2} {vdd} {t_e2+edge} 0)
vpre pre_in 0 pwl(0 {vdd} {t_e3} {vdd} {t_e3+edge} 0)
vsae sae_in 0 pwl(0 {vdd} {t_e4} {vdd} {t_e4+edge} 0 {t_e5} 0 {t_e5+edge} {vdd})
xdrv_az az_in vss vss vdd vdd az sky130_fd_sc_hd__inv_2
xdrv_azn az_n_in vss vss vdd vdd az_n sky130_fd_sc_hd__inv_2
xdrv_pre pre_in vss vss vdd vdd pre_n sky130_fd_sc_hd__inv_2
xdrv_sae sae_in vss vss vdd vdd sae sky130_fd_sc_hd__inv_2

* BITLINES
* A positive split leaves bl above blb, so the falling side carries the split.
vbl bl_src 0 pwl(0 {vdd} {t_e3} {vdd} {t_e3+bl_edge} {vdd-max(0,-split)})
vblb blb_src 0 pwl(0 {vdd} {t_e3} {vdd} {t_e3+bl_edge} {vdd-max(0,split)})
rbl bl_src bl 1k
rblb blb_src blb 1k
xload bl blb vdd vss cell_load
xprech bl blb pre_n vdd precharge

* SENSE CORE AND LATCH
xdut bl blb az az_n sae s_n r_n vdd vss sense_core
xlatch s_n r_n q q_n vdd vss sr_latch

* The latch starts on a 0 from the previous read. Its state loads s_n and r_n unequally,
* so it is fixed for the figure to repeat.
.ic v(q)=0 v(q_n)={vdd}

.control
set num_threads=1
save vdd v(sae) v(s_n) v(r_n) v(xdut.xsa.latl) v(xdut.xsa.latr)

* DECISION AT BOTH ENDS
* The sense core reads 1 when its latch node latl is above latr 0.1 ns before sense enable
* falls at e5. Near the threshold the buffered outputs have not moved by then, so the sign is
* read on the latch. A read of 1 must need a positive split, so the window must bracket the
* threshold. Each read is preset to zero, the value that a failed simulation leaves behind.
let low = -25e-3
let high = 25e-3
let read = 0
alterparam split = $&low
reset
tran 10p 10.2n
let last = length(v(s_n)) - 1
if time[last] gt 10.19n
  let half = v(vdd)[0] / 2
  meas tran sae_fall when v(sae)=$&half fall=1
  let deadline = sae_fall - 100p
  meas tran latl_read find v(xdut.xsa.latl) at=$&deadline
  meas tran latr_read find v(xdut.xsa.latr) at=$&deadline
  let read = latl_read - latr_read
end
destroy all
let read_low = read
let read = 0
alterparam split = $&high
reset
tran 10p 10.2n
let last = length(v(s_n)) - 1
if time[last] gt 10.19n
  let half = v(vdd)[0] / 2
  meas tran sae_fall when v(sae)=$&half fall=1
  let deadline = sae_fall - 100p
  meas tran latl_read find v(xdut.xsa.latl) at=$&deadline
  meas tran latr_read find v(xdut.xsa.latr) at=$&deadline
  let read = latl_read - latr_read
end
destroy all
let read_high = read
if (read_low eq 0) or (read_high eq 0)
  echo "offset: a simulation failed"
  quit 1
end
if (read_low gt 0) or (read_high lt 0)
  echo "offset: the window does not bracket the threshold"
  quit 1
end

* BISECTION
let step = 0
while step lt 12
  let middle = (low + high) / 2
  let read = 0
  alterparam split = $&middle
  reset
  tran 10p 10.2n
  let last = length(v(s_n)) - 1
  if time[last] gt 10.19n
    let half = v(vdd)[0] / 2
    meas tran sae_fall when v(sae)=$&half fall=1
    let deadline = sae_fall - 100p
    meas tran latl_read find v(xdut.xsa.latl) at=$&deadline
    meas tran latr_read find v(xdut.xsa.latr) at=$&deadline
    let read = latl_read - latr_read
  end
  destroy all
  if read eq 0
    echo "offset: a simulation failed"
    quit 1
  end
  if read gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset_mv = 1e3 * (low + high) / 2
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
.endc
.end
