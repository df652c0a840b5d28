one-shot, driver and bias for the controller model: set delay, ramp, threshold, tail, hold-off, time-out, currents
.include benches/board.spice

.param tedge=10n ttrip1=3.2m ttrip2=6.4m tstop=6.5m
.param tempty=6.3u

* supply, bias and battery
vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xbias vdd 0 pbias nbias ready bias
cpbias pbias vdd 46f
cnbias nbias 0 53f

* the first trip is emptied tempty after wake, the second never is and ends by the time-out
vtrip tripsrc 0 pwl(0 0 {ttrip1} 0 {ttrip1+tedge} {vdd} {ttrip1+40u} {vdd} {ttrip1+40u+tedge} 0
+ {ttrip2} 0 {ttrip2+tedge} {vdd} {ttrip2+60u} {vdd} {ttrip2+60u+tedge} 0)
rtrip tripsrc trip 10k
eawake wakecopy 0 wake 0 1
tdelay wakecopy 0 wakelate 0 z0=1k td={tempty}
rdelay wakelate 0 1k
venable emptyon 0 pwl(0 0 {ttrip1-10u} 0 {ttrip1-10u+tedge} 1 {ttrip1+100u} 1 {ttrip1+100u+tedge} 0)
bempty emptysrc 0 v=v(emptyon)*v(wakelate)*v(wake)/{vdd}
rempty emptysrc empty 10k

xoneshot vdd 0 trip empty ready pbias nbias wake clear pulse oneshot
xdriver vdd 0 pulse gate driver
cwake wake 0 20f
cclear clear 0 10f

* the switch's gate as the load, node 1 held at 150 V
vnode node1 0 150
xswitch gate node1 battery switch

* copies of the drawn R_t and C_t alone, for their values at this corner
vrt rtop 0 1
xrt rtop 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={rt_l}
vct ctop 0 pwl(0 0 1m 1)
xct ctop 0 sky130_fd_pr__cap_mim_m3_1 w={ct_w} l={ct_l}

.tran 10n {tstop} 0 0.5u
.save v(trip) v(empty) v(gate) v(ready) v(xoneshot.ramp) v(xoneshot.thresh) v(xoneshot.armed) i(vdd) i(vrt) i(vct) v(vdd)

.meas tran t_ready_rise when v(ready)={vdd/2} rise=1
.meas tran t_trip1 when v(trip)={vdd/2} rise=1
.meas tran t_gate_rise1 when v(gate)={vdd/2} rise=1
.meas tran t_empty1 when v(empty)={vdd/2} rise=1
.meas tran t_gate_fall1 when v(gate)={vdd/2} fall=1
.meas tran v_th find v(xoneshot.thresh) at={ttrip1+tempty+2.5u}
* the ramp's slope between two levels below every corner's threshold
.meas tran t_lo when v(xoneshot.ramp)=0.05 rise=1 from={ttrip1+tempty}
.meas tran t_hi when v(xoneshot.ramp)=0.2 rise=1 from={ttrip1+tempty}
.meas tran t_armed2 when v(xoneshot.armed)={vdd/2} rise=2
.meas tran t_gate_rise2 when v(gate)={vdd/2} rise=2
.meas tran t_gate_fall2 when v(gate)={vdd/2} fall=2
.meas tran i_idle avg i(vdd) from={ttrip1-300u} to={ttrip1-10u}
.meas tran q_shot integ i(vdd) from={ttrip1} to={ttrip1+40u}
.meas tran i_rt find i(vrt) at=1m
.meas tran i_ct avg i(vct) from=0.2m to=0.8m
.meas tran slope param='0.15/(t_hi-t_lo)'
.meas tran t_set param='t_gate_rise1-t_trip1'
.meas tran t_tail param='t_gate_fall1-t_empty1'
.meas tran t_holdoff param='t_armed2-t_gate_fall1'
.meas tran t_timeout param='t_gate_fall2-t_gate_rise2'
.meas tran r_t param='-1/i_rt'
.meas tran c_t param='-i_ct*1m'
.meas tran i_idle_a param='-i_idle'
* the shot's charge above idle, spread over the pulse
.meas tran i_pulse_a param='-i_idle-(q_shot-i_idle*40u)/(t_gate_fall1-t_gate_rise1)'
.control
set num_threads=1
.endc
.end
