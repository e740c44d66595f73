Sense core threshold shift under a supply and ground bounce at sense enable

.param split=0 bounce_dd=0 bounce_ss=0 latch_q=0 bl_edge=200p bounce_edge=200p

* SUPPLY AND BOUNCE
* Both rails step by the bounce amplitude as sense enable rises, vdd down and
* vss up, the step centred on sense enable's 50% time in the column.
vsupply vdd_ext 0 {vdd}
vbounce_dd vdd_ext vdd pwl(0 0 {t_sense-bounce_edge/2} 0 {t_sense+bounce_edge/2} {bounce_dd})
vbounce_ss vss 0 pwl(0 0 {t_sense-bounce_edge/2} 0 {t_sense+bounce_edge/2} {bounce_ss})

* BITLINES
* The bitline sources are referred to the bounced ground, and set the split
* from the wordline's 50% time in the column until the precharge turns on.
* The phase drivers sit on the bounced rails.
vbl bl_src vss pwl(0 {vdd} {t_wordline} {vdd} {t_wordline+bl_edge} {vdd-max(0,-split)}
+ {t_precharge_on} {vdd-max(0,-split)} {t_precharge_on+bl_edge} {vdd})
vblb blb_src vss pwl(0 {vdd} {t_wordline} {vdd} {t_wordline+bl_edge} {vdd-max(0,split)}
+ {t_precharge_on} {vdd-max(0,split)} {t_precharge_on+bl_edge} {vdd})
rbl bl_src bl 1k
rblb blb_src blb 1k
.include benches/bitline.inc

* SENSE CORE AND LATCH
xdut bl blb az az_n sae s_n r_n vdd vss sense_core
xlatch s_n r_n q q_n vdd vss sr_latch
cs_n s_n vss 2f
cr_n r_n vss 2f
.ic v(q)={latch_q*vdd} v(q_n)={(1-latch_q)*vdd}

.control
set num_threads=1
save vdd vss v(sae) v(s_n) v(r_n) v(q) v(xdut.xsa.latl) v(xdut.xsa.latr)

* BOUNCE CASES
* 0: none, 1: both rails, 2: supply only, 3: ground only
let amp_dd = vector(4)
let amp_ss = vector(4)
let amp_dd[0] = 0
let amp_ss[0] = 0
let amp_dd[1] = 0.1
let amp_ss[1] = 0.1
let amp_dd[2] = 0.1
let amp_ss[2] = 0
let amp_dd[3] = 0
let amp_ss[3] = 0.1
let threshold = vector(4)
let resolved = vector(4)

let case = 0
while case lt 4
  let dd = amp_dd[case]
  let ss = amp_ss[case]
  alterparam bounce_dd = $&dd
  alterparam bounce_ss = $&ss
  alterparam latch_q = 0

  * Threshold by bisection, with 50 ps steps as in the offset bench, each read preset to
  * zero, the value a failed run leaves. The sign is read on the latch nodes, because near
  * the threshold the buffered outputs have not moved by the deadline, and their small
  * differences follow the bounce, not the decision.
  let low = -25e-3
  let high = 25e-3
  let read = 0
  alterparam split = $&low
  reset
  tran 50p $&t_sense_end
  let last = length(v(s_n)) - 1
  if time[last] gt t_sense_end - 1p
    let middle_rail = (v(vdd)[0] - dd + ss) / 2
    meas tran sae_fall when v(sae)=$&middle_rail fall=1
    let deadline = sae_fall - 100p
    meas tran s_read find v(xdut.xsa.latr) at=$&deadline
    meas tran r_read find v(xdut.xsa.latl) at=$&deadline
    let read = r_read - s_read
  end
  destroy all
  let read_low = read
  let read = 0
  alterparam split = $&high
  reset
  tran 50p $&t_sense_end
  let last = length(v(s_n)) - 1
  if time[last] gt t_sense_end - 1p
    let middle_rail = (v(vdd)[0] - dd + ss) / 2
    meas tran sae_fall when v(sae)=$&middle_rail fall=1
    let deadline = sae_fall - 100p
    meas tran s_read find v(xdut.xsa.latr) at=$&deadline
    meas tran r_read find v(xdut.xsa.latl) at=$&deadline
    let read = r_read - s_read
  end
  destroy all
  let read_high = read
  if (read_low eq 0) or (read_high eq 0)
    echo "bounce: a simulation failed"
    quit 1
  end
  if (read_low gt 0) or (read_high lt 0)
    echo "bounce: the window does not bracket the threshold"
    quit 1
  end
  let step = 0
  while step lt 12
    let middle = (low + high) / 2
    let read = 0
    alterparam split = $&middle
    reset
    tran 50p $&t_sense_end
    let last = length(v(s_n)) - 1
    if time[last] gt t_sense_end - 1p
      let middle_rail = (v(vdd)[0] - dd + ss) / 2
      meas tran sae_fall when v(sae)=$&middle_rail fall=1
      let deadline = sae_fall - 100p
      meas tran s_read find v(xdut.xsa.latr) at=$&deadline
      meas tran r_read find v(xdut.xsa.latl) at=$&deadline
      let read = r_read - s_read
    end
    destroy all
    if read eq 0
      echo "bounce: a simulation failed"
      quit 1
    end
    if read gt 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let threshold[case] = (low + high) / 2

  * A 30 mV split in each polarity, with the latch starting on the other data. A read counts
  * when the StrongARM outputs are more than half the squeezed supply apart the right way
  * 0.1 ns before sense enable falls, and the latch has flipped past half of it by the end of
  * the run, well before data_out is loaded at e0. The bisection above reads the sign at the
  * same time.
  let ok_one = 0
  alterparam split = 30m
  alterparam latch_q = 0
  reset
  tran 50p $&t_sense_end
  let middle_rail = (v(vdd)[0] - dd + ss) / 2
  meas tran sae_fall when v(sae)=$&middle_rail fall=1
  let deadline = sae_fall - 100p
  meas tran s_sense find v(s_n) at=$&deadline
  meas tran r_sense find v(r_n) at=$&deadline
  let last = length(v(q)) - 1
  let swing = v(vdd)[last] - v(vss)[last]
  let ok_one = (time[last] gt t_sense_end - 1p) and (v(q)[last] - v(vss)[last] gt swing / 2) and (r_sense - s_sense gt swing / 2)
  destroy all
  let ok_zero = 0
  alterparam split = -30m
  alterparam latch_q = 1
  reset
  tran 50p $&t_sense_end
  let middle_rail = (v(vdd)[0] - dd + ss) / 2
  meas tran sae_fall when v(sae)=$&middle_rail fall=1
  let deadline = sae_fall - 100p
  meas tran s_sense find v(s_n) at=$&deadline
  meas tran r_sense find v(r_n) at=$&deadline
  let last = length(v(q)) - 1
  let swing = v(vdd)[last] - v(vss)[last]
  let ok_zero = (time[last] gt t_sense_end - 1p) and (v(q)[last] - v(vss)[last] lt swing / 2) and (s_sense - r_sense gt swing / 2)
  destroy all
  let resolved[case] = ok_one and ok_zero

  let case = case + 1
end

* WORST CASE
let shift = 1e3 * abs(threshold - threshold[0])
let error_mv = maximum(shift)
let split_ok = minimum(resolved)
echo "error_mv = $&error_mv"
echo "split_ok = $&split_ok"
.endc
.end
