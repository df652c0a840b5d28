# blotrig

blotrig is a microwatt trip-and-pulse controller on SKY130 for the unstable Bennet-doubler battery
charger of an electrostatic vibration harvester. It watches the doubler's node 1 through an
off-chip 125:1 capacitive divider, compares the divider tap with a 1.20 V reference, and when node 1
reaches 150 V fires one gate pulse into the external discharge switch. The pulse is timed by a
threshold-triggered relaxation one-shot: a copy of the reference current charges a MIM capacitor
until it reaches the drop of a matched copy across a matched high-resistance poly resistor, so the
pulse's tail is set by R·C and not by the supply. The tail starts only once node 1 has been
emptied, so the transfer through the inductor carries the part of the width that the chip's
passive corners cannot move. Every block is a hand-written SPICE subcircuit on the kit's
g5v0d10v5 devices. A real-number SystemVerilog model of the controller, the board's transfer path
and the Bennet doubler takes its parameters from the blocks at each corner.

The datasheet, with the trip-error and pulse-width budgets and the main curves, is
[doc/datasheet.rst](doc/datasheet.rst).

```
             125:1 divider
 node 1 ──┬── 47 pF ──┬── sense ─────────┐
          │           │                  │      ┌────────────┐  trip   ┌──────────┐  pulse  ┌────────┐
        C12        5.83 nF           ┌───▼──────┤ comparator ├────────►│ oneshot  ├────────►│ driver ├──► gate
        5.6 nF        │    vref ────►│  OTA, gain, latch,     │  empty  │ hold-off,│         └────────┘   │
          │           ⏚              │  empty detector,       ├────────►│ R·C tail,│                      │
          ⏚                          │  reset switch          │◄────────┤ time-out │ wake, clear          │
                                     └───▲────────────────────┘         └────▲─────┘                      │
                                         │ pbias, nbias                      │ ready, pbias, nbias        ▼
                                     ┌───┴───────────────────────────────────┴─┐           C13, level shift,
                                     │ bias: beta multiplier, start-up, ready   │           high-side switch,
                                     └──────────────────────────────────────────┘           2.9 mH, battery
```

| port | direction | function |
|---|---|---|
| `vdd` | supply | 3.0 to 4.5 V |
| `vss` | ground | |
| `sense` | input | divider tap, node 1 / 125 |
| `vref` | input | 1.20 V reference |
| `gate` | output | 0 to vdd pulse into the discharge switch |

## Results

Figures are from one whole `.ci/run` on a clean clone of commit e8170be (`signoff run
signoff/blotrig.toml` and `signoff run signoff/core.toml`), whose table is `doc/results.md`. All
four blocks are drawn
(`layout/core.tcl`) and every bench simulates their extracted netlists with capacitance, with the
wires between the cells from the drawn top cell's extraction (`cells/blotrig_wired.spice`). Each
row gives its worst corner of those it is run at.

| row | limit | worst figure | corner | met | netlist |
|---|---|---|---|---|---|
| trip_voltage | 144 to 156 V | 149.12 to 151.91 V, 3 sigma of 30 samples | slow_cold, slow_hot | yes | extracted |
| pulse_width | 9.6 to 14.4 us | 13.41 us (10.58 us at fast_hot) | slow_cold | yes | extracted |
| delay | at most 10 us | 7.64 us | slow_cold | yes | extracted |
| gate_rise | at most 200 ns | 71.4 ns | slow_hot | yes | extracted |
| gate_fall | at most 200 ns | 45.2 ns | slow_hot | yes | extracted |
| quiescent | at most 1.2 uA | 0.175 uA | tt | yes | extracted |
| startup_time | at most 2 ms | 0.107 ms | slow_cold, 3.0 V | yes | extracted |
| startup_pulses | 0 pulses | 0 at every corner and both supplies | | yes | extracted |
| fire_once_typical | exactly 1 pulse | 1 | tt | yes | extracted |
| fire_once | exactly 1 pulse | 1 at every corner | | yes | extracted |
| model_width | at most 5% | 2.20% (1.26% at its best corner) | tt | yes | model against extracted |
| quiescent_stretch (stretch) | at most 0.6 uA | 0.175 uA | tt | yes | extracted |
| width_supply_stretch (stretch) | at most 3% | 0.96% | tt | yes | extracted |

