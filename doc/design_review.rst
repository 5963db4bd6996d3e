..
   ---------------------------------------------------------------------------
   design_review.rst  the project's review table
   ---------------------------------------------------------------------------

=====================================
vulpine-coupler design review table
=====================================

1 Scope
=======

This table carries every finding of the four rounds of the plan's design review that bears on a part built so far, every case of the second review of the plan and the findings of the project's own work since. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names its row in ``signoff/pending``.

2 Findings of the plan's review
===============================

The ten findings below come from the review of the plan against the requirements. Their fixes are part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - One least-squares resistance for the inv_2 holder misses the far-end glitch by 64 to 74 mV, because the held output measured 713 ohm at 0 V and 1551 ohm at +0.8 V.
     - high
     - The holder is the held state's output-current table from 1.5 V below ground to 1.5 V above VDD (finding 15), solved by Newton iteration at its port.
     - ``python -m vulpine.drivers.holding`` (datasheet, section 7.5), whose inv_2 holders met the glitch peak to 0.43 mV on the 1000 um pair in ngspice playback against the transistor cell, and ``make drivers`` for inv_2. The solver's glitch is not built yet (``coupler:solver:glitch-peak``).
   * - 2
     - ebufn_4 with its driver off rests at 0.448 V or 1.344 V and clamps below ground, so a leakage conductance gives -1.47 V where ngspice gives -0.82 to -0.91 V, and the excursion does not end within 1 ns.
     - high
     - Off-state current table, a common operating point for solver and ngspice, A low and A high as separate scenarios, and a victim that is not restored is reported so with its end level.
     - The disabled holders of ebufn_4, A low and A high, each from 0 V and from VDD by initial condition in both simulators, reported not restored with their end level (datasheet, section 7.5), and ``tests/test_measure.py`` for a glitch that is not back by the window's end. The solver's operating point is not built yet (``coupler:solver:recursive-convolution``).
   * - 3
     - The planted fault "holding transistor length doubled" in the one extracted netlist moves the fit, the reference and signoff alike, so nothing fails.
     - high
     - The patch acts on a copy of the hold-sweep deck read only by the holder fit, and the fault test confirms that the reference netlist is unchanged.
     - The [[fault]] entry ``holder_length_doubled`` of ``signoff/vulpine.toml``, and ``tests/test_holding.py``, which applies the patch to a copy and finds the extracted netlist byte for byte unchanged
   * - 4
     - "One conjugate pole pair dropped" has no target, because converged RC-ladder fits hold real poles only.
     - medium
     - The patch acts where complex poles are expanded into pairs, and is caught on the held-back error of a case in tests/cases with a known complex pair.
     - The [[fault]] entry ``conjugate_pair_dropped``, whose patch makes ``expand()`` leave out the last complex pair, and ``tests/test_fit_case.py``. Fitted at order 3, ``tests/cases/rlc_ladder.spice`` meets the fit target with a held-out error of 4.1e-14 and misses it with 1.0 when patched (datasheet, section 6.6).
   * - 5
     - The common mode of a floating line gives a singular value of S(0) of exactly 1, and a small DC fit error opens a spurious band.
     - medium
     - The DC sample is an equality constraint of the residue solve, and the common modes are deflated before the Hamiltonian test.
     - The residue solve's basis holds Y(0) exactly, ``tests/test_vectfit.py::test_dc_basis_holds_dc_exactly_and_vanishes_there`` and ``::test_two_section_line_holds_its_dc_conductance_and_port_capacitance``, and ``make fit`` reports each model's common-mode conductance at DC (datasheet, section 6.3). The passivity check deflates the 2L Hamiltonian eigenvalues of the common modes and reports them as a touching point (datasheet, section 6.8), ``tests/test_passivity.py::test_floating_lines_touch_one_at_dc_and_open_no_band`` and ``::test_dc_cluster_holds_within_a_hundred_thousandth_of_the_largest_eigenvalue``.
   * - 6
     - With the e term S(infinity) = -I, so the Hamiltonian test needs the inverse of a zero matrix.
     - high
     - sE is checked on its own and taken out before the conversion to S.
     - ``tests/test_passivity.py::test_unstable_pole_real_pole_with_complex_residue_and_negative_e_fail_naming_the_net`` (a negative eigenvalue of E fails) and every line-set model, fitted with E, checked in ``make fit`` (datasheet, section 6.8)
   * - 7
     - Cell netlists written under RC-style folders are not found by signoff, which fills {corner} with tt, ss or ff.
     - medium
     - Netlists go under the corner's name, and the RC style is a column of the corner table in ``vulpine/kit.toml``.
     - ``tests/test_kit.py::test_signoff_netlist_template_resolves_for_every_corner_and_cell``, ``make extract`` in CI, which writes ``build/extracted/CORNER/CELL.spice`` at tt, ss and ff, and the signoff run of the sample, which simulates ``build/extracted/tt/CELL.spice``
   * - 8
     - On the 1000 um set the victim crosses 50% 2.4 ns after its input at tt, so 1 ns runs hold no crossing.
     - high
     - Run length from an estimate of the last crossing, and a measurement fails when its crossing lies beyond 80% of the stop time. The cell sweeps already use this rule and rerun a late point with a doubled settling time, at most four times.
     - ``tests/test_measure.py`` (crossing just past and just short of 80% of the stop time), ``tests/test_sweep.py::test_short_runs_are_rerun_longer`` and ``::test_runs_that_never_settle_fail_by_count``. The crosstalk scenarios are not built yet (``coupler:solver:victim-delay``).
   * - 9
     - Scenario runs at 2.5 s per simulated nanosecond, over five passes at three corners, come to about 2.3 CPU-hours against 60 minutes on 2 cores.
     - high
     - One ngspice process a batch loads the models once and steps its points. The cell sweeps are built this way, with ``alter`` on the ramp and the load since the cost repair (row 16.1). The scenario scan, the confirmation runs and the own-command fault tests are not built yet.
     - CI's own time on 2 cores, in the datasheet section 8. The scenario budget is not built yet (``coupler:solver:recursive-convolution``).
   * - 10
     - A ramp source behind a fixed resistance gave 1534 to 1798 ps where ngspice gave 2398 ps on the 1000 um set.
     - high
     - The Thevenin driver is reported on every scenario, and the solver's accuracy gate uses a current-source driver.
     - not built yet (``coupler:drivers:thevenin``, ``coupler:drivers:current-source``)

3 Second round of the plan's review
===================================

The five findings below come from the second round of the plan's review (the plan's design review, section 3), and their fixes are part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - Delay against alignment has cliffs. With inv_2 against inv_2 the victim delay is 1923 ps at +1470 ps and about 1000 ps less at +1490 ps. A waveform difference of 3 to 5 mV moves the cliff by 10 to 15 ps, so a neighbour of the worst alignment can land on the other side in one simulator and the pointwise error is the whole jump.
     - high
     - Each simulator finds its own cliff by bisection to 1 ps. The worst-case delays over the window and the two cliff offsets are held to the bound, and alignments are compared point by point only clear of both cliffs. A re-crossing of 50% after the far end has passed 90% is a noise failure.
     - not built yet (``coupler:solver:victim-delay``, ``coupler:solver:glitch-peak``)
   * - 12
     - Before its ramp a rising Thevenin victim is a 0 V source behind R_up(0) = 6.7 kohm, where the cell holds the line through 713 ohm. An aggressor edge at the early end of the window leaves it about 0.25 V below ground at the ramp's start, about 185 ps of delay error on the 1000 um pair, and no net is left on which the driver-swap fault can run.
     - high
     - Before the ramp's fitted start the victim is held by the holder table of its initial input state.
     - not built yet (``coupler:drivers:thevenin``, ``coupler:drivers:holders``, ``coupler:faults:driver-swap``)
   * - 13
     - The rest levels of a disabled ebufn_4 (0.448 V and 1.344 V) are set by ngspice's junction gmin, about 16 pS in all. A model whose common-mode conductance passes a 1e-12 S limit moves the rest by 26 to 79 mV, and a written subcircuit printed to nine digits can do the same.
     - high
     - Fit, enforcement, solver and writer use a basis in which Y(0) is the ladder's exact DC matrix and every pole term vanishes at DC, and the limit is 1e-14 S per line. A disabled victim starts from its last driven level by initial condition in both simulators.
     - The fit's DC-exact basis, ``tests/test_vectfit.py::test_common_mode_at_dc_is_the_current_out_of_a_line_at_one_volt`` and the common-mode figure of ``make fit`` (datasheet, section 6.3). ``tests/test_passivity.py::test_enforcement_of_floating_lines_keeps_dc_to_the_last_bit`` and ``tests/test_fit_wires.py::test_common_mode_conductance_after_enforcement_at_its_limit`` for the enforced model. The writer and the disabled victim are not built yet (``coupler:write:subcircuit``, ``coupler:drivers:holders``).
   * - 14
     - A stop time from the Miller-load estimate (4 ns at tt) cuts off the late end of the window, where the last 80% crossing comes near 5 ns, so every late-end slew measurement fails by the 80% rule.
     - medium
     - Each run's stop time follows its own alignment, and the budget carries the longer runs. The cell sweeps already rerun a late point with its settling time doubled, over at most four runs.
     - ``tests/test_sweep.py::test_short_runs_are_rerun_longer`` and ``tests/test_measure.py`` (crossing just past and just short of 80% of the stop time). The crosstalk scenarios are not built yet (``coupler:solver:victim-slew``, ``coupler:solver:victim-delay``).
   * - 15
     - Tables that stop 1 V beyond the rails leave 0.23 V of margin at tt on a pair. A three-line set doubles the injected current and ff at -40 C needs about 0.1 V more, so the near end can leave the table.
     - medium
     - Tables span 1.5 V beyond each rail, and Newton steps are damped at a table's edge, so that only a converged value outside a table is an error.
     - The driver and holder tables span 1.5 V beyond each rail, and their ngspice playback fails on any range message (datasheet, sections 7.2 and 7.5). The run at ff and the solver's damped Newton steps are not built yet (``coupler:drivers:holders``, ``coupler:solver:recursive-convolution``).

