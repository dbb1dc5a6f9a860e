Design review
=============

excess-delay characterises cells and wires in ngspice and compares cheap delay models with those runs, so most faults of its plan show up as a wrong figure at one node, arc or corner.
The first table holds the findings of the design review of the plan, the second the cases of a second reading of the plan that held, the third the changes that the characterisation of the buffers forced, the fourth those that the combinational cells forced, the fifth those that the flip-flops forced, the sixth those that the nets forced, the seventh the findings of the review of the krylov wire model, the eighth the changes that the wire models forced, the ninth those that the wire study forced, the tenth the findings of the fourth review, of the krylov order, large trees and the wire step, with the changes that their repair forced, the eleventh the changes that brought CI back inside its budget, among them the plan's rules C3 and X5, and the twelfth the changes that the whole-path correlation forced.
Each row gives the failing case, its severity, the fix or rule adopted and the test or run that covers it, or the part that brings that test where the part is not built yet.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
   * - R1
     - high
     - With arnoldi set, ``report_dcalc`` prints no wire arc. The delay at n3 of a 4-section ladder (500 ohm and 10 fF per section) therefore could not be read for ``xd::wire_delay n3 -model arnoldi``.
     - The arnoldi wire delay is the node's arrival minus the driver pin's arrival, and its slew is the node's pin slew (the architecture, section Wire models).
     - tests/driven.test: driven-4.1 and driven-4.2 compare the arnoldi delay at n3 of that ladder, driven by each kit's buf_8 at the lowest-supply corner, with an ngspice run of the same driver and net, within 15 %. The two kits gave 45.31 ps against 45.74 ps (sky130) and 39.79 ps against 40.03 ps (sg13g2).
   * - R2
     - high
     - With an input port as the root, OpenSTA's arnoldi gives 34.66 ps at n4 of that ladder (0.693 times m1) for every input slew. ngspice gives 37.67 ps, 47.83 ps and 50.00 ps at 0.1 ps, 100 ps and 1.5 ns.
     - Arnoldi figures belong to the driven class only, and the ramp-driven class has no arnoldi column (the architecture, section Wire models).
     - tests/driven.test: driven-3.1 makes ``-model arnoldi`` on a net written with ``-driver none`` an error. The test that the ramp-driven report holds no arnoldi figure comes with the wire study.
   * - R3
     - high
     - When the shipped ss_n40C_1v28 Liberty is read and then a second Liberty with the same cell names, the design stays bound to the first and ``report_dcalc`` mixes the two under one library name. ``define_corners`` after a read fails with error 482.
     - Every timing with a given Liberty runs in a child ``sta`` that reads exactly one library, and ``xd::load_kit`` takes the header from the project's Liberty reader (the architecture, section Data flow).
     - ``xd::load_kit`` is built with its tests (tests/load_kit.test). The test that runs ``xd::load_kit sky130`` and then ``xd::correlate`` and checks the child's library name and one delay against the table comes with path correlation.
   * - R4
     - high
     - Yosys cannot map a design with the fixed cells alone. On sky130 ``dfflibmap`` stops because sdfxtp_1 is a scan flop, ABC fails on both kits without an inverter and a NAND2, and fa_1 makes ABC warn about a multi-output cell.
     - The mapping cells (inv_1 and nand2_1 of both kits and sky130 dfxtp_1) are characterised and signed off, fa_1 is ``dont_use`` in the mapping design, and Yosys is judged by its exit status and its own warnings (the architecture, section Cells).
     - ``make check`` maps ``designs/map_sky130.v`` and ``designs/map_sg13g2.v`` with every written Liberty (``scripts/gate_map.tcl``). tests/map.test covers the judge: a Yosys warning fails a run, a line echoed from ABC does not, and a library without an inverter or a buffer fails.
   * - R5
     - medium
     - The client defines gamma3 as the median of the fitted shifted Gamma, but the plan passed the input ramp through it and so hid the slew loss. At n4 of the ladder the median is 37.4 ps, while ngspice gives 37.7 ps, 47.8 ps and 50.0 ps at 1 ps, 100 ps and 1 ns.
     - gamma3 is the step median found by numerical inversion. The ramp form is a separate variant, labelled ``gamma3_ramp`` (the architecture, section Wire models).
     - tests/wire.test: wire-3.2 compares gamma3 at n4 with a bisection of tcllib's Gamma distribution at 1 ps, 100 ps and 1.5 ns. All three give 37.42 ps.
   * - R6
     - high
     - The recommended model was chosen from the training nets in the same run that gated it. A planted fault (slew dilution dropped, 38.27 ps against 50.00 ps) only moved the recommendation to another model, and the gate still passed.
     - The recommended model is a committed choice stored with the run that made it, and the gate checks that model. Each fault also has a direct test (the architecture, sections Wire models and Verification).
     - The subtree-capacitance and fF-as-pF faults are ``[[fault]]`` entries of ``signoff/sky130.toml``, caught by the ladder closed forms (tests/moments.test, moments-2.1) and by OpenSTA's total net capacitance against the net's own sum (tests/spef.test, spef-6.1). The two ratio faults are ``[[fault]]`` entries too, caught by the ratio hand calculation (tests/wire.test, wire-4.1) and by the ratio delay at the slow-input ladder node within 1 % of ngspice (wire-6.1). The committed model with its gate comes with the wire study.
   * - R7
     - medium
     - The guard "mu3 not positive" never fires inside a tree. In a tree with 200 ohm from the root to s (20 fF) and 5 kohm on to f (200 fF), t0 is -9.55 ps at s and the gamma3 delay is -9.5 ps, while ngspice gives about 2.8 ps.
     - A node without a usable gamma3 median has no figure. It is counted in every histogram and counts as a miss in a gate (the architecture, section Wire models). The second table gives the rule that decides which nodes these are.
     - tests/wire.test: wire-3.3 expects no figure at s (t0 -9.552 ps) and a figure at f, so one node of the tree is withheld. The count in the histograms comes with the wire study.
   * - R8
     - medium
     - A bisection with a fixed count of steps on a bracket that misses the crossing converges to the bracket's end and writes that end as a setup or hold value. The shipped sdfxtp_1 setup ranges from -1.35 ns to 5.83 ns over the slews.
     - Both ends of the bracket are simulated first, and the point fails when they agree. The bracket is sized from the point's two slews (the architecture, section Measurement definitions).
     - tests/constraint.test: constraint-7.1 runs a sg13g2_dfrbp_1 setup search in ngspice with a bracket of 1 ns to 2 ns, which misses the crossing, and gets a failed point and no value; constraint-1.2 to 1.7 read made-up runs with both ends passing, both failing, a reversed bracket, a step off the middle, a missing step and a garbled verdict.
   * - R9
     - high
     - Running every side state at every grid point costs 10,880 transients for sg13g2_mux4_1 alone and about 81 CPU minutes for the ten cells, against a budget of 25 minutes on 2 cores.
     - Every state runs at the grid corners and the centre, and the full grid is swept only in the states that were slowest there. The transient step is a fixed fraction of slew and delay and is checked once per cell kind against a quarter of it (the architecture, sections Side states and Measurement definitions).
     - The characterisation screens every state at the grid corners and centre and prints the result per arc edge. tests/logic.test covers the worst-state picker (logic-3.1 to logic-3.5, unequal delays in both orders and equal ones) and the screen choice (logic-4.1, a state slowest at only one screen point is swept), and tests/characterize.test covers the merge of swept states (characterize-7.4 and 7.5). The budget report records the CPU time of every cell.
   * - R10
     - high
     - At sky130 ss_n40C_1v28 the shipped tables are slower than ngspice on plain netlists by a per-cell median of 29 % to 37 %, and by about 10 % with RC extraction. The a2111oi_1 arc from D1 to Y rising at 0.01 ns and 0.5 fF takes 2.348 ns in the table and 0.962 ns in ngspice. The kit median can therefore be missed.
     - A corner that misses its kit median is left out of the written Liberty and listed with its measured median. The studies keep running on the built Liberty, labelled as not signed off, and RC-extracted netlists are the route back (the architecture, section Risks).
     - ``signoff run signoff/sky130.toml`` in CI (``make check``). The buf_8 Liberty of ss_n40C_1v28 missed the kit median (26.2 % against 25 %), so that corner is left out and listed by name with its measured median, while tt_025C_1v80 keeps a library (14.7 %). The lowest-corner report names the run.
   * - R11
     - high
     - A sky130 configuration whose only corner is left out ends in ``SIGNOFF ERROR`` ("no [[corner]] has a lib"). No pending row can hold that, so CI would fail on every landing.
     - The locked sky130 limits also carry the typical corner tt_025C_1v80. It keeps a library in the sky130 sign-off and is the baseline for the lowest-supply errors (the architecture, section Kits and corners).
     - ``signoff run signoff/sky130.toml`` in CI (``make check``), with the lowest corner left out when it misses its kit median.

