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
g5v0d10v5 devices.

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

Figures are from the schematic with estimated wire loads, from one whole `signoff run
signoff/blotrig.toml` of this configuration, the one in that `.ci/run`. A row stated at one corner shows that corner, every
other row shows the typical corner. The worst case of every row over all its corners, and the
project's own rows, are in `doc/results.md`, which that run wrote. Nothing here comes from an
extracted layout or from the model, neither of which exists yet (`signoff/pending`).

| row | limit | figure | corner | met | run |
|---|---|---|---|---|---|
| trip_voltage | 144 to 156 V | 150.50 V nominal, 149.23 to 151.87 V at 3 sigma of 30 samples | tt | yes | `trip` bench, schematic |
| pulse_width | 9.6 to 14.4 us | 11.61 us | tt | yes | `trip` bench, schematic |
| delay | at most 10 us | 2.76 us | slow_cold | yes | `delay` bench, schematic |
| gate_rise | at most 200 ns | 71.4 ns | slow_hot | yes | `edges` bench, schematic |
| gate_fall | at most 200 ns | 45.2 ns | slow_hot | yes | `edges` bench, schematic |
| quiescent | at most 1.2 uA | 0.229 uA | tt | yes | `quiescent` bench, schematic |
| startup_time | at most 2 ms | 0.073 ms at 3.0 V, 0.052 ms at 4.5 V | tt | yes | `startup` bench, schematic |
| startup_pulses | 0 pulses | 0 at 3.0 V and at 4.5 V | tt | yes | `startup` bench, schematic |
| fire_once_typical | exactly 1 pulse | 1 | tt | yes | `whole` bench, schematic |
| fire_once | exactly 1 pulse | 1 | tt | yes | `whole` bench, schematic |
| model_width | at most 5% | not built | | no | the model does not exist yet |
| quiescent_stretch (stretch) | at most 0.6 uA | 0.229 uA | tt | yes | `quiescent` bench, schematic |
| width_supply_stretch (stretch) | at most 3% | 3.60% | tt | no | `supply` bench, schematic |

## Commands

On a fresh machine with the kit under `$PDK_ROOT`, ngspice 45 and the `signoff` command:

    make sim     # the whole circuit at the typical corner: prints its figures
    make test    # rule check of the cells, unit tests, signoff run on each configuration, pending list

`.ci/run` installs what the tests need and runs `make test`. Its last run, on a clean clone, took 1657 s (28 minutes) on 8 cores and ended in SIGNOFF OPEN.

`signoff` is the project's sign-off command, a tool the project needs and does not contain. Its
last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in `signoff/pending`, which lists every row, part and planted fault that is not
met or not built yet.

## Files

| folder | holds |
|---|---|
| `cells/` | one subcircuit a block (`bias`, `comparator`, `oneshot`, `driver`) and the top cell `blotrig` |
| `benches/` | ngspice decks, the board models in `board.spice`, and one bench for each block |
| `signoff/` | the locked limits, the configuration with the project's own rows, and `pending` |
| `tools/`, `tests/` | the rule check of the cells and its tests, with its inputs in `tests/cases/` |
| `doc/` | design review, design notes and the recorded results |
