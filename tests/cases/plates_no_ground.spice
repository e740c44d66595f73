* The bitline-side plate has no capacitor to ground
.subckt core bl blb inl inr vdd vss
C1 bl inl 80f
C2 inl vss 4f
.ends core