.. list-table:: Cases of the second review that held
   :header-rows: 1
   :widths: 10 7 30 30 23

   * - Case
     - Severity
     - Failing case
     - Rule adopted
     - Part that brings its test
   * - Constraint bound
     - high
     - No CI check proves the specification's worst-error bound on setup, hold, recovery, removal and pulse width, because the sign-off compares constraints only roughly. A bisection over a 6 ns bracket with 8 steps leaves 23.4 ps of doubt, while the bound for a 100 ps setup is 5 ps.
     - A constraint gate in CI compares the written constraint tables with finely resolved ngspice searches at fixed off-grid slew pairs that no grid choice saw. It fails when the worst error exceeds 5 % or 2 ps, whichever is larger.
     - Comes with the flops.
   * - gamma3 refusal
     - medium
     - Refusing every node with a negative t0 also refuses nodes whose median is within the bound. On the 4-section ladder of 500 ohm and 10 fF per section, n1 has t0 = -1.90 ps and a median of 6.83 ps against 5.59 ps in ngspice, and n2 has t0 = -0.89 ps and a median of 21.85 ps against 20.47 ps. Both would count as misses.
     - gamma3 is withheld only when mu2 or mu3 is not positive or the median is not positive, and a figure whose t0 is negative is marked. Node s of the tree in R7 still has no figure, because its median is -9.55 ps.
     - tests/wire.test: wire-3.4 (marked figures at n1 and n2, unmarked ones at n3 and n4) and wire-3.5 (no fit where mu2 or mu3 is not positive).

The ladder and tree figures of the second table come from one ngspice run per circuit (a 0.1 ps step, ``reltol=1e-6``) and an mpmath inversion of the regularised incomplete Gamma function, made in a scratch folder on 2026-12-19 and not kept in the project.

.. list-table:: Changes found while the buffers were characterised
   :header-rows: 1
   :widths: 10 7 30 30 23

   * - Case
     - Severity
     - Failing case
     - Rule adopted
     - Test or run that covers it
   * - Transient step
     - high
     - A step tied to the smaller of the input slew and the expected delay needs about 10^6 steps for a 10 ps ramp into 5 pF, where the sky130 buf_8 output rises in 41 ns (20 % to 80 %) at ss_n40C_1v28. Tied to the larger of the input ramp and the output transition instead, the sg13g2 buf_8 falling delay at a 2.5 ns ramp and 1 fF moved 0.76 % at a quarter step.
     - The maximum step is 1/40 of the expected output transition from two scout runs per arc edge. The input ramp needs no step of its own, because its corners are breakpoints and it is linear between them. Two grid corners of every arc edge are run again at a quarter step, and their delays must agree within 0.5 %.
     - The step check of every characterisation run in ``make check``, printed per arc edge.
   * - Midpoint rule near zero
     - medium
     - The sky130 buf_8 rising delay at tt_025C_1v80 and 0.5 fF falls from 139 ps to -28 ps as the input slew grows to 5 ns. A purely relative 2 % rule at a midpoint where the delay is a few picoseconds refines without end, and the cell was left out after 9 added index points.
     - A midpoint misses when bilinear lookup is off by more than 2 % or 0.8 ps, whichever is larger. The 0.8 ps keeps the ratio of 2 % to the 5 % of the arc bound against that bound's 2 ps.
     - tests/characterize.test (a miss of 0.7 ps passes and one of 0.9 ps does not, near zero), and the sign-off arcs check between grid points.

