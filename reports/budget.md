# Budget

The figures below come from one run of `.ci/run` on a clean clone of commit 087a676 on 2026-12-19, under `taskset -c 0,1` (two cores of this 8-core machine) with an empty HOME, timed with `/usr/bin/time -v`. The characterisation ran with two ngspice workers, one thread each. The ngspice CPU time is the user and system time of every ngspice process of that cell, as bash's `time` reports it around each run.

| step | wall time | CPU time |
|---|---|---|
| whole `.ci/run` | 623 s (10 min 23 s) | 1145 s |
| sky130_fd_sc_hd__buf_8 at ss_n40C_1v28 (11 x 9 grid, 718 points) | 135 s | 233 s |
| sky130_fd_sc_hd__buf_8 at tt_025C_1v80 (15 x 15 grid, 1686 points) | 430 s | 802 s |
| sg13g2_buf_8 at slow_1p08V_125C (8 x 11 grid, 634 points) | 44 s | 80 s |
| unit tests, both `signoff run`s and the pending check | 14 s | |

The budget for CI is 60 minutes on two cores, of which 25 minutes go to characterisation. This run used 10 minutes 23 seconds in all. The typical sky130 corner costs most, because the rising delay of buf_8 passes through zero at slow input ramps, and the midpoint rule adds index points there until the 15 x 15 grid. The largest ngspice process seen by sampling `ps` every 4 s during a sky130 ss_n40C_1v28 characterisation held 77 MB, against the 300 MB allowed for one process.

An earlier run of the same check on commit 17995c3 took 23 min 44 s, because `nproc` obeyed the `OMP_NUM_THREADS=1` that the CI script exported and the runner started only one worker. The runner now counts cores without that variable, and a unit test covers it.
