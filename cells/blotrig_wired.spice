* The capacitors reach the drawn top cell's nets through its instance (ngspice's hierarchical node
* names), so that cells/blotrig.spice holds only what is drawn and is the netlist that LVS compares.
.subckt blotrig_wired vdd vss sense vref gate
xblotrig vdd vss sense vref gate blotrig

* wires between the drawn cells
* Each net's capacitance in the top cell's extraction less the cells' own on their ports, from
* signoff extract signoff/core.toml (make interconnect, tools/interconnect.py).
cwpbias xblotrig.pbias vdd 31.2f
cwnbias xblotrig.nbias vss 41.2f
cwready xblotrig.ready vss 12.5f
cwtrip xblotrig.trip vss 28.8f
cwempty xblotrig.empty vss 28.2f
cwwake xblotrig.wake vss 33.4f
cwclear xblotrig.clear vss 37.3f
cwpulse xblotrig.pulse vss 22.8f
.ends blotrig_wired
