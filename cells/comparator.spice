.subckt comparator vdd vss sense vref pbias nbias wake clear trip empty

* input stage
xtail1 tail1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ double copy, 100 nA tail for the drawn nodes' 40 to 60 fF
xinsense diode1 sense tail1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 um2 for offset, weak inversion for gm
xinref out1 vref tail1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to xinsense
xload1 diode1 diode1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 um2, moderate inversion
xload2 out1 diode1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xload1

* gain limit of the input stage
* A small diode on each side holds the first gain near six, so out1 stays within a few
* hundred mV of diode1 and follows the input within a microsecond instead of slewing from a rail.
xlimit1a diode1 diode1 limit1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow and long, a tenth of xload1
xlimit1b limit1 diode1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second of the stack
xlimit2a out1 out1 limit2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as the diode1 side, so no offset
xlimit2b limit2 out1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second of the stack

* hysteresis steering
* About 3.5 nA is sunk from out1 while trip is low and from diode1 while trip is high.
xsteerrise out1 latch steer vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xsteerfall diode1 latchb steer vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xhyst1 steer nbias hyst1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=20 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ five long devices in series, 1/14 unit against the 100 nA tail
xhyst2 hyst1 nbias hyst2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=20 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ stack member
xhyst3 hyst2 nbias hyst3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=20 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ stack member
xhyst4 hyst3 nbias hyst4 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=20 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ stack member
xhyst5 hyst4 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=20 ad=1.02 as=1.02 pd=7.58 ps=7.58 $ stack member

* second stage
xtail2 tail2 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ double copy, 100 nA tail
xgainp diode2 out1 tail2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small gate on out1, weak inversion
xgainn out2 diode1 tail2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xgainp
xload3 diode2 diode2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit size
xload4 out2 diode2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xload3
xlimit3a diode2 diode2 limit3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a fifth of xload3
xlimit3b limit3 diode2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second of the stack
xlimit4a out2 out2 limit4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as the diode2 side
xlimit4b limit4 out2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ second of the stack

* latch
* The pull-down runs while idle, so it is a single unit copy against one copy of xload3. The latch
* regenerates once latchb starts to rise (below), so the latch node only has to fall by a p-channel
* threshold from vdd.
xlatchin latch out2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xload3
xlatchdn latch nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy, 25 nA idle
xholdsw latch latchb hold vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xhold hold nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy more once tripped

* latch inverter
* Four unit copies on the p side against one on the n side put the switching point a p-channel
* threshold under vdd, so latchb rises, and the hold and the steering regenerate, as soon as the
* latch node leaves vdd. With equal limits the latch node had to fall to about 1 V first.
xinvlp invp pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four unit copies limit the current into latchb's 45 fF
xinvp latchb latch invp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinvn latchb latch invn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xinvln invn nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit copy, a quarter of the p side

* output inverter
xoutlp outp pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four unit copies, trip rises early and fast
xoutp trip latch outp vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xoutn trip latch outn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xoutln outn nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit copy, a quarter of the p side

* wake inverter
xwakep wakeb wake vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ small logic
xwaken wakeb wake vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small logic

* empty bias
* Two unit copies are switched on by wake and multiplied locally, so the detector's
* switching never reaches pbias.
xemsrc1 emsrc pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit copies, 50 nA
xemsrc2 emsrc pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second copy
xemsw embias wakeb emsrc vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xemnd embias embias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local diode
xemnoff embias wakeb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror off
xemnm empgate embias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ twelve times, 600 nA
xempd empgate empgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ local p diode
xemtail emtail empgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 600 nA tail

* empty reference
xref1 refm pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four unit copies, 100 nA
xref2 refm pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second copy
xref3 refm pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ third copy
xref4 refm pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fourth copy
xrefsw level wakeb refm vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xrefres level vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=127 $ 400 kohm, 40 mV at 100 nA

* empty pair
xemsense emout sense emtail vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 40 um2, wide for gm near ground
xemlevel emdiode level emtail vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to xemsense
xemloadd emdiode emdiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2 for offset, low vgs keeps the pair saturated
xemloadm emout emdiode vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xemloadd
xemhold emout emwait vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch

* empty release
* emout is held low until the local mirror conducts, because the pair
* would otherwise flag empty while its load mirror is still charging.
* A single copy of xemnd against the 25 nA pull-up left emwait near 1.1 V in one slow_cold mismatch
* sample, so emout was never released. Four copies give an 8:1 ratio.
xemok emwait embias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of xemnd, 200 nA once biased
xemwait1 emwaitm pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two unit copies in series, about 12 nA
xemwait2 emwait pbias emwaitm vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second of the pair

* empty gain stage
* emout can rise only to about 1.1 V at slow_cold, little above this stage's threshold at 150 nA,
* and the detection then took 0.2 to 1.0 us over mismatch. A wider device against a sixteenth of
* the tail asks about 100 mV less of emout.
xemcs emfire emout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ W/L 16, turns on well below the pair tail
xemcsload emfire empgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sixteenth of xemtail, about 40 nA
xempre emfire wake vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds emfire high while idle

* empty gate
xnorp1 norm emfire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the n width, series pair
xnorp2 empty wakeb norm vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as xnorp1
xnorn1 empty emfire vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xnorn2 empty wakeb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* sense reset switch
* The reset runs from empty to the pulse's end, 4.0 to 6.6 us over the corners, and takes 42 to 46%
* of the offset off the 5.88 nF divider each shot (1.2 to 1.8 kohm on). Against its own 0.24 to
* 0.60 pA at 70 C over 18 s between shots, the residue settles at 1.6 to 4.3 mV at sense (0.2 to
* 0.54 V at node 1). Leakage here is mostly the drain junction, which the two fingers share.
xreset sense clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ l=4 bin, far less subthreshold current than l=2

.ends
