# Budget

The figures below come from one run of `.ci/run` on a clean clone of commit 18122eb on 2026-12-20, under `taskset -c 0,1` (two cores of this 8-core machine) with an empty HOME, timed with `/usr/bin/time -v`. The CI corners were characterised side by side, each with two ngspice workers of one thread. A corner's wall time is the sum of its cells' characterisation times inside its own process, and its ngspice CPU time is the user and system time of every ngspice process of its cells, as bash's `time` reports it around each run. For six of its 39 minutes the cell-model study below ran on two other cores of the machine.

| step | wall time | CPU time |
|---|---|---|
| whole `.ci/run` | 2325 s (38 min 45 s) | 4476 s |
| sky130 tt_025C_1v80, eight cells | 2230 s | 1778 s of ngspice |
| sg13g2 slow_1p08V_125C, seven cells | 2014 s | 2308 s of ngspice |
| sky130 ss_n40C_1v28, sky130_fd_sc_hd__a2111oi_1 alone | 90 s | 95 s of ngspice |
| unit tests, Yosys mapping, constraint gate, both `signoff run`s, the playback sample and the pending check | about 95 s | |

The CI budget of 60 minutes on two cores is met with 21 minutes to spare. The characterisation alone took about 37 minutes, more than the 25 minutes that the architecture's budget table sets for it. The run before it, of commit fc85d6c without the playback sample, took 46 min 32 s (5318 s of CPU) and still carried the constraint refinement rounds that commit c98aeca removed.

## CI sample

CI no longer characterises all of sky130 ss_n40C_1v28. That corner stands outside the sign-off, and with the flip-flops the three corners together did not fit: the combinational cells alone had taken 33 min 41 s of a two-core CI run (commit 2478cae), and in runs on this machine before their constraint grids were settled sg13g2_dfrbp_1 alone took 2,225 s of ngspice CPU and sky130_fd_sc_hd__sdfxtp_1 947 s at tt_025C_1v80. `tests/cases/ci_sample.tcl` names what CI characterises: the two signed-off corners whole, and at ss_n40C_1v28 only sky130_fd_sc_hd__a2111oi_1, whose arc the playback sample runs there. `make` still characterises every cell at every corner. A `make` run of commit fc85d6c on six cores wrote ss_n40C_1v28 with seven of its eight cells, sky130_fd_sc_hd__sdfxtp_1 being left out there, as its pending row says.

## Cell-model study

`make` runs the cell-model study after the characterisation. Its figures below come from one run of `scripts/study_cells.tcl` on commit 18122eb on 2026-12-20, under `taskset -c 2,3` (two cores) with two ngspice workers and an empty result cache, timed with `/usr/bin/time -v`, while a CI run held cores 0 and 1. Every playback ran afresh.

| corner | arcs | wall time | ngspice CPU time |
|---|---|---|---|
| sky130 ss_n40C_1v28 | 38 | 162 s | 292 s |
| sky130 tt_025C_1v80 | 38 | 157 s | 281 s |
| sg13g2 slow_1p08V_125C | 30 | 58 s | 104 s |
| whole study | 106 | 378 s (6 min 18 s) | 677 s |

Its largest process held 119 MB. The study is not part of CI, which plays back two of its arcs inside `sta`.

## Constraint searches

Each search runs its relaxed and tight ends and then a fixed count of halvings (a middle first runs a relaxed reference and then a narrow bracket). The run counts and CPU times below come from the same CI run, and are part of each cell's ngspice CPU time in the characterisation report.

| kit | corner | cell | checks | grid searches | runs | ngspice CPU s |
|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__sdfxtp_1 | 14 | 229 | 4683 | 427.0 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | 6 | 49 | 1013 | 77.3 |
| sg13g2 | slow_1p08V_125C | sg13g2_dfrbp_1 | 9 | 117 | 2792 | 579.6 |

The grid searches count each state of a check at every grid point, with one repeat at a quarter step. Every cell middle is then searched once more in each state, which the run counts include. The constraint gate searched no table in this run, because every constraint table was left out.

The cells that cost most are sg13g2_dfrbp_1 (1560 s of ngspice CPU, of which about 980 s went to its clock and clear arcs) and sg13g2_mux4_1 (855 s, 128 state and edge runs at each screen point). The characterisation report gives every cell's figures from the same run.

The largest process of the whole CI run held 368 MB (`/usr/bin/time -v`). That run did not record which program it was.
