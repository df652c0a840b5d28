Design notes
============

Each design failure met, with its cause and its fix. The runs named are ``signoff sim`` runs. Those
of the first cut, up to and including the board and benches, are of the schematic; those under
corners and the drawn core are of the extracted core unless a note says otherwise.

Bias
----

``ready`` high at low supply
   During the supply ramp ``ready`` reached 0.46 V at vdd = 0.73 V, because the first buffer
   inverter lagged the supply. A MIM capacitor from the buffer's input to vdd now holds it low.

Core current a third low
   Eight resistor segments of 60 um gave 33 nA instead of 50 nA, because the core runs in moderate
   rather than weak inversion. The segments were shortened to 39 um.

Half-current detector drew too much
   Single long devices drew 3.7 to 6 nA. Stacked pairs bring the detector to 1.2 to 3.2 nA.

Injector gated from the wrong node
   An n-channel injector gated by the detector's inverted output pulled ``pbias`` down, gave 90%
   overshoot and made ``ready`` glitch at slow_cold. A version gated by ``ready`` coupled into
   ``ready`` at low supply. Both were dropped for a p-channel injector into ``nbias`` gated by the
   detector itself.

A dead core met the bias block's settling time
   The bias block's settling time is the last crossing of 90% of the final core resistor voltage,
   and a core that never starts has a final value of zero. With the start-up injector's drain tied
   to pbias (the planted start-up fault) the bench gave no figures only because ``ready`` never
   rose and the missing ``ready`` time voided the run. With that measure taken out it gave 0.10 ms
   and met ``bias_settle_block``. The settling time now also waits for the voltage to pass 30 mV, as the start-up bench
   does, and the ``bias_running_block`` row holds the voltage at the end of the run to at least
   80 mV. The core runs at 100.2 mV (slow_cold), 109.9 mV (tt), 122.4 mV (slow_hot) and 125.5 mV
   (fast_hot), so 80 mV leaves 20% under the lowest corner and lies far above the 0.1 mV or less of a
   dead core. Runs: ``signoff sim signoff/blotrig.toml bias_block quiescent --corner
   tt,slow_cold,slow_hot,fast_hot --samples 0 -j 2`` on the repaired benches, and the same at tt and
   slow_cold on a scratch copy with the fault patch applied. That copy gave no settling time and no
   figure at all from ``bias_block`` (started_s found nothing), so both bias rows fail. The old deck
   on the same copy, without its ``ready`` measure, gave 0.10 ms and a core voltage of 0.08 mV.

Comparator
----------

First-stage offset and slow decision
   The mirror loads were split unevenly between mirror and gain-limiting diode, which gave -7 mV of
   offset, and the second stage slewed almost a volt from a rail, which gave 10 us of delay at tt.
   Identical small diodes now sit on both sides of both stages, and the latch flips at the second
   stage's balance point.

Hysteresis too wide at slow_hot
   Four steering devices in series sank 2.6 nA and gave 16 mV. Five in series give 10.5 to 13.4 mV.

``empty`` stuck at 0.3 V
   The p-input pair's output cannot rise above its tail node. An n-channel gain stage now follows the
   pair.

``empty`` glitch when ``wake`` rose
   With ``sense`` low, the sense-side device conducted before the load mirror had charged. The
   output is held low until the local mirror conducts.

Reset switch leakage
   A w=4 l=2 switch leaked 4 pA at ff, 70 C, because the l=2 model bin has far more subthreshold
   current. It is now w=6 l=4.

One-shot
--------

False solution in the timing resistor
   R_t as six series res_xhigh_po segments settled at -630 kV on an inner node when I_t switched on.
   One body (w=0.35, l=650.4) avoids the model's false root.

Stop request shorter than the latch flip
   Enables taken from ``fire`` removed the stop request before ``fireb`` had risen, and the pulse
   latch went metastable. The enables now follow ``fireb``.

