blotrig gate edges into the discharge switch, node 1 at 150 V
.include benches/board.spice

vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})

* node 1 charged to 150 V, then left standing
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} tstart=10u vstop=150

* one-shot output stand-in: 12 us pulse with 10 ns edges through its output resistance
vpulse pulse_source 0 pwl(0 0 7.8m 0 7.80001m {vdd} 7.812m {vdd} 7.81201m 0)
rpulse pulse_source pulse 5k

xdriver vdd 0 pulse gate driver
vprobe gate gate_switch 0
xswitch gate_switch node1 battery switch

.tran 1n 7.9m 0 1u
.meas tran node1_v find v(node1) at=7.799m
.meas tran rise_s trig v(gate) val={0.1*vdd} rise=1 targ v(gate) val={0.9*vdd} rise=1
.meas tran fall_s trig v(gate) val={0.9*vdd} fall=1 targ v(gate) val={0.1*vdd} fall=1
.meas tran rise_ns param='rise_s*1e9'
.meas tran fall_ns param='fall_s*1e9'
.meas tran qgate_c integ i(vprobe) from=7.8m to=7.8015m
.meas tran gate_charge_pc param='qgate_c*1e12'
.meas tran gate_load_pf param='qgate_c*1e12/vdd'
.control
set num_threads=1
.endc
.end
