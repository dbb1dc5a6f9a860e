# excess-delay

excess-delay tells you how much timing accuracy you give up when you trust cheap cell and wire delay models at the lowest-supply corner of sky130_fd_sc_hd and sg13g2_stdcell. It is a plain Tcl package, `xd`, that you load into OpenSTA (`sta`). Every reference figure comes from the project's own ngspice 45 runs on the kits' transistor netlists, and the package writes its own Liberty from those runs.

The package holds the kit loader, the Liberty reader and writer, bilinear lookup, the deck runner with its result cache, and the characterisation of every cell of the fixed set and of the mapping cells at every locked corner, flip-flops with their setup, hold, recovery, removal and pulse-width tables included, with a Yosys mapping check on each written Liberty and a gate on the constraint tables. It also holds the linear cell fit, `xd::cell_fit`, with its ngspice playback and the cell-model study, the RC net writer `xd::net`, which writes a uniform ladder or a seeded tree as SPEF, the moment engine `xd::moments`, the wire models of `xd::wire_delay`, the wire study with its held-out gate and the histograms of `xd::report`, and the whole-path correlation `xd::correlate` with its path gate. The parts not built yet stand in `signoff/pending`.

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

The kits are read from `$PDK_ROOT` (default `/opt/pdk`): `sky130A/libs.ref/sky130_fd_sc_hd` and `ihp-sg13g2/libs.ref/sg13g2_stdcell`. The routing layers of the generated trees are read from the flow platforms under `$FLOW_HOME` (default `/opt/orfs/flow`): `platforms/sky130hd/setRC.tcl` and `platforms/ihp-sg13g2/setRC.tcl`.

## Commands

| command | what it does |
|---|---|
| `make` | runs `make release`, then the cell-model study, the wire study and the path report, and writes `reports/cell_models.md`, `reports/wires.md` and `reports/paths.md` |
| `make release` | characterises every table of every built cell at every locked corner (sky130 ss_n40C_1v28 and tt_025C_1v80, sg13g2 slow_1p08V_125C) into `build/liberty/xd_KIT_CORNER.lib`, copies the signed-off corners into `liberty/`, runs the constraint gate, both `signoff run`s whole and the pending check, and writes `reports/characterization.md` with the sha256 of each committed Liberty beside its sign-off verdict |
| `make check` | runs every unit test, compares each committed Liberty with the sha256 that the release run recorded, runs the characterisation of the CI sample, maps `designs/map_KIT.v` with each written Liberty in Yosys, checks that the committed Liberty holds no constraint table that CI leaves unsearched (see Flip-flops), reads every SPEF of the SPEF gate into `sta` (see Nets), asks every wire model for a node of the client's ladder inside `sta` (see Wire models), runs the held-out wire gate and the CI sample of the wire study and prints their histograms inside `sta` (see Wire study), correlates each kit's path with ngspice inside `sta` and gates it (see Path correlation), runs both `signoff run`s whole, plays back the two sample arcs of `scripts/playback_sample.tcl` inside `sta`, then prints `signoff/pending` and fails when an accuracy gate stands on it or when a left-out corner, cell or arc has no row of its own there |
| `make study` | fits and plays back every delay arc of the cell-model study (see Cell models) |
| `make study-wires` | runs every wire model on the whole net set against ngspice and writes `reports/wires.md` (see Wire study) |
| `make recommend` | runs the wire study and writes its choice into `tests/cases/recommended.tcl`, to be committed in a commit of its own |
| `make paths` | correlates each kit's path with ngspice at sky130 ss_n40C_1v28 and tt_025C_1v80 and sg13g2 slow_1p08V_125C, gates it at 10 %, reads each written SDF back and reports the other calculators and the shipped Liberty (see Path correlation) |
| `make paths-report` | runs the path gate and writes `reports/paths.md` |
| `make step-proof` | runs the wire runs of the CI nets and four more trees again at a step ten times finer and writes `reports/wire_step.md` (see Reference runs) |
| `make liberty` | copies the Liberty of each signed-off corner into `liberty/`, where it is committed with the record of `make release` |
| `make subset` | writes `build/committed/`, the part of the committed Liberty that the sign-off's `[[rebuilt]]` check compares with the build: all of it, or with `SAMPLE=tests/cases/ci_sample.tcl` exactly the sample's tables |
| `make bench` | times the moment engine on trees and ladders of about 10^2 to 10^5 nodes and the wire models on trees of about 10^2 to 10^4 nodes (see Nets and Wire models) |

`.ci/run` calls `make check`. The three corners are characterised side by side, and each one keeps as many ngspice workers as the machine has cores. Set `XD_WORKERS` to change that count, and `XD_CACHE` to keep the result cache in another folder than `build/cache` (an empty one makes every run afresh). Each cache entry holds a sha256 of its status and measurements, and an entry whose checksum, layout or key does not match is run again. A deck whose transient window holds more than 10^6 of its steps fails at once without running ngspice, because such a deck carries a unit error and would run for hours.

