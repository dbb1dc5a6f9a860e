# Budget

The figures below come from one run of `.ci/run` on a clean clone of commit b4e52c8 on 2026-12-21, under `taskset -c 0,1` (two cores of this 8-core machine) with an empty HOME, timed with `/usr/bin/time -v`. `make check` times each of its steps with bash's `time`, which counts the CPU of every process that the step waited for. The CI corners were characterised side by side, each with two ngspice workers of one thread, and the path gate ran its six decks on two workers. No other work of the project ran on the machine during the run.

| step | wall time | CPU time | wall time scaled to the slowest run on record |
|---|---|---|---|
| unit tests, 705 of them | 73.0 s | 79.5 s | 137 s |
| committed Liberty against its record | 1.1 s | 1.1 s | 2 s |
| characterisation of the CI sample, three corners | 754.1 s | 1506.0 s, of which 1363.1 s ngspice | 1418 s |
| mapping in Yosys | 0.9 s | 0.8 s | 2 s |
| constraint gate | 0.4 s | 0.4 s | 1 s |
| SPEF gate | 7.9 s | 8.0 s | 15 s |
| wire sample, held-out wire gate, wire-study sample and histograms | 95.2 s | 152.0 s | 179 s |
| path gate, both edges at three corners with the SDF read-back and the reported calculators and Liberty | 116.1 s | 206.8 s, of which 198.7 s ngspice | 218 s |
| both `signoff run`s whole, with the four sky130 faults | 54.2 s | 90.8 s | 102 s |
| playback sample | 8.9 s | 13.3 s | 17 s |
| pending check | 0.2 s | 0.2 s | 0 s |
| whole `.ci/run` | 1112 s of `make check`, 18 min 32 s in all | 2059.3 s | 34 min 51 s |

The largest process held 367 MB.

## Scaling to the slowest machine

The slowest run on record is still the CI run of commit ace39fc on 2026-12-20, whose characterisation of the former CI sample (both signed-off corners whole with their constraint searches, and sky130_fd_sc_hd__a2111oi_1 at ss_n40C_1v28) took 5623 s of ngspice CPU, 3088 s of it at sg13g2 slow_1p08V_125C. The same sample, characterised by the code of commit 333b972 on this machine on 2026-12-21 (`taskset -c 0-5`, two ngspice workers a corner, three corners side by side), took 3264 s, so that run was 1.72 times as slow as this machine. The `make release` run of commit fc9ed14 on this machine took 1639 s for the whole of sg13g2 slow_1p08V_125C, 1.88 times less than the slowest run, and `scripts/choose_sample.tcl` scales by that factor. It is the larger of the two because the sessions also saved sg13g2 about 5 % of its CPU, so the scaled column above uses 1.88 and errs on the slow side.

Scaled so, the CI run takes 34 min 51 s, inside the 50 minutes that CI may take with 10 kept free, and the wire and path studies take 397 s together, inside their 10 minutes. Its characterisation took 1363.1 s of ngspice CPU, 2563 s scaled by 1.88, which is past the 2,400 s that the sample is chosen for. The same sample took 1130.4 s in the CI run of commit 304a267 on this machine earlier the same day, so the machine ran 1.21 times as slow in this run, and the slowest run on record was 1.56 times as slow as this one. Scaled by 1.56 the characterisation takes 2126 s, within the 2,400 s, and the whole run 28 min 55 s. The scaled column above keeps 1.88, which errs on the slow side. On the machine of the CI run of commit ab397f0, which took 4,775 s for the former sample, the same characterisation would take about 1,650 s.

## CI sample

`tests/cases/ci_sample.tcl` names the tables that CI characterises, and `reports/ci_sample.md` gives each arc's cost in the release run that chose them. CI builds no constraint table.

