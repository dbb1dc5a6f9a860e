# Budget

The figures below come from one run of `.ci/run` on a clean clone of commit 2478cae on 2026-12-20, under `taskset -c 0,1` (two cores of this 8-core machine) with an empty HOME, timed with `/usr/bin/time -v`. The three corners were characterised side by side, each with two ngspice workers of one thread. A cell's wall time is the time its characterisation took inside its corner's process, and its ngspice CPU time is the user and system time of every ngspice process of that cell, as bash's `time` reports it around each run.

| step | wall time | CPU time |
|---|---|---|
| whole `.ci/run` | 2021 s (33 min 41 s) | 3612 s |
| sky130 ss_n40C_1v28, six cells | 1548 s | 903 s of ngspice |
| sky130 tt_025C_1v80, six cells | 1968 s | 1361 s of ngspice |
| sg13g2 slow_1p08V_125C, six cells | 1519 s | 1075 s of ngspice |
| unit tests, Yosys mapping, both `signoff run`s and the pending check | about 55 s | |

The cells that cost most are sg13g2_mux4_1 (737 s of ngspice CPU, 128 state and edge runs at each screen point) and sky130_fd_sc_hd__fa_1 at tt_025C_1v80 (705 s, where two arcs refine up to the added-point bound before they are left out). The characterisation report gives every cell's figures from the same run.

The CI budget of 60 minutes on two cores is met with 26 minutes to spare. The characterisation alone took about 33 minutes, which is more than the 25 minutes that the architecture's budget table sets for it, and the flip-flops and their constraint searches still have to fit into what is left. No cell was dropped and no grid coarsened to reach this figure. The cost came down through the method, as the design review's fourth table records: the scout runs all four grid corners so that every step follows the transition at its own slew, a sky130 deck carries up to 2000 points so that the 8 s model load is paid less often, and the window is shorter.

An earlier run of the same check on commit 6f64b5b, before those changes, had characterised 6 of the 18 cells after 30 minutes and was stopped.

The largest process of each characterisation (ngspice or the Tcl process itself) held 106 MB at most, by `/usr/bin/time -v` around the three corner runs on eight cores from the same code, against the 300 MB allowed for one ngspice process. The largest process of the whole CI run held 368 MB. That run did not record which program it was.