4 Cases of the second review
============================

The five cases below come from the second review of the plan and the specification, and the plan now answers each of them (vulpine-coupler architecture, sections 6, 7, 9.2, 9.3 and 10). The answers to 6.1 and 6.5 rest on driver studies that the plan reports, which were run outside this project's code. This project has run none of those studies, nor any simulation of the five cases, because the parts that they concern are not built yet. Only the last-crossing rule of case 6.2 is in use so far, and it has its test. The table below gives each case with the plan's answer.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 6.1
     - A DC current table of buf_8, mux2_1 or ebufn_4 takes the output stage as switching once the input passes its threshold, while in ngspice the internal stage must first charge the large output gates. On a short line the victim delay misses and aggressor edges arrive early.
     - high
     - Each stage is a current table against its own input and output voltage, and the internal nodes of buf_8, mux2_1 and ebufn_4 are kept as states. In the plan's buf_8 study a single table switched 86 to 128 ps early and missed the crosstalk delay by up to 330 ps, while the two-stage tables met every bound on the coupled line (vulpine-coupler architecture, section 9.3).
     - ``make drivers`` (datasheet, section 7), which keeps buf_8's internal node as a state between its two stage tables and validates the model on plain loads and on the coupled 1000 um pair. mux2_1 and ebufn_4 are not built yet (``coupler:drivers:current-source``).
   * - 6.2
     - A victim that crosses 50% twice under a late opposite aggressor edge has its push-out understated by a first-crossing measurement, in the solver and ngspice alike.
     - high
     - Every delay and slew is measured to the last crossing of its threshold in the final direction, and a re-crossing of 50% after the far end has passed 90% is a noise failure, reported as a glitch that crosses the threshold (vulpine-coupler architecture, section 10). The Liberty sweeps use the last-crossing rule now, and the solver and its ngspice reference are to share the same measurement code.
     - ``tests/test_measure.py::test_delay_uses_the_last_crossing_in_the_final_direction``, on a waveform that crosses 50% twice. The noise-failure rule and the crosstalk figures are not built yet (``coupler:solver:victim-delay``, ``coupler:solver:victim-slew``, ``coupler:solver:glitch-peak``).
   * - 6.3
     - One holder table per polarity hides the weakest holding state of multi-input cells, such as nand3_1 holding high with one pull-up on.
     - high
     - A holder is characterised for each distinct static input state, such as nand3_1 holding high through three pull-ups with inputs 000 and through one with 011. Each scenario names its state, ngspice runs the quiet victim in that same state, and a cell's glitch is stated from its weakest state (vulpine-coupler architecture, section 9.3).
     - ``python -m vulpine.drivers.holders``, one holder a static input state of each of the seven cells at tt with the weakest of each level named (datasheet, section 7.5), and ``tests/test_holders.py::test_the_weakest_of_two_states_is_picked_in_either_order``. The solver's per-state glitch is not built yet (``coupler:solver:glitch-peak``).
   * - 6.4
     - Passivity enforcement that constrains only the violation peaks can leave a small conductance to ground, which moves a floating victim held by ebufn_4 off its operating point.
     - high
     - Fit, enforcement, solver and written subcircuit share a DC-exact basis in which Y(0) is the ladder's own DC matrix and every pole term vanishes at DC, so enforcement, which moves only the residues, cannot change Y(0). The common-mode conductance of the enforced model and of the written subcircuit is held to 1e-14 S per line (vulpine-coupler architecture, sections 6 and 7).
     - The fit's DC-exact basis, as for finding 13, and ``tests/test_passivity.py::test_enforcement_of_floating_lines_keeps_dc_to_the_last_bit``. The writer is not built yet (``coupler:write:subcircuit``).
   * - 6.5
     - A Thevenin source of one ramp and one fixed resistance is known to miss the 1000 um set by 25% to 36%, so its pending row can never clear and no release can be cut.
     - high
     - The series resistance follows the output voltage, R(v) = (VDD - v)/I_up(v) on the rising edge and v/I_down(v) on the falling edge, from the cell's DC currents at full input drive, and before the ramp's start the victim is held by its holder. In the plan's study on the 1000 um pair this met the bound in 32 of 34 cases, and a net on which it misses is listed by name with its error (vulpine-coupler architecture, section 9.2).
     - not built yet (``coupler:drivers:thevenin``)

5 Findings of the first slice's review
======================================

