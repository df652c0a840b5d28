# Results

Written by `signoff run signoff/blotrig.toml` as its `spec/table.md` in the `.ci/run` of commit f06478a on a clean clone, and copied here unchanged. The comparator and the one-shot are simulated from their extracted layouts and the bias block and the driver from their schematics, although the table's status column reads "on the schematic" for every whole-circuit row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| node-1 voltage at the gate's 50% rising point, node 1 ramping at 20 V/ms from 0 V; offset, hysteresis, delay and input leakage included | at least 144, at most 156 | 151.6 | V | slow_hot, 3sigma of 30 samples | 149.32 | 151.6 | met on the schematic |
| gate pulse width at 50%, into the switch model | at least 9.6, at most 14.4 | 10.557 | us | fast_hot | 10.557 | 13.311 | met on the schematic |
| node 1 crossing its static rising trip level to the gate's 50% point, at 20 V/ms | at most 10 | 4.0934 | us | slow_cold | 4.0934 | 4.0934 | met on the schematic |
| gate 10-90% rise into the switch model (200 pF) | at most 200 | 71.389 | ns | slow_hot | 71.389 | 71.389 | met on the schematic |
| gate 90-10% fall into the switch model (200 pF) | at most 200 | 45.172 | ns | slow_hot | 45.172 | 45.172 | met on the schematic |
| supply current while armed, from a transient, divider excluded | at most 1.2 | 0.41371 | uA | tt | 0.41371 | 0.41371 | met on the schematic |
| supply ramp 0 V to vdd over 100 us; reference current within 90% of its final value | at most 2 | 0.080314 | ms | slow_cold vdd=3.0 | 0.054415 | 0.080314 | met on the schematic |
| gate pulses during the supply ramp and the reference's settling | at least 0, at most 0 | 0 | pulses | tt vdd=3.0 | 0 | 0 | met on the schematic |
| whole circuit on transistors: power-up, node 1 ramped through the threshold and emptied by the switch | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met on the schematic |
| whole circuit on transistors: power-up, node 1 ramped through the threshold and emptied by the switch | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met on the schematic |
| real-number model's pulse width against the transistors' at the same corner | at most 5 | 1.93 | % | fast_hot | 0.9862 | 1.93 | met on the schematic |
| quiescent_stretch | at most 0.6 | 0.41371 | uA | tt | 0.41371 | 0.41371 | met on the schematic (stretch) |
| pulse width change from 3.0 V to 4.5 V | at most 3 | 0.62146 | % | tt | 0.62146 | 0.62146 | met on the schematic (stretch) |
| pulse width over the trip bench's mismatch samples, I_c against I_t and R_t against C_t | at least 9.6, at most 14.4 | 13.621 | us | slow_cold, 3sigma of 30 samples | 10.397 | 13.621 | met on the schematic |
| pulse width with res_xhigh_po's -2.47e-3/K restored on the R_t*C_t part, which ngspice drops | at least 9.6, at most 14.4 | 10.139 | us | fast_hot | 10.139 | 13.746 | met on the schematic |
| first of two ramps, sense lifted by 20 mV before it | at least 144, at most 156 | 147.9 | V | tt vdd=4.5 | 147.9 | 148.02 | met on the schematic |
| second ramp after a transfer, the reset and 30 pA into sense | at least 144, at most 156 | 148.65 | V | fast_hot vdd=3.0 | 148.65 | 149.27 | met on the schematic |
| second trip less first trip; the reset removes the 2.5 V shift, so at least half of it must show | at least 1.25 | 0.69229 | V | fast_hot vdd=3.0 | 0.69229 | 1.2793 | missed on the schematic |
| second trip with charging resumed at once after the transfer | at least 144, at most 156 | 150.37 | V | slow_hot vdd=3.0 | 150.23 | 150.37 | met on the schematic |
| two ramps with charging resumed at once after the transfer: one pulse each | at least 2, at most 2 | 2 | pulses | tt vdd=3.0 | 2 | 2 | met on the schematic |
| supply ramped with node 1 already at 155 V | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met on the schematic |
| open switch: start of one pulse to the next, a time-out and one hold-off | at least 0.5, at most 5.05 | 1.5946 | ms | slow_hot | 1.5946 | 1.7587 | met on the schematic |
| open switch: the pulse ends by its time-out | at least 20, at most 40 | 20.83 | us | fast_hot | 20.83 | 37.649 | met on the schematic |
| current into the sense pin at 1.2 V with the reset switch off | at most 1 | 0.60451 | pA | fast_hot | 0.2468 | 0.60451 | met on the schematic |
| trip bench run past re-arming: exactly one pulse in every mismatch sample | at least 1, at most 1 | 1 | pulses | tt sample 1 | 1 | 1 | met on the schematic |
| pulse width at fast and hot with the low supply, the shortest width of the crossings | at least 9.6, at most 14.4 | 10.579 | us | fast_hot vdd=3.0 | 10.579 | 10.579 | met on the schematic |
| pulse width at fast and hot with the low supply over 30 mismatch samples | at least 9.6, at most 14.4 | 10.401 | us | fast_hot vdd=3.0, 3sigma of 30 samples | 10.401 | 10.733 | met on the schematic |
| pulse width at fast and hot with the low supply, resistor coefficient restored | at least 9.6, at most 14.4 | 10.159 | us | fast_hot vdd=3.0 | 10.159 | 10.159 | met on the schematic |
| pulse width with the resistor coefficient restored and 3 sigma of the 30 mismatch samples, both at once | at least 9.6, at most 14.4 | 14.069 | us | slow_cold, 3sigma of 30 samples | 9.9896 | 14.069 | met on the schematic |
| pulse width at fast and hot with the low supply, coefficient restored and 3 sigma of 30 samples at once | at least 9.6, at most 14.4 | 9.992 | us | fast_hot vdd=3.0, 3sigma of 30 samples | 9.992 | 10.304 | met on the schematic |
| delay bench: one pulse on each of its two ramps and none between them | at least 2, at most 2 | 2 | pulses | slow_cold | 2 | 2 | met on the schematic |
| pulse width of the supply bench's chain at 3.0 V, whatever the corner's supply | at least 9.6, at most 14.4 | 10.579 | us | fast_hot | 10.579 | 13.31 | met on the schematic |
| pulse width of the supply bench's chain at 4.5 V, whatever the corner's supply | at least 9.6, at most 14.4 | 10.555 | us | fast_hot | 10.555 | 13.176 | met on the schematic |
| bias core's resistor voltage at the end of the start-up run, about 115 mV when running; the level the core settles at, which settle_ms does not judge | at least 60 | 100.23 | mV | slow_cold vdd=3.0 | 100.23 | 125.47 | met on the schematic |
| bias block alone, loaded by unit copies: 90% of the final core current after a 100 us supply ramp | at most 2 | 0.069111 | ms | slow_cold | 0.047241 | 0.069111 | met on the schematic |
| comparator alone: static rising threshold to trip at 0.16 mV/us, its share of the delay budget | at most 8 | 4.1006 | us | slow_hot | 3.3238 | 4.1006 | met |
| comparator alone: rising less falling threshold at sense | at least 5, at most 15 | 8.3018 | mV | slow_cold | 8.3018 | 10.661 | met |
| one-shot alone: pulse with no empty, ended by its time-out | at least 20, at most 40 | 38.044 | us | slow_hot | 23.236 | 38.044 | met |
| one-shot alone: ready to armed | at least 0.5, at most 5 | 1.3656 | ms | slow_cold | 1.3656 | 1.9642 | met |
| one-shot alone: empty to the pulse's end, in every mismatch sample; a time-out that wins the race with thresh at the pulse's start ends the pulse before empty | at least 2.5, at most 8 | 4.0702 | us | fast_hot vdd=3.0 sample 1 | 4.0702 | 4.4627 | met |
| one-shot alone: exactly one pulse in every mismatch sample | at least 1, at most 1 | 1 | pulses | fast_hot vdd=3.0 sample 1 | 1 | 1 | met |
| the delay row's bench at every corner, printed only | at most 10 | 4.0934 | us | slow_cold | 2.8767 | 4.0934 | met on the schematic (stretch) |
| the gate_rise row's bench at every corner, printed only | at most 200 | 71.389 | ns | slow_hot | 42.992 | 71.389 | met on the schematic (stretch) |
| the gate_fall row's bench at every corner, printed only | at most 200 | 45.172 | ns | slow_hot | 34.686 | 45.172 | met on the schematic (stretch) |
| the quiescent row's bench at every corner, printed only | at most 1.2 | 0.5615 | uA | fast_hot | 0.33416 | 0.5615 | met on the schematic (stretch) |
| the supply bench at every corner, printed only; the chains run at 3.0 V and 4.5 V whatever the corner's supply | at most 3 | 1.0101 | % | slow_cold | 0.22627 | 1.0101 | met on the schematic (stretch) |
