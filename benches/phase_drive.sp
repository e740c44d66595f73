cansense phase drive: phase lines of the timed benches

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BITLINES
* Held at the supply through the bench's 1 kohm, as before a split.
vbl bl_src 0 {vdd}
vblb blb_src 0 {vdd}
rbl bl_src bl 1k
rblb blb_src blb 1k
.include benches/bitline.inc

* SENSE CORE AND LATCH
xdut bl blb az az_n sae s_n r_n vdd vss sense_core
xlatch s_n r_n q q_n vdd vss sr_latch
cs_n s_n vss 2f
cr_n r_n vss 2f
.ic v(q)=0 v(q_n)={vdd}

.control
set num_threads=1
save v(vdd) v(pre_n) v(az) v(az_n) v(sae)
tran 10p $&t_phase_end
@MEASURES@
quit 0
.endc
.end
