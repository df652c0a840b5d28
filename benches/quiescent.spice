blotrig quiescent current: armed and idle, node 1 at 0 V
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

* the battery has its own source, so only the controller's current flows in vdd
vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch

* averaged once armed (the hold-off is at most 5 ms after ready)
.tran 10n 10m 0 5u
.meas tran ivdd avg i(vdd) from=8m to=10m
.meas tran iq_ua param='-ivdd*1e6'

* armed and biased while averaged, so that a dead bias core cannot pass on its low current
.meas tran armed_low min v(xdut.xblotrig.xoneshot.armed) from=8m to=10m
.meas tran armed param='armed_low/vdd'
.meas tran vres_end avg v(xdut.xblotrig.xbias.vres) from=8m to=10m
.meas tran vres_mv param='vres_end*1e3'
.control
set num_threads=1
.endc
.end