Each worker keeps one ngspice session open per cell (`ngspice -p` on the cell's deck), which loads the device models once and takes every round of the cell's runs as `alter`, `tran` and `meas` commands on its input. A sky130 process spends about 6 s loading its models, so this saves most of a cell's loads. The cache key of a session's job covers the deck, its files and every command sent.

The whole characterisation does not fit the 60 minutes that CI may take on two cores, so `make check` characterises the table-level sample that `tests/cases/ci_sample.tcl` names. At each signed-off corner it holds every built cell with a fixed list of its delay and transition tables, and at sky130 ss_n40C_1v28, which stands outside the sign-off, the tables of the arcs that the sky130 path of path correlation passes through. A table is named by its arc and its Liberty group:

```tcl
sky130_fd_sc_hd__a2111oi_1 {
    {D1-Y-neg cell_rise} {D1-Y-neg rise_transition} {D1-Y-neg cell_fall} {D1-Y-neg fall_transition}
}
```

The arc is the related pin, the output and the sense (`pos`, `neg`) or timing type (`rising_edge`, `clear`), with the state suffix of a `when` group (`RESET_B-Q-clear-CLK0D1`). A sampled cell is scouted and screened in every arc, so its arcs split into the same `when` groups as in a whole build, and only the sampled tables' grids are swept. CI builds no constraint table and runs no constraint search. `scripts/choose_sample.tcl` writes the sample from the costs that a `make release` run measured (`reports/ci_sample.md`): each signed-off cell keeps its cheapest arc, and the cheapest other arcs follow while the sample's ngspice CPU, scaled to the slowest run on record, stays within 2,400 s. Tables are never chosen by whether they pass.

`make release` ties the committed Liberty to a gated whole build. Its record in `reports/characterization.md` gives each committed file's sha256 beside the verdict of its sign-off, and `make check` fails when a committed file's sha256 differs from it. After a change that moves a table, you run `make release` and commit the Liberty together with the record. In CI, the sign-off's `[[rebuilt]]` check compares the CI build with the sample's subset of the committed Liberty, which `scripts/liberty_subset.tcl` writes.

A sign-off run ends in one line. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, which holds the cells, arcs, parts and faults of the client's statement of work that are not built yet.

## Use inside sta

```tcl
lappend auto_path /path/to/excess-delay/tcl
package require xd
xd::load_kit sky130 -corner lowest_vdd
xd::characterize -cells sky130_fd_sc_hd__buf_8
```

`xd::load_kit` scans the kit's shipped Liberty files (the `_ccsnoise` ones are skipped), takes the one whose `operating_conditions` carry the lowest supply, reads its thresholds, slew derate and units with the project's own reader, and reads it into `sta`. You can also name a corner, such as `-corner tt_025C_1v80`. An unknown kit, an unknown corner, two files tied at the lowest supply, a header without a threshold and unbalanced braces are errors, and nothing is set or read when one occurs. A header without `slew_derate_from_library` takes the Liberty default of 1.0, and `xd::load_kit` prints a line that says so.

Every `xd::` command registers its usage with OpenSTA, so inside `sta`, after `package require xd`, `help xd::*` lists the package's commands with their options, as `help report_checks` does for OpenSTA's own. You can also ask for one command, for example `help xd::correlate`. In plain `tclsh` the package loads without registering any help.

`xd::characterize` runs ngspice over the cells at the loaded corner and writes the project's Liberty. It also works in plain `tclsh`, where no library is read into `sta`. A cell that the kit's Liberty, netlist or LEF does not hold is an error that names the cell and the file searched. It is raised before any deck runs, and nothing is written.

### Reading other Liberty files

The reader takes any Liberty file that OpenSTA takes, bus pins such as `pin (A_ADDR[7:0])` and `pin (A_ADDR[3])` included, whose group keeps the bracketed name. A file that it cannot parse is an error naming the file and line. `tclsh scripts/scan_liberty.tcl ?-workers N? ?FILE ...?` reads every shipped Liberty file under `$PDK_ROOT/*/libs.ref/*/lib` (or the files named) as `xd::load_kit` does, parses each one whole, and prints a table per library with every failure. It runs on demand and not in CI.

| library | files | parsed | failed |
|---|---|---|---|
| sg13g2_io | 7 | 7 | 0 |
| sg13g2_sram | 84 | 84 | 0 |
| sg13g2_stdcell | 6 | 6 | 0 |
| sky130_fd_io | 627 | 587 | 40 |
| sky130_fd_sc_hd | 18 | 18 | 0 |
| sky130_sram_macros | 10 | 10 | 0 |

The table comes from `tclsh scripts/scan_liberty.tcl -workers 4` on commit a7f69cf, which took 80 s. The 40 files that fail are sky130_fd_io macros (`top_pwrdetv2` and `top_sio_macro`) whose header comment closes early and is followed by a bare `*` line. The reader stops at line 19 and OpenSTA 3.1.0 at line 18 with a syntax error, so the files are broken as shipped.

```tcl
xd::cell_fit sky130_fd_sc_hd__a2111oi_1 -arc {D1 Y rise} -home_slew 2
xd::cell_fit sky130_fd_sc_hd__a2111oi_1 -arc {D1 Y rise} -home_slew 2 -playback
```

`xd::cell_fit` fits the linear cell models to one arc of the loaded corner's shipped table and prints their error, and with `-playback` it runs the arc in ngspice as well (see Cell models).

```tcl
xd::net ladder -sections 4 -r 2k -c 40f
xd::net tree -seed 7 -sinks 5
xd::moments
```

`xd::net` writes an RC net as SPEF with a Verilog netlist beside it, and `xd::moments` prints the moments of the net written last or of the one it names (see Nets).

## Measurement

| figure | definition |
|---|---|
| netlist | the kit's SPICE netlist of each cell, as the kit ships it. The sky130 netlists carry no diffusion areas or perimeters and no layout capacitance, so every sky130 ngspice figure, and the project's sky130 Liberty, is faster than the cells as laid out. The sg13g2 netlists carry their diffusion areas and perimeters |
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

Where one arc edge sweeps two or more states, the slowest of them changes across the grid and the transition table, which follows the slowest delay's state, would step where it changes. Such an arc is written as one timing group per swept state, each with a `when` condition of that state (for example `when : "!A&B"` for the CIN to COUT arc of sky130_fd_sc_hd__fa_1) and tables of its own, whose grids are refined separately. An arc whose edges sweep one state each keeps one timing group.

A failed ngspice run, a failed `.meas` or a non-finite value fails its point. A point that fails is run once more with a five times longer window, and a cell with a point that still fails is left out of the written Liberty and listed by name with its cause. No point is ever filled from a neighbour, a default or a kit table.

Every input of the cell has its own source and every output its own load, and each point sets all of them with `alter`, so one deck carries the points of every arc, state and edge of a cell. Loading `libs.tech/combined/sky130.lib.spice` costs about 8 s, as long as 100 to 150 runs, so a sky130 deck carries up to 2000 points and a batch is split across the workers only where each deck keeps 1000. An sg13g2 deck carries up to 200 points and is split down to 50. sg13g2 decks set `PDK=ihp-sg13g2` and carry the kit's `.spiceinit` beside the deck. Every deck holds only the subcircuit it needs. While one output is measured, the other outputs of the cell carry no load.

## Flip-flops

The flip-flops (sky130_fd_sc_hd__sdfxtp_1 and __dfxtp_1, sg13g2_dfrbp_1) are written with an `ff` group whose `next_state`, `clocked_on` and `clear` come from the kit's function, and with `clock : true` on the clock pin. Their arcs are found from that group: the rising clock edge reaches every output (`rising_edge`, with a rising and a falling table), and a clear reaches Q as `clear` and Q_N as `preset`, as the kits write them.

Each clock arc point first loads the opposite state with a fast clock edge, then sets the side inputs and makes the measured clock edge. The loaded output is given twice its expected delay plus transition at the fastest slew to settle, and the latches twice that at the smallest load. A clear arc point loads a 1 the same way and then asserts the clear. Its side states are the clock and data levels during the clear, and the slowest of them changes across the grid, so each swept state gets its own timing group with a `when` condition (for example `when : "!CLK&D"`) and a smooth table. Flip-flop decks set `trtol=1`, because their latch nodes switch much faster than a loaded output: with ngspice's default of 7, a sg13g2_dfrbp_1 clock-to-output delay at 0.3 pF moved 1.03 % at a quarter step, and with 1 it moved 0.002 %, in the runs of 2026-12-20 that the design review's fifth table records.

### Constraints

| table | offset searched | a run passes when |
|---|---|---|
| setup (`setup_rising`) | data edge before the clock edge | the output ends at the new state |
| hold (`hold_rising`) | data edge after the clock edge, with the other level loaded first | the output ends at the old state |
| recovery (`recovery_rising`) | release of the clear before the clock edge | the output ends at the clocked state |
| removal (`removal_rising`) | release of the clear after the clock edge | the output stays cleared |
| minimum pulse width (`min_pulse_width`) | width between the two threshold crossings of a clock pulse (high and low) or a clear pulse | the output ends at the captured or cleared state |

An output "ends at" a state when it is within 10 % of the supply from that rail at the end of the run. Where the output changes, its delay from the clock (or clear) edge must also be at most 1.1 times the delay at the relaxed end of the bracket. Each search runs the relaxed end first and then the tight end, and the point fails when the two agree. The bracket spans both ramps and twice the expected delay plus transition on each side of zero (a pulse runs from zero to its ramp and that margin), and the search halves it a fixed number of times, until at most 0.5 ps is left. The table takes the smallest offset that passed. A pulse too short to reach the far rail keeps both ramp slopes and peaks below the rail.

The tables are indexed by clock slew (`related_pin_transition`) and the constrained pin's slew (`constrained_pin_transition`) at the kit's constraint index positions, and a pulse-width table by the pulsed pin's slew. Every entry is the largest value over the pin's sensitising states: the scan select of sdfxtp_1 is searched storing either level. The watched output carries its smallest load index. A search steps at a tenth of the expected clock-to-output delay, and once per cell the first search is repeated at a quarter step and must agree within 2.5 % or 1 ps.

The grid is the kit's constraint index positions, and the geometric middle of every grid cell (of every interval, for a pulse width) is searched too. A table whose bilinear lookup misses a searched middle by more than 3 % or 1.2 ps, whichever is larger, is left out with its timing group and stands on the pending list as `xd:arc:CELL/TABLE/CORNER` (for example `xd:arc:sg13g2_dfrbp_1/D-setup_rising-rise/slow_1p08V_125C`) with its measured miss. The rule is three fifths of the gate below rather than the arcs' 2 % or 0.8 ps, because a search's value moves by a picosecond or two with its step and resolution: near the 1.1 limit the delay grows slowly with the offset. The grid is not refined, because the rounds that refinement would take do not fit the CI budget (see the design review).

A middle is searched in a narrow bracket around the grid table's value (half that table's spread on each side, at least 20 ps), after a reference run at the relaxed end of the full bracket that gives the relaxed delay. Where the narrow bracket misses the crossing, the point is searched again in the full bracket.