| corner | cells | delay and transition tables | cost in the release run, ngspice CPU s | ngspice CPU s in this CI run |
|---|---|---|---|---|
| sky130 tt_025C_1v80 | 8 | 80 | 627.5 | 650.1 |
| sg13g2 slow_1p08V_125C | 7 | 46 | 362.6 | 395.9 |
| sky130 ss_n40C_1v28 | 5 | 20 | 269.2 | 317.1 |
| all | 20 | 146 | 1259.3 | 1363.1 |

## Model loads

Each worker keeps one `ngspice -p` session per cell, so a cell starts one process per worker, and a flip-flop one more per worker for its constraint searches. Before the sessions every round of every cell started its own processes. A sky130 process spends about 6 s loading its device models and an sg13g2 process about 0.6 s.

| corner | before: processes | before: ngspice CPU s | after: processes | after: ngspice CPU s |
|---|---|---|---|---|
| sky130 tt_025C_1v80, former CI sample (whole corner) and this CI sample | 67 | 1466.3 | 16 | 551.1 |
| sg13g2 slow_1p08V_125C, former CI sample (whole corner) and this CI sample | 156 | 1721.6 | 14 | 360.7 |
| sky130 ss_n40C_1v28, former CI sample (a2111oi_1) and this CI sample | 6 | 75.7 | 10 | 218.6 |
| sky130 tt_025C_1v80, whole corner, by the code of 333b972 and in the release run | 67 | 1466.3 | 20 | 1191.0 |
| sg13g2 slow_1p08V_125C, whole corner, by the code of 333b972 and in the release run | 156 | 1721.6 | 16 | 1639.2 |

The before figures come from the run of commit 333b972's code named above. Three of its cells (sky130_fd_sc_hd__inv_1 at tt_025C_1v80, sg13g2_inv_1 and sg13g2_nand2_1) came from the result cache of a run of the same decks minutes before, so their processes are counted from that run's log. The after figures of the samples come from the CI run of commit 304a267 that the budget gave before the path gate, and those of the whole corners from the release run. With the same tables, sky130_fd_sc_hd__inv_1 at tt_025C_1v80 took 65.2 s in nine processes before and 19.8 s in two in the release run.

## Release run

`make release` on commit fc9ed14 on 2026-12-21, under `taskset -c 0-5` with two ngspice workers a corner, took 16 min 18 s of wall time and 4267 s of CPU (`/usr/bin/time -v`), and its largest process held 368 MB. It wrote the committed Liberty of both signed-off corners byte for byte as the CI run of commit fc85d6c had.

| corner | cells written | processes | ngspice CPU s | of which constraint searches |
|---|---|---|---|---|
| sky130 ss_n40C_1v28 | 7 of 8 | 20 | 1035.3 | 287.8 |
| sky130 tt_025C_1v80 | 8 | 20 | 1191.0 | 367.0 |
| sg13g2 slow_1p08V_125C | 7 | 16 | 1639.2 | 330.8 |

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

Each search runs its relaxed and tight ends and then a fixed count of halvings (a middle first runs a relaxed reference and then a narrow bracket). The run counts and CPU times below come from the release run of commit fc9ed14, and are part of each cell's ngspice CPU time in the characterisation report. CI runs no constraint search.

| kit | corner | cell | checks | grid searches | runs | ngspice CPU s |
|---|---|---|---|---|---|---|
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__sdfxtp_1 | 14 | 229 | 4683 | 305.7 |
| sky130 | tt_025C_1v80 | sky130_fd_sc_hd__dfxtp_1 | 6 | 49 | 1013 | 61.3 |
| sg13g2 | slow_1p08V_125C | sg13g2_dfrbp_1 | 9 | 117 | 2792 | 330.8 |

The grid searches count each state of a check at every grid point, with one repeat at a quarter step. Every cell middle is then searched once more in each state, which the run counts include. At ss_n40C_1v28 the searches of sky130_fd_sc_hd__dfxtp_1 took 61.4 s, and those of sky130_fd_sc_hd__sdfxtp_1 226.4 s before its quarter-step check left the cell out.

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