Runt pulses on re-arming
   A slow ``armed`` edge gave runt pulses when ``trip`` was already high. A Schmitt trigger now
   drives ``armed``, and the hold-off capacitor is emptied through a deliberately weak switch, so
   ``armed`` outlives the pulse latch's flip by about a microsecond (``oneshot_block`` bench at tt:
   four pulses where the run expects four, where it gave five before).

Pulse latch settling back into the firing state
   In the whole chain at tt a second pulse of 5 us followed the first, because the end request
   vanished within one long time step while the latch was still flipping. The end request is now
   held in its own latch until ``armed`` is set again (``whole`` bench at tt: one pulse).

Latches jumping within one long time step
   With a few fF on its nodes, a latch was seen to settle in its other state in a single time step
   of over a microsecond, with no set input; a run of the same schematic forced to 5 ns steps
   around that moment kept the state. Loading each node with 0.1 pF of MIM stopped it at arming but
   not everywhere: the ``trip`` bench still gave runt pulses in 7 of 30 mismatch samples at tt. The
   pulse state and the held end request now sit on 0.45 pF each, set and cleared by strong devices
   and held by a keeper limited to one unit bias copy, so no solution can move them by more than
   about 0.1 V in a microsecond step. The ``trip`` bench at tt then fired once in each of its 30
   samples (trip voltage 149.2 to 151.9 V at 3 sigma).

Board and benches
-----------------

Level-shift leakage turned the high-side switch on
   With a subthreshold slope of 0.1 in its VDMOS card, the level-shift n-MOSFET leaked enough at
   0 V gate drive to pull the p-MOSFET partly on, and node 1 charged at 42% of its rate. A steeper
   slope (0.04) fixed it.

Gate-drain lag at a fast ramp
   At 200 V/ms the p-MOSFET's gate-drain capacitance lagged its gate by 1.4 V through the 1 MOhm
   resistor, which turned it partly on. The ``edges`` bench now charges node 1 at the specified
   20 V/ms.

Gate charge twice the design value
   The first level-shift card gave 355 pF x vdd of gate charge. Its gate capacitance and Miller
   junction were reduced to 228 pF x vdd at slow_hot (``edges`` bench).

Level-shift switch stopped the simulator
   ngspice's VDMOS card stopped on "timestep too small" at the end of a pulse, when the zener had
   pulled the high-side gate below ground and the level-shift drain followed it. The level-shift
   device is now a level-1 channel with a junction Miller capacitance and a body diode.

Pulse counter read fractions
   A counter integrating the positive derivative of the gate voltage read 1.9 for 5 pulses. An
   XSPICE ripple counter of toggle flip-flops counts each crossing of vdd/2 exactly.

A measured value cannot be a crossing level
   ngspice rejects ``.meas ... when v(x)=earlier_result``. The start-up bench compares the reference
   voltage delayed by 4 ms with 90% of its present value, and the delay bench holds ``sense`` in a
   bench sample-and-hold from the first pulse on.

A core that never started met its start-up time
   The start-up time is the last time the reference voltage crossed 90% of its final value. With
   the start-up injector's drain tied to pbias (the planted start-up fault), the core stayed off
   and its final value was zero, so that crossing came at 0.11 ms and the row was met at tt, 3.0 V.
   The figure now also waits for the reference voltage to pass 30 mV, under a third of its settled
   value of about 100 mV, and the bench gives no figure when it never does, so a dead reference
   fails ``startup_time``. Run: ``signoff sim`` of the start-up bench on a patched copy at tt,
   3.0 V, before and after; and the fault check ``signoff run --only faults``, whose faulted run
   gave no figure at any of the eight corners.

Simulator set-up differs from a plain run
   The sign-off runs ngspice in the kit's compatibility mode (``ngbehavior=hsa``). The same deck run
   without it gave a different pulse count, so every debugging run here uses that mode too.

Corners and the drawn core
--------------------------

