# clvtbench

clvtbench is a regression bench for sky130 timing at low supply and high temperature. It characterises a small set of our own cells, built from sky130_fd_pr 1.8 V devices and sized like hd cells, in ngspice, and writes NLDM Liberty that OpenSTA and Yosys read, with one Liberty per use case whose k_volt and k_temp scale the tables around its base point. It sweeps every cell driving four RC ladders over supply and temperature and finds the supply at which each arc's temperature slope changes sign. The bench is meant to report, for a change of model file, corner section or ngspice option, how far stage delays moved and whether that temperature-inversion picture changed. That comparison is not built yet.

This release characterises six cells (inv_4, a21oi_1, nand3_1, nor2_2, mux2i_1 and buf_8) at five corners: tt_025C_1v80 and tt_100C_1v80, the hot low-supply anchor ss_100C_1v40 (ss, 1.40 V, 100 C), and the base points of the two use cases, tt_095C_1v50 for hot_low_supply (tt, 1.50 V, 95 C) and tt_n30C_1v80 for cold_nominal (tt, 1.80 V, -30 C). Every table is held to ngspice between its index points as well as on them, and a cell adds index points where its tables bend between those of the base grid. Besides the Liberty, it measures each cell's max_load, chooses the time step by a convergence study, checks the four RC ladders against hand values, times the slowest stage point on each ladder, runs the stage sweep and places the inversion voltages. It writes the use-case Liberty of hot_low_supply and cold_nominal, whose k factors are fitted over a window that a window study measured, and judges each in OpenSTA against ngspice at points the fit never saw. Each Liberty carries, for every arc of a cell with several side states, a conditional timing group per side state beside the arc's default group. Yosys maps a 4-bit ripple-carry adder with each Liberty into our cells, the mapped netlist is proved equal to its RTL, and OpenSTA's delays of its sensitised paths are held within 10 % of ngspice of the same transistors. The drift bench is not built, and it stands as a row of `signoff/pending` with the rest of the plan.

## Set-up and use

The project needs Python 3.11, ngspice 45, OpenSTA (`sta`), Yosys, the sky130A PDK under `$PDK_ROOT`, and the sign-off tool `signoff`. On a fresh machine, one command runs the main job on the pinned reference configuration:

    pip install -e '.[test]' && clvtbench run

and one runs the tests:

    pip install -e '.[test]' && python3 -m pytest -q

The bench runs ngspice itself, OpenSTA for the unseen-point gate of the use cases (`tcl/unseen.tcl`) and for the adder's paths (`tcl/path.tcl`), and Yosys to map the adder and prove the mapping (`designs/adder4.ys` and `designs/adder4_proof.ys`).

### Commands

| command | what it does |
|---|---|
| `clvtbench run` | characterises the cells in ngspice, one session per cell and model section, and writes the Liberty, or reuses the finished run of the same key and writes its Liberty again |
| `clvtbench liberty` | writes the Liberty again from the last finished run, and names that run |
| `clvtbench report` | writes `reports/cells.md` from the last finished run, signoff's report of it and the finished check between index points, with the ss_100C_1v40 tables compared with the kit's entry by entry |
| `clvtbench pending` | prints `signoff/pending`, and fails if an accuracy gate stands there, or if a left-out cell's row and its known omission are not matched one for one |
| `clvtbench between` | runs every cell at every corner, and at the unseen points of every use case, at points between its table's index points, or reuses the finished run of the same key, judges the installed Liberty against them in OpenSTA and fails on any value past 5 % or 2 ps |
| `clvtbench between-check` | judges the installed Liberty of the CI sample's corners against the finished sample run of `between --sample`, and prints the figures that signoff reads |
| `clvtbench max-load` | measures each cell's max_load from a load sweep, and fails when `configs/cells.toml` holds another value |
| `clvtbench step-study` | chooses the maximum step of a point by a convergence study and writes `reports/step-study.md` |
| `clvtbench ladder-guard` | measures each RC ladder's resistance and capacitance in ngspice at -40 and 125 C against the hand values |
| `clvtbench wires-report` | runs a21oi_1 B1 on every ladder in stage sessions, checks the step on l900 and writes `reports/wires.md` with the budget of the stage sweep |
| `clvtbench sweep` | runs every stage (a cell driving a ladder) over the supplies and temperatures of `configs/stages.toml`, one session per stage, and gathers each cell's rows into one result file, or reuses the finished run of the same key |
| `clvtbench inversion-check` | reruns one inversion voltage of each output edge on l200 in the finished sample sweep from fresh decks, and prints the figures that signoff reads |
| `clvtbench stages-report` | writes `reports/stages.md` from a finished sweep, with the inversion table, a plot of the temperature slope for each ladder and two stage tables |
| `clvtbench window-study` | runs every candidate window and slew cap of both use cases, one NLDM session per cell and use case, judges the k fit of each, and writes `reports/use-case-windows.md`, or reuses the finished run of the same key |
| `clvtbench use-cases` | runs the fit and unseen points of every use case at its written window, fits the k factors, writes each use-case Liberty, judges it in OpenSTA at the unseen points, leaves out every cell that misses and installs the files, or reuses the finished run of the same key |
| `clvtbench unseen-check` | judges each installed use-case Liberty in OpenSTA at the unseen points of the finished use-case run, and prints the figures that signoff reads |
| `clvtbench use-cases-report` | writes `reports/use-cases.md` from the finished use-case run, with a plot of the unseen-point errors of each use case |
| `clvtbench adder` | maps `designs/adder4.v` with each installed Liberty, proves every mapped netlist equal to the RTL, picks and sensitises its paths, times them in OpenSTA and in ngspice, writes `build/adder/adder.json` and prints the figures that signoff reads |
| `clvtbench adder-report` | writes `reports/adder.md` from `build/adder/adder.json` |

Every command but `pending` and `ladder-guard` takes `--build FOLDER` (default `build/`). The other options are these.

