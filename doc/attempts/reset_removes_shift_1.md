# reset_removes_shift, attempt 1

Reset switch w=6 l=4 (the first cut's size), with `clear` running from `empty` to the pulse's end.
`reset_drift` bench on the schematic at tt, vdd 3.0 V (`signoff sim` of a copy of the project with
that switch): first trip 148.01 V, second trip 148.59 V, step 0.58 V against at least 1.25 V.