The quiescent current is half what it was with the first floorplan (0.414 uA), because the bias
core runs at 25 nA a branch and the comparator's latch branch was cut to one unit copy; the
supply-good detector adds about 1 nA. In the model's 200 s harvest run with the ideal doubler the
controller takes 5.81% of the harvested power, against 13.55% before, and 7.16% with 10 pF on the
doubler's diode nodes and the sense pin's leakage at fast_hot (`doc/harvest.md`).

The project's own rows hold the review's cases: exactly one pulse in each of 30 mismatch samples at
every corner, the width over those samples, the width at fast and hot with a 3.0 V supply, the
width with the resistor's coefficient restored and 3 sigma of mismatch at once (14.00 us at
slow_cold and 10.23 us at fast_hot, the two closest to a limit), the second trip with
charging resumed at once after the transfer, power-up with node 1 at 155 V, an open switch, the
`sense` pin's leakage (0.60 pA at fast_hot), a bias core that must be running in the bias and
quiescent benches, and one row for each block alone. The supply supervision has its own rows: the
supply-good levels at every corner and over 30 mismatch samples at slow_cold (rising 2.37 to 2.92 V,
2.96 V at 3 sigma; falling 2.01 to 2.59 V; at least 0.29 V between them), a 10 ms supply ramp to
3.0 V and to 4.5 V with node 1 high, a 1 ms dip to 1.6 V while armed and while pulsing, and outages
to 0 V of 1 ms and 3 ms while armed, each counting pulses at every corner. The outages (`outage`,
both supplies) also hold the supply at which `ready` rises on each return to 2.3 V or more, and a
third (`outage_high`) charges node 1 through the threshold while the supply is off, after which
the one pulse must wait for a new hold-off. `reset_drift` prints the share of a `sense` shift that one reset
removes (28 to 63%), which the datasheet's trip budget uses. The model bench predicts the pulse's tail from the
one-shot's parts measured on their own, and runs the `powerup_high` and `open_switch` stimuli
through the model and the transistors at tt and the hot corners (rows `model_powerup_pulses`,
`model_open_switch_pulses` and `model_open_switch_gap`). The comparator alone is measured over 30
mismatch samples at every corner (`comparator_mismatch`), its noise is estimated at its trip point
(`comparator_noise`), and the bias core's return ratio stays 11.1 dB or more under one
(`bias_loop`); the results page builds the trip budget per corner from those parts. The silicon estimates take
res_xhigh_po's temperature coefficient from the kit's card at each resistor corner. Four rows are
missed and stand in `signoff/pending`: `reset_removes_shift` (0.70 V against at least 1.25 V, out of
reach), `open_switch_timeout_silicon` (19.68 us at fast_hot against at least 20 us),
`oneshot_timeout_silicon` (40.34 us at slow_cold against at most 40 us) and
`comparator_delay_samples` (8.44 us at slow_cold, 3 sigma of 30 samples, against at most 8 us). `make crossings` runs each
block's shortest bench at ten corner crossings outside CI and writes `doc/crossings.md`, whose
figures are from an earlier drawing; it was not run for this one.

Three planted faults, each a patch under `tests/faults/` applied by the sign-off to a copy, must be
caught, and are: the bias start-up injector tied to `pbias` (fails `startup_time`; the drawn bias
block is rebuilt from the patched netlist), one device of the one-shot's I_t stack drawn ten times
wider (fails `pulse_width` at slow_cold), and a capacitor strap on the wrong plate in the layout script (fails LVS).

## Layout

`layout/core.tcl` draws each block from its floorplan in `layout/<cell>.tcl` with the kit's device
generators (`make layout`). A floorplan is a stack of bands in signal-flow order, each band a row of
devices above a channel of metal3 tracks (one net a track) and a row below it, with the logic in
bands of its own. Every matched group is common-centroid with dummies inside one guard ring, and
the script fails when the centroids of a group's matched devices differ. Nets that leave a band
rise on metal2, through a free column beside their devices (a join) or on a spine at the cell's
side. The bias lines run between vss tracks in every cell. All four cells pass DRC and LVS in
`signoff/core.toml`.

