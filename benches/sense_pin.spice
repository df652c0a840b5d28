sense pin: capacitance in three states and the reset switch's on-resistance
.include cells/bias.spice

* supply and bias
vsupply vdd 0 {vdd}
xbias vdd 0 pbias nbias ready bias
cpbias pbias vdd 46f
cnbias nbias 0 53f

* reference
vreference refsource 0 1.2
rreference refsource vref 10k

* sense
* The pin is driven through rsource, a short for the capacitance and 1e15 ohm for the reset
* switch, which then carries the test current alone.
vpin pinsource 0 dc 1.19 ac 1
rsource pinsource sense 1m
itest 0 sense dc 0

* one-shot outputs
vwake wake 0 0
vclear clear 0 0

xdut vdd 0 sense vref pbias nbias wake clear trip empty comparator

* loads
xtripp1 tripb1 trip vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripn1 tripb1 trip 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripp2 tripb2 trip vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripn2 tripb2 trip 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ctrip trip 0 5f
xemptyp1 emptyb1 empty vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xemptyn1 emptyb1 empty 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cempty empty 0 5f

.control
set num_threads=1

* armed, sense just under the trip level
op
let supply = v(vdd)
set supply = $&supply
let trip_armed = v(trip)
set trip_armed = $&trip_armed
ac lin 1 10e3 10e3
let sense_cap_ff = 1e15*abs(imag(i(vpin)))/(2*pi*10e3)
print sense_cap_ff

* between shots, sense reset to 0 V
alter vpin dc = 0
op
ac lin 1 10e3 10e3
let sense_cap_idle_ff = 1e15*abs(imag(i(vpin)))/(2*pi*10e3)
print sense_cap_idle_ff

* pulse tail, empty detector awake, sense near its empty level
alter vpin dc = 0.04
alter vwake dc = $supply
op
ac lin 1 10e3 10e3
let sense_cap_awake_ff = 1e15*abs(imag(i(vpin)))/(2*pi*10e3)
print sense_cap_awake_ff

* reset switch, 1 uA into sense
alter rsource = 1e15
alter vclear dc = $supply
alter itest dc = 1u
op
let reset_ron_kohm = v(sense)/1e-6/1000
print reset_ron_kohm
echo "trip_armed = $trip_armed"
rusage everything
.endc
.end