Simulator settings
   With ngspice's default charge tolerance (1e-14 C) the one-shot's ``seen`` latch, a node of a few
   fF, flipped inside one time step at fast_hot, and the ``supply`` bench's 3.0 V chain gave a
   4.60 us pulse. The configuration's ``[spice]`` options now hold ``chgtol=1e-16`` and
   ``reltol=3e-4`` for every bench. On the schematic the ``trip`` width at fast_hot with vdd 3.0 V
   still moved by 1.9% between reltol 1e-3 and 1e-4. The convergence run is recorded below. The 0.45 pF held-state
   capacitors and the 0.1 pF logic loads that had steadied the first cut were then removed. The
   latches keep their keepers from unit bias copies, because the set and clear devices must write
   them without a ratio fight.

   Convergence run: the ``trip`` bench on the extracted core (``signoff sim`` of the configuration
   and of a copy with the two tolerances tightened tenfold, R_t at 556 um before the last width
   centring).

   ======================  ==============================  ==============================  ======
   corner                  chgtol=1e-16, reltol=3e-4       chgtol=1e-17, reltol=3e-5       change
   ======================  ==============================  ==============================  ======
   tt, 3.6 V               11.945 us                       11.945 us                       0.00%
   fast_hot, vdd 3.0 V     10.626 us                       10.625 us                       0.01%
   ======================  ==============================  ==============================  ======

Time-step limit of the trip bench
   The ``trip`` bench ran with a 1 us step limit and took about 85 s a run on the extracted core,
   which made its 155 runs three quarters of CI. Most of a run is the power-up, the hold-off and
   the shot, where the error control sets the step, and the 7 ms of quiet ramp between them were
   held to 1 us steps by the limit alone. The limit is now 4 us, which took a run to 56 s. The
   figures stayed put (mismatch sample 1 of the clean-clone run, deck run alone with the limit
   changed):

   ==========  ======================  ===============================  ==============================
   corner      step limit              trip_v (V)                       width_us
   ==========  ======================  ===============================  ==============================
   tt          1 us, 4 us, 10 us       150.8350, 150.8348, 150.8351     11.9603, 11.9603, 11.9603
   slow_cold   1 us, 4 us, 10 us       150.8496, 150.8495, 150.8495     13.4859, 13.4860, 13.4859
   fast_hot    1 us, 4 us, 10 us       150.8589, 150.8585, 150.8579     10.6467, 10.6467, 10.6467
   ==========  ======================  ===============================  ==============================

   The ``supply`` bench, whose two chains ran 200 to 300 s each, took the same limit. Its widths
   moved by at most 0.9 ns (the sign-off run's decks at tt, slow_cold and fast_hot, extracted core, run
   alone with 1 us and with 4 us), and the stretch row's
   change from 3.0 V to 4.5 V by at most 0.003 percentage points.

Charge erased after the transfer
   ``clear`` grounded ``sense`` in a window that opened after the pulse, while the doubler's burst
   was already charging node 1 again, so the second trip landed up to 14.6 V high. ``clear`` now
   follows the one-shot's charge enable, from ``empty`` to the pulse's end, while the switch holds
   node 1 at its floor. The window ramp and its two detectors were removed with it.

Reset switch size
   A reset from ``empty`` to the pulse's end lasts 4.0 to 6.6 us, far shorter than the old window,
   so it removes only a share f of the offset on the 5.88 nF divider each shot, and the residue
   settles at the drift of one interval divided by f. The switch's leakage at 70 C is mostly its
   drain junction and grows with its width, as its conductance does, so f and the leakage cannot
   both be improved by size. Two fingers of w=6 l=4 sharing the drain give 1.2 to 1.8 kOhm and 0.24
   to 0.60 pA (single-device operating points at ss, 3.0 V and ff, 4.5 V, 70 C), so f is 0.42 to 0.46
   and the residue 1.6 to 4.3 mV at ``sense`` (0.2 to 0.54 V at node 1) over 18 s between shots. The
   ``reset_removes_shift`` row, which asks for half of a 2.5 V shift in one shot, is therefore out of
   reach without breaking the 1 pA leakage row. Three sizes were run on the schematic:

   ===================  ======================  =================================
   switch               step at tt, 3.0 V        other
   ===================  ======================  =================================
   w=6 l=4              0.58 V
   w=12 l=4 nf=2        1.01 V                  0.60 pA at fast_hot (kept)
   w=20 l=4 nf=4        1.41 V                  1.03 V at fast_hot, 3.0 V, 0.96 pA
   ===================  ======================  =================================

