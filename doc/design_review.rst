Design review
=============

This file keeps the thirty findings of the design review in our own tables. Findings 1 to 10 come from the review of the plan, which measured hand-written copies of the cells and numpy versions of the planned algorithms. Findings 11 to 18 come from the review of the changes after the first landing, which ran short ngspice and OpenSTA checks on our own inv_4 and a21oi_1 netlists and probed the landed code. Findings 19 to 23 come from a review of the next steps against main at 517cfe5. Findings 24 to 28 come from a review of the plan to give each kind of run its own key, read against the code of 59dce08. Findings 29 and 30 come from repairs of the tables between their index points. Each row gives the case that failed, its severity, the fix the design now carries (or why there is none) and what covers it. Where the part is built, the last column names its test or run. Otherwise it names the row of ``signoff/pending`` that stands for the part until it is built. Between the two tables of findings, a short table gives two rules that a second look at the plan added.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A B1 rise of a21oi_1 into l900c at 0.90 V and -40 C reaches its 80 % point after 16.5 us, against 39 ns at 1.80 V and 25 C. With a fixed 50 ps step that point alone takes about 10 min and the session about 4 h, and two window doublings cannot span a 427x range.
     - high
     - Every point gets its own window from the neighbouring faster point. Its maximum step was first the window over 2000 and is now a share of the neighbour's delay plus slew (finding 11). Points run from fast to slow, and the supply grid has 16 points. The first timed run at the slow corner replaces the budget estimates.
     - reports/wires.md, which times the slowest stage point (a21oi_1 B1 into l900c at 0.90 V and -40 C) and checks its step on l900, and the full sweep of run reference-23ac21e1e68b-d66d8b563af8-98a41b3759c2-sweep, which ran all 11,520 points with no window doubled in 32.1 min on 8 cores, at most 78 MB a session. reports/stages.md is written from run reference-23ac21e1e68b-d66d8b563af8-16ffb07226d8-sweep, whose rows equal it to the last digit
   * - 2
     - Two l900c transients of 20,016 points in one session peak at 654 MB, because ngspice keeps every node of every plot inside a control loop. A single slow point would need 7.2 GB.
     - high
     - Only the input and output nodes are saved before each ``tran``, and every plot is destroyed after its ``meas``.
     - fifty-point memory tests of an NLDM session (tests/test_ngspice_runs.py) and of an l900c stage session (tests/test_stage_runs.py)
   * - 3
     - One k_temp and k_volt pair per table over 1.40 to 1.60 V and 65 to 125 C misses by 2.5 times the bound on a21oi_1. At 1.42 V and 70 C its cell_fall entry at 1.5 ns and 0.5 fF is 259.1 ps in ngspice but 226.8 ps scaled.
     - high
     - The window is measured, not chosen. It starts at about 20 mV and 8 C around the base and is widened only as far as every entry allows. The window reached is reported, and finding 18 adds the search per slew cap.
     - reports/use-case-windows.md, which gives the window reached per use case and cap from window study run reference-23ac21e1e68b-d66d8b563af8-01d79a48af50-window-study, and the ``unseen`` bench of signoff/stages.toml at the written window
   * - 4
     - On the hand-written copy of inv_4, the cell_fall entry at 1.5 ns and 0.5 fF is -13.0 ps at the hot_low_supply base, +38.8 ps at 1.40 V and -50.3 ps at 1.60 V. No factor can scale an entry that changes sign inside the window.
     - high
     - Every entry must keep its sign with margin over the window. Where one does not, the slew index is capped and the cap is written as max_transition. The entry is kept as a test case.
     - tests/test_kfit.py with the case tests/cases/inv_4_slow_fall_entry.toml, our own inv_4 entry from window study run reference-23ac21e1e68b-d66d8b563af8-7fa6dd9c4fa4-window-study, which falls by about 5 ps every 10 mV, turns negative at 1.56 V and 71 C, and alone holds only ±20 mV and ±8 C. There is no separate sign test: an entry that a window cannot scale within the bound fails that window at that cap in the window study, which is what caps the slew index.
   * - 5
     - l900 reduced with resistors stamped as branches and one nominal Krylov basis has its DC transfer admittance off by +93 % at p = 0.65 and -53 % at 1.35, and its order-8 playback delay off by -56 % at 110 C and p = 0.65. A higher order does not help, and the moment test at the nominal point still passes to 1e-15.
     - high
     - The basis is split by variable type (node voltages, resistor currents, source currents) and each part is orthonormalised on its own, as in structure-preserving PRIMA. This costs about twice the states (33 at order 8). The moment test also runs at an off-nominal point.
     - pending rows ``unbuilt:release2:split_projection``, ``unbuilt:release2:block_arnoldi`` (moment test at 125 C and p = 0.8) and ``unbuilt:release2:realisation_playback``
   * - 6
     - At order 2 behind a 600 ohm driver with a 100 ps edge, the far end of l900 jumps to 26 % of the swing within 100 ps. Its slew comes out 31 % long while the delay is within 1 %, and with every order gated CI would fail on every landing.
     - high
     - Each ladder, driver and order is judged on its own. A model that misses is left out and listed by name with its measured error, and the report shows how the error falls over orders 2, 4 and 8. The second table below adds the list of known omissions.
     - pending row ``unbuilt:release2:realisation_playback``
   * - 7
     - A 3150 ohm ladder at -40 C is 2483.4 ohm in ngspice but 2453.8 ohm in Python with the kit's tref of 30 C. ngspice ignores ``tref`` and refers the kit resistor and instance coefficients alike to TNOM = 27 C. A guard against a kit resistor therefore agreed to 0.0 % while SPEF and PRIMA sat about 1 % off the full ladder.
     - medium
     - The ladder resistors sit on a ``.model`` of their own with ``tnom`` set to the kit's tref. The ngspice ladder is checked against the hand formula at -40 and 125 C.
     - the ladder guard (``clvtbench ladder-guard``), run by signoff's spec check on all four ladders at -40 and 125 C, with tests/test_guard.py and the planted fault ``metal_tc_on_capacitance``
   * - 8
     - At order 8 before pruning, the smallest eigenvalue of Gq + Gq^T is -5.5e-18 on l200 and +4.5e-20 on l900, against 0.239 at the top. The true value is zero because the common mode of a line dissipates nothing, so a plain non-negativity test rejects passive models on the sign of roundoff.
     - medium
     - After state scaling, an eigenvalue at or above -10 n eps times the largest is accepted, and a pole is treated as infinite where ``|beta|`` is at most ``n eps ||Cq||``.
     - pending row ``unbuilt:release2:passivity`` (tests on both sides of each limit)
   * - 9
     - The unseen widths p = 0.65 and 1.35 lie outside the sampled 0.8 to 1.2, so the model is extrapolated there.
     - medium
     - None, the range is kept on purpose. The Report for Parameterized Model Order Reduction of RCL Interconnects (Tables 5 to 8) evaluates 35 % variations from sampling near nominal, resistance is exactly an inverse term in p, and the coupling term errs by about 4 % at p = 0.65. Sampling out to 0.6 and 1.4 would leave a fit without its inverse term only 2.6 % off at p = 0.65, inside the 5 % bound, so the planted fault would pass.
     - pending rows ``unbuilt:release2:realisation_playback`` (playback gate at p = 0.65 and 1.35) and ``unbuilt:faults:no_inverse_term``
   * - 10
     - The budget priced a coupled ladder like a plain one, but l900c took 2.43 s for the 2,016 steps that l900 ran in 1.04 s. Loading the model file took 7.5 s on one run.
     - medium
     - The budget is kept per ladder kind and allows 6 to 10 s a session for the model load.
     - reports/cells.md for the NLDM sessions, reports/wires.md for the time per stage point on each ladder and the budget of the stage sweep, and reports/stages.md for the time per point of the full sweep on each ladder (run reference-23ac21e1e68b-d66d8b563af8-16ffb07226d8-sweep)

