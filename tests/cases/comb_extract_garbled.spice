* coupling value garbled

C0 a b 53.3.5f
C1 a VSUBS 2.29902f
C2 b VSUBS 2.29902f
