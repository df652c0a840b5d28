.subckt top vdd vss in out
xb vdd vss mid out b
xa vdd vss in mid a
cwin in vdd 3f
cwmid mid vss 10f
.ends top
