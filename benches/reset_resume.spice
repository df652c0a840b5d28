blotrig reset of sense with charging resumed at once after the transfer
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} tstart=0.5m tpause=1u
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch
xcount gate count counter vdd={vdd}

.option klu

* The doubler's burst goes on after a trip, so charge arrives while the controller re-arms. Only
* what sense held before the transfer may be reset, never the charge that follows it.
.tran 10n 17m 0 4u
.meas tran trip1_v find v(node1) when v(gate)={vdd/2} rise=1
.meas tran trip2_v find v(node1) when v(gate)={vdd/2} rise=2
.meas tran floor_v min v(node1) from=8m to=8.2m
.meas tran count_end find v(count) at=17m
.meas tran pulses param='floor(count_end+0.5)'
.control
set num_threads=1
.endc
.end