The figures of the third table come from characterisation runs of the working tree on 2026-12-19, before commit 17995c3. The 41 ns rise is the 20 % to 80 % transition at 5 pF and the 0.01 ns index in the ss_n40C_1v28 Liberty that commit c87071c built.

.. list-table:: Changes found while the combinational cells were characterised
   :header-rows: 1
   :widths: 10 7 30 30 23

   * - Case
     - Severity
     - Failing case
     - Rule adopted
     - Test or run that covers it
   * - One grid per output
     - medium
     - With one grid for every arc of an output, sg13g2_nand2_1 at slow_1p08V_125C grew to 15 x 16 points for all four arc edges and cost 3,599 runs, because its A to Y rising delay needed points that the other edges did not.
     - Each arc edge has its own table template and grid, refined on its own midpoints. The same cell then needed 2,269 runs, with grids from 11 x 13 to 14 x 14.
     - The grid of every arc edge is printed by each characterisation run in ``make check``.
   * - Added-point bound
     - medium
     - At 8 added points per axis the A to Y rising delay of sg13g2_nand2_1 was left out with a midpoint 1.60 times the allowed miss on an 11 x 12 grid. It met the rule on a 15 x 16 grid, with 8 added slews and 9 added loads.
     - At most 12 points are added per axis.
     - The characterisation of every cell in ``make check``; a table that still misses is left out with its arc and listed.
   * - Scout estimate at slow ramps
     - high
     - The scout runs at the fastest ramp only, where the output transition is shortest. A step and a window taken from it at every slew gave 300 to 2,450 time points a run for sg13g2_mux4_1 (eleven runs took 6.4 s on one core), and when the window was shortened, 42 screen points of sg13g2_a221oi_1 at slow ramps ended before the output crossed and had to be run again.
     - The scout runs the first state at all four grid corners with a step of at most 2 ns, and the screen's four corner runs of each state then replace that estimate. Either is interpolated in slew and load for every point of its state. The step is 1/20 of that transition, and the window ends twice the delay plus transition after the input crossing.
     - The quarter-step check of each output's first arc edge at two corners and the grid centre, printed in ``make check`` (largest change 0.34 % in the run that the characterisation report names).
   * - Near-equal side states
     - medium
     - The data inputs of sg13g2_mux4_1 have eight side states that differ only in the unselected inputs. Their delays differ by less than 0.5 % or 0.2 ps at every screen point, and yet a different state was slowest at different points. Sweeping every state that won a point took 8,715 runs and 1,800 s of ngspice CPU for that cell.
     - A state is swept besides the one slowest at the most screen points only when it beats that one at some point by more than 0.5 % or 0.2 ps, whichever is larger, a tenth of the arc bound. The same cell then took 4,099 runs and 1,085 s.
     - tests/logic.test (logic-4.1 and logic-4.2a to 4.2c: a win by 0.4 % and by 0.6 %, by 0.19 ps and by 0.21 ps near zero, and the leading state in either order).
   * - Model load per deck
     - high
     - sky130 decks of at most 400 points, split across three workers down to 100 points, took 77 ngspice processes at ss_n40C_1v28 and 103 at tt_025C_1v80, each loading the device models in about 8 s, which was about half of the sky130 ngspice CPU time. A CI run under `taskset -c 0,1` on a clean clone of the commit before the change had finished 6 of the 18 cell characterisations after 30 minutes, and was stopped.
     - A sky130 deck carries up to 2000 points, and a batch is split across the workers only where each deck keeps 1000. An sg13g2 deck carries up to 200 points and is split down to 50.
     - tests/characterize.test (characterize-9.1 and 9.2, counts just past each limit), and the CI time in the budget report.
   * - Scout window
     - medium
     - A scout run over 5 us with a 2 ns step cap takes at least 2,500 steps, so the 72 scout runs of sky130_fd_sc_hd__fa_1 at ss_n40C_1v28 took 51 s. A 50 ns cap let ngspice step over a slow ramp: the sky130 nand2_1 delay at ss_n40C_1v28, a 5 ns slew and 0.5 fF came out as 0.17 ns instead of 1.29 ns.
     - The scout keeps the 2 ns cap and runs 400 ns past the end of the ramp. A scout point whose output has not crossed by then is run again over 5 us.
     - The scout runs of every characterisation in ``make check``.
   * - Screen runs in the tables
     - high
     - Reusing the screen's corner runs, which had the scout's step, beside sweep runs with the screen's step put steps of about 1.2 ps into the transition table of sky130_fd_sc_hd__mux2i_2 from S to Y, which the midpoint rule then chased down to a 0.16 ps slew interval, and the quarter-step check of sky130_fd_sc_hd__a2111oi_1 at ss_n40C_1v28 compared two steps and failed at 0.51 %.
     - Screen runs only choose the states. The sweep runs every point of the tables, the grid corners included, with one step rule.
     - The same check and the characterisation run in ``make check``.
   * - Transition of the slowest state
     - medium
     - Where two swept states swap places as the slowest, the transition table, which follows the state of the slowest delay, steps from one state's transition to the other's. For sky130_fd_sc_hd__fa_1 at tt_025C_1v80 the CIN to COUT rising transition and the B to SUM falling transition still missed a midpoint by about 2 times the allowed after the added-point bound, on 11 x 13 and 16 x 17 grids.
     - No change to the rule. The two arcs are left out of the written Liberty and stand on the pending list with their measured misses. The flip-flops' clear arcs, where the same happened, now have one timing group per swept state with a ``when`` condition (fifth table); the combinational arcs do not have them yet.
     - ``scripts/check_pending.tcl`` in ``make check`` fails when a left-out arc has no row of its own.

The figures of the fourth table come from characterisation runs of the working tree on 2026-12-20, made while commits 6f64b5b and 2478cae were written, and from the CI run of commit 6f64b5b that was stopped. The misses in the last row are those of the CI run that the characterisation report names.

