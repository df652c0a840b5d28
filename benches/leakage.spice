blotrig sense pin leakage, reset switch off
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice
.option gmin=1e-15

vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
* sense 10 mV under the trip level, so that the controller stays armed and idle: at 1.2 V the
* comparator may trip and the one-shot fire once per hold-off, and a pulse's gate charge on the
* empty detector's pair then lands in the averaging window
vsense sense 0 pwl(0 0 100u 1.19)
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch
rnode1 node1 0 1meg

.tran 10n 4m 0 10u
.meas tran isense avg i(vsense) from=3m to=4m
.meas tran sense_pa param='abs(isense)*1e12'
.control
set num_threads=1
.endc
.end
