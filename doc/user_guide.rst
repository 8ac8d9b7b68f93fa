rageta user guide
=================

rageta characterises the IHP SG13G2 standard cells with ngspice on the kit's transistor netlists and writes Liberty from the results. A fresh corner describes the cells as the kit ships them. An aged corner describes the same cells at the end of a mission profile's lifetime, when NBTI has raised the threshold of the stressed PMOS devices. Every number in a written table, capacitance or netlist comes from rageta's own ngspice runs. The kit's Liberty supplies only the header attributes, the cell structure (pins, functions, timing groups and their ``when``) and the table templates.

The design has six stages. This release builds stage 1 (bench) and stage 4 (Liberty) for the CI sample (sg13g2_inv_1, sg13g2_buf_1, sg13g2_nand2_1, sg13g2_nor2_1 and the three-state buffer sg13g2_ebufn_2) at the kit's typical corner, fresh (``typ``) and aged under the ``stress`` mission profile (``typ_stress``). The flip-flops sg13g2_dfrbp_1 and sg13g2_dfrbp_2, the scan flip-flop sg13g2_sdfbbp_1 and the latches sg13g2_dlhq_1 and sg13g2_dllrq_1 are built outside CI by ``make samples`` and committed under ``samples/``, where signoff judges them in CI at both corners and ``make manifest-check`` holds them to the code (see Committed samples). The buffer is in the sample because Yosys's ABC warns "genlib library reader cannot detect the buffer gate" on a library of inverter, NAND and NOR alone, and ``make map-check`` fails on any warning. The compact ageing model of the reference paper is fitted for the CI sample at ``typ`` under ``stress`` and held to points that its fit never sees (see Compact ageing model). Duty-cycle propagation, the port timing report and the proof runs are not built yet and stand on the pending list.

Running rageta
--------------

You need ngspice, Yosys, OpenSTA and ``signoff`` on the PATH and the kit under ``/opt/pdk``. The Makefile exports ``PDK_ROOT=/opt/pdk`` and ``PDK=ihp-sg13g2``, because the machine's default kit is another one. If you call ``build/cmake/rageta`` yourself, export both first.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - command
     - what it does
   * - ``tools/install-deps && make lib``
     - installs the Debian packages, builds rageta, characterises the CI sample at ``typ`` and ``typ_stress`` and merges one library per corner
   * - ``tools/install-deps && make test``
     - builds rageta and runs the unit tests, the runner tests and the Id-Vg test under CTest
   * - ``make lib CELLS=sg13g2_inv_1,sg13g2_nor2_1 CORNERS=typ,typ_stress``
     - characterises the named cells at the named corners
   * - ``make check-lib``
     - writes the ageing report, reruns the bench under ``profiles/zero_lifetime.toml`` and runs the checks on the written corners
   * - ``make model``
     - fits the compact ageing model of the CI sample at ``typ`` under ``stress`` and writes ``build/model/typ_stress/`` (after ``make lib``)
   * - ``make unseen-check``
     - holds the model to ngspice at the unseen points of ``bench/sweeps.toml``
   * - ``make check-model``
     - checks one sensitivity and one unseen prediction of the written model by hand
   * - ``make cap-check``
     - checks the written pin capacitances of each corner of ``CORNERS`` with a second deck and a kit driver (see below)
   * - ``make path-check``
     - times the designs of ``tests/cases/paths/`` with each written library in OpenSTA and in ngspice, and fails when a path misses by more than 10 % (see below)
   * - ``make samples``
     - characterises the five sample cells at ``typ`` and ``typ_stress`` on all cores, copies their libraries, netlists and capacitance reports under ``samples/`` and writes ``samples/manifest.txt``
   * - ``make manifest-check``
     - plans the samples' jobs again with the code just built, without ngspice, and fails when a cache key or a committed netlist differs from ``samples/manifest.txt``
   * - ``make map-check``
     - maps the ISCAS-85 c17 design (``tests/cases/map/c17.v``) with each written Liberty through Yosys and fails on any error or warning
   * - ``make signoff``
     - runs ``signoff run signoff/rageta.toml``, which judges the written libraries
   * - ``make clean-cache``
     - removes ``build/cache`` and ``build/bench``

A corner is either a kit corner of ``bench/corners.toml`` (``typ``, ``slow``, ``fast``) or a kit corner and a profile joined by an underscore, so ``typ_stress`` reads ``profiles/stress.toml``. List a fresh corner ahead of its aged corners, because the aged bench starts from the fresh results. Every cell must be in the kit's CDL and Liberty, and missing cells are named before any run starts.

The bench
---------

Decks and jobs
~~~~~~~~~~~~~~

Every timing group of a cell is simulated once for each side state that it needs (see below). The deck comes from ``bench/templates/arc_deck.sp``. It loads ``cornerMOSlv.lib`` with the corner's section (``mos_tt`` at ``typ``), includes the cell netlist as ``cell.sp``, ties the side inputs to their levels, and drives the related pin into a load capacitor. The control script comes from ``bench/templates/arc_control.sp``. It loads the deck once, then loops over the job's points, places the driver edge and sets the load with ``alter``, runs one transient for the rising and one for the falling input edge, and echoes one line of measurements per point. Each transient starts from the operating point at the level that the input holds before its edge. A single transient with both edges would start the second edge from a state that is not settled. In sg13g2_nor2_1 the node between the two series PMOS devices is still partly discharged after the first edge, and at ``typ_stress`` (A to Y, 407.25 ps slew, 1.7 fF) the rising output transition then measures 85.28 ps where a start from the operating point gives 81.50 ps (the nor2_1 history case of ``make check-lib``, with the driver edge below). A job holds at most ``points_per_job`` points, so that every core gets work.

Every ngspice run of rageta takes the same path (``src/bench/runner.cpp``), whether it is a bench job or a direct run of the Id-Vg test or the shift probe. ngspice runs in batch mode in a run folder that holds a copy of the kit's ``.spiceinit`` with one line, ``set num_threads=1``, appended. Without that line ngspice 45 starts OpenMP worker threads, and two runs on two cores then spin against each other. The line makes every run single-threaded, so a deck needs no thread setting of its own. Note that a deck which sets ``num_threads`` itself overrides it. The run path also sets ``PDK_ROOT`` and ``PDK``, because the kit's ``.spiceinit`` finds the models through them, and ``OMP_NUM_THREADS=1``. ngspice's output is kept next to the deck, as ``control.log`` for a bench job and as the deck's name with ``.log`` for a direct run.

A bench job has its own run folder under ``build/bench/runs/``, which holds the deck, the control script, the netlist as ``cell.sp`` and the job's manifest ``job.txt``. The jobs of a round are listed in ``build/bench/jobs.txt``, one ``rageta run-job FOLDER`` a line, and run by GNU Parallel with ``-j $(nproc)`` and ``--joblog build/bench/joblog.txt``. GNU Parallel keeps its own files in ``build/bench/parallel`` (``PARALLEL_HOME`` and ``--tmpdir``), so a bench run writes nothing outside the build folder. GNU Parallel warns about an empty ``HOME`` on every round, whatever ``PARALLEL_HOME`` says, so when ``HOME`` is empty it is given the same folder as ``HOME``.

The bench reads GNU Parallel's output as it arrives and prints a line as jobs finish. The line gives the number of jobs done, the number of jobs in the round and the name of the job that has just finished, which begins with the cell:

.. code-block:: text

   bench: typ round 2: 37 of 120 jobs done (sg13g2_nand2_1 A->Y [B=1] (typ))

A round of up to 20 jobs reports every job. A larger round of N jobs reports every ceil(N/20) jobs and the last one, so it never prints more than 20 lines. Any other line that GNU Parallel or a job prints, such as a job's failure message, is passed on to stderr.

Runs are limited by counts. ngspice's iteration limits ``itl1`` and ``itl4`` come from ``[run]`` in ``bench/sweeps.toml``, and the stop time and largest step of each transient follow from the point's slew and load. GNU Parallel's ``--timeout`` of ``timeout_s`` seconds is only a backstop for a hung process. It kills the job's whole process group, ngspice included, and the stage fails with the job's name and deck.

Cache
~~~~~

The result of a job is stored in ``build/cache/KEY.txt``. KEY is the SHA-256 of the deck, the control script, the netlist, the run folder's ``.spiceinit`` (the kit's file with the thread line), the model files (``cornerMOSlv.lib``, ``sg13g2_moslv_mod.lib``, ``sg13g2_moslv_parm.lib`` and the OSDI files) and the ngspice version string. A rerun with unchanged inputs reads the file and starts no ngspice.

A cache file is written only when ngspice exits with status 0, its output passes the check below, and it reports all values of all points. Otherwise the stage fails with the deck's path and ngspice's own lines, and no default value stands in for the failed run. A direct run is checked in the same way and fails with the same message.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - ngspice output
     - fails the run when
   * - any line
     - it contains ``error``, ``warning``, ``aborted``, ``timestep too small``, ``no such vector``, ``not found``, ``fatal``, ``cannot``, ``failed``, ``is not available``, ``interrupted`` or ``no simulations run``, in upper or lower case. The title that ngspice echoes after ``Circuit:`` is the deck's own text and is not checked.
   * - last line
     - it is not ngspice's closing line, ``ngspice-45 done`` after ``quit`` or ``Note: Simulation executed from .control section`` without it. A log cut short by a crash or a kill fails here.
   * - whole output
     - it is empty or holds a control byte other than tab, carriage return and newline

