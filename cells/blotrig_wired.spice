* The capacitors reach the drawn top cell's nets through its instance (ngspice's hierarchical node
* names), so that cells/blotrig.spice holds only what is drawn and is the netlist that LVS compares.
.subckt blotrig_wired vdd vss sense vref gate
xblotrig vdd vss sense vref gate blotrig

* wires between the drawn cells
* Each net's capacitance in the top cell's extraction less the cells' own on their ports, from
* signoff extract signoff/core.toml (make interconnect, tools/interconnect.py).
cwpbias xblotrig.pbias vdd 41.0f
cwnbias xblotrig.nbias vss 44.8f
cwready xblotrig.ready vss 6.0f
cwtrip xblotrig.trip vss 18.9f
cwempty xblotrig.empty vss 24.9f
cwwake xblotrig.wake vss 28.1f
cwclear xblotrig.clear vss 32.8f
cwpulse xblotrig.pulse vss 20.3f
.ends blotrig_wired
