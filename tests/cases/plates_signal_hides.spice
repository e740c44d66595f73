* Both plates of each capacitor total 4.0 fF to other nets, but the inverter
* side has 0.4 fF of it on outl, so to ground they are 4.0 fF and 3.6 fF.
.subckt core bl blb inl inr vdd vss
C1 bl inl 80f
C2 blb inr 80f
C3 bl vss 4.0f
C4 inl vss 3.6f
C5 inl outl 0.4f
C6 blb vss 4.0f
C7 inr vss 3.6f
C8 inr outr 0.4f
.ends core