ngspice redraws its progress with a carriage return, so a carriage return also ends a line. The message names up to five failing lines, each with the line after it when that one is not empty, because it often names the device or node.

Measurements
~~~~~~~~~~~~

The thresholds are read from the kit's Liberty header, never typed in. At ``typ`` the header gives 50 % delay thresholds, 20 and 80 % slew thresholds and a slew derate of 1.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - quantity
     - measurement
   * - driver
     - the rising or falling edge of ``bench/edge_shape.toml`` (see below), stretched so that its time between the slew thresholds is the table's slew times the derate
   * - ``cell_rise``, ``cell_fall``
     - from the input's crossing of its delay threshold to the output's crossing of its delay threshold
   * - ``rise_transition``, ``fall_transition``
     - time between the output's slew thresholds, divided by the derate
   * - ``rise_capacitance``, ``fall_capacitance``
     - charge drawn from the driver from the start of a straight input ramp to the input's delay threshold, divided by the swing to that threshold (50 % of the supply at ``typ``), with the output loaded, in a job of its own for each side state, at the template point named in ``[capacitance]`` (the fastest slew of the template, 18.6 ps, and its second load). The rising edge gives ``rise_capacitance`` and the falling edge ``fall_capacitance``. The largest value over the pin's timing groups and side states is written. The charge is not taken over the whole settle, because over a whole settle both edges move the same charge and the value carries the full Miller charge of the output swing. It is not taken to the end of the ramp either, because a driver's delay never sees the charge that the pin draws after it has crossed its delay threshold. On RESET_B of sg13g2_dfrbp_1 rising, the three clear NMOS devices (XN1, XN7 and XN13, each at the bottom of a stack whose upper node is high) form their channels only in the upper half of the ramp, and XN1 discharges its stack node from 1.2 to 0.37 V within it. The whole ramp gave 3.93 fF, where the lower half gives 3.44 fF and a kit inv_1 driver sees the delay of 3.44 fF (design review C1). The fastest slew is used because a slow ramp lets an internal stage switch inside the window. At 96.6 ps the window of sg13g2_buf_1 A holds the Miller charge of its first stage and gives 2.76 fF, where the real pin loads a kit sg13g2_inv_1 driver like 1.98 fF. A kit inv_1 driving one inv_1 input gives a 17.8 ps edge (20 to 80 %) at 18.6 ps input slew. The ramp is straight here, unlike the driver edge of the tables, because the tail of the shaped edge also lets the output swing inside the window. Over the shaped edge sg13g2_buf_1 A read 2.78 fF against a delay-equivalent 1.90 fF, and four of the six pins failed the capacitance check. On sg13g2_inv_1 A at ``typ`` the window gives 2.71 fF rising and 2.61 fF falling (the whole ramp gave 2.72 and 2.66 fF), and the whole settle 3.75 fF on both edges. Note that a pin whose charge grows after its delay threshold makes its driver's output transition longer than a capacitor of the written value does. A kit inv_1 driving RESET_B of sg13g2_dfrbp_1 gives the pin a 23.56 ps edge, and a 3.44 fF capacitor 20.47 ps (design review C1, ``part:bench:capacitance_slew``). No capacitance range is written, because the bench sees only the sensitising side states.
   * - settling
     - the output must be within ``settled_fraction`` of its rail before each input edge and at the end of its transient, or the point fails

Driver edge
~~~~~~~~~~~

Every table is measured with the edges that a kit sg13g2_inv_1 gives when it drives one sg13g2_inv_1, a rising edge for a rising input and a falling edge for a falling one. ``rageta edge-shape --corner typ --out bench/edge_shape.toml`` measures both in ngspice (``bench/templates/edge_deck.sp``). It takes the crossing times of each edge at 13 shares of the swing, puts each edge in units of its own time between the slew thresholds, and stretches the ends linearly to 0 and 100 %. Both edges rise fast and end in a long tail. The rising edge reaches 100 % 4.28 threshold times after its 20 % crossing and the falling edge after 3.81, where a straight ramp reaches 100 % after 1.33. The falling edge of an inverter is the sharper one, because its NMOS is the stronger device.

The shape matters because a cell's delay depends on the tail of its input. A straight ramp with the same 20 to 80 % time as a real edge gives the driven cell 3 to 17 % less delay and 4 to 29 % less output transition. In a chain of ten sg13g2_inv_1 with tables measured on straight ramps, OpenSTA timed the path 12.8 % faster than ngspice at transistor level. One shape averaged over both edges was tried first, and it made a falling input 5 to 8 % slow.

``rageta liberty`` writes both edges into every library as ``normalized_driver_waveform`` groups (``rageta_driver_rise`` and ``rageta_driver_fall``, on the template ``rageta_driver_waveform``), and every input pin names them with ``driver_waveform_rise`` and ``driver_waveform_fall``. signoff drives its own runs with the waveforms that the library names, so it judges the tables with the edges that they were measured with. OpenSTA and Yosys read the groups without a warning. Note that a slew in a rageta library, and a port's ``set_input_transition``, therefore mean the 20 to 80 % time of such an edge, whose whole swing takes about four times as long. ``make check-lib`` holds the written waveforms to ``bench/edge_shape.toml``, and a test of ``make test`` reruns the measurement and requires the committed file to match it to the printed digits.

Side states
~~~~~~~~~~~

A timing group is measured at every side state that its ``when`` allows and in which the related pin switches the output. Each table entry takes the slowest of those states, quantity by quantity. A group without ``when`` takes every sensitising state. Each arc of the CI gates has exactly one such state (no side input for sg13g2_inv_1 and sg13g2_buf_1, the other input at 1 for sg13g2_nand2_1 and at 0 for sg13g2_nor2_1). An arc with more than one state is screened first, as the flip-flop section below describes.

Three-state outputs
~~~~~~~~~~~~~~~~~~~

A pin with a ``three_state`` attribute (Z of sg13g2_ebufn_2, released while TE_B is 1) is measured with its own decks, ``bench/templates/three_state_deck.sp`` and ``three_state_control.sp``. Its data arc from A is an ordinary arc, measured only in the side states that keep the output driven (TE_B = 0). The enable pin's two groups are measured at every level of the other inputs at which the enable pin releases the output, one edge a run, so the two levels of A fill different tables.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - group
     - edge of TE_B
     - measurement
   * - ``three_state_enable``
     - falling
     - Z starts at the other rail, set by an initial condition at the operating point, and floats there until the driver turns on. The delay runs from TE_B's delay threshold to Z's, and the transition is taken as for any arc. A = 1 gives ``cell_rise`` and ``rise_transition`` (Z to 1), A = 0 the fall tables (Z to 0). Z must start and end within ``settled_fraction`` of its rails.
   * - ``three_state_disable``
     - rising
     - Z carries the table's load and a ``pull_ohms`` (10 kOhm) resistor to the other rail (``[three_state]`` of ``bench/sweeps.toml``), because a capacitor alone keeps the released output's charge and gives no crossing (design review R4). The delay runs from TE_B's delay threshold to a change of ``disable_change`` (10 %) of the supply from the level that the driver held before the edge. That level is not the rail, because the driver works against the resistor. At ``typ`` it is 0.117 V with A = 0 and 1.001 V with A = 1, so a change measured from the rail would have happened before the edge (design review B2). A = 0 gives ``cell_rise`` (0 to Z) and A = 1 ``cell_fall`` (1 to Z), the roles that OpenSTA gives these tables. The driver must hold Z beyond the nearer slew threshold before the edge, and Z must pass the farther one by the end of the run, which is given ``pull_time_constants`` (2) more time constants of the resistor and the load. The transitions are those of the enable group at the same point (see below).

The pulled edge of a disable run belongs to the fixture's resistor rather than to the cell, and OpenSTA merges the slew of every arc into Z, so a timer would hand it to the next stage as its input slew. A disable group therefore carries the transitions that the enabled driver gives at the same enable slew and load, read from its enable group's tables at the disable group's grid, and the bench refines the disable grid on its delays alone. With the pulled edge in the tables, sg13g2_ebufn_2 into sg13g2_inv_1 timed 20 % slow in OpenSTA once TE_B had an arrival (design review T3). OpenSTA warns ("missing rise_transition") on a disable group without transition tables, so they cannot be left out.