The seven findings below came from trying the first slice as a new user would on a clean clone. Each fix but that of 8.6 has a test that fails on the first slice's code.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 8.1
     - ``python -m vulpine characterise --corner tt sky130_fd_sc_hd__inv_2`` rewrote the corner's Liberty file with inv_2 alone and exited 0, so buf_8 left the library that the sign-off configuration expects.
     - high
     - The corner's Liberty file is merged. It holds the cells just run that meet the bound and every cell of the earlier file that was not run again, read back from that file, and the report keeps the kept cells' summaries. The command prints which cells it ran and kept, and marks a kept cell whose netlist has changed since. A cell run again that misses the bound leaves the file. An earlier file or report that does not read stops the run before any work.
     - ``tests/test_characterise.py::test_partial_run_keeps_the_other_cells_of_the_library``, ``::test_partial_run_says_what_it_kept``, ``::test_rebuilt_cell_that_misses_the_bound_leaves_the_library``, ``::test_kept_summaries_stay_in_the_report``, ``::test_bad_input_fails_before_the_run_folder_goes``, ``::test_kept_state_compares_the_netlist``, and ``tests/test_liberty.py::test_view_read_back_writes_the_same_text`` and ``::test_view_read_back_keeps_the_pin_capacitances_to_the_digit``
   * - 8.2
     - ``VULPINE_JOBS=0`` and ``-1`` ran quietly on one process, and ``VULPINE_JOBS=abc`` ended in a raw ValueError traceback.
     - medium
     - Any value that is not a whole number of 1 or more stops the command before any work, with one line that names the variable and its value.
     - ``tests/test_executor.py::test_bad_job_counts_fail_naming_the_variable_and_value`` and ``::test_command_line_refuses_a_bad_job_count_before_any_work``
   * - 8.3
     - An interrupt waited for every running ngspice batch to end (68 s seen) and printed a KeyboardInterrupt traceback.
     - medium
     - The pool's workers leave SIGINT to the main process. On an interrupt the main process cancels the batches not started and sets the pool's stop event, each worker ends its ngspice process by its process id at its next look at that event (every 0.1 s), and one line says which step was left unfinished and that the Liberty file and report are unchanged. An error in one batch stops the others in the same way.
     - ``tests/test_characterise.py::test_interrupt_stops_ngspice_and_keeps_the_library``, ``tests/test_executor.py::test_interrupt_ends_running_ngspice_and_cancels_the_rest``, ``::test_an_interrupt_names_what_was_left_unfinished`` and ``::test_an_error_cancels_the_batches_not_started``
   * - 8.4
     - ``characterise`` deleted the cell's run folder before it had checked its inputs, so a failed start lost the decks and logs of the last good run.
     - medium
     - Every input of every cell (netlists, the kit's Liberty file, the earlier library and report, ngspice, the device models and the decks) is checked first, and the run folders are replaced only when the sweeps start.
     - ``tests/test_characterise.py::test_bad_input_fails_before_the_run_folder_goes`` (a garbled library, a library of another corner, a garbled report, a second cell without its netlist, no ngspice) and ``::test_run_folder_is_replaced_when_the_run_starts``
   * - 8.5
     - Only ``.ci/run`` installed missing system packages, so ``make sample`` on a machine without python3-venv stopped. The README stated parts that do not exist in the present tense.
     - medium
     - ``scripts/install-system`` installs make, ngspice, magic and python3-venv where a command is missing, and ``make sample``, ``make test`` and ``.ci/run`` all run it first. The README states what works today, what each command writes and how long the sample takes.
     - ``tests/test_setup.py``
   * - 8.6
     - Rows of ``signoff/pending`` for nand3_1 and a21oi_2 gave no reason, and the passivity row stated a requirement in place of a reason.
     - low
     - Every row says why it is open, most by naming the part that it waits on.
     - the list itself, which CI prints
   * - 8.7
     - ``make sample`` characterised for 601 s on two cores with no output after the extraction lines.
     - low
     - A line after each finished batch gives the batches done, the batches planned and the seconds since the step began.
     - ``tests/test_executor.py::test_progress_line_after_each_batch`` and ``::test_no_progress_without_a_title``

6 Findings on the sweeps
========================

The first two findings below came from the first slice's review of the characterised cells. The others came up while they were fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 9.1
     - The sweep decks held every run to a 2 ps longest step, even over runs of 17 ns, so a slow-slew point of buf_8 cost about 0.5 s. On the kit grid of inv_2 and buf_8 that rule also moved an inv_2 slew by 0.109 ps from a reference with a much shorter step, past the limit of 0.1 ps or 0.1%.
     - medium
     - Rough runs at each arc's index corners give every later run an expected delay and output edge. The longest step is an eightieth of that edge, within 0.1 ps and 20 ps (10 ps since finding 10.12), the ramp is written as 16 segments whose corners are ngspice breakpoints, and each run ends a settling time after its expected last crossing. Batches go to the pool longest first.
     - ``tests/test_sweep_cells.py::test_halving_the_step_moves_no_figure_past_the_limit``, the step, run-length and expectation tests of ``tests/test_sweep.py``, and the run of ``bench/step_rule.py`` in the datasheet, section 4.4
   * - 9.2
     - The pin capacitance was the charge over a full swing divided by vdd, which is the same for both edges by conservation (4.701 fF on inv_2 A), while the kit's file gives 4.64 fF rising and 4.28 fF falling.
     - medium
     - Each edge's capacitance was the charge between the input's 20% and 80% crossings divided by the voltage between them, until finding 11.3 made it the plain capacitor that gives the pin driver the same 50% delay, which tells the edges apart as well. ``capacitance`` stays the mean of the two.
     - ``tests/test_sweep_cells.py::test_inverter_pin_states_its_rising_and_falling_edges_apart`` and ``::test_stated_pin_capacitance_gives_the_driver_the_delay_of_the_real_pin``
   * - 9.3
     - Every ``pytest.approx`` in the tests kept pytest's default absolute tolerance of 1e-12, so a check of a 60 ps slew at a relative 1e-9 passed anything within 1 ps, and the 5 fF pin charge check passed anything within 1 pF. A new test with a wrong expected charge passed.
     - high
     - Every ``pytest.approx`` now states an absolute tolerance of zero beside its relative one. All earlier assertions still held, and the wrong expected charge then failed and was corrected.
     - the whole test suite
   * - 9.4
     - For the falling edge of inv_2 A the charge between thresholds (4.548 fF) and a delay-equivalent run through a resistor (5.800 fF) differ by 28%. Under the resistor the rising output's coupled charge slows the pin, while the ideal ramp leaves its thresholds before the output has finished.
     - low
     - Closed by finding 11.3. The Liberty file states the plain capacitor that gives the pin driver the same 50% delay as the real pin, and a driver into that capacitor and into the real pin agree for both edges, the falling one included.
     - ``tests/test_sweep_cells.py::test_stated_pin_capacitance_gives_the_driver_the_delay_of_the_real_pin``, no longer a listed miss
   * - 9.5
     - With the new step, a round still ended on one batch that held the slow corner of buf_8's grid, while the other worker stood idle.
     - low
     - Each request's points are dealt to its batches in turn, and batches go to the pool longest first by their count of time steps.
     - ``tests/test_sweep.py::test_longest_batches_go_first_and_results_keep_their_requests`` and ``::test_batch_cost_counts_the_steps_of_its_runs``
   * - 9.6
     - The first by-edge pin capacitance was measured at the middle slew of the refined index, which moves as intervals are split. In the ``.ci/run`` of commit 447ef18 inv_2 A fell at 5.155 fF there, against 4.548 fF at the middle slew of the kit's index, because the charge between the thresholds grows with the input slew (datasheet, section 4.5).
     - medium
     - The pin runs take every slew of a kit index before refinement, since finding 11.3 the index of the pin driver. The Liberty file states each edge at that index's middle slew and gives ``rise_capacitance_range`` and ``fall_capacitance_range`` over all of its slews for an input pin, and the report keeps the figure at each slew.
     - ``tests/test_characterise.py::test_pin_figures_take_the_middle_slew_and_the_span_of_each_edge``, ``::test_pin_figures_of_no_runs_fail``, ``::test_pin_runs_come_first_on_the_driver_index_before_it_is_refined``, and the range cases of ``tests/test_liberty.py``

7 Findings on the arc kinds
===========================

The findings below came up while nand3_1, a21oi_2, mux2_1 and ebufn_4 were added at tt.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 10.1
     - Each slew table took the slew of the state with the largest delay. Where two states' delays cross, that slew steps from one state's to the other's, and refinement cannot close a step. mux2_1 ran four rounds to 40 slews by 18 loads and still missed at one centre (rise_transition 4.87 ps against 4.44 ps allowed, at 1.45 ns and 4.6 fF).
     - high
     - A table without a ``when`` condition holds the largest delay and, apart from it, the largest slew over its states. mux2_1 then met the bound in two rounds on 9 slews by 10 loads.
     - ``tests/test_characterise_pure.py::test_tables_of_take_the_largest_delay_and_the_largest_slew_at_each_entry``, the ``slowest_states`` cases of ``tests/test_arc_kinds.py``, and the sample's characterisation (datasheet, section 5)
   * - 10.2
     - A single non_unate group for mux2_1's S mixes both states in each table, and in a probe signoff compared its slew with one state and its delay with the other.
     - medium
     - S is written as two groups with ``when`` and ``sdf_cond``, one for each state, each with its own sense.
     - ``tests/test_arc_kinds.py::test_select_arc_is_written_as_one_timing_group_for_each_sense`` and ``::test_select_timing_groups_hold_the_tables_of_their_own_state`` and signoff's arcs check of the sample
   * - 10.3
     - A disable run measured its output's slew between 20% and 80% of the supply. A 10 kohm pull resistor holds ebufn_4's high output at 1.417 V, below the 80% level, so no crossing was found and the run stopped.
     - high
     - The disable delay runs from TE_B's 50% crossing to the output's departure by 10% of the supply from the level that it held at the start, and the slew from that level to the pull's rail.
     - ``tests/test_measure.py`` departure and start-level cases, and ``tests/test_three_state_cells.py::test_disable_figure_matches_a_meas_deck``
   * - 10.4
     - OpenSTA 3.1.0 warned of a ``three_state_disable`` group without ``rise_transition`` and ``fall_transition``.
     - medium
     - The disable group states the released output's slew into the pull load.
     - signoff's liberty check of the sample, and ``tests/test_three_state_cells.py::test_disable_figure_matches_a_meas_deck``
   * - 10.5
     - An enable run that started its output at the other rail by ``.ic`` alone found the operating point of an output held there for good, with the node inside the output stack at 0.478 V. After a bus handoff that node stands near 0.83 V, and at a 466.5 ps slew and 5.7 fF the table's slew (100.2 ps) missed signoff's run (105.7 ps) by 5.2%.
     - high
     - An enable run plays a bus handoff. A 1 kohm switch holds the output at the other rail while the data input moves to its level 1 ns before the enable edge, and lets go 0.1 ns before it.
     - ``tests/test_three_state_cells.py::test_enable_delay_matches_a_meas_deck`` and signoff's arcs check of the sample
   * - 10.6
     - signoff does not simulate ``three_state_disable`` groups and does not compare an output pin's capacitance, so ebufn_4's disable tables and Z's capacitance had no check against a second measurement.
     - medium
     - ``tests/test_three_state_cells.py`` compares both at one point with second ngspice decks that measure them with ngspice's own ``meas`` statements, and the datasheet compares the disable slew with a hand calculation. Since finding 11.3 the second deck for Z is a driver into Z and into its stated capacitor.
     - ``tests/test_three_state_cells.py``
   * - 10.7
     - An arc of an unknown kind without a level was reported as a three-state arc without a level.
     - low
     - The kind is checked first.
     - ``tests/test_arc_kinds.py::test_edges_of_a_bad_arc_fail``
   * - 10.8
     - A made-up cell whose enable pin turns the output on by a rising edge under one side state and a falling edge under another was accepted, and its tables failed only after every sweep had run.
     - low
     - Such a cell is refused before any run, with a message that names it. No cell of the specification has such a pin.
     - ``tests/test_arc_kinds.py::test_enable_whose_edge_turns_with_a_side_state_fails_naming_the_cell``
   * - 10.9
     - The Liberty writer wrote a timing group without a table that its own reader requires.
     - low
     - The writer refuses such a group and writes no file.
     - ``tests/test_liberty.py::test_writer_refuses_a_three_state_timing_without_a_table_it_needs``
   * - 10.10
     - Where one pin has both a combinational arc and a three-state arc under the same side state, the pin charge runs take one arc's expected figures for an edge and drop the other's.
     - low
     - None at the time. It no longer arises since finding 11.3, because the pin runs take no expected figures.
     - ``tests/test_arc_kinds.py::test_pin_states_of_ebufn``
   * - 10.11
     - A disable run took its step from the whole edge of the released output, which the pull resistor makes slow, while its delay ends a tenth of the supply into that edge. ``bench/step_rule.py`` at commit d8260d7 found an ebufn_4 disable delay 1.50 ps from its reference at a 10 ps slew and 84.9 fF, 9.9 times the limit of 0.1 ps or 0.1%.
     - medium
     - A disable run's step spans a tenth of the expected edge.
     - ``tests/test_sweep.py::test_disable_step_spans_the_departure_share_of_the_edge``, ``tests/test_three_state_cells.py::test_halving_the_disable_step_moves_no_figure_past_the_limit`` and the bench run in the datasheet, section 4.4
   * - 10.12
     - With a longest step of 20 ps, mux2_1's S to X delay with A0 high and A1 low lay 1.55 ps from its reference at a 10 ps slew and 173 fF, 1.7 times the limit, in the same bench at commit d8260d7. The mux's first stage switches within tens of picoseconds while its output edge takes nanoseconds.
     - medium
     - The longest step is 10 ps. On the four new cells the bench then lay within 0.68 of the limit.
     - ``tests/test_sweep.py::test_step_is_a_share_of_the_expected_edge_within_its_limits`` and the bench run in the datasheet, section 4.4

8 Third round of the plan's review
==================================

The four findings below come from the third round of the plan's review (the plan's design review, section 4), which read the written Liberty in OpenSTA and the CI budget. Their fixes are part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 16
     - With ebufn_4's tables indexed by the total load, signoff's arcs check drives the index as an external capacitor, so every ebufn_4 delay and slew item misses it.
     - high
     - signoff refuses a plain pending row for such an item and accepts one whose reason starts with 'tool:'. The stand-in is an own check through OpenSTA's ``report_dcalc`` against ngspice on the same external load, and it fails CI when missed. A negative-capacitor fixture was rejected, because Z's capacitance with the driver off falls below what it would take away.
     - ``make dcalc`` in ``.ci/run``, ``tests/test_dcalc.py``, and the two 'tool:' rows of ``signoff/pending`` (datasheet, section 4.7)
   * - 17
     - The CI split ran the crosstalk comparison both in its own slot and inside signoff, or let it overrun the sign-off slot, and gave the timed paths no slot.
     - high
     - The crosstalk comparison runs once, inside signoff, in a sign-off slot of 25 minutes, and the timed paths have 3 minutes. A CI net that does not fit becomes a shorter line set, never fewer corners.
     - not built yet (``coupler:spec:crosstalk-accuracy``, ``coupler:sta:timed-paths``)
   * - 18
     - "At least one cell" at ss and ff cannot be mapped, because Yosys's ABC refuses a library of two cell classes, and one signoff configuration judges every cell at every corner of it.
     - medium
     - The ss and ff files hold the same set of at least three cells of distinct functions, in a configuration of their own.
     - not built yet (``coupler:corners:ss``, ``coupler:corners:ff``, ``coupler:sta:yosys-mapping``)
   * - 19
     - A table that names a template of another size stops Yosys's ABC on an assertion, and ABC merges an arc's ``when`` groups only where their indexes agree.
     - medium
     - Every table names a template of its own size, and every group of one input pin to one output shares one index. Both hold today, since the writer names each table's template by its size and each input pin's groups to one output share the pin's index (row 16.3). ``make map`` reads every written Liberty through Yosys's ABC and fails on any warning or error (row 21).
     - ``tests/test_liberty.py`` for the templates, and ``make map`` with ``tests/test_mapping.py`` for the read through ABC

