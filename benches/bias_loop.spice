bias loop: return ratio of the core loop at pbias
.include cells/bias.spice

* The core is a positive-feedback loop (the p mirror feeds the n diode, whose degenerated
* copies pull on the p diode), so it is stable while its return ratio T stays under one, and
* the running point needs T under one at dc. The loop cannot be cut inside the drawn cell, so it
* is broken by forcing pbias. With nbias free, the current that the source at pbias delivers is
* Y (1 - T) v, where Y is pbias's own admittance, and with nbias also forced to its dc level it
* is Y v, so T = 1 - Y_break/Y_open. Both forcing levels are copied from a third, closed copy,
* so every copy runs at the same point, which the figures vres_*_mv show.

vsupply vdd 0 {vdd}

* closed loop, the dc levels, with no load since gates draw no dc current
xclosed vdd 0 pbias_closed nbias_closed ready_closed bias

* loop broken at pbias
* Each broken copy carries the chip's loads on pbias and nbias: the comparator, the one-shot and
* the top cell's wires.
ecopy_break drive_break 0 pbias_closed 0 1
vinject_break drive_break pbias_break dc 0 ac 1
xbreak vdd 0 pbias_break nbias_break ready_break bias
xcomparator_break vdd 0 sense vref pbias_break nbias_break 0 0 trip_break empty_break comparator
xoneshot_break vdd 0 0 0 ready_break pbias_break nbias_break wake_break clear_break pulse_break oneshot
cwire_pbias_break pbias_break vdd 31.4f
cwire_nbias_break nbias_break 0 41.3f

* pbias's own admittance, nbias held
ecopy_open drive_open 0 pbias_closed 0 1
vinject_open drive_open pbias_open dc 0 ac 1
ehold_open nbias_open 0 nbias_closed 0 1
xopen vdd 0 pbias_open nbias_open ready_open bias
xcomparator_open vdd 0 sense vref pbias_open nbias_open 0 0 trip_open empty_open comparator
xoneshot_open vdd 0 0 0 ready_open pbias_open nbias_open wake_open clear_open pulse_open oneshot
cwire_pbias_open pbias_open vdd 31.4f
cwire_nbias_open nbias_open 0 41.3f

* comparator inputs idle, sense under vref
vreference vref 0 1.2
vsense sense 0 1.0

.control
set num_threads=1
op
let vres_closed_mv = 1000*v(xclosed.vres)
let vres_break_mv = 1000*v(xbreak.vres)
let vres_open_mv = 1000*v(xopen.vres)
let break_shift_pct = 100*(vres_break_mv - vres_closed_mv)/vres_closed_mv
print vres_closed_mv vres_break_mv vres_open_mv break_shift_pct
ac dec 10 1e-2 1e9
let ratio = 1 - i(vinject_break)/i(vinject_open)
let ratio_db = db(ratio)
let dc_loop_gain = real(ratio[0])
let dc_loop_gain_db = ratio_db[0]
let loop_gain_max_db = vecmax(ratio_db)
let gain_margin_db = -loop_gain_max_db
print dc_loop_gain dc_loop_gain_db loop_gain_max_db gain_margin_db
rusage everything
.endc
.end
