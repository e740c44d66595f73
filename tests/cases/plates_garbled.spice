* A capacitor line that lost its value
.subckt core bl blb inl inr vdd vss
C1 bl inl 80f
C2 bl vss
C3 inl vss 4f
.ends core