| command | options |
|---|---|
| `run` | `--config FILE` (default `configs/reference.toml`), `--cells NAME ...` to work on some of the configured cells, `--jobs N` sessions side by side (default one a core, each session on one thread), `--fresh` to run every session again although a finished run of the same key is there, `--dry-run` |
| `liberty` | `--config FILE`, `--cells NAME ...` |
| `report` | `--config FILE`, `--out FILE` (default `reports/cells.md`), with the ss_100C_1v40 histogram written beside it as `cells-ss_100C_1v40.png` |
| `between` | `--config FILE`, `--jobs N`, `--fresh`, `--dry-run`, `--sample` for the CI sample that `configs/between.toml` names in place of every cell and corner |
| `between-check` | `--config FILE`, `--jobs N` (OpenSTA processes side by side) |
| `max-load` | cell names (default every configured cell), `--jobs N` (default one a core, at most one a cell), `--dry-run` |
| `step-study`, `wires-report` | `--jobs N`, `--out FILE` (default the report under `reports/`), `--reuse` to write the report again from the last finished run instead of running its sessions, `--dry-run` |
| `ladder-guard` | ladder names (default every configured ladder), `--strict` to exit 1 when a figure is past 0.1 % |
| `sweep` | `--config FILE`, `--cells NAME ...`, `--ladders NAME ...`, `--sample` for the CI sample that `configs/stages.toml` names in place of `--cells` and `--ladders`, `--jobs N`, `--fresh`, `--check-inversions` to rerun every inversion of the run from fresh decks, `--dry-run` |
| `inversion-check` | `--config FILE`, `--jobs N` |
| `stages-report` | `--config FILE`, `--cells`, `--ladders` or `--sample` to name the run as for `sweep` (default the full sweep), `--out FILE` (default `reports/stages.md`), with the plots written beside it as `stages-<ladder>.png` |
| `window-study` | `--config FILE`, `--jobs N`, `--fresh`, `--dry-run`, `--out FILE` (default `reports/use-case-windows.md`) |
| `use-cases` | `--config FILE`, `--jobs N`, `--fresh`, `--dry-run` |
| `unseen-check` | `--config FILE`, `--jobs N` (OpenSTA processes side by side) |
| `use-cases-report` | `--config FILE`, `--out FILE` (default `reports/use-cases.md`), with the plots written beside it as `use-cases-<use case>.png` |
| `adder` | `--jobs N` (Liberty files mapped and timed, and ngspice sessions, side by side; default one a core), `--corner NAME` to time only the Liberty of one signoff corner and the others at its section, supply and temperature, in `build/adder/corner-NAME/`, and print their worst as the one figure `worst_path_error_pct` |
| `adder-report` | `--out FILE` (default `reports/adder.md`) |
| `pending` | the pending list (default `signoff/pending`), `--omissions FILE` (default `configs/known_omissions.toml`), `--signoff REPORT` to accept a signoff report.json whose verdict is OPEN only when every open item is a left-out cell that matches a known omission |

`report` reads signoff's report, `build/signoff/stages/report.json`, so `signoff run signoff/stages.toml` must have run after `clvtbench run` before `clvtbench report`, and the command says so when that report is missing or older than the run. It also reads the finished run of `clvtbench between` and its judgement, and fails without them. `max-load` prints each cell's measured and configured max_load and exits 1 when they differ. `ladder-guard` prints its figures in the form that signoff reads, and so does `inversion-check` (`sign_mismatches = N` and `checked = N`), which reads the finished sample sweep. `sweep --check-inversions` prints every inversion with the slopes of its fresh decks, and exits 1 when any slope has another sign than its bracket end.

### Run times

Each figure is the whole command's wall time on this machine. The eight-core column ran with nothing else on the machine, and the one-core column ran pinned to one core beside other jobs on other cores.

| command | one core | eight cores |
|---|---|---|
| `clvtbench run` | 26 min 20 s | 7 min 18 s |
| `python3 -m pytest -q` (609 tests) | 4 min 04 s | 3 min 47 s |
| `clvtbench step-study` | not measured | 13 min 22 s |
| `clvtbench wires-report` | 7 min 48 s | 2 min 48 s |
| `clvtbench max-load` | 4 min 10 s | 1 min 11 s |
| `clvtbench ladder-guard` | 1.0 s | not measured |
| `clvtbench sweep` | not measured | 32 min 7 s, and 14 min 46 s more with `--check-inversions` |
| `clvtbench window-study` | not measured | 47 min 25 s, and about 2 min more to judge the windows |
| `clvtbench use-cases` | not measured | 4 min 57 s of sessions on eight workers, and 33 s more to fit, write and judge |
| `clvtbench adder` | not measured | 1 min 50 s on six workers, 7 min 46 s of processor time |
| `clvtbench between` | not measured | 31 min of sessions on eight workers, partly beside signoff and the adder bench, and under a minute more to judge |
| `clvtbench between --sample` | 3 min 54 s of sessions on two workers | not measured |

The eight-core figures come from runs reference-23ac21e1e68b-d66d8b563af8-7d34efeef248 (and its `-step-study`, `-wires` and `-max-load` runs), and the one-core figures from the same commands at reference-23ac21e1e68b-d66d8b563af8-553b4cfc1580, whose simulation code is the same. The one-core test figure counts 608 tests. On eight cores the main job waits for mux2i_1's tt session (431 s), and the tests run one after another whatever the core count. The step study took 25 min 12 s on four cores. The full sweep ran as run reference-23ac21e1e68b-d66d8b563af8-98a41b3759c2-sweep, and its wall time is that of its longest session, mux2i_1 on l900c (31 min 55 s). After the package source changed, run reference-23ac21e1e68b-d66d8b563af8-16ffb07226d8-sweep gave the same rows to the last digit in 45.5 min on four workers beside other jobs, and 35.0 min more to check its 76 inversions; `reports/stages.md` is written from it. With eight sessions side by side a point cost 1.5 to 1.9 times what `reports/wires.md` measured, so the sweep took nearly twice that report's budget of 17 min. The CI sample (`clvtbench sweep --sample --fresh`) took 6 min 38 s on two cores as run reference-23ac21e1e68b-d66d8b563af8-98a41b3759c2-stages-9255feb0-sweep, its sessions 397 s of it, while the last two sessions of the NLDM run used two other cores. The window study ran as run reference-23ac21e1e68b-d66d8b563af8-7fa6dd9c4fa4-window-study, 105,682 simulations in 12 sessions, and its wall time is that of mux2i_1 at hot_low_supply (47 min 15 s); for its last 17 minutes the full sweep ran beside it on four cores. The use-case run reference-23ac21e1e68b-d66d8b563af8-7564b11ad7e7-use-cases took its 8 min 17 s on four workers beside that sweep's four. After the adder bench was added to the unkeyed modules, the NLDM run reference-23ac21e1e68b-d66d8b563af8-9c778e69b588 took 11 min 46 s on five workers beside other jobs and gave every row of run -623f3caffb7d again, and use-case run reference-23ac21e1e68b-d66d8b563af8-b4e32c46b6af-use-cases took 7 min 1 s on five workers. The window study was run again as reference-23ac21e1e68b-d66d8b563af8-01d79a48af50-window-study in 52.5 min on six workers, and after its name went into `configs/use_cases.toml` the use cases as reference-23ac21e1e68b-d66d8b563af8-87a213fe2a10-use-cases in 7 min 4 s on six. The adder bench's time is nearly all ngspice, one session of sixteen cases for each of the five corners, about 100 s each on one core. The table above predates the index points that cells add, which raised the NLDM run from 17,440 to 20,230 points. With them, NLDM run reference-23ac21e1e68b-d66d8b563af8-e84b0c76f9ee took 5 min 18 s of sessions on five workers while both CI samples ran on three other cores, and use-case run reference-23ac21e1e68b-d66d8b563af8-e4dec1c38dc4-use-cases, whose fit and gate take the rest of each table up to the cap (39,356 points), 4 min 57 s on eight. The check between index points ran as run reference-23ac21e1e68b-d66d8b563af8-09daba6fd569-between. CI runs the tests, the main job, both samples, the use cases and signoff on two cores.

