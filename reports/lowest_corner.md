# sky130 lowest-supply corner

The project's sky130 Liberty at ss_n40C_1v28 (1.28 V, -40 C) agrees with ngspice, but its tables lie further from the kit's own tables than the specification allows. That corner is therefore left out of the sky130 sign-off and stands on the pending list by name with its measured median. The built file stays in `build/liberty/` for the studies, and its first lines say that it is not signed off. The typical corner tt_025C_1v80 keeps a library in the sky130 sign-off.

## Figures

The run was made on 2026-12-20 on the working tree of commit 2478cae before it was committed, with the same code, after the three corners had been characterised side by side on eight cores. Those libraries have the same grids and point counts as the ones that the CI run of that commit built. A scratch configuration, not committed, included the locked sky130 limits and gave both corners a lib (`build/liberty/xd_sky130_ss_n40C_1v28.lib` and `build/liberty/xd_sky130_tt_025C_1v80.lib`), and `signoff run` was run on it with `--only reference,arcs`. The committed configuration carries no lib for the lowest corner.

| corner | median error against the kit tables | entries | cell furthest from the kit | bound (plain netlists) | arcs against ngspice |
|---|---|---|---|---|---|
| ss_n40C_1v28 | 29.7 % | 6338 | sky130_fd_sc_hd__fa_1, 36.1 % | 25 % | 366 of 366 items pass for both corners |
| tt_025C_1v80 | 15.3 % | 7664 | sky130_fd_sc_hd__mux2i_2, 20.2 % | 25 % | |

The kit's tables are the slower ones. For the a2111oi_1 arc from D1 to Y rising at the first grid point (slew 0.01 ns, load 0.5 fF) the project's table gives 958.8 ps and the kit's 2009.4 ps, as signoff's reference listing for that corner shows. The arcs check compares each table with fresh ngspice runs on and between grid points, within 5 % or 2 ps, so the gap lies between the kit's tables and ngspice on the kit's plain netlists. Those netlists carry no diffusion areas and no layout capacitance, which the kit's tables include, so part of the gap comes from the layout. Extracting the cells from their layout does not by itself bring this corner into the sign-off, because on extracted cells the kit's tables of this corner still lie further from ngspice at a median point than the 10 % bound that the specification sets for extracted netlists.

The buffer alone, in the run on commit c87071c of 2026-12-19, gave 26.2 % over 396 entries. Adding the other five cells moved the corner further from the bound.

## Reproducing it

After `make check`, copy `signoff/sky130.toml` to a scratch file, give the ss_n40C_1v28 `[[corner]]` entry the lib above, run `signoff run` on the scratch file with `--only reference,arcs`, and read `kit_median_error_ss_n40C_1v28_plain_pct` in its `report.json`.
