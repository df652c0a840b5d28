blotrig supply outage of 1 ms at 0 V while armed, node 1 charged through the threshold meanwhile
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

* After 4 ms of supply, so the one-shot is armed, the supply is pulled to 0 V in 50 us and held
* there 1 ms while node 1 is charged from 25 V to about 155 V. The internal nodes keep some charge
* through the outage. On the return the one-shot must wait for ready and a new hold-off, then fire
* exactly once. The pulse starts as armed rises, so it is timed from the return.
.param tup=4m tfall=50u trise=100u hold=1m
.param tdown={trise+tup} tzero={tdown+tfall} tback={tzero+hold} tfull={tback+trise}
.param tend={tfull+tup}
vdd vdd 0 pwl(0 0 {trise} {vdd} {tdown} {vdd} {tzero} 0 {tback} 0 {tfull} {vdd})
vbattery battery 0 pwl(0 0 {trise} {vdd} {tdown} {vdd} {tzero} 0 {tback} 0 {tfull} {vdd})
xreference vref reference
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} ichg=565u tstart=0.2m vstop=25

* 920 uA into C12 and the divider for 0.8 ms adds about 130 V while the supply is off
icharge_off 0 node1 pwl(0 0 {tzero+0.1m} 0 {tzero+0.1m+1u} 920u {tzero+0.9m} 920u {tzero+0.9m+1u} 0)
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch

* The counter sees the gate at 1.0 V, so that a pulse at a low supply is counted too.
xcount gate count counter vdd=2.0

.option klu

* At 10 us steps the arming edge set the pulse latch at slow_cold, 4.5 V, with trip low; at 2 us
* and at 1 us it did not.
.tran 10n {tend} 0 2u
.save v(vdd) v(gate) v(count) v(node1) v(xdut.xblotrig.ready) v(xdut.xblotrig.xoneshot.armed)

.meas tran node1_before_v find v(node1) at={tdown}
.meas tran node1_return_v find v(node1) at={tback}
.meas tran armed_before find v(xdut.xblotrig.xoneshot.armed) at={tdown}
.meas tran armed_before_outage param='armed_before/vdd'

* pulses before the outage and after the return, and when the first one after the return starts
.meas tran count_before find v(count) at={tdown}
.meas tran count_end find v(count) at={tend}
.meas tran power_up_pulses param='floor(count_before+0.5)'
.meas tran return_pulses param='floor(count_end-count_before+0.5)'
.meas tran tpulse when v(gate)=1.0 rise=1 from={tback}
.meas tran first_pulse_ms param='(tpulse-tback)*1e3'
.meas tran tarmed_again when v(xdut.xblotrig.xoneshot.armed)={vdd/2} rise=1 from={tback}
.meas tran armed_lead_us param='(tarmed_again-tpulse)*1e6'
.meas tran ready_return_v find v(vdd) when v(xdut.xblotrig.ready)=1.0 rise=1 from={tback}
.control
set num_threads=1
.endc
.end
