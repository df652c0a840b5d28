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

Pulse latch set by charge sharing at arming
   After the unit current was halved, the ``supply`` bench's 4.5 V chain fired at arming with
   ``trip`` low and node 1 at 43 V at slow_hot (a full pulse) and gave a 30 ns runt at fast_hot
   (clean-clone run of 3ef7aa6). The pulse latch's set path is two p devices in series, the one
   gated by ``startb`` at vdd and the one gated by ``stop`` at ``fire``. While disarmed the node
   between them floated and leaked up to vdd at 70 C, and when ``stop`` fell at arming its charge
   was dumped onto ``fire``, which the keeper, now on 25 nA, could not pull back. Swapping the two
   devices (and those of the end latch) moved the hazard rather than removing it: in the next
   clean-clone run (commit eb45ef4) one trip sample at fast_hot fired at 22 V with a 13 ns runt, and
   ``reset_drift`` fired again right after its first transfer at fast_hot, 4.5 V. The original
   order is back, and a minimum n device now holds the middle node at ground while ``stop`` is
   high, so ``stop`` falling connects ``fire`` to an empty node.

Latches jumping within one long time step
   With a few fF on its nodes, a latch was seen to settle in its other state in a single time step
   of over a microsecond, with no set input; a run of the same schematic forced to 5 ns steps
   around that moment kept the state. Loading each node with 0.1 pF of MIM stopped it at arming but
   not everywhere: the ``trip`` bench still gave runt pulses in 7 of 30 mismatch samples at tt. The
   pulse state and the held end request now sit on 0.45 pF each, set and cleared by strong devices
   and held by a keeper limited to one unit bias copy, so no solution can move them by more than
   about 0.1 V in a microsecond step. The ``trip`` bench at tt then fired once in each of its 30
   samples (trip voltage 149.2 to 151.9 V at 3 sigma).

Supply supervision
------------------

``ready`` is high only while the bias core passes half current and the supply is above a
supply-good level. Two long p diodes (w = 0.42 um, l = 20 um) from vdd feed ``sgstack``, which an
nbias copy sinks, and ``sgstack`` drives a wide n device against a four-unit pbias load. Its output
``sgsense`` falls once vdd exceeds two diode drops and one gate-source voltage. While the supply is
bad a second sink, about seven times the held one, is switched in, so the diodes need more voltage
to rise than to stay on, which gives the hysteresis. ``sgsense`` then drives an n device that holds
``good`` at ground against a second four-unit pbias pull-up, and ``good`` carries a 5 x 5 um MIM to
vss. ``good`` can therefore only rise while the bias runs and ``sgsense`` is low, and its low state is
the one that an unbiased detector keeps. ``goodb``, the inverse of ``good``, carries a 5 x 5 um MIM to
vdd, so it follows a supply ramp even while ``good`` holds charge. ``ready`` is the NOR of the
half-current detector's inverted output and ``goodb``. No resistor hangs on vdd, and the detector
draws about 1.1 nA at tt, since the pull-up on ``good`` draws nothing once the supply is good.

The levels below are from ``signoff sim signoff/blotrig.toml bias_block --corner
tt,slow_cold,slow_hot,fast_hot --samples 0 -j 5`` on the extracted cell. They are read where
``ready`` crosses half the present supply, with the supply moving at 0.2 V/ms. The rising level
includes the time that ``good`` takes to charge its MIM once ``sgsense`` has fallen (``ready_us``,
210 to 251 us after a 100 us ramp), so the bench reads it some 40 to 50 mV late.

==========  ============  =============  ==========
corner      rising (V)    falling (V)    hysteresis
==========  ============  =============  ==========
tt          2.688         2.350          0.338
slow_cold   2.917         2.594          0.323
slow_hot    2.515         2.148          0.366
fast_hot    2.373         2.012          0.361
==========  ============  =============  ==========

Over 30 mismatch samples at slow_cold (``--samples 30``) the rising level spans 2.877 to 2.941 V
with a sigma of 15.8 mV (2.963 V at 3 sigma, under the 3.0 V of the ``supply_good_rise_mismatch``
row), and the hysteresis 0.298 to 0.333 V with a sigma of 8.9 mV (0.293 V at 3 sigma). The time
from the end of the ramp to ``ready`` spans 238 to 383 us over those samples, since the pull-up on
``good`` is a weak-inversion copy.

The falling level must stay above the lowest supply at which the rest of the chain works at slow
and 0 C. It was found with the ``trip`` bench on the circuit before the detector (commit 0825890), ``signoff sim
signoff/blotrig.toml trip --corner slow_cold --samples 0 --at vdd=2.6,2.4,2.2,2.0,1.8,1.6``. Down to
1.8 V the chain fired once at 150.2 to 150.4 V, and the pulse ended on ``empty`` 6.4 us after the
gate rose. At 1.6 V it fired at 128.9 V and four times. The run at 2.4 V stopped on a time step in
the board's high-side switch model. The ``supply_good_fall`` row therefore holds the falling level
above 1.8 V. Note that the pulse width there is 15.7 to 15.9 us against 13.5 us at 3.0 V, outside
the width window, which the specification sets only from 3.0 V up.

Levels too high and hysteresis too wide
   With w = 0.42 um, l = 20 um diodes, a unit-size gate device and a stronger switched sink, the
   schematic rose at 2.95 V at tt and never at slow_cold, with 0.39 to 0.44 V of hysteresis. The
   gate device was widened to w = 3 um, l = 1 um and the switched sink made weaker. Unit-size
   (w = 2 um, l = 4 um) diodes placed the levels as well, but their rising level spread 0.61 V from
   slow_cold to fast_hot against 0.52 V for the long ones (schematic, supply at 0.5 V/ms).

Lag of the level measure
   At 1 V/ms the block bench read 0.39 V of hysteresis at tt where 0.2 V/ms reads 0.30 V, because
   ``sgsense`` moves on about 0.75 nA. The triangle now runs at 0.2 V/ms below 3.0 V and the bench's
   step limit was raised from 1 us to 5 us, which moved the settling time by 0.15% and cut the run
   from 12 s to 6 s.

Three benches count pulses around the supply (``signoff sim signoff/blotrig.toml BENCH --corner
tt,slow_cold,slow_hot,fast_hot --samples 0``, extracted cells, commits 1c3447f and df4b0c7).
``supply_ramp`` charges node 1 to 147 V with the chip unpowered and ramps the supply over 10 ms to
3.0 V and to 4.5 V: every run fired exactly once, after the hold-off that follows ``ready``, with the
supply at 2.59 V (fast_hot, 3.0 V) to 4.20 V (slow_cold, 4.5 V). ``dip_armed`` dips the supply to
1.6 V for 1 ms 0.2 ms after arming while node 1 is charged through the threshold: no run fired in
the dip, and each fired once 1.55 to 1.76 ms after the supply returned, a fresh hold-off. ``dip_pulse``
dips the supply 2 us into a pulse: the pulse ended 42.5 to 112.8 us into the dip, none started
while the supply was low, and exactly one more followed the recovery.

The cut pulse lasts that long because ``sgsense`` swings on under 1 nA, so ``ready`` falls some tens
of microseconds after the supply. The one-shot's own time-out does not end the pulse sooner at
1.6 V. By then the transfer has emptied node 1 with the gate at 1.6 V, so the pulse after the
recovery follows a fresh charge of node 1. ``dip_pulse_cut`` holds the cut pulse within half the
dip.

Supply dip from a controlled source
   With the supply written as the ramp plus a controlled voltage source (E or B) in series, the
   dip benches reached 0.27 ms of simulated time in 100 s, against 4.5 ms with a plain source. The
   supply now comes through 1 Ohm and the dip pulls it to 1.6 V through a controlled current.

Supply sagging before the dip
   The pull first went as the dip's control itself, whose tanh tail at 3.4e-4 drew 0.67 A through the
   1 Ohm before the dip, so the pulse bench fired at 3.1 V and the counts depended on the run. The
   pull now goes as the cube of the control.

Dip in a pulse at fast_hot (open)
   Once the pulse latch's middle node was held at ground, the ``dip_pulse`` run at fast_hot stopped
   on "timestep too small" in the board model's high-side p-MOSFET 3.55 ms into the run, during the
   dip (clean-clone run of 2668cce). Before that change the same corner gave a cut pulse of
   112.8 us. The bench's rows now run at tt, slow_cold and slow_hot, and fast_hot stands in the
   pending list until the switch model or the dip's edge lets the simulator through.

