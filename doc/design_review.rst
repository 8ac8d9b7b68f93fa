Design review
=============

This document keeps the result of the design review of the architecture, which examined the plan before any design work, of a second review that worked five more cases, of the reviews of the first slice and of the capacitance change and the model plan, and of the reviews of the changes made to the architecture since, the three-state buffer last. Every finding is listed with the case that showed it, the fix, and the test or run that covers it. A finding whose test needs a part that is not built yet names that part, mostly with its row on the pending list (``signoff/pending``).

Design review of the architecture
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 33 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - On sg13g2_inv_1 (A to Y, 2.5074 ns slew, 1 fF), a weaker PMOS lowers the switching point, so the output falls earlier while the rise gets slower. Forcing every ageing coefficient to be non-negative would have dropped the falling arcs from the aged library, and clamping them to the fresh value would have missed ngspice by 38 %.
     - high
     - Aged tables follow ngspice and are never clamped. ``rageta ageing-report`` (``src/report/ageing.cpp``) writes ``build/report/CORNER/faster_entries.md``, which gives for every table the number of entries that get faster and the largest change, and ``entries.csv`` with every entry. It fails when a cell_rise entry of a single-stage cell gets faster, because there the rising output is pulled up by the aged PMOS. In a multi-stage cell a cell_rise entry can get faster too, and it is only listed (A8). The rule that ageing never shortens a delay will be held per port path by the timing report.
     - ``tests/lib/test_written_corners.cpp`` "aged inv_1 cell_rise grows at every grid point" and "inv_1 cell_fall at the slowest slew and least load gets faster and is listed", run by ``make check-lib`` in CI. The path rule is tested with the timing report (later part, ``part:timing:report``).
   * - R2
     - The six named cells at typ need about 23,000 transients, which takes about an hour on 2 cores against a 15-minute slot.
     - high
     - The CI sample is sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1 and sg13g2_nor2_1 (``bench/ci_cells.toml``). sg13g2_buf_1 joined the sample because ABC warns on a library without a buffer, which fails ``make map-check`` (R12). The bench prints the transient count of every cell next to its bound from ``[transients]`` in ``bench/sweeps.toml`` and fails when a count is over. CI prints the wall time of ``make lib``. The measured cost per transient is in A2 and B3. The flip-flops are built outside CI (B3, G3) and committed under ``samples/``, where signoff judges them at both corners, and ``[[rebuilt]]`` holds the committed cell files of the CI sample to what CI builds.
     - The bench output of ``make lib`` in CI, where sg13g2_ebufn_2 has joined the sample (R4). ``make model`` prints the sensitivity transients of every cell against ``[model.transients]`` and fails when one is over (K3).
   * - R3
     - sg13g2_dfrbp_1 hold_rising at (18.6 ps, 516 ps) is -2.74 ps in the kit. A bracket of 0.25 to 4 times that value cannot hold a true value of +3 ps, so bisection would settle on an end of the bracket.
     - high
     - Fixed. The bracket is the neighbouring entry's result (the kit's value at the first entry of each job) plus and minus 200 ps. Both ends are simulated first, the bracket doubles up to three times, and a table whose bracket never splits fails by name. Ten bisection steps resolve 0.39 ps. The search runs in the control script (``constraint_job`` in ``src/bench/sequential_bench.cpp``), and ``check_search`` rebuilds every search from its echoed steps and refuses one that does not follow.
     - ``tests/runner/test_flop_bench_run.cpp``: at this point the bracket -202.74 and +197.26 ps splits at once and the search ends at -7.43 ps with 0.39 ps resolution, the cell captures there and is disturbed 30 % plus 2 ps short of it. A removal with its sign flipped, whose pass lies below the boundary, is searched to 47.99 ps from the other side. ``tests/unit/test_flop_bench.cpp`` "check_search" holds the bracket rules with a true value of +3 ps and the swapped case, and refuses tampered searches. signoff's setup, hold, recovery, removal and pulse items pass for both flip-flops.
   * - R4
     - sg13g2_ebufn_2 TE_B rising with Z high into 1 fF. The output keeps its charge, so three_state_disable has no crossing to measure.
     - high
     - Fixed. The disable runs put a 10 kOhm resistor to the opposite rail on the output (``pull_ohms`` in ``[three_state]`` of ``bench/sweeps.toml``), next to the table's load, and take the delay to a change of 10 % of the supply from the level that the driver held before the edge (B2). The bench (``bench/templates/three_state_deck.sp``) and the own check (``bench/templates/check_three_state_deck.sp``) read the same values. The load is the table's load less Z's own capacitance (T1). The transitions are the enabled driver's (T3).
     - ``make three-state-check`` in CI holds every disable table of sg13g2_ebufn_2 at two grid points and two points between grid points to ngspice within 5 % or 2 ps at ``typ`` and ``typ_stress``. ``tests/checks/test_three_state_check.sh``: a written entry 10 % off fails on its table, and the disable deck without the pull resistor (``tests/checks/three_state_no_pull.patch``) fails to measure. ``tests/unit/test_three_state.cpp`` holds the growth of a written disable delay with the load to the pull resistor's time constant by hand within 3 % (T2).
   * - R5
     - Two 100 ps paths meet with independent 5 ps random parts. The paper's maximum gives mu 100 ps and sigma 7.07 ps, where the true maximum has mu 102.8 ps and sigma 4.13 ps.
     - high
     - mu and sigma will be gated per sensitised port path, as sums along the path. The port maximum will be reported by the paper's rule and by Clark's moment matching, compared with the Monte Carlo per sample and not gated. Each Monte Carlo sigma will be printed with its bootstrap interval.
     - The tie as a unit test and the Monte Carlo run, with SSTA and the timing report (later part, ``part:timing:report``, ``part:proof:monte_carlo``).
   * - R6
     - A profile at 358 K and 398 K and one at 320 K and 385 K wrote the same aged files. The aged library also needed duty cycles that only the later timing stage computed.
     - medium
     - An aged corner is named KITCORNER_PROFILE (for example typ_stress), and every file of it is placed under ``build/bench/typ_stress``, ``build/lib/typ_stress`` and ``build/report/typ_stress``. The corner takes the profile's ``name`` key, which must equal the profile's file name, and the bench result stores the profile's SHA-256 (A6). The aged bench refuses to run before the fresh corner's results exist (``src/bench/flow.cpp``), because it starts from the fresh index (A10). Duty propagation will be its own stage ahead of the aged library.
     - Two profiles that differ only in temperature, with the macro profiles (later part, ``part:profiles:paper``).
   * - R7
     - clk drives dfrbp_1/CLK with an input transition of 0.0966 ns and no propagated clock. OpenSTA times CLK to Q at the ideal clock's zero slew (180.8 ps) where rageta's slew gives 227.8 ps.
     - high
     - rageta will refuse an SDC file without ``set_propagated_clock [all_clocks]``.
     - The refusal and the CLK to Q path against OpenSTA, with SDC handling in the timing stage (later part, ``part:timing:report``, ``part:proof:opensta``).
   * - R8
     - With the NAND rule replaced by the NOR rule, the transistor-level reference took its duty cycles from the faulty propagation and the increment check passed. On a NAND2 multiplexer with every input at p1 = 0.5 the rules give 0.5625 where the true duty is 0.5.
     - high
     - The reference runs will take their duty cycles from the Icarus simulation. The duty check is gated on nets free of reconvergent fan-out, and the other nets are reported with their error.
     - The planted NAND fault and the multiplexer as a reported case, with the Icarus reference (later part, ``part:proof:icarus_duty``, ``part:fault:nand_rule``).
   * - R9
     - sg13g2_a21o_1 B1 to X falling at 329 ps and 23.4 fF is 245.0 ps with A1=1, A2=0 and 211.0 ps with A1=A2=0. Writing the slowest state into every group misses the ``!A1 & !A2`` group by 16 %.
     - medium
     - Each timing group is measured at every side state that its own ``when`` allows and that sensitises the arc (``sensitising_states`` in ``src/liberty/function.cpp``, ``plan_arcs`` in ``src/bench/characterise.cpp``). Each table entry takes the slowest state (``worst_of``).
     - ``tests/unit/test_function.cpp`` "sensitising states" and "sensitising states under a when condition". ``tests/unit/test_bench_characterise.cpp`` "arcs of the kit inverter and the two-input gates" and "worst of the side states takes each quantity on its own". The flip-flops' clear and preset groups have no ``when``, so every level of CLK and D is a side state, screened as G4 describes, and signoff's delay items of RESET_B to Q and Q_N, which it takes at the slowest side state, pass. No cell built so far has a ``when`` group, so the a21o_1 arc waits for a cell that has them (later part).
   * - R10
     - With the exponent n fitted, a patch that multiplies n by 10 is undone by the fit, and no table moves.
     - medium
     - Fixed. n is the compact model's own constant 1/6 (``src/ageing/compact_model.cpp``), apart from the reference's exponent in ``src/ageing/reaction_diffusion.cpp``. Only A and gamma of each group and S and beta of each arc are fitted.
     - The ``[[fault]]`` entry ``n_times_10`` in ``signoff/rageta.toml`` plants ``tests/faults/n_times_10.patch`` and runs ``make model unseen-check``, which must fail on the shift fit's residual. ``tests/unit/test_fit.cpp`` "reference does not fit with ten times the exponent" (7.8 mV rms).
   * - R11
     - The signoff ``netlist`` key takes one path pattern for every corner, so the fresh corner needs netlist files too.
     - medium
     - The bench writes the kit's subcircuit, unchanged, as the fresh netlist of every cell (``build/lib/typ/netlist/CELL.sp``). ``signoff/rageta.toml`` points ``netlist`` at ``build/lib/{corner}/netlist/{cell}.sp``.
     - The signoff run in CI.
   * - R12
     - The plan had no Yosys mapping run with the written libraries.
     - medium
     - ``make map-check`` (``tcl/map_check.sh``) maps the ISCAS-85 c17 design (``tests/cases/map/c17.v``) with every written Liberty and fails on any error or warning. ABC warns "genlib library reader cannot detect the buffer gate" on a library of inv, nand2 and nor2 only, so sg13g2_buf_1 was added to the CI sample. With it both corners map c17 without a warning.
     - ``make map-check`` in CI. The cases ``three_cells_c17_buffer_warning`` and ``four_cells_c17`` of ``tests/map/test_map_check.sh`` map c17 with hand-written libraries without and with a buffer.
   * - R13
     - D at p1 = 0.9 gives Q a duty of 0.1. The plan gave Q_N the same 0.1, where the true value is 0.9.
     - medium
     - Register outputs will follow the ``ff`` or ``latch`` group, so that ``IQN`` takes one minus the duty of ``IQ``.
     - This case against Icarus, with duty propagation (later part, ``part:duty:propagation``, ``part:proof:icarus_duty``).
   * - R14
     - ``.option itl6`` counts source steps and does not limit time points, so a stuck run was never stopped.
     - medium
     - ngspice's own limits ``itl1`` and ``itl4`` and the transient windows come from ``[run]`` in ``bench/sweeps.toml``. GNU Parallel's ``--timeout`` of 600 s is a backstop, and a job that it stops fails the stage. Bench jobs and direct runs share one run path with one check of ngspice's output (``src/bench/runner.cpp``). Any error or warning line, output that stops before ngspice's closing line, a missing point or a missing value fails the run with the deck's path and ngspice's lines.
     - ``tests/unit/test_bench_runner.cpp`` "ngspice output with a missing or repeated point or a short line fails naming the deck", "ngspice output with a garbled value fails naming the deck", "ngspice output with a point index out of range fails naming the deck" and "ngspice error and warning lines and a stalled timestep void the run". ``tests/unit/test_ngspice_log.cpp`` checks stored ngspice logs (``tests/cases/ngspice``), among them "a transient stopped by timestep too small fails the run" and "garbled, truncated or empty ngspice output fails the run". ``tests/runner/test_runner.cpp`` (``make test``) runs ngspice: "a deck that ngspice cannot run fails the stage with its path and message" fails on a missing model, "a transient that stalls with timestep too small fails the stage with its path and message" stops the kit inverter at a 1 fs edge under ``.option itl4=1`` and tight tolerances and requires the same deck to finish without that line, "a direct run that stalls fails with its deck's path and ngspice's message" runs that deck outside GNU Parallel, and "a job past the time-out backstop fails the stage and leaves no process behind" stops a job that sleeps for 30 s at the 2 s time-out of ``tests/cases/bench/sweeps_timeout.toml``.
   * - R15
     - signoff plants a patch in a copy of the project, but a CMake tree holds absolute paths, so the copy either refuses to build or rebuilds the original sources and the fault looks uncaught.
     - medium
     - ``make fault-tree`` configures ``build/fault`` inside the copy, with ``CCACHE_BASEDIR`` set to the copy. The ``[[fault]]`` entries ``shift_on_nmos`` and ``n_times_10`` in ``signoff/rageta.toml`` apply ``tests/faults/shift_on_nmos.patch`` and ``tests/faults/n_times_10.patch`` and run the Id-Vg test (``tests/idvg/test_idvg.cpp``) and ``make model unseen-check`` on that tree, the clean copy too. In the first CI run with both faults they took 1,122 s and the whole run 3,617 s, because every object of the copy missed ccache: the source folder entered every file as a define, and ccache hashed the working folder of a build with debug information. The define now enters only ``src/util/files.cpp`` and the tests, and CI and ``make fault-tree`` build with ``CCACHE_BASEDIR`` and ``CCACHE_NOHASHDIR``, so a copy compiles only the patched file and that one (9.9 s for the n fault's ``rageta`` on 2 cores). The next CI run took 3,523 s with the faults at 597 s, because the n fault's clean copy still built its tree without the copy's base folder. Its command now builds through ``make fault-tree`` as well.
     - Both faults in the signoff run in CI. The third fault is a later part (``part:fault:nand_rule``).
   * - R16
     - With the published constants, the kit's PMOS oxide, Vth = 0.39 V and 1.2 V, the model gives 6.4 mV after 10 years at 350 K and duty 0.5. That moves a delay by about 1 %, so a model without any ageing would pass the path bound.
     - high
     - A mission profile may carry a calibration point that scales the model's K. ``profiles/stress.toml`` is calibrated to 50 mV after 10 years of DC stress at 398 K, Vgs 1.2 V and Vth 0.39 V, stated as a test assumption with no kit data behind it.
     - ``tests/unit/test_reaction_diffusion.cpp`` "shift reference meets the hand-computed point" (6.4259 mV) and "calibration scales K to meet the point". ``tests/unit/test_profile.cpp`` "stress profile shift" and "calibration factor is the same at other points".

Second review of cases
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 28 25

   * - id
     - case
     - finding
     - done
     - test or pending row
   * - C1
     - The active and standby phases of a profile were combined by weighting the standby time with the ratio of the factor C, where the long-time shift goes as C squared times t.
     - held
     - Fixed. The standby phase is replaced by the time at the active temperature that gives the same shift (``equivalent_active_seconds`` in ``src/ageing/reaction_diffusion.cpp``).
     - ``tests/unit/test_reaction_diffusion.cpp`` "two temperatures combine by equivalent active time" (1 year at 320 K and 9 years at 385 K give 10.3305 mV at duty 0.5, where weighting by C gives 6.2713 mV) and "combined shift is no less than either phase alone".
   * - C2
     - Constraint values were never held to 5 % or 2 ps against direct ngspice runs, because signoff compares constraints only roughly.
     - held
     - Not built yet. The rule stands on the pending list with the constraint bench.
     - ``part:bench:constraints``
   * - C3
     - The compact model carries an aged gate's delay but not its aged output slew, so the next gate sees the fresh slew.
     - held
     - Fixed. Every sensitivity run and unseen point records the output transition beside the delay, and the model carries S and beta of each transition table, checked at the unseen points like the delays.
     - ``make unseen-check`` in CI (the transition rows of each class).
   * - C4
     - A path driven by a slow input can get faster with age, because a falling output moves earlier when the PMOS weakens.
     - held
     - The aged bench already shows it. In ``make lib`` at typ_stress, inv_1 cell_fall at 2.5074 ns and 1 fF falls from about 145 ps to 85 ps. The rule for aged paths is recorded on the pending list.
     - ``part:timing:aged_path_rule``, and "inv_1 cell_fall at the slowest slew and least load gets faster and is listed" in ``make check-lib``.
   * - C5
     - A register's duty cycle takes only its data input, and ignores reset, set and scan.
     - held
     - Not built yet, listed on the pending list.
     - ``part:duty:registers``

Review of the first slice and of the capacitance change
-------------------------------------------------------

R17 was found by running the first slice on a clean clone and timing a design with its libraries. R18 to R22 came from a review of the capacitance change and of the plan for the compact model.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 33 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R17
     - The bench integrated the driver's current over each input edge and the settling after it. Over a whole settle both edges move the same charge, so sg13g2_inv_1 A had 3.749 fF on both edges, with the full Miller charge, where the kit has 2.92 and 2.82 fF.
     - high
     - The charge is integrated only while the input ramps, per edge (``edge_measures`` in ``src/bench/characterise.cpp``, ``charge_1`` and ``charge_2``). Each edge now starts from the operating point (A9). At the template's second slew this gives 3.01 fF rising and 2.91 fF falling on sg13g2_inv_1 A at typ, and at the fastest slew, the capacitance point since A11, 2.72 and 2.66 fF. Since C1 the window ends at the input's delay threshold, which gives 2.71 and 2.61 fF.
     - The capacitance check (``make cap-check``) in CI at typ and typ_stress, and its unit tests, among them the inv_1 case.
   * - R18
     - An inverter driver's delay moves by about 9 % per fF, so a 5 % delay bound accepts any inv_1 rise value from 2.17 to 3.23 fF, swapped edges included, and signoff compares a whole-settle charge.
     - high
     - A second deck, written apart from the bench's, measures the ramp-window charge per edge (since C1 up to the delay threshold) and holds each written value within 1 %. A kit inv_1 driver drives the real pin and a bisected capacitor, and the delay-equivalent capacitance is reported beside the written value. The driver's delay with the written value must stay within 5 % or 1 ps of its delay with the real pin.
     - ``make cap-check`` in CI, and the unit tests of the check with swapped values.
   * - R19
     - With one duty cycle on every PMOS group, the model's ageing term is the sum of the groups' sensitivities, which the all-groups training run already fixes, so a model that swaps two groups' sensitivities passes every such point.
     - high
     - Fixed. Every unseen point of ``bench/sweeps.toml`` gives each group its own duty cycle, unequal between groups and in both orders, and the grid of S is refined on each group alone as well as on all groups (K2).
     - ``make unseen-check`` in CI. ``tests/unit/test_sensitivity.cpp`` "a point fit recovers unequal S of each group and beta" in both orders, and ``tests/unit/test_compact_model.cpp`` "each group takes its own duty, in both orders".
   * - R20
     - The cross term of the paper's Eq. 9 had mismatched units, and no delay gate can see gamma (about 1 ps on the inverter's 134.6 ps rise).
     - high
     - Fixed. delta is a voltage and gamma is in 1/V (``src/ageing/compact_model.cpp``), and the reference is evaluated at the device's threshold plus delta. The user guide derives the cross term.
     - ``tests/unit/test_fit.cpp`` "shift fit meets the hand gamma of the reaction-diffusion reference" (1.4209 against 1.4215 /V) and ``tests/unit/test_compact_model.cpp`` "the cross term reduces only the shift".
   * - R21
     - With n multiplied by 10, every arc of the shift fit would miss its limit and land on the pending list, which never fails CI.
     - high
     - Fixed. ``fit_shift`` throws with the rms residual and the limit, which fails ``make model`` and CI. The unseen-point check fails when an arc of the CI sample has no compared value, and an arc left out of the model is compared all the same.
     - The ``n_times_10`` fault in CI. ``tests/unit/test_fit.cpp`` "shift fit fails just past its residual limit" and ``tests/unit/test_unseen_check.cpp`` "an arc without a compared value fails the gate".
   * - R22
     - sg13g2_buf_1 cell_rise at 2.5074 ns and 1 fF is driven by an aged PMOS and yet falls from 304.9 ps to 265.6 ps, because the aged first stage switches earlier, so the rule that such entries never get faster fails a correct table.
     - medium
     - The rule is held for single-stage cells by the ageing report (A8) and will be held for port paths by the timing report, where the aged delay is max(fresh, end of life) with the unclamped increment as a checked column.
     - ``make check-lib`` for the tables. ``part:timing:aged_path_rule`` for the paths.