.. list-table:: Changes found while the flip-flops were characterised
   :header-rows: 1
   :widths: 10 7 30 30 23

   * - Case
     - Severity
     - Failing case
     - Rule adopted
     - Test or run that covers it
   * - Scout step on a slow clock
     - high
     - A sg13g2_dfrbp_1 scout run with the 2 ns step cap at a 2.5074 ns clock slew (a 4.2 ns ramp) and 0.3 pF never captured the new state, so its clock to Q_N delay could not be measured. A 1 ns cap captured it.
     - A flip-flop scout steps at an eighth of the measured ramp, between 20 ps and 2 ns, and runs 20 ns past the ramp (200 ns when run again).
     - The scout runs of every flip-flop characterisation in ``make check``.
   * - Latch nodes and the step
     - high
     - With a step of 1/20 of the output transition, the sg13g2_dfrbp_1 clock to Q delay at a 0.0186 ns slew and 0.3 pF moved 1.03 % at a quarter step, past the 0.5 % allowed: 1.5942 ns at a 93 ps step against 1.5785 ns at 2 ps. The latch nodes switch far faster than the loaded output.
     - Flip-flop and constraint decks set ``trtol=1``, which tightens ngspice's truncation error control where the latches switch. The same point then gave 1.5785 ns at a 93 ps step.
     - The quarter-step check of each flip-flop output's first arc edge in ``make check``, and the constraint step check of each flip-flop.
   * - Clear arc side states
     - high
     - The slowest clock and data levels during a clear of sg13g2_dfrbp_1 change across the grid, and the merged RESET_B to Q_N rising transition missed a midpoint by 10 to 22 ps (9 to 13 times the allowed) in every round, growing to an 18 x 15 grid. The whole cell took 2,727 s of ngspice CPU before its clear arc was left out.
     - Each swept state of a clear or preset arc gets its own timing group with a ``when`` condition of its clock and data levels, and its own grid.
     - tests/constraint.test (constraint-9.1), and the grids printed by the characterisation in ``make check``.
   * - Printed offsets
     - medium
     - ngspice prints a search's offsets with six significant digits, so a bracket end of 1.6237967 ns came back as 1.6238 ns and the check that each run sat at its offset failed every sky130_fd_sc_hd__dfxtp_1 search.
     - A printed offset matches the intended one within 1e-5 of its size.
     - tests/constraint.test (constraint-1.5 and 1.7).
   * - Constraint tables between grid points
     - high
     - On the kit's 4 x 4 constraint grid the sg13g2_dfrbp_1 tables missed fine searches at the geometric middles of the first intervals: the D setup for a rising edge by 3.95 ps at slews 1.78 ns and 0.098 ns, and the clock pulse widths by 22 ps and 23 ps at 0.098 ns (2.3 and 2.0 times the 5 % or 2 ps allowed).
     - The middle of every grid cell is searched, and a table whose lookup misses a middle by more than 3 % or 1.2 ps is left out and listed. The gate searches at points a third into the first interval and two thirds into the last, which neither the grid nor a refinement by middles ever holds.
     - ``scripts/gate_constraints.tcl`` in ``make check``; tests/constraint.test (constraint-8.1 to 8.7 and 10.1 to 10.6).
   * - Refining the constraint grid
     - high
     - With the arcs' rule (2 % or 1 ps at every middle) and up to 6 added points per axis over 4 rounds, the sg13g2_dfrbp_1 setup, hold, recovery and removal tables still missed by 6 to 11 ps on 8 x 8 to 10 x 10 grids and were left out, and the cell took 3,453 s of ngspice CPU. At 3 % or 1.2 ps over two rounds, 2 of the 23 tables of sg13g2_dfrbp_1 and sky130_fd_sc_hd__sdfxtp_1 were written, and the constraint searches of sg13g2_dfrbp_1 alone took 1,208 s. The misses sit in the first slew interval, where the constraints bend most, and the CI budget has no room for the rows that they need.
     - The middle rule is three fifths of the gate's bound, because near the 1.1 limit the delay grows slowly with the offset and a search's value moves by a picosecond or two. The kit's grid is checked once and not refined, and every table that misses is left out and listed with its measured miss.
     - The pending list, and ``scripts/check_pending.tcl`` in ``make check``, which fails when a left-out table has no row of its own.
   * - Constraint step at the lowest sky130 corner
     - medium
     - At ss_n40C_1v28 the sky130_fd_sc_hd__sdfxtp_1 setup search with a step of a tenth of its 1.2 ns clock-to-output delay gave 372.2 ps against 384.9 ps at a quarter step, 12.8 ps apart where 9.6 ps are allowed, and the cell was left out of that corner's Liberty.
     - No change yet. The corner stands outside the sign-off and outside CI, and its pending row names the left-out cell.
     - A ``make`` run of commit fc85d6c, and the pending row of ss_n40C_1v28.
   * - Cost of the flip-flops
     - high
     - Before their constraint grids were settled, sg13g2_dfrbp_1 took 2,225 s of ngspice CPU, sky130_fd_sc_hd__sdfxtp_1 947 s and __dfxtp_1 227 s at tt_025C_1v80, on top of the 3,612 s of the last CI run, which with the lowest sky130 corner does not fit 60 minutes on two cores.
     - CI characterises the two signed-off corners whole (``tests/cases/ci_sample.tcl``). sky130 ss_n40C_1v28, which stands outside the sign-off, is characterised by ``make`` alone.
     - The budget report, with the times of the CI run.

The figures of the fifth table come from characterisation runs of the working tree on 2026-12-20, made while the flip-flops were added.

