.subckt top vdd vss in out
C6 vss in 1.75f
C5 mid in 0.25f
C4 vss mid 2.5f
C3 vss out 1f
C2 vdd in 0.5f
C1 mid in 1f
C0 vss mid 6f
.ends