Spurious pulse on a return from 0 V
   With the supply pulled to 0 V in 50 us and held there 1 ms, the internal nodes kept up to 0.5 V
   (``up`` 0.41 V, ``nbias`` 0.40 V, the hold-off MIM 0.50 V, ``armed`` 0.35 V at tt), since a node
   that was high follows the falling supply down through its p drain's junction. On the return
   ``ready`` followed the supply from about 1 V: the old detector's output, ``sgsense``, sat at 0 V
   because its pbias load was not yet conducting, and 0 V was its supply-good state. The one-shot's
   end request was released at a supply of about 0.75 V, and the pulse latch, whose keepers run on
   bias copies, drifted up and set with ``trip`` and ``armed`` low. ``outage`` (``signoff sim
   signoff/blotrig.toml outage --corner tt --samples 0 --at vdd=3.0,4.5``, extracted, the circuit of
   commit f5b4f6f) counted one pulse after the 1 ms outage at both supplies, and ``ready`` passed
   1.0 V at a supply of 1.00 to 1.04 V on every return and at 2.22 V on the first 100 us ramp, under
   the rising level of 2.66 V. With node 1 charged to 155 V during the outage, ``outage_high`` on the same circuit fired
   63 us into the return, with ``ready`` at 1.0 V at a supply of 1.00 V (tt). Every earlier power-up
   bench starts with every node at 0 V, and the dip benches go down to 1.6 V only, where the bias
   keeps running.

   The fix makes low the safe state of the detector's output. ``sgsense`` now pulls ``good`` down
   against a pbias pull-up, so ``good`` rises only while the bias runs and the stack says the supply
   is good, and an unbiased detector leaves it low. A first version of that stage, with a MIM on
   ``good`` alone, still let ``ready`` pass 1.0 V at a supply of 1.13 to 1.39 V on five of the eight
   returns (every corner, 3.0 and 4.5 V) and counted one pulse at tt, 4.5 V after the 3 ms outage.
   ``good`` then held about 0.4 V, and at a supply near 1.1 V the inverter after it could not tell
   that from a high level. A MIM from ``goodb`` to vdd now makes ``goodb`` follow the ramp, so the
   NOR holds ``ready`` low until ``good`` has been pulled up by a running bias. In ``outage`` every
   corner at 3.0 and 4.5 V counts no pulse after either outage, and ``ready`` passes 1.0 V only once
   the supply has reached its final 3.0 or 4.5 V. In ``outage_high`` the one pulse after the return
   starts 1.78 to 1.95 ms after it, as ``armed`` rises (tt, slow_hot and fast_hot). The quiescent
   current at tt stays 0.175 uA.

Pulse latch set within one 10 us step at arming
   ``outage`` at slow_cold, 4.5 V, with 10 us steps, counted a pulse at the arming that follows the
   1 ms outage: ``armed`` rose from 0 to 3.7 V within one step and ``fire`` came out at 2.6 V with
   ``trip`` at 0.16 V. The same deck with 1 us steps kept ``fire`` low through that arming, and with
   2 us and 1 us steps over the whole run both counted no pulse and gave the same ``ready_us`` and
   ``holdoff_ms`` to 0.003 us. The outage benches therefore step at most 2 us.

Runt at arming with the switch open
   In the clean-clone run of 824ca82 the model bench's transistor chain with the switch open
   counted 8 pulses at tt against the model's 7. A copy of its deck measuring every edge showed a
   0.1 us runt 197 us before the third pulse: within one 0.2 us step just before ``armed`` rose,
   the end latch fell from 3.6 to 1.07 V and the pulse latch rose to 2.55 V with ``startb`` still
   high. With 2 us steps the runt moved to the fourth arming, and with 5 us steps it was gone. Steps
   of 1 us, a reltol of 1e-4, a charge tolerance of 1e-17 or 1e-18, and 1e-17 with a reltol of
   1e-4 all gave 7 pulses with the first at 8.022 ms, as did the circuit of f5b4f6f at 1, 2, 5 and
   10 us steps. ``open_switch`` now sets a charge tolerance of 1e-17 of its own (7, 8 and 8 pulses
   at tt, slow_hot and fast_hot, ``signoff sim signoff/blotrig.toml open_switch --corner
   tt,slow_hot,fast_hot --samples 0``), which the model bench's chain takes with the deck.

Overflow in one trip sample's first Newton solve
   In the clean-clone run of 824ca82 ``trip`` at tt, sample 3, printed "1.42207e+212, 2 out of
   range for ^" in a res_xhigh_po body of the bias cell during the first Newton solve of the
   operating point with KLU. Gmin stepping then found the all-zero state and the run fired once at
   150.25 V with an 11.96 us pulse, but the error voids the run, so the four rows drawn from the
   trip bench's mismatch samples failed. Starting with gmin stepping (``.option noopiter``), which
   63 of the 155 trip runs had needed anyway, removes the error. The first two attempts did not
   hold: noopiter alone gave fast_hot, sample 23, a 0.09 us runt before arming with node 1 at 25 V
   (clean-clone run of 10a72d0), and noopiter with a charge tolerance of 1e-17 gave fast_hot,
   sample 2, a second pulse and stopped tt, sample 26, on "timestep too small" in the board's
   level-shift switch (clean-clone run of edf172a). The third attempt, noopiter with 2 us steps on
   the circuit of 76e97b1, gave fast_hot, sample 14, a 0.07 us runt at 1.797 ms, just before
   ``armed`` rose. Each runt was the pulse latch, released before arming, landing on its set state
   in one time step; the entry below gives the cause and the fix, after which noopiter with the
   bench's 10 us steps met every trip row (``signoff sim signoff/blotrig.toml trip``, the run of the
   fix below).

