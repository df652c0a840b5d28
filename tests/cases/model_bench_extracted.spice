.subckt oneshot vdd vss trip empty ready pbias nbias wake clear pulse
X4 vss vss vss sky130_fd_pr__res_xhigh_po_0p35 l=47.33
X29 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.5 w=4
X79 ramp vss sky130_fd_pr__cap_mim_m3_1 l=22.5 w=22.5
X109 vss thresh vss sky130_fd_pr__res_xhigh_po_0p35 l=509.92999
X156 timeramp vss sky130_fd_pr__cap_mim_m3_1 l=26 w=26
.ends
