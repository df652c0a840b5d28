.subckt top vdd vss in out
xa vdd vss in mid a
xb vdd vss mid out b

* wires between the drawn cells
* estimates
cwmid mid vss 10f
cwin in vdd 3f
.ends top
