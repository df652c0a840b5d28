# Results

Written by `signoff run signoff/blotrig.toml` as its `spec/table.md` in the `.ci/run` of commit f1cca0c on a clean clone, and copied here unchanged. All four blocks are simulated from their extracted layouts, with the wires between them from the drawn top cell's extraction. The missed rows stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| node-1 voltage at the gate's 50% rising point, node 1 ramping at 20 V/ms from 0 V; offset, hysteresis, delay and input leakage included | at least 144, at most 156 | 151.44 | V | slow_hot, 3sigma of 30 samples | 149.4 | 151.44 | met |
| gate pulse width at 50%, into the switch model | at least 9.6, at most 14.4 | 10.586 | us | fast_hot | 10.586 | 13.405 | met |
| node 1 crossing its static rising trip level to the gate's 50% point, at 20 V/ms | at most 10 | 7.6089 | us | slow_cold | 7.6089 | 7.6089 | met |
| gate 10-90% rise into the switch model (200 pF) | at most 200 | 71.373 | ns | slow_hot | 71.373 | 71.373 | met |
| gate 90-10% fall into the switch model (200 pF) | at most 200 | 45.214 | ns | slow_hot | 45.214 | 45.214 | met |
| supply current while armed, from a transient, divider excluded | at most 1.2 | 0.17528 | uA | tt | 0.17528 | 0.17528 | met |
| supply ramp 0 V to vdd over 100 us; reference current within 90% of its final value | at most 2 | 0.10016 | ms | slow_cold vdd=3.0 | 0.0664 | 0.10016 | met |
| gate pulses during the supply ramp and the reference's settling | at least 0, at most 0 | 0 | pulses | tt vdd=3.0 | 0 | 0 | met |
| whole circuit on transistors: power-up, node 1 ramped through the threshold and emptied by the switch | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met |
| whole circuit on transistors: power-up, node 1 ramped through the threshold and emptied by the switch | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met |
| real-number model's pulse width against the transistors' at the same corner | at most 5 | 1.791 | % | fast_hot | 1.223 | 1.791 | met |
| quiescent_stretch | at most 0.6 | 0.17528 | uA | tt | 0.17528 | 0.17528 | met (stretch) |
| pulse width change from 3.0 V to 4.5 V | at most 3 | 0.88128 | % | tt | 0.88128 | 0.88128 | met (stretch) |
| pulse width over the trip bench's mismatch samples, I_c against I_t and R_t against C_t | at least 9.6, at most 14.4 | 13.747 | us | slow_cold, 3sigma of 30 samples | 10.47 | 13.747 | met |
| pulse width with res_xhigh_po's body coefficient, which ngspice drops, restored on the R_t*C_t part from the kit's card at the corner's sheet resistance (tc1 -1.32e-3 to -1.62e-3/K, tc2 2.7e-6/K2, about 25 C) | at least 9.6, at most 14.4 | 13.685 | us | slow_cold | 10.373 | 13.685 | met |
| first of two ramps, sense lifted by 20 mV before it | at least 144, at most 156 | 147.9 | V | tt vdd=4.5 | 147.9 | 148.04 | met |
| second ramp after a transfer, the reset and 30 pA into sense | at least 144, at most 156 | 148.68 | V | fast_hot vdd=3.0 | 148.68 | 149.27 | met |
| share of a sense shift that one reset removes; the leakage error settles at one interval's drift over this share, and the trip budget's longest interval between shots assumes at least 20% | at least 20 | 28.117 | % | fast_hot vdd=3.0 | 28.117 | 63.251 | met |
| second trip less first trip; the reset removes the 2.5 V shift, so at least half of it must show | at least 1.25 | 0.70243 | V | fast_hot vdd=3.0 | 0.70243 | 1.2825 | missed |
| second trip with charging resumed at once after the transfer | at least 144, at most 156 | 150.38 | V | slow_hot vdd=3.0 | 150.23 | 150.38 | met |
| two ramps with charging resumed at once after the transfer: one pulse each | at least 2, at most 2 | 2 | pulses | tt vdd=3.0 | 2 | 2 | met |
| supply ramped with node 1 already at 155 V | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met |
| open switch: start of one pulse to the next, a time-out and one hold-off | at least 0.5, at most 5.05 | 1.6317 | ms | fast_hot | 1.6317 | 1.8055 | met |
| open switch: the pulse ends by its time-out | at least 20, at most 40 | 20.757 | us | fast_hot | 20.757 | 38.654 | met |
| open switch: the time-out with R_t's coefficient restored, since the time-out goes as R_t*C_to | at least 20, at most 40 | 19.638 | us | fast_hot | 19.638 | 36.048 | missed |
| current into the sense pin at 1.19 V, just under the trip level, armed and idle with the reset switch off | at most 1 | 0.60435 | pA | fast_hot | 0.25242 | 0.60435 | met |
| trip bench run past re-arming: exactly one pulse in every mismatch sample | at least 1, at most 1 | 1 | pulses | tt sample 1 | 1 | 1 | met |
| pulse width at fast and hot with the low supply, the shortest width of the crossings | at least 9.6, at most 14.4 | 10.618 | us | fast_hot vdd=3.0 | 10.618 | 10.618 | met |
| pulse width at fast and hot with the low supply over 30 mismatch samples | at least 9.6, at most 14.4 | 10.489 | us | fast_hot vdd=3.0, 3sigma of 30 samples | 10.489 | 10.798 | met |
| pulse width at fast and hot with the low supply, resistor coefficient restored | at least 9.6, at most 14.4 | 10.401 | us | fast_hot vdd=3.0 | 10.401 | 10.401 | met |
| pulse width with the resistor coefficient restored and 3 sigma of the 30 mismatch samples, both at once | at least 9.6, at most 14.4 | 14.036 | us | slow_cold, 3sigma of 30 samples | 10.261 | 14.036 | met |
| pulse width at fast and hot with the low supply, coefficient restored and 3 sigma of 30 samples at once | at least 9.6, at most 14.4 | 10.277 | us | fast_hot vdd=3.0, 3sigma of 30 samples | 10.277 | 10.576 | met |
| delay bench: one pulse on each of its two ramps and none between them | at least 2, at most 2 | 2 | pulses | slow_cold | 2 | 2 | met |
| pulse width of the supply bench's chain at 3.0 V, whatever the corner's supply | at least 9.6, at most 14.4 | 13.402 | us | slow_cold | 10.599 | 13.402 | met |
| pulse width of the supply bench's chain at 4.5 V, whatever the corner's supply | at least 9.6, at most 14.4 | 13.501 | us | slow_cold | 10.584 | 13.501 | met |
| bias core's resistor voltage at the end of the start-up run, about 115 mV when running; the level the core settles at, which settle_ms does not judge | at least 60 | 99.693 | mV | slow_cold vdd=3.0 | 99.693 | 123.89 | met |
| lowest level of the one-shot's armed node while the quiescent current is averaged, as a share of vdd; the current counts only if the controller is armed | at least 0.9 | 1 | x vdd | tt | 1 | 1 | met |
| bias core's resistor voltage while the quiescent current is averaged, at its running level (the bias_running_block row); a bias that never started draws almost nothing | at least 80 | 99.693 | mV | slow_cold | 99.693 | 123.89 | met |
| bias block alone, loaded by unit copies: 90% of the final core current after a 100 us supply ramp, and no figure if the core never passes 30 mV | at most 2 | 0.088429 | ms | slow_cold | 0.058818 | 0.088429 | met |
| bias block alone: core resistor voltage at the end of the run. It runs at 100 to 125 mV over the corners, so 80 mV leaves 20% below the lowest while a core that never started sits near 0 mV | at least 80 | 99.693 | mV | slow_cold | 99.693 | 123.89 | met |
| comparator alone: static rising threshold to trip at 0.16 mV/us, its share of the delay budget | at most 8 | 6.4371 | us | slow_cold | 3.5208 | 6.4371 | met |
| comparator alone: rising less falling threshold at sense | at least 5, at most 15 | 11.63 | mV | slow_hot | 9.4241 | 11.63 | met |
| one-shot alone: pulse with no empty, ended by its time-out | at least 20, at most 40 | 39.054 | us | slow_hot | 21.251 | 39.054 | met |
| one-shot alone: the time-out with R_t's coefficient restored, since the time-out goes as R_t*C_to | at least 20, at most 40 | 40.303 | us | slow_cold | 20.105 | 40.303 | missed |
| one-shot alone: ready to armed | at least 0.5, at most 5 | 1.5612 | ms | fast_hot | 1.5612 | 1.8424 | met |
| one-shot alone: empty to the pulse's end, in every mismatch sample; a time-out that wins the race with thresh at the pulse's start ends the pulse before empty | at least 2.5, at most 8 | 3.9221 | us | fast_hot vdd=3.0 sample 27 | 3.9221 | 4.0649 | met |
| one-shot alone: exactly one pulse in every mismatch sample | at least 1, at most 1 | 1 | pulses | fast_hot vdd=3.0 sample 1 | 1 | 1 | met |
| supply ramped over 10 ms with node 1 already at 155 V: one pulse, once armed | at least 1, at most 1 | 1 | pulses | tt vdd=3.0 | 1 | 1 | met |
| supply ramped over 10 ms with node 1 at 155 V: supply when the gate first passes 1.0 V, above the lowest working supply | at least 1.8 | 2.591 | V | fast_hot vdd=3.0 | 2.591 | 4.1997 | met |
| supply dipped to 1.6 V for 1 ms while armed, node 1 charged through the threshold meanwhile: no pulse before the supply returns | at least 0, at most 0 | 0 | pulses | tt | 0 | 0 | met |
| supply dipped to 1.6 V for 1 ms while armed: exactly one pulse after the recovery and a new hold-off | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met |
| supply dipped to 1.6 V for 1 ms, 2 us into a pulse: the pulse ends while the supply is low, within half the dip, once the supply-good detector has dropped ready | at most 500 | 82.074 | us | tt | 42.603 | 82.074 | met |
| supply dipped to 1.6 V 2 us into a pulse: the cut pulse alone before the supply returns | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met |
| supply dipped to 1.6 V 2 us into a pulse: the cut pulse and exactly one after the recovery, node 1 topped up to 155 V | at least 2, at most 2 | 2 | pulses | tt | 2 | 2 | met |
| bias block alone: supply at which ready rises through half the supply, the supply rising at 0.2 V/ms | at most 3 | 2.8796 | V | slow_cold | 2.3464 | 2.8796 | met |
| bias block alone: supply at which ready falls through half the supply, the supply falling at 0.2 V/ms. The comparator, one-shot and driver fired once at 150 V down to 1.8 V at slow and 0 C, and four times at 1.6 V | at least 1.8 | 1.996 | V | fast_hot | 1.996 | 2.5804 | met |
| bias block alone: rising less falling supply-good level | at least 0.2 | 0.29918 | V | slow_cold | 0.29918 | 0.35037 | met |
| bias block alone: rising supply-good level over 30 mismatch samples | at most 3 | 2.9182 | V | slow_cold, 3sigma of 30 samples | 2.8403 | 2.9182 | met |
| bias block alone: supply-good hysteresis over the samples of the supply_good_rise_mismatch row | at least 0.2 | 0.27848 | V | slow_cold, 3sigma of 30 samples | 0.27848 | 0.32402 | met |
| the delay row's bench at every corner, printed only | at most 10 | 7.6089 | us | slow_cold | 4.5535 | 7.6089 | met (stretch) |
| the gate_rise row's bench at every corner, printed only | at most 200 | 71.373 | ns | slow_hot | 43.15 | 71.373 | met (stretch) |
| the gate_fall row's bench at every corner, printed only | at most 200 | 45.214 | ns | slow_hot | 34.649 | 45.214 | met (stretch) |
| the quiescent row's bench at every corner, printed only | at most 1.2 | 0.2378 | uA | fast_hot | 0.14264 | 0.2378 | met (stretch) |
| the supply bench at every corner, printed only; the chains run at 3.0 V and 4.5 V whatever the corner's supply | at most 3 | 1.0864 | % | slow_hot | 0.13838 | 1.0864 | met (stretch) |