Pulse latch released before arming
   ``ready`` rising cleared the end request while the end latch was clear, since the end latch was
   cleared by ``armed`` or by ``ready`` low. ``stop`` therefore fell as soon as ``ready`` rose and
   the pulse latch waited for arming with only its 25 nA keepers. Within the one time step in which
   the armed detector's Schmitt trigger switched, the solver could land the latch on its set state,
   a runt with ``trip`` and ``armed`` low: fast_hot, samples 23 and 14 of the trip bench (above),
   the open-switch bench at tt, and the outage bench at 10 us steps. The end latch is now cleared by
   ``armed`` alone, so it is set while ``ready`` is low and ``stop`` holds the pulse latch cleared
   from power-up, and from each pulse's end, until the hold-off has armed the one-shot. Copies of the
   two failing trip runs with the extracted netlist edited the same way fired once, at 150.4 and
   150.7 V, with both 2 us and 10 us steps, and the redrawn circuit met every trip row with 10 us
   steps, in a single run of the bench and in the clean-clone run of e8170be. The open-switch bench keeps its charge tolerance of 1e-17: without it the redrawn circuit
   counted a zero-width runt at tt 6 us before the seventh arming, in a step in which ``stop`` itself
   came out at 0.03 V, and with it gave 7, 8 and 8 pulses at tt, slow_hot and fast_hot as before.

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

   A larger f at the same leakage was then looked for, on paper only; no further size was run. The
   two fingers already share the ``sense`` side, so the junction on ``sense`` is one diffusion for
   12 um of width, and more fingers keep that ratio (four fingers put two drains on ``sense`` for
   twice the width). A p switch in a well held near ``sense`` would leak little, but it cannot pull
   ``sense`` to ground, and an n switch in a p well raised toward ``sense`` forward-biases its
   source junction at ground. The reset time is fixed by the sequence, from ``empty`` to the
   pulse's end, because charge that arrives after the transfer must not be erased. The share f is
   printed by ``reset_drift`` (row ``reset_share``), and the datasheet's trip budget enters the
   settled error d/f per corner.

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
   (about 26.4 um) each end keeps about 1%.

   The one-shot was then redrawn, and its comparators' nodes and bias lines moved with it
   (floorplan, below). On the new drawing with C_to at 25.35 um (``signoff sim
   signoff/blotrig.toml oneshot_block open_switch`` at the four corners, extracted) the one-shot
   bench's estimate spans 20.44 us (fast_hot) to 40.22 us (slow_cold), a ratio of 1.97, and the open
   switch's 20.02 to 40.57 us, a ratio of 2.03. C_to is now 25.18 um a side, which puts the one-shot
   bench's ends about 0.8% inside 20 and 40 us. The open switch's row runs at tt, slow_hot and
   fast_hot only, and in the clean-clone run of cfc8b67 its estimate read 19.80 us at fast_hot and
   35.69 us at tt, while the one-shot bench's read 20.22 us (fast_hot) and 39.78 us (slow_cold). The
   open switch needs 1% more C_to and the one-shot bench allows 0.6%, so
   ``open_switch_timeout_silicon`` stays pending. The spread comes from the time-out comparator: its
   50 mV of built-in offset is a fixed voltage against a threshold I_t·R_t that follows the thermal
   voltage, so it adds most at 0 C, and the comparator is slowest at slow_cold as well. An offset
   that scales with the threshold would narrow it.

   Attempts on ``open_switch_timeout_silicon``: C_to at 26 um (19.71 us at fast_hot, the first
   drawing), 26.4 um (the design's own figure, then the one-shot was redrawn), 25.35 um on the new
   drawing (20.02 us at fast_hot) and 25.18 um (19.80 us at fast_hot in the clean-clone run).

Floorplan
---------

The cells are drawn by ``layout/core.tcl`` from the floorplans in ``layout/<cell>.tcl``: bands of
two hand-ordered rows around a channel of metal3 tracks, one track a net, matched groups
common-centroid with dummies inside one guard ring, and metal2 spines at the cell's sides for the
nets that leave a band. Wire capacitance is measured by ``make wirecap``, which extracts the built
cells hierarchically (``layout/wirecap.tcl``) so that the capacitance a generated device carries on
its own terminals stays in the device's subcircuit, and sums the top cell's capacitors per net
(``tools/wirecap.py``). A flat extraction puts about 3.6 fF of gate poly and pad on every unit of a
w=1 l=8 p device, so the flat totals quoted for the annealed placement (41 fF on ``out1``, 52 fF
on ``diode1``) are not wire alone. The table holds both measures, from ``make wirecap`` and the
extracted netlists of commit cfc8b67, and the annealed placement of the complete specification
measured the same way from its own commit (1cecc5a), built beside it.

==============  ========  ==================  ===========  ======================
net             target    annealed placement  floorplan    floorplan, flat total
==============  ========  ==================  ===========  ======================
``out1``        15 fF     29.1 fF             27.7 fF      41.2 fF
``diode1``      15 fF     31.8 fF             34.3 fF      62.6 fF
``out2``        15 fF     25.1 fF             29.1 fF      38.8 fF
``diode2``      15 fF     23.6 fF             30.1 fF      45.1 fF
``latch``       15 fF     42.8 fF             37.6 fF      46.0 fF
``latchb``      15 fF     42.1 fF             26.8 fF      32.4 fF
``ramp``        30 fF     41.0 fF             23.7 fF      76.3 fF
``thresh``      30 fF     35.5 fF             33.8 fF      43.6 fF
``timeramp``    30 fF     37.9 fF             27.0 fF      95.5 fF
==============  ========  ==================  ===========  ======================

The areas are 23,300 um² (comparator), 39,568 um² (one-shot), 19,995 um² (bias) and 1,118 um²
(driver); the comparator and the one-shot take 62,868 um² against the 45,000 um² aimed at.

Thick oxide narrower than its rule
   The first group rings were drawn by the kit's ``mvsubconn_guard_draw`` 0.6 um outside the
   units. Their 0.29 um diffusion left strips of thick oxide under 0.6 um between the units (20
   errors of ``hvi.1`` in the comparator). Drawing the ring on the units' edge so that it merged
   with their own rings broke contact and tap spacing instead (1,548 ``licon.2`` errors). The ring
   is now drawn by the script, 0.5 um of diffusion 1 um outside the units, and the row keeps 2 um
   for it on each side.

Long rows and neighbouring tracks
   The first comparator floorplan put each stage in one band of two rows 230 to 290 um long. The
   wire on ``out1`` came to 33 fF and on ``diode1`` to 43 fF, more than the annealed placement,
   because every track ran most of the cell and ``out1`` lay beside ``sense`` for its whole length
   (9.7 fF between the two). A test extraction of two parallel 100 um metal3 tracks gave 6.7 fF
   between them at 0.3 um spacing and 4.9 fF at 1.1 um, so a neighbour costs almost as much as the
   substrate. The bands are now about 140 um long, the six high-impedance nets of the comparator
   each have an empty height on both sides, they are ordered so that the nets of the bottom row lie
   low and those of the top row high, and the nets of the second stage and the latch cross between
   the first two bands on spines at the left, next to their devices.

Comparator nodes of the one-shot on spines
   The one-shot's first floorplan put both comparators' pairs in the timing band and their loads
   in the band below, and ``cmpout``, ``cmpdiode``, ``todiode`` and ``tocmp`` rose on spines at the
   cell's edge: 66 to 101 fF each against 15 to 41 fF in the annealed placement. The time-out's
   comparator slowed with them, and ``oneshot_timeout_drawn`` read 40.87 us at slow_cold. A join
   now carries each of those nets from band to band through a free column beside the pair, with
   its metal2 clear of every strap that it could meet (the script fails otherwise): 31 to 36 fF.

Bias lines beside switching nets
   With the one-shot redrawn, its time-out at tt grew from 28.0 to 36.6 us and its tail from 5.1
   to 6.4 us. ``mirgate`` took 10 to 15 us to settle at the start of a pulse instead of 2 us,
   because ``nbias`` dipped by 70 mV when the mirror reference switched on: the new channel had
   put ``nbias`` beside ``ended_k2``, ``fire_k1`` and ``armed`` (63 fF of coupling to switching
   nets, 10 fF to vss), where the annealed placement had shielded it (188 fF to vss). The bias
   lines of every cell now lie between vss tracks, and the time-out came back to 31.3 us at tt
   (oneshot_block, extracted, before C_to was re-centred).

Spines side by side
   ``latch`` and ``latchb`` rose on neighbouring spines at 0.7 um pitch and coupled 13 fF. Spines
   are now two pitches apart.

Via on a finger of the driver
   The driver's output straps run the length of each source and drain stripe on a via array. The
   first cut put the via array on the generator's own metal1 stripe, which is narrower than the via
   needs (24 errors of ``via.5a``). The strap's metal1 is now drawn along the stripe as well.


Latches flipping with ngspice's default transient tolerance
   The first cut of the simulation time set ``xtrtol=7`` in the benches with a pulse counter,
   because the counter's XSPICE devices cut ngspice's transient tolerance to 1. It kept every
   ``trip`` figure at the corners it was checked at, but the first clean-clone run with all four
   cells drawn gave a pulse during power-up in ``startup`` at tt with 4.5 V, two pulses in
   ``powerup_high`` at fast_hot, a first trip at 21.6 V in ``reset_drift`` at fast_hot, and runt
   pulses in two of the 30 ``trip`` samples at fast_hot. In the ``startup`` deck the one-shot's
   pulse latch flipped inside one 14 ns step as ``armed`` rose, with ``startb`` high and ``stop``
   low throughout; the same deck with the tolerance at 1 left ``fire`` at 0.31 V and fired nothing,
   with KLU or without it. The setting was removed from every bench, so a bench with a counter runs
   at the tolerance that the counter sets (B1's lesson again: a figure that moves with the
   simulator's tolerances is not the circuit's). KLU and the longer step limits stay.

Pulses in the leakage window
   ``leakage`` held ``sense`` at 1.2 V, which is within the comparator's offset of its rising
   threshold. On the drawn cells the comparator tripped there at slow_hot, the one-shot fired once
   per hold-off, and a pulse at 3.2 ms put 10.6 fC of gate charge from the empty detector's pair
   into the 3 to 4 ms averaging window: 11.2 pA against the 1 pA limit. The pin is now held at
   1.19 V, 10 mV under the trip level, where the controller stays armed and idle as it does
   between shots; slow_hot then reads 0.05 pA and fast_hot 0.60 pA, as before.

Start-up fault on the drawn bias block
   The planted start-up fault edits ``cells/bias.spice``. Once the bias block was drawn, the
   benches simulated its layout, which the fault left alone, so the fault no longer failed
   ``startup_time``. The fault now rebuilds the layout (``build = "make layout"``), as the mirror
   fault does.

Top cell
--------

The top cell is assembled by ``layout/core.tcl`` from the floorplan in ``layout/blotrig.tcl``
(README, layout). The notes below are of ``make layout`` with the cells of commit 30d615a.

Resistors without their implant in the top cell
   The first top cell was written in the Magic session that had drawn the cells. Its match
   reported three ``res_generic_po`` in place of the three ``res_xhigh_po``: Magic writes a drawn
   resistor's 79/20 implant only into the first GDS that holds the resistor in a session, and the
   cells had been written before. A second ``gds write`` of the comparator alone showed the same
   loss. The top cell is now assembled in a Magic run of its own, which reads the cells' built GDS,
   and ``layout/core.tcl`` refuses to assemble it after drawing cells. Two drawn cells that shared a
   resistor of one size and length would meet the same loss in the second one written.

Wire capacitance from a hierarchical extraction
   The first measure of the wires between the cells summed the top cell's own capacitors in a
   hierarchical extraction (``layout/wirecap.tcl``), as ``make wirecap`` does for the cells. It gave
   -19.1 fF on ``nbias``, -2.7 fF on ``sense`` and -0.3 fF on ``gate``, because the parent's
   corrections to the cells' own capacitance (-35.7 fF from ``nbias`` to vss) are written into the
   parent. The benches simulate each cell's flat extraction with the wire capacitors beside it, so
   ``make interconnect`` now takes each net's total in the top cell's flat extraction less the
   cells' totals on their ports, which gives 6 to 45 fF on every net.

Metal5 enclosure and area
   KLayout found six errors of ``m5.3`` and three of ``m5.4`` in the first top cell: the via4 of
   each strap from the bottom vss track to its rail sat 0.1 um inside the rail, short of the via's
   0.31 um enclosure, and the 1.6 um square pins were under the 4 um² of ``m5.4``. The strap's via now stays 0.2 um inside
   its rail and each signal pin is 2 um wide and 3 um long.

Ports of the rails
   ``port make`` turned no label into a port when its box, a whole rail, also held the channel's
   labels, so the first abstract had no ``vdd`` or ``vss`` pin. The pins are now labelled before
   the channel's tracks.

Logic nets side by side in the channel
   With one track a net at 0.7 um pitch, ``clear`` coupled 4.9 fF to ``empty`` and 4.2 fF to
   ``wake``, a sixth of each net's wire. An empty height between each two logic nets took
   ``clear`` from 36.4 to 32.8 fF, ``wake`` from 31.9 to 28.1 fF and ``empty`` from 27.4 to
   24.9 fF, for 3.5 um more channel (1,260 um²).

Wire capacitors in the top cell's schematic
   The lvs check of ``signoff/core.toml`` refused the top cell's schematic for its eight wire
   capacitors ("the schematic holds ideal elements, which can't be drawn"). The capacitors moved
   to a wrapper, ``cells/blotrig_wired.spice``, which instantiates the drawn top cell and reaches
   its inner nets by ngspice's hierarchical node names (``xblotrig.pbias``). The top cell's
   schematic now holds only its four cells and passes LVS, and ``tools/interconnect.py`` fails on
   a capacitor whose node is neither a net inside the top cell nor a port of the wrapper, because
   ngspice would silently make a new node of it.

Comparator's output with no way out
   With the comparator redrawn for the halved current (output inverter beside the latch spine),
   the assembly failed: ``trip``'s track shared its height with another net's to the left, and the
   band below was full of metal4 joins, so no column or exit was free. With the output inverter
   right of the second stage a column was found, but ``latch`` grew from 26.7 to 31.6 fF and the
   ``delay`` bench at slow_cold went from 7.21 to 8.40 us. The output inverter now stands first in
   its band, so ``trip`` leaves sideways into the gap left of the comparator, with ``latch`` at
   26.7 fF and ``latchb`` at 17.4 fF (``make wirecap``) and the delay at 7.64 us (``signoff sim
   signoff/blotrig.toml delay --corner slow_cold``, commit 05a9096).

Notch between two pieces of one supply
   DRC then found ``m4.2`` at the right end of the channel: the vdd spine that joins the tracks to
   the rail ran 0.075 um from the driver's vdd column, and the column search ignored metal4 of its
   own net. Columns, spines and straps now keep the spacing from metal4 of every net.

Unit current halved
-------------------

The bias core runs at 25 nA a branch, half the unit of the first drawn core, so every copy of the
unit halved with it. The comparator's idle branches were then re-sized for the budget, and the
one-shot's switched branches, which draw nothing while armed, were given twice the copies so that
their currents, the threshold I_t·R_t and the timing stay where they were centred.

Branch currents while armed, at tt (3.6 V, 27 C), ``sense`` at 1.19 V, from the device currents
of an operating point of the extracted comparator and bias cells in a scratch copy of the
comparator's block bench; the totals are from ``signoff sim signoff/blotrig.toml quiescent
--corner tt --samples 0``:

==============================  ============  ============  ============
branch                          30d615a       0825890       this design
==============================  ============  ============  ============
bias core, pbias branch         50 nA         23.8 nA       23.8 nA
bias core, nbias branch         50 nA         23.9 nA       23.9 nA
bias half-current detector      about 2 nA    1.3 nA        1.3 nA
comparator first stage          100 nA        48.1 nA       48.1 nA
comparator second stage         100 nA        49.4 nA       49.4 nA
comparator latch pull-down      100 nA        48.8 nA       24.4 nA
comparator hysteresis           3.5 nA        1.9 nA        1.9 nA
one-shot idle                   under 1 nA    under 1 nA    0.3 nA
quiescent, whole circuit        0.414 uA      0.199 uA      0.174 uA
==============================  ============  ============  ============

The 30d615a column is the design's own unit counts at 50 nA, whose total was the quiescent bench's
figure then. The one-shot's idle current is ``iq_na`` of its block bench. The drawn areas are now
23,247 um² (comparator) and 44,866 um² (one-shot, 39,568 um² before the added copies).

Comparator at half current
   With the 25 nA unit the comparator's block bench gave a delay of 9.55 us at tt and 9.69 us at
   slow_cold, over the 8 us of ``comparator_delay_block``, at 152.6 nA of idle current. The latch
   node (about 46 fF drawn) had to fall from vdd to about 1 V before ``latchb`` rose, because the
   latch inverter's p and n sides were limited to equal currents, and only then did the hold
   current and the hysteresis steering regenerate. The inverter's n side is now a quarter of its p
   side, so ``latchb`` rises once the latch node is a p-channel threshold under vdd, and the output
   inverter's p side grew from one to four unit copies for the same reason. That alone took the
   delay to 5.4 us at tt at the same current (extracted netlist, scratch bench with a 4 uV/us
   static ramp). With it the latch branch could drop from two unit copies to one (about 25 nA). A
   halved first or second stage cost 2 us at tt and 3 us at slow_cold, since the drawn stage nodes
   carry 40 to 60 fF. The latch and its inverters now sit at the left of the second band, next to
   their spines, and the steering switches at the left of the first, which took the wire on
   ``latch`` from 46 to 31 fF and on ``latchb`` from 32 to 20 fF (flat totals). Block figures
   (``signoff sim signoff/core.toml comparator_block --corner tt,slow_cold,fast_hot --samples 0``):

   ======================  ==========  ==========  ==========
   figure                  tt          slow_cold   fast_hot
   ======================  ==========  ==========  ==========
   idle current (nA)       127.2       121.6       165.6
   delay (us)              5.11        6.48        3.87
   hysteresis (mV)         9.69        9.42        10.15
   empty level (mV)        38.7        34.0        46.7
   ======================  ==========  ==========  ==========

   The whole chain's delay at slow_cold is 7.78 us (``signoff sim signoff/blotrig.toml delay
   --corner slow_cold --samples 0``), against 5.80 us at the doubled currents. The same drawing
   with the inverters in the lower row of the band gave 8.05 us. The comparator's idle current is
   127 nA at tt, above its 120 nA share of the budget, and the whole circuit draws 0.174 uA.

