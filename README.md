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

Figures are from one whole `.ci/run` on a clean clone of this configuration (`signoff run
signoff/blotrig.toml` and `signoff run signoff/core.toml`). The comparator and the one-shot are
drawn (`layout/core.tcl`) and every bench simulates their extracted netlists with capacitance;
the bias block and the driver are simulated from their schematics. Each row gives its worst corner
of those it is run at. `doc/results.md` is that run's own table, with every row's least and
greatest figure.

| row | limit | worst figure | corner | met | netlist |
|---|---|---|---|---|---|
| trip_voltage | 144 to 156 V | 151.60 V (3 sigma of 30 samples; 149.32 V at the low end) | slow_hot | yes | core extracted |
| pulse_width | 9.6 to 14.4 us | 10.56 us (13.31 us at slow_cold) | fast_hot | yes | core extracted |
| delay | at most 10 us | 4.09 us | slow_cold | yes | core extracted |
| gate_rise | at most 200 ns | 71.4 ns | slow_hot | yes | core extracted |
| gate_fall | at most 200 ns | 45.2 ns | slow_hot | yes | core extracted |
| quiescent | at most 1.2 uA | 0.414 uA | tt | yes | core extracted |
| startup_time | at most 2 ms | 0.080 ms | slow_cold, 3.0 V | yes | core extracted |
| startup_pulses | 0 pulses | 0 at every corner and both supplies | | yes | core extracted |
| fire_once_typical | exactly 1 pulse | 1 | tt | yes | core extracted |
| fire_once | exactly 1 pulse | 1 at every corner | | yes | core extracted |
| model_width | at most 5% | 1.93% (0.99% at slow_cold) | fast_hot | yes | model against core extracted |
| quiescent_stretch (stretch) | at most 0.6 uA | 0.414 uA | tt | yes | core extracted |
| width_supply_stretch (stretch) | at most 3% | 0.62% | tt | yes | core extracted |

The project's own rows hold the review's cases: exactly one pulse in each of 30 mismatch samples
at every corner, the width over those samples (13.62 us at 3 sigma at slow_cold), the width at fast and hot with a
3.0 V supply (10.58 us, 10.40 us at 3 sigma, 10.16 us with the resistor's coefficient restored),
the width with the coefficient restored and 3 sigma of mismatch at once (14.07 us at slow_cold,
9.99 us at fast and hot with 3.0 V, the two closest to a limit), the second trip with charging resumed at once
after the transfer (150.23 to 150.37 V), power-up with node 1 at 155 V, an open switch, the `sense`
pin's leakage (0.60 pA at fast_hot) and one row for each block alone. All are met except
`reset_removes_shift`, which is out of reach. `make crossings` runs each block's
shortest bench at ten corner crossings outside CI and writes `doc/crossings.md`, where every row is
met.

Since that run the silicon estimates take res_xhigh_po's temperature coefficient from the kit's
card at each resistor corner (tc1 of -1.32e-3 to -1.62e-3/K and a small square term, about 25 C).
That moves the coefficient-restored widths above inwards, to 10.37 us at fast and hot with 3.0 V
and 13.59 us at slow_cold before mismatch. The time-out's own estimate is 19.61 us at fast_hot,
under its 20 us limit, and stands in `signoff/pending`. The bias and quiescent benches now fail a
bias core that never starts, and the block benches take their bias from the bias cell. The design
notes give the runs.

Three planted faults, each a patch under `tests/faults/` applied by the sign-off to a copy, must be
caught: the bias start-up injector tied to `pbias` (fails `startup_time`), one device of the
one-shot's I_t stack drawn at a tenth of its length (fails `pulse_width` at slow_cold, and moves the
model's width there from 13.44 to 15.00 us, extracted core, in `signoff sim signoff/blotrig.toml model
--corner slow_cold` of an unpatched and a patched copy), and a capacitor strap on the wrong plate in
the layout script (fails LVS).

The drawn core passes DRC and LVS. Its bounding boxes are 23,445 um² (comparator) and 51,305 um²
(one-shot), 74,750 um² in all.

![core layout](doc/core_layout.png)

## Commands

On a fresh machine with the kit under `$PDK_ROOT`, ngspice 45, Magic, Netgen, KLayout and the
`signoff` command:

    make sim     # draws the core, then simulates the whole circuit at the typical corner
    make test    # rule check of the cells, unit tests, the layout, signoff run on each configuration, pending list

`.ci/run` installs what the tests need and runs `make test`. Its last run, on a clean clone of
commit f06478a, spent 2031 s (34 minutes) in `make test` on 8 cores and ended in SIGNOFF OPEN for
`blotrig` and SIGNOFF PASS for `core`. That is over the 30 minutes that CI aims at. Three quarters of
the simulation time is the `trip` bench's 155 runs (30 mismatch samples at four corners, and 30 at
fast_hot with a 3.0 V supply), each about 59 s on the extracted core.

Further targets: `make layout` (the GDS into `build/layout/`), `make layout-png` (the picture
above, from the built GDS), `make crossings` (about 6 minutes on 8 cores with
`CROSSINGS_JOBS=8`), `make harvest` (the model with the doubler for 200 s of harvest, about 10 s,
written to `doc/harvest.md`), and `make plots` (the datasheet's plots in `doc/plots/` from a
sign-off run's `values.csv`, the model bench's transistor chain at tt and the harvest run). The
plots need matplotlib, which the machine lacks (`python3 -m pip install matplotlib==3.9.2`); CI
does not draw them.

`signoff` is the project's sign-off command, a tool the project needs and does not contain. Its
last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, which lists every row, part and planted fault that is not
met or not built yet.

## Files

| folder | holds |
|---|---|
| `cells/` | one subcircuit a block (`bias`, `comparator`, `oneshot`, `driver`) and the top cell `blotrig` |
| `benches/` | ngspice decks, the board models in `board.spice`, and one bench for each block |
| `layout/` | the Magic script that draws the comparator and the one-shot, and the layout picture's script |
| `signoff/` | the locked limits, the whole circuit's configuration, the drawn core's (`core.toml`), and `pending` |
| `crossings/` | the corner crossings' configuration, run by `make crossings` and never by CI |
| `model/` | the controller, board and doubler models, their testbenches, and the model bench with its decks |
| `tools/`, `tests/` | the cell rule check, the crossings table's, harvest report's and plots' generators, their tests and inputs, and the planted faults |
| `doc/` | the datasheet and its plots, design review, design notes, the recorded results, crossings and harvest run, attempt records, the layout picture |