The disable delays say what a 10 kOhm pull sees, and another pull gives other tables. ``cell_fall`` (A = 1) at 2.5074 ns and 5.5 fF is -973.9, -662.9, -341.2 and +301.1 ps for pulls of 5, 10, 20 and 100 kOhm, and 9.9, 25.5, 56.3 and 296.8 ps at 57.6 ps and 16.95 fF (design review T5, the reviewer's decks at ``typ``). The growth of a disable delay with the load is the resistor's time constant: between the two heaviest loads of the fastest slew it is 10 kOhm times the load step times ln(swing / (swing - 0.12 V)), within 3 % (a test of ``make test`` on ``tests/cases/three_state``).

A slow enable edge turns the driver on, or weakens it, well before TE_B crosses its threshold, so at light loads Z can cross first and the delay is negative. At ``typ``, 104 of the 252 entries of ``three_state_disable`` ``cell_fall`` are negative, down to -663.0 ps at 2.5074 ns and 5.5 fF, and ``three_state_enable`` ``cell_rise`` is -149.3 ps at the same point, with 22 negative entries (the CI run of this part). Such entries are written as measured. OpenSTA and signoff read them without a warning.

Z has its capacitance measured with the driver released (``bench/templates/released_charge_control.sp``). A straight ramp at the capacitance point's slew drives Z through the source that measures its charge, at every level of the inputs that releases Z, and the charge up to the delay threshold over the swing to it is written, the largest of the levels. At ``typ`` Z gives 4.2023 fF rising and 4.8362 fF falling (the CI run of this part). TE_B takes its capacitance from the enable group's states. Its charge runs check only the levels that the driver sets (before the rising edge that releases Z and after the falling edge that enables it), because a released Z floats.

Every table on a three-state output is measured with the table's load less the pin's own capacitance as its capacitor, rising tables with ``rise_capacitance`` and falling ones with ``fall_capacitance``. The index of a table is ``total_output_net_capacitance``, and OpenSTA adds the driving pin's capacitance to the net: ``report_net`` on Z of sg13g2_ebufn_2 driving a port with ``set_load 0.01`` gives a pin capacitance of 0.0145 to 0.0174 pF with the kit's library. The released outputs are therefore measured first, in a round of their own, and a table whose least load is not above the pin's capacitance stops the bench. A time on the whole load would count the pin twice. In ``make path-check`` two enabled sg13g2_ebufn_2 in a chain (the ``tristate`` design) timed 16.5 % slow in OpenSTA against ngspice that way, and 2.2 % slow with the pin's capacitance set to zero in a copy of the library. signoff places the whole index on the output as its capacitor, so its runs of these tables at light loads are slower than the tables. In this release's CI run 20 delay and slew items of sg13g2_ebufn_2 missed that way at ``typ`` and ``typ_stress``, by up to 82 % at 2.196 ns and 9.8 fF on ``three_state_enable`` ``cell_rise``, where the delay grows from 15 to 98 ps over 4.2 fF. Read at the index plus the pin's capacitance, the load that OpenSTA sees on a net with signoff's capacitor outside Z, the tables meet signoff's own ngspice values within 5 % or 2 ps at 18 of the 20 items. The other two lie in such steep stretches, where the bench's runs, converged to a 0.5 ps step limit, differ from the same deck under signoff's 1.04 ns step limit by 8 and 7 %. These items stand on the pending list as ``tool:`` rows, and ``make three-state-check`` checks every table on a three-state output in their place (see Three-state output check below). ``rageta pending`` accepts an arcs delay or slew item only as such a ``tool:`` row.

Grid refinement
~~~~~~~~~~~~~~~

Each timing group starts from the kit's template index of its ``cell_rise`` table. The bench simulates the grid points and the centre of each interval, and compares each centre with the bilinear interpolation of the four tables. The bound is the arcs bound of the specification, 5 % of the simulated value or 2 ps, whichever is larger (``bound_pct`` and ``bound_ps`` in ``[grid]`` of ``bench/sweeps.toml``, equal to the limits in ``signoff/rageta.limits.toml``). Where a centre misses by more than ``refine_above`` (0.5) of the bound, a point is added on the axis whose curvature term is larger. The misses of a round are taken in order of their error over the bound, largest first, so that the per-axis budget goes to the worst intervals. The new intervals are simulated in the next round. The four tables of a timing group share one index, so a point added for one table is added to all four. Each axis of a timing group gains at most ``max_added_per_axis`` points. A centre that still misses when both axes are full is printed by the bench and kept under ``unresolved`` in the cell's result file, where the added points are also listed with their reasons. The result file also keeps the worst centre of every timing group as one point (``worst_centre``: quantity, slew, load, simulated and interpolated value, error in ps and %, and the ratio to the bound), and the bench prints the worst centre of each cell. ``make check-lib`` fails when a centre of a CI cell stays above ``refine_above`` of the bound at either corner.

Flip-flops
~~~~~~~~~~

A cell with an ``ff`` group (sg13g2_dfrbp_1, sg13g2_dfrbp_2 and the scan flip-flop sg13g2_sdfbbp_1) is planned from that group: the clock (``clocked_on``, rising edge), the data (``next_state``), and the clear and preset, each one pin or its inversion. Where a cell has both, ``clear_preset_var1`` must be ``H`` or ``L`` and ``clear_preset_var2`` its opposite, and that state holds while both act. A latch is planned from its ``latch`` group, as described below. Banks, statetables, ``clocked_on_also`` and ``enable_also`` are refused by name.

An operating point leaves a flip-flop's stored state to chance, so every transient starts at the operating point with the clear or the preset asserted and reaches its state inside the same run. The operating point asserts the input that the run's target asserts, or else the one that gives the wanted state. Setup and hold of a data pin then reach their stored state through a clock edge, as a flip-flop in operation holds it, while recovery, removal and the non-sequential constraints start from the asserted input with no clock edge. The charge that a clock edge leaves in the stack nodes moves a constraint by several picoseconds (design review S3 and S8). Events follow one slot apart at the template's fastest slew (18.6 ps). A slot is ``settle_ns`` plus the edge's extent plus the load times ``settle_ohms``. The clock only rises while the data give the state that is wanted, and the data move afterwards. The measured edge comes last, at the table's slew. The output must be within ``settled_fraction`` of its rail just before the measured edge and at the end, or the point fails and names the stored state.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - timing group
     - transients of one point
   * - ``rising_edge`` CLK to Q and Q_N
     - output rising: the clear is released with D = 1, then CLK rises. Output falling: the clear is released, CLK rises and falls with D = 1, D falls, then CLK rises
   * - ``clear`` RESET_B to Q, ``preset`` RESET_B to Q_N
     - Q is set to 1 by a clock edge, CLK and D move to the side state, then RESET_B falls
   * - pin capacitance
     - a straight ramp of the pin, rising and falling, after the events that reach each level of the other inputs and each stored state, charge to the delay threshold, the largest value written

Only the measured output carries the load, and the other output is open. Loading Q_N with the same load as Q moves CLK to Q by up to 12.8 ps (0.3 pF, slow clock), about 1 %.

A ``rising_edge`` group leaves out of its side states the one data pin that switches next_state, and takes every level of the other data pins at which that pin does, that its ``when`` allows on both output edges. For sg13g2_sdfbbp_1 the group without ``when`` has six such states (D, SCD or SCE switching), and the group with ``when : "SCE"`` two (SCD switching, D either level). A clear or preset group has no ``when``, so each level of CLK and D is a side state. Each side state is first measured at the four corners and the middle of the template. The grid is then measured at the fewest states, taken greedily, whose values come within ``screen_within`` (0.1) of the arcs bound of the slowest state at every one of those points. For sg13g2_dfrbp_1 at ``typ`` two of the four states remain for each group.

The flip-flop decks run with ``chgtol`` at 1e-17 C (``[run]`` of ``bench/sweeps.toml``). With ngspice's default of 1e-14 C, larger than any node charge of a cell, the truncation error control never limits the step, so a 20 ps output edge after a slow clock was sampled with 18 ps steps and its transition came out 5.6 ps long. The step limit is then 5 ps plus 0.01 of the ramp and load settle, and only bounds flat stretches.

A latch (sg13g2_dlhq_1) is planned from its ``latch`` group: the enable (``enable``, one pin or its inversion) takes the clock's place and ``data_in`` that of ``next_state``. At its operating point a latch is transparent with the enable open and clear and preset released, so its state is known there, and its transients start open and close the enable before they move the data. The ``combinational`` arc from D is measured with the enable held open, and the ``rising_edge`` (or, for an active-low enable, ``falling_edge``) arc from the enable on its opening edge with D already settled. Setup and hold are taken on the closing edge: setup must pass the new level through before the latch closes, measured from the data edge, whose delay to Q then sets the reference, one a constrained slew. Hold must keep the old level. The pulse width is that of a pulse that opens the latch. A latch with a clear (sg13g2_dllrq_1) has two more arcs from RESET_B. The ``clear`` arc is measured with Q at 1, so a side state where the latch is open with D = 0 is left out. The kit's ``preset`` arc of RESET_B on Q is the release of the clear while the latch is open with D = 1, which Q then follows. Recovery and removal of the clear are taken on the closing edge with the latch open and D = 1. Constraints with ``when`` are not built yet.

Constraints
~~~~~~~~~~~

Setup, hold, recovery, removal and minimum pulse width are searched on the kit's 4 by 4 (or 4 by 1) templates, one ngspice job a table. The control script searches every entry itself, because a search of 13 runs per entry through separate jobs would cost a process start per run.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - table
     - run at value v (50 % to 50 %)
   * - ``setup_rising``
     - D moves v before CLK rises, and Q must take the new value
   * - ``hold_rising``
     - D moves v after CLK rises, and Q must take the old value. Q starts at the other state so that it must switch
   * - ``recovery_rising``
     - RESET_B is released v before CLK rises with D = 1, and Q must rise
   * - ``removal_rising``
     - RESET_B is released v after CLK rises with D = 1, and Q must stay low
   * - ``min_pulse_width`` of CLK
     - a high pulse (``rise_constraint``) must capture D = 1 on its first edge, and a low pulse (``fall_constraint``) on its second
   * - ``min_pulse_width`` of RESET_B
     - a low pulse (``fall_constraint``) must clear Q
   * - ``setup_falling`` of a latch's D
     - D moves v before GATE falls, and Q must take the new level, measured from the D edge
   * - ``hold_falling`` of a latch's D
     - D moves v after GATE falls, and Q must stay at the old level
   * - ``min_pulse_width`` of GATE
     - a high pulse (``rise_constraint``) must pass a new D to Q
   * - ``recovery_rising`` of a latch's RESET_B
     - RESET_B is released v before GATE_N rises (closes) with the latch open and D = 1, and Q must rise and stay high, measured from the RESET_B edge
   * - ``removal_rising`` of a latch's RESET_B
     - RESET_B is released v after GATE_N rises, and Q must stay low
   * - ``non_seq_setup_rising`` of SET_B, related RESET_B
     - both act at the operating point (Q = 1 by ``clear_preset_var1``), SET_B is released v before RESET_B, and Q must fall, measured from the SET_B edge
   * - ``non_seq_hold_rising`` of SET_B, related RESET_B
     - both act at the operating point, SET_B is released v after RESET_B, and Q must stay high

A data pin's setup and hold are searched at the levels of the other data pins that let it move next_state (for D of sg13g2_sdfbbp_1, SCE = 0 and SCD = 0). A select pin moves it at two such levels, one for each level that its edge stores (SCE with SCD = 1 and D = 0, and with SCD = 0 and D = 1), so its tables are searched at both and the larger value of each entry is written. The result file names the levels that gave each entry.

A run passes when Q crosses its delay threshold no later than 1.1 times its reference delay after the edge that triggers it (``pushout`` in ``[constraints]``), and ends within 10 % of its rail (``rail_fraction``). For removal, Q must stay within 10 % of its rail. Q_N must end at, or keep to, its own rail in the same way, because a partial flip of the internal node shows on Q_N first. The reference delay is measured once a related slew, with the constrained edge as far away as the widest bracket reaches. Q and Q_N each carry the delay template's least load (1 fF), so the tables hold for lightly loaded outputs. A heavily loaded Q_N can lose the stored state sooner (``part:bench:constraint_load``). A pulse drives its pin through the smaller (high pulse) or the larger (low pulse) of two sources, one for each edge, so that edges closer than their own extent overlap as one driver would give them.

Each entry starts from its neighbour's result, along a row and back along the next (the first from the kit's value). Both ends of a bracket of plus and minus 200 ps around that value are simulated first and must give one pass and one fail. The bracket doubles up to three times otherwise, and an entry whose bracket never splits fails the table by name. Ten bisection steps then resolve 0.4 ps, and the passing end is written. An additive bracket is needed because a constraint can lie near zero or change sign: the kit gives sg13g2_dfrbp_1 ``hold_rising`` at (18.6 ps, 516 ps) as -2.74 ps, where a bracket of 0.25 to 4 times that value could not hold a true value of +3 ps. Every run is echoed (``rageta_step``), and rageta rebuilds each search from the echoed lines and refuses one whose brackets, bisection steps or result do not follow.

