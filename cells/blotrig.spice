.subckt blotrig vdd vss sense vref gate
xbias vdd vss pbias nbias ready bias
xcomparator vdd vss sense vref pbias nbias wake clear trip empty comparator
xoneshot vdd vss trip empty ready pbias nbias wake clear pulse oneshot
xdriver vdd vss pulse gate driver

* wires between the drawn cells
* Each net's capacitance in the top cell's extraction less the cells' own on their ports, from
* signoff extract signoff/core.toml (make interconnect, tools/interconnect.py).
cwpbias pbias vdd 41.0f
cwnbias nbias vss 44.8f
cwready ready vss 6.0f
cwtrip trip vss 18.9f
cwempty empty vss 24.9f
cwwake wake vss 28.1f
cwclear clear vss 32.8f
cwpulse pulse vss 20.3f
.ends blotrig
