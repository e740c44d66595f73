* Left capacitor 2 % apart, right capacitor 6 % apart, the larger plate on the inverter side
.subckt core bl blb inl inr vdd vss
C1 bl inl 80f
C2 blb inr 80f
C3 bl vss 4.9505f
C4 inl vss 5.0495f
C5 blb vss 4.85f
C6 inr vss 5.15f
.ends core
