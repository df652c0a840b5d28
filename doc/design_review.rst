Design review
=============

The architecture was reviewed before any circuit was drawn, by reading the specification and the plan
and working concrete cases through them. No circuit was simulated in the review itself. Each finding
below has the test or run that now covers it, or says plainly that none covers it yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - F1
     - high
     - Charge that leaks onto ``sense`` stays on its 5.88 nF. 3 nA moves the trip by 64 V/s at node 1,
       and even 10 pA moves it by 2 V between shots, adding up from shot to shot.
     - A long-channel reset switch grounds ``sense`` for a window after a pulse that saw node 1 emptied,
       never at power-up. Pin leakage is held to 1 pA at 70 C.
     - ``reset_drift`` bench (rows ``reset_first_trip``, ``reset_second_trip``, ``reset_removes_shift``)
       at tt, slow_hot and fast_hot, 3.0 V and 4.5 V; ``leakage`` bench (row ``sense_leakage``) at
       slow_hot and fast_hot, both on the extracted core. ``reset_removes_shift`` is out of reach
       (``signoff/pending``).
   * - F2
     - high
     - A start on the rising edge of ``trip`` alone never fires when node 1 is already above 150 V at
       power-up, after a supply dip or after a failed transfer, and node 1 then runs past 200 V.
     - Level-sensitive start from ``trip`` and ``armed``. ``armed`` is set a hold-off after ``ready`` and
       after each pulse, and cleared by the pulse.
     - ``powerup_high`` bench (row ``powerup_high_once``) and ``open_switch`` bench (rows
       ``open_switch_gap``, ``open_switch_timeout``) at tt; ``startup`` and ``whole`` at every corner.
   * - F3
     - high
     - The kit's passive corners move R·C by ×0.76 to ×1.28, so a width set by R·C alone misses
       9.6 to 14.4 us at both ends.
     - The R·C tail starts once node 1 is empty, so the transfer time, set by L and C12, carries
       half the width. A time-out covers a transfer that never empties node 1.
     - ``trip`` bench, row ``pulse_width`` at every corner; ``model`` bench (row ``model_width``), which
       splits the width into the transfer, k·R_t·C_t and the comparator delays at every corner.
   * - F4
     - high
     - A five-transistor OTA alone needs about 31 us to flip at slow_cold with the 0.16 mV/us ramp at
       ``sense``, three times the delay limit.
     - A second gain stage ahead of the hysteresis latch.
     - ``delay`` bench, row ``delay`` at slow_cold.
   * - F5
     - medium
     - ``sense`` has no DC path, so the operating point is singular, and a source that is not zero at
       t = 0 gives absurd node voltages and metastable latches.
     - Bleed resistors with equal 1000 s time constants across the divider. Every source starts at 0 V.
     - Every bench starts from 0 V and ramps its supply. The logs are not yet scanned by a test for
       transient operating points or gmin stepping.
   * - F6
     - medium
     - A delay bench that ramps at 0.2 V/ms from 0 V needs 750 ms of simulated time.
     - 20 V/ms to 148 V, 0.2 V/ms through the threshold, then 20 V/ms again after the transfer.
     - ``delay`` bench, about 30 ms of simulated time.
   * - F7
     - medium
     - The offset estimate used per-device mismatch coefficients as pair coefficients, and gave no load
       size.
     - Pair sigma of √2·A/√(W·L), input pair of 100 um² each, p loads of 50 um² each in strong inversion.
     - ``trip`` bench, row ``trip_voltage``, 30 mismatch samples at every corner.
   * - F8
     - medium
     - The level-shift n-MOSFET's Miller charge lands inside the 10 to 90% gate edge with node 1 at 150 V,
       and the high-side p-MOSFET had no gate-source resistor.
     - A switch model with its gate-charge curve, 200 pF × vdd per edge, and 1 MΩ with a 10 V zener
       across the p-MOSFET's gate.
     - ``edges`` bench with node 1 at 150 V (it also prints the gate charge per edge).
   * - F9
     - medium
     - I_c and I_t copies in weak inversion mismatch by 9.8% at 1 sigma, more than the R·C spread.
     - Matched copies in strong inversion with large devices, ratio within 1% at 1 sigma.
     - ``trip`` bench, row ``width_mismatch`` over the same 30 samples.
   * - F10
     - low
     - 120 ns into 200 pF at 2.4 V needs 4 mA on average, not the 3 mA stated.
     - Last stage of about 100 um p and 40 um n, sized at slow_hot.
     - ``edges`` bench at slow_hot.

