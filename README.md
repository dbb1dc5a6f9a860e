# excess-delay

excess-delay tells you how much timing accuracy you give up when you trust cheap cell and wire delay models at the lowest-supply corner of sky130_fd_sc_hd and sg13g2_stdcell. It is a plain Tcl package, `xd`, that you load into OpenSTA (`sta`). Every reference figure comes from the project's own ngspice 45 runs on the kits' transistor netlists, and the package writes its own Liberty from those runs.

The package holds the kit loader, the Liberty reader and writer, bilinear lookup, the deck runner with its result cache, and the characterisation of every combinational cell of the fixed set and of the mapping cells at every locked corner, with a Yosys mapping check on each written Liberty. The parts not built yet, among them the flip-flops and the wire and path studies, stand in `signoff/pending`.

## Set-up

You need these tools on `PATH`. The CI script installs tcllib and make through apt when a machine lacks them and stops with a message when one of the others is missing.

| tool | used for |
|---|---|
| `tclsh` 8.6 with tcllib (tcltest, sha256, json) | the package, its scripts and its tests |
| `ngspice` 45 | every transistor-level run |
| `sta` (OpenSTA 3.1.0) | reading the kit Liberty inside `xd::load_kit`, and the package's home |
| `yosys` | mapping a small design with each written Liberty, and read by `signoff` |
| `signoff` | the project's sign-off command, which the project needs and never replaces |
| `make` | the two commands below |

The kits are read from `$PDK_ROOT` (default `/opt/pdk`): `sky130A/libs.ref/sky130_fd_sc_hd` and `ihp-sg13g2/libs.ref/sg13g2_stdcell`.

## Commands

| command | what it does |
|---|---|
| `make` | characterises every built cell at every locked corner (sky130 ss_n40C_1v28 and tt_025C_1v80, sg13g2 slow_1p08V_125C), writes `build/liberty/xd_KIT_CORNER.lib` and prints what was measured |
| `make check` | runs every unit test and the characterisation, maps `designs/map_KIT.v` with each written Liberty in Yosys, runs both `signoff run`s whole, then prints `signoff/pending` and fails when an accuracy gate stands on it or when a left-out corner, cell or arc has no row of its own there |
| `make liberty` | copies the Liberty of each signed-off corner into `liberty/`, where it is committed |

`.ci/run` calls `make check`. The three corners are characterised side by side, and each one starts as many ngspice processes as the machine has cores. Set `XD_WORKERS` to change that count.

The sign-off compares the committed Liberty in `liberty/` with the one just built (its `[[rebuilt]]` check), so after a change that moves a table you run `make check`, then `make liberty`, and commit both.

A sign-off run ends in one line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, which holds the cells, arcs, parts and faults of the client's statement of work that are not built yet.

## Use inside sta

```tcl
lappend auto_path /path/to/excess-delay/tcl
package require xd
xd::load_kit sky130 -corner lowest_vdd
xd::characterize -cells sky130_fd_sc_hd__buf_8
```

`xd::load_kit` scans the kit's shipped Liberty files (the `_ccsnoise` ones are skipped), takes the one whose `operating_conditions` carry the lowest supply, reads its thresholds, slew derate and units with the project's own reader, and reads it into `sta`. You can also name a corner, such as `-corner tt_025C_1v80`. An unknown kit, an unknown corner, two files tied at the lowest supply, a header without a threshold and unbalanced braces are errors, and nothing is set or read when one occurs.

`xd::characterize` runs ngspice over the cells at the loaded corner and writes the project's Liberty. It also works in plain `tclsh`, where no library is read into `sta`.

## Measurement

| figure | definition |
|---|---|
| delay | from the input crossing at `input_threshold_pct` to the output crossing at `output_threshold_pct` of the kit header, each of its own edge |
| slew | time between the lower and upper slew thresholds, divided by `slew_derate_from_library` |
| input | a straight ramp over the full swing whose slew, by the definition above, equals the index value |
| load | an ideal capacitor on the output |
| pin capacitance | input charge over the swing, for the rising and the falling input edge, at the middle slew index and the smallest load |
| arcs | every input to every output whose function it can change, found by evaluating the Liberty `function` over all input vectors; a non-unate arc is written as two timing groups, one `positive_unate` and one `negative_unate` |
| side state | each table entry is the slowest sensitising state of the other inputs, and its transition comes from that same state (see Side states below) |
| grid | one table template per arc edge, starting from the kit's index positions of that output, with an index point added wherever bilinear lookup misses a simulated midpoint (along either axis or in a cell) by more than 2 % or 0.8 ps, whichever is larger, at most 12 added points per axis |
| transient step | 1/20 of the expected output transition at that point; two grid corners and the grid centre of the first arc edge of every output are run again at a quarter step, and their delays must agree within 0.5 % |

