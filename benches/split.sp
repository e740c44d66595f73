Sense core reading a 30 mV bitline split set through 1 kohm, both polarities

.param split=30m latch_q=0 bl_edge=200p

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* BITLINES
* The wordline stays low, so the bench sources set the split, from the
* wordline's 50% time in the column until the precharge turns on.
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

* Each read starts from the opposite data, so the latch must flip.
.ic v(q)={latch_q*vdd} v(q_n)={(1-latch_q)*vdd}

.include benches/split_read.inc
.end