Second review
-------------

A second reading of the plan and the specification gave four more cases, again without
simulation. Each is entered here with what was then run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - S1
     - high
     - After a transfer the battery can drive the inductor, the switch node and the high-side
       p-MOSFET's body diode back into node 1, charging C12 resonantly to several volts before the
       reset window zeroes ``sense``. The next trip then lands that much high.
     - A series diode between the p-MOSFET's drain and the switch node, and the body diode in the
       board's p-MOSFET model.
     - ``reset_drift`` bench at tt: second trip 150.2 V at 3.0 V and at 4.5 V. The same bench at
       4.5 V with the series diode shorted gave 158.7 V, which shows the case.
   * - S2
     - high
     - Timing the second ramp of the delay bench against the first ramp's level at node 1 moves the
       reading by 50 us for each volt that node 1 holds when the reset ends, and a delay with no
       lower bound can pass while negative.
     - The static level is held as a voltage at ``sense``, and the delay runs from ``sense``
       crossing it on the second ramp to the gate's 50% point. A negative figure fails the row.
     - ``delay`` bench at slow_cold.
   * - S3
     - high
     - A 7.5 ms ramp cannot show a ``sense`` leakage of tens of pA, and 30 pA for a few
       milliseconds moves ``sense`` too little to show whether the reset acts at all.
     - ``sense`` is lifted by 20 mV before the first ramp, so the first trip comes 2.5 V early and
       only a working reset puts the second trip back. The pin's leakage is measured with a low gmin.
     - ``reset_drift`` bench (rows ``reset_first_trip``, ``reset_second_trip``,
       ``reset_removes_shift``) and ``leakage`` bench at slow_hot and fast_hot, both now on the
       extracted core.
   * - S4
     - medium
     - The width budget left out the threshold comparator's delay, the switch's turn-on and the
       mirror mismatch, and ngspice drops res_xhigh_po's temperature coefficient, so silicon can
       exceed 14.4 us at slow and cold while the row passes.
     - R_t·C_t was cut to 4.8 us, and a row holds the width with the resistor's coefficient put back
       on the R·C part to the same 9.6 to 14.4 us.
     - ``trip`` bench, rows ``pulse_width``, ``width_mismatch`` and ``width_silicon_estimate``.

Review of the first cut
-----------------------

