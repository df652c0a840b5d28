Design notes
============

Each design failure met while the first cut was built, with its cause and its fix. The runs named
are ``signoff sim`` runs of the schematic unless a note says otherwise.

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

Simulator set-up differs from a plain run
   The sign-off runs ngspice in the kit's compatibility mode (``ngbehavior=hsa``). The same deck run
   without it gave a different pulse count, so every debugging run here uses that mode too.