``empty`` never rose in the comparator's block bench
   The empty reference is a copy of the unit into 400 kOhm, so the halved unit put the level at
   20 mV, below the 2.5 V at node 1 that the bench's slow fall ends at, and the measure found
   nothing. The reference now takes four unit copies (40 mV again), and the detector's local bias
   two, so the pair's tail stays at 600 nA. Both are switched by ``wake`` and draw nothing idle.

One-shot timing on the halved unit
   The one-shot's threshold is I_t·R_t, and I_t is a ratio of the mirror reference, so the halved
   unit halved the threshold against the time-out comparator's fixed 50 mV offset and slowed both
   comparators. The mirror reference is now sixteen unit copies, the threshold comparator's tail
   and load eight each and the time-out comparator's two each, so every current of a pulse is as it
   was. They run only while a pulse is active. The hold-off source is five stacked unit copies
   in place of ten, a fifth of the unit, which is the current it had. In the one-shot's block bench
   (``signoff sim signoff/core.toml oneshot_block --corner tt,slow_cold,fast_hot --samples 0``)
   the hold-off is 1.75, 1.84 and 1.57 ms, the time-out 28.94, 38.56 and 21.09 us, and empty to
   the pulse's end 5.14, 6.58 and 3.92 us at tt, slow_cold and fast_hot. The trip bench's width
   (``signoff sim signoff/blotrig.toml trip --corner tt,slow_cold,fast_hot --samples 0``) is 11.90,
   13.41 and 10.61 us, 10.64 us at fast_hot with 3.0 V, and with the resistor's coefficient
   restored 11.88, 13.69, 10.40 and 10.42 us, within 0.1 us of the figures before the unit was
   halved, so R_t and C_t stay. The rows with 3 sigma of mismatch were not run.

Time-out under 20 us and over 40 us in silicon
   With the one-shot redrawn for the new copies, the one-shot bench's time-out with R_t's
   coefficient restored reads 19.95 us at fast_hot and 40.19 us at slow_cold, so
   ``oneshot_timeout_silicon`` is missed at both ends by under 0.5%, where it kept 0.6% after the
   last centring. The span is 2.01 to 1, so no C_to meets both ends. The cause is the one named
   under the earlier note, the time-out comparator's fixed offset against a threshold that follows
   the thermal voltage.