.. list-table:: Changes found while the nets were built
   :header-rows: 1
   :widths: 10 7 30 30 23

   * - Case
     - Severity
     - Failing case
     - Rule adopted
     - Test or run that covers it
   * - Inner node names
     - high
     - OpenSTA 3.1.0 reads an inner SPEF node only as ``net:number``. A node ``n0:j7`` gave warning 1654 ("not a pin or net:number") on every line that named it, and a file without ``*L_UNIT`` stopped with error 1670 at its first ``*D_NET``.
     - Every node other than the root is a zero-load output port named after the node, or a receiver cell's pin, so that no inner node needs a number and OpenSTA can report any node. Every file carries ``*L_UNIT 1 HENRY``.
     - The SPEF gate in ``make check`` (``scripts/gate_spef.tcl``), which fails on any line of ``sta`` it cannot classify.
   * - Cell sinks
     - medium
     - With a receiver cell's input pin as a sink, ``report_net`` prints the pin and total capacitance as a range from the Liberty's ``rise_capacitance`` and ``fall_capacitance`` (0.30081 pF to 0.30128 pF for the sg13g2 tree of seed 7 with five cell sinks, whose own sum is 0.30104 pF), so no single total can be compared.
     - Where the sinks are cell pins, the SPEF carries the wire capacitance alone and the range must hold the net's own sum, whose sink loads are the pins' ``capacitance``. Where they are ports, the SPEF carries the receiver capacitance and the total must equal the sum within 1e-6.
     - tests/spef.test (spef-5.3, spef-5.4 and spef-6.1) and the SPEF gate.
   * - Sink corner of sky130
     - medium
     - The sink pins come from the project's own Liberty, but the sky130 lowest-supply corner stands outside the sign-off and has no committed Liberty, and a Liberty in ``build/`` would make the committed trees depend on the last build.
     - A kit descriptor names the corner whose committed Liberty gives the sink pins: tt_025C_1v80 for sky130 and slow_1p08V_125C for sg13g2.
     - tests/spef.test (spef-3.1 and spef-3.4).

   * - Deep ladders
     - medium
     - OpenSTA 3.1.0 read a ladder of 10,000 nodes in 3 s and one of 20,000 in 9 s, and crashed (a segmentation violation in ``report_net``) on a ladder of 25,000 nodes, which the first node limit of 50,000 allowed.
     - The node limit is 10,000 nodes and the sink limit 2,500 sinks. A count past either is an error that names its option.
     - The SPEF gate reads the deepest ladder that the limit allows for each kit. tests/spef.test (spef-2.4, spef-3.6 and spef-3.7) tries each limit and one past it.
   * - Leading zeros
     - medium
     - Tcl's ``expr`` read ``-r 010`` as octal, so the ladder was written with 8 ohm while its first line recorded ``-r 010``, and ``08`` failed as not finite.
     - A value's number is scanned in decimal, as SPICE reads it.
     - tests/spef.test (spef-1.1a).

The figures of the sixth table come from ``sta`` runs of the working tree on 2026-12-20, made while commits a4cc976 and e0cc571 were written.

.. list-table:: Findings of the review of the krylov wire model
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - ID
     - Severity
     - Failing case
     - Fix in the plan
     - Test or run
   * - K1
     - medium
     - A two-sink star with 1 kohm and 10 fF on each branch, and a chain of 1 kohm with no capacitance then 1 kohm with 10 fF, span no second basis vector. The plan called that rank loss an error, although the reduced model is then exact, and a gate would count it as a miss.
     - The build stops when a new vector keeps less than 1e-10 of its norm after orthonormalisation, and uses and reports the order reached.
     - tests/wire.test: wire-5.3 (both stop at order 1), wire-6.5 (their delays and slews at every node within 0.1 % of ngspice with a 20 ps slew) and wire-5.7 (the 1e-10 rule just past and just inside its limit).
   * - K2
     - medium
     - tcllib's ``eigenvectorsSVD`` takes an unsymmetric matrix and ``choleski`` zeroes a non-positive pivot, both without an error. On the 4-section ladder with a 40 fF sink at q = 2, Cr^-1 Gr gives 6.49 ps and 218.4 ps instead of 7.04 ps and 118.7 ps.
     - The basis is orthonormal in the capacitance inner product, so only the symmetric Gr goes to the eigensolver. Symmetry is checked first, and every eigenpair's residual (at most 1e-9 relative) and sign after.
     - tests/wire.test: wire-5.1 (7.04 ps and 118.69 ps against a 2 by 2 hand calculation), wire-5.5 (an unsymmetric and an indefinite matrix are refused) and wire-5.6 (a residual just past 1e-9 is refused and one just inside it kept).
   * - K3
     - medium
     - q was picked again on every run, so editing the generator's range constants or adding a harsh training seed after a held-out miss would change the held-out result or the order without a committed choice.
     - q is committed with the recommended model and the sha256 of the seed lists and of the range constants, which the gate recomputes. The held-out seed list only grows.
     - Comes with the wire study and its gate. Until then ``-order`` defaults to 6.
   * - K4
     - medium
     - A wire run whose stop time follows the expected delay ends at 4.67 ns for the 4-section ladder at a 5 ns slew, while the far end crosses 80 % at 6.72 ns, so the slew measure fails and the point is lost.
     - A wire run stops at the end of the ramp plus ten times the net's largest m1.
     - tests/wire.test: wire-6.2 (the 1.5 ns and 5 ns runs keep their slew at n1 and n4) and wire-6.3 (the 5 ns run stops at 8.833 ns, and a copy stopped at 6.70 ns loses the slew and fails).
   * - K5
     - low
     - The command table and the file list named four wire models, so ``-model krylov`` was not a documented option and nothing set the order.
     - The command takes ``-model krylov`` and ``-order``, whose default is the committed order.
     - tests/wire.test: wire-7.1 (``-model krylov -order 2``) and wire-7.2 (orders 0, 11 and 2.5 are errors that print nothing).

.. list-table:: Changes found while the wire models were built
   :header-rows: 1
   :widths: 10 7 30 30 23

   * - Case
     - Severity
     - Failing case
     - Rule adopted
     - Test or run that covers it
   * - Krylov start vector
     - high
     - A basis that starts at the final value (all ones) loses the definiteness of the capacitance inner product where a node has no capacitance. On the chain of K1 it stops at order 1 with one time constant of 10 ps at both nodes, while the net's is 20 ps and its uncharged node follows the input half way at once, so the model is not exact there.
     - The basis spans m1 to mq, the deviation of every node from its final value, which leaves the final value exact and keeps m1 to mq at every node. On the ladder of K2 this basis gives the review's 7.04 ps and 118.7 ps.
     - tests/wire.test: wire-5.2 (m1 to mq at every node of a branched tree within 1e-9 of dense solves at q = 2, 4 and 6) and wire-6.5.
   * - Order 1
     - low
     - tcllib's ``eigenvectorsSVD`` refuses a 1 by 1 matrix ("Expected a square matrix"), which every order-1 model gives.
     - A 1 by 1 reduced matrix is its own eigenvalue.
     - tests/wire.test: wire-5.3 and wire-6.5.
   * - Ratio slew
     - low
     - The RAPID paper's equation 60 writes the slew as sqrt(Tin^2 + 2 pi R^2 mu2), with 2 pi fitted to its own slew definition, while the kits' headers give 20 % and 80 % thresholds.
     - The ratio variant keeps the coefficient of the header's thresholds, ks = ln(4)^2 for 20 % and 80 %, and scales mu2 by R^2.
     - tests/wire.test: wire-1.4 and wire-4.1.
   * - OpenSTA pin figures
     - medium
     - ``get_property`` of a pin's ``arrival_max_rise`` stopped OpenSTA 3.1.0 with a segmentation violation when timing had not been updated, and ports have no arrival property.
     - The arnoldi figures are read from ``report_arrival`` and ``report_slews`` of the driver pin and the node, which update timing themselves, and every other line of the child ``sta`` fails the run.
     - tests/driven.test: driven-1.1 to driven-1.6 on made-up output, and driven-4.1 and driven-4.2 on the kits.

