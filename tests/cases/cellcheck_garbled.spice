.subckt garbled vdd vss in out
c1 out vss lots
.ends garbled
