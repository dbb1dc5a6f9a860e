# Budget

The figures below come from one run of `.ci/run` on a clean clone of commit c81964b on 2026-12-21, under `taskset -c 0,1` (two cores of this 8-core machine) with an empty HOME, timed with `/usr/bin/time -v`. The CI corners were characterised side by side, each with two ngspice workers of one thread. A corner's wall time is the sum of its cells' characterisation times inside its own process, and its ngspice CPU time is the user and system time of every ngspice process of its cells, as bash's `time` reports it around each run. During the run other work held some of the machine's other six cores.

| step | wall time | CPU time |
|---|---|---|
| whole `.ci/run` | 2190 s of `make check`, 36 min 31 s in all | 4078 s |
| sky130 tt_025C_1v80, eight cells | 1753 s | 1462 s of ngspice |
| sg13g2 slow_1p08V_125C, seven cells | 1590 s | 1758 s of ngspice |
| sky130 ss_n40C_1v28, sky130_fd_sc_hd__a2111oi_1 alone | 65 s | 68 s of ngspice |
| the held-out wire gate, 96 ngspice runs | 65 s | 123 s of ngspice |
| the CI sample of the wire study, 24 ramp-driven and 24 driven runs and 24 arnoldi runs | 129 s | 204 s of ngspice |
| the four faults of the sky130 `signoff run` | 106 s | |
| unit tests, 519 of them | not timed apart | |

The unit tests, the wire sample inside `sta` and the histograms of `xd::report` inside `sta` were not timed apart in this run.

## Scaling to the slowest machine

The slowest run on record is the CI run of commit 18122eb on 2026-12-20: 38 min 45 s of wall time and 4476 s of CPU on two cores. Its characterisation of the same sample took 4181 s of ngspice CPU (1778 s, 2308 s and 95 s for the three corners), against 3288 s in the run above, so that machine was 1.27 times slower. Scaled by that ratio, the run above takes about 46 minutes (2190 s of `make check` becomes about 2780 s) and 5180 s of CPU there, which keeps CI inside 60 minutes on two cores with about 14 minutes to spare. The wire gate, the wire-study sample and the histograms take about 200 s of it, about 250 s when scaled, inside the 10 minutes that the architecture's budget table gives the wire and path studies.

The characterisation alone took about 29 minutes, more than the 25 minutes that the architecture's budget table sets for it.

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


The committed `reports/cell_models.md` comes from a later run on commit dda4275 on 2026-12-21, with four ngspice workers and no `taskset`, while the wire study held other cores. Its figures equal those of the earlier run, and its costs are in that report.

## Constraint searches

Each search runs its relaxed and tight ends and then a fixed count of halvings (a middle first runs a relaxed reference and then a narrow bracket). The run counts and CPU times below come from the CI run of commit 18122eb, and are part of each cell's ngspice CPU time in the characterisation report.

| kit | corner | cell | checks | grid searches | runs | ngspice CPU s |
|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__sdfxtp_1 | 14 | 229 | 4683 | 427.0 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | 6 | 49 | 1013 | 77.3 |
| sg13g2 | slow_1p08V_125C | sg13g2_dfrbp_1 | 9 | 117 | 2792 | 579.6 |

The grid searches count each state of a check at every grid point, with one repeat at a quarter step. Every cell middle is then searched once more in each state, which the run counts include. The constraint gate searched no table in this run, because every constraint table was left out.

The cells that cost most are sg13g2_dfrbp_1 (1560 s of ngspice CPU, of which about 980 s went to its clock and clear arcs) and sg13g2_mux4_1 (855 s, 128 state and edge runs at each screen point). The characterisation report gives every cell's figures from the CI run of commit fc85d6c.

The largest process of the CI run of commit d5f6abf held 368 MB (`/usr/bin/time -v`). That run did not record which program it was.

## Wire study

`make` runs the wire study after the cell-model study. It makes 256 ramp-driven and 256 driven ngspice runs and 256 arnoldi runs of a child `sta`. The ngspice CPU times below are those that the result cache holds for each run, measured when the run was made on the working tree on 2026-12-20 and 2026-12-21 with eight workers, while a characterisation held five of the eight cores, so they are high. The committed `reports/wires.md` comes from a later run that took every ngspice run from that cache.

