.subckt blotrig vdd vss sense vref gate
xbias vdd vss pbias nbias ready bias
xcomparator vdd vss sense vref pbias nbias wake clear trip empty comparator
xoneshot vdd vss trip empty ready pbias nbias wake clear pulse oneshot
xdriver vdd vss pulse gate driver

* wires between the drawn cells
* Estimates from the cells' port labels with the cells side by side in signal-flow order, at
* 0.1 fF/um (make interconnect, layout/ports.py).
cwpbias pbias vdd 46f
cwnbias nbias vss 53f
cwready ready vss 28f
cwtrip trip vss 31f
cwempty empty vss 17f
cwwake wake vss 6f
cwclear clear vss 28f
cwpulse pulse vss 26f
.ends blotrig