### Where results land

Every command that runs sessions writes them into a run folder named by its run key. The key holds the configuration's name and hash, the first twelve digits of a SHA-256 digest over the model file and every file it includes, and the first twelve digits of a digest over every other input that shapes a row of that kind of run, for example `reference-23ac21e1e68b-d66d8b563af8-e84b0c76f9ee` for the NLDM run of this release. The other kinds add their name (`-wires`, `-step-study`, `-max-load`, `-sweep`, `-window-study`, `-use-cases`, `-between` and `-between-sample`). A sweep of some of the stages, such as the CI sample, also adds `-stages-` and a hash of the stage names, for example `reference-23ac21e1e68b-d66d8b563af8-16ffb07226d8-stages-9255feb0-sweep`.

Each kind keys the package's Python source, the cell netlists, the maximum step's share, the thresholds and units read from the kit's Liberty and the line of `ngspice --version` that names the release. Only the decks and configuration files that the kind reads go into its key.

| kind | made by | decks | configuration files |
|---|---|---|---|
| NLDM | `run` | `nldm.sp`, `point.sp` | `cells.toml`, `corners.toml` |
| max-load | `max-load` | `nldm.sp`, `point.sp` | `cells.toml`, `corners.toml` |
| step study | `step-study` | `nldm.sp`, `point.sp` | `cells.toml`, `corners.toml` |
| wires | `wires-report` | `stage.sp` | `cells.toml`, `ladders.toml`, `stages.toml`, and the model name, tc1, tc2 and tref read for each layer |
| sweep | `sweep` | `stage.sp` | `cells.toml`, `ladders.toml`, `stages.toml`, and the model name, tc1, tc2 and tref read for each layer |
| window study | `window-study` | `nldm.sp`, `point.sp` | `cells.toml`, `corners.toml`, `use_cases.toml` without its table `written` |
| use cases | `use-cases` | `nldm.sp`, `point.sp` | `cells.toml`, `corners.toml`, `use_cases.toml` |
| between index points, and its CI sample | `between`, `between --sample` | `nldm.sp`, `point.sp` | `cells.toml`, `corners.toml`, `use_cases.toml`, `between.toml` |

A configuration file is keyed by its parsed content, so a comment or a moved table leaves the key alone. The order of corners, arcs, side states and temperatures still counts, because it sets each session's seed points and its chain of faster neighbours. A new release of the models at the same path, another ngspice, or a changed netlist, deck, ladder or line of the simulation code therefore gets a run of its own, while an edit of `stages.toml` leaves the NLDM run as it is. The window study's key leaves out the table `written` of `use_cases.toml`, because the study itself chooses what goes there, so writing its result in does not make the study run again.

The modules that shape no row of a run are left out of every key: those that only read rows back and write Liberty, reports or the command line (`src/clvtbench/tables.py`, `liberty.py`, `model.py`, `report.py`, `kitcompare.py`, `inversion.py`, `stagereport.py`, `kfit.py`, `windows.py`, `betweencheck.py`, `pending.py` and `cli.py`), and the adder bench (`adder.py`, `netlist.py`, `synth.py`, `pathsta.py` and `pathspice.py`), which maps and times the Liberty with decks of its own and keeps no run. They are left out so that `clvtbench liberty` can write the Liberty again from a finished run after its writer has changed. Their own digest is stored in `run.json`. A finished run read back by other readers than today's is read back again through today's checks before it is reused, by `report` as by every other command, and a row that fails them stops the command. `run.json` also lists the digest of every keyed input. When a command finds no finished run of its key, it names the command that makes one and the newest finished run of the same configuration and kind, with the inputs that differ.

`clvtbench run` reuses a finished run of its key: no session runs, and its Liberty is written again from its rows. `--fresh` runs every session again. `--dry-run` on `run`, `max-load`, `step-study`, `wires-report`, `sweep`, `window-study` and `use-cases` prints the key, the folder, whether a finished run there would be reused or its rows checked again first, and the sessions planned with their points, and starts nothing. After the NLDM run of this release had finished, a dry run found it and would start no session (the list of sessions is cut short here). Had the readers changed since, it would say that the rows are read back through today's checks before reuse:

    $ clvtbench run --dry-run
    run key reference-23ac21e1e68b-d66d8b563af8-e84b0c76f9ee (nldm)
    build/runs/reference-23ac21e1e68b-d66d8b563af8-e84b0c76f9ee: finished 2026-12-21T23:41:55, would be reused
    no session would run
    12 sessions planned, 20,430 points:
      sky130_fd_sc_hd__a21oi_1 tt: 4,712 points
      ...
      sky130_fd_sc_hd__buf_8 ss: 194 points

Every report and Liberty file names the run that made it.

