one-shot parts for the controller model: charge and threshold currents, threshold comparator's delay
.include benches/board.spice

.param tedge=10n ttrip=2.6m tempty={ttrip+4u} tstart={ttrip+4.3u} thold=1u
* the natural threshold and ramp slope of the one-shot at this corner, given by the model bench
.param v_th=0.43 slope=1e5
* hold levels: the middle of the bench's slope window, the ramp's quarter points, and 0.9 v_th
.param level0=0.125 level1={0.25*v_th} level2={0.5*v_th} level3={0.75*v_th} level4={0.9*v_th}
.param t0={tstart+thold} t1={tstart+2*thold} t2={tstart+3*thold} t3={tstart+4*thold} t4={tstart+5*thold}
.param tramp={t4+0.2u} tover={tramp+(0.1*v_th+0.2)/slope} tstop={tramp+15u}

* supply, bias and battery
vdd vdd 0 pwl(0 0 100u {vdd})
vbattery battery 0 pwl(0 0 100u {vdd})
xbias vdd 0 pbias nbias ready bias
cpbias pbias vdd 46f
cnbias nbias 0 53f

* one shot, well after the hold-off at every corner, emptied at once
vtrip tripsrc 0 pwl(0 0 {ttrip} 0 {ttrip+tedge} {vdd} {ttrip+40u} {vdd} {ttrip+40u+tedge} 0)
rtrip tripsrc trip 10k
vempty emptysrc 0 pwl(0 0 {tempty} 0 {tempty+tedge} {vdd} {ttrip+40u} {vdd} {ttrip+40u+tedge} 0)
rempty emptysrc empty 10k

xoneshot vdd 0 trip empty ready pbias nbias wake clear pulse oneshot
xdriver vdd 0 pulse gate driver
cwake wake 0 20f
cclear clear 0 10f
vnode node1 0 150
xswitch gate node1 battery switch

* The ramp is held in steps below thresh while thresh is left to I_t and R_t, so the charge copy's
* current is read at each level it passes and the comparator stays decided. The charge copy has a
* tenth less current near v_th than near ground, so one level would misplace the crossing. The ramp
* then runs through thresh at its own slope, because the decision delay depends on how fast the
* overdrive grows (a 50 mV step gave 0.70 us against 0.88 us on the ramp at tt).
vrampheld xoneshot.ramp 0 pwl(0 0 {tstart-0.5u} 0 {tstart} {level0} {t0} {level0} {t0+0.2u} {level1}
+ {t1} {level1} {t1+0.2u} {level2} {t2} {level2} {t2+0.2u} {level3} {t3} {level3} {t3+0.2u} {level4}
+ {tramp} {level4} {tover} {v_th+0.2})

* R_t alone at the same level
vrt rtop 0 {level3}
xrt rtop 0 0 sky130_fd_pr__res_xhigh_po_0p35 l={rt_l}

.tran 10n {tstop} 0 0.5u
.save v(gate) v(xoneshot.armed) v(xoneshot.thresh) i(vrampheld) i(vrt)

.meas tran armed_v find v(xoneshot.armed) at={ttrip-tedge}
.meas tran gate_v find v(gate) at={tramp}
.meas tran i_c0 find i(vrampheld) at={t0-0.1u}
.meas tran i_c1 find i(vrampheld) at={t1-0.1u}
.meas tran i_c2 find i(vrampheld) at={t2-0.1u}
.meas tran i_c3 find i(vrampheld) at={t3-0.1u}
.meas tran v_thresh find v(xoneshot.thresh) at={t3-0.1u}
.meas tran v_thresh_late find v(xoneshot.thresh) at={tramp-0.1u}
.meas tran i_rt find i(vrt) at={tramp}
.meas tran t_cross param='tramp+(v_thresh_late-level4)/slope'
.meas tran t_gate_fall when v(gate)={vdd/2} fall=1 from={tramp}
.meas tran t_os param='t_gate_fall-t_cross'
.control
set num_threads=1
.endc
.end