9 Findings of the load-axis repair
==================================

The findings below came up while ebufn_4's load axis and the input pin capacitance were made right for OpenSTA. The first and third were the repair's own subject.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 11.1
     - OpenSTA adds a three-state output's own capacitance to the net load before it reads the tables, while ebufn_4's tables held the figures at the external load alone. With the Liberty of the ``.ci/run`` of commit 9a480b7, ebufn_4 on 10 fF at a 100 ps input slew gave an A to Z rise delay 26% and a slew 64% above ngspice in ``report_dcalc``.
     - high
     - Every table of a pin that states a capacitance is indexed by the total load, the external capacitor plus the pin's stated capacitance of the table's edge, and each run takes that capacitance off its capacitor. The kit's index is translated to external loads first, by the kit's own Z capacitance, and then moved up by the larger of the two stated edges, so no run has a load below the kit's least.
     - ``tests/test_arc_kinds.py::test_a_pin_capacitance_of_8_ff_takes_exactly_8_ff_off_the_run_load``, ``::test_each_output_edge_takes_off_its_own_capacitance``, ``::test_a_table_load_not_above_the_pin_capacitance_is_refused_naming_the_pin``, ``::test_own_capacitance_moves_the_load_index_by_the_larger_edge``, and ``make dcalc``
   * - 11.2
     - With ``rise_capacitance_range`` and ``fall_capacitance_range`` on Z, OpenSTA adds the range's upper figure in max analysis and its lower one in min analysis, so no single index can hold both. On a sample built with the code of commit 9a480b7 during this work, the own check found OpenSTA reading the A to Z rise table at 35.661 fF where the index point was 34.106 fF.
     - high
     - A three-state output states its rise and fall capacitance at the pin driver's middle slew and no range. Input pins state no range either since the Liberty repair (row 11.8).
     - ``tests/test_arc_kinds.py::test_ebufn_view_states_its_three_state_output``, and the check of each total load in ``make dcalc`` with ``tests/test_dcalc.py::test_total_load_other_than_the_index_point_fails_with_both``
   * - 11.3
     - The stated input capacitance, the charge between the input's 20% and 80% crossings, lay about 1 fF above the plain capacitor that gives a driver the same 50% delay (inv_2 A rising 5.241 fF against 4.18 fF), which made that driver's delay 4% to 16% too long.
     - medium
     - Each edge's capacitance is the plain capacitor that gives the pin driver, inv_2 extracted at the corner, the same 50% delay as the real pin, found among 13 plain capacitors driven in the same runs. It is stated at the middle slew of the driver's kit index, and the ranges span its slews.
     - ``tests/test_pin_capacitance.py`` (the search on a plain 5 fF pin, off the grid and in the last interval, and a delay that no capacitor brackets), ``tests/test_sweep_cells.py::test_stated_pin_capacitance_gives_the_driver_the_delay_of_the_real_pin`` and ``tests/test_three_state_cells.py::test_pin_capacitance_gives_the_driver_the_delay_of_the_real_pin``
   * - 11.4
     - ebufn_4's TE_B falls at 5.108 fF by the new definition, against 7.018 to 7.158 fF of charge over its swing in signoff's arcs check of the ``.ci/run`` of commit c2ee8fd, past signoff's rough factor of 1.35.
     - low
     - The configuration declares the different definition under ``[models] differs`` with its measured reason, and the chain test covers TE_B for both edges and both side states. The definition is not changed to pass the comparison.
     - ``tests/test_three_state_cells.py::test_pin_capacitance_gives_the_driver_the_delay_of_the_real_pin``
   * - 11.5
     - In max analysis OpenSTA takes the largest slew over every arc into a net, and ebufn_4's disable group states the released edge into its 10 kohm pull load. On the Liberty of the ``.ci/run`` of commit c2ee8fd, with a 100 ps input slew and 20 fF on Z, a path from A through Z into an inv_2 carried 415.3 ps of falling slew at the inv_2, where min analysis, which takes the A to Z arc, gave 62.4 ps. The kit states a slew of zero there.
     - medium
     - The disable group states scalar zero rise and fall transitions, as the kit does, because a released output drives no edge, and its delay tables stay as measured. The writer refuses a disable group with transition tables and the reader one whose transitions are not a scalar zero. Zero transitions would become the bus net's slew in min analysis, so every OpenSTA run of the project that times paths or writes SDF disables the edges whose role is three-state disable (row 20).
     - ``tests/test_dcalc.py::test_max_analysis_of_a_path_carries_the_data_arc_slew`` on a made-up cell and ``tests/test_arc_kinds.py::test_path_through_the_written_ebufn_carries_its_data_arc_slew`` on the written ebufn_4 view, ``tests/test_liberty.py::test_disable_transition_other_than_a_scalar_zero_fails``, and ``make dcalc``, which fails when OpenSTA reads a disable slew other than zero
   * - 11.6
     - ebufn_4's median error against the kit's tables rose from 12.21% to 18.9% in the ``.ci/run`` of commit c2ee8fd, because the kit's index holds Z's 5.204 fF while this file's holds 9.625 fF rising and 10.355 fF falling. At one index point the kit's runs therefore had an external load 4.4 to 5.2 fF larger.
     - low
     - None. Each file reads right in OpenSTA at its own stated capacitance, as the own check shows for this one, and the kit median over all cells still meets its bound.
     - signoff's reference check of the sample (datasheet, section 5.3)

   * - 11.7
     - Yosys's ABC stops on an assertion in ``Nf_ManCutMatch`` (giaNf.c, line 1330) when it maps a two-output design of an and-or-invert and a 2-to-1 mux onto the sample's Liberty, with ebufn_4 and without it, and on a sample built with the code of commit 9a480b7 alike. The kit's Liberty maps the same design to a21oi_1 and mux2_1. This was a probe during this repair, not yet a test.
     - medium
     - The cause is that ABC's mappers need a two-input AND, NAND, OR or NOR gate, which none of the six cells of the specification is. sky130_fd_sc_hd__nand2_1 joins the sample as its seventh cell, extracted at every corner and characterised with the others. ``make map`` maps a small design of an and-or-invert, a 2-to-1 mux and a two-input NAND path onto every written Liberty and fails on any warning or error of Yosys or ABC.
     - ``make map`` in ``.ci/run``, and ``tests/test_mapping.py``, whose made-up library without a two-input gate must fail
   * - 11.8
     - With ``rise_capacitance_range`` and ``fall_capacitance_range`` on an input pin, OpenSTA loads a driver with the range's upper end in max analysis and its lower end in min analysis and never reads the stated figure. On the Liberty of the ``.ci/run`` of commit abd7d6a an inv_2 driving inv_2 A at a 122.5 ps slew carried 4.686 fF rising in max analysis and 3.988 fF in min, against the stated 4.180 fF. The kit states no range.
     - medium
     - An input pin states its delay-equivalent capacitance at the pin driver's middle slew with no range. The figures at the driver's other slews stay in the characterisation report. The reader refuses a pin that states a range.
     - ``tests/test_dcalc.py::test_a_driver_is_loaded_with_the_stated_pin_capacitance`` in max and min analysis, ``::test_a_range_would_load_the_driver_with_its_end``, and ``tests/test_liberty.py::test_cell_and_pins_read_back``

