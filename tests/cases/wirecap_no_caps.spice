.subckt top out1 diode1
X0 out1 diode1 device
.ends