Harvest share
   A first ``make harvest`` with the earlier ``model/params_tt.txt`` and only its idle current set
   to the quiescent bench's 0.174 uA gave a controller share of 5.66%. The model bench was then run
   at tt on the drawn cells with the top cell's wires (``signoff sim signoff/blotrig.toml model
   --corner tt`` on commit df4b0c7, idle current 0.179 uA), its parameters were
   copied into ``model/params_tt.txt``, and ``make harvest`` gave 5.81% (35.8 uC from vdd over
   200 s, 55 shots), against 13.55% with the 0.417 uA of the first floorplan. ``doc/harvest.md``
   holds that run.

The clean-clone run of 3ef7aa6 put the one-shot bench's silicon time-out at 20.10 us at fast_hot
and 40.30 us at slow_cold, so only the upper end is missed there; the pending row carries it.

Board and doubler models
------------------------

The runs named here are Icarus runs of ``model/tb_board.sv`` and ``model/tb_doubler.sv`` (``python3
-m unittest discover -s tests``) and ``make harvest``.

Reverse inductor current put charge back on node 1
   Where a step of the board's transfer ended with the inductor current below zero, the clamp
   undid the step's reverse part with the wrong sign, so node 1 got back twice that charge instead
   of none of it. No run reached the path, because the controller fires at 150 V, far above twice
   vbat plus the series drop. The clamp now takes the reverse part off node 1 and out of the
   battery's charge. ``model/tb_board.sv`` fires from 5.0 to 6.5 V with vbat at 3.0 V, where the
   current reverses once in each shot, and node 1's charge then closes to 1e-15 of the charge in.
   With the old sign it leaves 5e-8 to 2.3e-7 unaccounted and all four shots fail
   (``tests/test_board.py`` runs that copy).

Board ledger not closed
   The energy ledger was written but never checked, and the step through the closed switch took its
   charge from a trapezoid while node 1 followed the Runge-Kutta step. The step now books the
   charge that node 1 lost. The ledger also counts the bench source, the reset switch's loss when
   it grounds a charged ``sense`` and the sense leakage. A first charge ledger counted the
   battery's charge and failed by the freewheel diode's share, which comes from ground, so it now
   counts the charge through the series diode. A shot from 150 V leaves 4.4e-7 of the energy in
   unaccounted, and the reverse-current shots about 1e-6. The testbenches hold it to 1e-5.

Doubler without parasitics
   The doubler had no capacitance from nodes 2 and 3 to ground and no leakage at node 1, so the
   harvest figures were an upper bound. With 10 pF on each node the climb from the seed to 150 V
   takes 506 cycles instead of 377 (``tb_doubler``, 0.6 V diodes, the board's node 1), and 669
   with 22 pF on node 3. In ``make harvest`` the 200 s run gives 45 shots instead of 55 and 125 nC
   a cycle instead of 154 nC, with the sense leakage at fast_hot as well, and the controller's share
   rises from 5.81% to 7.16%. The sense leakage is a conductance from the divider's tap to ground
   through the measured 0.60 pA at 1.19 V while the reset switch is open. The doubler delivers
   0.12% more energy to node 1 than the board takes in, because node 1's charge also reaches the
   parasitic capacitors through Ca, which the board model does not hold.

Diode loss of a sudden swap
   The doubler swaps Ca and Cb in one step and lets the diodes conduct afterwards, as the
   dissertation's equations do. Its energy account then puts 87% (with parasitics) to 95% (ideal)
   of the variable capacitors' work into the diodes, against 0.1 to 0.2% at their drop. A swap in 100
   steps (``swap_steps``) reaches the same states to 1e-9 and loses within 10% of the drop's share,
   so the sudden swap's work is an upper figure. ``doc/harvest.md`` gives the work of a gradual swap
   beside it.

Controller model
----------------

The model's pulse tail is now predicted from the one-shot's parts, each read on its own in
``model/oneshot_parts.spice`` at the corner: the charge copy's current into the ramp held at four
levels, the threshold copy's current from its voltage on R_t, R_t from its own voltage and current,
the ramp's capacitance from I_c and the one-shot bench's slope, and the threshold comparator's
delay with the ramp driven through a held threshold. The one-shot bench's whole tail is printed
beside the prediction and is not an input. The figures below are from ``signoff sim
signoff/blotrig.toml model --samples 0`` on the drawn cells at every corner.

=========  ===========  =========  =========  ========  =========  ==========  ===========
corner     ratio        C_ramp     ramp       t_os      tail       bench tail  width error
=========  ===========  =========  =========  ========  =========  ==========  ===========
tt         1.000        124 fF     4.33 us    0.95 us   5.28 us    5.17 us     2.51%
slow_cold  1.014        100 fF     5.50 us    1.23 us   6.73 us    6.62 us     2.07%
slow_hot   1.019        81 fF      5.44 us    1.13 us   6.57 us    6.55 us     1.36%
fast_hot   0.989        110 fF     3.21 us    0.70 us   3.92 us    3.94 us     1.57%
=========  ===========  =========  =========  ========  =========  ==========  ===========

The rest of the width error is the model's transfer, 0.18 to 0.19 us longer than the chain's at
every corner (6.54 to 6.58 us against 6.35 to 6.39 us). With the one-shot's mirror fault applied to
a copy (one I_t device widened), the model bench at slow_cold gave a ratio of 1.228 and a model
width of 14.60 us against the chain's 14.45 us, where the unfaulted cells give 1.014, 13.67 us and
13.40 us, so the model's width follows the mirror.

Charge copy's current falls through the tail
   With the ramp held at half the threshold, the copies gave a ramp time 0.3 us shorter than the
   one-shot bench's. The mirror gate is kicked about 0.2 V down when the ramp's clamp lets go and
   settles over several microseconds, so every copy's current falls by about a tenth while the ramp
   runs (119 nA to 107 nA at tt). The ramp is therefore held at 0.125 V, the middle of the bench's
   slope window, for the capacitance, then at its quarter points at about the times the free ramp
   passes them, and I_c is the harmonic mean of those three. The threshold is read while the ramp
   is held at three quarters, near the time of the crossing.

Threshold comparator's delay from a step
   A 50 mV step through the held threshold gave 0.70 us at tt, against about 0.88 us from the
   ramp's crossing to the gate's fall in the one-shot bench. The first stage integrates its
   overdrive, so the delay depends on how fast the overdrive grows. The parts deck drives the ramp
   through the threshold at the one-shot bench's slope instead.

Model started a pulse only on a fresh crossing
   The model armed and then waited for the comparator's next decision, so with node 1 already at
   155 V at power-up it fired nothing, and with an open switch it fired once in 20 ms where the
   transistors fire every 1.6 to 1.8 ms. A pulse now starts whenever trip and armed are both high,
   as in the pulse latch. The model bench runs the ``powerup_high`` and ``open_switch`` stimuli
   through the model (``model/tb_stimuli.sv``) and through the transistors at tt, slow_hot and
   fast_hot: one pulse each at power-up, 7, 8 and 8 pulses with the switch open, and start-to-start
   gaps within 0.09% (1.804, 1.659 and 1.631 ms).

Model's settings count shadowed
   The model's count of settings and a local count of words in its reader had the same name, so the
   check for a missing setting read the wrong bound, and a file without ``t_os`` ran with zero. The
   unit test for a missing setting caught it, and the count has its own name.

Schematic cell after the extracted netlist
   The model bench's block decks include ``cells/bias.spice`` after the extracted netlist, as the
   sign-off benches do, but the bench writes its decks itself, and signoff drops such includes only
   from its own benches. ngspice kept the first definition, so the comparator's figures at tt were
   the same to six digits before and after the bench dropped those includes.

Simulation time
---------------

A CI run simulates every row of both configurations at its corners, supplies and mismatch
samples, and reruns the rows named by each planted fault at every corner. CI may have only two
cores and 120 minutes, so the sum of the runs' elapsed ngspice time is held at 8,000 s or less.
``make ngspice-time`` prints that sum for each bench from a finished ``signoff run`` under
``build/signoff``, read from the ``Total elapsed time`` line of each run's log. A run whose time
cannot be read stops it with an error.

The table gives the runs of one CI run and the time of a run on this machine, in seconds. A run's
time is the mean of ``signoff sim`` runs and of their decks run alone, on the extracted comparator
and one-shot with the bias and driver still schematic, at tt, slow_cold and fast_hot with vdd 3.0 V
and at fast_hot with 4.5 V. The open switch's is from its own three corners (tt, slow_hot,
fast_hot), and the block benches' from one corner each. Up to five simulations ran at once, so a
single time can be off by about 10%. The second count of runs is a planted fault's reruns of its
row.

