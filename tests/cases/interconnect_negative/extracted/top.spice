* top, extracted flat
.subckt top vdd vss in out
X0 mid in vss vss nfet w=1 l=1
C0 mid vss 6f
C1 in mid 1f
C2 in vdd 0.5f
C3 out vss 1f
C4 mid vss -5f
C5 in mid 0.25f
C6 in vss 1.75e-15
.ends
