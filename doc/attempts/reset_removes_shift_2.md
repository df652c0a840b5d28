# reset_removes_shift, attempt 2

Reset switch w=12 l=4 nf=2, the size kept. `reset_drift` bench on the schematic at tt, vdd 3.0 V:
step 1.01 V. On the extracted core (clean-clone `.ci/run`), the step is 0.69 V at fast_hot, vdd
3.0 V, and at most 1.29 V (slow_hot, 4.5 V) over tt, slow_hot and fast_hot at 3.0 and 4.5 V. The
`sense` pin leaks 0.60 pA at fast_hot, against the 1 pA of the `sense_leakage` row.
