comparator block: thresholds, delay, empty detector, reset switch, idle current
.include cells/bias.spice

* supply and bias
* The bias cell runs outside vmeter, so the idle and awake currents are the comparator's own.
vsupply vdd 0 pwl(0 0 100u {vdd})
vmeter vdd vddcell 0
xbias vdd 0 pbias nbias ready bias
cpbias pbias vdd 46f
cnbias nbias 0 53f

* reference
vreference refsource 0 pwl(0 0 100u 1.2)
rreference refsource vref 10k

* node 1 and the divider
* slow ramps at 0.5 V/ms give the static thresholds, the 20 V/ms ramp gives the delay,
* then a transfer, a reset window and a slow fall through the empty level
vnode node1 0 pwl(0 0 0.3m 0 1.8m 148.75 2.0m 148.75 8.25m 151.875 15.75m 148.125
+ 15.85625m 137.5 16.3m 137.5 17.1125m 153.75
+ 17.201m 153.75 17.202m 149 17.203m 135.03 17.204m 112.71 17.205m 83.416 17.206m 48.967
+ 17.2065m 30.465 17.20704m 10 17.2073m 0 17.20732m -0.7
+ 18.0m -0.7 18.1m 10 18.3m 10 19.8m 2.5 20m 2.5)
ctop node1 sense 47p
rtop node1 sense 2.1e13
cbottom sense 0 5.83n
rbottom sense 0 1.7e11

* one-shot outputs
vwake wakesource 0 pwl(0 0 17.2m 0 17.20002m {vdd} 17.212m {vdd} 17.21202m 0
+ 18.2m 0 18.20002m {vdd} 19.9m {vdd} 19.90002m 0)
rwake wakesource wake 1k
vclear clearsource 0 pwl(0 0 17.25m 0 17.25002m {vdd} 17.65m {vdd} 17.65002m 0)
rclear clearsource clear 1k

* test current for the switch resistance
itest 0 sense pwl(0 0 17.3m 0 17.301m 10u 17.6m 10u 17.601m 0)

xdut vddcell 0 sense vref pbias nbias wake clear trip empty comparator

* loads
xtripp1 tripb1 trip vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripn1 tripb1 trip 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripp2 tripb2 trip vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtripn2 tripb2 trip 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
ctrip trip 0 5f
xemptyp1 emptyb1 empty vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xemptyn1 emptyb1 empty 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xemptyp2 emptyb2 empty vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xemptyn2 emptyb2 empty 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cempty empty 0 5f

* second copy with sense held at 1.2 V for the pin leakage, then a 1 V/ms ramp for its capacitance
vleaksource leaksource 0 pwl(0 0 100u 1.2 19.9m 1.2 20m 1.3)
vleak leaksource leaksense 0
xleak vdd 0 leaksense vref pbias nbias 0 0 leaktrip leakempty comparator

* gmin is lowered so that the pin leakage is not swamped by the simulator's own junction shunt.
* It still adds 0.12 pA at 1.2 V, so leak_pa reads high by that much. With the low gmin the
* all-zero starting point can need more than the default 100 iterations, hence itl1.
.option gmin=1e-13 itl1=500
.option klu

.tran 0.1u 20m 0 0.5u
.save v(sense) v(vref) v(trip) v(empty) v(wake) v(clear) i(vmeter) i(vleak) v(vdd)

* idle current with node 1 at 0 V and just below the threshold
.meas tran idle_low avg i(vmeter) from=0.2m to=0.3m
.meas tran idle_high avg i(vmeter) from=1.9m to=2.0m
.meas tran idle_na param='1e9*max(idle_low, idle_high)'
.meas tran awake avg i(vmeter) from=18.5m to=19.5m
.meas tran awake_ua param='1e6*awake'

* static thresholds
.meas tran vrise find v(sense) when v(trip)='vdd/2' rise=1 from=2.0m to=8.25m
.meas tran vref_rise find v(vref) when v(trip)='vdd/2' rise=1 from=2.0m to=8.25m
.meas tran vfall find v(sense) when v(trip)='vdd/2' fall=1 from=8.25m to=15.75m
.meas tran rise_mv param='1000*(vrise - vref_rise)'
.meas tran fall_mv param='1000*(vfall - vref_rise)'
.meas tran hysteresis_mv param='1000*(vrise - vfall)'

* delay on the 20 V/ms ramp, from the crossing of the static rising threshold
.meas tran vearly find v(sense) at=16.4m
.meas tran vlate find v(sense) at=16.6m
.meas tran ttrip when v(trip)='vdd/2' rise=1 from=16.3m to=17.2m
.meas tran delay_us param='1e6*(ttrip - 16.4m - (vrise - vearly)*0.2m/(vlate - vearly))'

* empty detector
.meas tran vempty find v(sense) when v(empty)='vdd/2' rise=1 from=18.2m to=19.9m
.meas tran empty_mv param='1000*vempty'
.meas tran vfirst find v(sense) at=17.20710m
.meas tran vsecond find v(sense) at=17.20725m
.meas tran temptyfast when v(empty)='vdd/2' rise=1 from=17.2m to=17.212m
.meas tran empty_delay_us param='1e6*(temptyfast - 17.20710m - (vfirst - vempty)*0.15u/(vfirst - vsecond))'
.meas tran empty_idle_v max v(empty) from=0.2m to=17.19m
.meas tran trip_settled_v max v(trip) from=0.1m to=1.8m

* reset switch
.meas tran vreset find v(sense) at=17.59m
.meas tran ron_kohm param='vreset/10u/1000'
.meas tran leak find i(vleak) at=19.85m
.meas tran leak_pa param='1e12*leak'
.meas tran pin avg i(vleak) from=19.93m to=19.99m
.meas tran sense_pf param='1e9*pin'

.control
set num_threads=1
.endc
.end
