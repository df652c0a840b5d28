blotrig whole chain: power-up, one ramp through the threshold, node 1 emptied
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} tstart=0.5m tpause=3m
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch
xcount gate count counter vdd={vdd}

.option klu

* stops 2.5 ms after a typical trip, well before node 1 could reach the threshold again
.tran 10n 11m 0 10u
.meas tran count_end find v(count) at=11m
.meas tran pulses param='floor(count_end+0.5)'
.meas tran node1_end_v find v(node1) at=11m
.control
set num_threads=1
.endc
.end