Review of the changes to the architecture
-----------------------------------------

The changes made to the architecture during this part were reviewed once more. A8 was found by the bench itself.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - finding
     - severity
     - done
     - test, run or pending row
   * - A1
     - The settle window of a transient is set by fixed values in ``[run]`` of ``bench/sweeps.toml`` (0.3 ns plus the ramp plus the load times 25 kOhm). At the slow corner (``mos_ss``, 1.08 V, 125 C), sg13g2_nor2_1 A to Y at 18.6 ps slew and 0.3 pF ends 3.3 % short of the rail, where the settling check allows 1 %, so the point fails.
     - high
     - Open. The slow corner is not characterised. Before it can run, the settle window must grow, either by rerunning a point that misses the rail with a longer window or by sizing the window from the neighbouring point.
     - ``part:corner:slow``
   * - A2
     - The CI budget assumed 0.05 s for an inverter transient. The measured cost is 0.11 to 0.15 s, and the refined grids of the three gates need about 1,600 transients per corner.
     - high
     - The bench prints the transient count of every cell next to its bound in ``[transients]`` of ``bench/sweeps.toml`` and fails when a count is over. Since A9 and A10 the bounds are 1,000 for inv_1, 450 for buf_1, 1,500 for nand2_1 and 1,600 for nor2_1, two transients a point. CI prints the wall time of ``make lib``, and the measured time is quoted in the closing note of this part. The budget of sg13g2_dfrbp_1 is to be recomputed with the flip-flop part.
     - The bench output of ``make lib`` in CI. ``part:cell:sg13g2_dfrbp_1``.
   * - A3
     - An accuracy gate could stand on the pending list under a prefix that the check did not know.
     - high
     - ``rageta pending`` (``src/report/pending.cpp``) recognises a gate by the signoff check and item, whatever the prefix. Signoff's ``reference`` rows and the delay and slew items of ``arcs`` are gates, and capacitance items pass. The rows of parts that are not built, such as the fit (``part:model:fit``) and the path bench (``part:proof:path_bench``), stay as parts, because every unbuilt proof must be listed. Their gates (unseen fit points, timed paths) therefore stand on the list in the form of the parts that would measure them, which this entry records.
     - ``tests/unit/test_pending.cpp`` "accuracy gates are recognised by key" and "a list with a gate row fails and names its line", and ``rageta pending signoff/pending`` in CI.
   * - A4
     - The aged bench looked up each input's probability in the profile by the cell's pin name. A profile gives p1 to the ports of a macro, so a port named like a cell pin (``a = 0.01``) would have set the duty of that pin in every cell.
     - medium
     - Fixed. Every cell input is held at p1 = 0.5 (``unpropagated_p1`` in ``src/bench/flow.cpp``) until duty propagation exists, whatever the profile gives its ports.
     - The aged library's header in ``make lib`` gives duty 0.5 to every PMOS of the CI cells. ``part:duty:propagation``.
   * - A5
     - A pin with constraint arcs only (sg13g2_dfrbp_1 D) gets no capacitance, because capacitance is measured only on the timing groups whose related pin it is. The written capacitance ranges also covered only the sensitising side states. Signoff's own run saw 2.255 to 3.748 fF on sg13g2_nand2_1 A, where the written range started at 3.748 fF.
     - medium
     - The ranges are no longer written. The Liberty writer fails on an input pin without a measured capacitance, so the D pin waits for the flip-flop part.
     - ``tests/unit/test_cell_writer.cpp`` "rageta inverter cell holds the measured numbers". ``part:cell:sg13g2_dfrbp_1``, ``part:bench:constraints``.
   * - A6
     - Aged corners were keyed by the profile's name only, so an edited profile or two files with one name could write over each other's results unnoticed.
     - medium
     - Fixed. A profile's ``name`` must equal its file name, the bench result of an aged corner stores the profile's SHA-256, and ``rageta liberty`` refuses a result whose hash differs from the profile file (``src/bench/flow.cpp``).
     - No test in the tree yet.
   * - A7
     - Added index points were spent on the misses in scan order, so the per-axis budget could run out before the largest misses.
     - low
     - Fixed. ``refine_grid`` in ``src/bench/characterise.cpp`` sorts the misses by their error over the bound and spends the points on the largest first.
     - ``tests/unit/test_bench_characterise.cpp`` "refinement spends the added points on the largest miss first", with unequal misses in both orders.
   * - A8
     - The rule that every entry driven by the aged PMOS must not get faster fails in a multi-stage cell. In ``make lib`` at typ_stress, sg13g2_buf_1 A to X cell_rise at 2.5074 ns and 1 fF falls from 304.9 ps to 265.6 ps. The aged PMOS of the first stage lowers its switching point, so the first stage falls earlier and the output rises earlier.
     - medium
     - ``rageta ageing-report`` holds cell_rise to growth only in single-stage cells, where every PMOS gate is an input pin of the cell (read from the stress map of the aged bench result). The faster entries of multi-stage cells are listed in ``faster_entries.md``, and the report prints which kind each cell is.
     - The buf_1 entry in ``faster_entries.md`` of ``make check-lib``. ``tests/unit/test_ageing_report.cpp`` "a cell_rise entry that falls with age is a violation, in either direction of comparison" tests the rule itself. The choice between single-stage and multi-stage cells has no test in the tree yet.
   * - A9
     - The bench ran both input edges of a point in one transient, so the second edge started before every node had settled. In sg13g2_nor2_1 the node between the series PMOS devices is still partly discharged after the first edge. At typ_stress, A to Y, 407.25 ps slew and 1.7 fF, the rising output transition measures 85.28 ps after an earlier edge and 81.50 ps from the operating point (``make check-lib``, with the driver edge of A12), and signoff, which starts from the operating point, had found the table 3.50 ps (0.86 of the bound) above ngspice there.
     - high
     - Fixed. Each input edge runs in its own transient from the operating point (``bench/templates/arc_control.sp``), and the output must be at its rail before and after each edge. Each point now costs two transients, and the bounds in ``[transients]`` count both.
     - ``tests/lib/test_written_corners.cpp`` "nor2_1 A to Y rise_transition from the operating point matches the aged table" runs ``tests/cases/bench/nor2_stack_history.sp`` both ways (``make check-lib``). The signoff run in CI.
   * - A10
     - The aged corner started from the fresh corner's final index and shared its per-axis budget, so it added no point where the fresh bench had used all five. The aged corner ended at 0.86 of the arcs bound between points (sg13g2_nor2_1 A to Y rise).
     - medium
     - Fixed. The aged corner still starts from the fresh corner's final index, but refines on top of it with a budget of its own (8 added points per axis for each corner). An aged grid refined apart from the fresh one was tried first, and a fresh review showed that it hid entries that get faster. sg13g2_inv_1 A to Y rise_transition at 135.3 ps and 6.6 fF was a fresh point but not an aged one, so the report compared nothing there, while the aged table interpolated 54.94 ps against 55.14 ps fresh (ngspice on the aged netlist gave 55.26 ps). ``make check-lib`` fails when a centre of a CI cell stays above half the arcs bound at either corner.
     - ``tests/lib/test_written_corners.cpp`` "no interval centre of either corner stays above refine_above of the arcs bound". ``tests/unit/test_ageing_report.cpp`` "points that the aged grid added on top of the fresh one are not compared" and "an aged grid that lacks a fresh point or an arc fails".
   * - A11
     - The capacitance point was the template's second slew (96.6 ps). A ramp that slow lets the first stage of sg13g2_buf_1 switch inside the window, so the window held its Miller charge. The written 2.76 fF on buf_1 A gave a kit sg13g2_inv_1 driver 4.45 ps (9.7 %) more delay than the real pin, whose delay-equivalent capacitance is 1.98 fF, and nand2_1 B rising missed by 2.65 ps.
     - high
     - Fixed. The capacitance point is the template's fastest slew, 18.6 ps (``[capacitance]`` in ``bench/sweeps.toml``), close to the 17.8 ps edge that a kit inv_1 gives one inv_1 input. buf_1 A now has 2.11 and 2.05 fF, and every pin of the CI sample passes the capacitance check at both corners. signoff's factor of 1.35 against its whole-settle charge now fails inv_1 A and buf_1 A, which stand as ``tool:`` rows.
     - ``make cap-check`` in CI. The ``tool:`` rows of ``signoff/pending``.
   * - A12
     - The bench drove every input with a straight ramp. A real gate's edge with the same 20 to 80 % time rises fast and ends in a long tail, and the driven cell's delay depends on that tail. Driven by the edge of a kit sg13g2_inv_1, a kit inv_1 with one inv_1 load falls its output 25.94 ps after its input, where a straight ramp of the same 17.95 ps slew gives 23.42 ps. Over five such cases the straight ramp gave 3 to 17 % less delay and 4 to 29 % less output transition. Once the pin capacitances were right (R17, A11), OpenSTA with rageta's typ library timed a chain of ten inv_1 (100 ps input slew, 3 fF at the end) 12.8 % faster than ngspice at transistor level (252.8 ps against 289.9 ps rising, both with a straight ramp at the chain's input).
     - high
     - Fixed. ``rageta edge-shape`` measures the rising and the falling edge of a kit inv_1 driving one inv_1 and writes both to ``bench/edge_shape.toml``. The bench drives every table point with the edge of its direction, stretched to the table's slew. ``rageta liberty`` writes both edges into every library as ``normalized_driver_waveform`` groups and names them on every input pin, and signoff drives its runs with them. The pin charge keeps a straight ramp, because over the shape's tail the window took in the output swing (sg13g2_buf_1 A 2.78 fF against a delay-equivalent 1.90 fF). One shape averaged over both edges came first, and E1 replaced it.
     - ``make path-check`` (``rageta path-check``, ``src/proof/path_run.cpp``) times three designs in CI against ngspice driven by the same edges. At typ OpenSTA gives inv10 299.73 and 302.15 ps against 293.18 and 294.96 ps (+2.23 and +2.44 %), mix 256.13 and 358.74 ps against 246.62 and 359.33 ps (+3.86 and -0.16 %) and fanout4 230.50 and 268.83 ps against 234.53 and 275.85 ps (-1.72 and -2.55 %). At typ_stress it gives inv10 315.70 and 322.34 ps against 307.99 and 314.61 ps (+2.50 and +2.46 %), mix 273.02 and 378.68 ps against 262.96 and 378.83 ps (+3.83 and -0.04 %) and fanout4 241.89 and 286.27 ps against 245.24 and 294.18 ps (-1.37 and -2.69 %), each pair rising then falling output. ``make check-lib`` holds the written waveforms to ``bench/edge_shape.toml``, and ``tests/runner/test_edge_shape_run.cpp`` remeasures the edges.
   * - A13
     - Every aged table held against its fresh twin: the written aged Liberty misses "Ageing only ever increases delay", by up to 119.2 ps (sg13g2_ebufn_2 ``three_state_disable`` ``cell_fall``, ``typ_stress``).
     - medium
     - Kept unclamped (R1); pending row ``part:liberty:aged_faster_entries``.
     - ``faster_entries.md`` of ``make check-lib``

