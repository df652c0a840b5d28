.subckt a vdd vss p q
C2 vdd p 0.5f
C1 q p 1f
C0 vss q 2f
.ends
