.subckt top out1 diode1
C0 out1 diode1 lots
.ends
