# clvtbench

clvtbench is a regression bench for sky130 timing at low supply and high temperature. It characterises a small set of our own cells, built from sky130_fd_pr 1.8 V devices and sized like hd cells, in ngspice, and writes NLDM Liberty that OpenSTA and Yosys read. For a change of model file, corner section or ngspice option, the bench will report how far stage delays moved and whether the temperature-inversion picture changed.

This release characterises inv_4 and a21oi_1 at three corners: tt_025C_1v80, tt_100C_1v80 and the hot_low_supply base point (tt, 1.50 V, 95 C). Everything not built yet is listed in `signoff/pending`.

## Set-up and use

The project needs Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys, the sky130A PDK under `$PDK_ROOT`, and the sign-off tool `signoff`. On a fresh machine, one command runs the main job on the pinned reference configuration:

    pip install -e '.[test]' && clvtbench run

and one runs the tests:

    pip install -e '.[test]' && python3 -m pytest -q

`clvtbench run` starts one ngspice session per cell under `build/runs/<configuration>-<hash>/` and writes `build/liberty/clvtbench__<corner>.lib`. `clvtbench liberty` writes the Liberty again from the last results, `clvtbench report` writes `reports/first-cells.md` from the last run and signoff's report, and `clvtbench pending` prints the pending list.

## Sign-off

`signoff` is the project's sign-off tool and the project needs it. `signoff run signoff/stages.toml` re-simulates our Liberty against the cell netlists, reads it in OpenSTA and Yosys, and compares the tt tables with the kit's. Its last line is the verdict, and only SIGNOFF PASS is signed off. CI (`.ci/run`) installs the package, runs the tests, the main job, the pending list and `signoff run` whole.

## Method

Each session loads the model file once, then loops over the corners with `alter` and `option temp`, and inside that over arcs, side states, input slews and loads. Every point gets its own transient window, four times the delay plus slew of its faster neighbour, with a maximum step of the window over 2000. A point whose output has not crossed its last threshold is rerun with a doubled window, at most twice. Only the input, output and supply nodes are saved, and each plot is destroyed after its measurements. One point of every session is rerun from a fresh deck with `.temp` and plain sources and must agree within 0.5 %.

Thresholds, slew derate and units are read at run time from the header of the kit's hd Liberty at tt_025C_1v80. Leakage is taken from operating points with gmin lowered to 1e-15, because at ngspice's default gmin the junction conductances draw more than the devices leak.

| path | contents |
|---|---|
| `cells/` | our transistor netlists |
| `decks/` | SPICE deck templates |
| `configs/` | the pinned reference configuration, corners, cells with their arcs and side states, cells left out |
| `src/clvtbench/` | kit facts, sessions, result checks, tables, Liberty, report, pending list |
| `signoff/` | the signoff configuration and the pending list |
| `liberty/` | committed copies of the Liberty of the last run, held equal to the built ones by signoff |
| `reports/` | short reports, each naming the run that made it |
| `tests/` | unit tests and short ngspice runs, with `tests/cases/` for inputs we write |
| `doc/` | the design review table |
