comparator mismatch: static thresholds and delay from one adaptive run
.include cells/bias.spice

* supply and bias
vsupply vdd 0 pwl(0 0 100u {vdd})
xbias vdd 0 pbias nbias ready bias
cpbias pbias vdd 46f
cnbias nbias 0 53f

* reference
vreference refsource 0 pwl(0 0 100u 1.2)
rreference refsource vref 10k

* node 1
* Node 1 is the sum of a start-up ramp, a level that the control block steps, and a capacitor
* that the control block charges at the rate of each phase (1 mA is 1 V/ms). The capacitor's
* shunt is 1 Gohm, which droops node 1 by a millionth a millisecond; with 1 Tohm one mismatch
* sample stopped on an overflow in the initial operating point.
vinit node1 levelnode pwl(0 0 0.1m 0 0.2m 147.5)
vstep levelnode rampnode 0
iramp 0 rampnode 0
cramp rampnode 0 1u
rramp rampnode 0 1e9

* divider
ctop node1 sense 47p
rtop node1 sense 2.1e13
cbottom sense 0 5.83n
rbottom sense 0 1.7e11

* one-shot outputs idle
vwake wakesource 0 0
rwake wakesource wake 1k
vclear clearsource 0 0
rclear clearsource clear 1k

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

.option klu

.control
set num_threads=1
save v(node1) v(sense) v(vref) v(trip) v(vdd)

* bias settled, node 1 at 147.5 V
stop when time > 250u
tran 0.1u 20m 0 0.5u
let last = length(time) - 1
let half = v(vdd)[last]/2
let tnow = time[last]
let level = 0
delete all

* delay ramp, 20 V/ms up until trip
let tstart_a = tnow
alter iramp dc = 20m
let tlimit = tnow + 1e-3
stop when v(trip) > $&half
stop when time > $&tlimit
resume
let last = length(time) - 1
let tnow = time[last]
delete all
meas tran t_a when v(trip)=$&half rise=1 from=$&tstart_a
meas tran rise_a find v(sense) when v(trip)=$&half rise=1 from=$&tstart_a
meas tran sense_a0 find v(sense) at=$&tstart_a
meas tran node1_a0 find v(node1) at=$&tstart_a
let ratio = (v(node1)[last] - node1_a0)/(v(sense)[last] - sense_a0)

* 20 V/ms down until trip falls
let tstart_b = tnow
alter iramp dc = -20m
let tlimit = tnow + 0.5e-3
stop when v(trip) < $&half
stop when time > $&tlimit
resume
let last = length(time) - 1
let tnow = time[last]
delete all
meas tran fall_b find v(sense) when v(trip)=$&half fall=1 from=$&tstart_b

* 5 V/ms up from 3 mV under the first rising trip
alter iramp dc = 0
let thold = tnow + 20e-6
stop when time > $&thold
resume
let last = length(time) - 1
let tnow = time[last]
delete all
let level = level + ratio*(rise_a - 3e-3 - v(sense)[last])
alter vstep dc = $&level
let thold = tnow + 20e-6
stop when time > $&thold
resume
let last = length(time) - 1
let tnow = time[last]
delete all
let tstart_c = tnow
alter iramp dc = 5m
let tlimit = tnow + 0.3e-3
stop when v(trip) > $&half
stop when time > $&tlimit
resume
let last = length(time) - 1
let tnow = time[last]
delete all
meas tran rise_c find v(sense) when v(trip)=$&half rise=1 from=$&tstart_c

* 5 V/ms down from 3 mV over the first falling trip
alter iramp dc = 0
let thold = tnow + 20e-6
stop when time > $&thold
resume
let last = length(time) - 1
let tnow = time[last]
delete all
let level = level + ratio*(fall_b + 3e-3 - v(sense)[last])
alter vstep dc = $&level
let thold = tnow + 20e-6
stop when time > $&thold
resume
let last = length(time) - 1
let tnow = time[last]
delete all
let tstart_d = tnow
alter iramp dc = -5m
let tlimit = tnow + 0.3e-3
stop when v(trip) < $&half
stop when time > $&tlimit
resume
let last = length(time) - 1
let tnow = time[last]
delete all
meas tran fall_d find v(sense) when v(trip)=$&half fall=1 from=$&tstart_d

* 0.5 V/ms up, the rate of the block bench's static thresholds
* A step of sense overshoots inside the comparator by more than 0.4 mV just after it, so the slow
* ramps start 0.9 mV and 1 mV from the faster ramps' trips.
let target = rise_c - 0.9e-3
alter iramp dc = 0
let thold = tnow + 20e-6
stop when time > $&thold
resume
let last = length(time) - 1
let tnow = time[last]
delete all
let level = level + ratio*(target - v(sense)[last])
alter vstep dc = $&level
let thold = tnow + 20e-6
stop when time > $&thold
resume
let last = length(time) - 1
let tnow = time[last]
delete all
let tstart_e = tnow
alter iramp dc = 0.5m
let tlimit = tnow + 0.5e-3
stop when v(trip) > $&half
stop when time > $&tlimit
resume
let last = length(time) - 1
let tnow = time[last]
delete all
meas tran vrise find v(sense) when v(trip)=$&half rise=1 from=$&tstart_e
meas tran start_e find v(sense) at=$&tstart_e
meas tran vref_e find v(vref) at=$&tstart_e

* 0.5 V/ms down
let target = fall_d + 1e-3
alter iramp dc = 0
let thold = tnow + 20e-6
stop when time > $&thold
resume
let last = length(time) - 1
let tnow = time[last]
delete all
let level = level + ratio*(target - v(sense)[last])
alter vstep dc = $&level
let thold = tnow + 20e-6
stop when time > $&thold
resume
let last = length(time) - 1
let tnow = time[last]
delete all
let tstart_f = tnow
alter iramp dc = -0.5m
let tlimit = tnow + 0.5e-3
stop when v(trip) < $&half
stop when time > $&tlimit
resume
let last = length(time) - 1
let tnow = time[last]
delete all
meas tran vfall find v(sense) when v(trip)=$&half fall=1 from=$&tstart_f
meas tran start_f find v(sense) at=$&tstart_f

* figures
* Each slow ramp must start under its threshold and follow for 0.1 mV at least, or the
* thresholds are not printed and the run fails.
meas tran t_cross when v(sense)=$&vrise rise=1 from=$&tstart_a
let approach_rise_mv = 1000*(vrise - start_e)
let approach_fall_mv = 1000*(start_f - vfall)
print approach_rise_mv approach_fall_mv
if (approach_rise_mv gt 0.1) and (approach_fall_mv gt 0.1)
  let rise_mv = 1000*(vrise - vref_e)
  let hysteresis_mv = 1000*(vrise - vfall)
  let delay_us = 1e6*(t_a - t_cross)
  print rise_mv hysteresis_mv delay_us
else
  echo "comparator_mismatch: a slow ramp started at or over its threshold"
end
print tnow
rusage everything
.endc
.end
