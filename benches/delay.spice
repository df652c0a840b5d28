blotrig delay: static trip level at 0.2 V/ms, then a 20 V/ms ramp through it
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} tstart=0.5m tpause=2m vslow=148 slow_ratio=0.01
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch
xcount gate count counter vdd={vdd}

* sense held from the first pulse on: the static trip level (a .meas value can't be a when level).
* fired is set within a few ns of the gate's rise, before the transfer moves sense. gap is sense less
* that level once node 1 has been emptied, and -1 V before, so its first rising zero is the crossing
* on the second ramp. The switches are smooth, because hard ones stopped a run on a time step near
* the second pulse. The step limit stays at 2 us: at slow_cold 5 us moved delay_us by 0.07 us and
* 10 us by 0.21 us.

bfired 0 fired i = (1 - v(fired)) * 0.5 * (1 + tanh((v(gate) - 0.3) / 0.02))
cfired fired 0 1n
rfired fired 0 1e12
btrack 0 held i = 1m * (v(sense) - v(held)) * 0.5 * (1 - tanh((v(fired) - 0.5) / 0.02))
cheld held 0 1n
rheld held 0 1e12
bemptied 0 emptied i = 1m * (1 - v(emptied)) * 0.5 * (1 + tanh((v(fired) - 0.5) / 0.02)) * 0.5 * (1 - tanh((v(sense) - 0.1) / 0.005))
cemptied emptied 0 1n
remptied emptied 0 1e12
bgap gap 0 v = (v(sense) - v(held) + 1) * 0.5 * (1 + tanh((v(emptied) - 0.5) / 0.02)) - 1

* The static level is taken at sense, not at node 1, because the reset after the first transfer
* zeroes sense with node 1 left wherever the transfer ended.
* The second pulse comes near 29 ms and re-arming about 2 ms later. The run stops at 34 ms, before
* the charger's third ramp could reach the threshold near 38 ms.
.option klu

.tran 10n 34m 0 2u
.meas tran static_sense_v find v(sense) when v(gate)={vdd/2} rise=1
.meas tran static_trip_v find v(node1) when v(gate)={vdd/2} rise=1
.meas tran held_v find v(held) at=33m
.meas tran cross_s when v(gap)=0 rise=1
.meas tran fire_s when v(gate)={vdd/2} rise=2
.meas tran delay_us param='(fire_s-cross_s)*1e6'
.meas tran count_end find v(count) at=34m
.meas tran pulses param='floor(count_end+0.5)'
.control
set num_threads=1
.endc
.end
