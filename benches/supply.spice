blotrig pulse width at 3.0 V and at 4.5 V, two whole chains side by side
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

xreference vref reference

* chain at 3.0 V
vdd_low vdd_low 0 pwl(0 0 100u 3.0)
xnode1_low node1_low sense_low divider
xcharge_low node1_low gate_low charger vdd=3.0 tstart=0.5m
xdut_low vdd_low 0 sense_low vref gate_low blotrig_wired
xswitch_low gate_low node1_low vdd_low switch

* chain at 4.5 V
vdd_high vdd_high 0 pwl(0 0 100u 4.5)
xnode1_high node1_high sense_high divider
xcharge_high node1_high gate_high charger vdd=4.5 tstart=0.5m
xdut_high vdd_high 0 sense_high vref gate_high blotrig_wired
xswitch_high gate_high node1_high vdd_high switch

.option klu

.tran 10n 8.8m 0 4u
.meas tran width_low trig v(gate_low) val=1.5 rise=1 targ v(gate_low) val=1.5 fall=1
.meas tran width_high trig v(gate_high) val=2.25 rise=1 targ v(gate_high) val=2.25 fall=1
.meas tran width_low_us param='width_low*1e6'
.meas tran width_high_us param='width_high*1e6'
.meas tran width_change_pct param='100*abs(width_high-width_low)/width_low'
.control
set num_threads=1
.endc
.end
