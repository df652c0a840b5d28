.subckt top_wired vdd vss in out
xtop vdd vss in out top

* wires between the drawn cells
* estimates
cwmid xtop.mid vss 10f
cwin in vdd 3f
.ends top_wired
