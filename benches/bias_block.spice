bias block bench: supply ramp from 0 V, start-up, settling, unit current and supply current

.param tramp=100u tlook={tramp+2.5m} tend={2*tlook}

* supply triangle after the settled run, for the supply-good levels
* Below 3.0 V the supply moves at 0.2 V/ms, where the detector's lag shifts each level by about 10
* mV; at 1 V/ms the hysteresis read 0.1 V wider.
.param vslow=3.0 vlow=1.85 slope=0.2e3
.param tslow={tend+max(vdd-vslow, 0.01)/1e3} tdown={tslow+(vslow-vlow)/slope} tup={tdown+(vslow-vlow)/slope}
vsupply vdd 0 pwl(0 0 {tramp} {vdd} {tend} {vdd} {tslow} {vslow} {tdown} {vlow} {tup} {vslow})
btemperature temperature 0 v = temper
vblock vdd vddbias 0
xbias vddbias 0 pbias nbias ready bias

* ready into a gate
xrp readyb ready vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn readyb ready 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* six p copies into n diodes
xpc0 pd0 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpc0 pd0 pl0 0
xpl0 pl0 pl0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1 pd1 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpc1 pd1 pl1 0
xpl1 pl1 pl1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 pd2 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpc2 pd2 pl2 0
xpl2 pl2 pl2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3 pd3 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpc3 pd3 pl3 0
xpl3 pl3 pl3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4 pd4 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpc4 pd4 pl4 0
xpl4 pl4 pl4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5 pd5 pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vpc5 pd5 pl5 0
xpl5 pl5 pl5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* six n copies from p diodes
xnc0 nd0 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnc0 nl0 nd0 0
xnl0 nl0 nl0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc1 nd1 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnc1 nl1 nd1 0
xnl1 nl1 nl1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 nd2 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnc2 nl2 nd2 0
xnl2 nl2 nl2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc3 nd3 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnc3 nl3 nd3 0
xnl3 nl3 nl3 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc4 nd4 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnc4 nl4 nd4 0
xnl4 nl4 nl4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc5 nd5 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnc5 nl5 nd5 0
xnl5 nl5 nl5 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vres delayed by tlook
* Compare the delayed vres with 90% of the present, settled one, so that the last crossing of
* 90% of the final value can be found in one run. drift_pct checks that vres has settled by tlook.
edelay dsrc 0 xbias.vres 0 2
rdelay dsrc dline 1k
tdelay dline 0 dlate 0 z0=1k td={tlook}
rlate dlate 0 1k
bref90 ref90 0 v = 0.9*v(xbias.vres)

* vres wherever ready is above 0.3 V
bseen seen 0 v = v(ready) > 0.3 ? v(xbias.vres) : 10

* ready less half the present supply
bhalf half 0 v = v(ready) - v(vdd)/2

.tran {tramp/200} {tup+0.1m} 0 {tramp/20}
.save v(vdd) v(temperature) v(ready) v(xbias.vres) v(xbias.up) v(pbias) v(nbias) v(seen) v(dlate) v(ref90) v(half) i(vblock) i(vpc0) i(vnc0)

* settling
.meas tran vres_end avg v(xbias.vres) from={tend-0.2m} to={tend}
.meas tran tlast when v(dlate)=v(ref90) cross=last
* A core that never starts settles too, at zero. The time also waits for vres to pass 30 mV, under
* a third of its running level, and gives no figure when it never does.
.meas tran started_s when v(xbias.vres)=30m rise=1
.meas tran settle_ms param='max(tlast-tlook, started_s)*1e3'
.meas tran vres_look avg v(xbias.vres) from={tlook} to={tlook+0.2m}
.meas tran drift_pct param='100*(vres_end/vres_look-1)'
.meas tran vres_mv param='vres_end*1e3'

* overshoot and ringing
.meas tran vres_peak max v(xbias.vres) from=0 to={tend}
.meas tran overshoot_pct param='100*(vres_peak/vres_end-1)'
.meas tran vres_low min v(xbias.vres) from={tramp} to={tend}
.meas tran undershoot_pct param='100*(1-vres_low/vres_end)'

* ready
.meas tran seen_min min v(seen) from=0 to={tend}
.meas tran ready_fraction param='seen_min/vres_end'
.meas tran tready when v(ready)={vdd/2} rise=1
.meas tran ready_us param='tready*1e6'

* supply-good levels
.meas tran sg_fall_v find v(vdd) when v(half)=0 fall=1 from={tend}
.meas tran sg_rise_v find v(vdd) when v(half)=0 rise=1 from={tdown}
.meas tran sg_hysteresis_v param='sg_rise_v-sg_fall_v'

* currents
.meas tran idd avg i(vblock) from={tend-0.2m} to={tend}
.meas tran idd_na param='idd*1e9'
.meas tran ip avg i(vpc0) from={tend-0.2m} to={tend}
.meas tran iunit_p_na param='ip*1e9'
.meas tran in avg i(vnc0) from={tend-0.2m} to={tend}
.meas tran iunit_n_na param='in*1e9'
* core current
* The drawn cell's devices cannot be probed by name, so the core current is taken as the two
* branches of the unit copy (each diode array has the unit's W/L), and the rest of the supply
* current as the start-up branch, the detector and the ready buffer.
.meas tran core_na param='2*iunit_p_na'
.meas tran aux_na param='idd_na-core_na'

* silicon estimate of the unit current
* ngspice drops the core resistor's body coefficient, so R stays at its 25 C value. The kit's card
* gives tc1 = -1.47e-3 - 5e-7*var_mult*rsheet, and var_mult*rsheet is the corner's sheet
* resistance less 2000 ohm/sq. The current goes as Ut*ln(K)/R, so it is divided by R(T)/R(25 C).
.param restc1 = {-1.47e-3 - 5e-7*(sw_sky130_fd_pr__res_xhigh_po_rs - 2000)}
.meas tran die_c find v(temperature) at={tlook}
.meas tran rfactor param='1 + restc1*(die_c-25) + 2.7e-6*(die_c-25)*(die_c-25)'
.meas tran unit_na_tc param='iunit_p_na/rfactor'

.control
set num_threads=1
.endc
.end