10 Findings of the line sets
============================

The findings below came up while the line sets were drawn, extracted, checked and written as SPEF. The figures are those of datasheet section 3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 12.1
     - Magic 8.3.629 ends with signal 11 in ``extresist all``, in ``extract do resistance`` and in ``extresist geometry`` on a line set with a port on both ends of every line, so no resistor network comes out.
     - medium
     - A second extraction of each set turns the far-end ports into plain labels with ``port remove`` before ``extresist all``, which then gives one resistor a line. The ladder is built from the lumped figures, and the extresist resistor is checked against the sheet resistance.
     - ``tests/test_lines.py::test_two_sets_drawn_and_extracted_at_every_corner`` and ``make lines``
   * - 12.2
     - ``ext2spice extresist on`` adds the coupling that the .res.ext file splits between the line ends to ground (15.897 fF against 4.615 fF on a 100 um line) and drops the resistor, whose two ends belong to one net.
     - high
     - The project reads the .ext and .res.ext files itself and never writes a netlist with ``extresist on``.
     - ``tests/test_lines.py::test_figures_of_a_pair_at_the_nominal_style`` and the garbled-file cases there
   * - 12.3
     - Every line set lies outside the range of the closed-form capacitance formulas (W/H 0.07 to 0.10, T/H 0.18 to 0.26, S/H 0.07 to 0.41). The estimate misses Magic by -28% to +195%, and 279 of the 432 capacitance items at the three corners miss the 10% tolerance.
     - medium
     - None for the formulas. Each item is still compared and marked as outside the range, and every miss stands in ``signoff/pending`` under its set and corner with its error. ``make lines`` fails when a miss is unlisted or its error differs from the listed one by more than its rounding, so a gross fault is still caught.
     - ``tests/test_wires.py`` and the fault "coupling capacitance off by 1000", which signoff plants
   * - 12.4
     - Magic couples facing lines only, so the outer lines of a three-line set have no coupling to each other, where a field solution would give a small one through the gaps around the middle line.
     - low
     - None. The outer pair is not compared, because the formula has no term for a pair with a line between, and the datasheet says so.
     - not covered
   * - 12.5
     - Magic writes a line's lumped resistance in whole ohms, 89 ohm for 89.29 ohm on a 100 um met1 line, so the ladder's resistance is off by up to 0.32% at tt and 0.41% at ss on the 100 um sets.
     - low
     - None. The resistance check bounds it to 0.5 ohm plus 0.1% of the sheet figure, and the extresist resistor, written to six digits, agrees with the sheet figure within 0.0004%.
     - ``tests/test_estimate.py::test_resistance_limits`` and ``make lines``
   * - 12.6
     - OpenSTA 3.1.0 does not keep a SPEF coupling capacitor as coupling by default. It grounds it at full value at the node of the net under which it is listed and drops the other end, so a capacitor listed once gave one net 12 fF and the other 6 fF where each has 9 fF.
     - medium
     - Each coupling capacitor is written under both of its nets, and the check compares OpenSTA's wire capacitance and Elmore delays of every net with the ladder's.
     - ``tests/test_spef.py`` and ``make lines``
   * - 12.7
     - K = 8 meets the convergence criterion with little margin. The quiet case of ``met2_2x1000_s1`` at ff moves by 0.479% from K = 8 to 16, against 0.5%.
     - low
     - None. ``make lines`` reruns the study at every corner and fails when K = 8 no longer meets the criterion on any 1000 um set.
     - ``make lines``

11 Findings of the admittance fits
==================================