Three smaller changes followed the same review. Every job line of the runner sets ``PDK_ROOT`` and ``PDK``, because the kit's ``.spiceinit`` finds the models through them. The ngspice version string enters the cache key, where an empty string stood before. ``make map-check`` maps c17 (R12).

Review of the repair of the first slice
---------------------------------------

One reviewer with no part in the repair read the specification, the plan, the earlier findings and the changes A9 to A11 with the capacitance check and the one runner, and worked cases through them on the machine. B4 changed A10 and is recorded there. The edge shape of A12 came after this review.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - finding
     - severity
     - done
     - test, run or pending row
   * - B1
     - An edge that starts from the operating point leaves a flip-flop's stored state to chance. With CLK at 0 and RESET_B at 1, sg13g2_dfrbp_1 settles to Q = 1.2 V with D = 0 and Q = 0 V with D = 1 at mos_tt, to Q = 0 V for both at mos_ss, to Q = 1.32 V for both at mos_ff, and to Q = 1.2 V for both at mos_tt with every PMOS shifted by 45 mV. The pre-edge check would then fail the stage.
     - high
     - Fixed. Every flip-flop transient starts at the operating point with the clear asserted and reaches its stored state by events one slot apart (``reach_state`` in ``src/bench/sequential.cpp``), and the output must be within 1 % of its rail before the measured edge. The stress map walk, the charge runs and the constraint runs reach their states the same way.
     - ``tests/runner/test_flop_bench_run.cpp``: both CLK to Q sequences of dfrbp_1 start settled (0.0000 V and 1.2000 V), and the Q-falling sequence without its capturing clock edge fails with the message on the stored state. ``tests/unit/test_flop_bench.cpp`` replays every sequence of the toy flop through a software model.
   * - B2
     - The operating point cannot give sg13g2_ebufn_2's three-state arcs their starting level. With TE_B at 1 and 1 fF on Z, Z floats at 1.082 V (A = 1) and 0.631 V (A = 0) at mos_tt. With the 10 kOhm pull of R4, the enabled level is 1.001 V at tt and 0.812 V at ss, so a 10 % change measured from the rail has already happened before the edge.
     - high
     - Fixed. An enable run sets the output at the other rail by an initial condition at the operating point (``.ic`` in the enable fixture of ``three_state_deck.sp``), where it floats until the driver turns on. A disable run measures the change from the level at half the start time, before the edge, which is 0.117 V with A = 0 and 1.001 V with A = 1 at ``typ``. The driver must hold the output beyond the nearer slew threshold there, or the point fails.
     - ``tests/unit/test_three_state.cpp`` "three-state points are read for their own edge and levels": a held level just past the 20 % threshold, a released output short of the 80 % threshold and an enabled output 1.1 % off its rail each fail. signoff's ``three_state_enable`` items of sg13g2_ebufn_2 start from the other rail.
   * - B3
     - sg13g2_dfrbp_1 costs 0.99 s a transient on one core against 0.080 s for inv_1 (the plan assumed 0.37 s). With its four timing groups on the template grid, the plan's constraint searches and the sensitivities, the bench needs at least 41.8 minutes on 2 cores against its 15-minute slot, before ebufn_2 is added. The four gates of this part took 629 s for typ and typ_stress on 2 cores.
     - high
     - Restated from the flip-flop bench. One corner of sg13g2_dfrbp_1 takes 2,426 transients (delay and slew grids with their centres and added points, side-state screening, 32 charge runs and 1,332 constraint runs) and took 1,118 s on 2 cores (0.92 s a transient). Both corners take about 37 minutes, so the flip-flops are built outside CI by ``make samples`` and judged by signoff in CI from ``samples/``. The gates' step limit now follows the load's settle as well as the ramp, which brought their bench from 560 s to 338 s for both corners on 2 cores.
     - ``bench: typ wall time`` and the transient counts printed by ``make lib`` and ``make samples``, with the bounds of ``[transients]``. ``make manifest-check`` holds what CI does not rebuild to the code (C2).
   * - B5
     - One capacitance per edge, taken at 18.6 ps, misleads a slow driver. A kit inv_1 whose input ramps at 2.5074 ns drives sg13g2_buf_1 A with 1 fF on X. The written 2.108 fF gives the pin a 249.5 ps edge where the real pin gives 293.9 ps (-15.1 %), and OpenSTA times the path 252.1 ps against 266.2 ps in ngspice (-5.3 %). The driver's own delay is off by -1.6 %, so the capacitance check at 18.6 ps passes.
     - low
     - Open. The capacitance check will also run at the template's slowest slew and hold the pin's slew as well as the driver's delay. The path error is within the 10 % of the timed-path bound.
     - ``part:bench:capacitance_slew``
   * - B6
     - The four ``tool:`` rows of signoff's capacitance items are not faults of signoff, which states its definition (charge over a whole settle) and offers ``[models] differs`` for another one.
     - low
     - Not taken. ``differs`` would stop signoff's comparison for every pin, where only four items fail. The rows keep the comparison running, state what was seen, and name the capacitance check that stands in.
     - ``signoff/pending``

