* Left plates equal to ground, right plates 4.4 fF and 4.0 fF: 9.524 %
.subckt core bl blb inl inr vdd vss
Cs1 bl inl 80f
Cs2 blb inr 8.0e-14
C1 bl vss 2.5f
C2 bl vss 1.5e-15
C3 inl VSUBS 4f
C4 blb vss 0.0044p
C5 inr vss 4.0f
C6 inr vdd 0.7f
C7 inl outl 1.2f
.ends core