| path | contents |
|---|---|
| `build/runs/<run>/` | the last finished run |
| `build/runs/<run>/<cell>.<section>/` | one session's deck, control lines sent to ngspice (`control.txt`), ngspice's output (`session.log`) and the fresh-deck point |
| `build/runs/<run>/<cell>.<section>.csv`, `.leakage.csv`, `.json` | that session's rows and summary |
| `build/runs/<run>/<cell>.csv` | one row per timing point of the cell, gathered from its sessions |
| `build/runs/<run>/<cell>.leakage.csv` | one row per corner and input state |
| `build/runs/<run>/run.json` | the run's summary, with every session's simulations, wall time, model file load and peak memory |
| `build/runs/<run>/liberty/` | the Liberty of that run |
| `build/liberty/clvtbench__<corner>.lib` | the Liberty that signoff reads, one file per corner, from the last finished run of every cell |
| `build/runs/<run>-wires/` | the last finished run of `wires-report`: its stage sessions under `share/` and `quarter/`, and each ladder alone under `ladders/` |
| `build/runs/<run>-step-study/` | the last finished run of `step-study`: one folder per share, with each cell's session |
| `build/runs/<run>-max-load/` | the last finished run of `max-load`: each cell's load sweep, and the picks in `run.json` |
| `build/runs/<run>-sweep/<cell>.<ladder>/`, `.csv`, `.json` | one stage session's folder, rows and summary |
| `build/runs/<run>-sweep/<cell>.stages.csv` | every row of the cell's stages, gathered once all of them had finished and been read back |
| `build/runs/<run>-sweep/inversions.json`, `inversions/` | the check of every inversion by fresh decks, written by `sweep --check-inversions`, and its decks |
| `build/runs/<run>-window-study/<cell>.<use case>/`, `.csv`, `.json` | one session of the window study: a cell at every fit point of every candidate window of a use case, over the slews that any cap's subset uses |
| `build/runs/<run>-use-cases/<cell>.<use case>/`, `.csv`, `.json` | one session of the use-case run: a cell at the written window's eight fit points and four unseen points, each over the sixteen fit entries and its share of the rest of the index up to the cap |
| `build/runs/<run>-between/<cell>.<corner>/`, `.csv`, `.json` | one session of the check between index points: a cell at one corner, or at the unseen points of one use case, over every point judged between its index points |
| `build/runs/<run>-between/between.json` | every value judged, per corner and use case, with the Liberty's and ngspice's values and its share of the bound; `-between-sample` holds the same for the CI sample |
| `build/runs/<run>-use-cases/gate.json` | per use case the fitted factors, the worst error at the fit points, every value judged at the unseen points with OpenSTA's and ngspice's values, and the cells left out |
| `build/runs/<run>-use-cases/liberty/` | the use-case Liberty of that run |
| `build/liberty/clvtbench__<use case>.lib` | the use-case Liberty that signoff reads, installed by `use-cases` beside the NLDM files; a later `clvtbench run` or `liberty` replaces the folder and leaves it out until `use-cases` runs again |
| `build/signoff/stages/report.json` | signoff's report of the last `signoff run signoff/stages.toml`, which `report` reads |
| `build/adder/<Liberty>/` | the adder mapped with one Liberty (`map/`), its proof (`proof/`), and OpenSTA's script and log for each path and edge (`sta/`, and `sta-sides-disabled/`) |
| `build/adder/spice-<Liberty>/` | the ngspice session of the paths at that Liberty's corner, shared by the files of one corner and netlist |
| `build/adder/adder.json` | the last adder bench: cell counts, proofs, paths with their vectors, and every path and stage delay in OpenSTA and ngspice |
| `build/adder/corner-<corner>/` | the same for one signoff corner's files, as `adder --corner` writes them |

Here `<run>-wires`, `<run>-sweep`, `<run>-window-study`, `<run>-use-cases` and `<run>-between` stand for those kinds' keys, whose input digests are their own. A session of the window study, the use-case run or the check between index points measures no leakage, so its `.leakage.csv` holds only the header. Every row carries its corner's name, model section, supply and temperature, and is checked against that corner when it is read back.

| column | unit | meaning |
|---|---|---|
| corner, section, vdd, temp | name, name, V, C | the PVT point and its model section |
| pin, side, edge | | the arc's input, the levels of the other inputs, the input's edge |
| slew, load | ns, pF | input_net_transition and total_output_net_capacitance index |
| delay, transition | ns | 50 % input to 50 % output, and the output's 20 to 80 % time, by the kit's thresholds |
| supply_charge | C | integral of the supply's branch current over the window, negative when the supply delivers charge |
| input_charge | C | integral of the input source's branch current over the window, negative on a rising input and positive on a falling one |
| start_current | A | supply branch current at the start of the window, negative |
| window, step, tries | ns, ns, count | the transient's length, its maximum step, and 1 plus the doublings it needed |
| rss_kb | kB | ngspice's resident memory after the point |
| state (leakage) | | the level of every input |
| supply_current (leakage) | A | supply branch current at the operating point, negative |

ngspice gives a voltage source's branch current as positive into its + terminal, so a source that delivers charge has a negative branch current.

A stage session's rows (kind `stage`) name the ladder instead of a load. Their delay runs from the input's 50 % point to the far end's, their transition is the far end's 20 to 80 % time, and their supply_charge is drawn by the whole stage, receivers included. They also give the transient's accepted time points (timepoints), the point's wall time with its doublings (seconds, s) and ngspice's high-water memory after it (peak_rss_kb, kB).

Every result is read back before a run counts as finished. A missing or doubled row, a value that is not a number, a supply, temperature or section other than its corner's, a delay earlier than the input ramp allows, a crossing past the end of the window or a transition that is not positive stops the run and names the file and line. So does a charge that the point cannot draw. The charge the supply delivers, less its leakage over the window, must lie between -0.1 and 2 times the load plus the cell's max_load times the supply, and an input's source must deliver charge on its edge and stay under the same bound. The message gives the charge as the file has it, with its bounds in the same sign. A stage's supply charge is held to its ladder and the max_load of its cell and receiver in the same way. The six cells at five corners drew -0.01 to 0.56 of that from the supply and 0.003 to 0.061 through an input (run reference-23ac21e1e68b-d66d8b563af8-7d34efeef248), so the bound catches a sign or a unit and no value a point can produce. A leakage current must be drawn from the supply, that is negative.

### Runs that stop

A run works in `build/runs/<run>.work/` and takes the lock `build/runs/<run>.lock`, which is removed when the command ends. A second command of the same key refuses to start while the lock is held, and names the process that holds it. Only when every session has finished and its results have been read back does the work folder replace the last finished run, and only a run of every configured cell replaces `build/liberty/`. A run of some cells (`--cells`) writes its Liberty in its own run folder, whose name holds `-cells-` and a hash of the names. Every configuration file a command needs is read before it takes the lock, so a bad one leaves nothing behind. A failed run keeps its work folder, with every session's log, until the next run of that key clears it before its first session. `--reuse` and `report` read only a finished run, never a work folder. `max-load`, `step-study`, `wires-report`, `sweep`, `window-study`, `use-cases` and `between` keep the same rules in their own run folders. `ladder-guard`, `inversion-check`, `unseen-check` and `between-check` work in a temporary folder. `sweep --check-inversions` on a finished run writes its check into that run under its lock, and so do `use-cases` with its Liberty and `gate.json` and `between` with `between.json`, leaving the rows as they were. A command that only reads a finished run (`inversion-check`, `stages-report`, `unseen-check`, `between-check`, `use-cases-report` and `report`) takes the lock as a reader, beside any other reader but never beside a run of the key, because signoff starts a bench that simulates no corner once per corner, all at once.

SIGINT or SIGTERM to any command ends every ngspice process it started at once, prints one line and leaves the last finished run as it was. A missing tool, an unreadable kit file, a bad configuration or a build folder that cannot be written is reported in one line that names the file. ngspice runs with `HOME` set to its session folder, because it writes every control line it is sent to `$HOME/.ngspice_history`.

