.subckt b vdd vss p q
C1 vss q 1f
C0 vss p 4f
.ends
