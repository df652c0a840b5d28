transistor chain for the controller model: trip point, width and currents at one corner
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

* Node 1 charges ten times faster up to 140 V, from after the latest hold-off, and then at 20 V/ms
* as on the trip bench, so the run is about a third of that bench's length.
vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} ichg=1.13m tstart=2.2m vslow=140 slow_ratio=0.1
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch
xcount gate count counter vdd={vdd}

.option klu
.save v(node1) v(sense) v(gate) i(vdd) v(count) v(xdut.xblotrig.trip) v(xdut.xblotrig.empty) v(xdut.xblotrig.clear) v(xdut.xblotrig.pulse) v(xdut.xblotrig.ready)
.meas tran t145 when v(node1)=145 rise=1
.meas tran t148 when v(node1)=148 rise=1
.meas tran ramp_v_ms param='3/(t148-t145)*1e-3'
.meas tran trip_v find v(node1) when v(gate)={vdd/2} rise=1
.meas tran width trig v(gate) val={vdd/2} rise=1 targ v(gate) val={vdd/2} fall=1
.meas tran width_us param='width*1e6'
.meas tran gate_on_s when v(gate)={vdd/2} rise=1
.meas tran empty_s when v(node1)=5 fall=1
.meas tran empty_us param='(empty_s-gate_on_s)*1e6'
.meas tran ivdd_idle avg i(vdd) from=1.8m to=2.1m
.meas tran idle_ua param='-ivdd_idle*1e6'
.meas tran gate_off_s when v(gate)={vdd/2} fall=1
.meas tran q_run integ i(vdd) from=2.2m to=4m
.meas tran pulse_ua param='-(ivdd_idle+(q_run-ivdd_idle*1.8m)/(gate_off_s-gate_on_s))*1e6'
.meas tran count_end find v(count) at=4m
.meas tran pulses param='floor(count_end+0.5)'
.control
set num_threads=1
* In batch mode a .tran line runs once more after this block, so the analysis is started here alone.
tran 10n 4m 0 4u
write chain.raw v(node1) v(sense) v(gate) v(xdut.xblotrig.trip) v(xdut.xblotrig.empty) v(xdut.xblotrig.clear) v(xdut.xblotrig.pulse) v(xdut.xblotrig.ready)
.endc
.end
