blotrig datasheet
=================

blotrig is a trip-and-pulse controller for the unstable Bennet-doubler battery charger of an
electrostatic vibration harvester, on SKY130 with the kit's 5 V devices. It watches the doubler's
storage node (node 1) through an off-chip 125:1 capacitive divider, compares the divider tap with a
1.20 V reference, and when node 1 reaches 150 V it fires one gate pulse into the external
discharge switch. The switch empties node 1 into the battery through a 2.9 mH inductor. The pulse
ends a fixed R·C time after node 1 has been emptied, so it is long enough for every transfer and
short enough for the doubler to resume at once. The controller draws about 0.18 uA while it waits.

Operation
---------

After power-up the bias block's reference current settles, and once the supply is above the
supply-good level the bias block raises ``ready``. The one-shot then holds off for about 1.77 ms
and arms. Until it is armed, from power-up and again from each pulse's end, the one-shot holds its
pulse latch cleared, so no pulse can start. While armed, the comparator follows ``sense``. When ``sense``
passes ``vref`` plus the comparator's built-in offset (about 3 mV, 0.37 V at node 1), the
comparator trips, and the one-shot raises ``gate`` within 30 ns. The switch closes, node 1
discharges through the inductor, and the comparator's empty detector flags ``empty`` once ``sense``
falls below about 43 mV. From ``empty`` a matched current charges a 1 pF MIM capacitor up to the
drop of a matched current across a 3.8 MOhm res_xhigh_po resistor. When the ramp passes that
threshold the pulse ends. While the tail runs, the chip's reset switch grounds ``sense``, which
removes charge that the divider has gathered since the last shot. The one-shot then holds off
again, so node 1 can be recharged, and re-arms.

The pulse width is therefore the transfer time, the empty detection, the ramp time
(I_t/I_c)·R_t·(C_t + C_ramp) and the threshold comparator's delay, where I_t and I_c are the
threshold and charge currents and C_ramp is the ramp node's own capacitance. The transfer is a
quarter period of the inductor with C12 and takes about 6.4 us on the board of the benches.

.. image:: plots/timing.png

One shot of the transistor chain at tt (E): node 1 crosses the threshold, ``trip`` rises, the gate
pulse starts, ``empty`` rises once node 1 is down, ``clear`` grounds ``sense`` through the tail, and
the pulse ends when the ramp passes its threshold.

Pins
----

==========  =========  ===========================================================================
pin         type       function
==========  =========  ===========================================================================
``vdd``     supply     3.0 to 4.5 V, the harvester's battery
``vss``     ground
``sense``   input      divider tap, node 1 / 125; grounded by the chip from ``empty`` to the pulse's end
``vref``    input      1.20 V reference, source impedance up to 10 kOhm
``gate``    output     0 to vdd pulse into the discharge switch's drive (C13 and the level shift)
==========  =========  ===========================================================================

Absolute maximum ratings
------------------------

Every device of the macro is one of the kit's 5 V devices (nfet_g5v0d10v5 and pfet_g5v0d10v5),
whose models the kit's device documentation (5.0 V/10.5 V FET, operating voltages) gives as valid
up to 5.5 V gate to source and 11 V drain to source. Every pin reaches a gate, so the gate limit
sets the supply's. The macro holds no ESD structure, so its pins rely on the pad ring.

=================================  ====================  ==============================================
rating                             value                 source
=================================  ====================  ==============================================
``vdd`` to ``vss``                 -0.3 to 5.5 V         5 V devices' gate-to-source limit
``sense``, ``vref``, ``gate``      -0.3 to vdd + 0.3 V   junctions of the inputs' and driver's devices
temperature, simulated             0 to 70 C             the corners of the specification
=================================  ====================  ==============================================

Operating conditions
--------------------