Review of the driver edge
-------------------------

A second reviewer with no part in the work read the same documents and the driver edge of A12, then in its first form with one shape averaged over both edges, and worked cases through it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - finding
     - severity
     - done
     - test, run or pending row
   * - E1
     - One shape averaged over the rising and the falling edge made a falling input slow. A kit inv_1 driving inv_1 took 27.19 ps with the averaged shape against 25.91 ps with the real edge (+4.9 %), a nor2_1 driving inv_1 +6.5 %, and +7.9 % with every PMOS aged by 45 mV. A chain of ten buf_1 timed its falling output 3.3 % slow in OpenSTA while the rising one was 0.4 % slow.
     - medium
     - Fixed. The bench, the library and signoff take a rising and a falling edge of their own. signoff reads them from the library's ``normalized_driver_waveform`` groups when each input pin names them, and falls back to a straight ramp when they are named only at library level, which a probe run showed.
     - ``make check-lib`` "each written library carries the edges of bench/edge_shape.toml and names them on every input". ``make path-check`` in CI.
   * - E2
     - With the averaged shape, the increment of a path's delay from fresh to aged missed the plan's bound of 10 % of the increment or 1 ps. inv10 rising grew 16.92 ps in OpenSTA against 14.78 ps in ngspice, 2.14 ps against a bound of 1.48 ps.
     - medium
     - Fixed by E1 for the paths of the path check. From its report, the increments now differ by 1.16 ps (inv10 rising, bound 1.48 ps), 0.54, 0.55, 0.44, 0.68 and 0.89 ps. These figures were read off ``build/report/CORNER/paths.md``. No check computes the increment yet.
     - ``part:proof:path_bench``
   * - E3
     - The claim of A12 compared OpenSTA's shaped port edge with a ngspice run driven by a straight ramp, and nothing said what a port's ``set_input_transition`` now means.
     - low
     - Fixed. A12 gives the path check's figures, where both sides see the same edge, and the user guide says that a slew in a rageta library means the 20 to 80 % time of the measured edge.
     - ``make path-check``

