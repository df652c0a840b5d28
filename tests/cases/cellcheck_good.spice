.subckt good vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58  ; geometry on a continuation line
xr in mid vss sky130_fd_pr__res_xhigh_po w=0.35 l=10
xc mid vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
c1 out vss 5f $ wire load, ngspice's other inline comment
.ends good

.subckt pair vdd vss in out
x1 vdd vss in mid good
x2 vdd vss mid out good
.ends pair
