blotrig trip voltage and pulse width, node 1 ramped at 20 V/ms
.include cells/blotrig.spice
.include cells/blotrig_wired.spice
.include benches/board.spice

* die temperature as a voltage, for the resistor's temperature coefficient below
btemperature temperature 0 v = temper

vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xreference vref reference
xnode1 node1 sense divider
xcharge node1 gate charger vdd={vdd} tstart=0.5m
xdut vdd 0 sense vref gate blotrig_wired
xswitch gate node1 battery switch
xcount gate count counter vdd={vdd}

.option klu
* The operating point starts at gmin stepping: from the all-zero guess, KLU's first Newton solve can
* drive a res_xhigh_po body of the bias ladder far enough to overflow its voltage coefficient.
.option noopiter

* runs past re-arming, about 2 ms after the pulse, so that a second pulse would be counted
.tran 10n 11m 0 10u
.meas tran trip_v find v(node1) when v(gate)={vdd/2} rise=1
.meas tran trip_sense_v find v(sense) when v(gate)={vdd/2} rise=1
.meas tran width trig v(gate) val={vdd/2} rise=1 targ v(gate) val={vdd/2} fall=1
.meas tran width_us param='width*1e6'
.meas tran empty_s when v(node1)=5 fall=1
.meas tran gate_on_s when v(gate)={vdd/2} rise=1
.meas tran empty_us param='(empty_s-gate_on_s)*1e6'

* ngspice drops res_xhigh_po's body coefficient, so the R_t*C_t part is scaled back by R(T)/R(25 C)
* from the kit's card: tc1 = -1.47e-3 - 5e-7*var_mult*rsheet, var_mult*rsheet being the corner's
* sheet resistance less 2000 ohm/sq, and tc2 = 2.7e-6
.param restc1 = {-1.47e-3 - 5e-7*(sw_sky130_fd_pr__res_xhigh_po_rs - 2000)}
.meas tran die_c find v(temperature) at=1m
.meas tran rc_s trig v(xdut.xblotrig.empty) val={vdd/2} rise=1 targ v(gate) val={vdd/2} fall=1
.meas tran width_tc_us param='(width + rc_s*(restc1*(die_c-25) + 2.7e-6*(die_c-25)*(die_c-25)))*1e6'
.meas tran count_end find v(count) at=11m
.meas tran pulses param='floor(count_end+0.5)'
.control
set num_threads=1
.endc
.end
