blotrig start-up: supply ramp over 100 us with node 1 at 0 V
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch
xcount gate count counter vdd={vdd}

* the hold-off ends inside the run, so a pulse when armed would be counted too
* vres delayed by 4 ms against 90% of the present, settled vres: their last crossing, less the
* delay, is the last time vres crossed 90% of its final value (a .meas value can't be a when level)
edelay delay_source 0 xdut.xblotrig.xbias.vres 0 2
rdelay delay_source delay_line 1k
tdelay delay_line 0 delayed 0 z0=1k td=4m
rdelayed delayed 0 1k
blevel level 0 v = 0.9 * v(xdut.xblotrig.xbias.vres)

.option klu

.tran 10n 8m 0 5u
.meas tran crossed_s when v(delayed)=v(level) cross=last
* a core that never starts also settles to its final value, zero: the time also counts until vres
* first passes 30 mV (under a third of its settled value, about 100 mV), and gives no figure if it never does
.meas tran started_s when v(xdut.xblotrig.xbias.vres)=30m rise=1
.meas tran settle_ms param='max(crossed_s-4m, started_s)*1e3'
.meas tran vres_late find v(xdut.xblotrig.xbias.vres) at=4m
.meas tran vres_end find v(xdut.xblotrig.xbias.vres) at=8m
.meas tran drift_pct param='100*(vres_end/vres_late-1)'
.meas tran vres_end_mv param='vres_end*1e3'
.meas tran count_end find v(count) at=8m
.meas tran pulses param='floor(count_end+0.5)'
.control
set num_threads=1
.endc
.end