The top cell `blotrig` is assembled from the four drawn cells of `cells/blotrig.spice` by
`layout/blotrig.tcl`, in a second Magic run of `make layout` that reads the cells' built GDS. The
comparator and the bias stand above one channel, and the one-shot, turned half a turn so that its
logic band faces the channel, hangs below it with the driver at the far end of the pulse. The
channel holds one metal3 track a net in the floorplan's order: `pbias` and `nbias` between vss
tracks, the logic nets with an empty height between each two, then the wide vdd and vss tracks.
Each port reaches the channel by a metal4 column from one of the cell's own tracks, or leaves the
cell sideways on its track's metal3 into a gap between two cells, where `clear`, `wake` and the
shielded bias lines run on metal4. The script finds each column and exit at run time from the
cell's built shapes and fails when a port has no way out, so a redrawn cell needs no new numbers.
The top cell passes DRC and LVS against `cells/blotrig.spice` in `signoff/core.toml`. The benches
simulate it as `cells/blotrig_wired.spice`, which adds the extracted capacitance of the wires
between the cells on the top cell's own nets.

| cell | size | area |
|---|---|---|
| blotrig | 405.0 x 315.3 um | 127,707 um² |

The wire capacitors of `cells/blotrig_wired.spice` are measured by `make interconnect`: each net's
capacitance in the top cell's flat extraction (`signoff extract`) less what the cells' own
extractions give their ports, so that only the wiring drawn between the cells is counted
(`WRITE=1` writes them into that file). Couplings count as load. The figures are of commit e8170be.

| wire | to | extracted | estimate before |
|---|---|---|---|
| `pbias` | vdd | 31.2 fF | 46 fF |
| `nbias` | vss | 41.2 fF | 53 fF |
| `ready` | vss | 12.5 fF | 28 fF |
| `trip` | vss | 28.8 fF | 31 fF |
| `empty` | vss | 28.2 fF | 17 fF |
| `wake` | vss | 33.4 fF | 6 fF |
| `clear` | vss | 37.3 fF | 28 fF |
| `pulse` | vss | 22.8 fF | 26 fF |

The estimates were port-to-port distances at 0.1 fF/um with the cells side by side. The gaps and
the channel's length add most to `clear` and `wake`, which run from the comparator's outer side to
the far half of the one-shot.

| cell | size | area | before |
|---|---|---|---|
| comparator | 166.8 x 139.2 um | 23,247 um² | 23,445 um² (annealed placement) |
| one-shot | 296.4 x 151.4 um | 44,866 um² | 51,305 um² |
| bias, with the supply-good detector | 218.3 x 139.7 um | 30,493 um² | 19,995 um² without it, at 50 nA a branch |
| driver | 31.3 x 35.8 um | 1,118 um² | not drawn |

The comparator and the one-shot together take 68,113 um², against a target of 45,000 um² (74,750
um² for the annealed placement). The one-shot grew by 5,300 um² when its switched branches took
twice the copies of the halved unit, and the bias block by the supply-good detector and the doubled
core resistor. The target is missed because the matched groups of long devices set the rows' length:
the charge and threshold copies alone are ten units of 23 um in one row.

Wire capacitance of the high-impedance nets, from `make wirecap`: a hierarchical extraction in
which each generated device keeps its own capacitance, so that the figure is the wiring's. The
same measurement was made on the annealed placement of the complete specification, built from
that commit, and on the first floorplan (commit 30d615a). The last column is of commit 3ef7aa6,
with the comparator redrawn for the halved currents.

