# rageta

rageta is a delay calculator for the register boundary of a hard macro on IHP SG13G2. It characterises the kit's standard cells with ngspice on their transistor netlists, applies the NBTI threshold shift of a mission profile to every PMOS, and writes fresh and aged Liberty corners that OpenSTA and Yosys read. It fits the compact ageing model of the reference paper (Jin, Han, Li and Li, "Statistical lifetime reliability optimization considering joint effect of process variation and aging", Sections 3 and 4) to its own sensitivity runs and holds it to ngspice at points that the fit never sees. Later stages add duty-cycle propagation and a port timing report with nominal and aged delay, mu and sigma.

## Quick start

On a fresh machine, this characterises the CI sample (`bench/ci_cells.toml`) at the typical corner, fresh and under the `stress` mission profile, merges the libraries and prints where they are:

    tools/install-deps && make lib

This builds rageta and runs the tests:

    tools/install-deps && make test

The libraries are written to `build/lib/typ/rageta_typ.lib` and `build/lib/typ_stress/rageta_typ_stress.lib`, with one file per cell under `cells/` and the netlist of every cell under `netlist/`.

Five cells are built outside CI and committed under `samples/`: the flip-flops sg13g2_dfrbp_1 and sg13g2_dfrbp_2, the scan flip-flop sg13g2_sdfbbp_1 and the latches sg13g2_dlhq_1 and sg13g2_dllrq_1. They take 15,804 transients at `typ` alone. Rebuild them after any change to a deck template, a sweep, the shift or the stress walk with

    make samples

which uses every core. From an empty cache `typ` took 2,723 s on six cores and `typ_stress` 1,828 s on eight. In CI, signoff judges the committed samples and `make manifest-check` fails when the code just built would plan their jobs with other cache keys or write other netlists than `samples/manifest.txt` lists.

## Requirements

`tools/install-deps` installs the Debian packages (CMake, g++, ccache, Eigen, toml++, nlohmann-json, Tcl, Catch2 and GNU Parallel). ngspice 45, Yosys and OpenSTA must be on the PATH, and the IHP SG13G2 kit must be under `/opt/pdk`. The Makefile exports `PDK_ROOT=/opt/pdk` and `PDK=ihp-sg13g2`, because the machine's default kit is another one.

The project also needs `signoff`, the sign-off command installed on the machine. `signoff run signoff/rageta.toml` judges the written Liberty against fresh ngspice runs and the kit's tables. Only a last line of `SIGNOFF PASS` is signed off.

## Make targets

| target | what it does |
|---|---|
| `make lib` | characterises `CELL_LIST` (or `CELLS=a,b`) at each of `CORNERS` (default `typ,typ_stress`) and merges the libraries |
| `make test` | builds and runs the unit tests, the runner tests, the Id-Vg test and the tests of the own checks |
| `make check-lib` | writes the ageing report, reruns the bench under a zero lifetime and checks the written corners |
| `make model` | fits the compact ageing model of the CI sample at `typ` under `stress` (after `make lib`) and writes `build/model/typ_stress/` |
| `make unseen-check` | runs the model's unseen points of `bench/sweeps.toml` in ngspice and fails when an arc in the model misses 5 % or 2 ps, or its ageing increment 10 % or 1 ps |
| `make check-model` | holds one sensitivity and one unseen prediction of the written model to hand calculations |
| `make cap-check` | checks every written pin capacitance against a second deck and against a kit inverter's delay into the real pin |
| `make path-check` | times small designs with each written Liberty in OpenSTA and at transistor level in ngspice, and fails when a path is off by more than 10 % |
| `make map-check` | maps a small design with each written Liberty through Yosys and fails on any warning |
| `make three-state-check` | runs every table of the groups that end on a three-state output (the data arc, `three_state_enable` and `three_state_disable`, which signoff does not simulate) again with ngspice at two grid points and two points between grid points, and fails when one is off by more than 5 % or 2 ps |
| `make three-state-case` | copies the `typ` library of sg13g2_ebufn_2 and its netlist from a `make lib` run into `tests/cases/three_state`, the test case of the three-state check |
| `make constraint-check` | searches the samples' `non_seq_setup` and `non_seq_hold` tables, which signoff does not simulate, again with ngspice at one grid point each, and fails when one is off by more than 5 % or 2 ps |
| `make samples` | characterises the five sample cells (`SAMPLE_CELLS`) at typ and typ_stress outside CI, copies their libraries, netlists and capacitance reports under `samples/` and writes `samples/manifest.txt` |
| `make manifest-check` | plans the samples' jobs again with the code just built, without ngspice, and fails when a key, a netlist, an input or a library differs from `samples/manifest.txt` |
| `make samples-ci` | copies the cell files of the CI sample under `samples/ci/`, which signoff holds to what CI builds |
| `make signoff` | runs `signoff run signoff/rageta.toml` |

A corner name is a kit corner (`typ`, `slow`, `fast`) or a kit corner with a mission profile from `profiles/`, such as `typ_stress`. See `doc/user_guide.rst` for the bench, the ageing model and the reports.
