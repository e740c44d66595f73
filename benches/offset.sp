Sense core input-referred offset by bisection of the bitline split

.param split=0 bl_edge=200p

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BITLINES
* The split is set through 1 kohm from the wordline's 50% time in the column
* until the precharge turns on. A positive split leaves bl above blb, so the
* falling side carries the split. Auto-zero is closed from the operating
* point, standing in for the previous e5.
vbl bl_src 0 pwl(0 {vdd} {t_wordline} {vdd} {t_wordline+bl_edge} {vdd-max(0,-split)}
+ {t_precharge_on} {vdd-max(0,-split)} {t_precharge_on+bl_edge} {vdd})
vblb blb_src 0 pwl(0 {vdd} {t_wordline} {vdd} {t_wordline+bl_edge} {vdd-max(0,split)}
+ {t_precharge_on} {vdd-max(0,split)} {t_precharge_on+bl_edge} {vdd})
rbl bl_src bl 1k
rblb blb_src blb 1k
.include benches/bitline.inc

* SENSE CORE AND LATCH
xdut bl blb az az_n sae s_n r_n vdd vss sense_core
xlatch s_n r_n q q_n vdd vss sr_latch
cs_n s_n vss 2f
cr_n r_n vss 2f

* The latch starts on a 0 from the previous read. Its state loads s_n and r_n unequally,
* so it is fixed for the figure to repeat.
.ic v(q)=0 v(q_n)={vdd}

.control
set num_threads=1
save vdd v(sae) v(s_n) v(r_n) v(xdut.xsa.latl) v(xdut.xsa.latr)

* DECISION AT BOTH ENDS
* ngspice steps no longer than the print step, and 50 ps gives the thresholds of
* 10 ps steps within 0.01 mV in about a third of the time.
* The sense core reads 1 when its latch node latl is above latr 0.1 ns before sense enable
* falls after e5. Near the threshold the buffered outputs have not moved by then, so the sign is
* read on the latch. A read of 1 must need a positive split, so the window must bracket the
* threshold. Each read is preset to zero, the value that a failed simulation leaves behind.
let low = -25e-3
let high = 25e-3
let read = 0
alterparam split = $&low
reset
tran 50p $&t_sense_end
let last = length(v(s_n)) - 1
if time[last] gt t_sense_end - 1p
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
tran 50p $&t_sense_end
let last = length(v(s_n)) - 1
if time[last] gt t_sense_end - 1p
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
  tran 50p $&t_sense_end
  let last = length(v(s_n)) - 1
  if time[last] gt t_sense_end - 1p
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
