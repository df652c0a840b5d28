* run at slow_low, 4.5 V, 0 C
.option seed=1 method=gear
.temp 0
.param vdd=4.5
