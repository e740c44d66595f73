* both node orders, the coupling split over two capacitors

C0 b a 54.85f
C1 a VSUBS 2.5f
C2 VSUBS b 2.6f
C3 a b 0.1f