Sessions are started in order of points planned, most first, so that the longest (a21oi_1 and mux2i_1 in tt) do not set the tail. A sweep orders its sessions by their points times the time per point that `reports/wires.md` measured on their ladder, so that mux2i_1 on l900c starts first. Each session of every command prints a line when it starts and whenever it has done another tenth of its points.

## Sign-off

`signoff` is the project's sign-off tool and the project needs it. `signoff run signoff/stages.toml` re-simulates our Liberty against the cell netlists, reads it in OpenSTA and Yosys, and compares the tt tables with the kit's. Its last line is the verdict, and only SIGNOFF PASS is signed off. CI (`.ci/run`) installs the package, starts the tests beside the main job, the CI sample of the stage sweep and the use cases, and waits for them to pass before sign-off. It runs the main job, then the CI sample of the check between index points (`clvtbench between --sample --fresh`), the CI sample of the stage sweep (`clvtbench sweep --sample --fresh`), the use cases, the pending list and `signoff run` whole. signoff runs `clvtbench inversion-check` on that sample as its `inversions` bench, which must check at least one inversion and find no slope sign that disagrees, and plants the fault that interpolates the inversion voltage from the wrong end of its bracket.

The CI sample of the check between index points is inv_4 at tt_025C_1v80 and tt_n30C_1v80, the two corners where the base grid missed by most. `between --sample` fails CI on a value past the bound, and signoff's `between` bench runs `clvtbench between-check`, whose figure per sampled corner is the worst value as a share of the bound, at most 1. This is an accuracy gate and never stands in `signoff/pending`. The full check, with the use cases' views at their unseen points, runs on demand with `clvtbench between`, and `reports/cells.md` gives its figures.

After the samples, CI runs `clvtbench use-cases --fresh`, which simulates the fit and unseen points of both use cases afresh and writes `build/liberty/clvtbench__hot_low_supply.lib` and `clvtbench__cold_nominal.lib`. These two files are signoff's corners at 1.50 V and 95 C and at 1.80 V and -30 C, in place of the plain files of their base corners, so signoff re-simulates their tables, reads them in OpenSTA and Yosys and holds the committed copies in `liberty/` equal to them. Its `unseen` bench runs `clvtbench unseen-check`, whose figure per use case is the worst error at the unseen points, at the fit entries and at the rest of each table up to the cap, as a share of the bound, at most 1. This is an accuracy gate and never stands in `signoff/pending`. signoff also plants the fault that writes a21oi_1's cell_rise k_temp in place of its cell_fall k_temp, which `clvtbench use-cases` must catch.

signoff's `adder` bench runs `clvtbench adder --corner` at each of its corners, side by side, each in a folder of its own under `build/adder/`. It prints the worst error of OpenSTA's path delay against ngspice's over every path and launch edge of the adder mapped with that corner's Liberty, and at hot_low_supply and cold_nominal also with the plain file of their base corner, whose transistors sit at the same point, so that every Liberty we write is timed. Its `[[spec]]` row `timed_path` holds the figure to 10 % at every corner. This is an accuracy gate and never stands in `signoff/pending`. A proof that fails, a mapped cell that is not ours, a warning from OpenSTA or a simulation that fails stops the bench, which signoff then fails. signoff also plants the fault that gives each conditional group the slowest state of its arc in place of its own, which its `arcs` check must catch. Its `arcs` check takes a default group at any one side state once the arc has conditional groups, which a row of `signoff/pending` beginning with "tool:" records, so the Liberty writer holds every default table to the largest of its conditional groups, entry by entry, and the planted fault that writes an arc's first side state into its default group is caught there, by `clvtbench liberty`.

A cell left out of a use-case Liberty is still a cell of signoff's `[library]`, so signoff lists it as `stages:liberty:CELL/CORNER/present` and ends SIGNOFF OPEN. CI accepts OPEN only when `clvtbench pending --signoff build/signoff/stages/report.json` finds that every open item is such a row and that each matches an entry of `configs/known_omissions.toml` one for one. `clvtbench pending` alone checks the same match between the rows of `signoff/pending` and that file.

## Method

Each session serves one cell in one model section, in a folder of its own, so that the ss session of a cell never reads the tt session's deck. It loads the model file once, then loops over the corners of its section with `alter` and `option temp`, and inside that over arcs, side states, input slews and loads. Every point gets its own transient window, four times the delay plus slew of its faster neighbour. Its maximum step is a share of that neighbour's delay plus slew, so the step follows the output's own time scale and not a window that a slow input ramp makes long. The share is chosen by `clvtbench step-study`, whose report is `reports/step-study.md`. No share met the study's bound of 0.05 % or 0.1 ps at every table corner, because at heavy loads the delay moves by up to about 1 ps as the step shrinks at ngspice's default reltol, so the miss stands in `signoff/pending`. The first point of each arc, side state and edge has no such neighbour and takes its window over 2000. A point whose output has not crossed its last threshold is rerun with a doubled window, at most twice. Only the input, output and supply nodes are saved, and each plot is destroyed after its measurements. One point of every session is rerun from a fresh deck with `.temp` and plain sources and must agree within 0.5 %.

An arc's output edge follows from the cell's function and the side state, so the select arc of mux2i_1 is non-unate: S rising makes Y rise with A0 high and A1 low, and fall with the reverse. The default timing group's cell_rise table keeps, at each entry, the slowest of every side state and input edge that makes Y rise. Every transition and energy table of an arc with several side states keeps its own largest value over the same states, because the slowest state's own slew can be far below another's: mux2i_1 S to Y falls in 689 ps with a 47 ps slew from one data state and in 387 ps with a 155 ps slew from the other at ss_100C_1v40. Beside the default groups, a cell in which some arc has more than one side state (a21oi_1 and mux2i_1) gets a conditional group with a `when` for every side state of every arc, holding the tables of that state alone and the timing_sense it gives, so mux2i_1 S has a positive_unate group when A0 is high and A1 low and a negative_unate group for the reverse. An arc of one side state in such a cell, such as a21oi_1 A1, gets one too, because OpenSTA 3.1 with `sta_cond_default_arcs_enabled` off disables every default group of a cell that holds any conditional group. Internal power stays in the default group alone. The base grid of the slew index runs geometrically from 10 ps to 1.5 ns in eight points, and every interval longer than 0.2 ns is split into equal parts, twelve points in all, because at light loads delay bends steeply with slew near the top of the axis and a straight line across a longer interval misses signoff's 2 ps between grid points. The base grid of a cell's load index runs geometrically from 0.5 fF to its max_load in eight points. A cell's tables take the base grid and the points that `configs/cells.toml` adds for that cell (`added_slews` and `added_loads`), each inside an interval of the base grid where the tables bend more than a straight line between its ends allows. The use cases take their sixteen fit entries from the base grid, and fit and judge the added points with the rest of each table up to the cap. Pin capacitance is taken at the middle of the base slew index. Each cell's largest load, max_load, is measured by `clvtbench max-load` as the largest load at which every output transition stays within 1.5 ns for a 1.5 ns input at tt_025C_1v80.