=================================  ========================================================
condition                          value
=================================  ========================================================
supply                             3.0 to 4.5 V
temperature                        0 to 70 C
node-1 divider                     47 pF over 5.83 nF (125:1), C12 = 5.6 nF on node 1
node-1 slope at the trip           up to 20 V/ms (the slope of every transistor bench)
gate load                          C13 = 15 nF into a level-shift n-MOSFET and a 250 V
                                   high-side p-MOSFET, about 200 pF x vdd of gate charge
trim                               none; every figure below is untrimmed
=================================  ========================================================

Sources of the figures
----------------------

Each figure carries a tag for the netlist that made it:

- **E**: all four blocks from their drawn and extracted layouts (Magic, capacitance extracted),
  with the wires between them from the drawn top cell's extraction. This is the configuration that
  every sign-off bench simulates.
- **S**: the schematics alone.
- **M**: the real-number SystemVerilog model with its parameters from E block runs at the same
  corner.

Unless a figure names another, it comes from the sign-off run ``signoff run
signoff/blotrig.toml`` whose table is ``doc/results.md`` and whose run is named there. Corners are
tt (3.6 V, 27 C), slow_cold (ss, 3.0 V, 0 C, high resistors), slow_hot (ss, 3.0 V, 70 C, high
resistors) and fast_hot (ff, 4.5 V, 70 C, low resistors). Mismatch figures are 3 sigma about the
mean of 30 fixed-seed samples.

That run is the clean-clone ``.ci/run`` of e8170be, the present circuit. The comparator's delay
over 30 mismatch samples reaches 8.44 us at slow_cold there, 3 sigma, against the 8 us that the
project's own row allows it (the row is open; the whole chain's delay is 7.64 us at slow_cold).

Electrical characteristics
--------------------------

=====================================================  =======  =======  =======  =====  ===  ====================================
characteristic                                         min      typ      max      unit   tag  conditions
=====================================================  =======  =======  =======  =====  ===  ====================================
trip voltage at node 1, 3 sigma of mismatch            149.12   150.48   151.91   V      E    20 V/ms from 0 V, all corners
static rising threshold at ``sense``, above ``vref``   2.52     2.64     3.45     mV     E    comparator alone, all corners
hysteresis at ``sense``                                9.42     9.74     11.63    mV     E    comparator alone, all corners
static falling threshold at node 1                     148.98   149.11   149.14   V      E    (1.2 V + rise - hysteresis) x 125
rising threshold, 3 sigma of mismatch                  -5.6              12.3     mV     E    comparator alone, 30 samples, all corners
comparator noise at node 1, rms (estimate)             10.2     11.5     13.0     mV     E    .noise at the trip point, all corners
``sense`` capacitance, armed                           276      280      284      fF     E    .ac at 10 kHz, 1.19 V, all corners
``sense`` capacitance, empty detector awake            828               1412     fF     E    40 mV, from the pulse's start to its end
reset switch on-resistance                             1.19     1.20     1.81     kOhm   E    ``clear`` high, 1 uA into ``sense``
bias loop gain margin                                  11.14    11.33    11.37    dB     E    return ratio under one at every frequency
delay, node 1 at its static level to ``gate``          4.55     6.15     7.64     us     E    20 V/ms, all corners (row: slow_cold)
pulse width                                            10.58    11.88    13.41    us     E    all corners
pulse width, 3 sigma of mismatch                       10.44             13.71    us     E    all corners and fast_hot at 3.0 V
pulse width, silicon estimate                          10.37             13.69    us     E    coefficient restored, all corners
pulse width, silicon estimate and 3 sigma              10.23             14.00    us     E    all corners and fast_hot at 3.0 V
pulse width change, 3.0 V to 4.5 V                              0.96              %      E    tt
pulse width, model against transistors                 1.26     2.20     2.20     %      M/E  all corners
gate rise, 10 to 90%                                   43.2              71.4     ns     E    into the switch model
gate fall, 90 to 10%                                   34.6              45.2     ns     E    into the switch model
supply current, armed                                  0.143    0.175    0.238    uA     E    divider excluded, all corners
supply current while pulsing                           56       75       109      uA     E    mostly the gate drive into C13
start-up, reference within 90%                         0.069             0.107    ms     E    100 us supply ramp, both supplies
supply-good level, rising                              2.37     2.69     2.92     V      E    all corners; 2.96 V at 3 sigma
supply-good level, falling                             2.01     2.35     2.59     V      E    all corners
supply-good hysteresis                                 0.32     0.34     0.37     V      E    all corners; 0.29 V at 3 sigma
hold-off, ready to armed                               1.61     1.77     1.86     ms     E    one-shot alone, all corners
time-out, pulse with node 1 never emptied              20.80             38.69    us     E    open switch, tt and hot corners
time-out, silicon estimate                             19.68             36.08    us     E    open switch, coefficient restored
``sense`` leakage at 1.19 V, reset switch off          0.25              0.60     pA     E    slow_hot and fast_hot
share of a ``sense`` shift removed by one reset        28.1     40.2     63.2     %      E    all corners, 3.0 V and 4.5 V
=====================================================  =======  =======  =======  =====  ===  ====================================

