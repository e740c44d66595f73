Waveforms of one 30 mV read under the 100 mV bounce, for the datasheet

.param split=30m bounce=0.1 bl_edge=200p bounce_edge=200p

* SUPPLY AND BOUNCE
vsupply vdd_ext 0 {vdd}
vbounce_dd vdd_ext vdd pwl(0 0 {t_sense-bounce_edge/2} 0 {t_sense+bounce_edge/2} {bounce})
vbounce_ss vss 0 pwl(0 0 {t_sense-bounce_edge/2} 0 {t_sense+bounce_edge/2} {bounce})

* BITLINES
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
.ic v(q)=0 v(q_n)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd vss v(bl) v(blb) v(sae) v(xdut.inl) v(xdut.inr) v(xdut.outl) v(xdut.outr) v(s_n) v(r_n) v(q)
tran 5p $&t_sense_end
wrdata bounced_read.txt v(vdd) v(vss) v(bl) v(blb) v(sae) v(xdut.inl) v(xdut.inr) v(xdut.outl) v(xdut.outr) v(s_n) v(r_n) v(q)

let half = v(vdd)[0] / 2
let q_time = t_sense_end - 10p
meas tran q_end find v(q) at=$&q_time
let read_ok = q_end gt half
echo "read_ok = $&read_ok"
.endc

.end