The findings below came up while the line sets were swept and fitted, most of them in a probe of the new code during this work that ran short scripts against a copy of the repository. The figures are those of datasheet section 6.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 13.1
     - An order above the ladder's own, 7 poles a line at K = 8, leaves poles that the samples do not determine, and they do not converge. Low orders can creep too. In the run of datasheet section 6, 35 orders did not converge within 30 relocations, 31 of them at order 2 on the 1000 um sets.
     - low
     - The order list passes over an order whose fit neither settles nor meets the target and notes it in the report. A net that converges at no order is a listed miss. Since the Vector Fitting repair an over-ordered fit that meets the target is kept (row 17.2).
     - ``tests/test_vectfit.py::test_too_few_poles_that_miss_the_target_are_not_converged_with_the_net_name``, ``::test_over_ordered_fit_without_a_target_is_not_converged_with_its_net_name`` and ``tests/test_fit_wires.py::test_net_that_converges_at_no_order_is_a_listed_miss_without_a_model``
   * - 13.2
     - One net that converged at no order stopped ``vulpine fit`` for every net. No pending row was printed, the report was not rewritten and still called that net's earlier model a pass, and the earlier model stayed on disk.
     - medium
     - Such a net is a miss with no model, its model file is removed, and it must stand in ``signoff/pending`` as converged at no order.
     - ``tests/test_fit_wires.py::test_net_that_converges_at_no_order_is_a_listed_miss_without_a_model``
   * - 13.3
     - The samples file was read on its shapes alone. Samples of another set were fitted and written under that set's name, frequencies scaled by 1e-9 gave poles 1e9 too small, a shifted held-back mask and a non-reciprocal Y passed, and samples swept from a subcircuit that had since changed were fitted without a word (Y(0) of 1.1236e-2 S where the subcircuit gave 5.618e-3 S).
     - medium
     - The .npz file holds the SHA-256 of the subcircuit that it was swept from. Reading it checks the sweep's frequencies, the held-back mask, reciprocity and a symmetric Y(0), and ``make fit`` checks the net, the ports and the SHA-256 against the subcircuit there now.
     - ``tests/test_admittance.py::test_faulty_samples_fail`` and ``tests/test_fit_wires.py::test_stale_or_foreign_samples_fail_before_any_fit``
   * - 13.4
     - A model file with a pole in the right half plane, a pole at zero, residues that were not symmetric, e with a negative eigenvalue or fewer poles than its order was read without an error.
     - medium
     - Every model is checked when it is written and when it is read.
     - ``tests/test_vectfit.py::test_model_that_the_flow_cannot_use_fails_to_read``
   * - 13.5
     - No held-back point lies at a band edge. Two order-2 fits at ss met the fit target at every held-back point (8.97e-4 and 9.27e-4) but missed it at 1 THz (1.56e-3 and 1.66e-3).
     - low
     - The order is chosen at half the fit target at the fitted points as well as the held-back ones, and the report gives both errors. Since the Vector Fitting repair the verdict comes from the unseen set (row 17.1).
     - ``tests/test_vectfit.py::test_order_choice_at_half_the_target_and_verdict_at_the_target`` (fitted just past half) and ``make fit``
   * - 13.6
     - The histogram picture left out errors of 1 or more, and an error of exactly the target was counted in the decade above it.
     - low
     - The picture draws the table's counts, with open end bins, and each decade is closed at its upper edge.
     - ``tests/test_fit_wires.py::test_histogram_bins_by_decade_closed_at_the_upper_edge``
   * - 13.7
     - The Touchstone reader took a frequency of 0 Hz or below, and a file cut at a point boundary reads as a shorter sweep.
     - low
     - Frequencies must be above zero. For a cut file none, because Touchstone states no point count, and the flow reads its samples from the .npz file, whose grid is checked.
     - ``tests/test_admittance.py::test_frequency_that_is_not_above_zero_fails``
   * - 13.8
     - scikit-rf 2.3.0 multiplies the values of a Touchstone version 1 file in Y form by the reference resistance, where the format states them multiplied by it and a reader divides.
     - low
     - The files state R of 1 ohm, so both readings give the admittance in siemens.
     - ``tests/test_admittance.py``, which reads the files with scikit-rf
   * - 13.9
     - Three faults planted in a copy passed every test: the factor 2 of a complex pair in the value at infinity, the residue in place of its conjugate for the lower member of a pair in a model's response, and a sign in the step that holds the weighting function's constant.
     - medium
     - Tests with known complex pairs and with the held constant.
     - ``tests/test_vectfit.py::test_complex_pair_of_a_series_rlc_in_the_dc_basis``, ``::test_without_d_a_complex_pair_cancels_dc_at_infinity`` and ``::test_weighting_constant_held_at_its_bound_still_finds_the_pole``
   * - 13.10
     - Every pole of an RC ladder is real, but 48 of the 108 fits hold one to three complex pairs, all at orders below the ladder's own.
     - low
     - None. The pairs lie in the left half plane, the fits meet the target, and the passivity check finds every model passive.
     - ``make fit`` (datasheet, section 6.8)
   * - 13.11
     - The Schur complement that gives Y(0) left its two halves a rounding apart, so a model could not hold Y(0) symmetric exactly.
     - low
     - Y(0) is the mean of the complement and its transpose.
     - ``tests/test_admittance.py::test_faulty_samples_fail`` (a Y(0) that is not symmetric) and ``make sweep``
   * - 13.12
     - An element that is zero at every frequency stopped the fit with an error that named neither the net nor the element, a repeated set name was fitted twice into one report, and an earlier report entry without its figures gave a traceback after the models were written.
     - low
     - The error names both, a set named twice stops the command before any work, and every earlier entry is checked before any fit.
     - ``tests/test_vectfit.py::test_zero_element_is_named``, ``tests/test_fit_wires.py::test_set_named_twice_fails`` and ``::test_garbled_earlier_report_fails_before_any_fit``
   * - 13.13
     - The fast formulation missed the plan's speed targets in three of four comparisons. It was 15.9 times faster than the plain formulation on the 6-port set, against 60, and 2.1 and 1.2 times faster than scikit-rf 2.3.0, against 3. The plain fit of the bus held about four copies of its 4.2 GB matrix, 16.5 GB, in the first run.
     - low
     - The plain matrix is built with its relaxation row and right-hand side and factorised in place, which brought the bus to 9.2 GB. None for the speed, because scikit-rf runs the same per-element QR, which LAPACK takes one block at a time. The misses stand in ``signoff/pending``.
     - ``bench/vectfit_speed.py`` (datasheet, section 6.7) and ``coupler:bench:vectfit-speed`` in ``signoff/pending``

12 Fourth round of the plan's review
====================================

The five findings below come from the fourth round of the plan's review (the plan's design review, section 5), which read the written Liberty in OpenSTA and Yosys and the rules of the fits. Their fixes are part of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 20
     - Zero disable transitions become the smallest slew into a bus net in OpenSTA's min analysis. Two ebufn_4 on one net gave the next inv_2 an input slew of 0 ps in min analysis and a path 11.6% short.
     - high
     - ``sta/three_state.tcl`` holds a procedure that disables every timing edge whose role is three-state disable, and every OpenSTA run of the project that times paths or writes SDF sources it after ``link_design``. The datasheet tells users to do the same. Today no such run exists in the flow beyond the tests, and the timed paths are not built yet.
     - ``tests/test_dcalc.py::test_bus_net_slews_are_those_of_its_enabling_arcs`` (two made-up three-state drivers on one net, with the enable arc faster and slower than the data arc), ``::test_disable_edges_left_in_give_min_analysis_the_zero_slew``, and ``coupler:sta:timed-paths`` for the timed path through ebufn_4
   * - 21
     - nand2_1 was needed by ABC but neither extracted nor characterised, and a cell or arc left out by the miss rule would go unseen. With nand2_1's B to Y group removed, ABC still mapped the design, and OpenSTA found no path through any B pin without a warning.
     - high
     - nand2_1 is extracted at every corner and characterised with the other cells. A library without it at a written corner makes ``make map`` and so CI fail. ``make map`` also reads the mapped netlist in OpenSTA with the same Liberty and fails when an input pin of a mapped instance has no timing arc to its output.
     - ``make map`` in ``.ci/run``, and ``tests/test_mapping.py`` with a made-up library that lacks one arc
   * - 22
     - Two signoff configurations that read one tt file each fail, because a configuration fails when its files hold a cell that it does not name.
     - high
     - No file is read by two configurations. The main configuration holds the tt file, and the ss and ff files will have a configuration of their own.
     - not built yet (``coupler:corners:ss``, ``coupler:corners:ff``), and ``tests/test_kit.py::test_signoff_judges_the_sample_cells`` for the main configuration's cell list
   * - 23
     - The held-back points chose the order against the same target that the unseen set was to judge, so ``met2_2x1000_s4`` at tt would have had no model on any run, and the verdict judged the fit before enforcement rather than the model as written.
     - high
     - The order is the smallest within half the target at the held-back and fitted points, and the verdict is the unseen error of the model read back from its file. Enforcement is not built yet, so the written model is the fitted one.
     - ``tests/test_vectfit.py::test_order_choice_at_half_the_target_and_verdict_at_the_target``, ``tests/test_fit_wires.py::test_net_just_past_the_target_on_the_unseen_set_is_listed_without_a_model`` and ``::test_model_that_is_not_passive_is_enforced_and_written_passive`` for the verdict after enforcement
   * - 24
     - PRIMA was to be compared with the fit on the held-back points, which now choose the fit's order.
     - low
     - Both are to be compared on the unseen set. The order reduction is not built yet.
     - ``coupler:reduction:prima``

13 Findings of the Liberty repair
=================================

