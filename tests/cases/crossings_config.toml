include = "tests/cases/crossings_limits.toml"

[[corner]]
name = "slow_low"
process = "ss"
vdd = 4.5
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "fast_high"
process = "ff"
vdd = 3.0
temp = 70
res = "high"
cap = "high"

[[spec]]
name = "crossing_trip_voltage"
figure = "trip.trip_v"
min = 144.0
max = 156.0
unit = "V"

[[spec]]
name = "gate_rise_every_corner"
figure = "edges.rise_ns"
max = 200.0
unit = "ns"
stretch = true

[[spec]]
name = "width_silicon_estimate"
figure = "trip.width_tc_us"
min = 9.6
max = 14.4
unit = "us"
