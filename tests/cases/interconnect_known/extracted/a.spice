* a, extracted
.subckt a vdd vss p q
X0 q p vss vss nfet w=1 l=1
C0 q vss 2f
C1 p q 1f
C2 p vdd 0.5f
.ends