Review of the flip-flop bench
-----------------------------

A reviewer with no part in the work read the specification, the plan, the earlier findings and the flip-flop bench (event sequences, solver settings, side-state screening, the constraint search in the control script, the charge runs, the replay of the fresh jobs and the budget), and worked cases through them on the machine. G1 to G5 are its findings, G6 and G7 were found by the tests and runs of the same part.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - finding
     - severity
     - done
     - test, run or pending row
   * - G1
     - With trtol at ngspice's 7, CLK to Q rise_transition at 2.5074 ns and 1 fF read 21.85 ps against 19.49 ps with converged steps (+2.36 ps, over the 2 ps bound), and the clear's fall_transition 20.59 against 15.13 ps. The default chgtol of 1e-14 C had left the step control idle before, and a 20 ps edge was sampled by 18 ps steps.
     - high
     - Fixed. The flip-flop decks run with chgtol 1e-17 and trtol 1 (``[run]`` of ``bench/sweeps.toml``), at 37 % more run time than trtol 7. The remaining error at that point is 0.36 ps.
     - ``tests/runner/test_flop_bench_run.cpp`` "CLK to Q of dfrbp_1 at the slowest slew and least load agrees with 1 ps steps": 517.47 against 517.65 ps rise delay, 19.87 against 19.51 ps rise transition, 461.11 against 461.20 ps and 15.10 against 14.91 ps falling, each within 0.5 ps.
   * - G2
     - ``make cap-check`` planned its states with the combinational arc planner and stopped on sg13g2_dfrbp_1 before any run, so no flip-flop pin had the capacitance check.
     - high
     - Fixed. The check measures a flip-flop pin from every level of the other inputs and both stored states, set by events inside the transient, in a second deck of its own, and runs the kit driver and the bisection at the state of the largest charge. ``make samples`` runs it on both flip-flops at both corners outside CI. Every pin passes but RESET_B rise, where the driver takes 28.131 ps into the written 3.94 fF against 26.740 ps into the real pin at typ (1.391 ps where 1.337 ps is allowed).
     - ``samples/typ/capacitance.md``, ``samples/typ_stress/capacitance.md``, where RESET_B rise passes since C1. ``tests/unit/test_capacitance_check.cpp`` holds the flip-flop cases of the check.
   * - G3
     - The CI budget does not hold sg13g2_dfrbp_1. Measured at 1.10 s a delay run and 1.25 s a constraint run of CPU, one corner costs about 2,880 CPU-s, and typ and typ_stress 48 minutes on 2 cores with perfect packing, which with the gates' bench leaves nothing for the rest of CI.
     - high
     - Fixed with B3: both flip-flops are built outside CI and committed, and signoff judges them in CI.
     - ``make manifest-check`` in CI (C2). CI's wall time is printed by ``.ci/run``.
   * - G4
     - One job a constraint table holds about 196 runs, 245 s of CPU against the 600 s time-out backstop. On two loaded cores the hold tables reached entry 8 of 16 when the backstop stopped them, and the bench failed after 1,446 s.
     - medium
     - Fixed. A table runs as one job a related slew (``constraint_parts``), each with its one reference run and its entries from the kit's value down the column, about 49 runs a job.
     - ``tests/unit/test_flop_bench.cpp`` "constraint tables split into one job a related slew and read back whole", which also refuses swapped or missing parts and references of another slew.
   * - G5
     - The RESET_B charge runs labelled Q = 1 start their rising ramp with the clear asserted, so they repeat the Q = 0 runs (4.711 fC against 4.684 fC), and no charge run checked Q before its ramp.
     - low
     - Fixed. ``charge_stored_states`` gives the state that the pin's level before the ramp forces, and Q must be within 1 % of that rail before each ramp.
     - ``tests/unit/test_flop_bench.cpp`` "a flip-flop input's charge needs the stored state before each ramp".
   * - G6
     - The pre-edge check of B1 could never fire, because a sequence that missed its state failed its delay measurement in ngspice first, which voided the whole job.
     - medium
     - Fixed. The delay and slew are measured only when the output starts and ends on the right sides of its slew thresholds, and otherwise the levels reach the check.
     - ``tests/runner/test_flop_bench_run.cpp`` "CLK to Q of dfrbp_1 reaches its stored state inside the transient, and a sequence without it fails".
   * - G7
     - The tables load only the measured output and leave the other open. Loading Q_N with the same load as Q makes CLK to Q faster, by 2.3 ps at 18.6 ps and 1 fF, 12.8 ps at 2.5074 ns and 0.3 pF, and 21.07 ps (568.63 against 547.56 ps) for sg13g2_dfrbp_2 rising at 96.6 ps and 216 fF, and signoff reads 547.4 ps there. Its CLK to Q items of both flip-flops sit 3.8 to 4.0 % (0.77 to 0.80 of the bound) below the tables, and its RESET_B to Q fall of sg13g2_dfrbp_1 at (96.6 ps, 39 fF) 7.8 to 10.5 ps below.
     - low
     - Not changed. A Liberty table is indexed by its own output's load, an unused Q_N is open in a design, and the open Q_N gives the slower Q, so the table errs on the safe side for setup paths and by up to 4 % on the unsafe side for hold paths where Q_N carries as much load as Q. Q_N's delay does not move with Q's load. The items pass within the arcs bound.
     - signoff's arcs items of both flip-flops. The 21.07 ps figure is from a run of the bench's own deck for that point with and without a load on Q_N.

Review of the latch
-------------------