`make release` then runs `scripts/gate_constraints.tcl` on the signed-off corners. It searches every written constraint table again at two fixed slew pairs that no grid choice sees: a third of the way into the first interval and two thirds into the last, on a log scale, crossed between the two axes. The searches use the full bracket and a 0.1 ps resolution, and the gate fails when a written value misses its search by more than 5 % or 2 ps, whichever is larger, or when a search fails. In `make check`, whose sample builds no constraint table, the gate fails when the committed Liberty holds a constraint table, because no search in CI would cover it.

## Mapping

`scripts/gate_map.tcl` maps `designs/map_sky130.v` and `designs/map_sg13g2.v` (an adder bit, parity, reductions, a multiplexer and a few registers) with each written Liberty: `synth`, `dfflibmap` and `abc -liberty`, with sky130_fd_sc_hd__fa_1 as `-dont_use` because ABC warns about a multi-output cell. The sky130 registers have no reset and must map to sky130_fd_sc_hd__dfxtp_1, and the sg13g2 registers clear on `reset_n` and must map to sg13g2_dfrbp_1. A run fails when Yosys exits non-zero, prints a warning of its own (lines that it echoes from ABC behind `ABC:` are not its own), leaves an internal cell unmapped, uses a cell that the Liberty does not hold, or maps no register to the kit's flip-flop.

## Cell models

`xd::cell_fit CELL -arc {PIN OUTPUT rise|fall ?SENSE?} -home_slew N ?-loads {I J}? ?-slope_row M? ?-playback?` fits the two cheap models of the statement of work to the `cell_rise` or `cell_fall` table of one arc of the loaded corner's shipped Liberty:

| model | delay |
|---|---|
| linear | D(C) = D0 + k (C - C0), through loads I and J of the home slew row N |
| linear with slope term | D(S, C) = D0 + k (C - C0) + s (S - S0), where s comes from row N and row M at load C0 |

N, I, J and M are 0-based index positions. The loads default to the first and last of the row, and the slope row to N+1 (N-1 when N is the last row). The table is read with the project's Liberty reader from the arc's unconditional timing group, and its slew and load axes are taken from the template's `variable_1` and `variable_2`, never from their order. Where a pin has two unconditional groups to one output, as sky130_fd_sc_hd__mux2i_2 S to Y has, you give the sense as a fourth word, for example `{S Y rise negative_unate}`.

The command prints D0 in ps, k in ps/fF and s, and then, per slew row, the worst and median error of each variant against bilinear lookup of the shipped table at every grid load and at the geometric midpoint of every pair of adjacent loads. An error is the model minus the reference. The worst is the signed error of largest magnitude, picked in % and in ps apart, and the median is taken of the magnitudes. The rows that a variant saw are marked, and its summary covers only the rows it never saw. The same figures are returned as a dict. No kit loaded, an unknown cell, a pin or output without the arc, an edge word other than rise or fall, an index past the last one (the last one itself works), two equal loads and a table with a single load point are errors, and nothing is printed when one occurs.

### Playback

OpenSTA ignores the slope terms of a `generic_cmos` Liberty and propagates a zero slew, and Yosys reads no delays, so no tool times these models. With `-playback` the command runs the arc in ngspice instead, through the characterisation's deck template (`decks/arc.sp`), runner and cache, at the load midpoints of every slew row of the shipped table. Each point runs every side state that the characterisation swept for that arc edge, as the summary beside the written Liberty records them, and takes the slowest, just as a table entry does. A kit's `non_unate` group is played back in the states of both senses. Per variant and row, the command prints the worst error against ngspice of four models:

| column | model |
|---|---|
| shipped fit | the fit of the shipped table, which is what you give up by trusting it at this corner |
| own fit | the same fit through the project's own ngspice points at the same slews and loads |
| shipped table | bilinear lookup of the shipped table |
| own table | bilinear lookup of the project's Liberty, `build/liberty/xd_KIT_CORNER.lib` |

A run that fails is run once more with a five times longer window, as in the characterisation. A point whose run still fails is listed with its cause and gets no figure. On sky130 one arc's playback is one ngspice process. The corner must have been characterised first (`make`), and the command says so when the project's Liberty of the corner stands outside the sign-off.

`make check` plays back sky130_fd_sc_hd__a2111oi_1 `{D1 Y rise}` at ss_n40C_1v28 and sg13g2_a221oi_1 `{A1 Y fall}` at slow_1p08V_125C inside `sta`, prints their tables, and fails on an error or a failed point.

### Cell-model study

`make` runs `scripts/study_cells.tcl`, which fits and plays back every delay arc of the fixed combinational cells and both buf_8 cells (38 arcs on sky130, 30 on sg13g2) at sky130 ss_n40C_1v28 and tt_025C_1v80 and at sg13g2 slow_1p08V_125C, with home slew index 2. It writes `reports/cell_models.md`: per kit, corner and model the median and worst error, a histogram of the errors in 5 % bins and the five worst arcs. These errors are findings and are not gated.

The median error magnitudes against ngspice below come from the run that `reports/cell_models.md` names. The fits count the rows they never saw, and the tables every row.

| kit | corner | linear fit of the shipped table | with slope term | linear fit of the own points | with slope term | shipped table | own table |
|---|---|---|---|---|---|---|---|
| sky130 | ss_n40C_1v28 | 56.6 % | 51.3 % | 23.3 % | 3.8 % | 50.0 % | 0.1 % |
| sky130 | tt_025C_1v80 | 26.0 % | 26.0 % | 22.4 % | 6.2 % | 24.4 % | 0.1 % |
| sg13g2 | slow_1p08V_125C | 18.4 % | 6.3 % | 17.6 % | 3.9 % | 2.7 % | 0.0 % |

Without the slope term the linear fits miss ngspice by 18 % to 57 % at a median point. Fitted to the project's own points with the slope term, the model comes within 3.8 % to 6.2 % at a median point, but its worst errors pass 80 % at every corner. A fit of the shipped table carries the table's own gap to ngspice, which at sky130 ss_n40C_1v28 is 50 % at a median point on the kit's plain netlists. The project's Liberty of that corner stands outside the sign-off, as the report says beside its figures.

## Nets

A net is a rooted RC tree. The root `n0` is the driver pin, every other node has one resistor to its parent and a capacitance to ground, and the sinks are the receiver pins. `xd::net` builds the net in memory, where `xd::moments` and the wire models find it by name, and writes `NAME.spef` and `NAME.v` into `build/nets` or the folder that `-dir` names.

| option | meaning |
|---|---|
| `-sections M` | a ladder of M equal sections of R/M and C/M, from `n0` to the far end `nM` |
| `-r R`, `-c C` | the ladder's total resistance (1 mohm to 1 Gohm) and capacitance (1 aF to 1 uF), with SPICE suffixes (`2k`, `40f`, `1.5p`, `1meg`, and `m` for milli); a leading zero is a decimal digit |
| `-seed S` | the tree's seed, 1 to 2147483646 |
| `-sinks K` | the tree's sink count, 1 to 2500 |
| `-kit KIT` | sky130 or sg13g2, by default the loaded kit |
| `-driver CELL` | the cell that drives the root, any cell of one input and one output in the kit's committed Liberty (the kit's buf_8 by default), or `none` for an input port |
| `-receivers ports` or `cells` | a tree's sinks as output ports that carry their receiver's capacitance in the SPEF (the default), or as the receiver cells' input pins, whose capacitance OpenSTA takes from the Liberty |
| `-name NAME` | the net's design and file name, by default `ladderM` or `tree_KIT_S_K`; a Verilog keyword and the netlist's own names (`n0`, `in`, `driver`) are refused |
| `-dir DIR` | the folder written to |

A garbled value (`2kk`, `abc`, an empty string), a value that is not positive or outside its range, a count outside its range, a missing value, an unknown option, kit or driver cell, and a node count above 10,000 are errors. Each names its option, and nothing is written when one occurs. The node limit keeps every net readable by OpenSTA 3.1.0. In runs of the working tree on 2026-12-20 it read a sky130 ladder of 10,000 nodes in 3 s and one of 20,000 in 9 s, and crashed in `report_net` on one of 25,000 nodes, as it did on ladders of 30,000 to 50,000 nodes in a probe of commit a4cc976. A net of the name of an earlier one replaces it, and `xd::net` says so.

### Trees