| part | runs | ngspice CPU time |
|---|---|---|
| ramp-driven runs, both kits | 256 | 465 s |
| driven runs, sky130 ss_n40C_1v28 | 128 | 9800 s |
| driven runs, sg13g2 slow_1p08V_125C | 128 | 1469 s |

A driven sky130 run loads the ss device models for about 8 s and then steps the buf_8 transistor netlist. The longest runs are those of trees with a sink close to the root, whose first moment sets a step of 10 fs, the floor of the driven step rule, over windows of up to 20 ns. That is why CI runs only the six training nets of `ci_sample` in `tests/cases/nets.tcl`, chosen by their driven step counts.

## Moment engine

`make bench` runs `scripts/bench_moments.tcl`, which times `xd::moments::compute` on sg13g2 trees of seed 1 and on ladders. Each figure is the fastest of five batches. The figures below come from one run on commit b307e93 on 2026-12-20 under `taskset -c 2`, while the rest of the machine was idle. It took 46 s and held 81 MB.

| net | nodes | ms per call | us per node | node ratio | time ratio |
|---|---|---|---|---|---|
| tree | 102 | 0.282 | 2.76 | - | - |
| tree | 1002 | 3.004 | 3.00 | 9.82 | 10.66 |
| tree | 7715 | 40.889 | 5.30 | 7.70 | 13.61 |
| ladder | 100 | 0.290 | 2.90 | - | - |
| ladder | 1000 | 5.150 | 5.15 | 10.00 | 17.75 |
| ladder | 10000 | 47.604 | 4.76 | 10.00 | 9.24 |
| ladder | 100000 | 381.066 | 3.81 | 10.00 | 8.00 |

The largest tree is the one of 2500 sinks, the most that the generator allows, and the ladder of 10^5 nodes is built with the node limit raised, since OpenSTA never reads it. The time per node stays between 2.8 and 5.3 us from 10^2 to 10^5 nodes with no rising trend, so the cost grows linearly with the node count. A single ratio of times moves a good deal between runs. Four earlier runs of the benchmark on the same day, two of them before its last two changes and all while a CI run or a probe held other cores, gave ratios from 5.7 to 20.8 for a tenfold step, with the time per node between 2.7 and 9.4 us.

## Wire models

`make bench` also runs `scripts/bench_wires.tcl`, which times each wire model on the sg13g2 trees of seed 1 with the fewest sinks that reach about 10^2, 10^3 and 10^4 nodes, giving every sink of the net its figure at the kit's middle input slew (329.4 ps), and times one arnoldi child `sta` on each tree. Each model's figure is the fastest of three batches. The figures below come from one run on commit d5f6abf on 2026-12-20 under `taskset -c 5`, while a CI run held cores 0 and 1. It took 6 min 17 s and held 63 MB.

| nodes | sinks | elmore, ms per net | gamma3 | gamma3_ramp | ratio | krylov at order 6 | one arnoldi `sta`, ms |
|---|---|---|---|---|---|---|---|
| 102 | 28 | 0.39 | 45.8 | 289.0 | 1.0 | 87.0 | 139 |
| 1002 | 316 | 3.96 | 60.4 | 499.0 | 1.3 | 73.7 | 184 |
| 7715 | 2500 | 34.3 | 50.7 | 372.8 | 1.2 | 72.7 | 1123 |

The columns between elmore and arnoldi are ratios to elmore's time per net. The run used krylov at order 6, the default before the wire study committed order 4, which `make bench` now uses. The largest tree is the one of 2500 sinks, the most that the generator allows, so it stops at 7715 nodes. ratio costs about what elmore costs, because both read the same moments. gamma3 inverts the incomplete Gamma function at every sink, and gamma3_ramp bisects three crossings of the ramp response, each step four incomplete Gamma functions. krylov builds its basis and weights once per net and bisects three crossings at every sink. An arnoldi figure is one child `sta` per node, whose cost is mostly reading the Liberty and the net.
