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

Figures are from the schematic with estimated wire loads, simulated by `signoff run
signoff/blotrig.toml` (the run recorded in `doc/results.md`). Only the typical corner is shown
here; every corner and the pending rows are in `doc/results.md` and `signoff/pending`.

RESULTS_TABLE

## Commands

On a fresh machine with the kit under `$PDK_ROOT`, ngspice 45 and the `signoff` command:

    make sim     # the whole circuit at the typical corner: prints its figures
    make test    # rule check of the cells, unit tests, signoff run on each configuration, pending list

`.ci/run` installs what the tests need and runs `make test`. Its last run took CI_WALL on 8 cores.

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