The failing cases of the seventh table are those that the review reported. The figures in its last column, and those of R1 and R5 in the first table, are those that tests/wire.test and tests/driven.test printed in the CI run of commit d5f6abf. In the eighth table the chain's time constants of 10 ps and 20 ps are a hand calculation, and the OpenSTA crash came from a probe of the arnoldi reading on the working tree on 2026-12-20.

.. list-table:: Changes found while the wire study was built
   :header-rows: 1
   :widths: 10 7 30 30 23

   * - Case
     - Severity
     - Failing case
     - Rule adopted
     - Test or run that covers it
   * - Reference step
     - medium
     - The ramp-driven reference stepped by 1/200 of the smallest measured m1 alone. At the kit's fastest ramp (10 ps at sky130, a 16.7 ps full swing) a net whose sinks all have an m1 larger than the ramp would be stepped by 1/200 of that m1, coarser than 1/200 of the ramp.
     - The maximum step is 1/200 of the smaller of the ramp and the smallest sink m1.
     - tests/wire.test: wire-6.7, with the ramp the smaller and the larger.
   * - One point per sink
     - medium
     - Every measure of a reference run was echoed under the run's own name, and the deck runner fails a whole point when one of its measures fails, so one lost sink would have lost every sink of the net.
     - Each sink is its own point. A failed sink is listed with its cause and never filled, and the others keep their figures.
     - tests/wire.test: wire-6.3 and wire-6.8; tests/study.test: study-1.3.
   * - Driven step
     - medium
     - A driven run steps by a share of the smallest sink m1, and tree_sky130_3_5 has a sink with m1 of 0.34 ps. At the 5 ns ramp its window is about 20 ns, so a step of 1/200 of 0.34 ps means about ten million steps of the buf_8 transistor netlist, and four such runs had not ended after six minutes.
     - The driven run takes a node's m1 as at least 2 ps when it sizes the step, which still resolves a crossing to 10 fs, far inside the 2 ps floor of the bound. The driven class gates nothing. The ramp-driven reference keeps its rule, and its slowest run took about 40 s.
     - tests/driven.test: driven-2.6, just below and just above 2 ps.
   * - Arnoldi per net
     - low
     - One child ``sta`` per sink would start more than a thousand ``sta`` processes for the driven class.
     - One child ``sta`` reads the driver pin and every sink of a net, and the figures are keyed by pin.
     - tests/driven.test: driven-1.7 on made-up output, and the study's driven class.
   * - Driven Liberty
     - medium
     - The project's Liberty of sky130 ss_n40C_1v28 is not signed off, and the CI build of that corner holds sky130_fd_sc_hd__a2111oi_1 alone, so it cannot time buf_8.
     - In the driven class OpenSTA reads the kit's shipped Liberty of the lowest-supply corner, as ``xd::wire_delay -model arnoldi`` does, and the report says so.
     - tests/driven.test: driven-4.5, which checks the Liberty that each child read.

The figures of the ninth table come from wire-study runs of the working tree on 2026-12-20 and 2026-12-21, made while commit c8fe3a1 was written. The slowest ramp-driven run and the driven runs that had not ended were timed while a characterisation held five of the machine's eight cores.