A reviewer with no part in the work read the same documents and the latch extension for sg13g2_dlhq_1 (the latch's sequences, setup and hold on the closing edge, references by constrained slew, the latch's stress map walk), and ran the bench's own decks.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - finding
     - severity
     - done
     - test, run or pending row
   * - L1
     - With a slow closing edge the setup's 10 % push-out rule measures the weakening pass gate, not the capture. setup_falling rise_constraint at D 18.6 ps and GATE 2.5074 ns is written as 253.7 ps against the kit's 138.4 ps. The reference D to Q delay is 172.9 ps, and Q crosses 50 % 201.2 ps after D at 177.6 ps, 210.9 ps at 138.4 ps and 274.9 ps at 50 ps, and still captures in each, while at 0 ps Q never moves. At GATE 1.263 ns the table gives 159.7 ps against the kit's 101.9 ps. The other setup and hold entries lie within about 16 ps of the kit.
     - medium
     - Not changed in this part. The rule is the plan's (a 10 % growth of the delay), and it errs on the safe side, by up to 115 ps at that corner of the table. signoff's setup items pass.
     - ``part:bench:pushout_rule``
   * - L2
     - The pending list and the user guide still said that latches were not built.
     - low
     - Fixed. The row of sg13g2_dlhq_1 left the list, and the user guide describes the latch and its constraint rows.
     - ``signoff/pending``, the user guide

Review of the scan flip-flop and the latch with clear
-----------------------------------------------------

A reviewer with no part in the work read the same documents and the extension for sg13g2_dllrq_1 and sg13g2_sdfbbp_1 (side states of clock arcs with ``when``, sensitising levels of data and select pins, the worst of two searches, non-sequential constraints, the latch's recovery and removal and the release arc of its clear), together with the own constraint check, and ran about 150 transients at ``typ`` from decks written from the Liberty definitions. S1 to S7 are its findings. S8 was found by signoff on the first build of the scan flip-flop, and S9 by the own check on the same build.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - finding
     - severity
     - done
     - test, run or pending row
   * - S1
     - ``non_seq_hold_rising`` watched Q alone, with Q_N open. Q_N is one inverter after the internal node and Q two, so a partial flip shows in full on Q_N. At SET_B 0.516 ns and RESET_B 1.263 ns the written -162.4 ps let Q dip to 1.079 V while Q_N pulsed to 1.120 V, and a 10 % rule on Q_N puts the value between -118 and -100 ps (the kit gives -135.4 ps). With 20 fF on Q_N, Q itself lost its state at -162.4 ps.
     - high
     - Fixed. Every constraint run of a flip-flop loads Q_N with the constraint load (1 fF) as well, and Q_N must end at, or keep to, its own rail. The tables hold for 1 fF on both outputs, which the user guide states. A heavily loaded Q_N is not covered.
     - ``tests/checks/test_constraint_check.sh`` (the old -162.383 ps must fail), ``make constraint-check``, ``part:bench:constraint_load``
   * - S2
     - The own check took its sequences, expectations and output from the bench's plans, so it could not see S1.
     - high
     - Fixed. The check derives the non-sequential sequence from the written cell's ``ff`` group alone (``non_seq_sequence``), loads and watches every output of the state, and a unit test holds the bench's plans to it.
     - ``test_constraint_check.cpp`` ("the check's own non_seq sequence follows Liberty")
   * - S3
     - The operating point that asserts the target's asynchronous input (S8) moves constraints through the charge that a clock edge leaves in the stack nodes. D ``setup_rising`` ``fall_constraint`` at 18.6 ps and 18.6 ps was 171.29 ps after a clock capture and 165.62 ps from a released preset, optimistic for a flop in operation. SET_B removal moved the other way (-123.0 ps after a clock edge, -111.0 ps with none).
     - medium
     - Fixed. Setup and hold of a data pin reach their stored state through a clock edge, as a flop in operation holds it. Recovery, removal and the non-sequential tables start from the asserted input, as signoff does.
     - ``test_scan_flop_bench.cpp``, signoff's setup, hold, recovery and removal items of the samples
   * - S4
     - The 10 % push-out rule makes ``non_seq_setup`` far larger than the function needs. At SET_B 18.6 ps and RESET_B 2.507 ns the first build wrote 570 ps against the kit's 316.5 ps, while Q still ends low cleanly at 200 ps. This is the mechanism of L1.
     - low
     - Not changed. The rule is the plan's and errs on the safe side.
     - ``part:bench:pushout_rule``
   * - S5
     - "Works at the written value plus the limit" adds nothing to the comparison within the limit.
     - low
     - Fixed. The cell must work at the written value moved by the bench's search resolution (0.39 ps) to its safe side. The first build's check failed at the written value itself by 0.25 ps (S9).
     - ``make constraint-check``
   * - S6
     - "Disturbed 30 % short" has no floor, so a written 0 can never pass and a value under about 1.3 ps is taken short by less than the bench resolves.
     - low
     - Fixed. The short value is the written one less 30 % of its magnitude or the limit, whichever is larger.
     - ``test_constraint_check.cpp`` (the floor just past where 30 % equals it)
   * - S7
     - CI cannot pass until the samples hold the scan flip-flop, because the own check finds nothing to check.
     - low
     - Fixed. The change lands with the regenerated samples.
     - CI
   * - S8
     - signoff failed SET_B ``removal_rising`` of the first build at CLK 18.6 ps and SET_B 1.263 ns. The table gave -123.0 ps, and signoff's run from an operating point with SET_B asserted still failed at -114.3 ps. The bench had reached Q = 1 through a clock edge from the cleared state.
     - medium
     - Fixed. ``reach`` starts from the asynchronous input that the target asserts, else from the one that gives the wanted state. S3 then made data setup and hold clock their state in again.
     - ``test_scan_flop_bench.cpp`` ("a scan flop run starts from the asynchronous input that its target asserts"), signoff on the samples
   * - S9
     - The own check tested the cell at the written value itself, and the first build's ``non_seq_hold_rising`` failed there: its boundary in the check's decks lay at -162.13 ps against the written -162.38 ps, within the bench's resolution.
     - low
     - Fixed by S5.
     - ``make constraint-check``

Review of the samples' manifest and the pin charge window
----------------------------------------------------------

The repair of the committed samples added a manifest that CI holds to the code (C2) and moved the end of the pin charge window from the end of the input ramp to the input's delay threshold (C1). One reviewer with no part in the work read the specification, the plan, the earlier findings and both changes, ran the built tool against edited copies of ``bench/`` and of the manifest, and ran six ngspice decks. M1 to M6 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 33 7 30 25

   * - id
     - finding
     - severity
     - done
     - test, run or pending row
   * - C1
     - The capacitance check missed RESET_B rise of sg13g2_dfrbp_1 and sg13g2_dfrbp_2. A kit inv_1 driver took 28.099 ps into the written 3.93 fF against 26.671 ps into the real pin at typ (1.429 ps where 1.334 ps is allowed), and 28.037 against 26.644 ps at typ_stress. With a gate source of its own on each of the six devices on RESET_B, the charge of the lower half of the ramp gives 3.435 fF and that of the upper half 4.42 fF. The three clear NMOS devices (XN1, XN7 and XN13, each at the bottom of a stack whose upper node is high) draw 0.48 to 0.50 fF each below 50 % and 0.89 to 1.10 fF above it, because their channels form only there and XN1 discharges its stack node from 1.2 to 0.37 V within the ramp. A driver's 50 % delay never sees that charge, and the delay-equivalent capacitance is 3.44 fF. Its 20 to 80 % edge does: a kit inv_1 driver gives the real pin a 23.56 ps edge, a 3.93 fF capacitor 22.43 ps and a 3.44 fF capacitor 20.47 ps (decks of the repair at typ, with CLK = 0 and D = 1).
     - high
     - Fixed. The charge is integrated from the start of the straight ramp to the input's delay threshold of the kit header and divided by the swing to it, in the bench (``charge_point_control.sp``, ``sequence_charge_job``) and in the check's second deck. The samples' capacitance check (``make samples``) now passes every pin at both corners. RESET_B rise of sg13g2_dfrbp_1 is written as 3.4702 fF at typ, where the state of the largest charge is now CLK = 1 and D = 0, and a kit inv_1 driver takes 26.762 ps into it against 26.782 ps into the real pin (3.4613 fF, 26.736 against 26.755 ps at typ_stress). sg13g2_dfrbp_2 gives the same figures to 0.001 ps. On the CI cells every written value now lies within 1.5 % of its delay-equivalent capacitance (the CI run's ``capacitance.md``), where the old window lay up to 10 % above it.
     - ``samples/typ/capacitance.md``, ``samples/typ_stress/capacitance.md``, ``make cap-check`` in CI, ``test_bench_characterise.cpp`` ("the delay threshold gives each edge its share of the swing")
   * - C2
     - Five cells exist only as committed samples, which CI never rebuilds. signoff re-simulates their numbers, but nothing failed when a change to a deck template, a sweep, a shift or the stress walk would now write different samples.
     - high
     - Fixed. ``make samples`` writes ``samples/manifest.txt`` with the cache key of every job whose plan needs no earlier result, the duty and threshold behind every aged PMOS shift, digests of the sweeps and the profile, and the SHA-256 of each library. The bench fails when it did not run a job that it lists. ``make manifest-check`` in CI plans the same jobs from the kit and the committed netlists without ngspice, rewrites the aged netlists from the listed duties and thresholds, and fails naming the job and both keys, or the job, netlist, input or library that differs. It does not cover the rounds after screening, the refinement rounds, the arc jobs of an aged corner, the code that turns results into tables, or the duty rule alone, and the manifest's header says so.
     - ``tests/checks/test_manifest_check.sh``, ``test_manifest.cpp``, ``make manifest-check`` in CI
   * - M1
     - As first submitted, two unit tests still expected the charge over the whole supply, a test header without delay thresholds threw, and ``samples/ci``, the samples and the ``tool:`` rows held values of the old window (buf_1 A rise 2.1083 fF committed against 1.9179 fF built, -9.0 %, past the 1 % of ``[[rebuilt]]``).
     - high
     - Fixed. The tests divide by the swing to the threshold and test unequal thresholds (30 and 60 %) and shares just outside (0, 1]. The samples, ``samples/ci`` and the ``tool:`` rows were rebuilt from the new window.
     - ``make test``, the CI run
   * - M2
     - The threshold window matches a driver's delay at the capacitance point (18.6 ps) only. A kit inv_1 whose input ramps in 2.5074 ns drives sg13g2_buf_1 A with 1 fF on X: its delay into the real pin is 140.0 ps rising and 178.8 ps falling, into the old 2.108 and 2.054 fF 137.9 and 176.7 ps (-1.5 and -1.2 %), and into the new 1.918 and 1.877 fF 132.3 and 171.6 ps (-5.5 and -4.0 %). The pin's slew is 15 to 17 % short with either value.
     - medium
     - Open. One Liberty capacitance cannot hold both a fast and a slow driver's view of a pin whose inner stage switches inside a slow edge. The figures stand in ``part:bench:capacitance_slew``, which asks for the check at the slowest slew, with the pin's slew held as well. The timed paths of ``make path-check`` (100 ps input transition) stay within the 10 % bound (the CI run).
     - ``part:bench:capacitance_slew``; the reviewer's six decks
   * - M3
     - The second deck took its window from the bench's ``threshold_share``, so a wrong share would agree with itself. The rise to fall split of sg13g2_nand2_1 B is now 1.3 % (2.6429 and 2.6089 fF), so the same value on both edges passes the 1 % bound and swapped values miss it by 0.02 %.
     - low
     - Fixed in part. The check computes the threshold share from the header itself. The 1 % bound is kept: a swap that it cannot see moves a kit inv_1 driver's delay by about 0.1 ps (3.6 ps per fF on nand2_1 B rising).
     - ``test_capacitance_check.cpp`` (swapped inv_1 values)
   * - M4
     - The manifest covered only what enters a cache key. A copy of ``bench/sweeps.toml`` with ``max_added_per_axis`` 1, ``screen_within`` 0.5 or ``bound_pct`` 10 passed, although each would change the samples, and so would a change to the capacitance arithmetic alone. The header and the user guide claimed more.
     - medium
     - Fixed. ``input`` lines hold a digest of every sweep value that can change a result (all but the time-out and the transient bounds) and the SHA-256 of the profile, and the check compares them. The header, the user guide and C2 state the classes that are not covered.
     - ``test_manifest_check.sh`` ("a sweep that enters no deck", ``max_added_per_axis`` 8 to 7)
   * - M5
     - Nothing tied the committed libraries to the manifest, so a manifest with the new keys passed against libraries of the old window.
     - low
     - Fixed. ``make samples`` adds the SHA-256 of each committed library, and the check compares it.
     - ``test_manifest_check.sh`` ("a committed library changed")
   * - M6
     - The plan's capacitance row, R17 and R18, the samples' capacitance reports and the user guide's 3.4 % split of sg13g2_inv_1 A described the old window. The plan also lists sensitivity runs in the manifest, which are not built.
     - low
     - Fixed here and in the user guide, and the reports were rebuilt. The plan's row is superseded by C1. The sensitivity runs of the CI sample run in CI from an empty cache. The samples have no sensitivity runs yet (``part:model:sequential``), so the manifest holds none.
     - this table, ``doc/user_guide.rst``


