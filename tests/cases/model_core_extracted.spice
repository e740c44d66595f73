* sense_core, extracted by Magic
.subckt sense_core bl blb az az_n sae s_n r_n vdd vss
X0 vss xsa_bufr2 s_n vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15
X1 outl inl vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
.ends