Note that a pulse width here is the narrowest pulse that still works, measured between the 50 % crossings. The kit's ``min_pulse_width`` tables read about 1.65 times the slew (4.14 ns at 2.5074 ns), a pulse that reaches both rails, where rageta's read 100 to 604 ps.

Threshold shift
---------------

The NBTI shift is applied through ``delvto``, an instance parameter of the kit's compiled PSP model, and only to PMOS devices. A positive value raises the threshold magnitude.

In a deck, ngspice's ``alter`` sets ``delvto`` on a device inside the cell (``@n.xdut.xp0.nsg13_lv_pmos[delvto]``). The Id-Vg test and the shift probe use this path. A static netlist cannot use ``alter``, so in an aged netlist every PMOS with a non-zero shift calls ``sg13_lv_pmos_aged`` (``bench/templates/sg13_lv_pmos_aged.sp``). This is the kit's ``sg13_lv_pmos`` wrapper with ``delvto`` taken from its ``dvth`` parameter. It includes ``sg13g2_moslv_parm.lib`` by its absolute path under ``PDK_ROOT``, because signoff's run folders have no ``sourcepath``. A PMOS whose shift is zero keeps the kit's device line. The aged tables are measured on this static netlist, which is also the netlist that signoff simulates.

The bench writes the method into ``build/bench/shift_method.txt``. The Id-Vg test (``tests/idvg``) extracts the threshold of the PMOS and the NMOS of sg13g2_inv_1 at a constant current of 100 nA times W/L, fresh and with a 50 mV shift through ``alter`` and through the wrapper. The PMOS must move by the applied shift within 1 mV and the NMOS by less than 0.1 mV. The test also holds the wrapper at ``dvth = 0`` to the kit's inverter delay within 0.1 %.

Mission profiles
----------------

A mission profile is a TOML file under ``profiles/``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - key
     - meaning
   * - ``name``
     - profile name, which names the aged corner (``typ_stress``) and must equal the file name without ``.toml``
   * - ``lifetime_years``
     - lifetime in years
   * - ``active_temperature_k``, ``standby_temperature_k``
     - temperature of the active and the standby phase in kelvin
   * - ``standby_to_active_ratio``
     - standby time divided by active time, so the active phase lasts lifetime / (1 + ratio)
   * - ``[inputs]`` ``default_p1``
     - probability of logic 1 of every primary input
   * - ``[inputs.p1]``
     - a primary input's own probability of logic 1 (``a = 0.01``)
   * - ``[calibration]``
     - optional point that the model is scaled to meet: ``stress_years``, ``temperature_k``, ``duty``, ``vgs_v``, ``vth_v``, the shift ``shift_mv`` and the ``assumption`` behind it

The shift of each PMOS follows the long-term reaction-diffusion model that the reference paper cites ("Statistical lifetime reliability optimization considering joint effect of process variation and aging", Section 3.1), in the form of Bhardwaj, Wang, Vattikonda, Cao and Vrudhula, "Predictive modeling of the NBTI effect for reliable design". Its constants are listed once, with their source, in ``src/ageing/reaction_diffusion.cpp``. The exponent n is the constant 1/6 and is not fitted. The stress voltage is the corner's supply and the oxide is the kit's lv PMOS ``toxo``, read from ``sg13g2_moslv_parm.lib``. The threshold is that of the device itself, extracted by a DC sweep at a drain-source voltage of the supply and the constant current of the Id-Vg test, so a higher threshold gives a smaller shift.

The two phases are combined by equal shift. The standby phase is replaced by the time at the active temperature that gives the same shift at the same duty cycle, and the shift is evaluated for the sum. Weighting the standby time by the ratio of the model's diffusion factor would understate the shift, because the long-time shift grows with the square of that factor.

A calibration point scales the model's K so that the model meets the point, which scales all shifts of the profile by one factor. ``profiles/stress.toml`` is calibrated to 50 mV after 10 years of DC stress at 398 K. No kit data stands behind that value. It is a test assumption, chosen so that ageing moves delays by several percent, and its ``assumption`` text is carried into the aged library's header.

Aged corners
------------

An aged corner is built like a fresh one, with two differences. First, each PMOS of the cell takes its shift from the profile at the duty cycle of its gate, the fraction of time the gate is low. Second, each timing group starts from the fresh corner's final index and refines on top of it with a per-axis budget of its own, because ageing moves the bends of a table. Every fresh entry therefore has a simulated aged twin at the same point, and the aged grid may hold more points. The aged bench refuses to run until the fresh corner's results exist.

The duty cycles come from the cell's stress map (``src/bench/stress_map.cpp``), which the bench measures before the arcs. The stress deck holds the cell with its outputs open and walks through every input vector, up to 8 inputs, in one ngspice transient, 20 ps edges and 2 ns of settle a step. A flip-flop is walked through every vector in each stored state that it can hold there. A state is reached by a clock edge while the data give it, or by the clear or preset, and a vector in which the clear or preset acts takes only its forced state. At the end of each step the deck samples the gate net of every PMOS, whether that is an input pin or an internal net. Every sampled level must be within 10 % of VDD of a rail, and the outputs must show the intended state, or the bench stops and names the net, the vector and the state. PMOS devices that share a gate net form one group. The duty of a group is the sum, over vectors and states, of the probability of the vector times the probability of the state, where its gate is low. The probability of a vector is the product of p1 or 1 - p1 over the inputs, and a stored state has the probability that ``next_state`` gives under the same p1. The stress map is kept under ``stress_map`` in the ``ageing`` record of the cell's bench result. For sg13g2_dfrbp_1 the groups on CLK and its two inversions take a duty of 0.5 whatever the p1 of D, and the groups on the stored state follow D.