====================  =========  ============  ========  ============  ========
bench                 runs       old, a run    old       new, a run    new
====================  =========  ============  ========  ============  ========
``trip``              155 + 4    46.1          7,326     20.5          3,265
``model``             4          192.9         771       125.4         501
``reset_drift``       6          100.0         600       46.3          278
``oneshot_start``     30         15.4          461       15.4          461
``supply``            4          109.3         437       79.4          318
``reset_resume``      4          105.8         423       43.1          172
``delay``             4          105.4         422       105.4         422
``open_switch``       3          117.2         352       117.2         352
``oneshot_block``     7          49.1          343       49.1          343
``startup``           8 + 8      20.2          324       11.3          181
``comparator_block``  7          43.5          304       43.5          304
``whole``             4          55.3          221       25.2          101
``powerup_high``      3          53.8          161       25.8          77
``quiescent``         4          12.7          51        12.7          51
``leakage``           2          8.4           17        8.4           17
``bias_block``        4          3.4           14        3.4           14
``edges``             4          1.2           5         1.2           5
total                 265                      12,232                  6,861
====================  =========  ============  ========  ============  ========

The sum for the old decks, 12,232 s, is close to the 12,900 s of the last CI run. Scaled to that
run, the new decks take about 7,240 s, 760 s under the limit. The drawn bias and driver will add
parasitic nodes to every whole-circuit run, and a growth of 10% would bring the sum to the limit.
The block benches (``comparator_block``, ``oneshot_block`` and ``oneshot_start``, 1,108 s, not
changed here) and the ``delay`` bench are then what is left to cut.

The ``trip`` bench is most of the time. At tt, 3.6 V a run splits as below, from decks ended at
each phase's end. The figures are Newton iterations, which the machine's load does not change,
with their share of the run's time. The old settings are Sparse and a transient tolerance of 1,
which the pulse counter imposes, with a 4 us step limit. The new ones are KLU, the default tolerance
of 7 and a 10 us limit.

=============  ============  =================  =================
phase          span (ms)     old settings       new settings
=============  ============  =================  =================
power-up       0 to 0.5      10,775 (13.2 s)    5,247 (5.1 s)
hold-off       0.5 to 1.85   3,249 (4.0 s)      924 (0.9 s)
ramp           1.85 to 7.9   3,470 (4.2 s)      1,784 (1.7 s)
shot           7.9 to 8.2    17,359 (21.3 s)    9,697 (9.4 s)
re-arm tail    8.2 to 11     5,499 (6.7 s)      2,707 (2.6 s)
whole run                    40,352 (49.4 s)    20,359 (19.8 s)
=============  ============  =================  =================

The power-up and the shot are the circuit's own fast events and take three quarters of the run
whatever the step limit. The shot's share is mostly the 12 us pulse and, after the freewheel diode
stops conducting at about 8.16 ms, the transfer inductor ringing with the diodes' junction
capacitance.

Each attempt below was judged on the same extracted core, the old deck against the new. A setting
is kept where ``trip_v`` moves by less than 10 mV, ``width_us`` by less than 0.5% and ``pulses``
not at all, at tt, slow_cold and fast_hot with vdd 3.0 V and at fast_hot with 4.5 V, and where
another bench's own figures stay within the same bounds. The decks are those that ``signoff sim
signoff/blotrig.toml BENCH --corner tt,slow_cold,fast_hot --samples 0 --at vdd=3.0`` and
``--corner fast_hot --at vdd=4.5`` write, run alone with the setting changed.

KLU and the transient tolerance in the trip bench (KLU and the 10 us limit kept, the tolerance dropped)
   The pulse counter's XSPICE devices make ngspice lower the transient tolerance (trtol) from 7 to
   1, so the trip bench's steps were held to a truncation error seven times smaller than on the
   benches without a counter. ``set xtrtol=7`` gives it the default again, and ``.option klu``
   replaces the Sparse solver. Steps at tt, 3.6 V, single runs:

   =========================  ==========  ==============  ===========  ==========
   setting                    iterations  time (s)        trip_v (V)   width_us
   =========================  ==========  ==============  ===========  ==========
   old deck                   40,352      49.4            150.3978     11.8331
   KLU                        not read    39.8            150.3978     11.8330
   KLU, trtol 7               24,339      23.0            150.3971     11.8306
   and a 10 us limit (kept)   20,359      19.8            150.3966     11.8308
   a 20 us limit (dropped)    19,495      18.7            150.4038     11.8305
   =========================  ==========  ==============  ===========  ==========

   The 20 us limit was dropped, because it saved 4% of the iterations for a trip voltage 6 mV
   higher, most of what the rule allows. The kept settings against the old deck:

   ==================  ======================  ======================  ============
   deck                trip_v (V)              width_us                time (s)
   ==================  ======================  ======================  ============
   tt, 3.6 V           150.3978, 150.3966      11.8331, 11.8308        50.0, 19.8
   tt, 3.0 V           150.4229, 150.4216      11.8688, 11.8666        47.2, 19.5
   slow_cold           150.4108, 150.4097      13.3106, 13.3062        47.6, 24.1
   fast_hot, 4.5 V     150.4271, 150.4272      10.5567, 10.5564        40.0, 18.9
   fast_hot, 3.0 V     150.4615, 150.4608      10.5788, 10.5786        45.7, 20.4
   ==================  ======================  ======================  ============

   ``pulses`` was 1 in every deck. With KLU, reltol 3e-5, chgtol 1e-17, trtol 1 and a 1 us limit,
   every tolerance ten times (trtol seven times) tighter than the kept ones, the figures were
   150.3980 V and 11.8328 us at tt, 3.6 V (1.4 mV and 0.02% from the kept settings) and 150.4617 V
   and 10.5781 us at fast_hot, 3.0 V (0.9 mV and 0.005%).

   The 30 mismatch samples at slow_cold, where the width is longest (``signoff sim
   signoff/blotrig.toml trip --corner slow_cold --samples 30`` with the new deck), all gave one
   pulse. The width's mean plus 3 sigma was 13.614 us, and 14.061 us with the resistor's
   coefficient restored, against 13.621 us and 14.069 us for the old decks in the clean-clone run of
   ``doc/results.md``. Samples 1 to 4, run with the old deck as well, moved by -2.4 to +1.5 mV in
   ``trip_v`` and by -0.037 to -0.045% in ``width_us``.

   The tolerance of 7 was dropped again once all four cells were drawn, because it let the pulse
   latch flip within one step in other benches (floorplan, latches flipping with ngspice's default
   transient tolerance). Every bench with a counter now runs at the tolerance of 1 that the counter
   sets.

Clean-clone runs with all four cells drawn
   The first, with the tolerance of 7, spent 10,536 s and failed on the flipped latches above. The
   tolerance was then dropped, and the two configurations, which had run side by side with every
   core each, were run one after the other, since a simulation's elapsed time grows when two runs
   share a core. That run (commit cfc8b67, ``make ngspice-time``) spent 12,209 s: 6,587 s in the
   ``trip`` bench's 155 runs (42 s a run with eight at once), 801 s in ``oneshot_start``, 661 s in
   the model bench and 529 s in ``delay``. It is over the 8,000 s limit, which stands in the pending
   list with these three attempts. What is left is the trip bench's power-up and shot, which the
   drawn bias block made slower, and its 155 runs, which the rows fix.

Saving only the measured nodes (dropped)
   ``.save`` of the six nodes that the trip bench measures gave the same 20,359 iterations and
   19.4 s against 19.8 s, within the load's scatter.

Faster charge of node 1 once armed (not tried)
   With the kept settings the ramp from arming to 7.9 ms is 1.7 s of the 19.8 s. A faster charge
   to below the threshold would save at most that, since the re-arm tail must still be simulated,
   and the trip time would then follow each sample's hold-off, so the run's end and the count's time
   would have to be set for the slowest one. The model bench's chain already charges that way.

Model bench's chain (kept)
   In batch mode ngspice runs a deck's ``.tran`` line after its ``.control`` block, so the chain,
   whose block also ran the analysis to write ``chain.raw``, was simulated twice (91.0 s at tt,
   3.0 V). The block alone now starts the analysis (43.2 s, the same figures), and KLU with trtol 7
   took it to 17 to 23 s. Chain figures, old and new:

   ==================  ======================  ======================  ======================
   deck                trip_v (V)              width_us                pulse_ua
   ==================  ======================  ======================  ======================
   tt, 3.0 V           150.4225, 150.4212      11.8613, 11.8584        65.650, 65.626
   slow_cold           150.4122, 150.4129      13.3038, 13.2955        49.873, 49.816
   fast_hot, 3.0 V     150.4611, 150.4609      10.5709, 10.5704        76.511, 76.460
   fast_hot, 4.5 V     150.4269, 150.4272      10.5490, 10.5484        113.754, 113.680
   ==================  ======================  ======================  ======================

   A 10 us limit on the chain was dropped: it moved ``trip_v`` by 5.5 mV at tt for 2% fewer
   iterations. The block benches that the model bench also runs were left as they are.