The 0.8 ps floor of the midpoint rule keeps the same ratio to the 2 ps of the arc bound as 2 % keeps to its 5 %. Without it, a sky130 tt_025C_1v80 buf_8 rising delay that passes through zero at slow input ramps refines without end. The step is tied to the output transition rather than to the input ramp, because the ramp corners are breakpoints and a step tied to a 10 ps ramp over the 280 ns window that a 41 ns output transition at 5 pF needs would take about 10^6 steps. The expected delay and transition come from four corner runs of the point's side state, interpolated in slew and load: the scout's runs of the first state before the screen, with a step of at most 2 ns over 400 ns past the ramp (5 us where the output has not crossed by then), and the screen's own runs of each state after it. The window ends twice the expected delay plus transition after the input crosses its threshold. These choices are recorded in the design review.

An arc edge whose table still misses a midpoint after the added-point bound is a failed table. Its arc is left out of the written Liberty, the cell keeps its other arcs, and the arc stands on the pending list as `xd:arc:CELL/ARC/CORNER` with its measured miss.

### Side states

Each arc edge runs every sensitising side state at the four corners and the centre of its grid first. The grid and its midpoints are then swept only in the states that were slowest at one or more of those five points, and each entry takes the slowest of them. The characterisation prints the screen's result per arc edge (for example `screen D1-Y-neg-rise: 3 states, sweeping A1=1 A2=0 B1=0 C1=0 (slowest at 5 of 5)`), so that a state that the sign-off later finds slower can be traced. The screen runs take their step from the scout and are not reused in the tables.

A failed ngspice run, a failed `.meas` or a non-finite value fails its point. A point that fails is run once more with a five times longer window, and a cell with a point that still fails is left out of the written Liberty and listed by name with its cause. No point is ever filled from a neighbour, a default or a kit table.

Every input of the cell has its own source and every output its own load, and each point sets all of them with `alter`, so one deck carries the points of every arc, state and edge of a cell. Loading `libs.tech/combined/sky130.lib.spice` costs about 8 s, as long as 100 to 150 runs, so a sky130 deck carries up to 2000 points and a batch is split across the workers only where each deck keeps 1000. An sg13g2 deck carries up to 200 points and is split down to 50. sg13g2 decks set `PDK=ihp-sg13g2` and carry the kit's `.spiceinit` beside the deck. Every deck holds only the subcircuit it needs. While one output is measured, the other outputs of the cell carry no load.

## Mapping

`scripts/gate_map.tcl` maps `designs/map_sky130.v` and `designs/map_sg13g2.v` (an adder bit, parity, reductions and a multiplexer) with each written Liberty: `synth`, `dfflibmap` and `abc -liberty`, with sky130_fd_sc_hd__fa_1 as `-dont_use` because ABC warns about a multi-output cell. A run fails when Yosys exits non-zero, prints a warning of its own (lines that it echoes from ABC behind `ABC:` are not its own), leaves an internal cell unmapped or uses a cell that the Liberty does not hold. The designs are combinational until the flip-flops are characterised.

## Results

Three reports in `reports/` hold the figures, each naming the run that made it. Characterisation results gives each cell's arcs, tables, grid, point count and ngspice CPU time and the kit medians that `signoff` measured. Budget gives the time of the characterisation and of the whole CI run on two cores. sky130 lowest-supply corner explains why ss_n40C_1v28 is left out of the sky130 sign-off.

| kit | corner | cells | arcs | delay and transition tables | median error against the kit tables | in the sign-off |
|---|---|---|---|---|---|---|
| sky130 | ss_n40C_1v28 | 6 | 22 | 88 | 29.7 % (bound 25 %) | no, listed on the pending list |
| sky130 | tt_025C_1v80 | 6 | 20 | 80 | 15.3 % | yes |
| sg13g2 | slow_1p08V_125C | 6 | 20 | 80 | 3.5 % | yes |

The cells, arcs, tables and the two signed-off medians come from `.ci/run` under `taskset -c 0,1` on a clean clone of commit 2478cae (2026-12-20), whose two `signoff run`s ended in `SIGNOFF OPEN` with only pending rows open (the flip-flops and the lowest sky130 corner). Every delay and slew table of both signed-off libraries passed `signoff`'s arcs check, which runs ngspice afresh at a grid point and at a point between grid points of each table. The ss_n40C_1v28 median and its arcs check come from a separate run on the same code that the lowest-corner report describes. At tt_025C_1v80 two arcs of sky130_fd_sc_hd__fa_1 are left out, because their transition tables step where the slowest side state changes, and they stand on the pending list with their measured misses.

The gap at ss_n40C_1v28 lies between the kit's tables and ngspice on the kit's plain netlists, with the kit's tables the slower. It is the first finding for the client.

## Files

| folder | contents |
|---|---|
| `tcl/` | the package |
| `kits/` | one descriptor per kit |
| `decks/` | SPICE deck templates |
| `designs/` | the Yosys mapping designs |
| `liberty/` | the committed Liberty of each signed-off corner, equal to the rebuilt one |
| `scripts/` | entry points for `make` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tcltest files (`tclsh tests/all.tcl`), `tests/cases/` for inputs the project writes, `tests/fixtures/` for files taken from elsewhere |
| `doc/` | the design review |
| `reports/` | short committed reports |
| `build/` | everything generated, never committed |
