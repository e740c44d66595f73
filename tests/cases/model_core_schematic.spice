.subckt sense_core bl blb az az_n sae s_n r_n vdd vss
xpre bl blb az az_n inl inr outl outr vdd vss preamp
xsa outl outr sae r_n s_n vdd vss strongarm
.ends sense_core