`xd::net tree` draws every length from Tcl's own generator after `srand` of the seed, so the same seed gives the same tree on every machine. A trunk runs from the root, and each sink hangs at the end of a branch from a node of the trunk or of an earlier branch. With three or more sinks, about half the seeds also draw a long branch from the trunk into a cluster of sinks, whose wire and loads shield the sinks near the root. Such a tree is printed as shielded. The ranges are constants in `tcl/spef.tcl`. A tree is held to 10,000 nodes while it grows, so a tree that would pass the limit stops at once with the seed and the sink count.

| part | range |
|---|---|
| trunk | 1 to 3 segments of 20 to 200 um |
| branch to one sink | 1 to 3 segments of 20 to 200 um |
| long branch of a shielded tree | one segment of 500 to 1500 um into 2 to 4 sinks on stubs of 5 to 30 um each |
| section | a segment is split into equal pi sections of at most 100 um, each with half its capacitance at either end |
| sink load | one input pin of a combinational cell of the kit's committed Liberty, drawn at random |

Each segment is a length of the kit's signal layer, sky130hd met1 or ihp-sg13g2 Metal2, with the resistance and capacitance per um that the flow platform's `setRC.tcl` under `$FLOW_HOME/platforms` gives. The file is read at run time in the platform's Liberty units (kohm and pF per um), and a value outside 0.01 to 100 ohm or 0.01 to 1 fF per um fails as a misread unit, as does a `set_layer_rc` line whose options do not come in pairs. The sink pins and their capacitance come from the committed Liberty of sky130 tt_025C_1v80 and of sg13g2 slow_1p08V_125C, because the sky130 lowest-supply corner stands outside the sign-off and has no committed Liberty.

`tests/cases/nets/` holds the SPEF of four trees, written by `tclsh scripts/net_cases.tcl`: `xd::net tree -seed 7 -sinks 5` for each kit, and a shielded tree of seed 1 with six cell sinks for each kit. Each file names its command in its first line, and a test and the SPEF gate write each again and compare it byte for byte. You run the script again only after a change that is meant to move the trees, and commit the files with it.

### SPEF

Every file is written with `*T_UNIT 1 NS`, `*C_UNIT 1 PF` and `*R_UNIT 1 OHM`, and holds one `*D_NET n0` with its total capacitance, its `*CONN`, `*CAP` and `*RES` sections and a first line that names the command. The Verilog netlist beside it drives `n0` from the driver cell (instance `driver`, input port `in`) or from an input port `n0`. Every other node is a zero-load output port of the same name, so that OpenSTA can report any node, except a sink that is a cell pin, which is an instance of its receiver cell named after the node.

`make check` runs `scripts/gate_spef.tcl`. For each kit it writes the ladders of 1 to 8 sections (2 kohm and 40 fF, driven by buf_8), an undriven 4-section ladder, the deepest ladder that the node limit allows and the committed trees, compares the trees with their committed files, and reads every net into one child `sta` that reads the kit's committed Liberty and nothing else. The gate fails on a line of `sta` that it cannot classify, a warning or an error among them, on a net that `sta` did not finish, and on a total capacitance from `report_net` that differs from the net's own sum by more than 1e-6 relative. Where the sinks are cell pins, OpenSTA gives a range from the pins' rise and fall capacitance, which must hold the sum.

The gate then runs the client's two commands, `xd::net ladder -sections 4 -r 2k -c 40f` and `xd::net tree -seed 7 -sinks 5`, inside a child `sta` after `xd::load_kit KIT`, and reads both nets into that `sta`, which holds the kit's shipped lowest-supply Liberty. The same line rules apply, and the files written there must equal those written in `tclsh`.

### Moments

