.subckt b vdd vss p
+ q
C0 p vss 4e-15
C1 q vss 1f
.ends