The first cut was read device by device and its benches were run again at the locked corners and at
six crossings, on the schematic. Each finding below has its fix and the row or recorded run that now
covers it. The rows are in ``signoff/blotrig.toml`` and run on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - B1
     - high
     - At fast_hot the ``supply`` bench's 3.0 V chain gave a 4.60 us pulse under sign-off and 10.27 us
       in a plain run, because the one-shot's ``seen`` latch (2 fF) flipped inside one time step with
       the default charge tolerance.
     - ``method=gear chgtol=1e-16 reltol=3e-4`` in the configuration's ``[spice]`` options, for
       every bench. The 0.45 pF held-state capacitors and the 0.1 pF logic loads were removed, since they
       only served the simulator.
     - Row ``supply_low_width`` at every corner; convergence run in the design notes (simulator
       settings); ``fire_once_samples`` over 30 samples at every corner.
   * - B2
     - high
     - The width's low end had no margin: 9.85 us at ff, 3.0 V, 70 C with low passives, 9.50 us with
       the resistor's coefficient restored and about 9.56 us with 3 sigma of mismatch on top.
     - The tail's transistor share at fixed passives was measured again (1.3% on the schematic, 2.8%
       extracted, too small to be worth removing). Its spread over mismatch came from the bias:
       each unit copy inherited the single bias diodes' mismatch, and the threshold comparator's
       decision scales with that current. The bias diodes are now 4 x 4 arrays, the comparator's
       pair and loads are larger, and R_t was re-centred on the extracted core so that both ends
       keep about the same margin (design notes, width spread over mismatch and width margin).
     - Rows ``width_fast_low_supply``, ``width_fast_low_supply_mismatch`` (30 samples, 3 sigma) and
       ``width_fast_low_supply_silicon`` at fast_hot with vdd 3.0 V; ``pulse_width``,
       ``width_mismatch`` and ``width_silicon_estimate`` at every corner.
   * - B3
     - high
     - ``clear`` grounded ``sense`` in a window after the pulse while node 1 was charging again, so
       with charging resumed at once the second trip landed at 157.4 V (tt, 3.0 V) to 164.6 V
       (slow_hot, 4.5 V).
     - ``clear`` now follows the charge enable, from ``empty`` to the pulse's end, while the switch
       holds node 1 at its floor. The reset switch was sized for the residue that this short reset
       leaves against its own leakage at 70 C (comparator cell and design notes).
     - ``reset_resume`` bench, rows ``reset_resumed_trip`` and ``reset_resumed_pulses`` at tt and
       slow_hot, 3.0 and 4.5 V. The ``reset_drift`` case is kept and now runs at tt, slow_hot and
       fast_hot.
   * - B4
     - medium
     - No mismatch run counted pulses, and the ``trip`` bench ended before re-arming.
     - The ``trip`` bench carries the pulse counter and runs to 11 ms, about 2 ms past re-arming.
     - Row ``fire_once_samples``: exactly one pulse in each of 30 samples at every corner.
   * - B5
     - medium
     - Only the comparator's bench had been run at the crossings, and the fast, hot, 3.0 V crossing,
       which holds the shortest width, had no row.
     - Each block's shortest bench runs at ten crossings through ``make crossings``. The one-shot's
       time-out there spanned 18.5 to 43.0 us, because its detector tripped at a level that moved
       with the supply. The time-out now compares its ramp with the tail's own threshold.
     - ``doc/crossings.md``, written by ``make crossings``; the width rows of B2.
   * - B6
     - low
     - An extra pulse between the ``delay`` bench's two ramps would have been read as the second one.
     - The ``delay`` bench counts pulses.
     - Row ``delay_pulses`` (exactly two) at slow_cold.
   * - B7
     - low
     - The README showed ``fire_once`` at tt alone, and its rows did not say schematic or extracted.
     - Each row of the README's table gives its worst corner and its source.
     - README results table.

Review of the complete specification
------------------------------------

