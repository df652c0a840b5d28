.subckt top_wired vdd vss in out
xtop vdd vss in out top

cwin in vdd 3f
cwmid xtop.mid vss 10f
.ends top_wired
