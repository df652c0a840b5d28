blotrig power-up with node 1 already at 155 V
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

* node 1 is charged to 155 V with the chip unpowered, then the supply ramps
vdd vdd 0 pwl(0 0 8m 0 8.1m {vdd})
vbattery battery 0 pwl(0 0 8m 0 8.1m {vdd})
vreference_source reference_source 0 pwl(0 0 8m 0 8.1m 1.2)
rreference reference_source vref 10k
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} tstart=10u vstop=155
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch
xcount gate count counter vdd={vdd}

.option klu

.tran 10n 20m 0 10u
.meas tran node1_start_v find v(node1) at=8m
.meas tran count_end find v(count) at=20m
.meas tran pulses param='floor(count_end+0.5)'
.control
set num_threads=1
.endc
.end