Board inductor without losses
   The transfer inductor had only its 10 Ohm winding, so after power-up it rang with the diodes'
   junction capacitance near 0.66 MHz at a Q near 1200 for milliseconds. The simulator followed the
   ring in 20 ns steps, and one extracted ``trip`` run took 480 s. A 220 kOhm core-loss resistance
   across the inductor gives a Q near 18, as a real 2.9 mH part has there, and the run took 90 s.

Coupling onto the tail's threshold
   In an early drawing the one-shot's ``thresh`` track ran beside ``armed`` for most of the cell,
   23 fF in all, and the falling edge of ``armed`` at the pulse start drove ``thresh`` to -1.2 V at
   fast_hot, which ended the pulse within a microsecond. The layout script now puts each
   high-impedance net between two supply tracks.

MIM units too close together
   The hold-off capacitor is larger than the MIM generator's 30 um side, so the layout script draws
   it as four units, and C_t sits between two narrow dummy units. All of them were placed 0.3 um
   apart, the gap of matched transistor units, and DRC reported each unit's MIM within 1.34 um of
   the next unit's metal3 plate (capm.11) and the plates within 0.4 um of each other (met3.3d). The
   units of a capacitor are now placed 1.4 um apart.

Comparator slowed by the drawn nodes
   The drawn comparator's internal nodes carry 40 to 60 fF against the 2 to 3 fF estimated, and
   its decision at slow_hot took 11.7 us (block bench), so the whole chain's delay was 11.2 us at
   slow_cold. Both stages now run at 100 nA, the hysteresis steering follows them, and the latch is
   driven by two copies of the second stage's load against 100 nA of pull-down. Four copies were
   faster only until their gate loaded ``out2``. The block's decision now takes 3.6 to 4.4 us and
   the quiescent current at tt rose from 0.23 to 0.42 uA.

Empty detector released late
   In one slow_cold mismatch sample ``empty`` never rose and the pulse ran to its time-out. The
   pull-down that releases ``emout`` was a single copy of the local diode against a 25 nA pull-up,
   and the sample's mismatch left ``emwait`` near 1.1 V. It is now four copies. The stage after the
   pair also asked ``emout`` for nearly all the swing it has at slow_cold, which spread the
   detection over 0.2 to 1.0 us and the width's sigma to 0.29 us there. A wider device against a
   sixteenth of the tail brought the width's sigma to 0.17 us (12 samples).

Time-out following the supply
   The time-out's detector tripped when its ramp came within a p-channel threshold of vdd, so the
   time-out moved with the supply as well as with R·C and spanned 18.5 to 43.0 us at the crossings.
   A quarter unit current now charges C_to until it passes the tail's own threshold I_t·R_t, so the
   time-out is 8·R_t·C_to and moves with the passives alone.

