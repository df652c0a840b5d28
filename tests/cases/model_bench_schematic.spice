.subckt oneshot vdd vss trip empty ready pbias nbias wake clear pulse
xtimecap timeramp vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xrampcap ramp vss sky130_fd_pr__cap_mim_m3_1
+ w=22.5 l=21 $ about 1 pF
xthreshres thresh vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=510 $ 3.8 Mohm
.ends
