# Budget

The figures below come from one run of `.ci/run` on a clean clone of commit ace39fc on 2026-12-21, under `taskset -c 0,1` (two cores of this 8-core machine) with an empty HOME, timed with `/usr/bin/time -v`. The CI corners were characterised side by side, each with two ngspice workers of one thread. A corner's wall time is the sum of its cells' characterisation times inside its own process, and its ngspice CPU time is the user and system time of every ngspice process of its cells, as bash's `time` reports it around each run. No other work of this project ran on the machine's other six cores during the run.

| step | wall time | CPU time |
|---|---|---|
| whole `.ci/run` | 3402 s of `make check`, 56 min 43 s in all | 6426 s |
| sky130 tt_025C_1v80, eight cells | 3006 s | 2403 s of ngspice |
| sg13g2 slow_1p08V_125C, seven cells | 2746 s | 3088 s of ngspice |
| sky130 ss_n40C_1v28, sky130_fd_sc_hd__a2111oi_1 alone | 128 s | 133 s of ngspice |
| the held-out wire gate, small and large trees, 144 ngspice runs | 48 s | 38 s of ngspice |
| the CI sample of the wire study, 24 ramp-driven and 24 driven runs and 24 arnoldi runs | 106 s | 153 s of ngspice |
| the four faults of the sky130 `signoff run` | 26 s | |
| unit tests, 542 of them | not timed apart | |

The unit tests, the wire sample inside `sta` and the histograms of `xd::report` inside `sta` were not timed apart in this run. The largest process held 370 MB; the run did not record which program it was.

The CI run of commit 238dcf7 an hour before, with the same product code but before the wire cases moved into `tests/cases/wire_cases.tcl` and before these report changes, took 55 min 0 s (3300 s of `make check`) and 5482 s of characterisation ngspice CPU, while the wire benchmark held one of the other cores.

## Scaling to the slowest machine

Until these runs the slowest run on record was the CI run of commit 18122eb on 2026-12-20, whose characterisation of the same sample took 4181 s of ngspice CPU. The run above took 5623 s for it, 1.34 times as much, so it is now the slowest run on record, and its figures are those of the slowest machine. On it CI took 56 min 43 s, inside the 60 minutes on two cores but past the 50 minutes that keep 10 of them free. The wire parts are not the cause: the held-out gate, now with the large trees, and the wire-study sample took 154 s of wall time here, against 194 s in the CI run of commit c81964b before the wire step rule, and the path and constraint gates still have to fit. Bringing CI back inside the budget is the scope of the CI budget issue, which lands before path correlation.

The characterisation alone took about 50 minutes of wall time on this machine, more than the 25 minutes that the architecture's budget table sets for it.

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

`make` runs the wire study after the cell-model study. The figures below come from `make recommend` on commit 22c91e2 on 2026-12-21, with six ngspice workers and no `taskset`, timed with `/usr/bin/time -v`, while tests ran on the other two cores. It made 352 ramp-driven and 352 driven ngspice runs, 40 of each taken from a result cache that a run of the same decks had filled an hour before, and 352 arnoldi runs of a child `sta`. The runs per class of net are timed by the wall time that the deck runner printed for each run, summed. That includes starting each process, so for the short ramp-driven runs it exceeds the ngspice CPU time that the study measured (119 s against 63 s); for the driven runs the two agree within 2 % (2,857 s against 2,818 s).

| part | runs | wall time of the runs |
|---|---|---|
| ramp-driven runs, ladders and small trees, both kits | 256 | 25 s |
| ramp-driven runs, large trees, both kits | 96 | 94 s |
| driven runs, sky130 ss_n40C_1v28, ladders and small trees | 128 | 1371 s |
| driven runs, sky130 ss_n40C_1v28, large trees | 48 | 1244 s |
| driven runs, sg13g2 slow_1p08V_125C, ladders and small trees | 128 | 106 s |
| driven runs, sg13g2 slow_1p08V_125C, large trees | 48 | 136 s |
| arnoldi child `sta` runs, both kits | 352 | 227 s of wall time |
| whole study | | 1033 s of wall time, 3183 s of user CPU, of which 2881 s ngspice CPU |

Before the wire step rule, the study of the small trees and ladders alone took 465 s of ngspice CPU for its 256 ramp-driven runs and 11,269 s for its 256 driven runs (9,800 s of them at sky130), because every run stepped by a share of its nearest sink's m1, down to 10 fs. A driven sky130 run now spends about 8 s of its 10 s loading the ss device models. The largest ngspice process, a driven run of tree_sky130_4006_120 at the 10 ps ramp run alone under `/usr/bin/time -v`, held 270 MB and took 78 s of CPU: its 208 ns window meets the floor of 200,000 points, which with 120 sinks keeps 198 MB of saved vectors, within the 300 MB that the split rule allows. The whole study's largest process held 900 MB, which is the study's own `tclsh` with its 105,600 result rows, not an ngspice process.

CI runs the held-out gate on every held-out tree, small and large, and the study on the six training nets of `ci_sample` in `tests/cases/nets.tcl`. Run alone with two ngspice workers and no result cache, on the working tree of commit 22c91e2 just after `make recommend` had written the recommendation that commit 8d14421 holds, the gate took 50 s of wall time and 70 s of CPU, of which 38.5 s ngspice CPU over 144 runs. Before the large trees and the step rule it took 123 s of ngspice CPU over 96 runs.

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

`make bench` also runs `scripts/bench_wires.tcl`, which times each wire model on the sg13g2 trees of seed 1 with the fewest sinks that reach about 10^2, 10^3 and 10^4 nodes, giving every sink of the net its figure at the kit's middle input slew (329.4 ps), and times one arnoldi child `sta` on each tree. Each model's figure is the fastest of three batches. The figures below come from one run on commit 8e6dafc on 2026-12-21 under `taskset -c 7`, while a CI run held cores 0 and 1 and unit tests ran on cores 2 to 6 for part of it. It took 18 min 21 s and held 180 MB.

| nodes | sinks | elmore, ms per net | gamma3 | gamma3_ramp | ratio | krylov, converged | one arnoldi `sta`, ms |
|---|---|---|---|---|---|---|---|
| 102 | 28 | 1.16 | 48.4 | 301.4 | 1.1 | 124.9 | 270 |
| 1002 | 316 | 11.67 | 43.4 | 344.6 | 1.0 | 187.2 | 300 |
| 7715 | 2500 | 102.3 | 41.0 | 294.6 | 1.2 | 208.3 | 2998 |

The columns between elmore and arnoldi are ratios to elmore's time per net; krylov is the converged model, 21.3 s per net on the largest tree. The earlier run of this benchmark, on commit d5f6abf with krylov at the fixed order 6, gave krylov 73 to 87 times elmore's time; the converged model grows the basis as far as the slowest sink needs and measures every sink at each order up to its own, so it costs 1.4 to 2.9 times that. This run's elmore times are about three times those of the earlier run, which ran while a CI run held two of the other cores, so the ratios are the figures to compare. The largest tree is the one of 2500 sinks, the most that the generator allows, so it stops at 7715 nodes. ratio costs about what elmore costs, because both read the same moments. gamma3 inverts the incomplete Gamma function at every sink, and gamma3_ramp bisects three crossings of the ramp response, each step four incomplete Gamma functions. An arnoldi figure is one child `sta` per node, whose cost is mostly reading the Liberty and the net.