Every table is held to ngspice between its index points as well as on them, because a table can agree at each index point and still bend away from the transistors between two of them. `clvtbench between` runs each cell at each corner in a session of its own at points inside every interval of both axes of its index (`configs/between.toml`): along every index line of either axis at a quarter, half and three quarters of each interval of the other, and at the centre of each block of the index. It runs each cell at the four unseen points of each use case too, over its index up to the use case's slew cap. OpenSTA reads each corner's installed Liberty at the same points, and each use case's Liberty at its unseen points, where `set_pvt` scales the tables, and every timing group is held to ngspice in its own side states within 5 % or 2 ps, whichever is larger, as the unseen-point gate holds the use cases. A value past the bound fails the command, and `between.json` in the run keeps every value judged. The fresh deck of each session reruns the centre of the middle block of its index. On the base grid alone, run reference-23ac21e1e68b-d66d8b563af8-07a13bfafc1c-between judged 66,144 values at each corner and found 90 past the bound, all at tt_025C_1v80, tt_100C_1v80 and tt_n30C_1v80 and all with the table faster than ngspice. 77 were inv_4's fall delay with a slow input, which turns from negative to positive between 3.7 and 28 fF, worst at 1.5 ns and 14.5 fF at tt_025C_1v80 (45.39 ps in the Liberty, 50.56 ps in ngspice, 2.05 times the bound). The other 13 were nor2_2's B fall delay at slow inputs and light loads (up to 1.25 times the bound) and a21oi_1's B1 fall delay at 1.5 ns and 3.1 fF (up to 1.13). The points that `configs/cells.toml` adds split those intervals, and split the slew intervals from 86 ps to 358 ps of inv_4, nor2_2 and a21oi_1, whose use-case views also hold the k fit's own error between index points. With the added points, run reference-23ac21e1e68b-d66d8b563af8-09daba6fd569-between judged 77,200 values at each corner and found none past the bound. The worst was 81 % of the bound at tt_025C_1v80 (inv_4 cell_fall at 1.5 ns and 108 fF, in an interval of the base grid that no point splits), 77 % at tt_100C_1v80, 66 % at tt_095C_1v50, 71 % at ss_100C_1v40 and 78 % at tt_n30C_1v80. At the four unseen points of each use case it judged 157,504 values of hot_low_supply and 128,256 of cold_nominal, none past the bound. The worst was 92 % at hot_low_supply (a21oi_1 B1 cell_fall when !A1&!A2 at 267 ps and 0.76 fF, 1.48 V and 99 C) and 96 % at cold_nominal (a21oi_1 A1 cell_fall at 10 ps and 5.2 fF, 1.81 V and -6 C), and `reports/cells.md` gives each cell's worst.

The RC ladders of `configs/ladders.toml` (l200, l200c, l900 and l900c, 3.5 ohm and 2 fF a segment, from the Report for Parameterized Model Order Reduction of RCL Interconnects, section 3) are generated from that file and never committed. Their resistors sit on a `.model` of their own with the met1 tc1 and tc2 of the kit's sky130_fd_pr__res_generic_m1 and `tnom` set to its tref of 30 C, because ngspice ignores `tref` and would refer the coefficients to 27 C. The ladder guard holds each ladder's end-to-end resistance to N x 3.5 ohm x (1 + tc1 dT + tc2 dT^2) and its capacitance to N x 2 fF (3 fF with the neighbour grounded) within 0.1 % at -40 and 125 C, and signoff runs it.

A stage is a cell driving a ladder whose far end feeds our inv_4 (`decks/stage.sp`). On l200c and l900c the quiet neighbour line is held low at its near end by an inv_4 with its input tied high, and its far end feeds another inv_4. A stage session shares the NLDM session's loop: it loads the model file once and runs every supply and temperature of `configs/stages.toml` with `alter` and `option temp`, each temperature from its highest supply down, so that every point's window and step come from the same arc, side state and edge at the next higher supply. The highest supply of a temperature takes the highest supply of the temperature before. The first point of a session has no faster point, so a coarse scout run finds its time scale, starting from four times the ladder's own Elmore delay and doubling until the far end crosses. Only the input, the far end and the supply are saved. The stage input is a straight ramp of 0.1 ns (20 to 80 %) at every supply and temperature, so that a move of the stage delay comes from the cell and the wire and not from the edge that reaches it. `reports/wires.md` gives the slowest stage point timed, the step checked on l900 at its slowest and fastest points, and the budget of the full sweep.

The stage sweep (`clvtbench sweep`) runs every arc, side state and input edge of the six cells on each of the four ladders, at the 16 supplies and five temperatures of `configs/stages.toml` (0.90 to 1.30 V in 50 mV steps, 1.40 to 1.90 V in 100 mV steps and 1.95 V, at -40, 0, 25, 85 and 125 C). The file refuses a temperature below -40 C or above 125 C, the ends of this grid. Each stage runs in a session of its own, which departs from one session per cell: a deck holding all four ladders would pay for all of them on every `tran`, and one `tran` stepped finely enough for l200 would cost about 6.7 times the four stages run apart. Every supply and temperature of a stage still runs in one session, so no comparison across supply or temperature crosses sessions. Once every stage of a cell has finished and been read back, its rows are gathered into `<cell>.stages.csv`. The report, the inversion and the drift bench read that file through one function, which checks every row and arranges the delay and the far-end slew as a table of 16 supplies by 5 temperatures for each arc, side state, edge and ladder.

The temperature slope S(V) of a table at one supply is the least-squares slope of its delay against the five temperatures. Where S changes sign between neighbouring grid supplies V_i and V_i+1, the inversion voltage is V_i + (V_i+1 - V_i) S(V_i) / (S(V_i) - S(V_i+1)), reported with its bracket and both slopes. A slope of exactly zero at a grid supply is a crossing at that supply, bracketed by its neighbours on the grid. A table that never changes sign is reported as slower when hot or slower when cold, and one with several changes lists each. Every side state keeps its own table and inversion, so a side state whose slope differs is never hidden behind the slowest one.

