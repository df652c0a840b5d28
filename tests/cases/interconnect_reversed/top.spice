.subckt top vdd vss in out
xb vdd vss mid out b
xa vdd vss in mid a
.ends top
