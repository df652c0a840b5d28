* blotrig board: the harvester's node 1, the divider, the reference and the discharge switch.
* These are bench models of parts off the chip, so ideal and behavioural elements are allowed here.

* node-1 storage and the 125:1 divider
* The bottom capacitor is 124 x C11 less about 1 pF of sense pin. The bleed resistors give both
* capacitors the same 1000 s time constant, so the divider has a DC level and does not drift.
.subckt divider node1 sense
c12 node1 0 5.6n
c11 node1 sense 47p
rtop node1 sense 2.1e13
cbottom sense 0 5.827n
rbottom sense 0 1.7e11
.ends divider

* 1.20 V bench reference through 10 kOhm, ramped with the supply
.subckt reference vref params: tramp=100u
vsource source 0 pwl(0 0 {tramp} 1.2)
rsource source vref 10k
.ends reference

* node-1 charging current
* 113 uA into C12 and the divider is 20 V/ms. Charging starts at tstart, stops for tpause after
* each gate pulse (node 1 stands still between the doubler's phase transitions), runs at
* slow_ratio of the rate above vslow until the first pulse, and stops for good above vstop.
.subckt charger node1 gate params: vdd=3.6 ichg=113u tstart=0.5m tpause=2m vslow=1e4 slow_ratio=1 vstop=1e4
venable enable 0 pwl(0 0 {tstart} 0 {tstart+10u} 1)

* pause timer, set while the gate is high
bhold 0 hold i = 1m * (1 - v(hold)) * 0.5 * (1 + tanh((v(gate) - {vdd/2}) / 0.05))
chold hold 0 1n
rhold hold 0 {tpause / 0.693 / 1n}

* set by the first pulse, never cleared
bfired 0 fired i = 1m * (1 - v(fired)) * 0.5 * (1 + tanh((v(gate) - {vdd/2}) / 0.05))
cfired fired 0 1n
rfired fired 0 1e12

* stopped above vstop, latched so that node 1 is not topped up again after a transfer
bstopped 0 stopped i = 1m * (1 - v(stopped)) * 0.5 * (1 + tanh((v(node1) - {vstop}) / 0.2))
cstopped stopped 0 1n
rstopped stopped 0 1e12

bslow slow 0 v = 1 - (1 - {slow_ratio}) * 0.5 * (1 + tanh((v(node1) - {vslow}) / 0.05)) * 0.5 * (1 - tanh((v(fired) - 0.5) / 0.02))
brun run 0 v = v(enable) * v(slow) * 0.5 * (1 - tanh((v(hold) - 0.5) / 0.02)) * 0.5 * (1 - tanh((v(stopped) - 0.5) / 0.02))
bcharge 0 node1 i = {ichg} * v(run)
.ends charger

* discharge switch, transfer inductor, freewheel diode and battery
* gate couples through C13 into the level-shift n-MOSFET, which pulls the 250 V high-side
* p-MOSFET on through 20 kOhm; 1 MOhm and a 10 V zener hold its gate to its source. The series
* diode blocks the path from the battery through L and the p-MOSFET's body diode back into node 1.
* rcore stands for the inductor's core and winding-capacitance loss where L rings with the diodes'
* junction capacitance (about 0.66 MHz) once the freewheel current has ended. 33 kOhm gives a Q near
* 2.7. At 220 kOhm (Q near 18) the ring took a third of the trip bench's time points, and the tt
* run's width moved by 0.25% between the two; with the 10 Ohm winding alone the tank rang at a Q
* near 1200 for milliseconds after power-up, which no real 2.9 mH part does.
.subckt switch gate node1 battery
c13 gate shift 15n
rshift shift 0 1meg
dclamp 0 shift dsignal
xlevel leveldrain shift 0 levelshift
rseries leveldrain pgate 20k
rpull node1 pgate 1meg
dzener pgate node1 dzener10
mhigh drain pgate node1 highside
dblock drain switchnode dfast
dfreewheel 0 switchnode dfast
linductor switchnode inductor_r 2.9m
rinductor inductor_r battery 10
rcore switchnode battery 33k
.ends switch

* level-shift n-MOSFET, 250 V class
* A level-1 channel with the gate-drain capacitance of a reverse-biased junction, so the gate
* charge shows its Miller plateau. cgs and the junction give about 200 pF x vdd of gate charge per
* edge with node 1 at 150 V. ngspice's VDMOS stopped on time steps here when the drain went below
* ground at the end of a pulse.
.subckt levelshift drain gate source
mchannel drain gate source source levelchannel w=1 l=1
cgs gate source 120p
dmiller gate drain dmiller
dbody source drain dbody
.ends levelshift
.model levelchannel nmos level=1 vto=1.2 kp=0.4 lambda=0.01 rd=2 rs=0.5
.model dmiller d is=1e-18 n=50 cjo=10p vj=0.7 m=0.5 fc=0.5
.model dbody d is=1p n=1.1 rs=1 cjo=15p vj=0.8 m=0.5 bv=250 ibv=1u

* high-side p-MOSFET, 250 V class, with its body diode
.model highside vdmos pchan vto=-1.5 kp=1.5 lambda=0.01 rd=1 rs=0.3 rg=5 ksubthres=0.04
+ cgs=250p cgdmax=120p cgdmin=4p a=0.3 is=1p n=1.2 rb=0.5 bv=250 cjo=60p vj=0.8 m=0.5

.model dfast d is=1n n=1.7 rs=0.2 tt=20n cjo=10p vj=0.7 m=0.4 bv=400 ibv=1u
.model dsignal d is=2.5n n=1.75 rs=0.5 tt=5n cjo=4p bv=100 ibv=1u
.model dzener10 d is=1p n=1.2 rs=5 cjo=30p bv=10 ibv=1m

* pulse counter: a ripple counter of the rising crossings of vdd/2 at gate, read as a voltage
.subckt counter gate count params: vdd=3.6
aclock [gate] [clock] threshold
ahigh high logic_one
a0 high clock null null q0 n0 toggle
a1 high n0 null null q1 n1 toggle
a2 high n1 null null q2 n2 toggle
a3 high n2 null null q3 n3 toggle
a4 high n3 null null q4 n4 toggle
aout [q0 q1 q2 q3 q4] [b0 b1 b2 b3 b4] level
bcount count 0 v = v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4)
.model threshold adc_bridge(in_low={vdd/2-0.05} in_high={vdd/2+0.05})
.model logic_one d_pullup
.model toggle d_tff(ic=0)
.model level dac_bridge(out_low=0 out_high=1)
.ends counter
