* Left capacitor 6 % apart, right capacitor 2 % apart, the larger plate on the bitline side
.subckt core bl blb inl inr vdd vss
C1 bl inl 80f
C2 blb inr 80f
C3 bl vss 5.15f
C4 inl vss 4.85f
C5 blb vss 5.0495f
C6 inr vss 4.9505f
.ends core