Review of the three-state buffer
--------------------------------

sg13g2_ebufn_2 joined the CI sample with the data arc, both groups of TE_B, its released capacitance and an own check of every table on Z. T1 was found by ``make path-check`` before the review. One reviewer with no part in the work then read the specification, the plan, the earlier findings and the change, ran about 45 hand-written ngspice decks of the cell, OpenSTA and Yosys on the written corners, and copied two bench jobs. At every grid point tried, and at 11 points off the grid, the written tables agreed with the reviewer's decks within the arcs bound. T2 to T10 are its findings. T11 was found by the own check's new points after T7.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 33 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - With the tables measured on the whole load as the capacitor, OpenSTA timed two enabled sg13g2_ebufn_2 in a chain (``tests/cases/paths/tristate.v``) 16.5 % slow against ngspice at ``typ``. OpenSTA adds the driving pin's capacitance to the net (``report_net`` with the kit's library: 0.0145 pF of pin capacitance for 0.01 pF of ``set_load``), so it read the tables 4.2 fF (rise) and 4.8 fF (fall) past the real net. With Z's capacitance set to zero in a copy of the library the path was 2.2 % slow.
     - high
     - Fixed. Every table on a three-state output is measured with its load less the pin's written capacitance, rising tables with ``rise_capacitance`` and falling ones with ``fall_capacitance``, so the index is the whole net, as ``total_output_net_capacitance`` says. The released outputs are measured first. The kit's own index for this cell starts at 1 fF plus its pin capacitance (0.0054993 and 0.00840361 pF). signoff runs the whole index as its capacitor, so its light-load items of the cell miss, and stand as ``tool:`` rows (T4).
     - ``make path-check``: ``tristate`` +0.55 and +0.99 % at ``typ``, +0.79 and +0.92 % at ``typ_stress``. ``make three-state-check`` at four points of every table on Z.
   * - T2
     - The unit test of the disable transition as ln(4) R C expected 234.97 ps where the written ``fall_transition`` was 243.38 ps (3.6 %), and at 2.5074 ns and 5.5 fF the written value was 1162 ps against 76 ps by hand. The driver's own release stretches the pulled edge, so it did not start from a held level.
     - high
     - Fixed with T3, which took the pulled edge out of the tables. The hand calculation now holds the growth of the disable delay between the two heaviest loads of the fastest slew, where the driver's release cancels, to R dC ln(swing / (swing - 0.12 V)), 10 kOhm times the load step, within 3 %.
     - ``tests/unit/test_three_state.cpp`` "a written disable delay grows with the load as the pull resistor's time constant"
   * - T3
     - The pulled edge of the disable runs reached data paths. OpenSTA merges the slew of every arc into Z, so with TE_B timed from a port the fixture's RC edge became the next stage's input slew. sg13g2_ebufn_2 into sg13g2_inv_1 and 3 fF, A at 57.6 ps: 138.7 ps in OpenSTA against 115.4 ps in ngspice (+20 %) with Z falling, and 539.4 against 478.2 ps (+12.8 %) with 100 fF on Z and Z rising.
     - high
     - Fixed. A disable group carries the transitions of its enable group at the same enable slew and load, read from the enable tables at the disable group's grid. The bench refines the disable grid on its delays alone. On the reviewer's design with TE_B's transition at 57.6 ps, OpenSTA now gives 114.6 ps (-0.7 %) and 475.3 ps (-0.6 %).
     - ``make three-state-check`` runs the enabled driver at every checked point of the disable transitions. ``make path-check`` has no design whose TE_B is timed, because its designs have one input port. Port paths from the enable are timed by the port report (``part:timing:report``).
   * - T4
     - The ``tool:`` rows for the delay and slew items of signoff's arcs check: signoff's help says that a missed delay or slew of kind models cannot be pending, the project's pending rule refused them, and the rows go stale when a grid moves.
     - high
     - ``signoff run`` with the rows gives ``SIGNOFF OPEN``, each item open with its row (the CI run). Every row gives the table read at the load plus Z's capacitance against signoff's own ngspice value: 18 of the 20 agree within 5 % or 2 ps. The other two lie where the delay grows from 15 to 98 ps over 4.2 fF, and the bench's deck, converged to 0.5 ps steps, moves by 8 and 7 % under signoff's 1.04 ns step limit. ``rageta pending`` accepts a delay or slew item of the arcs check only as a ``tool:`` row, and never a wildcard, the kit median or a gate of the project. A row under which nothing fails fails signoff, so a stale row fails CI. No release is made while a row stands.
     - ``tests/unit/test_pending.cpp`` "a signoff table item stands only as a tool: row"; ``signoff run`` in CI
   * - T5
     - The disable tables describe the fixture as much as the cell. ``cell_fall`` (A = 1) at 2.5074 ns and 5.5 fF is -973.9, -662.9, -341.2 and +301.1 ps for pulls of 5, 10, 20 and 100 kOhm, and 9.9, 25.5, 56.3 and 296.8 ps at 57.6 ps and 16.95 fF. 104 of the 252 ``cell_fall`` entries are negative. Ageing makes 217 of the 252 ``cell_fall`` and 198 of the 252 ``cell_rise`` entries faster, by up to 119.2 ps.
     - medium
     - Kept. The fixture is the one that R4 fixes, and the tables give what a 10 kOhm pull sees, which the user guide states with these figures. A release defined by the driver's own current would change R4 and the plan. The faster entries are listed by ``make check-lib`` (A8).
     - the user guide, Three-state outputs; ``build/report/typ_stress/faster_entries.md``
   * - T6
     - At the slow corner (mos_ss, 1.08 V, 125 C) the driver holds Z at 0.8115 V with A = 1 against the pull, 0.7830 V aged, below the 80 % slew threshold of 0.864 V, so every A = 1 disable point would fail. At ``typ_stress`` the margin is 28 mV (0.9884 V).
     - medium
     - Open with the slow corner. Its row says that the pull must be sized per corner before it can run.
     - ``part:corner:slow``
   * - T7
     - The own check ran at the second slew only, so the slow and negative part of the disable tables was never checked, and swapped disable transitions (234.6 against 243.4 ps) passed inside 5 %.
     - medium
     - Fixed. Each table is also checked at the slowest slew and least load and in the last slew and first load interval. The disable transitions now differ by edge, because they are the enabled driver's. The tests plant 10 % errors in the disable, enable and data tables and swap the disable transitions.
     - ``tests/checks/test_three_state_check.sh``
   * - T8
     - The CI budget was not measured again. sg13g2_ebufn_2 took 3,076 transients at ``typ`` and 3,222 at ``typ_stress``, and two copied jobs took 0.15 and 0.19 s a transient on one core, about 8 to 10 minutes on 2 cores.
     - medium
     - Measured. With the step control of T11 the cell takes 2,966 transients at ``typ`` and 3,112 at ``typ_stress`` (bound 4,000). In the clean-clone CI run of this part on 2 cores, ``make lib`` took 778 s for the five cells (``typ`` 351.0 s, ``typ_stress`` 426.2 s, where the four gates took 338 s for both corners before), and the whole of ``.ci/run`` 2,276 s against its 60 minutes.
     - the CI run (``bench: wall time of make lib`` and the stage times of ``.ci/run``)
   * - T9
     - Test gaps: no case just inside ``disable_change``, no negative ``pull_time_constants`` or three-state ``max_added_per_axis``, no case at the load guard's limit, no slowest-state pick in both orders, and no test of a Z without capacitance or a pin without a driver waveform.
     - low
     - Fixed. Each has a case.
     - ``tests/unit/test_bench_kit.cpp``, ``tests/unit/test_three_state.cpp``, ``tests/checks/test_three_state_check.sh``
   * - T10
     - ``faster_entries.md`` named both groups of TE_B ``TE_B->Z``.
     - low
     - Fixed. The name of a group that is not combinational carries its timing type.
     - ``tests/unit/test_ageing_report.cpp``
   * - T11
     - The own check's slow grid point found the bench's ``three_state_enable`` ``fall_transition`` at 2.5074 ns and 5.5 fF at 47.88 ps against its own 43.20 ps. The driver turns on sharply under a 10 ns enable ramp, and the bench's step limit, which follows the ramp, sampled the 43 ps edge in 22 ps steps.
     - high
     - Fixed. Three-state decks run with ``chgtol`` at 1e-17 and ``trtol`` at 1, as the flip-flop decks do, which gives 43.33 ps (43.15 ps with 0.5 ps steps).
     - ``make three-state-check`` at the slow grid point in CI


