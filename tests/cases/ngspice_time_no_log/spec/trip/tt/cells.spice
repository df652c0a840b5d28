.subckt blotrig vdd vss
.ends
