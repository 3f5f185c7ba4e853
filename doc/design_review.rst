Design review
=============

This is our table of the ten findings of the design review of the plan. Each row gives the case that failed, its severity, the fix the design now carries (or why there is none) and what covers it. Where the part is being built now, the last column names its test or run. Otherwise it names the row of ``signoff/pending`` that stands for the part until it is built.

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
     - Every point gets its own window from the neighbouring faster point and a maximum step of the window over 2000. Points run from fast to slow, and the supply grid has 16 points. The first timed run at the slow corner replaces the budget estimates.
     - timed stage sweep, pending row ``unbuilt:stages:sweep``
   * - 2
     - Two l900c transients of 20,016 points in one session peak at 654 MB, because ngspice keeps every node of every plot inside a control loop. A single slow point would need 7.2 GB.
     - high
     - Only the input and output nodes are saved before each ``tran``, and every plot is destroyed after its ``meas``.
     - tests/test_ngspice_runs.py, fifty-iteration memory test
   * - 3
     - One k_temp and k_volt pair per table over 1.40 to 1.60 V and 65 to 125 C misses by 2.5 times the bound on a21oi_1. At 1.42 V and 70 C its cell_fall entry at 1.5 ns and 0.5 fF is 259.1 ps in ngspice but 226.8 ps scaled.
     - high
     - The window is measured, not chosen. It starts at about 20 mV and 8 C around the base, where the worst entry sits near three quarters of the bound, and is widened only as far as every entry allows. The window reached is reported.
     - pending row ``unbuilt:use_case:k_factors`` (unseen-point gate and report of the window)
   * - 4
     - The inv_4 cell_fall entry at 1.5 ns and 0.5 fF is -13.0 ps at the hot_low_supply base, +38.8 ps at 1.40 V and -50.3 ps at 1.60 V. No factor can scale an entry that changes sign inside the window.
     - high
     - Every entry must keep its sign with margin over the window. Where one does not, the slew index is capped and the cap is written as max_transition. The entry is kept as a test case.
     - pending row ``unbuilt:use_case:k_factors`` (fit precondition test and the case in tests/cases/)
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
     - pending rows ``unbuilt:ladders:*`` (resistance and capacitance guard)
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
     - The budget is kept per ladder kind and allows 5 to 7.5 s a session for the model load.
     - reports/first-cells.md for the NLDM sessions timed so far, pending row ``unbuilt:stages:sweep`` for the stage sweep

Second review of the plan
-------------------------

A second look at the plan turned up two cases where a gate that drops its misses would hide them. Both rules apply to the k-factor and playback gates and to any Liberty we write.

.. list-table::
   :header-rows: 1
   :widths: 35 45 20

   * - Case
     - Rule adopted
     - Pending row
   * - A Liberty written without one missed arc still carries the cell. OpenSTA builds delay edges only from timing groups, so every path through that pin drops out of the timing report without a warning.
     - When any arc of a cell misses its accuracy gate, the whole cell is left out of that file, so a netlist using it fails to link. The missed arc is still listed by name with its measured error.
     - ``unbuilt:review:whole_cell_out``
   * - If every miss is simply dropped and listed, the gate can never fail. Playback at order 2 on l900 is an expected miss, and a planted fault would only add another listed row.
     - Misses are judged against a committed list of known omissions, each a model or arc with its measured error. Every model is judged before anything is dropped, and CI fails on any miss that is not on the list. Planted-fault runs use the same list unchanged.
     - ``unbuilt:review:known_omissions``