The supply current while pulsing is from the model bench's transistor chain (E). The rising
threshold and the hysteresis are the comparator's block bench, which feeds the model. The
``sense`` capacitance and the reset switch's resistance are from ``signoff sim signoff/blotrig.toml
sense_pin --samples 0`` at every corner, because no row judges that bench and the sign-off run
leaves it out. The pin's capacitance while the empty detector is awake exceeds 1 pF, but ``sense``
is then near 0 V, so no threshold moves with it.

Figures per corner
------------------

The electrical table above gives each figure's least, typical (tt) and greatest value. Per corner,
from the same sign-off run (E):

=============================================  ===============  ===============  ===============  ===============
figure                                         tt               slow_cold        slow_hot         fast_hot
=============================================  ===============  ===============  ===============  ===============
trip voltage, 3 sigma of 30 samples (V)        149.19 / 151.76  149.12 / 151.85  149.31 / 151.91  149.21 / 151.75
pulse width (us)                               11.88            13.41            13.23            10.58
pulse width, silicon estimate (us)             11.86            13.69            12.79            10.37
delay at 20 V/ms (us)                          6.15             7.64             6.88             4.55
gate rise / fall (ns)                          48.5 / 34.6      60.2 / 36.7      71.4 / 45.2      43.2 / 36.2
supply current, armed (uA)                     0.175            0.143            0.167            0.238
start-up at 3.0 / 4.5 V (ms)                   0.103 / 0.072    0.107 / 0.074    0.100 / 0.071    0.098 / 0.069
hold-off (ms)                                  1.77             1.86             1.62             1.61
time-out, one-shot alone (us)                  29.1             38.7             39.1             21.3
supply-good rising / falling (V)               2.69 / 2.35      2.92 / 2.59      2.52 / 2.15      2.37 / 2.01
model width error (%)                          2.20             2.03             1.26             1.56
=============================================  ===============  ===============  ===============  ===============

Trip-error budget
-----------------

The specification allows 150 V ± 6 V at node 1. The budget below is built per corner from the
comparator's own figures over 30 mismatch samples (``comparator_mismatch``) and its noise
(``comparator_noise``), referred to node 1 through the 125:1 divider, and set beside the trip
bench's 3 sigma spread at the same corner. The systematic part is the mean rising threshold plus
the mean delay on the 20 V/ms ramp. The random part is the root sum of squares of 3 sigma of the
rising threshold, 3 sigma of the delay's share and three times the noise. The reference and the
divider are ideal in every bench, so their own errors add to this (application notes).

=========  ==========  ==========  ==========  =================  ==================
corner     systematic  random      noise, rms  budget             trip bench, 3 sigma
=========  ==========  ==========  ==========  =================  ==================
tt         +0.46 V     ±1.06 V     11.5 mV     149.40 to 151.51   149.19 to 151.76
slow_cold  +0.47 V     ±1.05 V     10.2 mV     149.43 to 151.52   149.12 to 151.85
slow_hot   +0.58 V     ±1.08 V     11.3 mV     149.50 to 151.65   149.31 to 151.91
fast_hot   +0.47 V     ±1.06 V     13.0 mV     149.41 to 151.52   149.21 to 151.75
=========  ==========  ==========  ==========  =================  ==================