| net | target | annealed placement | first floorplan | floorplan now |
|---|---|---|---|---|
| `out1` | 15 fF | 29.1 fF | 27.7 fF | 26.7 fF |
| `diode1` | 15 fF | 31.8 fF | 34.3 fF | 34.6 fF |
| `out2` | 15 fF | 25.1 fF | 29.1 fF | 32.7 fF |
| `diode2` | 15 fF | 23.6 fF | 30.1 fF | 36.6 fF |
| `latch` | 15 fF | 42.8 fF | 37.6 fF | 26.7 fF |
| `latchb` | 15 fF | 42.1 fF | 26.8 fF | 17.4 fF |
| `ramp` | 30 fF | 41.0 fF | 23.7 fF | 23.7 fF |
| `thresh` | 30 fF | 35.5 fF | 33.8 fF | 34.0 fF |
| `timeramp` | 30 fF | 37.9 fF | 27.0 fF | 27.0 fF |

`ramp` and `timeramp` meet their targets; the six comparator nets and `thresh` do not. The
comparator's matched groups, now all common-centroid with dummies, are 70 to 120 um wide, and every
one of those nets reaches devices across a whole group. The design notes (floorplan) record each
step and what it gained.

![layout](doc/core_layout.png)

## Placing the macro

`make layout` writes the macro to `build/layout/blotrig.gds` and its abstract to
`build/layout/blotrig.lef` (CLASS BLOCK, 405.02 x 315.31 um). Every pin is on metal5, which no drawn
cell uses: the cells keep their tracks on metal3, their straps on metal2 and metal4, and the MIM
capacitors on metal3, capm and metal4. The supply pins are the two rails that cross the macro over
the channel, reachable at the west and east edges. The abstract obstructs metal1 to metal5 over the
rest of the area. Positions are from the macro's lower left corner, with the cells of commit
824ca82; the script prints the keep-out on every build.

| pin | layer | edge | position | size |
|---|---|---|---|---|
| `vdd` | metal5 | west and east | y 153.97 to 160.92 um | rail across the macro |
| `vss` | metal5 | west and east | y 162.52 to 169.47 um | rail across the macro |
| `sense` | metal5 | north | x 91.33 to 93.33 um | 2 x 2 um |
| `vref` | metal5 | north | x 98.22 to 100.22 um | 2 x 2 um |
| `gate` | metal5 | east | y 136.10 to 138.10 um | 2 x 2 um |

`sense` drops about 25 um from its pin onto the comparator's input pair, and the comparator carries
it on to its hysteresis and empty detector bands. No wire of the chip may cross the keep-out over
the comparator and the two input pins, x 8.90 to 175.74 um and y 171.07 to 315.31 um, on any layer;
the `sense` wire should arrive from the north. `gate` leaves at the east edge, 177 um below and 311
um to the right of `sense`, with the channel's vss tracks and both rails between them, and the chip
should keep the gate wire away from the north edge.

## Simulation time

A CI run must fit 8,000 s of ngspice time, summed over every run's elapsed time, so that it fits a
2-core machine. The clean-clone run of e8170be spent 22,696 s (`make ngspice-time`, printed by `make
test`), with eight simulations at once on 8 cores, and the whole `.ci/run` took 3,066 s. The miss stands in
`signoff/pending` with its five attempts, recorded in the design notes (simulation time). The trip
bench's 155 runs take the most, 8,865 s, against 7,260 s in the clean-clone run of 824ca82, before
each of them started its operating point with gmin stepping.

| configuration | bench | runs | ngspice time |
|---|---|---|---|
| blotrig | trip | 155 | 8,865 s |
| blotrig | model | 4 | 2,216 s |
| blotrig | oneshot_start | 30 | 1,330 s |
| blotrig | comparator_mismatch | 120 | 1,000 s |
| blotrig | reset_drift | 8 | 921 s |
| blotrig | outage | 8 | 893 s |
| blotrig | open_switch | 3 | 804 s |
| blotrig | supply | 4 | 744 s |
| blotrig | delay | 4 | 672 s |
| blotrig | oneshot_block | 4 | 598 s |
| blotrig | comparator_block | 4 | 578 s |
| blotrig | supply_ramp | 8 | 471 s |
| blotrig | dip_armed | 4 | 441 s |
| blotrig | outage_high | 3 | 400 s |
| blotrig | reset_resume | 4 | 381 s |
| blotrig | dip_pulse | 3 | 353 s |
| blotrig | bias_block | 34 | 244 s |
| blotrig | whole | 4 | 210 s |
| blotrig | startup | 8 | 202 s |
| blotrig | trip (fault oneshot_mirror_ratio) | 4 | 190 s |
| blotrig | powerup_high | 3 | 190 s |
| blotrig | startup (fault startup_branch_net) | 8 | 110 s |
| blotrig | quiescent | 4 | 81 s |
| blotrig | bias_loop | 4 | 30 s |
| blotrig | leakage | 2 | 24 s |
| blotrig | comparator_noise | 4 | 12 s |
| blotrig | edges | 4 | 6 s |
| core | oneshot_block | 3 | 376 s |
| core | comparator_block | 3 | 330 s |
| core | bias_block | 3 | 21 s |
| core | edges | 3 | 4 s |
| | total | 457 | 22,696 s |

