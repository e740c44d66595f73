.subckt sense_core bl blb az az_n sae s_n r_n vdd vss
xpre bl blb az az_n inl inr outl outr vdd vss preamp

* A higher bl lowers outl, so the right half of the latch wins and outr_n (s_n) falls.
xsa outl outr sae r_n s_n vdd vss strongarm

* ESTIMATED WIRE LOADS
* Preamplifier outputs to the latch inputs, about 8 um of met1 each.
cwire_outl outl vss 1f
cwire_outr outr vss 1f
* Latch outputs to the core's edge.
cwire_s_n s_n vss 1f
cwire_r_n r_n vss 1f
.ends sense_core