The rising threshold's mismatch (2.8 mV sigma at ``sense``, 0.35 V at node 1) is nearly the whole
random part. The delay adds 0.07 to 0.13 V and its spread under 0.04 V, and the noise estimate
under 0.04 V at three times its rms. The hysteresis matters to the trip only through the rising
threshold. The falling threshold, 7.8 to 13.1 mV lower over the samples, decides when the
comparator releases, which happens while the switch empties node 1. The results page computes the
same table from the run's own figures. The budget's centre lies within 0.04 V of the trip bench's
at every corner. Its random part, ±1.05 to ±1.08 V, is a sixth narrower than the trip bench's
±1.27 to ±1.37 V: the two benches draw their 30 samples from different circuits, and a 3 sigma
figure from 30 samples is itself uncertain by about a sixth.

The pin's leakage flows into ``sense`` (0.25 pA at slow_hot, 0.60 pA at fast_hot, 1.19 V, reset
switch off), lowers it against node 1 and so delays the trip. Between two shots it shifts the trip
by d = I·T/C11 at node 1 for an interval T. Each reset removes only the share f of the shift that
``reset_drift`` measures, so over many shots the error settles at d/f, not at d. The trip bench's
ramp lasts 7.5 ms, so its measured total holds almost none of it. At 70 C:

=========  =========  =================  ===========  ===========  ==============  ============
corner     leakage    f at 3.0 / 4.5 V   d/f, 18 s    d/f, 100 s   3 sigma trip    longest T
=========  =========  =================  ===========  ===========  ==============  ============
slow_hot   0.25 pA    39.6% / 50.6%      +0.24 V      +1.36 V      151.91 V        301 s
fast_hot   0.60 pA    28.1% / 37.3%      +0.82 V      +4.57 V      151.75 V        93 s
=========  =========  =================  ===========  ===========  ==============  ============

The settled error uses the smaller f of the two supplies. The trip row therefore holds at 70 C for
intervals between shots of up to about 93 s (fast_hot; 124 s with f at fast_hot's own 4.5 V
supply), and the harvest runs below shot every 3.4 s (ideal) and 4.0 s (with the parasitics). At
0 and 27 C the leakage is far lower and was not measured.

Pulse-width budget
------------------

The width is the sum of the parts below, each read on its own part at the corner by the model
bench, which is how the model predicts it (``signoff sim signoff/blotrig.toml model --samples 0`` on
the drawn cells, design notes, controller model).

==========================================  ==================  ===  ====================================================
part                                        figure              tag  how
==========================================  ==================  ===  ====================================================
transfer, gate rise to node 1 below 5 V     6.35 to 6.39 us     E    model bench's chain at every corner; the model's own
                                                                     transfer equations give 6.54 to 6.58 us
empty detection                             0.27 to 0.39 us     E    comparator alone, ``sense`` falling through ~40 mV
ramp, (I_t/I_c)·R_t·(C_t + C_ramp)          3.21 to 5.49 us     E    I_t/I_c = 0.990 to 1.020, R_t and C_t from their
                                                                     own voltage and current, C_ramp = 76 to 113 fF
threshold comparator and driver fall        0.70 to 1.23 us     E    ramp driven through a held threshold
mismatch                                    ±0.14 to ±0.32 us   E    3 sigma of 30 samples, fast_hot to slow_cold
silicon estimate                            10.37 to 13.69 us   E    see below
==========================================  ==================  ===  ====================================================