Width centring
   At fixed passives the tail moves by 1.3% (schematic) to 2.8% (extracted) from ss, 0 C to ff,
   70 C, 3.0 V, so no transistor share was worth removing. The drawn core lengthened the tail by
   14% (the ramp's wiring, ``thresh``'s settling, and Magic's metal4 to metal3 overlap over each
   MIM, 84 aF/um², on top of the MIM model's own 2 fF/um²). R_t was cut from 650 um to 537 um in
   three steps, aiming both ends at the same margin with the resistor's coefficient restored and
   3 sigma of mismatch added, from a width sigma of 0.136 us (30 samples, fast_hot, 3.0 V, before
   the empty detector's repair) and 0.172 us (12 samples, slow_cold, after it). That R_t gave
   crossings' ends (``make crossings``, extracted, coefficient restored) of 10.17 us at ff, 3.0
   V, 70 C with low passives and 13.83 us at slow_cold, and the width margin below took it
   further. Each redrawing moves the ramp's and ``thresh``'s wiring by up to 25 fF, which moved
   the width at slow_cold by as much as a 1.3% change of R_t. If the MIM overlap is a double
   count, the real tail is about 4% shorter than the extracted one, which would take about 0.14
   us off the short end.

Width spread over mismatch
   The clean-clone run before this repair gave a width sigma of 0.31 us over 30 samples at
   slow_cold, 3.5% of the tail, and with the resistor's coefficient restored and 3 sigma added the
   long end reached about 14.8 us. The I_c to I_t ratio, first suspected, was not the cause: an
   operating point of the two stacks over 30 samples at ss, 3.0 V, 0 C gives a ratio sigma of 0.72%,
   since the stacks run in strong inversion. Probes of four extracted ``trip`` samples split the tail
   into the ramp's own time, which moved by 2%, and the threshold comparator's decision, which took
   0.6 us in two samples and 1.2 to 1.3 us in the other two. The decision waits for the ramp's
   overdrive to charge the first stage's output, so it scales as one over the bias current, and
   ``thresh`` (I_t·R_t) showed that current at 0.26 to 0.52 V over the four samples. One unit copy
   of the bias scattered by 20% sigma (operating points of the bias cell, 30 samples, slow_cold),
   because every copy runs in weak inversion and inherits the threshold mismatch of the single
   unit diodes that set ``pbias`` and ``nbias``. Those diodes, and the p-channel copy between them,
   are now arrays of four parallel stacks of four units, the unit's W/L on sixteen times the area.
   A copy now scatters by 9%, its own share, and the core's resistor voltage by 1.2% against 5.1%.
   The bias cell is not drawn, so the arrays cost no layout. The threshold comparator's pair went
   from w=4 l=2 to w=8 l=4, common-centroid with dummies, and its mirror loads from w=1 l=2 to
   w=2 l=8, which took the decision's own sigma from 0.13 to 0.05 us in the one-shot's block bench
   (30 samples, slow_cold). Over 30 extracted ``trip`` samples the width's sigma fell to 0.11 us at
   slow_cold and 0.05 us at fast_hot with vdd 3.0 V.

Time-out ending the pulse at its start
   While the spread above was measured, the one-shot's block bench with mismatch ended the pulse
   after 0.6 us in 10 of 30 samples at ff, 3.0 V, 70 C and in 1 of 30 at slow_cold. At the pulse's
   start ``thresh`` dips about 10 mV below ground, as the mirror gate's fall couples into it, and
   rises only when the long I_t stack conducts, while the time-out's ramp starts at once. The
   time-out comparator held it off with only the 25 mV of built-in offset that its 2:1 pair gave,
   and its small mirror loads added a few mV of mismatch. The pair is now 4:1 (about 50 mV) with
   w=2 l=8 loads, and C_to went from 19.8 to 19 um a side to keep the time-out centred. No sample of
   100 at ff, 3.0 V, 70 C ended early (schematic block bench). The ``trip`` bench's samples had not
   shown it, because their draws differ. The ``oneshot_start`` bench now holds the one-shot alone
   through one pulse in 30 samples at fast_hot with vdd 3.0 V (rows ``oneshot_tail_samples`` and
   ``oneshot_start_pulses``).

Width margin
   With the spread repaired, R_t was cut from 536.5 to 510 um, so that the long end (slow_cold, 3
   sigma and the coefficient restored) and the short end (fast_hot at 3.0 V, the same) keep about
   the same margin. In the clean-clone ``.ci/run`` of this configuration (the one in
   ``doc/results.md``) the long end is 14.07 us, 0.33 us under 14.4 us, and the short end 9.99 us,
   0.39 us over 9.6 us; the nominal widths are 13.31 us (slow_cold) and 10.56 us (fast_hot).

A dead bias met the quiescent current
   The quiescent bench judged only the supply current, and a bias that never starts leaves the
   controller unarmed and almost idle. With the planted start-up fault it drew 0.18 uA at
   slow_cold, under the 1.2 uA of the every-corner row, though 3.1 uA at tt. The bench now prints the lowest level of the one-shot's ``armed`` node over the
   averaging window as a share of vdd (``armed``) and the core resistor voltage there
   (``vres_mv``), held by the rows ``quiescent_armed`` (at least 0.9) and
   ``quiescent_bias_running`` (at least 80 mV). The repaired bench gives ``armed`` = 1 and 109.9,
   100.2, 122.4 and 125.5 mV at tt, slow_cold, slow_hot and fast_hot, and on the faulted copy
   ``armed`` below 1e-7 and at most 0.05 mV at tt and slow_cold, so both rows fail there (the
   faulted-copy runs under Bias).

Block benches on fixed unit currents
   The comparator and one-shot block benches and the one-shot start bench drew their bias from
   50 nA sources (40 to 60 nA by supply in the comparator's), so their figures did not follow the
   core resistor's corner or the temperature. They now instantiate the bias cell, with the 20 fF
   bias-line loads of the top level, on a supply of its own so that the measured idle currents
   stay the block's. The one-shot takes ``ready`` from the bias cell, as in the chip, in place of
   a bench step at 0.6 ms, so the hold-off now starts from the core's half-current point with the
   bias still settling. The benches include the bias schematic, which a configuration that draws
   the bias cell replaces with its extracted netlist. The block rows stay met
   (``signoff sim signoff/blotrig.toml comparator_block oneshot_block oneshot_start --corner
   CORNER --samples 0 -j 2`` at each corner, extracted core, against the same on the previous
   commit):

   ==================================  ==============================  ==============================
   figure                              unit sources (tt, sc, sh, fh)   bias cell (tt, sc, sh, fh)
   ==================================  ==============================  ==============================
   comparator delay (us)               3.39, 3.87, 4.10, 3.32          3.52, 4.02, 3.70, 3.17
   hysteresis (mV)                     8.51, 8.30, 10.66, 9.15         8.53, 8.32, 10.39, 9.00
   one-shot time-out (us)              29.19, 36.51, 38.04, 23.24      28.02, 36.81, 37.53, 20.73
   hold-off, ready to armed (ms)       1.63, 1.37, 1.41, 1.96          1.71, 1.79, 1.54, 1.55
   empty to pulse end (us)             5.28, 6.53, 6.58, 4.22          5.15, 6.55, 6.44, 3.94
   ==================================  ==============================  ==============================

   The one-shot start bench fired once in each of its 30 samples at fast_hot with vdd 3.0 V, with
   ``empty`` to the pulse's end from 3.88 to 3.98 us (``--samples 30 --at vdd=3.0``). The drawn
   rows of ``signoff/core.toml`` gave 8.32 to 9.00 mV of hysteresis and a time-out of 20.73 to
   36.81 us at tt, slow_cold and fast_hot. The time-out at fast_hot fell from 23.2 to 20.7 us,
   because the unit source held 50 nA where the bias cell gives 70 nA. The model bench, which runs
   the comparator's block bench for the model's settings, still works with the bias cell's
   schematic on top of the configured one (ngspice keeps the first definition) and gave a width
   error of 1.54% at tt (``signoff sim signoff/blotrig.toml model --corner tt``), against 1.36% in
   the last sign-off run.

``clear`` loaded by a plain capacitor
   The one-shot benches loaded ``clear`` with 10 fF, which is far less than the comparator's reset
   switch (w=12 l=4, two fingers). They now load it with that device, its drain and source on
   ground, as ``sense`` is near ground while ``clear`` is high. ``clear`` now rises 3.8 to 7.0 ns
   after ``empty`` (2.8 to 5.1 ns before) and falls 0.9 to 1.6 ns after the pulse (0.1 to 0.25 ns),
   over the four corners of the block runs above.

Resistor temperature coefficient
   ngspice drops the body coefficient of res_xhigh_po, and the benches restored it as
   -2.47e-3/K about 27 C. The kit's discrete card (sky130_fd_pr__res_xhigh_po.model.spice) gives
   the body tc1 = -1.47e-3 - 5e-7 x var_mult x rsheet and tc2 = 2.7e-6 about 25 C, with var_mult at
   -0.15, 0 and +0.15 at the low, typical and high resistor corners and rsheet 2000 ohm/sq, so tc1
   is -1.32e-3, -1.47e-3 and -1.62e-3/K. The continuous models that the sign-off loads write the
   same term as 5e-7 x the corner's whole sheet resistance, which gives the old -2.47e-3/K at
   typical. The estimates follow the discrete card, where the term is the sheet's departure from
   2000 ohm/sq. Each deck takes that departure from the kit's parameter
   ``sw_sky130_fd_pr__res_xhigh_po_rs`` (1700, 2000 and 2300 ohm/sq), so the coefficient follows
   the corner, and scales by R(T)/R(25 C) = 1 + tc1 (T - 25) + tc2 (T - 25)². One w=0.35 l=39
   body moved by 0.004% from 0 to 70 C (operating points in a plain ngspice run with the sign-off's
   tt model header), which confirms that the body's coefficient is dropped. The
   factor is 1.0422 at slow_cold, 0.9971 at tt, 0.9326 at slow_hot and 0.9461 at fast_hot. It
   scales the tail from ``empty`` to the pulse's end in the trip bench (``width_tc_us``), the
   whole time-out in the one-shot and open-switch benches (``timeout_tc_us``, about 16 R_t C_to,
   with the comparator's delay scaled along), and divides the unit current in the bias block
   (``unit_na_tc``, since the beta multiplier's current goes as Ut ln K / R). Figures
   (``signoff sim signoff/blotrig.toml trip open_switch --corner tt,slow_cold,slow_hot,fast_hot
   --samples 0 -j 2``, which also runs the trip bench at vdd 3.0 V, and the block runs above):

   ===========================  ==========  ==========  ==========  ==========  ================
   figure                       tt          slow_cold   slow_hot    fast_hot    fast_hot, 3.0 V
   ===========================  ==========  ==========  ==========  ==========  ================
   width (us)                   11.83       13.31       13.12       10.56       10.58
   width, estimate (us)         11.82       13.59       12.69       10.35       10.37
   same with -2.47e-3/K (us)    11.83       13.75       12.44       10.14       10.16
   time-out, one-shot (us)      27.94       38.36       35.00       19.61
   time-out, open switch (us)   28.31       38.87       35.11       19.71
   unit current (nA)            49.63       38.32       46.61       69.68
   unit current, estimate (nA)  49.78       36.77       49.98       73.65
   ===========================  ==========  ==========  ==========  ==========  ================

   The rows with 3 sigma of mismatch on top of the width's estimate were not run again. The
   correction alone moves their ends inwards, by 0.16 us at slow_cold and by 0.21 us at fast_hot
   with vdd 3.0 V, from the 14.07 and 9.99 us of the last sign-off run.

Time-out under 20 us in silicon
   The time-out is centred on the simulated R_t, and the card's coefficient shortens it by 5.4% at
   70 C with low passives. On the bias cell the one-shot's time-out at fast_hot is 20.73 us, and
   its silicon estimate 19.61 us, so ``oneshot_timeout_silicon`` and
   ``open_switch_timeout_silicon`` (19.71 us) are missed there. Over the one-shot bench's corners the
   estimate spans 19.61 to 38.36 us, and the open switch's rows reach 37.65 us as simulated, so a
   C_to larger by 2.0 to 4.3% (26 um to 26.3 to 26.5 um a side) meets every time-out row. At 3%
   (about 26.4 um) each end keeps about 1%. The change belongs to the one-shot's next drawing, and
   both rows stand in the pending list until then.