Duty propagation through a macro netlist is not built yet, so every cell input, the clock included, is held at p1 = 0.5 (``unpropagated_p1`` in ``src/bench/flow.cpp``), whatever the profile gives its ports.

An aged corner first reruns the fresh corner's jobs point for point, with the same point lists (``chunks`` in the fresh result), and then refines. With a zero lifetime the aged netlists are the fresh ones byte for byte, so every job is read from the cache.

The header comment of an aged library names the profile with its lifetime and temperatures, the stress assumption, the fixed p1, and the duty cycle and shift of each PMOS. The bench stores the SHA-256 of the profile file with each result, and ``rageta liberty`` refuses a result that was benched under another version of the profile. With a zero lifetime every shift is zero, so the aged netlists and tables equal the fresh ones exactly. ``make check-lib`` tests this with ``profiles/zero_lifetime.toml``.

Outputs
-------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - file
     - content
   * - ``build/lib/CORNER/rageta_CORNER.lib``
     - the library of one corner, named ``rageta_CORNER``, merged by ``make lib`` from the header and the cell files
   * - ``build/lib/CORNER/header.lib``
     - the kit's header attributes with voltage maps for VDD and VSS and a comment that names the corner and, when aged, the profile
   * - ``build/lib/CORNER/cells/CELL.lib``
     - one cell without a header, with ``pg_pin`` groups from the CDL and no power or leakage groups
   * - ``build/lib/CORNER/netlist/CELL.sp``
     - the netlist that the corner's tables were measured on (the kit's subcircuit, unchanged, at a fresh corner)
   * - ``build/bench/CORNER/CELL.json``
     - tables, final index, added points with their reasons, unresolved centres, the points of every job (``chunks``), constraint tables with every search step, transient count, pin capacitances and, when aged, the profile's name, file and SHA-256, the stress map, and the duty cycle, threshold and shift of every PMOS
   * - ``samples/CORNER/rageta_samples_CORNER.lib``, ``samples/CORNER/netlist/CELL.sp``
     - the cells built outside CI (``SAMPLE_CELLS``, the five sample cells) and the netlists that they were measured on, written by ``make samples`` into ``build/samples`` and copied here; committed, and judged by signoff in CI
   * - ``samples/manifest.txt``
     - the cache keys of the samples' jobs whose plan needs no earlier result, and the duty and threshold behind every aged PMOS shift; written by ``make samples`` and held to the code by ``make manifest-check`` in CI
   * - ``build/bench/CORNER/manifest.txt``
     - the same lists for the cells of one bench run, which ``make samples`` concatenates
   * - ``samples/ci/CORNER/CELL.lib``
     - the cell files of the CI sample as ``make samples-ci`` copied them from a build; committed, and held by signoff's ``[[rebuilt]]`` to what CI has just built, within 1 % or 0.5 ps
   * - ``build/bench/shift_method.txt``
     - how the shift was applied
   * - ``build/bench/jobs.txt``, ``joblog.txt``, ``runs/``
     - the last job list, GNU Parallel's log, and one run folder per job with ngspice's output and, for a failed job, its message in ``failure.txt``
   * - ``build/bench/parallel/``
     - GNU Parallel's own files
   * - ``build/cache/KEY.txt``
     - the measurement lines of a finished job
   * - ``build/report/CORNER/faster_entries.md``, ``entries.csv``
     - the ageing report of an aged corner
   * - ``build/model/CORNER_PROFILE/CELL.json``
     - the compact model of a cell (see Compact ageing model)
   * - ``build/report/CORNER_PROFILE/unseen.md``, ``unseen.json``
     - the unseen-point check, one row per arc, quantity and point
   * - ``build/report/CORNER/capacitance.md``, ``capacitance.csv``
     - the capacitance check of a corner, one row per pin and edge
   * - ``build/report/CORNER/three_state_check.md``
     - the three-state output check of a corner, one row per table and point
   * - ``build/report/CORNER/paths.md``, ``paths.csv``
     - the timed path check of a corner, one row per design and output edge
   * - ``build/path/CORNER/``
     - the OpenSTA logs of the timed path check
   * - ``build/map/CORNER/``
     - the mapped netlist and Yosys logs of ``make map-check``

The bench prints the transient count of each cell next to its bound in ``[transients]`` of ``bench/sweeps.toml`` and fails when a count is over.

Ageing report
-------------

``make check-lib`` runs ``rageta ageing-report``, which compares every entry of the fresh corner with the simulated entry at the same point of the aged corner. An aged grid that lacks a fresh point fails the report. Points that the aged corner added on top have no fresh twin and are not compared. ``faster_entries.md`` gives, for each table with entries that get faster with age, their number out of the table's entries and the largest change with its point and fresh value. ``entries.csv`` holds all entries with its fresh and aged value and the change in ps.

Entries that get faster follow ngspice and are not clamped. A weaker PMOS lowers an inverter's switching point, so with a slow input ramp a falling output moves earlier (sg13g2_inv_1 ``cell_fall`` at the slowest slew and the least load is such an entry). Clamping the faster entries would make the aged library disagree with ngspice.

The specification asks that ageing only increase delay. rageta holds that rule for every ``cell_rise`` entry of a single-stage cell, because there the rising output is pulled up through the aged PMOS, and the report fails when one gets faster. A cell is single-stage when every PMOS gate is an input pin of the cell, which the report reads from the stress map of the aged bench result. The rule does not hold in a multi-stage cell. In sg13g2_buf_1 the aged PMOS of the first stage lowers its switching point, so with a slow input ramp the first stage falls earlier and the output rises earlier. At ``typ_stress`` its A to X ``cell_rise`` at 2.5074 ns and 1 fF drops from 296.7 ps to 262.6 ps (``make check-lib``). The faster entries of a multi-stage cell are listed in ``faster_entries.md`` and do not fail the report, which prints for each cell whether it is single-stage or multi-stage. The timing report will hold the rule for every port path and edge. The entries that get faster, up to 119.2 ps on the ``three_state_disable`` ``cell_fall`` of sg13g2_ebufn_2 at ``typ_stress``, miss the specification's rule and stand on the pending list under ``part:liberty:aged_faster_entries``, and the committed samples hold such entries too.

Compact ageing model
--------------------

The aged Liberty describes a cell under the worst duty cycles of a mission profile. The instance-level timing and the statistics need the reference paper's compact model instead ("Statistical lifetime reliability optimization considering joint effect of process variation and aging", Sections 3 and 4, Eq. 3, 7 and 9), which gives any arc's delay and output transition at any duty cycle of each PMOS group, any lifetime and any threshold variation. ``make model`` builds it for the CI sample at ``typ`` under the ``stress`` profile, and ``make unseen-check`` holds it to ngspice at points that the fit never sees.

For one PMOS group with duty cycle x, lifetime t in seconds and a variation delta in volts on the threshold magnitude of every transistor, the shift and the change of a quantity D (a delay or an output transition in ns) are

.. code-block:: text

    dVth = A x^n t^n (1 - gamma delta)
    D    = D_nom + sum over groups of S dVth + beta delta

A is in V/s^n, gamma in 1/V, S and beta in ns/V (equal to ps/mV), and n is the model's own constant 1/6 (``src/ageing/compact_model.cpp``), apart from the exponent of the shift reference, so that an error in one shows against the other. D_nom is the fresh table. Written with B = A S per group, the change is B x^n t^n + beta delta - gamma B x^n t^n delta, which is the paper's Eq. 9. The cross term follows from the linear delay. The PMOS threshold moves by A x^n t^n + (1 - A gamma x^n t^n) delta and the NMOS threshold by delta, so only the PMOS part of the variation is reduced, and the product gamma B x^n t^n delta is in ns because A gamma x^n t^n is a pure number. With t = 0 every shift is zero and the model gives D_nom exactly, whatever S holds.

A and gamma
~~~~~~~~~~~