## Commands

On a fresh machine with the kit under `$PDK_ROOT`, ngspice 45, Magic, Netgen, KLayout and the
`signoff` command:

    make sim     # draws the cells, then simulates the whole circuit at the typical corner
    make test    # rule check of the cells, unit tests, the layout, signoff run on each configuration, pending list, ngspice time

`.ci/run` installs what the tests need and runs `make test`. It then runs the harvest, draws the plots
and writes the results page from the sign-off run it has just made, all into `build/` (`build/harvest.md`,
`build/plots/`, `build/results.md`), so a generator that cannot read its run fails CI while the
committed pages and plots stay as they are.

Further targets: `make layout` (the GDS into `build/layout/`), `make layout-png` (the picture
above, from the top cell's built GDS), `make wirecap` (the wire capacitance of the high-impedance
nets against their targets), `make interconnect` (the wires between the cells from the top cell's
extraction, for `cells/blotrig_wired.spice`), `make ngspice-time` (the table above, from `build/signoff`), `make
crossings` (about 6 minutes on 8 cores with `CROSSINGS_JOBS=8`), `make harvest` (the model with the
doubler for 200 s of harvest, once with its parasitics and once ideal, written to `HARVEST_REPORT`, by default `doc/harvest.md`), `make plots`
(the datasheet's plots in `PLOTS_OUT`, by default `doc/plots/`, from a sign-off run's `values.csv`, the
model bench's transistor chain at tt and the harvest run), and `make results` (the page `OUT`, by
default `doc/results.md`, from the sign-off run under `RUN`, by default `build/signoff`, with
`RUN_COMMAND` and `RUN_REVISION` naming that run). The plots need matplotlib and numpy, which
`.ci/run` installs from Debian (`python3-matplotlib`, `python3-numpy`) for `/usr/bin/python3`; pass
`PYTHON=/usr/bin/python3` where the `python3` first on the path lacks them. The timing diagram
(`timing.png`) needs the block nets `trip`, `pulse`, `empty` and `clear` in the chain's raw file, and
the plots fail without them.

`signoff` is the project's sign-off command, a tool the project needs and does not contain. Its
last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, which lists every row, part and planted fault that is not
met or not built yet.

## Files

| folder | holds |
|---|---|
| `cells/` | one subcircuit a block (`bias` with its supply-good detector, `comparator`, `oneshot`, `driver`), the top cell `blotrig`, and `blotrig_wired`, the top cell with its extracted wires as the benches simulate it |
| `benches/` | ngspice decks, the board models in `board.spice`, and one bench for each block |
| `layout/` | the Magic script that draws the cells and assembles the top cell, one floorplan a cell, the hierarchical extraction for the wire capacitance, and the script of the layout picture |
| `signoff/` | the locked limits, the whole circuit's configuration, the drawn core's (`core.toml`), and `pending` |
| `crossings/` | the corner crossings' configuration, run by `make crossings` and never by CI |
| `model/` | the controller, board and doubler models, their testbenches, and the model bench with its decks |
| `tools/`, `tests/` | the cell rule check, the wire capacitance readers, the crossings table's, harvest report's and plots' generators, their tests and inputs, and the planted faults |
| `doc/` | the datasheet and its plots, design review, design notes, the recorded results, crossings and harvest run, attempt records, the layout picture |