ngspice drops the body's temperature coefficient of res_xhigh_po, so R_t does not move with
temperature in any simulation here. The kit's card gives it as tc1 = -1.47e-3 - 5e-7 x var_mult x
rsheet and tc2 = 2.7e-6 about 25 C, which is -1.32e-3, -1.47e-3 and -1.62e-3/K at the low, typical
and high resistor corners. The ``trip`` bench measures the part of the pulse from ``empty`` to the
pulse's end, which is R_t·C_t and the comparator's delay, and scales it by R(T)/R(25 C) at the
corner's temperature and resistor corner. That gives 10.37 us at fast_hot (10.40 us with a 3.0 V
supply) to 13.69 us at slow_cold, and with 3 sigma of 30 mismatch samples on top 10.23 us and
14.00 us, the two ends closest to a limit.

Model
-----

``model/blotrig.sv`` is a real-number SystemVerilog model of the controller, and
``model/board.sv`` models the switch drive and the transfer through the inductor with its own
equations, so the transfer time comes out of the model. ``model/doubler.sv`` is the Bennet
doubler on the two-phase charge-conservation equations. The sign-off run's ``model`` bench
simulates the bias block, the comparator, the one-shot and the one-shot's parts at each corner,
writes the model's settings (the supply-good levels, the hold-off, the time-out and the currents
among them), runs the model with them, and compares its width with a transistor chain at the same
corner. The tail is predicted from the parts, and the one-shot bench's whole tail is printed
beside it as a check.

==========  ===========  ================  ============  ==========  ==========
corner      model width  transistor width  width error   model tail  bench tail
==========  ===========  ================  ============  ==========  ==========
tt          12.13 us     11.87 us          2.20%         5.24 us     5.17 us
slow_cold   13.67 us     13.40 us          2.03%         6.72 us     6.63 us
slow_hot    13.39 us     13.23 us          1.26%         6.56 us     6.56 us
fast_hot    10.74 us     10.58 us          1.56%         3.91 us     3.94 us
==========  ===========  ================  ============  ==========  ==========

A pulse starts while ``trip`` and ``armed`` are both high, as in the one-shot. With node 1 at
155 V at power-up the model and the transistors both fire one pulse, and with the switch open both
fire 7 (tt) or 8 (slow_hot, fast_hot) pulses in 20 ms, 1.80, 1.66 and 1.63 ms apart, the model
within 0.09% of the transistors (rows ``model_powerup_pulses``, ``model_open_switch_pulses`` and
``model_open_switch_gap``). The model's transfer is about 0.19 us longer than the transistor
chain's at every corner, which is most of its width error.

Harvest
-------