A and gamma of each group are fitted by Levenberg-Marquardt (Eigen's ``unsupported/Eigen/LevenbergMarquardt``, ``src/ageing/fit.cpp``) to the shift reference over the training list of ``[model]`` in ``bench/sweeps.toml``: duties 0.1, 0.3, 0.5, 0.7 and 0.9, lifetimes 1, 3 and 10 years and delta at -1, 0 and +1 sigma, with the reference evaluated at the device's own threshold plus delta. Bounds are kept by lmfit's parameter transform, and each standard error comes from the Jacobian. Sigma is 10 % of the mean threshold of the cell's PMOS devices (38.3 mV for sg13g2_inv_1). A group's devices are pooled in its fit. A fit whose rms residual exceeds 0.1 mV, or whose standard error exceeds 1 % of its value, fails the stage with its value, because the reference is one smooth function for every group.

.. list-table:: Shift fits under ``stress`` (``make model`` at typ_stress)
   :header-rows: 1
   :widths: 30 25 25 20

   * - group
     - A (V/s^n)
     - gamma (1/V)
     - rms residual
   * - sg13g2_inv_1 A, and every group of nand2_1 and nor2_1
     - 1.93745e-3 +- 1.5e-7
     - 1.4173 +- 0.0025
     - 0.019 mV
   * - sg13g2_buf_1 A
     - 1.93227e-3 +- 1.6e-7
     - 1.4182 +- 0.0026
     - 0.019 mV
   * - sg13g2_ebufn_2 TE_B (two devices)
     - 1.93656e-3 +- 1.4e-7
     - 1.4174 +- 0.0024
     - 0.026 mV

The table is from ``make model`` in the clean-clone CI run of this change. gamma cannot be seen by any delay check, so a unit test holds it to the hand value (1/3)(1/(Vgs - Vth) + 2/(tox E0)) = 1.4215 /V at 1.2 V, Vth = 0.39 V and the kit's 1.9704 nm oxide. The fit to the published constants gives 1.4209 /V. With n multiplied by 10 the reference leaves a residual of 7.8 mV rms with the published constants (the unit test) and 28.3 mV under ``stress`` (``make model`` on a copy with ``tests/faults/n_times_10.patch``, the planted fault), which fails the stage.

S and beta
~~~~~~~~~~

The sensitivity bench runs the kit's subcircuit on the table's own deck, with a control script (``bench/templates/sensitivity_control.sp`` and ``sensitivity_three_state_control.sp``) that loops over runs and sets ``delvto`` on every device with ``alter`` before each. The runs of a point are the fresh run, all groups at three shift levels (the reference at duty 0.1 and 1 year, 0.5 and 3 years, 0.9 and 10 years, 23.4, 36.8 and 49.6 mV on sg13g2_inv_1), each group alone at the top level, delta at -sigma and +sigma, and both again with the top level's shifts taken at the moved threshold. A cell with one group has no separate alone run. S is solved by least squares on the runs without delta, and beta on the runs with delta after the shifts' part is taken off. Solving both at once lets the delay's own interaction with delta bend S (sg13g2_inv_1 cell_fall at 2.5074 ns and 64.8 fF: -0.29 ps/mV from the shift runs, -0.20 ps/mV jointly). Each run records the delay and the output transition, so the model carries the aged and varied output slew into the next gate.

S is a table over a grid that starts at the first, middle and last slew and load of the template and gains interval midpoints where they are needed, up to 3 an axis. At every interval centre the bench runs the fresh run, the top level and each group alone at the top level, and compares each increment with the one interpolated from the grid's S. A centre that misses half the increment bound (10 % of the increment or 1 ps) splits its interval, as the tables are refined. An added point takes every run without delta, so beta stays a table over the 3 by 3 sub-grid. Both are interpolated bilinearly.

Every run's residual must lie within its own bound: the increment bound for a run without delta, 5 % of its value or 2 ps for a run with delta. The standard error of a group's S, times its shift in the top run, must lie within the increment bound of the run that shifts that group alone to it, and the standard error of beta, times sigma, within the bound of the fresh value. A centre that still misses the whole increment bound when the budget is spent counts as a miss of S. An arc whose S misses is left out of the model, and one whose beta misses keeps its ageing part and loses its variation part. Both stand on the pending list by name (``part:model_arc`` and ``part:model_variation``), and ``rageta model`` fails when the list and the model disagree.

At ``typ_stress`` only the ``three_state_disable`` group of sg13g2_ebufn_2 meets every limit. The other eight arcs are left out. On every gate arc a centre at a light load (9.0 fF) still misses the increment bound when the three points an axis are spent, on an output transition or a fall delay whose increment is a few picoseconds (sg13g2_inv_1 fall_transition at 2.235 ns: 7.62 ps simulated, 4.47 ps from the grid, 3.15 of the 1 ps floor). On the cells with more than one group the standard error of S of a group whose PMOS barely acts on the arc spreads up to 3.64 ps over the 1 ps bound of that group's own run (sg13g2_ebufn_2 enable, A), and the increment of sg13g2_buf_1 is not linear in the shift at the slowest slew and the largest load (2.52 ps over 2.12 ps at level 0). Every gate arc and the enable group would also lose their variation part at the slowest slew and the least load, where the delay answers -14.9 ps and +24.1 ps to -1 and +1 sigma (sg13g2_inv_1 cell_rise, 103 ps fresh) and more with the PMOS aged, which the linear term cannot carry (7.88 ps over 4.42 ps). The pending list gives each arc its worst miss and its worst unseen error.

``rageta model`` prints, for each quantity, how far the paper's scalar form (one S per group, the mean of the table) lies from the table at the profile's end-of-life shift. It is off by 127 ps (60 %) on sg13g2_inv_1 cell_rise and 45 ps (86 %) on its cell_fall, so the tables are needed.

The model of a corner and profile is written to ``build/model/CORNER_PROFILE/CELL.json``: the groups with A, gamma, their errors and the fit's residual, every run, the runs of an added point (``added_point_runs``; a point of beta's grid has every run), and per arc and quantity the grids, S of each group, beta, their standard errors, the residuals, the side state and the value of each of the point's runs, the added points with their reasons, the worst centre, and the misses.

Unseen-point check
------------------

``make unseen-check`` runs the points of ``[[unseen]]`` in ``bench/sweeps.toml``, five a cell, which the fit never sees. Each gives every PMOS group its own duty cycle, unequal between groups and in both orders (sg13g2_nand2_1 at A 0.99 and B 0.01, then 0.01 and 0.99), a lifetime of 5 or 20 years, delta of -1, -0.5, +0.5 or +1 sigma, and a slew and load off the sub-grid. The second point of a cell lies in the last interval of both axes of the template, and the fifth at 2.45 ns and a light load (4 fF, 12 fF on sg13g2_ebufn_2), in the last slew interval of the refined grid, where S bends most. Each point is simulated three times on the kit's subcircuit: fresh, with every PMOS shifted by the reference at its group's duty, the lifetime and its own threshold, and with that and delta on every transistor (the PMOS shift then taken at the moved threshold). The model's whole value (the fresh table plus the model's change) must agree with the last run within 5 % or 2 ps, and its ageing increment with the aged run less the fresh run within 10 % or 1 ps, because a model without any ageing passes the whole-value bound. An arc left out of the model is compared all the same, and its misses are listed in the report instead of failing the check. An arc of the CI sample without a compared value fails the check.

.. list-table:: Worst unseen errors at typ_stress, every arc included (``make unseen-check``)
   :header-rows: 1
   :widths: 22 13 32 33

   * - class
     - kind
     - worst whole value
     - worst increment
   * - combinational
     - delay
     - -11.106 of 19.336 ps (sg13g2_inv_1 cell_fall)
     - -2.501 of 1.841 ps (sg13g2_ebufn_2 A to Z cell_rise, 0.9 ns)
   * - combinational
     - transition
     - -2.526 of 4.033 ps (sg13g2_buf_1 fall_transition)
     - -3.478 of 1.000 ps (sg13g2_nand2_1 A to Y fall_transition, 2.45 ns)
   * - three_state_disable
     - delay
     - -5.497 of 10.720 ps (gated)
     - -1.317 of 5.602 ps (gated)
   * - three_state_enable
     - delay
     - -19.621 of 73.042 ps
     - +1.149 of 9.087 ps
   * - three_state_enable
     - transition
     - -35.466 of 128.625 ps
     - -3.354 of 1.000 ps (rise_transition, 2.45 ns)

Every whole value lies within its bound, the slowest-slew points at -1 sigma included. Thirteen increments miss, twelve of them at the fifth point (2.45 ns, light load) and all on arcs that the limits leave out, so they are listed and do not fail the check. Only the disable group is gated.

The report (``build/report/typ_stress/unseen.md`` and ``unseen.json``) gives every value. ``make check-model`` then holds one S of sg13g2_inv_1, computed by hand from two of its runs and their shift difference, and one unseen prediction, computed by hand from the fitted numbers in the model file, to the code's values.

Capacitance check
-----------------

``make cap-check`` runs ``rageta capacitance-check --cells FILE --corner NAME [--profile FILE]`` for each corner of ``CORNERS``. It reads the written ``rise_capacitance`` and ``fall_capacitance`` of every input pin from ``build/lib/CORNER/cells/CELL.lib`` through rageta's Liberty reader, so the check judges what was written. Every run goes through the bench's job runner and cache. The decks of a combinational pin are simulated at the capacitance point of each timing group whose related pin is the checked pin, and at each of its side states. Flip-flop pins are described below.

The second deck (``bench/templates/charge_deck.sp`` and ``charge_control.sp``) is written apart from the bench's. Each edge is a transient of its own that starts from the operating point. A PWL source ramps the pin through a 0 V sense source, and the cell is the corner's netlist (``build/lib/CORNER/netlist/CELL.sp``) with its output loaded. A current-controlled current source copies the sense current into a 1 fF integrator, which is held at 0 V at the operating point so that the cell's standing leakage leaves no offset. The charge between the start of the ramp and its delay threshold, divided by the swing to the threshold, is taken as the pin's capacitance for that edge, and the largest value over timing groups and side states must lie within 1 % of the written value. The check takes the threshold from the Liberty header itself, not from the bench. The rise to fall split of sg13g2_inv_1 A is 4.0 % (2.7201 and 2.6150 fF in the second deck at ``typ``), so values written with the edges swapped fail. The split of sg13g2_nand2_1 B is only 1.3 %, and a swap there would move a kit inv_1 driver's delay by about 0.1 ps, which the 1 % bound does not resolve (design review M3).

