blotrig delay: static trip level at 0.2 V/ms, then a 20 V/ms ramp through it
.include cells/blotrig.spice
.include benches/board.spice

vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} tstart=0.5m tpause=2m vslow=148 slow_ratio=0.01
xdut vdd 0 sense vref gate blotrig
xswitch gate node1 battery switch

* sense held from the first pulse on: the static trip level (a .meas value can't be a when level).
* gap is sense less that level once the first pulse has come, and -1 V before it, so its first rising
* zero is the first pulse itself and its second is the crossing on the second ramp.
bfired 0 fired i = 1m * (1 - v(fired)) * 0.5 * (1 + tanh((v(gate) - {vdd/2}) / 0.05))
cfired fired 0 1n
rfired fired 0 1e12
btrack 0 held i = 1m * (v(sense) - v(held)) * (1 - v(fired))
cheld held 0 1n
rheld held 0 1e12
bgap gap 0 v = v(fired) > 0.5 ? v(sense) - v(held) : -1

* The static level is taken at sense, not at node 1, because the reset after the first transfer
* zeroes sense with node 1 left wherever the transfer ended.
.tran 10n 45m 0 2u
.meas tran static_sense_v find v(sense) when v(gate)={vdd/2} rise=1
.meas tran static_trip_v find v(node1) when v(gate)={vdd/2} rise=1
.meas tran held_v find v(held) at=44m
.meas tran cross_s when v(gap)=0 rise=2
.meas tran fire_s when v(gate)={vdd/2} rise=2
.meas tran delay_us param='(fire_s-cross_s)*1e6'
.control
set num_threads=1
.endc
.end
