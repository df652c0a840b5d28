blotrig open discharge switch: node 1 stays above the threshold
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

vdd vdd 0 pwl(0 0 100u {vdd})
btemperature temperature 0 v = temper
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} tstart=0.5m vstop=153

* the switch loads the gate but never reaches node 1
xswitch gate dead_node1 battery switch
rdead dead_node1 0 1meg
xdut vdd 0 sense vref gate blotrig_wired
xcount gate count counter vdd={vdd}

* 10 us steps moved timeout_us by 0.1 us at fast_hot, as much as the choice of matrix solver does.
* With the configuration's charge tolerance the solver came out of one short step at tt, 6 us before
* the seventh arming, with stop at 0.03 V and the pulse latch at 2.4 V, a zero-width runt that the
* counter counts; the charge tolerance below removes it.
.option chgtol=1e-17
.tran 10n 20m 0 10u
.meas tran first_s when v(gate)={vdd/2} rise=1
.meas tran second_s when v(gate)={vdd/2} rise=2
.meas tran gap_ms param='(second_s-first_s)*1e3'
.meas tran timeout trig v(gate) val={vdd/2} rise=1 targ v(gate) val={vdd/2} fall=1
.meas tran timeout_us param='timeout*1e6'

* silicon estimate: the time-out goes as R_t, scaled by R(T)/R(25 C) as in the trip bench
.param restc1 = {-1.47e-3 - 5e-7*(sw_sky130_fd_pr__res_xhigh_po_rs - 2000)}
.meas tran die_c find v(temperature) at=1m
.meas tran rfactor param='1 + restc1*(die_c-25) + 2.7e-6*(die_c-25)*(die_c-25)'
.meas tran timeout_tc_us param='timeout_us*rfactor'

.meas tran count_end find v(count) at=20m
.meas tran pulses param='floor(count_end+0.5)'
.control
set num_threads=1
.endc
.end
