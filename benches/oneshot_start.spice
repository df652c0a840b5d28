oneshot start bench: one pulse from the one-shot alone, with an ideal empty
.include cells/bias.spice

.param tedge=100n tripedge=10n
.param ttrip1=2.8m tstop=2.85m
.param tempty=6.3u

* supply and bias
* the bias cell raises ready as in the chip, once its core passes half current
vdd vdd 0 pwl(0 0 100u {vdd})
vbias vbias 0 pwl(0 0 100u {vdd})
xbias vbias 0 pbias nbias ready bias
cpbias pbias vbias 46f
cnbias nbias 0 53f

* trip: once, with empty after the transfer time
vtrip tripsrc 0 pwl(0 0 {ttrip1} 0 {ttrip1+tripedge} {vdd} {ttrip1+40u} {vdd} {ttrip1+40u+tripedge} 0)
rtrip tripsrc trip 10k

* empty follows wake by the transfer time, only for the first pulse
eawake wakecopy 0 wake 0 1
tdelay wakecopy 0 wakelate 0 z0=1k td={tempty}
rdelay wakelate 0 1k
venable emptyon 0 pwl(0 0 {ttrip1-10u} 0 {ttrip1-10u+tedge} 1 {ttrip1+100u} 1 {ttrip1+100u+tedge} 0)
bempty emptysrc 0 v=v(emptyon)*v(wakelate)*v(wake)/{vdd}
rempty emptysrc empty 10k

xoneshot vdd 0 trip empty ready pbias nbias wake clear pulse oneshot

* next-stage loads
cpulse pulse 0 100f
cwake wake 0 20f
* the comparator's reset switch, drain on sense near ground while clear is high
xclearload 0 clear 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* pulse counter
apulseadc [pulse] [pulsedigital] counteradc
apulsebit0 one pulsedigital zero zero pulseq0 pulseq0b countertoggle
apulsebit1 one pulseq0b zero zero pulseq1 pulseq1b countertoggle
apulsebit2 one pulseq1b zero zero pulseq2 pulseq2b countertoggle
acounterdac [pulseq0 pulseq1 pulseq2] [pulsebit0 pulsebit1 pulsebit2] counterdac
aone one counterone
azero zero counterzero
.model counteradc adc_bridge(in_low=1.0 in_high=2.0)
.model countertoggle d_tff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
.model counterdac dac_bridge(out_low=0 out_high=1)
.model counterone d_pullup
.model counterzero d_pulldown
bpulsecount pulsecount 0 v=v(pulsebit0)+2*v(pulsebit1)+4*v(pulsebit2)

.tran 10n {tstop} 0 0.5u

.meas tran twidth trig v(pulse) val={vdd/2} rise=1 targ v(pulse) val={vdd/2} fall=1
.meas tran trc trig v(empty) val={vdd/2} rise=1 targ v(pulse) val={vdd/2} fall=1
.meas tran width_us param='twidth*1e6'
.meas tran rc_us param='trc*1e6'
.meas tran pulses find v(pulsecount) at={tstop}

.control
set num_threads=1
.endc

.end
