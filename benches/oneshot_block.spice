oneshot block bench: hold-off, pulse, time-out, sense reset and idle current
.include cells/bias.spice

.param tedge=100n tripedge=10n
.param ttrip1=3.6m ttrip2=7.0m ttripoff=11.5m tstop=11.6m
.param tempty=6.3u

* supply and bias
* The bias cell has its own supply, so the idle current is the one-shot's own, and it raises ready
* as in the chip, once its core passes half current.
vdd vdd 0 pwl(0 0 100u {vdd})
vbias vbias 0 pwl(0 0 100u {vdd})
btemperature temperature 0 v = temper
xbias vbias 0 pbias nbias ready bias
cpbias pbias vbias 46f
cnbias nbias 0 53f

* trip: once with empty, then held high with no empty (time-out, open switch)
vtrip tripsrc 0 pwl(0 0 {ttrip1} 0 {ttrip1+tripedge} {vdd} {ttrip1+40u} {vdd} {ttrip1+40u+tripedge} 0
+ {ttrip2} 0 {ttrip2+tripedge} {vdd} {ttripoff} {vdd} {ttripoff+tripedge} 0)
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

* edge counters
apulseadc [pulse clear] [pulsedigital cleardigital] counteradc
apulsebit0 one pulsedigital zero zero pulseq0 pulseq0b countertoggle
apulsebit1 one pulseq0b zero zero pulseq1 pulseq1b countertoggle
apulsebit2 one pulseq1b zero zero pulseq2 pulseq2b countertoggle
aclearbit0 one cleardigital zero zero clearq0 clearq0b countertoggle
aclearbit1 one clearq0b zero zero clearq1 clearq1b countertoggle
acounterdac [pulseq0 pulseq1 pulseq2 clearq0 clearq1] [pulsebit0 pulsebit1 pulsebit2 clearbit0 clearbit1] counterdac
aone one counterone
azero zero counterzero
.model counteradc adc_bridge(in_low=1.0 in_high=2.0)
.model countertoggle d_tff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
.model counterdac dac_bridge(out_low=0 out_high=1)
.model counterone d_pullup
.model counterzero d_pulldown
bpulsecount pulsecount 0 v=v(pulsebit0)+2*v(pulsebit1)+4*v(pulsebit2)
bclearcount clearcount 0 v=v(clearbit0)+2*v(clearbit1)

.tran 10n {tstop} 0 0.5u

.meas tran tready50 when v(ready)={vdd/2} rise=1
.meas tran tarmed1 when v(xoneshot.armed)={vdd/2} rise=1
.meas tran th_ready_ms param='(tarmed1-tready50)*1e3'
.meas tran set_delay trig v(trip) val={vdd/2} rise=1 targ v(pulse) val={vdd/2} rise=1
.meas tran set_delay_ns param='set_delay*1e9'
.meas tran twidth trig v(pulse) val={vdd/2} rise=1 targ v(pulse) val={vdd/2} fall=1
.meas tran trc trig v(empty) val={vdd/2} rise=1 targ v(pulse) val={vdd/2} fall=1
.meas tran tclear_start trig v(empty) val={vdd/2} rise=1 targ v(clear) val={vdd/2} rise=1
.meas tran tclear_end trig v(pulse) val={vdd/2} fall=1 targ v(clear) val={vdd/2} fall=1
.meas tran tpulsefall1 when v(pulse)={vdd/2} fall=1
.meas tran tarmed2 when v(xoneshot.armed)={vdd/2} rise=2
.meas tran th_pulse_ms param='(tarmed2-tpulsefall1)*1e3'
.meas tran ttimeout trig v(pulse) val={vdd/2} rise=2 targ v(pulse) val={vdd/2} fall=2
.meas tran trepeat trig v(pulse) val={vdd/2} fall=2 targ v(pulse) val={vdd/2} rise=3
.meas tran width_us param='twidth*1e6'
.meas tran rc_us param='trc*1e6'
.meas tran clear_start_ns param='tclear_start*1e9'
.meas tran clear_end_ns param='tclear_end*1e9'
.meas tran timeout_us param='ttimeout*1e6'
.meas tran repeat_ms param='trepeat*1e3'

* The time-out is about 16*R_t*C_to, and ngspice drops R_t's body coefficient (kit card: tc1 =
* -1.47e-3 - 5e-7*var_mult*rsheet, var_mult*rsheet the corner's sheet less 2000 ohm/sq, tc2 = 2.7e-6,
* about 25 C), so the silicon estimate scales it by R(T)/R(25 C). Its comparator delay, under a
* microsecond, is scaled with it.
.param restc1 = {-1.47e-3 - 5e-7*(sw_sky130_fd_pr__res_xhigh_po_rs - 2000)}
.meas tran die_c find v(temperature) at={ttrip1}
.meas tran rfactor param='1 + restc1*(die_c-25) + 2.7e-6*(die_c-25)*(die_c-25)'
.meas tran timeout_tc_us param='timeout_us*rfactor'

.meas tran idle_current avg i(vdd) from={ttrip1-400u} to={ttrip1-100u}
.meas tran iq_na param='-idle_current*1e9'
.meas tran pulses_before_ready find v(pulsecount) when v(ready)={vdd/2} rise=1
.meas tran pulses find v(pulsecount) at={tstop}
.meas tran clears find v(clearcount) at={tstop}

.control
set num_threads=1
.endc

.end