Second review of the plan
-------------------------

A second look at the plan turned up two cases where a gate that drops its misses would hide them. Both rules apply to the k-factor and playback gates and to any Liberty we write.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Case
     - Rule adopted
     - Where it stands
   * - A Liberty written without one missed arc still carries the cell. OpenSTA builds delay edges only from timing groups, so every path through that pin drops out of the timing report without a warning.
     - When any arc of a cell misses its accuracy gate, the whole cell is left out of that file, so a netlist using it fails to link. The missed arc is still listed by name with its measured error.
     - Built for the use cases (``clvtbench use-cases``, tests/test_use_case_command.py). The playback gate of Release 2 waits under ``unbuilt:review:whole_model_out``.
   * - If every miss is simply dropped and listed, the gate can never fail. Playback at order 2 on l900 is an expected miss, and a planted fault would only add another listed row.
     - Misses are judged against a committed list of known omissions, each a model or arc with its measured error. Every model is judged before anything is dropped, and CI fails on any miss that is not on the list. Planted-fault runs use the same list unchanged.
     - Built for the use cases (configs/known_omissions.toml, which the planted fault ``k_temp_rise_on_fall`` uses unchanged). The playback gate of Release 2 waits under ``unbuilt:review:known_omissions``.

Review of the changes after the first landing
---------------------------------------------

