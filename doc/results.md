# Results

Written by `signoff run signoff/blotrig.toml` as its `spec/table.md` (schematic, every corner of each row) in a `.ci/run` on a clean clone, and copied here unchanged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| node-1 voltage at the gate's 50% rising point, node 1 ramping at 20 V/ms from 0 V; offset, hysteresis, delay and input leakage included | at least 144, at most 156 | 152.03 | V | slow_hot, 3sigma of 30 samples | 149.23 | 152.03 | met on the schematic |
| gate pulse width at 50%, into the switch model | at least 9.6, at most 14.4 | 10.353 | us | fast_hot | 10.353 | 12.784 | met on the schematic |
| node 1 crossing its static rising trip level to the gate's 50% point, at 20 V/ms | at most 10 | 2.7558 | us | slow_cold | 2.7558 | 2.7558 | met on the schematic |
| gate 10-90% rise into the switch model (200 pF) | at most 200 | 71.421 | ns | slow_hot | 71.421 | 71.421 | met on the schematic |
| gate 90-10% fall into the switch model (200 pF) | at most 200 | 45.248 | ns | slow_hot | 45.248 | 45.248 | met on the schematic |
| supply current while armed, from a transient, divider excluded | at most 1.2 | 0.22914 | uA | tt | 0.22914 | 0.22914 | met on the schematic |
| supply ramp 0 V to vdd over 100 us; reference current within 90% of its final value | at most 2 | 0.07375 | ms | slow_cold vdd=3.0 | 0.050764 | 0.07375 | met on the schematic |
| gate pulses during the supply ramp and the reference's settling | at least 0, at most 0 | 0 | pulses | tt vdd=3.0 | 0 | 0 | met on the schematic |
| whole circuit on transistors: power-up, node 1 ramped through the threshold and emptied by the switch | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met on the schematic |
| whole circuit on transistors: power-up, node 1 ramped through the threshold and emptied by the switch | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met on the schematic |
| real-number model's pulse width against the transistors' at the same corner | at most 5 |  | % |  |  |  | not measured |
| quiescent_stretch | at most 0.6 | 0.22914 | uA | tt | 0.22914 | 0.22914 | met on the schematic (stretch) |
| pulse width change from 3.0 V to 4.5 V | at most 3 | 3.5985 | % | tt | 3.5985 | 3.5985 | missed on the schematic (stretch) |
| pulse width over the trip bench's mismatch samples, I_c against I_t and R_t against C_t | at least 9.6, at most 14.4 | 10.903 | us | tt, 3sigma of 30 samples | 10.903 | 11.986 | met on the schematic |
| pulse width with res_xhigh_po's -2.47e-3/K restored on the R_t*C_t part, which ngspice drops | at least 9.6, at most 14.4 | 9.947 | us | fast_hot | 9.947 | 13.197 | met on the schematic |
| first of two ramps, sense lifted by 20 mV before it | at least 144, at most 156 | 148 | V | tt vdd=4.5 | 148 | 148.01 | met on the schematic |
| second ramp after a transfer, a reset window and 30 pA into sense | at least 144, at most 156 | 150.22 | V | tt vdd=3.0 | 150.21 | 150.22 | met on the schematic |
| second trip less first trip; the reset removes the 2.5 V shift, so at least half of it must show | at least 1.25 | 2.208 | V | tt vdd=3.0 | 2.208 | 2.2145 | met on the schematic |
| supply ramped with node 1 already at 155 V | at least 1, at most 1 | 1 | pulses | tt | 1 | 1 | met on the schematic |
| open switch: start of one pulse to the next, a time-out and one hold-off | at least 0.5, at most 5.05 | 1.6208 | ms | tt | 1.6208 | 1.6208 | met on the schematic |
| open switch: the pulse ends by its time-out | at least 20, at most 40 | 28.918 | us | tt | 28.918 | 28.918 | met on the schematic |
| current into the sense pin at 1.2 V with the reset switch off | at most 1 | 0.51626 | pA | slow_hot | 0.41108 | 0.51626 | met on the schematic |
| bias block alone, loaded by unit copies: 90% of the final core current after a 100 us supply ramp | at most 2 | 0.066411 | ms | slow_cold | 0.043116 | 0.066411 | met on the schematic |
| comparator alone: static rising threshold to trip at 0.16 mV/us, its share of the delay budget | at most 8 | 3.4876 | us | slow_hot | 2.4347 | 3.4876 | met on the schematic |
| comparator alone: rising less falling threshold at sense | at least 5, at most 15 | 13.361 | mV | slow_hot | 10.508 | 13.361 | met on the schematic |
| one-shot alone: pulse with no empty, ended by its time-out | at least 20, at most 40 | 23.484 | us | slow_cold | 23.484 | 34.119 | met on the schematic |
| one-shot alone: ready to armed | at least 0.5, at most 5 | 1.2793 | ms | slow_cold | 1.2793 | 1.8359 | met on the schematic |
| the delay row's bench at every corner, printed only | at most 10 | 2.7876 | us | slow_hot | 1.1157 | 2.7876 | met on the schematic (stretch) |
| the gate_rise row's bench at every corner, printed only | at most 200 | 71.421 | ns | slow_hot | 42.847 | 71.421 | met on the schematic (stretch) |
| the gate_fall row's bench at every corner, printed only | at most 200 | 45.248 | ns | slow_hot | 34.734 | 45.248 | met on the schematic (stretch) |
| the quiescent row's bench at every corner, printed only | at most 1.2 | 0.32485 | uA | fast_hot | 0.17686 | 0.32485 | met on the schematic (stretch) |
| the supply bench at every corner, printed only; the chains run at 3.0 V and 4.5 V whatever the corner's supply | at most 3 | 125.02 | % | fast_hot | 1.5381 | 125.02 | missed on the schematic (stretch) |
