.subckt bad vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58
x2 vdd vss in out bad2 m=2
vshort in out 0
c1 out vss 2p
r1 in out 10k
.ends bad

.subckt bad2 vdd vss in out
.ends bad2
