# sky130 lowest-supply corner

The project's sky130_fd_sc_hd__buf_8 Liberty at ss_n40C_1v28 (1.28 V, -40 C) agrees with ngspice, but its tables lie further from the kit's own tables than the specification allows. That corner is therefore left out of the sky130 sign-off and stands on the pending list by name with its measured median. The built file stays in `build/liberty/` for the studies, and its first lines say that it is not signed off. The typical corner tt_025C_1v80 keeps a library in the sky130 sign-off.

## Figures

The run was a clean clone of commit c87071c on 2026-12-19, after `.ci/run` had built the libraries. The sky130 configuration was given a second `[[corner]]` entry for ss_n40C_1v28 with `lib = ["build/liberty/xd_sky130_ss_n40C_1v28.lib"]` for that run only, and `signoff run signoff/sky130.toml --only reference,arcs` was run. The same steps on a clean clone of commit 087a676 gave the same figures, from a Liberty whose tables were identical. The committed configuration carries no lib for that corner.

| corner | median error against the kit tables | entries | bound (plain netlists) | arcs against ngspice |
|---|---|---|---|---|
| ss_n40C_1v28 | 26.2 % | 396 | 25 % | 9 of 9 items pass |
| tt_025C_1v80 | 14.7 % | 900 | 25 % | 9 of 9 items pass |

The kit's tables are the slower ones. At the first grid point of the rising delay (slew 0.01 ns, load 0.5 fF) the project's table gives 136.5 ps and the kit's 249.3 ps, as signoff's reference listing for that corner shows. The arcs check compares each table with fresh ngspice runs on and between grid points, within 5 % or 2 ps.

## Reproducing it

Add the `[[corner]]` entry above to a scratch copy of `signoff/sky130.toml` after `make check`, run the same `signoff run` command, and read `kit_median_error_ss_n40C_1v28_plain_pct` in `build/signoff/sky130/report.json`. Extracted netlists, which the next release brings, are the expected route back under the bound.