What the first landing measured changed how the stage sweep is split into sessions, how the time step is chosen, where a ladder point gets its first window, and the budgets. It also brought in the timing of whole paths. The findings below were raised against those changes.

Today the bench runs NLDM sessions for six cells (inv_4, a21oi_1, nand3_1, nor2_2, mux2i_1 and buf_8) at five corners (tt_025C_1v80, tt_100C_1v80, tt_095C_1v50, ss_100C_1v40 and tt_n30C_1v80), with one session folder per cell and model section under the run folder and a maximum step chosen by the step study of finding 11. The Liberty has one default timing group per related pin, holding the slowest side state, and no ``when`` groups. Pin capacitance is the charge drawn over the whole swing. Where a fix is not built yet, the last column names its pending row.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - inv_4 at its slow-slew, light-load entry (1.5 ns, 0.5 fF) at 1.50 V and 95 C, with the window over 4000 as reference. The window over 500 gives 26.834 ps against 26.871 ps (-0.137 %), and even the window over 2000 is 0.105 % off. A relative bound of 0.05 % on its own would demand the window over 4000 and 1.7 times the present cost.
     - high
     - The maximum step is a fixed fraction of the output's own time scale, which is the delay plus slew of the neighbouring faster point, and no longer of the window, which a slow ramp makes long. The study accepts a step whose delay and slew stay within 0.05 % or 0.1 ps of the reference, whichever is larger.
     - reports/step-study.md, made by ``clvtbench step-study``, and tests/test_study.py, which holds the chosen step to the bound at inv_4's slowest slew and lightest load at 1.50 V and 95 C. No share met the bound at every table corner, so the pending row ``clvtbench:step_study:table_corners`` holds the measured miss.
   * - 12
     - With rise_capacitance_range measured over input slew, inv_4 driving one and three inv_4 behind a fast edge reads 18.4 % and 17.6 % slow, because OpenSTA uses the greatest value of the range in late analysis for every edge. The charge over the whole swing hardly moves with slew (8.223 to 8.229 fF), and with it the slow-edge case with six loads comes out 15.8 % fast.
     - high
     - Liberty carries no capacitance range, and pin capacitance remains the charge over the whole swing. No delay calculator of OpenSTA 3.1 reads receiver_capacitance tables from an NLDM library, so the path gate relies on ``when`` groups and on stage errors of either sign offsetting along a path. Every stage error is reported next to its path error. If the gate misses, CCS driver tables with receiver models are measured as the next step.
     - tests/test_ngspice_runs.py for the pin capacitance against a second simulation, and the ``adder`` bench of signoff/stages.toml for the timed-path gate, whose report reports/adder.md gives every stage's error beside its path's
   * - 13
     - The budget counted 26 arc, edge and side combinations, but the cell table gives 32. Its CI row also left out the k fits and unseen points that the unseen-point gate and the planted k_temp fault depend on.
     - medium
     - The stage sweep is budgeted at 10,240 points, which is 2.2 to 2.7 core-hours at the window over 500. The CI row holds about 23,500 simulations and should take about 15 minutes on two cores.
     - CI wall time on two cores, given in every closing note, and reports/stages.md for the 11,520 stage points
   * - 14
     - The fallback for a slow sweep raised the supply floor of l900 and l900c. These two ladders take 84 % of the sweep and every supply point costs about the same on them, so dropping the supplies from 0.90 to 1.00 V saves only 16 %. A higher floor would also lose the inversion brackets near 1.05 V.
     - medium
     - Points are cut instead at supplies where the l200 sweep finds no bracket, and the report names the cut.
     - the full sweep of run reference-23ac21e1e68b-d66d8b563af8-98a41b3759c2-sweep, which took 32.1 min on 8 cores with every point run, so no point was cut, and reports/stages.md, written from run reference-23ac21e1e68b-d66d8b563af8-16ffb07226d8-sweep with the same rows
   * - 15
     - Running one session per stage departs from a single session per cell with one result file per cell, but the plan described it as if it met that.
     - medium
     - The split is kept and stated as a departure with its reason. A deck holding all four ladders pays for every ladder on each ``tran``, about 6.7 times the cost of separate stages. All supply and temperature points of a stage stay in one session, and the rows of a cell's stages are gathered into one result file per cell.
     - the README's method section and reports/stages.md, which state the departure and its reason, and tests/test_sweep_command.py, which reads back each cell's gathered result file (``test_the_sample_sweep_finishes_a_run_of_every_planned_row``)
   * - 16
     - With ss_100C_1v40 added to the corners and two workers, the two sessions of inv_4 shared one folder and one deck. The deck left behind named the ss section, and the tt session gave 0.1233 ns at tt_095C_1v50 where a fresh tt deck gives 0.1091 ns. The run stopped only because the fresh-deck check failed.
     - high
     - Every session gets a folder of its own, one per cell and model section. A test runs two sections of the same cell side by side and checks every row against its own section.
     - tests/test_ngspice_runs.py, which runs inv_4 in the tt and ss sections side by side at one supply and temperature, checks that each deck names its own section and that every ss row is slower than its tt row
   * - 17
     - A path through a21oi_1 B1 with A1 and A2 low, timed by OpenSTA on our Liberty, is 12.8 % slower than ngspice at tt_025C_1v80 and 22.8 % slower at 1.50 V and 95 C, past the 10 % path bound. At tt_025C_1v80 the default group holds the slowest side state at 0.3054 ns, while this state takes 0.2137 ns.
     - high
     - Besides the default group, Liberty carries one ``when`` group per side state. When the side inputs are constant, OpenSTA picks the group whose ``when`` holds.
     - the conditional groups that src/clvtbench/tables.py writes (tests/test_tables.py, tests/test_liberty.py), which signoff's ``arcs`` check re-simulates in their own side states, and the ``adder`` bench of signoff/stages.toml, whose paths run through a21oi_1 B1 in the states ``!A1&A2`` and ``A1&!A2`` (reports/adder.md). No sensitised path of the mapped adder holds A1 and A2 low at B1, so the gate does not time the state of this finding. tests/test_pathspice.py simulates it in a hand-built chain (inv_4, a21oi_1 B1 with A1 and A2 low, inv_4) against the state with A1 high, and no test times that chain in OpenSTA
   * - 18
     - Findings 3 and 4 measured again on our own inv_4 and a21oi_1 at hot_low_supply, with slews up to 1.5 ns. At ±20 mV and ±8 C the best pair misses at 279 % of the bound on inv_4 (cell_fall at 1.5 ns and 0.56 pF, 1270.4 ps simulated against 1092.9 ps scaled) and at 141 % on a21oi_1, far from three quarters. The inv_4 cell_fall entry at 1.5 ns and 0.5 fF is +26.8 ps at the base, not -13.0 ps. With max_transition capped at 0.175 ns, both cells hold ±20 mV with ±16 C at both base points (92 % of the bound at worst) and ±40 mV with ±8 C at hot_low_supply. Writing the rise k_temp of a21oi_1 onto its fall table reaches 137 % of the bound at ±16 C but only 68 % at ±8 C.
     - high
     - The window is searched for each slew cap with the cells judged together, and the widest window that passes is written with its cap stated as max_transition. The unseen points sit on the window's temperature edges, where the planted k_temp fault shows once the window reaches ±16 C.
     - reports/use-case-windows.md, whose window table for each use case and cap comes from window study run reference-23ac21e1e68b-d66d8b563af8-01d79a48af50-window-study, the ``unseen`` bench of signoff/stages.toml, and the planted fault ``k_temp_rise_on_fall``
   * - 19
     - The run key held the configuration hash and the model-file digest only. A change of the ladder coupling from 1.0 to 0.5 fF (l900c falls from 2.70 to 2.25 pF) would keep the key, and a comparison would read the old sweep as the reference and blame about -17 % drift on the candidate. ``wires-report --reuse`` after a change of ``configs/ladders.toml`` set old measurements against new hand values and exited 0.
     - high
     - The key also carries a digest of every input that shapes a row. Since finding 24 each kind of run (NLDM, max-load, step study, wires) keys only what it reads: the package's source but for the modules that only read rows back and write files, the cell netlists, the step share, the kit's conventions, the ngspice release, and its own decks and configuration files. ``run.json`` holds the digest and the digest of every input, and a run is reused only when the digest is equal.
     - tests/test_keys.py, which changes every keyed file of each kind in a copy of the tree and requires a new key (``test_every_keyed_file_moves_the_key``) and leaves the key alone for another kind's files (``test_a_file_of_another_kind_leaves_the_key_alone``) and for files beside the package's Python source, such as a patch's ``.orig`` (``test_only_python_source_is_keyed``), and tests/test_runner.py, which refuses a finished run whose digests differ (``test_a_run_of_other_inputs_is_not_reused``)
   * - 20
     - A cell left out of a use-case Liberty and listed as a known omission still fails signoff, which judges every cell of the library at every corner, so CI could never pass with a listed omission. The adder mapped with another corner's Liberty then cannot link.
     - high
     - CI accepts SIGNOFF OPEN only when every open item is a presence row of a cell and corner that matches a known omission one for one, checked by ``clvtbench pending``. Each corner's paths are timed on a netlist mapped with that corner's own Liberty.
     - ``clvtbench pending --signoff``, which .ci/run calls on an OPEN verdict, and tests/test_pending.py (a matching row, a row without an omission, an omission without a row, and OPEN reports with and without other items). ``clvtbench adder`` maps the adder with each Liberty on its own and times that corner's paths on that netlist (src/clvtbench/adder.py, ``time_library``).
   * - 21
     - Ten fresh decks per inversion, each its own ngspice process with a 9 s model load, cost about 100 s of core time each. If all 18 sampled tables invert, CI on two cores reaches 60 to 64 minutes.
     - high
     - CI checks one inversion per output edge on l200 with fresh decks, and the sweep on demand checks every inversion. The CI budget is restated with the measured time per simulation.
     - the ``inversions`` bench of signoff/stages.toml, which checks the first inversion of each output edge on l200 in the CI sample (one, a falling output), reports/stages.md, where every one of the 76 inversions of run reference-23ac21e1e68b-d66d8b563af8-16ffb07226d8-sweep was checked, and CI wall time on two cores in every closing note
   * - 22
     - With ``when`` groups present, an unseen-point gate that simulates only the slowest side state reads a21oi_1 B1's A1=A2=0 group about 30 % fast (0.2137 against 0.3054 ns at tt_025C_1v80), so a correct cell would be left out.
     - medium
     - The gate judges every timing group in its own side state, and a cell's k pair is fitted on its default and conditional groups together.
     - The gate judges every timing group the use-case Liberty holds, each conditional group in its own side state, and fits a cell's pair on its default and conditional groups together (src/clvtbench/windows.py, tests/test_windows.py and tests/test_use_case_liberty.py). OpenSTA prints each group's condition before its values (tcl/unseen.tcl), and a group missing, doubled or unknown fails the gate.
   * - 23
     - cold_nominal clipped to -40 to -6 C at a temperature half-width of 24 C puts an unseen point at -42 C, outside the window and the range of the kit.
     - low
     - Each unseen point takes half of its own side's clipped half-width, and a test at 24 C requires every unseen point inside the window and inside -40 to 125 C.
     - tests/test_usecase.py: at a temperature half-width of 24 C every unseen point of cold_nominal lies inside the window and inside -40 to 125 C, (V0 + dV, T0 - dT/2) falls at -35 C, no unseen point is a fit point of any candidate window, and a base whose clipped side would be odd is refused