The complete specification was run again from a clean clone and its cells, benches, layout script,
model and datasheet were read, with each case checked against the files and the extracted netlists
of that run. Every locked row was met. The findings are about what the drawing, the model and the
budgets claim beyond the rows. Findings that later work will cover say so.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - C1
     - high
     - The layout script was a netlist reader, an annealing placer and a channel router, and only
       five groups were matched. The input pair's loads, the gain stage, the empty detector's pair
       and loads and both one-shot comparators' loads were placed freely.
     - Every cell is a floorplan written by hand (``layout/<cell>.tcl``): bands of ordered rows,
       analog bands apart from logic, and every matched group common-centroid with dummies inside
       one guard ring. No placer and no general router.
     - The script's centroid check (it fails when the centroids of a group's matched devices
       differ); DRC and LVS of all four cells in ``signoff/core.toml``; the rows on the extracted
       netlists.
   * - C2
     - high
     - Device footprints filled 16 to 18% of the cells, every net's track spanned the cell, and the
       comparator's currents were doubled to cope with 33 to 52 fF on its high-impedance nodes.
     - Short bands, the high-impedance nets between empty height tracks, joins between bands next
       to the devices. The bias core then went to 25 nA a branch (its resistor doubled), the
       comparator's latch branch to one unit copy, and the latch inverter's n side to a quarter of
       its p side, so the latch regenerates a p threshold below vdd. The one-shot's switched
       branches took twice the copies, which keeps its pulse currents. The design notes (unit
       current halved) give every branch before and after.
     - ``quiescent`` at tt (0.175 uA against 0.414 uA) and ``delay`` at slow_cold (7.64 us
       against 10 us), clean-clone run of e8170be; ``make harvest`` (controller share 5.81%
       against 13.55%). Still open in part: ``make wirecap`` gives 26.7 to 36.6 fF on the
       comparator's high-impedance nodes against its 15 fF targets, and the comparator's delay
       over mismatch misses its 8 us budget (pending list).
   * - C3
     - high
     - One CI run spent 12,900 s of ngspice time, about 110 of the 120 minutes that CI may take
       on a 2-core machine.
     - See the design notes (simulation time): KLU, step limits, a damped board inductor and
       smooth bench monitors were kept; the limit is still missed and stands in the pending list
       with five attempts.
     - ``make ngspice-time`` on the clean-clone run (22,696 s in that of e8170be, against
       8,000 s; still open, in the pending list); README table.
   * - C4
     - high
     - The model's tail is the transistor one-shot's tail under another name, so R_t and C_t
       cancel and a wrong C_t would not move the model's width.
     - The tail is (I_t/I_c)·R_t·(C_t + C_ramp) + t_os, each part read on its own in
       ``model/oneshot_parts.spice`` (the charge copy at four held ramp levels, the threshold copy
       through R_t, R_t from its voltage and current, C_ramp from I_c and the one-shot bench's
       slope, t_os with the ramp driven through a held threshold). The one-shot bench's tail is
       printed beside the prediction only.
     - ``model_width`` (1.36 to 2.51% over the corners); the unit test that doubles C_t and moves
       the model's width by ratio·R_t·C_t; the mirror fault on a copy at slow_cold moves the
       model's ratio from 1.014 to 1.228 and its width from 13.67 us to 14.60 us (design notes,
       controller model).
   * - C5
     - high
     - The model starts a pulse only on a fresh crossing, so it fires nothing at power-up with node
       1 at 155 V and fires too seldom with an open switch.
     - A pulse starts while trip and armed are both high. The model takes the supply-good levels
       from the bias block, and the hold-off, time-out and pulse current from the one-shot at the
       corner. ``model/tb_blotrig.sv`` tests power-up with sense high, the repeat with sense held
       high, and the supply levels.
     - Rows ``model_powerup_pulses``, ``model_open_switch_pulses`` and ``model_open_switch_gap`` at
       tt, slow_hot and fast_hot: the model bench runs both stimuli through the model and the
       transistors (equal counts, gaps within 0.09%).
   * - C6
     - medium
     - Nothing watches the supply. ``ready`` rises at 1.22 to 1.47 V, so a pulse can fire with the
       gate swinging that far, and a dip to 1.6 V while node 1 rises fires early or fires three
       times.
     - A supply-good detector in the bias cell, from two long p diodes and a gate-source voltage
       fed by bias copies, with a switched sink for hysteresis and no resistor on vdd. ``ready``
       needs both the core's half current and a good supply. It rises at 2.35 to 2.88 V and falls
       at 2.00 to 2.58 V over the corners, and draws 1.1 nA.
     - Rows ``supply_good_rise``, ``supply_good_fall`` and ``supply_good_hysteresis`` at every
       corner, with 30 mismatch samples at slow_cold; ``supply_ramp`` (10 ms ramps to 3.0 V and
       4.5 V with node 1 high), ``dip_armed`` and ``dip_pulse`` (1 ms at 1.6 V) at every corner,
       each with the pulse counter.
   * - C7
     - medium
     - The reset removes only a share f of a ``sense`` shift each shot, so the leakage error
       settles at d/f, which the budget does not enter.
     - ``reset_drift`` prints f, and the datasheet's trip budget enters d/f per corner and states
       the longest interval between shots for which the trip row holds at 70 C. A cheaper switch
       for a larger f was looked for and none was found (design notes, reset switch size).
     - Row ``reset_share`` (at least 20%) at every corner and both supplies; the budget table.
   * - C8
     - medium
     - The trip-error budget is circular: its offset term is half the measured spread of
       ``trip_v``.
     - ``comparator_mismatch`` measures the comparator alone over 30 samples at every corner
       (rising threshold, hysteresis, delay), and the results page builds the trip budget per
       corner from those parts and the noise estimate (random parts as RSS, systematic added) beside
       ``trip_voltage`` at that corner.
     - Rows ``comparator_rise_samples``, ``comparator_hysteresis_samples`` and
       ``comparator_delay_samples``; the results page's trip budget.
   * - C9
     - medium
     - ``bias_block`` and ``quiescent`` passed a dead bias core, and the block benches set their
       unit current from vdd alone.
     - ``bias_block`` gives no settling time unless the core runs, and ``quiescent`` reports
       ``armed`` and the core's level. The block benches take their bias from the ``bias`` cell,
       and ``oneshot_block`` loads ``clear`` with the reset switch's gate.
     - Rows ``bias_running_block``, ``quiescent_armed`` and ``quiescent_bias_running``; the
       design notes record a run with the start-up injector tied off, in which all of them fail.
   * - C10
     - medium
     - Every silicon estimate used -2.47e-3/K for res_xhigh_po, where the kit's card gives
       -1.47e-3 - 5e-7·var_mult·rsheet per K and +2.7e-6 per K², at 25 C.
     - The card's coefficient at each corner's passive corner, applied to the width's R·C part,
       the time-out and the bias current.
     - Rows ``width_silicon_estimate`` and the width margin rows, ``oneshot_timeout_silicon``,
       ``open_switch_timeout_silicon``; ``unit_na_tc`` in ``bias_block``.
   * - C11
     - low
     - No noise estimate and no loop stability of the bias core.
     - ``comparator_noise`` integrates the comparator's input-referred noise at its trip point up
       to the first stage's -3 dB frequency and refers it to node 1. ``bias_loop`` takes the core's
       return ratio with the loop broken at pbias; the core is a positive-feedback loop, so the
       criterion is a return ratio under one at every frequency, given as a gain margin.
     - Rows ``comparator_noise_node1`` (at most 100 mV rms, 10 to 13 mV) and
       ``bias_loop_gain_margin`` (at least 3 dB, 11.1 to 11.4 dB) at every corner.
   * - C12
     - low
     - ``model/board.sv`` undoes reverse inductor current with the wrong sign, its energy ledger is
       not asserted, and the doubler lacks parasitic capacitance and leakage.
     - The sign is fixed and the board's charge and energy ledgers are asserted. The doubler has
       capacitance from nodes 2 and 3 to ground, leakage at node 1 and an energy account, and
       ``make harvest`` records a run with 10 pF on nodes 2 and 3 and the sense leakage beside the
       ideal one.
     - ``model/tb_board.sv`` with a copy of the old sign that fails it (``tests/test_board.py``),
       ``model/tb_doubler.sv``, the half-cycle answers of ``tests/test_doubler.py``, and the
       ledger checks of ``model/tb_harvest.sv``.
   * - C13
     - low
     - Datasheet figures with no file behind them.
     - ``tools/results_page.py`` writes ``doc/results.md`` from a sign-off run: every row, every
       figure of every bench at every corner, the model's settings per corner and the trip budget.
       The plots, the crossings table and the page read ``values.csv`` through ``tools/values.py``.
       CI runs the plots and the page into ``build/`` on every landing.
     - ``tests/test_results_page.py`` (a known table, a missing section, a garbled line) and
       ``tests/test_values.py``; ``make results`` and ``make plots`` in ``.ci/run``.

Later finding
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - L1
     - high
     - A 1 or 3 ms supply outage fired a pulse on return: held charge raised ``ready`` at 1 V.
     - Supply-good output raised only by a running bias; ``goodb`` coupled to vdd; pulse latch held cleared until armed.
     - ``outage`` and ``outage_high`` rows.