Each inversion voltage is checked by a second simulation. Fresh decks, each its own ngspice process with `.temp` and plain sources and no `alter`, run the stage a quarter of the bracket below and above the voltage at the five temperatures, and the least-squares slopes there must have the signs of the bracket's lower and upper ends. A fresh point takes the window of the slower bracket end at its temperature and the step of the faster one, by the session's own rule. Ten decks cost about 100 s of core time, so `sweep --check-inversions` checks every inversion of a full sweep, while CI checks only the first inversion of each output edge on l200 in its sample (inv_4 on all four ladders and a21oi_1 on l200). In that sample only falling outputs invert on l200, so CI checks one inversion.

In the full sweep of run reference-23ac21e1e68b-d66d8b563af8-16ffb07226d8-sweep (`reports/stages.md`), every falling output inverts once. For five of the cells the crossing lies between 1.02 and 1.13 V on every ladder, and buf_8 inverts at 1.39 V on l200, 1.34 V on l200c, 1.09 V on l900 and 1.08 V on l900c. Below the crossing the stage is slower when cold, and above it slower when hot. A rising output, pulled up by hvt PMOS, is slower when cold at every supply up to 1.95 V, with two exceptions on the long ladders. inv_4 turns slower when hot at 1.70 V on l900 and 1.72 V on l900c, and buf_8 at 1.49 V on l900 and 1.50 V on l900c, where the ladder's own resistance, which rises by 68 % from -40 to 125 C, outweighs a strong driver. The side states of one arc and output edge invert within 2 mV of each other, except those of mux2i_1's falling output from S, whose two data states invert up to 32 mV apart (1.091 and 1.123 V on l200).

Each use case of `configs/use_cases.toml` is the NLDM Liberty of its base corner with a `scaling_factors` group per cell, named by the cell's `scaling_factors` attribute, that holds k_volt and k_temp for cell_rise, cell_fall, rise_transition and fall_transition. OpenSTA scales a table value by (1 + k_temp (T - T0)) (1 + k_volt (V - V0)) from the library's nom_temperature and nom_voltage when `set_pvt` gives an instance another point, so the factors are fitted in exactly that form. A cell's pair for one table kind is fitted to all its arcs together at a window's 3 x 3 grid (both ends and the base in supply and in temperature). Every fit point takes a 4 x 4 subset of each table, four slews spread over the base grid's slew index up to the cap and four loads spread over the cell's base loads, and these are the fit entries. The rest of the cell's own index up to the cap, each index line at the middle of every interval of the other axis and each block at its centre, is dealt to the eight fit points a row (one slew) at a time, in turn. A row goes whole to one point because each entry takes its window from the lighter one before it. So the fit sees how each table moves with supply and temperature between the fit entries too, each entry at one point, and the run simulates about a quarter of the entries that every entry at every point would take. The value that a factor scales is OpenSTA's lookup in the base corner's table at the base point, which is what `set_pvt` scales. All the cell's timing groups are fitted together, the conditional ones each in its own side state and the default ones as the NLDM tables take them. The fit minimises the worst error, where an entry's error is |scaled - ngspice| over the larger of 5 % of the ngspice value and 2 ps. A linear programme with the product k_temp k_volt as a free third unknown gives the start, and trust-region steps of the linearised minimax problem go on from there. One entry can set the worst error alone and leave a factor free over a range, so the objective adds a thousandth of the mean error, which picks the pair that fits the other entries best.

The window is measured. `clvtbench window-study` runs supply half-widths of 20, 40 and 60 mV by temperature half-widths of 8, 16 and 24 C under slew caps of none, 0.733, 0.358 and 0.175 ns (points of the slew index), one NLDM session per cell and use case with the model file loaded once and `alter` over every fit point of every window. Temperatures stay within -40 to 125 C, so cold_nominal's window reaches at most 10 C below its base. A window holds when every entry of every cell is within the bound at its fit points. The written window of a use case is the widest that holds at the largest cap that holds ±20 mV and ±8 C, where the widest is the one of largest area (supply half-width times temperature half-width) and, of equal areas, of wider supply. It is kept in the table `written` of `configs/use_cases.toml` with the run that chose it, and the cap is written as the library's default_max_transition and as every input's max_transition, so that STA flags a slower input edge instead of scaling it. A use case where no cap holds ±20 mV and ±8 C writes no Liberty, and stands in `signoff/pending` with its measured worst error.

The unseen-point gate holds the written Liberty to ngspice at four points on the window's edges and off its grid, (V0 + dV/2, T0 + dT), (V0 - dV/2, T0 - dT), (V0 + dV, T0 - dT/2) and (V0 - dV, T0 + dT/2), where each dT is the half-width of its own side after clipping. At each point OpenSTA reads the Liberty and a netlist with one instance of every cell, `set_pvt` sets the point, and `report_dcalc` gives the scaled delay and slew of every timing group at the sixteen fit entries (`tcl/unseen.tcl`). The gate also judges the rest of the index up to the cap, with the middle of every interval along each index line and the centre of each block, the entries that the fit points share. Their rows are dealt to the four unseen points in turn, so every entry is judged at one point. The 0.5 fF line of nor2_2 at cold_nominal, for example, is judged at 15, 31, 42, 64, 97, 108, 119, 130 and 153 ps, each at one point, and at 10, 20, 86 and 175 ps, its fit entries, at all four. The use-case run simulates these entries in the same session as the fit entries. OpenSTA 3.1 ends with a segmentation fault when `set_pvt` follows a delay calculation, so every point is a process of its own. Rows of the same use-case run at that point are the truth, each table in the side states of its group, and every value must agree within 5 % or 2 ps. OpenSTA prints the condition of each timing edge before its values, so every group is judged on its own. Every cell is judged at every point before any is left out. A cell with any value past the bound is left out of that use case's Liberty whole, so that a netlist using it fails to link, and the arc is printed by name with its measured error. `configs/known_omissions.toml` lists the accepted misses, and `use-cases` fails on a miss that it does not list and on a listing that no longer misses.