``make harvest`` runs the controller model with the doubler for 200 s (4000 doubler cycles, Ca and
Cb from 10 to 100 pF at 20 Hz, 0.6 V diodes) with the parameters of the extracted core at tt, and
writes ``doc/harvest.md``. It runs twice. In the first run nodes 2 and 3 of the doubler hold 10 pF
each to ground (the diodes' junctions), and the sense pin's leakage at fast_hot (0.60 pA at 1.19 V)
drains the divider's tap. The second run has the ideal doubler and board. Both used the parameters
of the model bench at tt on the drawn cells with the halved currents (``model/params_tt.txt``).

========================================  ================  ==============
figure (M)                                with parasitics   ideal
========================================  ================  ==============
cycles until node 1 reaches 150 V         506               377
shots in 200 s                            45                55
charge per shot into the 3.6 V battery    11.1 uC           11.2 uC
charge per doubler cycle, mean            125 nC            154 nC
controller share of harvested power       7.16%             5.81%
========================================  ================  ==============

The controller drew 35.8 uC in either run, mostly its idle current of 0.179 uA. With the first
floorplan's 0.417 uA its share of the ideal run was 13.6%.

Plots
-----

.. image:: plots/shot.png

One shot of the transistor chain at tt (E): node 1, ``sense`` and ``gate``.

.. image:: plots/trip_corners.png

Trip voltage over the corners with the 3 sigma spread of 30 mismatch samples (E).

.. image:: plots/width_corners.png

Pulse width over the corners and supplies (E), with the model's error (M).

.. image:: plots/quiescent_corners.png

Supply current while armed over the corners (E).

.. image:: plots/harvest.png

The 200 s harvest run with the ideal doubler and board (M).

.. image:: core_layout.png

The macro ``blotrig`` (405.0 x 315.3 um, 127,707 um², ``make layout``): the comparator
(23,247 um²) and the bias block with its supply-good detector (30,493 um²) above the channel, the
one-shot (44,866 um²) turned half a turn below it and the driver (1,118 um²) at its right. Each
cell is a floorplan of bands, each band a row of devices above a channel of metal3 tracks and a
row below it; matched groups sit in their own guard rings. The channel between the cells carries
their nets on metal3 under the metal5 supply rails.

Start-up
--------

The bias block is a beta multiplier on res_xhigh_po with an active start-up injector, at 25 nA a
branch at tt. With a 100 us supply ramp its current is within 90% of its final value after 0.069 to
0.107 ms at every corner and both supplies (E), and no pulse fires during the ramp or the hold-off,
also when the supply returns after an outage of 1 or 3 ms. ``ready`` also waits for the
supply-good level (below).

The beta multiplier's current is n·Ut·ln(K)/R, and ngspice keeps its core resistor at the 25 C
value. The bias block's bench therefore divides the simulated unit current by the resistor's
factor R(T)/R(25 C) from the kit's coefficient at the corner. That gives 23.5 nA at tt, 17.4 nA at
0 C (slow_cold, 18.2 nA as simulated), 23.4 nA at 70 C with high resistors (slow_hot, 21.8 nA) and
34.5 nA at 70 C with low resistors (fast_hot, 32.7 nA), from ``bias_block.unit_na_tc`` (design
notes, resistor temperature coefficient). The estimate is first order, since the core runs in
moderate inversion, where the current depends on R a little less than inversely. With node 1
already at 155 V when the supply comes up, the controller fires exactly one pulse once it is armed
(E, tt, slow_hot and fast_hot).

Supply supervision
------------------

``ready`` rises only while the bias core runs above half its current and the supply is above a
supply-good level, which has hysteresis. The detector in the bias block compares two long p diodes
and a gate-source voltage, fed by bias copies, with the supply; no resistor hangs on vdd, and it
draws about 1 nA. Its output stage can only be pulled high by a running bias, so a detector left
without bias, or with the charge that a short outage leaves on its nodes, reads the supply as bad.
A supply that falls below the falling level drops ``ready``, which disarms the one-shot, ends a
pulse that is running and holds the reset of ``sense`` off. Once the supply is back above the
rising level the hold-off runs again before the one-shot arms.

=========  ============  =============  ==========  ===
corner     rising        falling        hysteresis  tag
=========  ============  =============  ==========  ===
tt         2.688 V       2.350 V        0.338 V     E
slow_cold  2.917 V       2.594 V        0.323 V     E
slow_hot   2.515 V       2.148 V        0.366 V     E
fast_hot   2.373 V       2.012 V        0.361 V     E
=========  ============  =============  ==========  ===

The levels are read by the bias block's bench with the supply moving at 0.2 V/ms. ``ready`` follows
the detector about 0.2 to 0.25 ms later (the time its output stage takes to charge), so the bench
reads the rising level some 40 to 50 mV late. Over 30 mismatch samples at slow_cold the rising level
reaches 2.963 V at 3 sigma, under the 3.0 V of the lowest supply, and the hysteresis is at least
0.293 V. The falling level stays above 1.8 V, the lowest supply at which the chain still fired once
at 150 V at slow_cold.

On a 100 us ramp from 0 V, and on a return over 100 us after the supply has been pulled to 0 V and
held there 1 ms or 3 ms while armed, ``ready`` passes 1.0 V only once the supply has reached its
final 3.0 V or 4.5 V, and no pulse fires (E, every corner, both supplies). When node 1 is charged
through the threshold during a 1 ms outage, the one pulse after the return fires as the one-shot
arms, 1.78 to 1.95 ms after the supply returns (E, tt, slow_hot and fast_hot).

With node 1 already charged, a supply ramped over 10 ms to 3.0 V or 4.5 V fires exactly one pulse,
once armed, with the supply at 2.64 V or more (E, every corner). A dip to 1.6 V for 1 ms while
armed and node 1 rises through the threshold fires nothing in the dip and exactly one pulse after
the hold-off that follows the recovery (E, every corner). A dip 2 us into a pulse ends the pulse
some tens of microseconds into the dip, when ``ready`` falls (E, tt, slow_cold and slow_hot; at
fast_hot the bench's switch model stops the simulator in the dip). The detector runs on about 1 nA,
so ``ready`` lags a falling supply by some tens of microseconds. A dip much shorter than that is not
caught, a transfer that has started completes with the gate at the lower supply, and a supply that
collapses to 0 V in 50 us takes ``ready`` down with it (``ready`` passes 1.0 V with the supply at
1.0 V).

After a failed transfer
-----------------------

If the switch does not close, node 1 is never emptied and ``empty`` never rises. The pulse then
ends by its time-out, 20.8 to 38.7 us after its start, and the one-shot holds off and re-arms. With
node 1 still above the threshold it fires again, 1.63 to 1.81 ms after the first pulse (E, open
switch bench). The gate's duty cycle in this state is 1 to 2.5%, and the controller keeps trying
until the switch works or node 1 falls.

Application notes
-----------------

The divider sets the trip as much as the comparator does. The trip at node 1 is the threshold at
``sense`` times the divider's ratio (C11 + C_sense)/C11, so a 1% error in that ratio is 1.5 V at
node 1, a quarter of the ±6 V that the specification allows. Capacitors of 1% or better (C0G), and
the pin's own capacitance counted into C_sense, keep the divider's share within the budget above.
The ratio must also hold over the harvester's temperature and bias, which C0G parts do.

The doubler raises node 1 in steps, not as a ramp. Near 150 V one doubler cycle adds about 2.1 V
to node 1 (the ideal harvest run, 20 Hz) and 1.6 V with 10 pF of diode junction on nodes 2 and 3.
The comparator decides within a few microseconds of the step that crosses its threshold, so a shot
lands up to one step past the threshold: 150 to about 152 V at node 1 in use, on top of the trip
error. The transfer is a quarter period of the inductor with C12, so its time, and the pulse width,
do not depend on where in that step the shot lands, while the battery's charge per shot does.

Limits of the models
--------------------

- The level shift, the high-side switch, the inductor, the diodes and the battery are bench
  models (``benches/board.spice``), so the transfer time is that of those models.
- ngspice drops res_xhigh_po's temperature coefficient. The silicon estimates restore it on the
  width's R·C part, on the time-out and on the bias current, and nowhere else. The time-out's
  estimate is 19.68 us with an open switch at fast_hot, under its 20 us limit, and 40.34 us in the
  one-shot's own bench at slow_cold, over its 40 us limit; both rows are open.
- Noise is not simulated in transient. The comparator's input-referred noise is an estimate from a
  .noise run at the trip point, integrated up to the first stage's -3 dB frequency, which is wider
  than the band that the latch sees.
- The supply-good detector runs on about 1 nA, so ``ready`` falls some tens of microseconds after
  the supply drops. A shorter dip is not caught, and a transfer that has started completes with the
  gate at the lower supply. The outages simulated are 1 ms and 3 ms at 0 V with 50 us edges; the
  charge that a node keeps depends on the outage, and longer ones leave less.
- The model's comparator delay follows one slope law fitted at 20 V/ms, and its supply current is
  two levels, idle and pulsing.
- The reset of ``sense`` removes less than half of a 2.5 V shift at fast_hot with a 3.0 V supply
  (0.70 V, a share of 28%, against the 1.25 V that the design review's case asks for), because a
  switch large enough to do it in the pulse's tail leaks more than 1 pA at 70 C. That row stays
  open, and the trip budget enters the settled error d/f.
