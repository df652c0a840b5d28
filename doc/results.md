# Results

Written by `signoff run signoff/blotrig.toml` as its `spec/table.md` in the `.ci/run` of commit cfc8b67 on a clean clone, and copied here unchanged. All four blocks are simulated from their extracted layouts. The two missed rows stand in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| node-1 voltage at the gate's 50% rising point, node 1 ramping at 20 V/ms from 0 V; offset, hysteresis, delay and input leakage included | at least 144, at most 156 | 151.58 | V | slow_hot, 3sigma of 30 samples | 149.14 | 151.58 | met |
| gate pulse width at 50%, into the switch model | at least 9.6, at most 14.4 | 13.535 | us | slow_cold | 10.691 | 13.535 | met |
| node 1 crossing its static rising trip level to the gate's 50% point, at 20 V/ms | at most 10 | 5.7968 | us | slow_cold | 5.7968 | 5.7968 | met |
| gate 10-90% rise into the switch model (200 pF) | at most 200 | 71.369 | ns | slow_hot | 71.369 | 71.369 | met |
| gate 90-10% fall into the switch model (200 pF) | at most 200 | 45.202 | ns | slow_hot | 45.202 | 45.202 | met |
| supply current while armed, from a transient, divider excluded | at most 1.2 | 0.41574 | uA | tt | 0.41574 | 0.41574 | met |
| supply ramp 0 V to vdd over 100 us; reference current within 90% of its final value | at most 2 | 0.097167 | ms | slow_cold vdd=3.0 | 0.064179 | 0.097167 | met |
| gate pulses during the supply ramp and the reference's settling | at least 0, at most 0 | 0 | pulses | tt vdd=3.0 | 0 | 0 | met |
| whole circuit on transistors: power-up, node 1 ramped through the threshold and emptied by the switch | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met |
| whole circuit on transistors: power-up, node 1 ramped through the threshold and emptied by the switch | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met |
| real-number model's pulse width against the transistors' at the same corner | at most 5 | 1.487 | % | fast_hot | 1.043 | 1.487 | met |
| quiescent_stretch | at most 0.6 | 0.41574 | uA | tt | 0.41574 | 0.41574 | met (stretch) |
| pulse width change from 3.0 V to 4.5 V | at most 3 | 0.031113 | % | tt | 0.031113 | 0.031113 | met (stretch) |
| pulse width over the trip bench's mismatch samples, I_c against I_t and R_t against C_t | at least 9.6, at most 14.4 | 13.934 | us | slow_cold, 3sigma of 30 samples | 10.531 | 13.934 | met |
| pulse width with res_xhigh_po's body coefficient, which ngspice drops, restored on the R_t*C_t part from the kit's card at the corner's sheet resistance (tc1 -1.32e-3 to -1.62e-3/K, tc2 2.7e-6/K2, about 25 C) | at least 9.6, at most 14.4 | 13.819 | us | slow_cold | 10.475 | 13.819 | met |
| first of two ramps, sense lifted by 20 mV before it | at least 144, at most 156 | 147.9 | V | tt vdd=4.5 | 147.9 | 148 | met |
| second ramp after a transfer, the reset and 30 pA into sense | at least 144, at most 156 | 148.65 | V | fast_hot vdd=3.0 | 148.65 | 149.28 | met |
| second trip less first trip; the reset removes the 2.5 V shift, so at least half of it must show | at least 1.25 | 0.70326 | V | fast_hot vdd=3.0 | 0.70326 | 1.3017 | missed |
| second trip with charging resumed at once after the transfer | at least 144, at most 156 | 150.34 | V | slow_hot vdd=3.0 | 150.22 | 150.34 | met |
| two ramps with charging resumed at once after the transfer: one pulse each | at least 2, at most 2 | 2 | pulses | tt vdd=3.0 | 2 | 2 | met |
| supply ramped with node 1 already at 155 V | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met |
| open switch: start of one pulse to the next, a time-out and one hold-off | at least 0.5, at most 5.05 | 1.5856 | ms | slow_hot | 1.5856 | 1.749 | met |
| open switch: the pulse ends by its time-out | at least 20, at most 40 | 20.924 | us | fast_hot | 20.924 | 38.271 | met |
| open switch: the time-out with R_t's coefficient restored, since the time-out goes as R_t*C_to | at least 20, at most 40 | 19.796 | us | fast_hot | 19.796 | 35.69 | missed |
| current into the sense pin at 1.19 V, just under the trip level, armed and idle with the reset switch off | at most 1 | 0.60441 | pA | fast_hot | 0.25243 | 0.60441 | met |
| trip bench run past re-arming: exactly one pulse in every mismatch sample | at least 1, at most 1 | 1 | pulses | tt sample 1 | 1 | 1 | met |
| pulse width at fast and hot with the low supply, the shortest width of the crossings | at least 9.6, at most 14.4 | 10.656 | us | fast_hot vdd=3.0 | 10.656 | 10.656 | met |
| pulse width at fast and hot with the low supply over 30 mismatch samples | at least 9.6, at most 14.4 | 10.491 | us | fast_hot vdd=3.0, 3sigma of 30 samples | 10.491 | 10.85 | met |
| pulse width at fast and hot with the low supply, resistor coefficient restored | at least 9.6, at most 14.4 | 10.439 | us | fast_hot vdd=3.0 | 10.439 | 10.439 | met |
| pulse width with the resistor coefficient restored and 3 sigma of the 30 mismatch samples, both at once | at least 9.6, at most 14.4 | 14.231 | us | slow_cold, 3sigma of 30 samples | 10.321 | 14.231 | met |
| pulse width at fast and hot with the low supply, coefficient restored and 3 sigma of 30 samples at once | at least 9.6, at most 14.4 | 10.281 | us | fast_hot vdd=3.0, 3sigma of 30 samples | 10.281 | 10.625 | met |
| delay bench: one pulse on each of its two ramps and none between them | at least 2, at most 2 | 2 | pulses | slow_cold | 2 | 2 | met |
| pulse width of the supply bench's chain at 3.0 V, whatever the corner's supply | at least 9.6, at most 14.4 | 13.533 | us | slow_cold | 10.656 | 13.533 | met |
| pulse width of the supply bench's chain at 4.5 V, whatever the corner's supply | at least 9.6, at most 14.4 | 13.428 | us | slow_cold | 10.689 | 13.428 | met |
| bias core's resistor voltage at the end of the start-up run, about 115 mV when running; the level the core settles at, which settle_ms does not judge | at least 60 | 100.24 | mV | slow_cold vdd=3.0 | 100.24 | 125.48 | met |
| lowest level of the one-shot's armed node while the quiescent current is averaged, as a share of vdd; the current counts only if the controller is armed | at least 0.9 | 1 | x vdd | tt | 1 | 1 | met |
| bias core's resistor voltage while the quiescent current is averaged, at its running level (the bias_running_block row); a bias that never started draws almost nothing | at least 80 | 100.24 | mV | slow_cold | 100.24 | 125.48 | met |
| bias block alone, loaded by unit copies: 90% of the final core current after a 100 us supply ramp, and no figure if the core never passes 30 mV | at most 2 | 0.086024 | ms | slow_cold | 0.056951 | 0.086024 | met |
| bias block alone: core resistor voltage at the end of the run. It runs at 100 to 125 mV over the corners, so 80 mV leaves 20% below the lowest while a core that never started sits near 0 mV | at least 80 | 100.24 | mV | slow_cold | 100.24 | 125.48 | met |
| comparator alone: static rising threshold to trip at 0.16 mV/us, its share of the delay budget | at most 8 | 4.5255 | us | slow_cold | 3.9983 | 4.5255 | met |
| comparator alone: rising less falling threshold at sense | at least 5, at most 15 | 8.195 | mV | slow_cold | 8.195 | 10.274 | met |
| one-shot alone: pulse with no empty, ended by its time-out | at least 20, at most 40 | 21.37 | us | fast_hot | 21.37 | 38.529 | met |
| one-shot alone: the time-out with R_t's coefficient restored, since the time-out goes as R_t*C_to | at least 20, at most 40 | 20.218 | us | fast_hot | 20.218 | 39.776 | met |
| one-shot alone: ready to armed | at least 0.5, at most 5 | 1.533 | ms | slow_hot | 1.533 | 1.7781 | met |
| one-shot alone: empty to the pulse's end, in every mismatch sample; a time-out that wins the race with thresh at the pulse's start ends the pulse before empty | at least 2.5, at most 8 | 3.9476 | us | fast_hot vdd=3.0 sample 9 | 3.9476 | 4.1543 | met |
| one-shot alone: exactly one pulse in every mismatch sample | at least 1, at most 1 | 1 | pulses | fast_hot vdd=3.0 sample 1 | 1 | 1 | met |
| the delay row's bench at every corner, printed only | at most 10 | 5.7968 | us | slow_cold | 4.6633 | 5.7968 | met (stretch) |
| the gate_rise row's bench at every corner, printed only | at most 200 | 71.369 | ns | slow_hot | 43.152 | 71.369 | met (stretch) |
| the gate_fall row's bench at every corner, printed only | at most 200 | 45.202 | ns | slow_hot | 34.614 | 45.202 | met (stretch) |
| the quiescent row's bench at every corner, printed only | at most 1.2 | 0.56425 | uA | fast_hot | 0.33579 | 0.56425 | met (stretch) |
| the supply bench at every corner, printed only; the chains run at 3.0 V and 4.5 V whatever the corner's supply | at most 3 | 0.77657 | % | slow_cold | 0.031113 | 0.77657 | met (stretch) |
