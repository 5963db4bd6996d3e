..
   ---------------------------------------------------------------------------
   design_review.rst  the project's review table
   ---------------------------------------------------------------------------

=====================================
vulpine-coupler design review table
=====================================

1 Scope
=======

This table carries every finding of the plan's design review and every case of the second review of the plan. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names its row in ``signoff/pending``.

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
     - The holder is the held state's output-current table from minus VDD to twice VDD, solved by Newton iteration at its port.
     - not built yet (``coupler:drivers:holders``, ``coupler:solver:glitch-peak``)
   * - 2
     - ebufn_4 with its driver off rests at 0.448 V or 1.344 V and clamps below ground, so a leakage conductance gives -1.47 V where ngspice gives -0.82 to -0.91 V, and the excursion does not end within 1 ns.
     - high
     - Off-state current table, a common operating point for solver and ngspice, A low and A high as separate scenarios, and a victim that is not restored is reported so with its end level.
     - not built yet (``coupler:cells:sky130_fd_sc_hd__ebufn_4``, ``coupler:drivers:holders``)
   * - 3
     - The planted fault "holding transistor length doubled" in the one extracted netlist moves the fit, the reference and signoff alike, so nothing fails.
     - high
     - The patch acts on a copy of the hold-sweep deck read only by the holder fit, and the fault test confirms that the reference netlist is unchanged.
     - not built yet (``coupler:faults:holder-length``)
   * - 4
     - "One conjugate pole pair dropped" has no target, because converged RC-ladder fits hold real poles only.
     - medium
     - The patch acts where complex poles are expanded into pairs, and is caught on the held-back error of a case in tests/cases with a known complex pair.
     - not built yet (``coupler:faults:conjugate-pair``)
   * - 5
     - The common mode of a floating line gives a singular value of S(0) of exactly 1, and a small DC fit error opens a spurious band.
     - medium
     - The DC sample is an equality constraint of the residue solve, and the common modes are deflated before the Hamiltonian test.
     - not built yet (``coupler:fit:vector-fitting``, ``coupler:passivity:enforcement``)
   * - 6
     - With the e term S(infinity) = -I, so the Hamiltonian test needs the inverse of a zero matrix.
     - high
     - sE is checked on its own and taken out before the conversion to S.
     - not built yet (``coupler:passivity:enforcement``)
   * - 7
     - Cell netlists written under RC-style folders are not found by signoff, which fills {corner} with tt, ss or ff.
     - medium
     - Netlists go under the corner's name, and the RC style is a column of the corner table in ``vulpine/kit.toml``.
     - ``tests/test_kit.py::test_signoff_netlist_template_resolves_for_every_corner_and_cell``, and the signoff run of the sample, which simulates ``build/extracted/tt/CELL.spice``
   * - 8
     - On the 1000 um set the victim crosses 50% 2.4 ns after its input at tt, so 1 ns runs hold no crossing.
     - high
     - Run length from an estimate of the last crossing, and a measurement fails when its crossing lies beyond 80% of the stop time. The cell sweeps already use this rule and rerun a late point with a doubled settling time, at most four times.
     - ``tests/test_measure.py`` (crossing just past and just short of 80% of the stop time), ``tests/test_sweep.py::test_short_runs_are_rerun_longer`` and ``::test_runs_that_never_settle_fail_by_count``. The crosstalk scenarios are not built yet (``coupler:solver:victim-delay``).
   * - 9
     - Scenario runs at 2.5 s per simulated nanosecond, over five passes at three corners, come to about 2.3 CPU-hours against 60 minutes on 2 cores.
     - high
     - One ngspice process a batch loads the models once and steps its points with alterparam and reset. The cell sweeps are built this way. The scenario scan, the confirmation runs and the own-command fault tests are not built yet.
     - CI's own time on 2 cores, in the datasheet section 6. The scenario budget is not built yet (``coupler:solver:recursive-convolution``).
   * - 10
     - A ramp source behind a fixed resistance gave 1534 to 1798 ps where ngspice gave 2398 ps on the 1000 um set.
     - high
     - The Thevenin driver is reported on every scenario, and the solver's accuracy gate uses a current-source driver.
     - not built yet (``coupler:drivers:thevenin``, ``coupler:drivers:current-source``)

3 Cases of the second review
============================

The five cases below came from a second reading of the plan and the specification, with no simulation. Read against the plan, each case holds for it as written. No simulation of them was run here, because the parts that they concern are not built yet. Case 6.2 is the exception, since its measurement rule is already in use and has its test.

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
     - The current-source driver of a multi-stage cell models the internal stage's delay, either by tables of the output stage against its internal gate voltages with the earlier stages solved by their own tables, or by internal waveforms characterised over slew and load.
     - not built yet (``coupler:drivers:current-source``)
   * - 6.2
     - A victim that crosses 50% twice under a late opposite aggressor edge has its push-out understated by a first-crossing measurement, in the solver and ngspice alike.
     - high
     - Every delay and slew is measured to the last crossing of its threshold in the final direction. The Liberty sweeps use this rule now, and the solver and its ngspice reference share the same measurement code.
     - ``tests/test_measure.py``, on a waveform that crosses 50% twice. The crosstalk figures are not built yet (``coupler:solver:victim-delay``, ``coupler:solver:victim-slew``).
   * - 6.3
     - One holder table per polarity hides the weakest holding state of multi-input cells, such as nand3_1 holding high with one pull-up on.
     - high
     - A holder is characterised for each distinct static input state, each scenario names its state, and a cell's glitch is stated from its weakest state with ngspice run in that state.
     - not built yet (``coupler:drivers:holders``)
   * - 6.4
     - Passivity enforcement that constrains only the violation peaks can leave a small conductance to ground, which moves a floating victim held by ebufn_4 off its operating point.
     - high
     - Every enforcement step keeps Y(0) unchanged as an equality constraint, and the final and written models are checked for the common-mode null.
     - not built yet (``coupler:passivity:enforcement``)
   * - 6.5
     - A Thevenin source of one ramp and one fixed resistance is known to miss the 1000 um set by 25% to 36%, so its pending row can never clear and no release can be cut.
     - high
     - The Thevenin source's series resistance follows the output voltage or time, fitted from the measured current table, and is held to the same bound on the 1000 um set before other work builds on it.
     - not built yet (``coupler:drivers:thevenin``)