Review of the run key for each kind of run
------------------------------------------

The plan was changed so that each kind of run keys only the inputs it reads, with configuration files keyed by their parsed content and a dry run that says what would be reused. The findings below were raised against that plan and the code of 59dce08.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 34 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - A reference stage sweep is finished under one ngspice release and another release is installed. No key names the simulator, so a comparison reuses the old reference while the candidate runs on the new release, and a simulator change as large as gear's (0.86 %) is charged to the candidate.
     - high
     - Every kind keys the line of ``ngspice --version`` that names the release. The banner opens with a row of asterisks, so the first line that names a release is taken, and a banner without one fails the command.
     - tests/test_keys.py: ``test_the_simulator_conventions_and_step_share_move_the_key``, ``test_the_version_is_the_line_that_names_the_release``, ``test_a_version_that_cannot_be_read_fails`` and ``test_no_ngspice_fails``
   * - 25
     - The stage rows take tc1, tc2 and tref from the resistor file that ``configs/ladders.toml`` names. The combined model file includes that file and the older discrete one does not, so a kit whose resistor file alone changed would rerun the reference and reuse a discrete candidate.
     - medium
     - Every kind that builds a ladder keys the model name, tc1, tc2 and tref it read for each layer.
     - tests/test_keys.py: ``test_a_resistor_coefficient_moves_the_wires_key_alone`` and ``test_layers_read_the_coefficients_of_each_layer``
   * - 26
     - The per-kind list of the plan dropped the kit's Liberty conventions. A kit with the same model files and another slew derate in its header would share the key, and rows measured under the old thresholds would be written under the new header.
     - medium
     - The conventions go into every kind's key.
     - tests/test_keys.py: ``test_the_simulator_conventions_and_step_share_move_the_key``
   * - 27
     - Keying a reordered table as equal would merge files that give other rows. The order of corners picks the step study's corner of highest supply, the order of arcs and side states picks each corner's seed point, and the order of temperatures sets the stage run's chain of neighbours.
     - medium
     - A configuration file is keyed by its parsed content with table keys sorted and every array kept in file order. A comment or a moved table leaves the key alone.
     - tests/test_keys.py: ``test_a_reversed_temperature_list_needs_a_new_stage_key``, ``test_a_reversed_corner_order_needs_a_new_nldm_key``, ``test_a_comment_leaves_every_key_alone`` and ``test_a_moved_table_leaves_the_key_alone``
   * - 28
     - The reader modules, left out of every key, hold the read-back checks that decide whether a run is finished. A new check (a row's supply against its corner) left every key alone, so ``report`` and ``--reuse`` kept a run that the new check would refuse, and the exemption matched a reader's file name anywhere in the package.
     - medium
     - Readers are named by path. Their digest is stored in ``run.json``, and a run read back by other readers is read back through today's checks before any reuse, by ``report`` too. The dry run says which of the two applies.
     - tests/test_keys.py: ``test_readers_are_named_by_path`` and ``test_the_readers_leave_every_key_alone``; tests/test_runner.py: ``test_a_run_read_by_other_readers_is_checked_again_before_reuse``; tests/test_cli.py: ``test_a_run_of_other_readers_is_checked_again_before_reuse``
   * - 29
     - inv_4 cell_fall at tt_025C_1v80, 1.5 ns and 14.5 fF, between load points: 45.4 ps in the Liberty, 50.6 ps in ngspice.
     - high
     - Cells add index points, and every table is judged inside every interval.
     - ``clvtbench between``; tests/test_between_points.py
   * - 30
     - cold_nominal nor2_2 rise_transition at 1.81 V, -6 C, 0.108 ns, 0.5 fF: 36.8 ps in the Liberty, 39.2 in ngspice.
     - high
     - Factors are fitted over the index up to the cap and its interval middles.
     - ``clvtbench use-cases``; tests/test_between_points.py