.. list-table:: Findings of the fourth review and changes found while they were repaired
   :header-rows: 1
   :widths: 10 7 30 30 23

   * - Case
     - Severity
     - Failing case
     - Rule adopted
     - Test or run that covers it
   * - W1 krylov order
     - high
     - The committed krylov order of 4 was chosen on trees of 3 to 8 sinks. On trees of 15 to 120 sinks drawn from seeds in no list of the project it missed the bound at 7 of 894 sink and ramp points (the review's probe), and at s4 of tree_sg13g2_306_120 with the 18.6 ps ramp order 8 still misses ngspice by 2.40 times the bound.
     - The order converges per node and input slew: the basis grows two vectors at a time from order 2 until the delay and the slew move by less than a tenth of the bound between two orders, the basis is complete, or the order reaches 20, where the figure is kept, marked as not converged, counted in its own column of every table and as a miss by the held-out gate and in the training choice. ``-order`` takes 1 to 20 for a fixed order. The committed recommendation names the converged model with its share, and the gate fails when the share differs from the wire models' own. The share is a constant of the design and was fitted on no net.
     - tests/wire.test: wire-5.8 (each limit of the rule just inside and past), wire-5.9, wire-7.5, wire-7.6 (a 60-sink tree above order 4), wire-7.7 (s22 of tree_sg13g2_9_500 at a 1 ps ramp, still moving at order 20) and wire-7.8 (the review's case, 0.26 times the bound at order 14); tests/study.test: study-1.6 and study-2.6.
   * - W1 large trees
     - high
     - The net set held trees of 3 to 8 sinks only, so no gate saw a net on which the committed order fails.
     - ``tests/cases/nets.tcl`` holds a large class of 15 to 120 sinks, six training and six held-out trees per kit with seeds of their own (4001 to 4006, 4021 to 4026, 4101 to 4106 and 4121 to 4126), read through the same hashes, and the held-out gate runs the whole class in CI.
     - tests/study.test: study-7.1 to study-7.3; the held-out gate in every CI run.
   * - W2 wire step
     - high
     - A driven run of tree_sky130_3_5 at the 10 ps ramp stepped by 10 fs, following its nearest sink's m1 of 0.34 ps, and the ramp-driven references of large trees reached millions of points and more than 1 GB (the review's probe).
     - Every wire run steps by the fastest edge in the circuit, the input ramp or a quarter of the driver pin's expected transition: the step that keeps one crossing's interpolation error within 0.0025 ps, at most a quarter of the edge, and no smaller than the window over 200,000 points. A net's sinks are split over runs so that points times saved vectors times 8 bytes stays within 300 MB.
     - tests/wire.test: wire-6.7, wire-6.9, wire-6.10 and wire-6.11 (a split run equal to the whole one); tests/driven.test: driven-2.2, driven-2.3, driven-2.6, driven-4.7 (tree_sky130_3_5 at the 10 ps ramp, 0.58 ps step), driven-4.8 and driven-4.9; ``scripts/prove_step.tcl`` and ``reports/wire_step.md``.
   * - Step share
     - high
     - A fixed share of the fastest edge cannot hold 0.01 ps at every ramp: at a twentieth of the edge, sinks moved by up to 0.155 ps (sg13g2_ladder4 at the 174 ps ramp) in ramp-driven runs and 0.435 ps (tree_sg13g2_30_6 at the 640.8 ps ramp) in driven runs against a run ten times finer, while a share small enough for the 5 ns ramp would step the 10 ps ramp by less than 0.5 ps. The interpolation error of a crossing grows as h^2 over the edge, not as h over it.
     - The step is the square root of 8 times the crossing error times the edge, which gives 0.58 ps at the fastest ramp and 12.9 ps at the 5 ns ramp.
     - ``scripts/prove_step.tcl`` on the CI nets and four more.
   * - Driver pin
     - medium
     - With that step taken on the whole of the driver pin's expected transition and ngspice's default ``reltol``, the driver pin's delay moved by up to 0.15 ps at sky130's 5 ns ramp (sky130_ladder4 and tree_sky130_7_3) and sinks of sg13g2 driven runs by up to 0.0275 ps (tree_sg13g2_30_6 at the 2507.4 ps ramp) against a run ten times finer, because the buf_8 output bends faster than its transition and ngspice's default tolerance is relative (reltol 1e-3).
     - Driven decks set ``reltol=1e-4``, and the driver pin's edge counts as a quarter of its transition. The quarter was chosen from probes at one, one half and one quarter of that step on the nets of the CI sample, so on those nets the proof checks the rule but is not independent of it; the four trees that ``scripts/prove_step.tcl`` adds took no part in that choice.
     - ``scripts/prove_step.tcl``; tests/driven.test: driven-4.7.
   * - W3 recommendation class
     - high
     - At sg13g2 slow_1p08V_125C the recommended model misses the bound in the driven class, and a pending row for that finding would put an unmet accuracy figure on the pending list.
     - The recommendation is made for the ramp-driven class only. ``reports/wires.md`` and the README say so where they name it, with the driven class's worst error for each kit beside it. The driven class gates nothing.
     - ``reports/wires.md``, section Choices on the training nets.
   * - W5 step proof
     - low
     - A proof within "0.01 ps or 1 % of the bound, whichever is larger" is never tighter than 0.02 ps and names no tolerance for the driver pin.
     - Every sink delay within 0.01 ps and the driver pin's delay within 0.05 ps of a run ten times finer, judged by ``xd::wire::step_judge``.
     - ``scripts/prove_step.tcl``; tests/wire.test: wire-6.12 (each limit just inside and past); tests/driven.test: driven-4.7.

The failing cases of W1 to W5 are those that the fourth review reported, except the figures of wire-7.8, which tests/wire.test printed on the working tree on 2026-12-21. The figures of the step share and driver pin rows come from runs of ``scripts/prove_step.tcl`` and of probes of the driven deck on the working tree on 2026-12-21, before commit 22c91e2. The cases of W1 and W2 that the tests run, each a tree of the generator with a sink and an input slew, are kept in ``tests/cases/wire_cases.tcl``. The review's W4 concerned the order of two sentences of the plan and needs no change here. The ninth table's rules for the reference step and the driven step are replaced by the wire step rule above.

.. list-table:: Changes that brought CI back inside its budget
   :header-rows: 1
   :widths: 10 7 30 30 23

   * - Case
     - Severity
     - Failing case
     - Rule adopted
     - Test or run that covers it
   * - C3 committed Liberty
     - high
     - With a sample in CI, the tables outside it were held to nothing, and nothing tied the committed Liberty to a gated run.
     - ``make release`` characterises every table at every locked corner, copies the signed-off corners into ``liberty/``, runs the constraint gate, both ``signoff run`` whole and the pending check, and writes the sha256 of each committed Liberty beside its sign-off verdict into ``reports/characterization.md``. ``make check`` runs ``scripts/check_record.tcl`` first and fails on a committed file whose sha256 differs from its row, a file without a row and a row without a file. The sign-off's ``[[rebuilt]]`` check compares the CI build with ``build/committed/``, the sample's subset of the committed Liberty that ``scripts/liberty_subset.tcl`` writes.
     - tests/record.test: record-2.1 (one digit of a committed file changed), record-1.3 to 1.6 (a missing section, a garbled row, a bad sha256) and record-5.1 (the script); tests/sample.test: sample-4.1 to 4.6 (the subset of a small Liberty with tables in and out of the list, and a sample naming a table the Liberty lacks). The ``make release`` run of commit fc9ed14, whose record the characterisation report holds.
   * - X5 sample of tables
     - high
     - A sample of whole cells kept every delay table of every cell and every constraint search in CI, 5,213 s of ngspice CPU in the CI run of commit 333b972, and left no room for the path and constraint gates.
     - ``tests/cases/ci_sample.tcl`` names a fixed list of delay and transition tables for every built cell at each signed-off corner, and the tables of the sky130 path's arcs at ss_n40C_1v28. ``scripts/choose_sample.tcl`` writes it from the costs that a ``make release`` run measured: every deck's CPU is shared over its runs by window over step, each cell keeps its cheapest arc, and the cheapest other arcs follow while the sample, scaled to the slowest run on record, stays within 2,400 s. A sampled cell runs no constraint search. In CI the constraint gate fails when the committed Liberty holds a constraint table, since no search in CI covers one yet.
     - tests/choice.test (the budget just inside and past, the cheapest arc in both orders, required arcs without a cost); tests/characterize.test: characterize-13.1 to 13.3 (a sample naming a table the cell lacks fails) and 11.3 (only the named tables are written). The CI run that the budget report names.
   * - Model loads
     - high
     - A sky130 ngspice process spent about 6 s loading the device models before its first transient, and every round of every cell started its own processes. sky130_fd_sc_hd__inv_1 at tt_025C_1v80 took 65.2 s of ngspice CPU in nine processes with the code of commit 333b972, and 19.8 s in two in the release run of commit fc9ed14, on the same machine and with the same tables.
     - Each worker keeps one ``ngspice -p`` session per cell and sends every round's ``alter``, ``tran`` and ``meas`` lines on its input, ending each job with an echoed marker. A job's CPU is read from ``/proc`` before and after it. The cache key of a session's job covers the deck, its files, its environment and every command sent. A job whose commands leave a control block open is refused, since ngspice would swallow the marker.
     - tests/deck.test: deck-10.1 to 10.12 (one process for two jobs, a session across runs, the key with one command changed, an error that ends the session, a process that dies in a job). The release run wrote the committed Liberty of both signed-off corners byte for byte as the earlier batch runs had.
   * - Split states in a sample
     - medium
     - Where a sample held one edge of an arc, the arc's other edge was never screened, so an arc that a whole build splits into ``when`` groups would have been written as one group, and the flip-flops' settling time, which follows every scouted edge, would have changed.
     - A sampled cell is scouted and screened in every arc edge, as in a whole build, and only the sampled grids are swept.
     - tests/characterize.test: characterize-13.3; the ``[[rebuilt]]`` check of the CI run.
   * - Delay without its slew
     - low
     - A timing group holding a delay table without its transition table makes OpenSTA warn (Warning 1210).
     - The sample reader refuses a delay table named without its transition table.
     - tests/sample.test: sample-1.7.

The model-load figures of the third row come from ``scripts/characterize.tcl`` runs of commit 333b972 and of the release run on 2026-12-21, on the same machine. This table replaces the fifth table's rule for the cost of the flip-flops, under which CI characterised both signed-off corners whole.

.. list-table:: Changes that the path correlation forced
   :header-rows: 1
   :widths: 10 7 30 30 23

   * - Case
     - Severity
     - Failing case
     - Rule adopted
     - Test or run that covers it
   * - Subcircuit scan
     - high
     - OpenSTA 3.1.0's ``write_path_spice`` on the sg13g2 path with the kit's netlist stopped with error 1605, missing definitions for ``.ends`` and ``m=1``, because it takes the last word of each ``X`` statement as a subcircuit to copy.
     - ``xd::correlate`` writes a run-time copy in which each cell wraps ``CELL_core``, the kit's subcircuit renamed, with every core before the wrappers and a comment line naming the core between the wrapper's ``X`` line and ``.ends``. The kit files are never changed.
     - tests/path.test: path-8.1 (error 1605 on the kit file, a deck from the copy) and path-8.2 (sg13g2_nor3_2 from the copy gives the kit subcircuit's delay within 1e-6).
   * - Written deck
     - high
     - The written deck's clock ramp lasted 0.0305 ns from rail to rail, the Liberty's smallest slew index, where OpenSTA timed u1/CLK with a 0.1 ns transition. It set no state in u1, left the capturing flop and its pin load out, stepped at 0.1 ps with no largest step and had no ``.temp``.
     - The run-time deck takes the clock transition that OpenSTA used, loads the opposite state into u1 with a first clock edge, switches the data pin while the clock is high, places u9 on the last net, steps by the wire runs' rule on the fastest edge of the path and carries the corner's device models and ``.temp``. Its comments name every change.
     - tests/path.test: path-12.1 to 12.3; the path gate.
   * - Side states
     - high
     - With the side inputs of sky130_fd_sc_hd__a2111oi_1 tied to A1 = A2 = 0, the falling path at tt_025C_1v80 passed its D1 to Y stage in 206.77 ps in ngspice against 277.66 ps in OpenSTA (+34 %), and the whole path missed by +6.68 %, because the table holds the slowest state, A1 = 1 and A2 = 0.
     - Each side input is tied to the state that the characterisation swept for the arc, the rising output's state where the two edges swept different ones. The same path then came within +0.08 %.
     - The path gate; the recipe in ``tcl/path.tcl``.
   * - Printed digits
     - medium
     - ngspice's ``echo`` prints six digits, so crossing times near 10 ns came out in steps of 0.1 ps and short wire stages read 0.00 or 0.10 ps.
     - Every crossing after the clock pin's is printed in ps after it.
     - tests/path.test: path-4.1.
   * - One reference run
     - medium
     - The deck's window and step follow the timed arrivals and slews, so a deck per calculator and Liberty would be a different ngspice run each, four times the cost.
     - The gate correlates each path and edge once with the project's Liberty and OpenSTA's default calculator. The other calculators and the shipped Liberty are timed on the same path, must pass the same pins with the same edges, and are paired with that run.
     - tests/path.test: path-11.1.
   * - Settling
     - low
     - The delay of the sg13g2_nor3_2 stage of the sg13g2 path, as it was tied before the side-state row, moved from 227.47 ps to 229.51 ps and 230.90 ps as the settling time after the first clock edge grew from 1.5 to 3 and 5 times the path's arrival plus its end slew, and the arrival at u9/D by 4.2 ps (0.26 %), because the internal nodes of its series stack settle slowly at 125 C.
     - The deck settles 1.5 times the expected arrival plus end slew, and the shift is left as a finding well inside the 10 % bound.
     - The scratch runs below.
   * - Whole build at ss
     - medium
     - The ``make release`` run of commit fc9ed14 left sky130_fd_sc_hd__sdfxtp_1 out of sky130 ss_n40C_1v28, so the sky130 path cannot be timed there with the whole build.
     - ``make`` writes the path report with the CI sample's build of that corner, which holds every arc of the sky130 path. The left-out cell stands on its pending row.
     - ``reports/paths.md``, which names its run.

The figures of the twelfth table come from runs of ``xd::correlate`` and of its child ``sta`` on the working tree on 2026-12-21, before the path correlation was first committed, made in a scratch folder and not kept in the project.
