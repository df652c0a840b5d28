blotrig reset of sense: shifted sense, two ramps, 30 pA into sense between them
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} tstart=0.5m tpause=2m
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch
xcount gate count counter vdd={vdd}

* 118 pC lifts sense by 20 mV (2.5 V at node 1) before the first ramp, so the first trip comes
* early. The reset after the first transfer must remove the shift before the second ramp.
ishift 0 sense pwl(0 0 0.2m 0 0.201m 1.176u 0.3m 1.176u 0.301m 0)

* leakage stand-in between the ramps
ileak 0 sense pwl(0 0 8.2m 0 8.21m 30p 9.9m 30p 9.91m 0)

.option klu

.tran 10n 18.5m 0 2u
.meas tran trip1_v find v(node1) when v(gate)={vdd/2} rise=1
.meas tran trip2_v find v(node1) when v(gate)={vdd/2} rise=2
.meas tran reset_step_v param='trip2_v-trip1_v'

* share of the shift that one reset removes
* The first trip comes early by the shift's 117.6 pC over C11 (2.50 V at node 1), the second by what
* the reset left of it plus the leakage stand-in's 51 fC (1.1 mV).
.meas tran reset_share_pct param='100*(reset_step_v + 51f/47p)/(117.6p/47p)'
.meas tran count_end find v(count) at=18.5m
.meas tran pulses param='floor(count_end+0.5)'
.control
set num_threads=1
.endc
.end
