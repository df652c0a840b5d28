blotrig quiescent current: armed and idle, node 1 at 0 V
.include cells/blotrig.spice
.include benches/board.spice

* the battery has its own source, so only the controller's current flows in vdd
vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider
xdut vdd 0 sense vref gate blotrig
xswitch gate node1 battery switch

* averaged once armed (the hold-off is at most 5 ms after ready)
.tran 10n 10m 0 5u
.meas tran ivdd avg i(vdd) from=8m to=10m
.meas tran iq_ua param='-ivdd*1e6'
.control
set num_threads=1
.endc
.end