The driver test (``drive_deck.sp`` and ``drive_control.sp``) places the kit's own sg13g2_inv_1, unaged and renamed to ``rageta_drive_inv_1``, in front of the pin. Its input ramps at the capacitance point's slew, and the cell is held at the side state and output load of the timing group. The driver's delay from its input to the pin is measured between the delay thresholds of the Liberty header, once with the pin rising and once with it falling. The same driver is then loaded with a capacitor of the written value, and its delay must lie within 5 % or 1 ps, whichever is larger, of the delay with the real pin. ``rise_capacitance`` is judged with the pin rising. Where a pin has several side states, the state with the largest delay is used.

A flip-flop input, such as CLK, D and RESET_B of sg13g2_dfrbp_1, is measured in the bench's states: every level of the other inputs, with clear and preset released unless they are the pin, and both stored states, at the capacitance point of the cell's first delay arc with Q loaded. An operating point leaves a flip-flop's stored state to chance, so each deck starts with clear asserted and reaches its state inside the transient through the events of ``bench::reach_state``, one slot apart at the template's fastest slew. ``flop_charge_control.sp`` and ``flop_drive_control.sp`` also read Q at the start of the ramp, and a Q more than 1 % of the supply from the state's level stops the command. The second deck's largest value over the states is compared with the written value, per edge, and the report names its state beside the edge, for example ``rise (D=1 Q=0)``. The driver drives the real pin in that state only, with the pin's events inverted on its input. A state name gives the stored state that the events aim at: while RESET_B is held low before its rising edge, Q stays 0 whichever is named. The flip-flops are built outside CI, so ``make samples`` runs this check on them at both corners and copies the report to ``samples/CORNER/capacitance.md``.

The delay-equivalent capacitance is the capacitor that gives the driver the same delay as the pin. It is bisected in 14 steps between 0 and four times the second deck's value, one round of jobs per step. A bisection whose interval never moves away from one of its ends gives no value, because the capacitance may lie outside the interval, and the pin fails.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - column
     - content
   * - ``written``
     - the value in the corner's cell file (fF)
   * - ``kit``
     - the value in the kit's Liberty of the same kit corner, printed for comparison only (fF)
   * - ``second deck``
     - the charge of the second deck over the ramp, divided by the supply (fF)
   * - ``delay-equivalent``
     - the capacitor that gives the driver the pin's delay (fF)
   * - ``driver delay, pin``
     - the driver's delay with the real pin (ps)
   * - ``driver delay, written``
     - the driver's delay with a capacitor of the written value (ps)
   * - ``verdict``
     - ``pass`` or ``fail`` for the edge

The command prints one line per pin, writes ``capacitance.md`` and ``capacitance.csv`` under ``build/report/CORNER/`` and exits with status 1 on any miss. A written or kit value that is missing, zero, negative or not a number fails its edge, and so do a cell file that cannot be read and a missing delay or bisection result. A missing netlist or kit file, an ngspice run that fails and output that cannot be parsed stop the command with status 1.

Note that the second deck starts the falling edge from the operating point, whereas the bench's falling edge follows its rising edge after the settle window. A cell with an internal node that settles slowly gives a different falling-edge charge in the two. In sg13g2_nor2_1 the node between the two PMOS devices discharges through the B device in subthreshold while A is high. The A falling-edge charge at ``typ`` grows from 3.056 fF after the 1.207 ns for which the bench holds A high to 3.128 fF after 1 us and 3.135 fF from the operating point.

Committed samples
-----------------

The flip-flops, the scan flip-flop and the latches are too slow to characterise in CI, so ``make samples`` builds them outside it and their files are committed under ``samples/``. The bench of one corner needs these transients (``make samples``, bounds in ``[transients]`` of ``bench/sweeps.toml``):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - cell
     - ``typ``
     - ``typ_stress``
     - bound
   * - sg13g2_dfrbp_1
     - 2,426
     - 2,404
     - 2,700
   * - sg13g2_dfrbp_2
     - 2,426
     - 2,406
     - 2,700
   * - sg13g2_dlhq_1
     - 1,368
     - 1,368
     - 2,700
   * - sg13g2_dllrq_1
     - 2,325
     - 2,312
     - 3,000
   * - sg13g2_sdfbbp_1
     - 7,259
     - 6,889
     - 9,000

From an empty cache the ``typ`` corner took 2,723 s on six cores and ``typ_stress`` 1,828 s on eight cores. These are the runs behind the committed samples, whose ``typ`` charge runs were repeated after the change of the charge window (design review C1) in 144 s. ``make samples`` uses every core. It copies the merged libraries, the netlists and the capacitance reports under ``samples/`` and writes ``samples/manifest.txt``.

CI cannot rebuild the samples, so ``make manifest-check`` holds them to the code instead. For each sample cell and corner, the bench lists every job whose plan needs no earlier result, together with its cache key: the side-state screening, the first grid round of the arcs that skip screening (apart from arcs on a three-state output, whose loads wait for its measured capacitance), the capacitance points of gate arcs with one side state, the charge runs of released three-state outputs, the flip-flop charge runs, the constraint searches with their first brackets, and at an aged corner the stress walk and the PMOS threshold runs. The bench fails if it did not run a job that it lists. ``make samples`` puts the lists of both corners into ``samples/manifest.txt``, with the duty and threshold behind every aged PMOS shift, a digest of the sweep values and of the mission profile, and the SHA-256 of each committed library.

``make manifest-check`` runs ``rageta manifest-check``, which plans the same jobs with the code just built, from the kit and the committed netlists, and starts no ngspice. It rewrites each aged netlist from the manifest's duties and thresholds and requires the committed netlist to be the same byte for byte, and it requires the fresh netlists to be the kit's subcircuits. It then compares the manifest with its own plan and prints one line for every difference. After a one-letter change to a comment of ``bench/templates/constraint_control.sp``, 378 constraint jobs differ, the first of them so:

.. code-block:: text

   manifest-check: MISS job 'sg13g2_dfrbp_1 CLK min_pulse_width rise_constraint part 0 (typ)' (typ, sg13g2_dfrbp_1): samples/manifest.txt:65 holds key 0f7442a372f12d737a75f793d17ffd0c767b7f96ece9ee3b57c6220066cb313b, the code plans f8d05b352e4c3275bf046a92583846039f98aef9e976d7be4e5c1b367c24bb9a

A job that the code plans but the manifest lacks, a manifest job that the code does not plan, a changed sweep or profile digest, and a library whose SHA-256 differs fail in the same way. A missing or garbled manifest stops the command. When it fails, rebuild the samples with ``make samples`` and commit the result.

The manifest does not cover the grid rounds after screening and the refinement rounds, whose points depend on earlier results, or any arc job of an aged corner, which replays the fresh corner's points. Nor does it cover the code that turns results into tables and capacitances (screening and refinement decisions, the charge arithmetic, the constraint readback and the Liberty writer), because that code enters no key. A change to the duty rule alone is not seen either, because the check reads the duties from the manifest.

Constraint check
----------------

