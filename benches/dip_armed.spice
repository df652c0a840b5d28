blotrig supply dip to 1.6 V while armed, node 1 rising through the threshold
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

* The dip starts 0.2 ms after the one-shot is armed, with node 1 held at 140 V. Node 1 is charged
* through the threshold during the dip and stops at 155 V, so exactly one pulse must follow the
* recovery.
* The supply reaches the chip through 1 Ohm, and the dip pulls it to 1.6 V through 1 mOhm. A
* controlled voltage source in series with the supply made the run about 30 times slower. The pull
* goes as the cube of dip, so that the tail of dip's tanh takes nothing off the supply before the dip.
vramp ramp 0 pwl(0 0 100u {vdd})
rsupply ramp vdd 1
bdip_pull vdd 0 i = 1k * v(dip) * v(dip) * v(dip) * (v(vdd) - 1.6)
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider

* 100 V/ms to 140 V, then 20 V/ms during the dip up to 155 V
xcharge node1 gate charger vdd={vdd} ichg=565u tstart=0.5m vstop=140
bdip_charge 0 node1 i = 113u * v(dip) * 0.5 * (1 - tanh((v(node1) - 155) / 0.2))
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch

* The counter sees the gate at 1.0 V, so that a pulse at a low supply is counted too.
xcount gate count counter vdd=2.0

* dip timing
* armed_seen is set when the one-shot is first armed and never cleared, and starts a timer at
* 1 V/ms; the dip is on while the timer is between 0.2 and 1.2 V.
barmed_seen 0 armed_seen i = 1m * (1 - v(armed_seen)) * 0.5 * (1 + tanh((v(xdut.xblotrig.xoneshot.armed) - {vdd/2}) / 0.05))
carmed_seen armed_seen 0 1n
rarmed_seen armed_seen 0 1e12
btimer 0 timer i = 1u * v(armed_seen)
ctimer timer 0 1n
rtimer timer 0 1e12
bdip dip 0 v = 0.25 * (1 + tanh((v(timer) - 0.2) / 2m)) * (1 - tanh((v(timer) - 1.2) / 2m))

.option klu

.tran 10n 10m 0 10u
.meas tran tdip when v(dip)=0.5 rise=1
.meas tran trecover when v(dip)=0.5 fall=1
.meas tran node1_dip_v find v(node1) when v(dip)=0.5 rise=1
.meas tran node1_recover_v find v(node1) when v(dip)=0.5 fall=1
.meas tran count_recover find v(count) when v(dip)=0.5 fall=1
.meas tran dip_pulses param='floor(count_recover+0.5)'
.meas tran tfirst when v(gate)=1.0 rise=1
.meas tran after_recover_ms param='(tfirst-trecover)*1e3'
.meas tran count_end find v(count) at=10m
.meas tran pulses param='floor(count_end+0.5)'
.control
set num_threads=1
.endc
.end
