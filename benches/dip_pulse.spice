blotrig supply dip to 1.6 V during a pulse
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

* The supply falls 2 us after the gate's first rise, stays at 1.6 V for 1 ms and returns. The cut
* pulse leaves node 1 partly charged; the charger tops it up to 155 V, so exactly one more pulse
* must follow the recovery.
* The supply reaches the chip through 1 Ohm, and the dip pulls it to 1.6 V through 1 mOhm. A
* controlled voltage source in series with the supply made the run about 30 times slower. The pull
* goes as the cube of dip, so that the tail of dip's tanh takes nothing off the supply before the dip.
vramp ramp 0 pwl(0 0 100u {vdd})
rsupply ramp vdd 1
bdip_pull vdd 0 i = 1k * v(dip) * v(dip) * v(dip) * (v(vdd) - 1.6)
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider

* 100 V/ms to 130 V, then 20 V/ms until the first pulse
xcharge node1 gate charger vdd={vdd} ichg=565u tstart=1.2m vslow=130 slow_ratio=0.2 vstop=155
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch

* The counter sees the gate at 1.0 V, so that a pulse at a low supply is counted too.
xcount gate count counter vdd=2.0

* dip timing
* fired is set by the first pulse and never cleared, and starts a timer at 1 V/ms; the dip is on
* while the timer is between 2 mV and 1.002 V, 2 us to 1.002 ms after the pulse's start.
bfired 0 fired i = 1m * (1 - v(fired)) * 0.5 * (1 + tanh((v(gate) - 1.0) / 0.05))
cfired fired 0 1n
rfired fired 0 1e12
btimer 0 timer i = 1u * v(fired)
ctimer timer 0 1n
rtimer timer 0 1e12
bdip dip 0 v = 0.25 * (1 + tanh((v(timer) - 2m) / 0.5m)) * (1 - tanh((v(timer) - 1.002) / 2m))

.option klu

.tran 10n 9.5m 0 10u
.meas tran cut_width trig v(gate) val=1.0 rise=1 targ v(gate) val=1.0 fall=1
.meas tran cut_width_us param='cut_width*1e6'
.meas tran node1_recover_v find v(node1) when v(dip)=0.5 fall=1
.meas tran count_recover find v(count) when v(dip)=0.5 fall=1
.meas tran dip_pulses param='floor(count_recover+0.5)'
.meas tran count_end find v(count) at=9.5m
.meas tran pulses param='floor(count_end+0.5)'
.control
set num_threads=1
.endc
.end