Other benches (kept where listed)
   KLU and trtol 7 in every bench with a counter, and KLU alone in ``supply``, which has none.
   The worst change over the four decks:

   ================  ===========  ==============================================================
   bench             step limit   worst change
   ================  ===========  ==============================================================
   ``whole``         2 to 10 us   ``pulses`` 1 throughout, ``node1_end_v`` +2.6 mV
   ``startup``       5 us         ``settle_ms`` -0.41% (fast_hot, 3.0 V), ``pulses`` 0 throughout
   ``reset_drift``   2 us         ``trip1_v`` -4.2 mV, ``trip2_v`` -1.7 mV, ``reset_step_v`` +0.28%
   ``reset_resume``  1 to 4 us    ``trip1_v`` -3.5 mV, ``trip2_v`` -4.0 mV, ``pulses`` 2 throughout
   ``powerup_high``  5 to 10 us   ``pulses`` 1 throughout, ``node1_start_v`` -4.9 mV
   ``supply``        4 us         widths +0.007%, ``width_change_pct`` +0.005 points
   ================  ===========  ==============================================================

   Longer limits were dropped where a figure moved: 10 us in ``reset_drift`` moved
   ``reset_step_v`` by +0.69% at slow_cold (``trip2_v`` by 6.2 mV), and 10 us in ``supply``
   moved ``width_change_pct`` by -0.062 points at slow_cold. The ``quiescent`` bench, which has
   no counter, and the block benches were left as they are.

Delay bench (dropped)
   KLU and trtol 7 moved ``delay_us`` at slow_cold from 4.093 to 3.870 us (-5.5%). KLU alone moved
   it by +0.33% at slow_cold, +0.10% at tt and +0.91% at fast_hot with vdd 3.0 V, and ran no
   faster (99 to 108 s against 104 to 108 s). KLU with a 10 us limit stopped on "timestep too
   small" at the bench's ``fired`` node at 19.07 ms, and so did the unchanged deck with reltol 3e-5
   and chgtol 1e-17, at 19.04 ms. The delay figure is the difference of two times about 4 us apart,
   and a change of linear solver alone moves it by up to 0.03 us. It cannot yet be checked against
   tighter tolerances, because the ``fired`` element, a current switched by a comparison of
   ``v(gate)``, stops the simulator first.

Open-switch bench (dropped)
   KLU and trtol 7 at slow_cold kept ``gap_ms`` (1.84152 to 1.84137) and ``timeout_us`` (37.296 to
   37.180), but counted 3 pulses in the 20 ms instead of 7. With a 10 us limit as well it counted 7
   again, at 186,000 iterations against 103,000. KLU alone kept every figure and the count, but took
   171,000 iterations and 174 s against 135 s. The bench is unchanged. The count of repeated
   time-out pulses is not a row, but it moves with the simulator settings, so the repeated firing
   with an open switch needs a closer look.

Time points of one trip run (kept)
   ``.option acct`` and a histogram of the time points of one ``trip`` run at tt (9,476 accepted,
   3,542 rejected, 43 s) showed 2,650 in the power-up, 3,050 in the 30 us of the shot, 2,200 in the
   60 us after it and only 50 in each flat half millisecond of the ramp. The 2,200 followed the
   switch node, which rang with the diodes' junctions at a Q near 18 once the freewheel current had
   ended, and the same ring ran after the battery's power-up ramp. ``rcore`` went from 220 to
   33 kOhm (a Q near 2.7): the run took 6,400 points and 33 s, ``trip_v`` moved by 0.3 mV and
   ``width_us`` by -0.25%, the second being the transfer's own change with the added loss. An RC
   snubber across the inductor (12 kOhm, 68 pF) doubled the points instead, and 22 and 47 kOhm gave
   6,400 and 6,900. The shot's own points sit at the logic's edges, with steps of 4 to 250 ps on
   nodes of a few fF, which the charge tolerance sets.

Step limits of the delay and open-switch benches (kept in part)
   The delay bench's hard switched monitors stopped a run on a time step once the limit was raised,
   so they were made smooth (tanh), which moved ``delay_us`` at slow_cold from 12.12 to 12.10 us at
   2 us steps (before the comparator was redrawn). At 5 and 10 us it moved by 0.07 and 0.21 us, so
   the limit stays at 2 us, with KLU. In the open-switch bench 10 us steps moved ``timeout_us`` at
   fast_hot by 0.1 us, as much as the choice of matrix solver did, kept ``gap_ms`` within 0.03% and
   the count, and took a run from about 150 to 89 s; that limit was kept. In ``reset_drift`` 10 us
   moved ``reset_share_pct`` by 0.05 points at fast_hot, but the step had moved ``reset_step_v`` by
   0.7% at slow_cold before, so it stays at 2 us.

Clean-clone run with the supply supervision
   The run of commit 3ef7aa6 (``make ngspice-time``) spent 16,609 s: 7,849 s in the ``trip`` bench
   (50.6 s a run with eight at once, against 42 s on cfc8b67), 1,071 s in ``oneshot_start``, 853 s
   in the model bench, 805 s in ``reset_drift``'s eight runs, and 974 s in the three new
   supply benches, with other simulations sharing the machine during the run. The clean-clone run
   of f1cca0c, with nothing else running, spent 13,180 s, 6,161 s of it in ``trip`` (39.7 s a run)
   and 672 s in the supply benches; ``.ci/run`` took 1,891 s. The limit stays missed, with these
   five attempts in the pending list.

Clean-clone run with the model's parts and the budget benches
   The run of commit 61afb08 spent 13,482 s: 5,611 s in ``trip``, 1,320 s in the model bench
   (722 s before its parts deck and the two stimuli through the transistors at three corners), and
   767 s in ``comparator_mismatch``, ``comparator_noise`` and ``bias_loop``; ``.ci/run`` took
   1,864 s. No new attempt at the limit was made in this change.

Looser reltol or chgtol (not tried)
   The configuration's values are where the pulse width stops moving (simulator settings above).

The planted faults still fail their rows with the new decks. In ``signoff run
signoff/blotrig.toml --only faults -j 2``, stopped during its clean rerun of every row after both
fault runs had ended, the mirror-ratio fault took the width to 14.85 us at slow_cold, and with the
start-up fault none of the eight start-up runs gave a figure.

Budgets from measured parts
---------------------------

Four benches measure the parts of the trip budget on the extracted comparator and bias cells,
each with the comparator's own loads as in the comparator block bench.

``comparator_mismatch`` finds the static thresholds and the delay in one transient, in which the
control block steps and ramps node 1 and stops at each trip. Node 1 first ramps at 20 V/ms from
147.5 V, 30 mV under vref at ``sense``, and that ramp gives the delay. It then falls at 20 V/ms
until ``trip`` falls, and each threshold is found again at 5 V/ms and at last at 0.5 V/ms, the
rate of the comparator block bench's static ramps, starting 0.9 mV under the rising trip and 1 mV
over the falling trip of the ramp before. The delay is measured from the crossing of the static
rising threshold on the first ramp. A run simulates about 1.05 ms.

At the nominal sample the bench agrees with the comparator block bench, which takes about 90 s a
corner (``signoff sim signoff/blotrig.toml comparator_block comparator_mismatch --corner
tt,slow_cold,slow_hot,fast_hot --samples 0 -j 2``, extracted cells):

==========  ==============  ==============  ==============
corner      rise (mV)       hysteresis      delay (us)
==========  ==============  ==============  ==============
tt          2.649 (2.643)   9.752 (9.736)   4.836 (4.826)
slow_cold   2.528 (2.522)   9.440 (9.424)   6.422 (6.437)
slow_hot    3.478 (3.454)   11.667 (11.63)  5.607 (5.723)
fast_hot    2.976 (2.962)   10.237 (10.21)  3.462 (3.521)
==========  ==============  ==============  ==============

The block bench's figures are in parentheses. The thresholds agree within 0.04 mV. The delay is
taken from the static rising threshold on a ramp of 0.16 mV/us, so a threshold 0.02 mV off moves
it by 0.12 us, which covers the differences. With the 0.5 us step limit halved the short bench
moved by 0.02 mV and 0.07 us at tt and slow_cold; with 1 us the delay at slow_cold fell by
0.44 us, so the limit stays at 0.5 us, as in the block bench.

Over 30 mismatch samples at each corner (``signoff sim signoff/blotrig.toml comparator_mismatch
--corner tt,slow_cold,slow_hot,fast_hot --samples 30 -j 2``) the figures are:

==========  ============  ============  ============  ============  ============  ============
corner      rise mean     rise sigma    hyst. mean    hyst. sigma   delay mean    delay sigma
==========  ============  ============  ============  ============  ============  ============
tt          2.13 mV       3.23 mV       9.82 mV       0.46 mV       4.83 us       0.26 us
slow_cold   1.97 mV       3.23 mV       9.51 mV       0.49 mV       6.46 us       0.45 us
slow_hot    2.94 mV       3.29 mV       11.72 mV      0.47 mV       5.70 us       0.38 us
fast_hot    2.49 mV       3.22 mV       10.29 mV      0.41 mV       3.50 us       0.17 us
==========  ============  ============  ============  ============  ============  ============

