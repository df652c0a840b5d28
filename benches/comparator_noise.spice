comparator noise: input-referred noise at the rising threshold
.include cells/bias.spice

* supply and bias
vsupply vdd 0 {vdd}
xbias vdd 0 pbias nbias ready bias
cpbias pbias vdd 46f
cnbias nbias 0 53f

* reference, its resistor silent so that the figure is the comparator's own
vreference refsource 0 1.2
rreference refsource vref 10k noisy=0

* sense
* A 0.16 mV/us ramp from 30 mV under vref finds the rising trip, as node 1 would at 20 V/ms
* through the divider. The small-signal runs then hold sense 2 mV under that trip, 1.1 to 1.5 mV
* under the static threshold, where the first stage's currents are those at the threshold.
vsense sense 0 dc 1.17 ac 1 pwl(0 1.17 20u 1.17 520u 1.25)

* latch held in its idle state
* The operating point would as well settle with the latch tripped and the steering on diode1,
* which is the falling threshold. For the small-signal runs a 1 Mohm resistor to vdd on the latch
* node rules that state out, since it outweighs the latch's 50 nA tripped pull-down within 50 mV
* of vdd. In the idle state it holds the latch node where its own pull-up would and leaves out1
* and diode1 as they are. It is open for the ramp.
rlatch xdut.latch vdd 1e15 noisy=0

* one-shot outputs idle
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
save v(sense) v(trip) v(vdd)
stop when v(trip) > 1.5
stop when time > 500u
tran 0.1u 520u 0 0.5u
let last = length(time) - 1
meas tran trip_v find v(sense) when v(trip)=1.5 rise=1
let bias_v = trip_v - 2e-3
alter vsense dc = $&bias_v
alter rlatch = 1meg
delete all
op
let bias_mv = 1000*(v(sense) - v(vref))
let trip_op = v(trip)
let latch_drop_mv = 1000*(v(vdd) - v(xdut.latch))
print bias_mv trip_op latch_drop_mv
let idle = (trip_op lt v(vdd)/2) and (latch_drop_mv lt 100)
set idle = $&idle
ac dec 20 1 1g
let gain = mag(v(xdut.out1) - v(xdut.diode1))
let gain_low = gain[0]
let corner_gain = gain_low/sqrt(2)
meas ac band_hz when gain=$&corner_gain fall=1
print gain_low band_hz
noise v(xdut.out1, xdut.diode1) vsense dec 20 1e-3 $&band_hz
setplot noise2
* the figures stand only with the latch idle at the operating point
let noise_uv = 1e6*inoise_total
let noise_node1_mv = 0.125*noise_uv
if $idle
  print noise_uv noise_node1_mv
else
  echo "comparator_noise: the operating point has the latch tripped"
end
setplot noise1
let density_1hz_uv = 1e6*inoise_spectrum[60]
let density_10khz_uv = 1e6*inoise_spectrum[140]
print density_1hz_uv density_10khz_uv
rusage everything
.endc
.end
