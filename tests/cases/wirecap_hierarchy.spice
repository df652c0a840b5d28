* two levels: the device's own capacitance stays in its subcircuit
.subckt device a b c
C0 a b 2.5f
C1 c VSUBS 7f
.ends
.subckt top out1 diode1 vdd
X0 out1 diode1 vdd device
C0 out1 diode1 1.5f
C1 out1 vdd 0.25f
C2 diode1 VSUBS 3e-15
C3 out1 VSUBS 0.002p
C4 diode1 vdd -0.5f
.ends
