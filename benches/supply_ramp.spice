blotrig slow supply ramp with node 1 already at 155 V
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

* node 1 is charged to 155 V with the chip unpowered, then the supply ramps over 10 ms
.param tramp=10m tup={1m+tramp} tend={tup+5.5m}
vdd vdd 0 pwl(0 0 1m 0 {tup} {vdd})
vbattery battery 0 pwl(0 0 1m 0 {tup} {vdd})

* the reference follows the supply up to 1.2 V
breference_source reference_source 0 v = min(v(vdd), 1.2)
rreference reference_source vref 10k

xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} ichg=1.13m tstart=10u vstop=155
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch

* The counter sees the gate at 1.0 V, so that a pulse at a low supply is counted too.
xcount gate count counter vdd=2.0

.option klu

* runs 5.5 ms past the ramp, the longest hold-off allowed and its pulse
.tran 10n {tend} 0 10u
.meas tran node1_start_v find v(node1) at=1m
.meas tran first_vdd_v find v(vdd) when v(gate)=1.0 rise=1
.meas tran count_end find v(count) at={tend}
.meas tran pulses param='floor(count_end+0.5)'
.control
set num_threads=1
.endc
.end