The findings below came up while the written Liberty was made right for OpenSTA and Yosys, most of them in probes of Yosys 0.69 and OpenSTA 3.1.0 on this machine during this work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 15.1
     - ABC's default script for ``abc -liberty`` prints "Warning: The network is combinational" on every combinational design, from ``synth``'s own ABC pass and from the mapping pass alike, with the kit's library and the project's. A check that fails on any ABC warning could never pass.
     - medium
     - ``sta/map.ys`` runs ``synth -noabc`` and then ``abc -liberty`` with ABC's default script less ``scorr`` and ``dretime``, its sequential steps, which leave a combinational network as it is. The probe chose the same cells with both scripts. No warning is filtered out.
     - ``tests/test_mapping.py::test_made_up_library_maps_with_an_arc_on_every_pin``, which requires a Yosys log without a warning
   * - 15.2
     - Yosys 0.69 keeps the libraries that it reads in a cache under its temporary folder, keyed by the file's path, and trusts an entry no older than the file to the second. A good library written over a bad one at the same path still failed on the old cells.
     - medium
     - The script turns the cache off, and each run has a temporary folder of its own, removed after it.
     - ``tests/test_mapping.py::test_library_rewritten_at_the_same_path_maps_with_its_new_cells``
   * - 15.3
     - ABC hung where TERM was unset and the temporary folder's path was 36 characters or longer. An ABC that crashes also leaves its temporary folders behind.
     - medium
     - Each Yosys run gets a short temporary folder of its own under /tmp, and a run past its time limit is ended with its whole process group.
     - ``tests/test_mapping.py::test_maps_without_term_under_a_long_temporary_folder``, which failed on its time limit with the caller's temporary folder passed on, and ``::test_run_past_the_time_limit_fails``
   * - 15.4
     - ABC's ``&nf`` mapper ended on a segmentation fault (status 139) on a made-up library with no buffer, before it came to the missing two-input gate.
     - low
     - None in the flow, since the sample holds buf_8. The made-up library without a two-input gate holds a buffer, so that its test fails on the assertion that it is meant to show.
     - ``tests/test_mapping.py::test_library_without_a_two_input_gate_fails``
   * - 15.5
     - The OpenSTA runs of ``make dcalc`` and of the SPEF check write no log when they pass their time limit.
     - low
     - None yet. ``subprocess.run`` ends sta at the limit, sta starts no process of its own, and the error names the run's folder and the limit.
     - ``coupler:robustness:sta-time-out-log`` in ``signoff/pending``
   * - 15.6
     - ABC passes over a cell that it cannot map, such as one without a function, with no warning and names it only in its count of the library's cells. A made-up library whose mux had lost its function mapped the design around it, and the check passed, before the count was read. Found in the review of this work.
     - medium
     - ``make map`` reads ABC's count and fails when any cell other than a three-state one is passed over, or when the count is missing, doubled or disagrees with its reasons. The report gives the cells kept and those passed over.
     - ``tests/test_mapping.py::test_cell_that_abc_passes_over_fails`` and ``::test_library_count_of_abc_refused``

14 Findings of the cost repair
==============================

The findings below came up while the characterisation was made cheaper, from the run folders of the ``.ci/run`` of commit 510b57d and from probes on this machine during this work. Datasheet section 8 gives the benchmark of the whole repair.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 16.1
     - Each run's ``alterparam`` and ``reset`` re-parsed the circuit, a fixed cost of every one of about 15,000 runs.
     - medium
     - The first run's ramp and load are written into the circuit, and each later run sets its own with ``alter`` on the ramp source's PWL and on the load capacitor. The three-state decks are built the same way.
     - ``tests/test_sweep_cells.py::test_runs_set_by_alter_give_the_figures_of_fresh_circuits`` and ``tests/test_three_state_cells.py::test_runs_set_by_alter_give_the_figures_of_fresh_circuits``, every figure to 0.01 ps on every arc kind
   * - 16.2
     - Every ngspice process loaded the corner's whole model section, 6.0 to 7.4 s on this machine, where the cells need its FET files alone, 0.24 to 0.26 s. The loads came to about a quarter of all batch time, and 87% of the rough runs' time in the plan's study.
     - medium
     - The decks load the section's parameters and its FET parameter and model files, which ``vulpine/kit.toml`` names by a pattern, and leave the other devices out. A model that a netlist needs and the files lack stops ngspice with an error, which voids the run. The repair asked for fewer and fuller batches, one model load serving a cell's rough runs and pin runs, against the same cost. They were not built, because a load now costs a quarter of a second.
     - ``tests/test_sweep_cells.py::test_fet_model_files_give_the_figures_of_the_whole_section``, ``tests/test_three_state_cells.py::test_fet_model_files_give_the_figures_of_the_whole_section`` and ``tests/test_kit.py::test_device_models_keep_the_section_parameters_and_its_fet_files``
   * - 16.3
     - One index served every timing group of a cell, so a pin that needed points gave them to every other pin. ebufn_4's disable group set its cell's index before its transitions left the tables.
     - medium
     - Each input pin's timing groups to one output are refined on an index of their own, shared by their side-state groups and their four tables, so that Yosys's ABC still merges the ``when`` groups of one arc.
     - ``tests/test_arc_kinds.py::test_each_input_pin_is_refined_on_its_own_index`` (either pin bent), ``::test_when_groups_of_one_pin_share_its_index``, ``tests/test_liberty.py::test_each_table_names_a_template_of_its_own_size`` and ``make map``
   * - 16.4
     - Every disable run measured the released output's whole edge into its pull load, which no table states since the Liberty repair, and ran long enough to hold it.
     - low
     - Only the rough runs measure the released edge, whose expected length sets the step. The later disable runs end soon after the departure and state their delay alone.
     - ``tests/test_three_state_cells.py::test_disable_runs_hold_the_released_slew_only_when_rough`` and ``::test_disable_figure_matches_a_meas_deck``
   * - 16.5
     - The plan's budget for one corner, 650 s for the six cells and about 90 s for nand2_1, assumed an index for each timing group and output edge, while the plan's section 9.4 and the repair have each input pin's groups and their four tables share one index. The characterisation of the seven cells took 811 s on an otherwise idle machine, and 1183 s for the same code two hours later.
     - medium
     - None yet. The index stays as section 9.4 gives it, and a handoff shortened to cut the cost of ebufn_4's enable runs moved their figures by up to 20.6 ps at 0.3 ns in a probe during this work, so it stays at 1 ns. The miss stands in ``signoff/pending``.
     - ``coupler:budget:characterisation`` in ``signoff/pending``, and datasheet section 8

15 Findings of the Vector Fitting repair
========================================

The first four findings below come from an audit of the fits at commit f58d364, and the repair of the fits answers each of them. The others came up during the repair. Datasheet section 6 gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 17.1
     - The fit target was judged at the sweep's 121 frequencies alone, and the held-back points also chose the order. ngspice at 40 frequencies off the grid gave ``met2_2x1000_s4`` at tt an error of 1.041e-3 at 817 GHz on ``line1_near/line2_far``, where the grid had passed it at 9.88e-4.
     - high
     - A third set of 40 frequencies, drawn log-uniformly by the seed 20261222 and none within 0.1% of a grid point, is swept in a separate ngspice run of the same subcircuit. It chooses nothing and gives each net's verdict, histogram and pending row. The order is chosen at half the target, and that net now takes order 10 with an unseen error of 1.74e-5.
     - ``tests/test_admittance.py`` (the set, its separation limit, its ngspice run against nodal analysis, and garbled unseen arrays), ``tests/test_fit_wires.py::test_net_just_past_the_target_on_the_unseen_set_is_listed_without_a_model`` and ``make fit``
   * - 17.2
     - ``vector_fit`` raised NotConverged whenever the order was above what the data hold, because the surplus poles keep moving. Responses that it matched to 1e-16 returned no model, and so did a made-up response of two real poles and four complex pairs at order 12.
     - medium
     - Relocation also stops when the error has stopped falling, three relocations in a row no lower than 0.999 of the least before them. A fit that did not settle is kept at its relocation of least error when that error meets the target, with its surplus poles reported, and raises NotConverged with the net's name otherwise. E's semidefinite check runs on every fit.
     - ``tests/test_vectfit.py::test_made_up_response_at_twice_its_order_returns_a_model_within_the_target``, ``::test_over_ordered_fit_that_meets_its_target_returns_its_model_and_surplus_poles``, ``::test_too_few_poles_that_miss_the_target_are_not_converged_with_the_net_name`` and ``::test_error_stops_falling_after_three_relocations_within_a_thousandth``
   * - 17.3
     - The benchmark against scikit-rf was not like for like. The project weighted every sample and its residue solve, scikit-rf weights each element by the square root of its norm and solves its residues unweighted, and the held-out error was scored in the project's own weighting.
     - medium
     - For the comparison with scikit-rf the project's fitter takes scikit-rf's weighting, and every fit is scored by the largest error of each element relative to its own peak, which neither fitter uses.
     - ``bench/vectfit_speed.py`` (datasheet, section 6.7) and ``tests/test_bench_vectfit.py``
   * - 17.4
     - ``model.read`` did not compare the stored constant with the one that the poles, residues and Y(0) give, so a constant 1000 times too large read without a word, and an order of 6.7 was cut to 6. A worker's exception other than the project's own ended ``vulpine fit`` in a traceback, and an empty pole set gave a ValueError in ``movement()``.
     - medium
     - The reader recomputes the constant and refuses a stored one that differs by more than 1e-9 of the largest term, and refuses an order, count or surplus pole that is not a whole number. Every worker exception in sweep and fit ends as one line that names the net and the step, with status 1, and two empty pole sets have no movement.
     - ``tests/test_vectfit.py::test_stored_constant_must_be_the_one_that_the_terms_give``, ``::test_model_file_with_a_garbled_count_fails_and_names_the_file``, ``::test_movement_of_no_poles_is_none``, ``tests/test_fit_wires.py::test_worker_failure_ends_as_one_line_that_names_the_net_and_the_step`` and ``tests/test_admittance.py::test_worker_failure_ends_as_one_error_that_names_the_net_and_the_step``
   * - 17.5
     - A frequency written into the unseen deck by numpy's repr, ``np.float64(...)``, was run by ngspice at 0 Hz without an error.
     - medium
     - The deck writes plain numbers, and each single-point analysis must report its frequency within 1e-9 of the one asked for.
     - ``tests/test_admittance.py``, the frequency match of the unseen raw files
   * - 17.6
     - The planted fault's patched fit no longer settles under the new stopping rule, and it raised NotConverged where its [[fault]] entry needs the line that says it misses the target.
     - low
     - The case command fits at its fixed order with the fit target as its target and reports the held-out error of the fit of least error, so the patched fit still prints that it misses, and says that its poles did not settle.
     - ``tests/test_fit_case.py::test_command_misses_with_the_pair_dropped`` and ``::test_fit_that_neither_settles_nor_meets_has_the_held_out_error_of_its_least_error``

