kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.6
temp = 27

[[spec]]
name = "pulse_width"
figure = "trip.width_us"
min = 9.6
max = 14.4
unit = "us"

[[spec]]
name = "trip_voltage"
figure = "trip.trip_v"
min = 144.0
max = 156.0
unit = "V"
samples = 30
statistic = "3sigma"

[[spec]]
name = "gate_rise"
figure = "edges.rise_ns"
max = 200.0
unit = "ns"
corners = ["tt"]
