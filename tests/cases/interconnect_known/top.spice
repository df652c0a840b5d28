.subckt top vdd vss in out
xa vdd vss in mid a
xb vdd vss mid out b
.ends top
