* pF, aF and plain-exponent values

C0 a b 0.10227p
C1 a VSUBS 5356.81a
C2 b VSUBS 5.35681e-15