signoff does not simulate ``non_seq_setup`` and ``non_seq_hold`` tables, so ``make constraint-check`` checks them with separate ngspice runs. It runs ``rageta constraint-check --lib FILE --netlists DIR --corner NAME [--profile FILE]`` on the committed samples at each corner (``samples/CORNER/rageta_samples_CORNER.lib`` and ``samples/CORNER/netlist``). Every table of those types in the library is checked at one grid point, the second constrained slew and the third related slew (0.516 ns and 1.263 ns on the kit's 4 by 4 template).

The decks (``bench/templates/check_constraint_deck.sp`` and ``check_constraint_control.sp``) are written apart from the bench's. They hold one run each, with every edge a fixed PWL built from the written library's ``normalized_driver_waveform`` of the pin, and the netlist from the samples. The runs follow the bench's definition of a pass and its load (1 fF on Q). A reference run with the constrained edge 2 ns further on the passing side gives the delay of a switching output. The written value plus and minus four times the limit must then fail at the bottom and pass at the top, and eight bisection steps find the least passing value to 1/32 of the limit. The limit is the larger of 5 % of the written value and 2 ps, the bound of ``[grid]`` in ``bench/sweeps.toml``. The cell must also work at the written value moved by the limit to its safe side, as signoff takes setup and hold, and be disturbed 30 % short of the written value.

The command prints one line per table, writes ``constraint_check.md`` under ``build/report/CORNER/`` and exits with status 1 when a table misses. A table of the kit cell that the written library lacks, a garbled table, a pin without a driver waveform, a library with no table to check, a run whose output does not start at its rail and a failed ngspice run stop the command with status 1. ``tests/checks/test_constraint_check.sh`` feeds it the typ sample with the checked ``non_seq_setup_rising`` entry 10 % high and 10 % low, each of which must fail on that table, and a garbled and an empty library.

Three-state output check
------------------------

signoff does not simulate ``three_state_disable`` tables, and it runs the other tables of a three-state output on the whole load, so ``make three-state-check`` checks every table of every timing group that ends on a three-state output with ngspice runs of its own. It runs ``rageta three-state-check --lib FILE --netlists DIR --corner NAME [--profile FILE]`` on ``build/lib/CORNER/rageta_CORNER.lib`` and its netlists for each corner of ``CORNERS``. For sg13g2_ebufn_2 these are the data arc from A and both groups of TE_B. Each table is checked at four points: the grid point of the second slew and the third load, a point a third of the way into the interval after it on both axes, the grid point of the slowest slew and the least load, and a point in the last slew interval and the first load interval. The bench simulates grid points and interval centres only, so it has never run the points between grid points. The slow points are where a released output's tables bend most and where their delays turn negative.

The decks hold one run each: ``bench/templates/check_three_state_deck.sp`` and ``check_three_state_control.sp`` for the delays of ``three_state_disable``, ``check_driven_deck.sp`` and ``check_driven_control.sp`` for the others. The related edge is a fixed PWL of the written library's driver waveform of that pin. The output carries the point's load less the written capacitance of the pin, an enabled output starts at the other rail, and a released one carries the bench's pull resistor, with the delay taken as the bench takes it. The transitions of a disable group are held to an enabled run at the same point, because they are the enable group's. The decks use ngspice's default truncation settings with a step limit of 1/4000 of the run, apart from the bench's. A table takes the slowest of the side states that give its edge. The limit is the larger of 5 % of the ngspice value and 2 ps, the arcs bound of ``[grid]``.

The command prints one line per table and point, writes ``three_state_check.md`` under ``build/report/CORNER/`` and exits with status 1 when an entry misses. A garbled table, a three-state pin without its rise and fall capacitance, a pin without a driver waveform, a library with nothing to check and a failed measurement stop it with status 1. ``tests/checks/test_three_state_check.sh`` runs it on ``tests/cases/three_state`` (the ``typ`` library of sg13g2_ebufn_2 and its netlist, written by ``make three-state-case``). The case must pass, the checked ``three_state_disable`` entries of ``cell_rise``, ``cell_fall`` and ``rise_transition`` made 10 % high or low must each fail on their table alone, and a copy of the bench folder patched by ``tests/checks/three_state_no_pull.patch``, whose disable deck has no pull resistor, must fail to measure.

Timed path check
----------------

``make path-check`` runs ``rageta path-check --corner NAME [--profile FILE]`` for each corner of ``CORNERS``. OpenSTA times a few small designs with the corner's merged library, and ngspice times the same designs at transistor level. For every design and output edge, the OpenSTA arrival at the output must lie within 10 % of the ngspice delay, which is the specification's bound over a whole timed path. The bound is ``path_bound_pct`` in ``src/proof/path_check.hpp``. A miss fails the command and CI, and the check never stands on the pending list.

The designs are flat structural Verilog in ``tests/cases/paths/``. ``paths.toml`` lists them together with the constraints they share. Every design has the input port ``in``, driven with a 100 ps transition, and the output port ``out``, which carries 3 fF. No wire load is used.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - design
     - cells from ``in`` to ``out``
   * - ``inv10``
     - ten sg13g2_inv_1
   * - ``mix``
     - sg13g2_nand2_1, sg13g2_nor2_1, sg13g2_nand2_1, sg13g2_buf_1, sg13g2_nor2_1 and sg13g2_nand2_1, with the other NAND input tied high and the other NOR input tied low
   * - ``fanout4``
     - sg13g2_inv_1 and sg13g2_buf_1, whose output drives the path's sg13g2_nand2_1 and three side loads (one sg13g2_nor2_1 and two sg13g2_inv_1), then sg13g2_inv_1 and sg13g2_nand2_1
   * - ``tristate``
     - sg13g2_inv_1, sg13g2_ebufn_2, sg13g2_inv_1 and sg13g2_ebufn_2, both buffers with TE_B tied low, the second driving ``out``

Before any run, rageta traces each path back from ``out`` to ``in``. Every cell on the path must have exactly one input that is not tied, and its tied inputs must hold a side state in which the arc switches. The timing senses of the kit's arcs tell which input edge gives a rising output. A design that has no such path is refused with its file and line.

OpenSTA 3.1.0 runs ``tcl/path_check.tcl`` with the library and the design. The script sets a virtual clock, zero input and output delay, the input transition and the output load, and prints the arrival at ``out`` for a rising and for a falling output, together with the edge at ``in`` that starts the path. rageta refuses any line that the script does not print itself. An OpenSTA warning or error therefore fails the check, as do a missing, garbled or repeated arrival, output that stops before the closing line, and a path that starts on the other input edge than the trace predicts. The log is kept in ``build/path/CORNER/DESIGN_sta.log``.

The ngspice deck (``bench/templates/path_deck.sp`` and ``path_control.sp``) places the design's instances in the port order of each cell's ``.subckt``. A tied pin is connected to the supply, and an open output gets a node of its own. At a fresh corner the cells are the kit's own subcircuits. At an aged corner they are the corner's netlists, ``build/lib/CORNER/netlist/CELL.sp``, whose aged PMOS wrapper is included once. ``in`` is driven by the edge of ``bench/edge_shape.toml`` at the design's transition, the edge that every table point was measured with. The rising and the falling input edge each run in a transient of their own from the operating point, and ``out`` must be within ``settled_fraction`` of its rail before each edge and at the end of the transient. The delay runs from the input's to the output's delay threshold of the kit Liberty header (50 % at ``typ``). The job goes through the bench's runner and cache, so a failed run stops the check with the deck's path and ngspice's lines.

At a fresh corner the command also prints the arrival that OpenSTA gives with the kit's Liberty of the same kit corner (``sg13g2_stdcell_typ_1p20V_25C.lib`` at ``typ``). That figure is for comparison only and is never judged.

The command prints one line per design and output edge and the worst path, and writes ``paths.md`` and ``paths.csv`` under ``build/report/CORNER/``. It exits with status 1 when any path misses or lacks a figure.

.. code-block:: text

   path: typ mix out fall (in rise) | OpenSTA 359.72 ps | ngspice 357.89 ps | error +1.83 ps (+0.51 %) | pass | kit Liberty 341.83 ps (-4.49 %, not gated)

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - column
     - content
   * - ``edge at out``, ``edge at in``
     - the output edge of the path and the input edge that starts it
   * - ``OpenSTA``
     - the arrival at ``out`` with the written library (ps)
   * - ``ngspice``
     - the delay from ``in`` to ``out`` at transistor level (ps)
   * - ``error``
     - OpenSTA less ngspice, in ps and in percent of ngspice
   * - ``verdict``
     - ``pass`` or ``fail`` for the path and edge
   * - ``kit Liberty``, ``kit error``
     - OpenSTA with the kit's Liberty and its error against ngspice, at a fresh corner only

With the libraries of this release every path is within 3.5 % at both corners. The largest error is the falling output of ``fanout4``, 3.44 % fast at ``typ`` and at ``typ_stress``.

Known limits
------------

Every unmet figure and every part not built stands on ``signoff/pending`` with its reason. CI prints the list, and ``rageta pending`` refuses a list that holds an accuracy gate. In short:

- Only ``typ`` is characterised, and the slow and fast corners are not (``part:corner:slow``, ``part:corner:fast``, ``part:corner:aged_oxide``). The slow corner also needs a longer settle window first. With the window of ``[run]``, sg13g2_nor2_1 A to Y at 18.6 ps slew and 0.3 pF ends 3.3 % short of the rail at ``mos_ss``, 1.08 V and 125 C, where the settling check allows 1 %.
- The bench builds combinational arcs, three-state outputs, flip-flops with a clear, a preset or both, the scan flip-flop and latches with or without a clear. Constraints with ``when`` stop arc planning.
- The written cells carry no power or leakage groups (``part:format:power``).
- Every cell input is held at p1 = 0.5 (``part:duty:propagation``, ``part:duty:registers``).
- The compact model keeps only the ``three_state_disable`` group of sg13g2_ebufn_2. The other eight arcs of the CI sample miss a limit of their coefficients at the slowest slews and light loads and are left out (``part:model_arc:*``), and the flip-flops and latches have no model (``part:model:sequential``). The timing report and the proof runs are not built (``part:timing:*``, ``part:proof:*``).
- Of the three planted faults, ``shift_on_nmos`` and ``n_times_10`` are built (``part:fault:nand_rule``).
- signoff compares the mean of a pin's rise and fall capacitance with its own charge over a whole settle, within a factor of 1.35. That charge carries the full Miller charge, so 20 pin items fail it, among them sg13g2_inv_1 A and sg13g2_buf_1 A at both corners (a factor of 1.41 and 1.47 at ``typ``) and CLK of every flip-flop (1.45 to 1.46). They stand on the pending list as ``tool:`` rows, and the capacitance check stands in for them (``make cap-check`` in CI, and ``samples/CORNER/capacitance.md`` for the samples).