The rising threshold spans -7.7 to 12.8 mV at 3 sigma over the corners, 1.6 V at node 1, against
the 16 mV that the plan's budget assumed for the offset. The hysteresis stays within 8.1 to
13.1 mV. The delay reaches 7.82 us at slow_cold, 3 sigma over its mean, close to its 8 us limit.
A run took 5.9 to 6.9 s of ngspice time, 759 s for the 120 runs.

Delay over mismatch at slow_cold (open)
   The bias cell's supply-good output stage added seven devices ahead of the comparator in every
   netlist, so each sample of ``comparator_mismatch`` now draws other values. In the clean-clone
   run of 824ca82 the delay's sigma was 0.35, 0.64, 0.48 and 0.23 us at tt, slow_cold, slow_hot and
   fast_hot (means 4.88, 6.53, 5.81 and 3.47 us), and the rising threshold's sigma 2.78 to 2.87 mV.
   At slow_cold that puts the delay at 8.44 us at 3 sigma, over the 8 us of the
   ``comparator_delay_samples`` row, with samples from 5.23 to 7.84 us. The comparator and its
   nominal delay did not change (``comparator_block`` 6.44 us at slow_cold in both runs), so the
   row's margin was within what 30 samples can tell; the clean-clone run of e8170be gives the same
   8.44 us. Two attempts on the first stage's gain limit, each drawn and run with ``signoff sim
   signoff/blotrig.toml comparator_mismatch --corner slow_cold --samples 30``, did not meet it:
   xlimit1 and xlimit2 at l=16 (gain about doubled, area doubled) gave 10.41 us at 3 sigma, samples
   7.19 to 9.74 us, and at l=4 8.35 us, samples 5.13 to 8.40 us. The limit at l=8 is therefore near
   the stage's best, and the delay is set by the load on the high-impedance nodes: ``make wirecap``
   gives 26.7 to 36.6 fF of wire on out1, diode1, out2, diode2 and latch against the 15 fF that the
   plan assumed. The schematic, without that wire, gives 2.17 to 2.93 us at 3 sigma. The next step
   is a comparator floorplan with shorter high-impedance nets, or more stage current at its cost in
   the quiescent current. The row stands in the pending list until then.

``comparator_noise`` runs ``.noise`` of the comparator with ``sense`` 2 mV under the trip of a
0.16 mV/us ramp, 1.1 to 1.5 mV under the static threshold, from ``sense`` to ``out1`` less
``diode1``, the first stage's output as the second stage sees it. The input-referred noise is
integrated from 1 mHz to the first stage's -3 dB frequency. The latch regenerates from that output
through the second stage, so the first stage's bandwidth bounds what it sees, and it is wider than
1/(2 pi delay), 25 to 46 kHz. Below 1 mHz the flicker part adds about 5 uV in quadrature a
decade. The figures are an estimate, since ngspice has no noise in transient and the decision
is a large-signal event.

==========  ==========  ==========  ================  ================
corner      band        at sense    density at 1 Hz   at node 1
==========  ==========  ==========  ================  ================
tt          97 kHz      92 uV       3.5 uV/rtHz       11.5 mV
slow_cold   76 kHz      81 uV       3.4 uV/rtHz       10.2 mV
slow_hot    68 kHz      90 uV       3.8 uV/rtHz       11.3 mV
fast_hot    124 kHz     104 uV      3.6 uV/rtHz       13.0 mV
==========  ==========  ==========  ================  ================

Three times the largest, 39 mV at node 1, is under 1% of the trip row's 6 V. The white part, about
0.30 uV/rtHz, sets the figure. A run took 1.8 to 2.8 s.

``bias_loop`` gives the return ratio T of the bias core, a positive-feedback loop, broken at
``pbias`` by forcing it from a closed copy. T = 1 - Y_break/Y_open, where Y_break is the admittance
that the forcing source sees with ``nbias`` free and Y_open that with ``nbias`` also forced. The
core is stable while T stays under one, which no phase margin describes, so the row holds the gain
margin, T's distance under 0 dB at every frequency from 10 mHz to 1 GHz.

==========  ============  ============  ================  ==========================
corner      T at dc       T, largest    gain margin       vres closed and broken
==========  ============  ============  ================  ==========================
tt          0.271         -11.33 dB     11.33 dB          109.0 mV, shift 2e-10
slow_cold   0.270         -11.37 dB     11.37 dB          99.7 mV, shift 5e-11
slow_hot    0.277         -11.14 dB     11.14 dB          121.1 mV, shift 2e-11
fast_hot    0.273         -11.28 dB     11.28 dB          123.9 mV, shift 2e-10
==========  ============  ============  ================  ==========================

T is largest at dc and flat to 1 kHz, and at tt it is -31 dB at 100 kHz and -40 dB at 10 MHz. The breaks leave the core
current as it is, to a part in 1e9. A run took 3.9 to 5.2 s.

``sense_pin`` gives the pin's capacitance from an ac run at 10 kHz in three states and the reset
switch's on-resistance with ``clear`` high and 1 uA into ``sense``. The specification sets no
limit on either, so they are printed for the datasheet and hold no row.

==========  ===============  ===============  ================  ==============
corner      armed, 1.19 V    idle, 0 V        awake, 40 mV      reset switch
==========  ===============  ===============  ================  ==============
tt          280 fF           267 fF           1306 fF           1.20 kohm
slow_cold   284 fF           269 fF           828 fF            1.29 kohm
slow_hot    276 fF           269 fF           1412 fF           1.81 kohm
fast_hot    278 fF           266 fF           1392 fF           1.19 kohm
==========  ===============  ===============  ================  ==============

The divider sees the armed figure when node 1 crosses the threshold, 0.005% of its 5.88 nF. While
``wake`` is high the empty detector's input device, 40 um2 in inversion, raises the pin to 1.4 pF,
over the 1 pF that the plan's budget assumed, but only with ``sense`` near 0 V, where it moves no
threshold. A run took 1.9 to 3.2 s.

Runs: ``signoff sim signoff/blotrig.toml comparator_noise bias_loop sense_pin --corner
tt,slow_cold,slow_hot,fast_hot --samples 0 -j 2``, extracted cells.

DC sweeps of the comparator too slow to use
   A ``.dc`` sweep of node 1 took 0.2 s a point, since every point fell back on gmin stepping, and
   the divider's 2.1e13 and 1.7e11 ohm resistors against the kit's junction gmin held ``sense`` at
   0.91 V for 152 V at node 1. The thresholds are taken from the transient instead, with the ramp
   adapted to each sample by the control block.

A step of ``sense`` tripped the comparator under its threshold
   A step to 0.6 mV under the rising threshold, made just after the comparator had fallen, tripped
   it at once at slow_cold, and a step to 0.4 mV under it did so at tt. The latch had not settled
   and the stages overshoot after a step. Each trip is now followed by 20 us at a steady level, and
   each step by 20 us before the ramp starts.

A slow ramp following a fast one tripped early
   Reaching the slow ramp's start at 20 V/ms, 0.5 mV under the threshold, made the comparator trip
   after only 0.07 mV of the slow ramp, 0.25 mV under its static threshold, because the stages
   still carried the fast ramp's state. The slow ramps start after a step and a pause instead, at
   0.9 mV under and 1 mV over, and a run whose slow ramp covers less than 0.1 mV before its trip
   prints no thresholds and fails.

Overflow in one sample's operating point
   Sample 29 at slow_cold stopped on a power of 2e163 in the initial operating point, with the
   ramp capacitor's shunt at 1e12 ohm, which leaves node 1 almost floating. A 1e9 ohm shunt fixed
   it and droops node 1 by a millionth a millisecond.

Measure at the stop point outside the data
   Sample 19 at slow_hot found no ``sense`` at the first trip time, which lies at or next to the
   last point of the data, and the measure reported that time out of its interval. The divider's
   ratio is now read from that last point itself.

Noise operating point in the tripped state
   With no help the operating point settled with the latch tripped. A loop that held ``out1``
   level with ``diode1`` settled 1.5 mV above the rising threshold, where only a 10 Mohm resistor
   on the latch node kept the idle state, with 15 nA in it. ``sense`` is now held 2 mV under the
   trip of a ramp in the same deck. At fast_hot, 4.5 V, 10 Mohm still left the latch node 0.66 V
   down and ``trip`` high, so the resistor is 1 Mohm, which holds the latch node within 17 mV of
   vdd. The first stage's band fell from 137 to 97 kHz at tt with it, since the held latch node
   takes the hysteresis loop out of the stage's response, while the noise density stayed within
   0.01%.

No elapsed time in runs driven from a control block
   ngspice prints ``Total elapsed time`` only after a deck's own analyses, so these runs gave
   ``make ngspice-time`` nothing to read. Each deck ends on ``rusage everything``, which prints it
   once.
