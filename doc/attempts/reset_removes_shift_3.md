# reset_removes_shift, attempt 3

Reset switch w=20 l=4 nf=4. `reset_drift` and `leakage` benches on the schematic at vdd 3.0 V: step
1.41 V at tt but 1.03 V at fast_hot, where the reset is shortest (about 4 us), with 0.96 pA of pin
leakage there, at the edge of the `sense_leakage` row. Removing half of the shift at fast_hot needs
about 0.78 kOhm on, so w of 18 to 22 um, which leaks 0.9 to 1.1 pA at ff, 70 C (single-device
operating points), so the row is out of reach without breaking the leakage row.
