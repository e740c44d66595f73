* capacitor to a node that is neither plate nor substrate

C0 a b 53.35f
C1 a VSUBS 2.29902f
C2 b VSUBS 2.29902f
C3 a w_12_40# 0.4f
