* plate b to substrate missing

C0 a b 53.35f
C1 a VSUBS 2.29902f
