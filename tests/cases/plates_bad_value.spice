* A capacitance that is not a number
.subckt core bl blb inl inr vdd vss
C1 bl inl 80f
C2 bl vss 4x0f
C3 inl vss 4f
.ends core
