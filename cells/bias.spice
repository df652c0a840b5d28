.subckt bias vdd vss pbias nbias ready

* core mirror and diodes
* Each is four parallel stacks of four units: the unit's W/L, so a copy still carries the core
* current, on sixteen times the area. With single units, one unit copy scattered by 20% sigma over
* the mismatch samples at slow_cold, since every current of the chip inherits the diodes' threshold
* mismatch in weak inversion; with the arrays it is 9%, the copy's own share, and vres 1.2%.
Xp1_1_1 p1_1_1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode sets pbias, 16 units for matching
Xp1_1_2 p1_1_2 pbias p1_1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_1_3 p1_1_3 pbias p1_1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_1_4 pbias pbias p1_1_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_2_1 p1_2_1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_2_2 p1_2_2 pbias p1_2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_2_3 p1_2_3 pbias p1_2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_2_4 pbias pbias p1_2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_3_1 p1_3_1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_3_2 p1_3_2 pbias p1_3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_3_3 p1_3_3 pbias p1_3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_3_4 pbias pbias p1_3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_4_1 p1_4_1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_4_2 p1_4_2 pbias p1_4_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_4_3 p1_4_3 pbias p1_4_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp1_4_4 pbias pbias p1_4_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_1_1 p2_1_1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy into the n diode, matched to Xp1
Xp2_1_2 p2_1_2 pbias p2_1_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_1_3 p2_1_3 pbias p2_1_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_1_4 nbias pbias p2_1_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_2_1 p2_2_1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_2_2 p2_2_2 pbias p2_2_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_2_3 p2_2_3 pbias p2_2_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_2_4 nbias pbias p2_2_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_3_1 p2_3_1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_3_2 p2_3_2 pbias p2_3_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_3_3 p2_3_3 pbias p2_3_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_3_4 nbias pbias p2_3_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_4_1 p2_4_1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_4_2 p2_4_2 pbias p2_4_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_4_3 p2_4_3 pbias p2_4_2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xp2_4_4 nbias pbias p2_4_3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_1_1 n1_1_1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode sets nbias, 16 units for matching
Xn1_1_2 n1_1_2 nbias n1_1_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_1_3 n1_1_3 nbias n1_1_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_1_4 nbias nbias n1_1_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_2_1 n1_2_1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_2_2 n1_2_2 nbias n1_2_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_2_3 n1_2_3 nbias n1_2_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_2_4 nbias nbias n1_2_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_3_1 n1_3_1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_3_2 n1_3_2 nbias n1_3_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_3_3 n1_3_3 nbias n1_3_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_3_4 nbias nbias n1_3_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_4_1 n1_4_1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_4_2 n1_4_2 nbias n1_4_1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_4_3 n1_4_3 nbias n1_4_2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array
Xn1_4_4 nbias nbias n1_4_3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the 4 x 4 array

* sixteen units on vres
Xn2_1 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_2 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_3 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_4 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_5 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_6 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_7 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_8 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_9 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_10 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_11 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_12 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_13 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_14 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_15 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16
Xn2_16 pbias nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, k = 16

* core resistor, about 4.6 Mohm
Xr1 vres rtap1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr2 rtap1 rtap2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr3 rtap2 rtap3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr4 rtap3 rtap4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr5 rtap4 rtap5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr6 rtap5 rtap6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr7 rtap6 rtap7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr8 rtap7 rtap8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr9 rtap8 rtap9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr10 rtap9 rtap10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr11 rtap10 rtap11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr12 rtap11 rtap12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr13 rtap12 rtap13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr14 rtap13 rtap14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr15 rtap14 rtap15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit
Xr16 rtap15 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=39 $ segment, sixteen for a 25 nA unit

* half-current detector
* The four pairs with sources on vres carry as much as the pair on vss once vres reaches about half
* its settled value, so up rises as the core passes half current. With the core off the four pairs
* win on leakage, so up stays low and the injector stays on.
Xdp detp detp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, mirrors the reference pair
Xmp up detp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, matches dp
Xdb1 detp nbias detb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pair keeps it near 1 na
Xdb2 detb nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pair keeps it near 1 na
Xda1a up nbias deta1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of db1
Xda1b deta1 nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of db2
Xda2a up nbias deta2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of db1
Xda2b deta2 nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of db2
Xda3a up nbias deta3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of db1
Xda3b deta3 nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of db2
Xda4a up nbias deta4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of db1
Xda4b deta4 nbias vres vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of db2

* start-up injector
Xsu1 kick up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pair limits the kick
Xsu2 nbias up kick vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pair limits the kick
Xcup up vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds up low against su gate coupling during the ramp

* supply-good detector
* Two p diodes and the n gate under them must all conduct before sgsense falls, so sgsense falls
* near 2 Vsg + Vgs with no resistor on vdd. While good the stack's sink drops to its held part, so
* the diodes need less voltage and the level falls 0.26 to 0.30 V lower.
Xsgp1 sgtop sgtop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, Vsg spreads less over the corners
Xsgp2 sgstack sgstack sgtop vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches sgp1
Xsglo1 sgstack nbias sglo1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held sink, four long units for about 0.35 na
Xsglo2 sglo1 nbias sglo2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held sink
Xsglo3 sglo2 nbias sglo3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held sink
Xsglo4 sglo3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ held sink
Xsghi sgstack goodb sghisw vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
Xsghisrc1 sghisw nbias sghisrc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair about seven times the held sink, sets the hysteresis
Xsghisrc2 sghisrc nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair about seven times the held sink, sets the hysteresis
Xsgdet sgsense sgstack vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, its Vgs places the levels
Xsgload1 sgload1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load, four long units for about 0.75 na
Xsgload2 sgload2 pbias sgload1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load
Xsgload3 sgload3 pbias sgload2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load
Xsgload4 sgsense pbias sgload3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ load

* supply-good output
* good is a node that only a running bias can pull up, and only while sgsense is low. With the
* bias off every node of the detector floats, and an outage of a millisecond leaves them holding
* up to 0.5 V, so the safe state must be the low one.
Xsgout good sgsense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate near vdd below the level, so it wins by far
Xsgpull1 sgpull1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up, same four long units as the load
Xsgpull2 sgpull2 pbias sgpull1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up
Xsgpull3 sgpull3 pbias sgpull2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up
Xsgpull4 good pbias sgpull3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pull-up
Xcgood good vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ keeps good slower than sgsense as the bias starts, and low against vdd coupling
Xsgi1p goodb good vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little crowbar on a slow good
Xsgi1n goodb good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longer than the p, raises the switching level
Xcgoodb goodb vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ goodb follows a supply ramp while good is held near 0.5 V, so ready stays low

* ready buffer
Xi1p upb up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little crowbar on a slow up
Xi1n upb up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, little crowbar on a slow up
Xcupb upb vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ upb follows the ramp, so ready stays low below threshold
* ready is up and good
Xi2p1 ready_1 upb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the oneshot gates
Xi2p2 ready goodb ready_1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the oneshot gates
Xi2n1 ready upb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xi2n2 ready goodb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends bias