16 Findings of the passivity work
=================================

The findings below came up while the passivity check and its enforcement were built, in probes on the line sets' models during this work. Datasheet section 6.8 gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 18.1
     - With the DC cluster held to 1e-6 of the largest Hamiltonian eigenvalue, a line-set model repaired after a planted dip (``met1_3x1000_s2`` at ff) failed the check, because its common mode touched 1 so flatly that rounding split the pair to 1.37e-6. Enforcement does not constrain that curvature near DC.
     - medium
     - The cluster is held to 1e-5, the geometric middle of the gap measured over the 108 models, from 3.1e-8 for the cluster to 3.3e-3 for the nearest other eigenvalue. A crossing inside the tolerance still fails the check, since it adds eigenvalues to the cluster.
     - ``tests/test_passivity.py::test_dc_cluster_holds_within_a_hundred_thousandth_of_the_largest_eigenvalue``
   * - 18.2
     - A band whose peak lies about 1e-12 above 1 crosses 1 so slowly that rounding moved the two methods' edges about 5e-5 apart, and a right result was reported as a disagreement.
     - low
     - Two edges also agree where the largest singular value is within the rounding of 1e-12 at both.
     - ``tests/test_passivity.py::test_exceeding_one_by_rounding_is_no_band_and_a_band_from_dc_starts_at_zero`` and ``::test_edges_agree_within_a_millionth_where_the_crossing_is_steep``
   * - 18.3
     - Y(jw) less s E, taken far above the band, loses the digits that a singular value near 1 needs, because s E outgrows the proper part.
     - low
     - The singular values are taken from the proper part in the DC-exact basis, without E.
     - ``tests/test_passivity.py::test_realisation_and_its_scattering_form_match_the_response``
   * - 18.4
     - The signoff figure of the largest singular value is at least 1 for every model, since each line's common mode touches 1 at DC within rounding, up to 2e-15 above it.
     - low
     - ``vulpine passivity`` prints it to twelve decimals, the check's own rounding, so a spec row of at most 1 holds it. A value rounded up past 1 fails that row while the check passes, which errs on the strict side.
     - ``tests/test_fit_wires.py::test_passivity_command_checks_every_written_model_again`` and signoff's row ``wire_singular_value``

17 Findings of the current-source drivers
=========================================

The findings below came up while the current-source drivers of inv_2 and buf_8 were built and played back in ngspice, in probes on this machine during this work. Datasheet section 7 gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 19.1
     - A capacitance table played back as a B source of ``ddt()`` gave inv_2 on 10 fF with a 30 ps falling input a delay of 53.10 ps, against 64.73 ps for the transistor cell, about 11.6 ps past the bound, and a node held only by a table capacitance ended in "Timestep too small".
     - high
     - Each node's rate of change is read as the current of a 1 fF sensor capacitor on a copy of the node, and a B source multiplies it by the table's capacitance. That form gave 64.69 ps, and the hand result of an RC case to 0.01%.
     - ``tests/test_playback.py`` (a capacitance table on a ramped node against its hand calculation) and ``make drivers``
   * - 19.2
     - ngspice's table2D source keeps its last output outside its table and says so only when its ``verbose`` flag is set, so a run could leave a table without a word.
     - high
     - Every table2D instance is written with ``verbose=1``, and a run fails on its range message.
     - ``tests/test_playback.py``, a 1 uA table charging 1 pF past the table's top
   * - 19.3
     - The stage capacitances are not reciprocal. On buf_8's output stage c_oi and c_io differ by up to 3.46 fF within the rails, and c_oi reaches 2.9 times c_io, where a transistor is saturated.
     - medium
     - The four tables are kept apart, and the playback takes each as measured.
     - ``tests/test_driver_tables.py`` (a plain-capacitor stage gives c_io = c_oi by hand) and the validation of datasheet section 7.3
   * - 19.4
     - The plan gives buf_8's internal-to-output coupling as 2.9 to 10 fF over the swing. The small-signal tables give c_oi from -4.5 to -7.1 fF and c_io from -1.8 to -6.1 fF along the transfer curve, beside 0.67 fF of extracted coupling, so the two figures are not measured the same way.
     - low
     - None. The tables come from the project's own small-signal runs at their bias points, as the plan asks, and the validation judges them.
     - ``make drivers`` and datasheet section 7.1
   * - 19.5
     - table2D interpolates bilinearly at every order on this machine, and at order 3 it ended in a segmentation fault on a three-point axis.
     - low
     - The tables are written at order 2, and the grid of 50 mV places both rails on grid points, so the kink of c_oo where the output's transistor has no drain-source voltage falls where the table bends.
     - ``tests/test_playback.py`` (the table files by hand on a table whose corners all differ)

18 Findings of the holders and the drivers of several inputs
=============================================================

The findings below came up while the holders and the drivers of nand3_1 and a21oi_2 were built and played back in ngspice, and while the near end's reach was run at ff, in probes and runs on this machine during this work. Datasheet sections 7.5 to 7.7 give the figures.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 20.1
     - States with the same pull-up or pull-down, such as nand3_1's 011, 101 and 110, restore currents that agree to a few parts in a billion, so the weakest state was chosen by rounding. Their output capacitances differ, 2.58 fF against 5.10 fF for nand3_1 at 0.9 V, and less capacitance gives a larger glitch.
     - medium
     - Restoring currents within a millionth of the least count as one, and of those the state with the least output capacitance at the probe is the weakest.
     - ``tests/test_holders.py::test_currents_within_a_millionth_are_one_pull_and_the_least_capacitance_is_weaker``
   * - 20.2
     - mux2_1's small-signal output capacitance is negative, down to -3.83 fF, between -1.2 V and -0.45 V in its states that hold low, where the output inverter's gate is an internal node that the output pulls.
     - medium
     - None yet. The holder takes the table as measured, and its glitches met the bound on the 1000 um pair, whose near end did not reach that range. A glitch that reaches it would run on a negative capacitance.
     - ``python -m vulpine.drivers.holding`` on mux2_1 (datasheet, section 7.5)
   * - 20.3
     - Doubling the length of only the nfet whose drain the netlist names Y moved inv_2's held-low glitch by 26 to 43 mV, short of the plan's estimate of about 107 mV, because the other pull-down finger names Y as its source.
     - low
     - The planted fault doubles both pull-down fingers, the nfets with a diffusion on Y, which moved the glitch by 66 to 101 mV.
     - ``tests/test_holding.py`` and the [[fault]] entry ``holder_length_doubled``
   * - 20.4
     - a21oi_2's drivers of A1 with A2 high and A2 with A1 high, whose arcs run through its series pull-down, missed the bound in 6 of 24 plain cases, by up to 5.18 ps of delay against 3.30 ps allowed, because the stack's middle node settles at DC in the tables and holds charge in the cell.
     - medium
     - None yet. Both arcs stand in ``signoff/pending`` with their worst error. A state for the middle node, as buf_8's internal node is one, would hold that charge.
     - ``python -m vulpine.drivers.validate --corner tt sky130_fd_sc_hd__a21oi_2`` (datasheet, section 7.6)
   * - 20.5
     - mux2_1's S and ebufn_4's TE_B each reach one stage through two of its inputs, the pin and the inverter that it drives, so a table of one switching input cannot hold those arcs.
     - medium
     - Such a cell is refused with an error that names the pin and the stage. Its driver waits on a table of two switching inputs or on the inverter folded into the stage that it feeds.
     - ``tests/test_driver_tables.py`` (the reconvergent case) and ``coupler:drivers:current-source``
   * - 20.6
     - At ff the far ends of the three-line 1000 um set reached -1.486 V under two buf_8 aggressors at 10 ps, 14 mV inside the tables' -1.5 V, while the near ends kept 0.436 V or more. A far end is a receiver's input without a clamp of its own.
     - medium
     - None yet. The near ends are held to a margin of 0.2 V by ``python -m vulpine.drivers.reach``, and the far ends stand in ``signoff/pending`` until the solver reads a receiving cell's tables there.
     - ``coupler:drivers:far-end-reach`` and datasheet section 7.7