The window study of run reference-23ac21e1e68b-d66d8b563af8-01d79a48af50-window-study (`reports/use-case-windows.md`) found no window at all with the whole slew index or with the cap at 0.733 ns, at either base. At hot_low_supply, ±20 mV and ±8 C misses at 279 % of the bound on inv_4's cell_fall at 1.5 ns and 0.56 pF, and inv_4's slow-slew, light-load fall entry falls by about 5 ps every 10 mV and turns negative at 1.56 V and 71 C. hot_low_supply is written at the cap of 0.358 ns with ±20 mV and ±8 C (78.0 % at the fit points), and cold_nominal at 0.175 ns with ±20 mV, 10 C below and 24 C above its base (99.9 %, set by mux2i_1 S in its conditional group `!A0&A1`). With the cap at 0.175 ns, hot_low_supply would have held ±40 mV with ±8 C. The study was first judged with the default groups alone (run reference-23ac21e1e68b-d66d8b563af8-7fa6dd9c4fa4-window-study), and adding the conditional groups to the fit moved cold_nominal's worst from 99.8 % to 99.9 % and left every written window as it was. The window study was not run again after the tables gained points or after the fit took in the rest of each table, so its figures are those of a fit on the 4 x 4 subset alone. In use-case run reference-23ac21e1e68b-d66d8b563af8-e4dec1c38dc4-use-cases (`reports/use-cases.md`) every cell met the unseen-point bound in every timing group. At the fit entries the worst was 79 % at hot_low_supply (inv_4 cell_fall at 1.52 V and 91 C) and 91 % at cold_nominal (mux2i_1 A0 rise_transition at 1.81 V and -6 C). At the other index points it was 60 % and 94 %, and between index points 92 % at hot_low_supply (a21oi_1 B1 cell_fall when !A1&!A2 at 267 ps and 0.76 fF, at 1.48 V and 99 C) and 95 % at cold_nominal (a21oi_1 A2 cell_fall at 10 ps and 3.6 fF, at 1.81 V and -6 C). nor2_2's B rise_transition at 108 ps and 0.5 fF, 1.81 V and -6 C, the entry that `tests/test_between_points.py` holds, is at 80 % of the bound. No cell is left out and `configs/known_omissions.toml` is empty.

The planted fault that writes a21oi_1's cell_rise k_temp in place of its cell_fall k_temp moves its worst share at hot_low_supply from 92 % to 108 % (B1 cell_fall when !A1&!A2 at 1.48 V and 99 C), although that window spans only ±8 C. At cold_nominal, whose window reaches 24 C above the base, it goes from 95 % to 200 % at 1.81 V and -6 C (A2 cell_fall at 10 ps and 3.6 fF). `use-cases` leaves a21oi_1 out of both files and fails, which is how signoff's faults check catches it (use-case run reference-23ac21e1e68b-d66d8b563af8-e4dec1c38dc4-use-cases, reused in a patched copy). A read-back test (`tests/test_use_case_liberty.py`) holds every factor of the written Liberty equal to its fitted value as a second line.

The adder is the Liberty's proof of use. `designs/adder4.v` is a 4-bit ripple-carry adder with carry in and carry out, and Yosys maps it with each Liberty we write (`designs/adder4.ys`: `synth`, then `abc -liberty`), every corner into 4 a21oi_1, 18 inv_4 and 24 nor2_2. The script writes the mapped netlist as Verilog for OpenSTA and as JSON for the bench, with the same names in both, and a netlist holding a cell that is not ours fails. `designs/adder4_proof.ys` proves each mapped netlist equal to the RTL by a miter and `sat -prove`, with every cell's logic read from that Liberty, and a proof that finds a counterexample or does not decide fails. The paths are picked on each Liberty's own netlist by fixed rules: the longest sensitisable path from a[0] (or cin) to cout, the longest to sum[3], the longest through a21oi_1 B1 in a side state that no earlier path gives it, the longest from cin to cout, the longest to each lower sum bit and the short carry from b[3], eight paths in all. A path's vector is the first in binary order under which every side input of every stage holds its level and a change of the launch input flips every net to the end. OpenSTA times each path from each launch edge with the vector as `set_case_analysis` and `sta_cond_default_arcs_enabled` off (`tcl/path.tcl`), with a 0.1 ns input transition (20 to 80 %) and one inv_4 input capacitance of that Liberty on every output. ngspice runs the same netlist of our transistor cells with the same vector, ramp and load, one session per corner for every path and edge, with a window of 1.5 times OpenSTA's delay plus end slew and a maximum step of a twentieth of the fastest stage's delay plus slew. Halving that step moved no stage by more than a quarter of 0.1 % or 0.1 ps on the adder's sixteen cases at tt_025C_1v80.

In the bench of 2026-12-21 on the NLDM run reference-23ac21e1e68b-d66d8b563af8-e84b0c76f9ee and the use-case run reference-23ac21e1e68b-d66d8b563af8-e4dec1c38dc4-use-cases (`reports/adder.md`, 76 s on five workers), every Liberty met the 10 % path gate. The worst path is a rising launch at every corner, from +7.7 % (ss_100C_1v40, sum1) to +8.4 % (tt_025C_1v80, sum2), while falling launches lie between -0.1 % and +6.0 %. Single stages run from -9.8 % to +33.2 %, so errors of both signs offset along a path. Most of the rising paths' pessimism is OpenSTA's and not the tables'. OpenSTA 3.1 gives a pin the largest slew of every arc into it, arcs from inputs that case analysis holds constant included, so the inv_4 behind a21oi_1 sees the slower edge of a21oi_1's constant A1 or A2 arc. Timed again with `set_disable_timing` on those arcs, every path lies between -1.5 % and +6.6 %. A hand-built chain of inv_4, a21oi_1 B1 with A1 and A2 low and inv_4 (`tests/test_finding_17.py`) shows the same effect on a falling launch, 13.5 % slow in OpenSTA against 2.4 % with the side arcs disabled, and stands there as a listed miss. No sensitised path of the mapped adder holds A1 and A2 low at a21oi_1 B1, so the gate times the B1 groups `!A1&A2` and `A1&!A2` but not the state of design review finding 17.

Thresholds, slew derate and units are read at run time from the header of the kit's hd Liberty at tt_025C_1v80. Leakage is taken from operating points with gmin lowered to 1e-15, because at ngspice's default gmin the junction conductances draw more than the devices leak.

| path | contents |
|---|---|
| `cells/` | our transistor netlists |
| `decks/` | SPICE deck templates |
| `configs/` | the pinned reference configuration, corners, cells with their arcs, side states and added index points, cells left out, ladders, the stage sweep, the use cases with their written windows, the known omissions of the unseen-point gate, and the points of the check between index points with its CI sample |
| `src/clvtbench/` | kit facts, sessions, run folders, result checks, tables, Liberty, the check between index points, the stage sweep, inversion, use cases and the k fit, reports, pending list |
| `tcl/` | the OpenSTA script of the unseen-point gate and the check between index points |
| `signoff/` | the signoff configuration and the pending list |
| `liberty/` | committed copies of the Liberty of the last run, held equal to the built ones by signoff |
| `reports/` | short reports, each naming the run that made it |
| `tests/` | unit tests and short ngspice runs, with `tests/cases/` for inputs we write, `tests/fixtures/` for files from elsewhere (an OpenSTA output) and `tests/faults/` for the planted faults |
| `doc/` | the design review table |