Review of the compact model
---------------------------

The compact model, its fit, the sensitivity bench and the unseen-point check were built for the CI sample. Two changes to the plan came from measuring before the review. S and beta are solved in two steps, S on the runs without delta and beta on the rest, because one joint solve let the delay's interaction with delta bend S (sg13g2_inv_1 cell_fall at 2.5074 ns and 64.8 fF: -0.29 ps/mV from the shift runs, -0.20 ps/mV jointly), and the unseen increment misses on the 3 by 3 grid fell from 35 to 19 of 136 values. The grid of S is refined like the tables, because S bends strongly between 0.33 and 2.5 ns (sg13g2_inv_1 cell_fall at 1 fF: -0.06 to -1.1 ps/mV). One reviewer with no part in the work then read the specification, the plan, the issue and the change, reran the stored runs in Python, ran ngspice on copies of the bench's decks and compiled the shift fit with the n patch. K1 to K6 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 33 25

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - The refinement did not converge within its budget, and ``rageta model`` failed its own transient bounds (13,242 sensitivity transients against 2,900). A cold run of an earlier form took 627.7 s on 2 cores.
     - high
     - Fixed in cost, not in convergence. Every point takes the fresh run, all groups at the three levels and each group alone at the top level (K7), an added point no delta runs, a centre only the fresh, top and alone runs, and six points share a job. The refinement stops at 3 points an axis (K7), and K2 says what happens to a centre that still misses. The bounds in ``[model.transients]`` are set from a cold run of 7,360 transients.
     - ``make model`` in CI, which prints each cell's count against its bound and the stage's wall time
   * - K2
     - Centres that stay unresolved leave known increment misses in the model, and no unseen point looked there: sg13g2_inv_1 fall_transition at 2.37 ns and 9 fF, 8.08 ps simulated against 4.50 ps from the grid, 3.59 of the bound.
     - high
     - Fixed. A centre still past the whole increment bound when the budget is spent is a miss of S and leaves the arc out. Each cell has a fifth unseen point at 2.45 ns and a light load. Eight of the nine arcs are now left out and stand on the pending list with their worst miss and their worst unseen error. Ten transition increments at the fifth point miss by up to 3.41 ps over 1 ps, all on arcs that are left out.
     - ``make model`` and ``make unseen-check`` in CI, and the ``part:model_arc`` rows of ``signoff/pending``
   * - K3
     - The unseen gate held the whole value of only 8 of 136 values, because the variation part of most arcs was left out for one training residual at -sigma, slow slew and 1 fF (sg13g2_inv_1 cell_rise 7.878 ps against 4.416 ps), while every listed whole value passed.
     - high
     - Kept. The linear variation term of Eq. 9 misses the bound on its own training run there, so the variation part is not kept. The specification's wider bound for a class of arcs (twice at most, with a measured reason) was not taken. An arc with no gated value is left out whole and stands on the pending list. With K2 only the disable group is gated, and every whole value of every arc, the slowest-slew points at -1 sigma included, lies within 5 % or 2 ps (worst 0.62 of the bound).
     - ``make unseen-check`` in CI; the report gives the worst per class with and without the arcs left out
   * - K4
     - Whether S was left out hung on margins (sg13g2_buf_1 for 2.329 ps against 2.121 ps, sg13g2_ebufn_2 A to Z for 1.07 to 1.52 ps against 1 ps), and the standard error of S was held to the bound of the top run, which passed sg13g2_nand2_1 A to Y S of B (1.151 ps against 1 ps at the run of B alone).
     - medium
     - Fixed in part. The standard error of S of a group is held to the bound of the run that shifts that group alone, and every point of the grid takes the same runs without delta (K7). The residual limits stay at the specification's bound of each run, because a coefficient that misses its own run cannot be trusted between runs. A drift of a residual across its bound changes the pending list in the same change, and ``rageta model`` fails until the list agrees.
     - ``tests/unit/test_sensitivity.cpp`` "a standard error just past its share is a miss"
   * - K5
     - refine_above = 1.0 at the centre alone passed a disable arc whose S missed 1.38 of the bound at 0.9 ns (TE_B alone, 0.0698 pF), which failed an unseen point.
     - medium
     - Fixed. refine_above is 0.5, as for the tables, and each group alone is refined as well as the top run.
     - ``make model`` and ``make unseen-check`` in CI
   * - K6
     - For 8 of 9 arcs no unseen point lay in the last slew interval of the refined grid, and a log line said "half the increment bound" when the limit was the whole bound.
     - low
     - Fixed. The fifth point of each cell lies at 2.45 ns, in the last interval of every refined grid, and the log names refine_above.
     - ``bench/sweeps.toml``
   * - K7
     - Found after the review by the clean-clone CI run of the change, which took 3,617 s on 2 cores against 60 minutes: the model stage 631 s, and signoff's two faults 1,122 s, because their copies compiled every object again (R15).
     - high
     - Fixed. The faults' copies now find the CI build's objects in ccache (R15). The bench shifts each group alone at the top level only, so that every point of the grid takes the same runs without delta, which keeps at least two degrees of freedom for S (two with one group, three with two or three), and the refinement stops at 3 points an axis. A cold run of ``make model`` on 4 cores took 222 s for 7,360 transients, and the same eight arcs are left out. In the clean-clone CI run of this change on 2 cores the model stage took 364 s, signoff's faults 483 s and the whole run 2,995 s.
     - the stage times of the CI run
