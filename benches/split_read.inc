.control
set num_threads=1
save vdd v(sae) v(s_n) v(r_n) v(q)

* A read counts when the StrongARM outputs are more than half a supply apart the right way
* 0.1 ns before sense enable falls, and the latch has flipped past half supply by the end of
* the run at t_sense_end, after sense enable has fallen and well before data_out is loaded
* at e0. The deadline is taken from sense enable itself.

* READ OF 1
* Each check is preset to the failing value, which is what a failed measure leaves behind.
let ok_one = 0
let delay_one = 0
alterparam split = 30m
alterparam latch_q = 0
reset
tran 5p $&t_sense_end
let half = v(vdd)[0] / 2
meas tran sae_rise when v(sae)=$&half rise=1
meas tran sae_fall when v(sae)=$&half fall=1
let deadline = sae_fall - 100p
let q_time = t_sense_end - 10p
meas tran q_end find v(q) at=$&q_time
meas tran s_end find v(s_n) at=$&deadline
meas tran r_end find v(r_n) at=$&deadline
let ok_one = (q_end gt half) and (r_end - s_end gt half)
* A wrong read has no falling edge on this side, so the edge is measured on a good read only.
if ok_one
  meas tran s_fall when v(s_n)=$&half fall=1
  let delay_one = s_fall - sae_rise
end
destroy all

* READ OF 0
let ok_zero = 0
let delay_zero = 0
alterparam split = -30m
alterparam latch_q = 1
reset
tran 5p $&t_sense_end
let half = v(vdd)[0] / 2
meas tran sae_rise when v(sae)=$&half rise=1
meas tran sae_fall when v(sae)=$&half fall=1
let deadline = sae_fall - 100p
let q_time = t_sense_end - 10p
meas tran q_end find v(q) at=$&q_time
meas tran s_end find v(s_n) at=$&deadline
meas tran r_end find v(r_n) at=$&deadline
let ok_zero = (q_end lt half) and (s_end - r_end gt half)
if ok_zero
  meas tran r_fall when v(r_n)=$&half fall=1
  let delay_zero = r_fall - sae_rise
end
destroy all

let read_ok = ok_one and ok_zero
echo "read_ok = $&read_ok"

* SENSE TIME
* From sae at half supply to the falling StrongARM output at half supply, worse polarity.
if (delay_one gt 0) and (delay_zero gt 0)
  let resolve_ns = 1e9 * max(delay_one, delay_zero)
  echo "resolve_ns = $&resolve_ns"
end
.endc
