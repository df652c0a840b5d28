blotrig supply outages of 1 ms and 3 ms at 0 V while armed, node 1 at 25 V
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

* Each outage follows 2.5 ms of supply, so the one-shot is armed, and pulls the supply to 0 V in 50
* us. The internal nodes keep some charge through a short outage, and the supply then returns over
* 100 us. Node 1 stays far below the threshold, so no pulse may fire at all.
.param tup=4m tfall=50u trise=100u hold1=1m hold3=3m
.param tdown1={trise+tup} tzero1={tdown1+tfall} tback1={tzero1+hold1} tfull1={tback1+trise}
.param tdown3={tfull1+tup} tzero3={tdown3+tfall} tback3={tzero3+hold3} tfull3={tback3+trise}
.param tend={tfull3+tup}
vdd vdd 0 pwl(0 0 {trise} {vdd} {tdown1} {vdd} {tzero1} 0 {tback1} 0 {tfull1} {vdd}
+ {tdown3} {vdd} {tzero3} 0 {tback3} 0 {tfull3} {vdd})
vbattery battery 0 pwl(0 0 {trise} {vdd} {tdown1} {vdd} {tzero1} 0 {tback1} 0 {tfull1} {vdd}
+ {tdown3} {vdd} {tzero3} 0 {tback3} 0 {tfull3} {vdd})
xreference vref reference
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} ichg=565u tstart=0.2m vstop=25
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch

* The counter sees the gate at 1.0 V, so that a pulse at a low supply is counted too.
xcount gate count counter vdd=2.0

.option klu

* At 10 us steps the arming edge set the pulse latch at slow_cold, 4.5 V, with trip low; at 2 us
* and at 1 us it did not.
.tran 10n {tend} 0 2u
.save v(vdd) v(gate) v(count) v(node1) v(xdut.xblotrig.ready) v(xdut.xblotrig.xoneshot.armed)

.meas tran node1_v find v(node1) at={tdown1}
.meas tran armed_first find v(xdut.xblotrig.xoneshot.armed) at={tdown1}
.meas tran armed_second find v(xdut.xblotrig.xoneshot.armed) at={tdown3}
.meas tran armed_before_1ms param='armed_first/vdd'
.meas tran armed_before_3ms param='armed_second/vdd'

* first ready and first armed
.meas tran tready when v(xdut.xblotrig.ready)={vdd/2} rise=1
.meas tran tarmed when v(xdut.xblotrig.xoneshot.armed)={vdd/2} rise=1
.meas tran ready_us param='tready*1e6'
.meas tran holdoff_ms param='(tarmed-tready)*1e3'

* pulses before the first outage, after the 1 ms outage and after the 3 ms outage
.meas tran count_first find v(count) at={tdown1}
.meas tran count_1ms find v(count) at={tdown3}
.meas tran count_end find v(count) at={tend}
.meas tran power_up_pulses param='floor(count_first+0.5)'
.meas tran return_1ms_pulses param='floor(count_1ms-count_first+0.5)'
.meas tran return_3ms_pulses param='floor(count_end-count_1ms+0.5)'

* supply at which ready first passes 1.0 V, on the first ramp and on each return
.meas tran ready_first_v find v(vdd) when v(xdut.xblotrig.ready)=1.0 rise=1
.meas tran ready_1ms_v find v(vdd) when v(xdut.xblotrig.ready)=1.0 rise=1 from={tback1}
.meas tran ready_3ms_v find v(vdd) when v(xdut.xblotrig.ready)=1.0 rise=1 from={tback3}

* supply at which ready falls through 1.0 V as the supply is pulled down in 50 us
.meas tran ready_drop_v find v(vdd) when v(xdut.xblotrig.ready)=1.0 fall=1 from={tdown1}
.control
set num_threads=1
.endc
.end