`xd::moments ?NET?` gives, at every node, the moments m1, m2 and m3 of the step response (the coefficients of the transfer function, so that the response's mean is m1, its mean square 2 m2 and its mean cube 6 m3), the central moments mu2 = 2 m2 - m1^2 and mu3 = 6 m3 - 6 m1 m2 + 2 m1^3, and kappa = mu2 / m1^2. Each order takes one post-order pass of subtree sums and one pre-order pass of path sums, as the RAPID paper gives in section 3.3, Algorithm 1, and the first pass sums the subtree capacitance. A resistor that is not positive, a capacitance that is negative or garbled and a node listed before its parent are errors that name the net and node.

The constants of the ratio model are computed by `xd::moments::anchors` from the RAPID paper, section 3.2, before any figure uses them.

| constant | definition | value |
|---|---|---|
| lambda_L | -ln(ln 2), the lumped anchor (equation 53) | 0.36651 |
| lambda_D | -(3/2) ln((8/pi^2) ln(8/pi)), the distributed anchor (equation 54) | 0.41630 |
| lambda* | the least-squares rate over both anchors (equation 57) | 0.38183 |
| c2 | the paper's slew scale (equation 58) | 0.7515 |
| c1 | lambda* c2 (equation 58) | 0.28695 |

The paper prints c1 as 0.2870, which the computed 0.28695 meets to three digits. tests/moments.test checks the engine four ways: the closed forms of the ladder for 1 to 8 sections within 1e-9 relative (the paper's equations 28 to 30), a hand calculation of one section and of a two-node chain, a second computation from the path-resistance matrix on a shielded tree to the third order, and an ngspice step response of that tree, whose integrals give m1, m2 and m3 at all six sinks within 1 %. In the two-core CI run of commit a4cc976 the ngspice figures differed from the recursion by at most 0.0008 %. The test also recomputes the ladder's dominant-mode rate (equations 37 and 44), which equals lambda_L at one section and rises towards lambda_D.

Two faults of the statement of work are `[[fault]]` entries of `signoff/sky130.toml`, each a patch in `tests/faults/` that the sign-off applies to a copy.

| fault | patch | caught by |
|---|---|---|
| node capacitance in place of subtree capacitance in the first pass | `subtree_capacitance.patch` | the ladder closed forms, moments-2.1 |
| the SPEF writer emitting fF under `*C_UNIT 1 PF` | `spef_ff_as_pf.patch` | OpenSTA's total capacitance of a ladder and two trees, spef-6.1 |

`make bench` times `xd::moments::compute` on trees of about 10^2 to 10^4 nodes and on ladders of 10^2 to 10^5 nodes, and prints the ratios. It is not a timed test, and the budget report gives its figures.

## Wire models

`xd::wire_delay NODE -model MODEL` gives the delay and slew at one node of the net that `xd::net` wrote last, or of the one that `-net` names, by one wire model. It prints one line and returns a dict with the delay and slew in seconds, the input slew, the model and its settings, and `figure`, `marked` and `reason`.

```tcl
xd::load_kit sky130 -corner lowest_vdd
xd::net ladder -sections 4 -r 2k -c 40f
xd::wire_delay n3 -model ratio -slew 100p
xd::wire_delay n3 -model krylov
xd::wire_delay n3 -model krylov -order 4
xd::wire_delay n3 -model arnoldi
```

| option | meaning |
|---|---|
| `-model M` | `elmore`, `gamma3`, `gamma3_ramp`, `ratio`, `krylov` or `arnoldi` |
| `-net NET` | a net that `xd::net` wrote in this session, by default the last one |
| `-slew T` | the input slew by the loaded kit header's slew thresholds and derate, from 0 (a step) to 1 us, with SPICE suffixes (`100p`, `1.5n`). By default it is the middle entry of index_1 of the kit driver's `cell_rise` table in the loaded Liberty (223.6 ps for sky130 ss_n40C_1v28, 329.4 ps for sg13g2 slow_1p08V_125C) |
| `-c2 C2` | the ratio model's slew scale, with c1 = lambda* C2, for `-model ratio` only. The figure is labelled "ratio, c2 refitted" |
| `-order Q` | a fixed krylov order, 1 to 20, labelled "krylov, order Q". Without it the order converges at the node, labelled "krylov, converged" (`-model krylov` only) |
| `-driver CELL` | the driver cell of the arnoldi run, any cell of one input and one output in the loaded Liberty, by default the net's own (`-model arnoldi` only) |

An unknown node or the root, an unknown model or option, a missing value, a garbled or out-of-range number and an option of another model are errors, and nothing is printed when one occurs.

A net is linear, so every model measures the rising edge with the header's rising thresholds, and the input is a straight ramp from 0 whose slew by the header's definition equals `-slew`.

| model | delay | slew |
|---|---|---|
| `elmore` | m1 | sqrt(Tin^2 + ks mu2) |
| `gamma3` | the median of the shifted Gamma response matched to m1, mu2 and mu3 (k = 4 mu2^3 / mu3^2, theta = mu3 / (2 mu2), t0 = m1 - k theta), found by bisection of the regularised incomplete Gamma function. It is a step delay and does not depend on the input slew | sqrt(Tin^2 + ks mu2) |
| `gamma3_ramp` | the same response driven by the input ramp, in closed form through the integral of the incomplete Gamma function. It is labelled and never reported as gamma3 | from the ramp response |
| `ratio` | m1 exp(-c1 kappa / (eta + c2)), with kappa = mu2 / m1^2 and eta = Tin / sqrt(mu2) (the RAPID paper, section 3.1, equation 27) | sqrt(Tin^2 + ks R^2 mu2), with R the delay ratio (section 3.4, equation 60) |
| `krylov` | the project's reduced-order model at the order where the node's figure converges, or at order Q, driven by the ramp | from the ramp response |
| `arnoldi` | OpenSTA's own calculator in a child `sta`: the node's arrival minus the driver pin's arrival | the node's slew in that `sta` |

ks comes from the header's thresholds: a step into one RC section crosses a fraction f at -RC ln(1 - f), so ks = (ln((1 - lower) / (1 - upper)) / derate)^2, which is ln(4)^2 = 1.922 for 20 % and 80 %. The paper's equation 60 writes 2 pi in place of ks for its own slew definition, and the project keeps the header's ks there too. Crossings of a response are found by sampling its window and bisecting the first crossing to 1e-4 ps.

gamma3 and gamma3_ramp give no figure where mu2 or mu3 is not positive, or where the delay is not positive, and mark a figure whose t0 is negative. The tree with 200 ohm from the root to s (20 fF) and 5 kohm on to f (200 fF) has no gamma3 figure at s (t0 = -9.552 ps), and n1 and n2 of the 4-section ladder get marked figures.

### Krylov model

The krylov model projects the net's conductance and capacitance matrices by congruence onto the Krylov space of m1, m2, ..., mQ, the deviation of every node from its final value. Each basis vector comes from the one before by one tree solve, a post-order pass of charges and a pre-order pass of voltage drops as in the moment recursion, and is orthonormalised twice against the earlier ones in the capacitance inner product. Because the space starts at m1 rather than at the final value, that inner product stays definite where a node has no capacitance, and the reduced model keeps m1 to mQ at every node. The reduced capacitance matrix is then the identity, so only the symmetric reduced conductance matrix goes to tcllib's `math::linearalgebra` eigensolver. Symmetry is checked first, because that solver takes an unsymmetric matrix without a word, and every eigenpair must have a residual of at most 1e-9 relative and a positive rate.

When a new vector keeps less than 1e-10 of its norm after orthonormalisation, the space is invariant and the model is already exact, so the build stops at the order reached, which the command prints. A two-sink star of equal branches stops at order 1, and so does a chain whose first node has no capacitance. A net with fewer charged nodes than Q uses them all. A node with no capacitance anywhere below it and a resistor that is not positive are errors that name the net and node. The response of each mode to the ramp is closed-form.

Without `-order` the order converges at each node and input slew. The basis grows two vectors at a time from order 2, and the node's delay and slew at each order are compared with those at the order before. The figure is taken at the first order where both move by less than a tenth of the bound, 5 % or 2 ps of the figure, whichever is larger; at the order where the basis is complete, where it is exact; or at order 20, where it is kept, marked as not converged, and counted as a miss by the held-out gate and in its own column of every table of the wire study. The line printed ends with the order reached and whether it converged:

```
xd: net tree_sg13g2_306_120 node s4 krylov, converged at input slew 18.6 ps: delay 33.2152 ps, slew 534.4458 ps at order 14, converged
```

A net's basis is grown only as far as its nodes need and kept between figures, so a node that converges early costs no more than its own orders. A fixed order chosen on small trees does not hold on large ones: at s4 of tree_sg13g2_306_120 with the 18.6 ps ramp, order 8 misses ngspice by 2.40 times the bound and the converged figure, at order 14, lies 0.26 times the bound from it (tests/wire.test, wire-7.8).

### Arnoldi and the driven class

`-model arnoldi` runs one child `sta` that reads exactly the loaded kit Liberty, the net's Verilog with its driver cell and its SPEF, sets `set_delay_calculator arnoldi` and `set_input_transition` on the driver's input, and reads the arrivals and slews of the driver's output pin and of the node. The delay calculator is set only inside that child. OpenSTA has no driver model at an input port (it gives 0.693 m1 there at every slew), so a net written with `-driver none` is an error unless `-driver` names a cell. If the child cannot report the node or prints a line that the package does not know, the command fails with that line and gives no other model's figure.

OpenSTA's figures are read with `report_arrival` and `report_slews`, because `get_property` of a pin's arrival stopped OpenSTA 3.1.0 with a segmentation violation when timing had not been updated. An unconstrained input port starts at arrival 0, so the child needs no clock.

`xd::driven::simulate` is the ngspice reference of the driven class (`decks/driven_net.sp`). It drives the net from the kit's driver subcircuit at the loaded corner with a straight input ramp and measures each node's delay from the driver pin's middle crossing, with the node's slew and the driver pin's delay and slew. The run stops after the ramp, twice the driver's delay plus transition from the loaded Liberty at the net's total capacitance, and ten times the net's largest m1. Its maximum step follows the fastest edge in the circuit, the smaller of the input ramp and a quarter of the driver pin's expected transition, by the wire step rule below, and the driver's transistors are integrated with `reltol=1e-4`. `xd::driven::jobs` and `xd::driven::figures` build such runs and read them, so that the wire study can run many of them at once, and a sink whose measure failed is then listed with its cause.

tests/driven.test compares the arnoldi delay at n3 of the 4-section ladder driven by each kit's buf_8, at the default input slew, with that ngspice run. The bound is 15 %, enough to catch a factor of 2 or a swapped edge, and the accuracy itself is a finding of the wire study.

| kit and corner | input slew | arnoldi delay | ngspice delay | arnoldi slew | ngspice slew |
|---|---|---|---|---|---|
| sky130 ss_n40C_1v28 | 223.6 ps | 45.31 ps | 45.74 ps | 562.97 ps | 388.26 ps |
| sg13g2 slow_1p08V_125C | 329.4 ps | 39.79 ps | 40.03 ps | 99.85 ps | 86.23 ps |

The delays agree within 1 %, while OpenSTA's slews are 45 % and 16 % slower than ngspice's, because they come from the kits' shipped tables, which at sky130's lowest corner are far slower than ngspice on the kit's plain netlists (see Results). The figures are those that tests/driven.test printed in the CI run of commit d5f6abf.

### Reference runs

`xd::wire::reference_job` builds the ngspice run of a ramp-driven net from `decks/rc_net.sp`, and `xd::wire::reference_points` reads its delays and slews sink by sink. The run stops at the end of the ramp plus ten times the net's largest m1, because at a slow ramp the far end's upper slew crossing trails the input's middle crossing by most of the ramp (6.72 ns for n4 of the 4-section ladder at a 5 ns slew). The ramp is its only edge, so the ramp sets its maximum step. Each node is its own measured point, so a failed measure loses that node alone, which is then listed with its cause and never filled. `xd::wire::reference_figures` fails when any node is lost.

Every wire run, ramp-driven or driven, steps by the same rule. A wire delay is the difference of two crossings of smooth waveforms, so the step follows the fastest edge in the circuit and never a sink's m1. A waveform whose edge lasts T bends by about 1/T of its slope, and linear interpolation over a step h then moves a crossing by about h^2 / (8 T), so the step is the h that keeps that within 0.0025 ps, at most a quarter of the edge. It is no smaller than the window over 200,000 points. At the kits' fastest ramps (10 ps at sky130, a 16.7 ps full swing) the step is 0.58 ps, and at the 5 ns ramp 12.9 ps. A net's sinks are split over runs (`xd::wire::reference_jobs`, `xd::driven::jobs`, ids ending `_part1`, `_part2` and so on) so that the points times the saved vectors times 8 bytes stay within 300 MB, and the study joins their figures.

`scripts/prove_step.tcl` runs every net of the wire study's CI sample, with a small and a large training tree of each kit, at every study ramp in both classes, once at the rule's step and once ten times finer, and fails when a sink delay moves by more than 0.01 ps or the driver pin's delay by more than 0.05 ps. It writes `reports/wire_step.md`. `make step-proof` runs it on demand, not in CI, where tests/driven.test runs the same comparison on tree_sky130_3_5 at the 10 ps ramp (driven-4.7).

tests/wire.test compares every kind of figure with a hand calculation or an ngspice run. The figures below are those it printed in the CI run of commit d5f6abf, and those of the last six rows are those that tests/wire.test and tests/driven.test printed on the working tree on 2026-12-21, before this section was written.

| case | test | figure |
|---|---|---|
| gamma3 at n4 of the ladder (500 ohm and 10 fF per section) against a hand inversion through tcllib's Gamma distribution, at 1 ps, 100 ps and 1.5 ns | wire-3.2 | 37.42 ps at every slew |
| the R7 tree and the marked ladder nodes | wire-3.3, wire-3.4 | no figure at s, marks at n1 and n2 |
| gamma3_ramp at n4 with a 100 ps ramp against a Simpson convolution of the fitted response | wire-3.6 | 44.75 ps, slew 78.40 ps |
| ratio at n2 with a 10 ps slew against a hand calculation with c1 0.28695 and c2 0.7515 | wire-4.1 | 24.23 ps |
| ratio at n4 without a slew, m1 exp(-lambda* kappa) | wire-4.2 | 38.27 ps |
| ratio at n4 with a 1.5 ns slew against ngspice | wire-6.1 | 49.73 ps against 50.00 ps, within the 1 % required |
| the slow-input runs at 1.5 ns and 5 ns keep their slew, and a run stopped at 6.70 ns loses it and fails | wire-6.2, wire-6.3 | |
| elmore slew into one RC section against ngspice | wire-6.4 | 138.63 ps, RC ln 4, within 0.5 % |
| krylov time constants of the ladder with 40 fF at n4 at order 2 against a 2 by 2 hand calculation | wire-5.1 | 7.04 ps and 118.69 ps |
| krylov moments m1 to mQ at every node against dense solves, at Q = 2, 4 and 6 | wire-5.2 | within 1e-9 |
| krylov on the order-1 star and chain, and at full order on a branched tree, against ngspice | wire-5.3, wire-6.5, wire-6.6 | within 0.1 % |
| the convergence rule at 100 ps and 10 ps, each limit just inside and past, for the delay and the slew | wire-5.8 | moves of 0.4999 and 0.1999 ps settle, 0.5001 and 0.2001 ps do not |
| krylov converged at s4 of tree_sg13g2_306_120 with the 18.6 ps ramp against ngspice, beside order 8 | wire-7.8 | 33.22 ps at order 14 against 32.69 ps (0.26 times the bound); order 8 gives 37.49 ps (2.40 times) |
| a sink still moving at order 20, s22 of tree_sg13g2_9_500 at a 1 ps ramp | wire-7.7 | kept and marked as not converged |
| a ramp-driven net split over three runs by the memory limit against the whole run | wire-6.11 | equal to 1e-9 |
| the step proof's limits of 0.01 ps at a sink and 0.05 ps at the driver pin, just inside and past, and runs that miss a sink or the driver pin | wire-6.12 | 0.0099 and 0.0499 ps pass, 0.0101 and 0.0501 ps fail |
| a driven run of tree_sky130_3_5 at the 10 ps ramp against a run ten times finer | driven-4.7 | step 0.58 ps; sinks within 0.00001 ps, the driver pin within 0.00001 ps |

Two more faults of the statement of work are `[[fault]]` entries of `signoff/sky130.toml`.

| fault | patch | caught by |
|---|---|---|
| c1 and c2 exchanged in the ratio model | `c1_c2_exchanged.patch` | the ratio hand calculation, wire-4.1 |
| the slew-dilution term dropped | `slew_dilution_dropped.patch` | the slow-input ladder node against ngspice, wire-6.1, where the model falls to 38.27 ps |

`make check` also runs `scripts/wire_sample.tcl` inside `sta`. For each kit it loads the lowest-supply corner, writes `xd::net ladder -sections 4 -r 2k -c 40f` and asks every model for n3, and it fails when a model errs or gives no figure. `make bench` times each model on trees of about 10^2, 10^3 and 10^4 nodes, as a ratio to elmore's time per net, and one arnoldi child `sta`. It is not a timed test, and the budget report gives its figures.

## Wire study

The wire study runs every wire model against ngspice at every sink of a fixed set of nets, commits the recommended model, and gates that model on nets that took no part in choosing it. `make study-wires` runs it whole and writes `reports/wires.md`, and `make check` runs the held-out gate and a sample of the study.

`tests/cases/nets.tcl` holds the net set. For each kit it has ladders of 1 to 8 sections over 1000 um of the kit's routing layer, a training list and a held-out list, each of 12 small trees of 3 to 8 sinks and 6 large trees of 15 to 120 sinks, given as a seed of the tree generator and a sink count. A small tree whose generator drew the long branch into a cluster of sinks is a shielded tree, and every tree of 15 sinks or more is a large tree. Ladders and training trees choose the refitted c2 and the model. The held-out trees take no part in any choice; the gate runs on them, and the report gives every model's errors there beside the training figures. The held-out lists only grow, and a held-out tree that missed stays in them.

| class of net | sky130 training | sky130 held-out | sg13g2 training | sg13g2 held-out |
|---|---|---|---|---|
| ladder | 8 | 0 | 8 | 0 |
| tree | 7 | 6 | 6 | 5 |
| shielded tree | 5 | 6 | 6 | 7 |
| large tree | 6 | 6 | 6 | 6 |

Each net is run at four input ramps, taken from positions 1, 3, 5 and 7 of index_1 of the kit driver's `cell_rise` table in the lowest-supply Liberty: 10, 79.4, 630 and 5000 ps at sky130 ss_n40C_1v28, and 18.6, 174, 640.8 and 2507.4 ps at sg13g2 slow_1p08V_125C. The slowest must be at least 1.5 ns.

| drive class | source at the root | ngspice reference | input slew of the ramp-driven models |
|---|---|---|---|
| ramp-driven | an ideal straight ramp | `decks/rc_net.sp`, delay from the ramp's 50 % crossing | the ramp's slew |
| driven | the kit's buf_8 transistor netlist at the lowest-supply corner, driven by the same ramp | `decks/driven_net.sp`, delay from the driver pin's 50 % crossing | the driver pin's slew that OpenSTA's arnoldi run computes for the same net |

In the driven class OpenSTA reads the kit's shipped Liberty of the lowest-supply corner, because the project's Liberty of sky130 ss_n40C_1v28 is not signed off. The ramp-driven class has no arnoldi column, since OpenSTA gives 0.693 m1 at an input port whatever the slew.

Every reference run goes through the deck runner and its cache, one deck per net and ramp, with every sink its own measured point. A sink whose measure failed is listed with its cause in the report and in the results, never filled, and the gate counts it as a miss.

The study chooses two things on the ramp-driven training nets of both kits together, in this order:

1. c2 of the ratio variant, by least squares of the relative delay error, with c1 = lambda* c2. The variant is labelled "ratio, c2 refitted".
2. The recommended model, the one with the smallest worst error in units of the bound of 5 % or 2 ps, whichever is larger, among elmore, gamma3, ratio, the refitted ratio and krylov at its converged order. A sink without a figure, or whose krylov order did not converge, counts as an infinite error.

The krylov order is no longer chosen: it converges at every sink and ramp (see Krylov model), and the whole study also reports krylov at the fixed order 4 that was committed before, as a finding. The recommendation is made for the ramp-driven class only; the driven class is a finding and gates nothing.

`make recommend` writes that choice into `tests/cases/recommended.tcl` with the convergence share, the run that made it and the sha256 of both seed lists, of the tree generator's range constants (`trunk_segments` to `length_step_um` in `tcl/spef.tcl`) and of the generated nets of each role, node by node, so that a change to the generator's code is caught as a change of seeds is. It is committed on its own. When a later study chooses differently, `reports/wires.md` says so and the committed choice stays until a commit of its own changes it.

### Held-out gate

`scripts/gate_wires.tcl` runs the committed model on the ramp-driven held-out trees of both kits, small and large, at the four ramps and prints every sink. It fails when the error at any sink exceeds 5 % or 2 ps, whichever is larger, when a sink has no model or ngspice figure or its krylov order did not converge, when a seed list, the range constants or the generated nets of either role no longer match the committed hashes, and when the committed convergence share differs from the wire models' own. A held-out sink that misses is never listed on the pending list. The gate fails until the model is improved on the training nets.

### Histograms

`xd::report` prints error histograms inside `sta` or `tclsh`, one per kit, class of net, drive class and model, in bins of 5 % and of 2 ps with a count and a bar of `#` per bin, and names the worst point of each. The two end bins are open, below -50 % and from +50 %, and below -20 ps and from +20 ps. A value on a bin edge falls in the bin above it.

```tcl
xd::report
xd::report build/study/held_out.tsv
```

Without arguments it reads `build/study/wires.tsv` and `build/study/cells.tsv`, which `make` writes through the wire study and the cell-model study. `make check` runs the study on the six training nets that `ci_sample` in `tests/cases/nets.tcl` names (a ladder, a tree and a shielded tree per kit, those of fewest driven-run steps) in both drive classes, and `scripts/histograms.tcl` prints the histograms of that sample and of the held-out gate inside `sta`. A missing file, a file without results and an unparsed line are errors that name the file and line.

### Findings

The study recommends krylov at its converged order for the ramp-driven class. Its worst error on the ramp-driven training nets is 0.257 times the bound, against 53.7 times for ratio with the paper's coefficients and with c2 refitted to 0.759, 222 times for elmore, and no gamma3 figure at 32 sky130 and 8 sg13g2 sinks and ramps. On the ramp-driven held-out trees, small and large, it meets the gate at all 3656 sinks and ramps, with a worst error of 0.362 times the bound (+1.69 ps, +1.81 %, at s7 of tree_sky130_4106_120 with the 10 ps ramp). In the driven class, which gates nothing, its worst error is 0.34 times the bound at sky130 (-2.62 ps, -1.68 %, at n1 of sky130_ladder1 with the 10 ps ramp) and 7.38 times at sg13g2 (+150.9 ps, +36.9 %, at s58 of tree_sg13g2_4126_120 with the 2507.4 ps ramp), where no model meets the bound.

The table gives each model's worst error in units of the bound over every sink and ramp of the net set, training and held-out nets together. krylov at order 4, the order committed before it converged, is a finding of the whole study.

| model | sky130 ramp-driven | sky130 driven | sg13g2 ramp-driven | sg13g2 driven |
|---|---|---|---|---|
| elmore | 222.23 | 0.34 | 224.72 | 24.95 |
| gamma3 | 55.58 | 18.77 | 20.53 | 19.77 |
| gamma3_ramp (ramp variant) | 55.59 | 0.34 | 20.63 | 8.20 |
| ratio | 53.73 | 1.01 | 28.85 | 6.42 |
| ratio, c2 refitted | 53.72 | 1.02 | 28.83 | 6.46 |
| krylov, converged | 0.36 | 0.34 | 0.31 | 7.38 |
| krylov, order 4 | 3.97 | 0.34 | 13.80 | 7.39 |
| arnoldi | - | 20.00 | - | 20.00 |

gamma3 gave no figure at 32 sky130 and 8 sg13g2 sinks and ramps in each drive class, all on large trees, and gamma3_ramp at 8 sky130 ramp-driven points and 1 sg13g2 one; those points count in their own column of the report. gamma3 marked 724 of the 3520 sky130 figures and 828 of the 3520 sg13g2 figures in each drive class for a negative t0.

The converged order stayed at 4 to 8 on the small trees and ladders and reached 16 at sky130 and 18 at sg13g2 on the large trees in the ramp-driven class; no point ran out at order 20. In the driven class the ramp-driven models take the driver pin's slew, which is slow, and the order stayed at 6 or below.

In the driven class at sky130 ss_n40C_1v28 the buf_8 transistor netlist gives the net a slow edge (about 1.5 ns at the end of the 1000 um ladder), so every ramp-driven model lies near m1 and near ngspice. At sg13g2 the driver's edge is faster, and no model meets the bound at every sink. OpenSTA's arnoldi calculator gives no wire delay at all on the one-section ladders of both kits (0 ps against 156.5 ps at sky130 and 339.1 ps at sg13g2 at the fastest ramp), which is the 20.00 in its column. The figures come from the run that `reports/wires.md` names.

## Path correlation

Each kit has one timed path in `designs/`. The launching flop u1 (sky130_fd_sc_hd__sdfxtp_1 with scan disabled, sg13g2_dfrbp_1 with its reset released) drives every combinational cell of the kit's fixed set once, and the last one, buf_8, drives the D pin of the capturing flop u9, a flop of the same kind.

| net | from | to | wire |
|---|---|---|---|
| n1 | u1 Q | u2 (a2111oi_1 D1, a221oi_1 A1) | 10 um of the kit's routing layer |
| n2 | u2 Y | u3 (mux2i_2 A0, mux4_1 A0) | 10 um |
| n3 | u3 | u4 (fa_1 A, nor3_2 A) | the client's ladder, `xd::net ladder -sections 4 -r 2k -c 40f` |
| n4 | u4 | u5 (buf_8 A) | 10 um |
| n5 | u5 X | u9 D | the shielded tree of `xd::net tree -seed 12 -sinks 3`, whose last sink, behind the long branch, is u9/D and whose other sinks load two side cells |

Each side input is tied to the level of the state that the characterisation swept for the arc, which is its slowest, so OpenSTA looks up the tables that were built for that state. Where the two output edges swept different states (mux2i_2 A0, a221oi_1 A1 and mux4_1 A0), the rising output's state is taken. `tclsh scripts/write_paths.tcl` writes the Verilog and SPEF of both paths from the recipe in `tcl/path.tcl`, and a unit test holds the committed files equal to its output.

```tcl
xd::load_kit sky130 -corner lowest_vdd
xd::correlate -from u1/CLK -to u9/D
xd::correlate -from u1/CLK -fall_to u9/D -liberty shipped
xd::correlate -from u1/CLK -rise_to u9/D -calculator arnoldi -corner tt_025C_1v80
```

`xd::correlate -from PIN -to|-rise_to|-fall_to PIN ?-corner CORNER? ?-liberty project|shipped? ?-calculator NAME?` times the path in a child `sta` that reads exactly one Liberty, the path's Verilog and its SPEF. The Liberty is the project's committed one at a signed-off corner, the built one at sky130 ss_n40C_1v28, which the command labels as not signed off, or the kit's shipped one of the corner with `-liberty shipped`. The corner defaults to the loaded one, and the calculator to OpenSTA's default. The child writes the path with `write_path_spice -simulator ngspice` and its SDF with `write_sdf`, and `xd::correlate` runs the deck through the deck runner and its cache. It prints a line per stage and returns the same figures as a dict:

| column | figure |
|---|---|
| stage | `cell` from a cell's input pin to its output pin, `wire` from a driver pin to the next input |
| sta ps, spice ps, error ps | the stage delay from OpenSTA's pin arrivals and from ngspice's crossings of the kit header's delay thresholds, and their difference |
| sta slew, spice slew, slew % | the slew at the stage's end pin from OpenSTA and from ngspice by the header's slew thresholds and derate, and their difference in % of ngspice's |
| dcalc ps, dcalc slew | `report_dcalc` of the cell arc, which gives the table value at the arc's effective load |

The last line gives the arrival at the end pin from the 50 % crossing of the clock at u1/CLK, OpenSTA's against ngspice's, and the error in % of ngspice's.

OpenSTA 3.1.0's `write_path_spice` cannot serve the kits as they are, so the command works on its own copies and never changes a kit file:

| what the written deck lacks | what the run-time copy does |
|---|---|
| the subcircuit scan takes the last word of each `X` line as a subcircuit name, so both kits' device lines (parameters last) end in error 1605 | each cell is a thin wrapper around `CELL_core`, the kit's subcircuit renamed, with every core before the wrappers and a comment line naming the core between the wrapper's `X` line and `.ends` |
| the clock source edge takes the Liberty's smallest slew index | the clock ramp takes the clock transition that OpenSTA used at u1/CLK (0.1 ns) |
| no initial state for u1 | a first clock edge loads the opposite state and the path settles to it, the data pin switches while the clock is high, and the measured edge comes 1.5 times the path's expected arrival plus end slew after the first |
| no capturing flop, so the last net lacks its pin load | u9 is placed on the last net, with its clock and tie levels |
| no maximum step that ngspice can run over the whole window | the largest step follows the fastest edge on the path, as in the driven wire runs, and the window ends 1.5 times the expected arrival plus end slew after the measured edge |
| no `.temp` and no device models | the corner's `.temp`, device-model header and the flop decks' `trtol=1` |

The deck names each change in its comments. A stage whose ngspice measure fails, a garbled figure, a warning or unclassified line from the child `sta` and a path whose pins do not alternate between the inputs and outputs of its cells are errors.

### Path gate

`scripts/gate_paths.tcl` runs inside `sta` in `make check`. At sky130 ss_n40C_1v28 and tt_025C_1v80 and sg13g2 slow_1p08V_125C it correlates both edges at u9/D (`-rise_to` and `-fall_to`) with the project's Liberty and OpenSTA's default calculator, prints every stage, and fails when the arrival at u9/D misses ngspice by more than 10 %. The same paths are then timed with the `arnoldi` and `dmp_ceff_two_pole` calculators and with the kit's shipped Liberty and compared with the same ngspice runs. Those figures are reported and gate nothing; at sky130 ss_n40C_1v28 the shipped tables are far slower than ngspice on the kit's plain netlists, which is a finding. The gate also times `-to`, as the client types it, and fails unless it gives the worse of the two edges. The decks run side by side on the runner's workers, and a deck that two runs share is simulated once. `make paths-report` writes all of them, with each gated path's stage table, into `reports/paths.md`, and simulates the sg13g2 path with a rise at u9/D again at a quarter of its step, as a second simulation of the reference.

For each gated path a fresh `sta` reads the Liberty, the Verilog and the SDF that the child wrote, with no SPEF. The check fails on any error or warning, on a cell or net arc that `report_annotated_delay` counts as not annotated, and on a pin whose arrival differs from the timed one by more than the 9 written digits allow. With the SPEF that the path and SPEF gates read, this covers every written SPEF and SDF.

The whole `make` run builds sky130 ss_n40C_1v28 whole, and that build leaves out sky130_fd_sc_hd__sdfxtp_1, as its pending row says, so `make` writes the path report with the CI sample's build of that corner (`SAMPLE=tests/cases/ci_sample.tcl`), which holds every arc of the sky130 path.

## Results

Seven reports in `reports/` hold the figures, each naming the run that made it. Path correlation gives each kit's path against ngspice with every calculator and Liberty, and each gated path's stages. Characterisation results gives each cell's arcs, tables, grid, point count and ngspice CPU time and the kit medians that `signoff` measured. Cell-model study gives the errors of the linear fits and of both tables against ngspice. Wire-model study gives every wire model's errors against ngspice per kit, class of net and drive class, the choices made on the training nets and the held-out gate. Budget gives the time of the characterisation, of the cell study, of the wire study, of the whole CI run on two cores, of the moment engine and of the wire models. sky130 lowest-supply corner explains why ss_n40C_1v28 is left out of the sky130 sign-off. Wire step proof gives every sink and driver pin delay of the CI nets and four more trees at the wire step rule's step against a run ten times finer.

| kit | corner | cells | arcs | delay and transition tables | constraint tables written | median error against the kit tables | in the sign-off |
|---|---|---|---|---|---|---|---|
| sky130 | ss_n40C_1v28 | 6 | 22 | 88 | - | 29.7 % (bound 25 %) | no, listed on the pending list |
| sky130 | tt_025C_1v80 | 8 | 26 | 104 | 0 of 20 | 15.9 % | yes |
| sg13g2 | slow_1p08V_125C | 7 | 26 | 96 | 0 of 9 | 3.3 % | yes |

The tt_025C_1v80 and slow_1p08V_125C rows come from the `make release` run of commit fc9ed14 (2026-12-21) that the characterisation report records, which wrote the committed Liberty byte for byte as the earlier CI run of commit fc85d6c had. Its sg13g2 `signoff run` ended in `SIGNOFF PASS`, and its sky130 run in `SIGNOFF OPEN` with only the lowest corner open. Every delay and slew table of both signed-off libraries, the flip-flops' clock and clear arcs included, passed `signoff`'s arcs check, which runs ngspice afresh at a grid point and at a point between grid points of each table. The arcs of sky130_fd_sc_hd__fa_1 that were left out before now pass as one timing group per side state.

No constraint table is written yet. Every setup, hold, recovery, removal and pulse-width table of the three flip-flops missed a searched cell middle of the kit's grid by 1.4 to 8.2 times the allowed 3 % or 1.2 ps (3.2 ps to 30 ps), mostly in the first slew interval, where the constraints bend most. Each stands on the pending list with its measured miss, and the signed-off libraries carry the flip-flops with their functions, arcs and pin capacitances only.

The ss_n40C_1v28 row comes from the run that the lowest-corner report describes, with the six combinational cells of that time. The same release run characterised seven of its eight cells there (sky130_fd_sc_hd__sdfxtp_1 was left out, as its pending row says), and CI characterises only the tables of the sky130 path there.

The gap at ss_n40C_1v28 lies between the kit's tables and ngspice on the kit's plain netlists, with the kit's tables the slower. It is the first finding for the client. Part of that gap is the layout capacitance that the plain netlists leave out and the kit's tables include, so the gap overstates what trusting the kit's tables costs you on a chip.

The whole paths come from the run that `reports/paths.md` names. Each error is OpenSTA's arrival at u9/D minus ngspice's, in % of ngspice's, for a rise and a fall at u9/D. The project's Liberty with OpenSTA's default calculator is gated at 10 %, and the other columns are reported.

| kit | corner | project Liberty, default calculator | arnoldi | dmp_ceff_two_pole | shipped Liberty, default calculator |
|---|---|---|---|---|---|
| sky130 | ss_n40C_1v28 (built, not signed off) | -0.29 %, +2.04 % | -0.07 %, +2.61 % | -0.29 %, +2.02 % | +39.68 %, +88.46 % |
| sky130 | tt_025C_1v80 | -0.60 %, +0.08 % | -0.10 %, +4.08 % | -0.32 %, -0.23 % | +33.60 %, +36.25 % |
| sg13g2 | slow_1p08V_125C | -0.58 %, +0.10 % | +1.88 %, +2.45 % | -1.49 %, -0.92 % | +2.26 %, +2.62 % |

Timed with the project's tables, every path comes within 2.1 % of ngspice on the kit's plain netlists. Timed with the kit's shipped tables, the sky130 paths come out 34 % to 88 % slower than ngspice on the kit's plain netlists, the same gap that keeps ss_n40C_1v28 out of the sign-off, seen on whole paths, and the sg13g2 path within 3 %.

## Files

| folder | contents |
|---|---|
| `tcl/` | the package |
| `kits/` | one descriptor per kit |
| `decks/` | SPICE deck templates |
| `designs/` | the Yosys mapping designs, and the path designs with their SPEF, which `scripts/write_paths.tcl` writes |
| `liberty/` | the committed Liberty of each signed-off corner, written by `make release` and recorded by its sha256 |
| `scripts/` | entry points for `make` |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tcltest files (`tclsh tests/all.tcl`), `tests/cases/` for inputs the project writes, `tests/fixtures/` for files taken from elsewhere, `tests/faults/` for the deliberate-bug patches |
| `doc/` | the design review |
| `reports/` | short committed reports |
| `build/` | everything generated, never committed |
