..
   ---------------------------------------------------------------------------
   datasheet.rst  what vulpine-coupler gives and how well
   ---------------------------------------------------------------------------

==========================
vulpine-coupler datasheet
==========================

1 Design
========

vulpine-coupler states the crosstalk glitch and delay push-out of sky130_fd_sc_hd cells on coupled met1 and met2 routes. Its flow runs in eight steps, from drawing the line sets to the crosstalk figures, and every number it states comes from its own ngspice runs on netlists that Magic extracted from the kit's layouts.

This release builds the first four steps, the cell half of the seventh and part of the drivers. The project draws 36 sets of parallel met1 and met2 lines, and Magic extracts them, the six cells of the specification and sky130_fd_sc_hd__nand2_1 at all three corners. Each line becomes an RC ladder of Magic's figures, checked against closed-form capacitance and sheet resistance and written as SPEF that OpenSTA reads (section 3). ngspice sweeps each ladder's port admittance, and the project's own relaxed fast Vector Fitting turns it into a small rational model, held to a fit target at frequencies that the fit did not use (section 6), whose passivity it checks and enforces (section 6.8). ngspice sweeps the seven cells into an NLDM Liberty file at the typical corner. These are sky130_fd_sc_hd__inv_2, __buf_8, __nand3_1, __a21oi_2, __mux2_1 and __ebufn_4 of the specification and __nand2_1, which Yosys's ABC needs to map onto the file (section 4.9). The file is written for the way OpenSTA and Yosys read it. An own check reads ebufn_4's three-state tables through OpenSTA and compares them with ngspice (section 4.7), and another maps a small design onto the file through Yosys and reads the result in OpenSTA (section 4.9). Current-source drivers of inv_2 and buf_8 and a holder for every static input state of the seven cells are built at tt and played back in ngspice against the transistor cells (section 7). Everything else stands in ``signoff/pending`` with its reason.

2 Operation
===========

``make sample`` extracts and characterises the embedded default sample, ``make dcalc`` reads its three-state tables through OpenSTA and compares them with ngspice, ``make map`` maps a small design onto its Liberty through Yosys and reads the result in OpenSTA (section 4.9), ``make extract`` extracts the seven cells at all three corners, ``make lines`` draws, extracts, checks and writes the line sets at all three corners (section 3), ``make sweep`` and ``make fit`` sweep and fit their port admittance (section 6), and ``make test`` runs the tests. Each first runs ``scripts/install-system``, which installs make, ngspice, magic and python3-venv from Debian's packages where a command is missing, and then sets up a virtual environment by itself.

The table below lists what these runs write.

.. list-table::
   :header-rows: 1

   * - file
     - contents
   * - ``build/extracted/CORNER/CELL.spice``
     - the cell as Magic extracts it, capacitance only, with the kit's port order
   * - ``build/gds/SET.gds``
     - the line set as drawn
   * - ``build/extracted/CORNER/lines/SET.json``
     - the set's figures from Magic, each line's lumped and extresist resistance, ground capacitance and coupling to each facing line
   * - ``build/extracted/CORNER/SET.spice``
     - the set's ladder subcircuit
   * - ``build/extracted/CORNER/spef/``
     - a SPEF file a set, the Verilog netlist that links them and OpenSTA's log
   * - ``build/extracted/CORNER/lines.json`` and ``lines.txt``
     - the convergence study, every check item with Magic's figure, the estimate, the error, the limit and whether the set lies within the formulas' range, and OpenSTA's figures against the ladders
   * - ``build/yparams/CORNER/SET.npz`` and ``SET.y4p`` or ``SET.y6p``
     - the set's port admittance at the 121 frequencies of the grid and at the 40 unseen frequencies, its Y(0), the held-back points and the SHA-256 of its subcircuit, and the grid's samples as a Touchstone file in Y form
   * - ``build/models/CORNER/SET.json``
     - the set's fitted model, with its poles, residues, Y(0) and e, for a net that meets the fit target on the unseen frequencies
   * - ``build/models/CORNER/fits.json`` and ``fits.txt``
     - each net's order, poles, relocations, whether its poles settled, its surplus poles, errors, common-mode conductance at DC and verdict, with every order tried
   * - ``build/models/CORNER/histograms/SET.png`` and ``SET.txt``
     - the histogram of the net's unseen errors and the table of each element's errors
   * - ``build/lib/tt/vulpine_hd.lib``
     - delay and slew tables, pin capacitances, functions and areas of the cells that meet the bound
   * - ``build/lib/tt/characterisation.json``
     - the pin driver and its middle slew, and per cell the index size and refinement rounds of each input pin to each output, the worst cell-centre error, the pin capacitances at each slew of the pin driver, the capacitance that a three-state output's load index holds, the side states of each arc with the state that sets each table entry, the time of its run and its netlist's SHA-256, and which cells were run, kept or left out
   * - ``build/lib/tt/dcalc.json``
     - the rows of ``make dcalc``, one a figure, with OpenSTA's and ngspice's value, the external and total load and the verdict
   * - ``build/lib/tt/mapping.json`` and ``build/lib/tt/map/``
     - the cells that Yosys mapped with their counts, each mapped input pin with its timing arcs in OpenSTA and the verdict, and the filled scripts, logs and mapped netlist of the last ``make map``
   * - ``build/runs/tt/CELL/``
     - each ngspice batch's deck and log, one folder a batch
   * - ``build/runs/tt/pins/``
     - the decks and logs of the last pin capacitance runs

``signoff run signoff/vulpine.toml`` (or ``make signoff``) then judges the Liberty against fresh ngspice runs of the same netlists. ``.venv/bin/python -m vulpine.report.arcs`` prints the worst arc of each cell from signoff's report.

2.1 Partial runs
----------------

A characterisation of some cells merges them into the corner's Liberty file. The file holds the cells just run that meet the bound, beside every cell of the earlier file that was not run again, read back from that file with its tables unchanged. The report keeps the kept cells' summaries. A kept cell is marked when its netlist's SHA-256 differs from the one recorded at its run, or when none was recorded. A cell that was run again and now misses the bound leaves the file, even when the earlier file held it. An earlier Liberty file of another corner, or a file or report that does not read, stops the run before any work.

After the ``.ci/run`` of commit 3d48c16, ``python -m vulpine characterise --corner tt sky130_fd_sc_hd__inv_2`` on a copy of its build ran inv_2 alone in 70 s on two cores and kept buf_8. The Liberty file that it wrote was the same, byte for byte, as the one that the whole sample had written, and ``signoff run signoff/vulpine.toml`` passed it.

Every input is checked before the run folders of the last run are replaced. These are each cell's netlist and its transistors, the kit's Liberty file, the earlier library and report, ngspice on PATH, the device models and the deck templates.

2.2 Progress, jobs and interrupts
---------------------------------

A line after each finished batch gives the step, the batches done, the batches planned and the seconds since the characterisation began. ``VULPINE_JOBS`` sets the number of ngspice processes at once, one a usable core by default. A value that is not a whole number of 1 or more stops the command before any work, with one line that names it.

The workers of the local process pool ignore SIGINT and leave it to the main process. On an interrupt the main process cancels the batches not started and sets the pool's stop event. Each worker looks at that event every 0.1 s while its ngspice runs, ends the process by its process id and starts no further run. One line then says which step was left unfinished, the Liberty file and report stay as they were, and the command exits with status 130. An error in one batch stops the others in the same way before it is reported. The figures of the batches that had finished are not kept, because a cell's tables are written only whole.

With the code of commit 4f0afb9 on eight cores, SIGINT to the main process of a characterisation of inv_2, sent 20 s into the run while eight ngspice processes ran its second round, ended the command 0.3 s later with status 130 and that one line. No ngspice process was left. When SIGINT went to the whole process group, as Ctrl-C sends it, the command also ended with status 130 and that one line, and no ngspice process was left.

``make sweep`` and ``make fit`` print a line after each net, one batch each. An interrupt stops them in the same way, every samples file, model and histogram that they wrote is whole, and the report of a corner keeps its earlier figures until the run ends (``tests/test_fit_wires.py::test_interrupt_keeps_the_earlier_report``).

``make lines`` prints a line after each step of each corner and after each batch of its convergence study. An interrupt ends the study's ngspice runs in the same way and exits with status 130. Every file that the run wrote is whole, and the report of a corner not yet finished keeps its earlier figures. ``tests/test_lines.py::test_interrupt_in_the_ladder_study_stops_ngspice_and_keeps_the_report`` holds this.

3 Extraction
============

Magic 8.3.629 extracts two kinds of layout. The seven cells come from the kit GDS, and the line sets are the project's own layouts. Both are extracted at the three RC styles of the corner table below.

3.1 Cells
---------

Magic 8.3.629 reads the kit GDS, takes each cell's port order from the kit's SPICE netlist with ``readspice``, flattens the cell and extracts it with capacitance only in the corner's RC style. The corner table lives in ``vulpine/kit.toml``.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
     - Magic style
     - built
   * - tt
     - tt
     - 1.80 V
     - 25 C
     - ngspice()
     - extracted and characterised
   * - ss
     - ss
     - 1.60 V
     - 100 C
     - ngspice(hrhc)
     - extracted
   * - ff
     - ff
     - 1.95 V
     - -40 C
     - ngspice(lrlc)
     - extracted

Netlists go under the corner's name, because signoff fills ``{corner}`` from it. Each extracted netlist must carry the kit's ports in the kit's order and the same transistors (model, width and length) as the kit's netlist, or the run stops with an error that names the file. The earlier netlist stays in place until a new one has passed that check.

``make extract`` writes all seven cells at all three corners. Only tt is characterised so far.

3.2 Line sets
-------------

``layouts/lines.toml`` lists 36 line sets, one GDS file each. A set holds two or three parallel lines of the minimum width (0.14 um) on met1 or met2, 100, 300 or 1000 um long, at 1, 2 or 4 times the minimum spacing (0.14 um). ``layouts/draw_lines.tcl`` draws them in Magic from the bottom up as line1, line2 and line3, and writes ``build/gds/SET.gds``. Each line end carries a port label on a square of one width, LINE_near at x = 0 and LINE_far at the far end. The middle line of three is the victim, coupled on both sides. A set name reads layer, lines x length and spacing factor, for example ``met1_3x1000_s1``.

An unknown layer, a line count other than 2 or 3, a length that is not a positive number and a spacing that is not a whole multiple of the minimum stop the run with an error that names the set. So does a missing port label, when the extraction finds it.

3.3 Wire extraction
-------------------

``make lines`` draws every set and extracts it at each corner in one Magic process a corner, because Magic refused a second style's resistance classes in the same process ("Resistance class values don't match"). Each set is extracted twice.

1. With the ports as drawn, ``extract all`` writes the .ext file. Its node line gives each line's lumped resistance and ground capacitance, and its cap lines the coupling between facing lines. Magic warns that the two ports of each line are electrically shorted, which is what a wire is.
2. With each far-end port made a plain label by ``port remove``, ``extresist tolerance 1`` and ``extresist all`` write a .res.ext file. It holds one resistor a line, between the label centres.

The project reads both files itself. Magic writes the lumped resistance in whole ohms and the extresist resistor to six digits. Magic couples facing lines only, so the outer lines of a three-line set have no coupling to each other.

The table below gives what was tried on ``met1_2x100_s1`` at the nominal style, with ports on both ends of every line, before the second extraction was found. Each crash ended Magic with exit status 139 (signal 11) right after the two port warnings, with nothing more printed.

.. list-table::
   :header-rows: 1

   * - commands
     - what Magic did
   * - ``extract all``, ``extresist tolerance 1``, ``extresist all``
     - signal 11
   * - ``extract do resistance``, ``extract all``
     - printed "Processing cell met1_2x100_s1 for resistance extraction." and then signal 11
   * - ``extract all``, ``extresist geometry``, ``extresist all``
     - signal 11
   * - ``ext2spice extresist on`` on the .res.ext of the second extraction
     - finished, but wrote 15.897 fF to ground where the .ext file holds 4.615 fF, because the coupling split between the line ends was added to ground, and wrote no resistor
   * - far end a plain label, then ``extresist all``
     - one resistor a line, 89.1607 ohm on the 100 um line

Magic therefore yields a resistor network for a wire only with one port a line, and for these straight lines it is one resistor. Each line is written as a ladder of Magic's figures (section 3.4), and the extresist resistor serves the resistance check (section 3.6).

3.4 Ladders
-----------

Each line becomes a uniform ladder of K pi sections, with its lumped resistance, its ground capacitance and its coupling to each facing line split evenly along it. The end nodes carry half a section's capacitance, so the ladder's totals equal Magic's. ``build/extracted/CORNER/SET.spice`` holds each set's subcircuit, with the ports of each line's near and far end in line order.

K is 8 (``layouts/lines.toml``). A convergence study on the longest lines sets it. ``make lines`` drives each 1000 um set's ladder at K = 4, 8 and 16 from ideal sources with a 1 ps ramp and open far ends, and measures the victim's far-end 50% delay with its neighbours quiet at 0 V, on the same edge and on the opposite edge. K is enough when every case moves by less than 0.5% from K to 2K. The run fails when K = 8 does not meet that on any 1000 um set at any corner. The ideal source is the hardest case, because a driver's series resistance adds a part of the delay, its resistance times the line's capacitance, that does not depend on K.

The table below gives the study's worst case at each corner, from the ``.ci/run`` of commit 37cbfef. The quiet case converges slowest. It moved by up to 1.99% from K = 4 to 8 (``met2_3x1000_s1`` at tt), so K = 4 is not enough.

.. list-table::
   :header-rows: 1

   * - corner
     - worst set at K = 8
     - delay at K = 8
     - change from K = 8 to 16
   * - tt
     - ``met2_3x1000_s1``, quiet
     - 57.45 ps
     - 0.461%
   * - ss
     - ``met2_3x1000_s1``, quiet
     - 84.99 ps
     - 0.454%
   * - ff
     - ``met2_2x1000_s1``, quiet
     - 28.26 ps
     - 0.479%

On ``met1_3x1000_s1`` at tt the victim's delays at K = 8 were 57.31 ps quiet, 10.07 ps with its neighbours on the same edge and 156.12 ps with them on the opposite edge. A time step of half the study's 0.05 ps moved every delay by about 1e-5 ps in a probe during this work.

3.5 Capacitance check
---------------------

An estimate from geometry alone checks every line's total capacitance (ground plus coupling) and every facing pair's coupling. Ground uses the formula for a line over a plane of "Simple formulas for two- and three-dimensional capacitances" (T. Sakurai and K. Tamaru, IEEE Transactions on Electron Devices, 1983). Coupling, and the total of a line with neighbours as its ground term plus its couplings, use "Closed-form expressions for interconnection delay, coupling, and crosstalk in VLSI's" (T. Sakurai, IEEE Transactions on Electron Devices, 1993). The heights and thicknesses come from the ``height`` lines of the kit's Magic technology file (met1 at 1.3761 um and 0.36 um thick, met2 at 2.0061 um and 0.36 um thick), with one dielectric constant of 3.9 for silicon dioxide. The estimate is the same at every corner, while Magic's coefficients change with the style.

The formulas hold over 0.3 <= W/H <= 10, 0.3 <= T/H <= 10 and 0.5 <= S/H <= 10, and the tolerance is 10% on every item. These are the range and the accuracy that implementations of the formulas quote. The papers' own texts were not read here. Every line set lies outside that range, with W/H of 0.102 on met1 and 0.070 on met2, T/H of 0.262 and 0.179, and S/H from 0.070 to 0.407. Each item is still compared with the 10% tolerance and marked as outside the range. The outer pair of a three-line set is not compared, because Magic gives it no coupling and the formula has no term for a pair with a line between.

The table below gives the 1000 um sets per um, from the ``.ci/run`` of commit 37cbfef. Coupling and total are those of line1 of the pair, and the middle line is line2 of the three-line set. Each error is Magic's figure relative to the estimate.

.. list-table::
   :header-rows: 1

   * - corner
     - layer
     - spacing
     - coupling, Magic and estimate
     - error
     - total of a pair's line, Magic and estimate
     - error
     - total of the middle line, Magic and estimate
     - error
   * - tt
     - met1
     - 0.14 um
     - 112.82 and 124.18 aF/um
     - -9.1%
     - 158.87 and 200.01 aF/um
     - -20.6%
     - 232.98 and 324.19 aF/um
     - -28.1%
   * - tt
     - met1
     - 0.28 um
     - 83.02 and 49.05 aF/um
     - +69.2%
     - 130.91 and 124.89 aF/um
     - +4.8%
     - 177.06 and 173.94 aF/um
     - +1.8%
   * - tt
     - met1
     - 0.56 um
     - 54.32 and 19.38 aF/um
     - +180.3%
     - 105.77 and 95.21 aF/um
     - +11.1%
     - 126.78 and 114.59 aF/um
     - +10.6%
   * - tt
     - met2
     - 0.14 um
     - 113.64 and 126.29 aF/um
     - -10.0%
     - 155.03 and 195.09 aF/um
     - -20.5%
     - 232.09 and 321.39 aF/um
     - -27.8%
   * - tt
     - met2
     - 0.28 um
     - 86.21 and 49.89 aF/um
     - +72.8%
     - 128.78 and 118.69 aF/um
     - +8.5%
     - 179.57 and 168.58 aF/um
     - +6.5%
   * - tt
     - met2
     - 0.56 um
     - 58.14 and 19.71 aF/um
     - +195.0%
     - 103.01 and 88.51 aF/um
     - +16.4%
     - 128.04 and 108.22 aF/um
     - +18.3%
   * - ss
     - met1
     - 0.14 um
     - 134.29 and 124.18 aF/um
     - +8.1%
     - 192.03 and 200.01 aF/um
     - -4.0%
     - 279.87 and 324.19 aF/um
     - -13.7%
   * - ss
     - met1
     - 0.28 um
     - 89.52 and 49.05 aF/um
     - +82.5%
     - 150.35 and 124.89 aF/um
     - +20.4%
     - 196.52 and 173.94 aF/um
     - +13.0%
   * - ss
     - met1
     - 0.56 um
     - 53.71 and 19.38 aF/um
     - +177.2%
     - 120.32 and 95.21 aF/um
     - +26.4%
     - 136.46 and 114.59 aF/um
     - +19.1%
   * - ss
     - met2
     - 0.14 um
     - 143.57 and 126.29 aF/um
     - +13.7%
     - 194.83 and 195.09 aF/um
     - -0.1%
     - 294.30 and 321.39 aF/um
     - -8.4%
   * - ss
     - met2
     - 0.28 um
     - 95.71 and 49.89 aF/um
     - +91.9%
     - 148.88 and 118.69 aF/um
     - +25.4%
     - 202.40 and 168.58 aF/um
     - +20.1%
   * - ss
     - met2
     - 0.56 um
     - 57.43 and 19.71 aF/um
     - +191.4%
     - 114.30 and 88.51 aF/um
     - +29.1%
     - 133.24 and 108.22 aF/um
     - +23.1%
   * - ff
     - met1
     - 0.14 um
     - 127.14 and 124.18 aF/um
     - +2.4%
     - 165.63 and 200.01 aF/um
     - -17.2%
     - 259.60 and 324.19 aF/um
     - -19.9%
   * - ff
     - met1
     - 0.28 um
     - 84.76 and 49.05 aF/um
     - +72.8%
     - 124.48 and 124.89 aF/um
     - -0.3%
     - 177.30 and 173.94 aF/um
     - +1.9%
   * - ff
     - met1
     - 0.56 um
     - 50.86 and 19.38 aF/um
     - +162.5%
     - 92.98 and 95.21 aF/um
     - -2.3%
     - 114.30 and 114.59 aF/um
     - -0.3%
   * - ff
     - met2
     - 0.14 um
     - 134.32 and 126.29 aF/um
     - +6.4%
     - 169.70 and 195.09 aF/um
     - -13.0%
     - 272.24 and 321.39 aF/um
     - -15.3%
   * - ff
     - met2
     - 0.28 um
     - 89.55 and 49.89 aF/um
     - +79.5%
     - 125.74 and 118.69 aF/um
     - +5.9%
     - 184.31 and 168.58 aF/um
     - +9.3%
   * - ff
     - met2
     - 0.56 um
     - 53.73 and 19.71 aF/um
     - +172.6%
     - 91.53 and 88.51 aF/um
     - +3.4%
     - 115.88 and 108.22 aF/um
     - +7.1%

Below 0.5 um the coupling formula's (S/H) to the power -1.34 falls far faster than the coupling of Magic's sidewall rule, so the estimate is too small by a factor of up to 2.95 at four times the minimum spacing. The total of a line with neighbours keeps the whole ground figure of a lone line, while Magic shields it, so the estimate is too large by up to 28% for the middle line at the minimum spacing. Of the 144 capacitance items a corner, 105 missed at tt, 108 at ss and 66 at ff. ``signoff/pending`` lists every miss under its set and corner with its error, and ``make lines`` fails when a miss is not listed with its error to a tenth of a percent or a listed item passes. The check still catches a gross fault, as section 3.8 shows.

3.6 Resistance check
--------------------

Each line's lumped resistance is compared with the sheet resistance of the corner's style times the squares, length over width. The sheet resistance comes from the ``resist`` line of met1 and met2 in the technology file's extract style, 0.125, 0.145 and 0.105 ohm a square at the nominal, hrhc and lrlc styles. The limit is 0.5 ohm, for the whole ohms that Magic writes, plus 0.1%. The extresist resistor is compared with the same sheet resistance over the length less one width, label centre to label centre, within 0.1%. In the ``.ci/run`` of commit 37cbfef every item met its limit. The largest lumped error was +0.41%, 104 ohm against 103.57 ohm on a 100 um line at ss, and the largest network error 0.0004%.

3.7 SPEF in OpenSTA
-------------------

``make lines`` writes a SPEF file of each set at each corner under ``build/extracted/CORNER/spef/``, with its ladder's resistors, ground capacitors and coupling capacitors, and a structural Verilog netlist that links every set's lines. Each line is driven by an inv_2 at its near end and loads an inv_2 at its far end, whose pins are the SPEF's connections. ``sta/read_spef.tcl`` reads the project's tt Liberty, the netlist and every SPEF of the corner in one OpenSTA 3.1.0 run. The run fails on any line of the log that starts with Error or Warning.

OpenSTA does not keep a coupling capacitor as coupling by default. It grounds it at full value at the node of the net under which it is listed and drops the other end. Each coupling capacitor is therefore written under both of its nets. The check then compares, for every net, OpenSTA's wire capacitance with the ladder's total and OpenSTA's rise and fall Elmore delays from the driver to the receiver with the ladder's own, within 0.1%. In the ``.ci/run`` of commit 37cbfef all 270 figures of each corner matched, the largest difference being 0.0004%. The tt Liberty links the SPEF of every corner, because no ss or ff Liberty is built yet.

3.8 Planted fault
-----------------

The fault "coupling capacitance off by 1000" is ``tests/faults/coupling_off_by_1000.patch``. It makes the reader take ``met1_2x300_s1``'s coupling 1000 times too large. Its [[fault]] entry runs ``vulpine lines --checks-only --corner tt met1_2x300_s1`` in signoff's patched copy, which fails with "met1_2x300_s1/tt/coupling/line1-line2 misses by +90754.1% and is not listed". That item passes unpatched, at -9.1%.

4 Characterisation
==================

4.1 Decks
---------

The sweep deck ``decks/delay_sweep.sp`` loads the device models and the extracted netlist once and then steps its points. Of the corner's section of libs.tech/combined/sky130.lib.spice it loads the section's parameters and its FET parameter and model files (``models_global.spice``, ``models_fet.spice`` and the ``parameters_*.spice`` files that they read), which the cells' transistors need, and leaves out the section's other devices. On this machine an a21oi_2 deck without runs loaded in 0.24 to 0.26 s that way, against 6.0 to 7.4 s with the whole section, in three probes of each during this work. The first run's ramp and load are written into the circuit, and each later run sets its own with ``alter`` on the ramp source's PWL and on the load capacitor, which spares the re-parse of the circuit that ``alterparam`` and ``reset`` cost on every run. ``tests/test_sweep_cells.py`` and ``tests/test_three_state_cells.py`` run batches of inv_2, buf_8 and of every arc kind of ebufn_4 both ways, with ``alter`` against one fresh circuit a point and with the FET files against the whole section, and hold every figure to 0.01 ps. In their runs during this work no figure moved in the fourth decimal of a picosecond. The switching input is a straight rail-to-rail ramp that lasts the table slew divided by 0.6, by the kit's thresholds (50% delay, 20% to 80% slew, derate 1.0). It is written as 16 equal straight segments, for the step control of section 4.4. The output carries a capacitor of the table load. Each batch has its own folder and one ngspice thread.

A three-state arc adds lines after the cell. An enable run starts the output at the other rail by ``.ic`` and holds it there through a switch while the data input takes its level, as in a bus handoff. A disable run ties the output to the other rail through a pull resistor of 10 kohm. Section 4.6 gives both measurements.

The pin capacitance deck ``decks/pin_capacitance.sp`` drives one pin through a full swing at each slew of the kit's index, with the smallest load on every other output. Section 4.5 gives how it measures each edge.

4.2 Measurement
---------------

Delay runs from the input's 50% crossing to the output's last 50% crossing in its final direction. Slew runs between the output's last 20% and 80% crossings in the final direction. A measurement fails when its crossing lies beyond 80% of the run. Such a point is rerun with a doubled settling time, at most four times in all, and a point that has not settled by then stops the run with an error that names its batch folder. Every other failed run or measurement is an error as well, never a default value.

Where several side states sensitise an arc, the table holds the largest delay over the states at each entry and, apart from it, the largest slew. A slew that followed the slowest state would step where two states' delays cross. Section 4.6 gives the side states of each cell.

4.3 Index points
----------------

Each input pin's timing groups to one output have an index of their own, which their side-state groups and their four tables share. It starts from the kit's own slew and load points of the cell at that corner. Each cell centre (the mean of two neighbouring slews and of two neighbouring loads) is simulated as well and compared with the table's bilinear value there. An interval whose centre misses half of the specification's bound (5% or 2 ps, whichever is larger) in any table of the pin's groups is split at its centre, and the round repeats up to four times for as long as any index of the cell still splits. A pin's index that splits nothing stays as it is. A cell whose final tables miss the full bound at any centre is left out of the Liberty file and listed by name with its error.

One index for the whole cell gave every pin the points that its worst pin needed. The ``when`` groups of one pin share its index, because Yosys's ABC, read in its source, merges the ``when`` groups of one arc only where their indexes agree and skips the others without a word. ebufn_4's enable and disable groups from TE_B share one index too. Every table names a template of its own size, because ABC stops on an assertion when a table's index differs in size from its template's, and ``make map`` reads every written file through ABC (section 4.9). The characterisation report gives each index's size and rounds under ``indexes``.

4.4 Time step and run length
----------------------------

Before the first round, every arc is run at the four corners of its kit index for both edges. These rough runs hold the whole ramp and a settling time that grows with load, with a longest step of a five-hundredth of the run. Their delays and output slews, interpolated bilinearly between the corners, give each later run of the arc its expected delay and its expected output edge, which is the expected slew divided by 0.6.

Every later run takes a longest step of one eightieth of its expected output edge, held between 0.1 ps and 10 ps. The ceiling serves buffers and muxes, whose first stage switches in tens of picoseconds while the output under a heavy load takes nanoseconds. A disable run of a three-state output takes a tenth of that step, because its delay ends once the released output has left its level by a tenth of the supply, early in an edge that the pull resistor makes slow (section 4.6). The 16 corners of the input ramp are ngspice breakpoints, at which ngspice shortens its step, so the ramp is resolved without holding the step short over the whole run. A delay run is long enough that its expected output crossing falls within 80% of it, plus a settling time of twice the expected output edge, and so it may end before a slow input ramp does. A disable run's settling time is twice the tenth of the released edge that its delay spans, since the run ends soon after the departure and measures no slew. Only the rough runs measure the released edge, whose expected length sets the step of the later disable runs. A pin capacitance run holds the input's far slew threshold in the same way. A run that still ends too early is rerun as section 4.2 says.

Batches go to the pool longest first, by their count of time steps at the longest step, and each request's points are dealt to its batches in turn, so that a round does not end on one batch of slow points.

``tests/test_sweep_cells.py`` halves the step at the fastest and the slowest corner of the kit index of inv_2 and of buf_8, for both edges, and fails when a delay or slew moves by more than 0.1 ps or 0.1%, whichever is larger. In its run at commit cdc9338 the largest move was 0.04 of that limit on inv_2 (a slew, +0.030 ps) and 0.02 of it on buf_8 (a slew, +0.002 ps). ``tests/test_three_state_cells.py`` halves the step of both disable arcs of ebufn_4 at the fastest corner, at the fastest slew with the next to largest load, and at the slowest corner. In its run at commit cdc9338 the largest move was 0.08 of the limit (a slew, -0.015 ps).

``bench/step_rule.py`` runs the whole kit grid of the cells that it is given, the sample's by default, under several step rules and compares each with a reference run at an eighth of the project's step. The ngspice rules give the longest step as a share of the run, which is what ngspice's own step control does with that print step, on the project's run lengths. The fixed rule is the one that this section replaces, on its own run lengths. The table below gives two runs of it on 2026-12-20 on inv_2 and buf_8 (7 slews by 7 loads, both edges, 196 runs), at commits 447ef18 and 420e2bf, whose step rules are the same, with the ceiling of 20 ps that the step had then, each on four cores with ``VULPINE_JOBS=4``. Time points are those that ngspice wrote, and both runs wrote the same counts and differences. Batch seconds add up each batch's time, 4 batches a rule, each of which loads the models once. The last column gives the largest difference from the reference as a share of the limit of 0.1 ps or 0.1%.

.. list-table::
   :header-rows: 1

   * - rule
     - time points
     - batch seconds, 447ef18
     - batch seconds, 420e2bf
     - largest difference
   * - reference, an eighth of the step
     - 1,420,431
     - 140.4
     - 172.2
     - (reference)
   * - the project's step
     - 188,273
     - 37.2
     - 61.1
     - 0.32, a buf_8 delay at 10 ps and 1077 fF
   * - half the project's step
     - 364,113
     - 54.5
     - 87.2
     - 0.17, a buf_8 delay at 5 ns and 50 fF
   * - fixed 2 ps, the earlier rule
     - 578,001
     - 81.2
     - 121.9
     - 1.09, an inv_2 slew at 53 ps and 0.5 fF
   * - ngspice, a 500th of the run
     - 110,174
     - 36.9
     - 52.1
     - 2.74, a buf_8 slew at 5 ns and 0.5 fF
   * - ngspice, a 2000th of the run
     - 403,726
     - 64.7
     - 81.1
     - 0.21, a buf_8 slew at 5 ns and 10.8 fF
   * - ngspice, an 8000th of the run
     - 1,579,578
     - 147.2
     - 171.7
     - 0.35, a buf_8 delay at 5 ns and 0.5 fF

The earlier fixed rule misses the limit against the reference. ngspice's own step control meets it from a 2000th of the run, with 2.1 times the project's time points and 1.3 to 1.7 times its batch seconds in these two runs. The reference has a finite step as well, so differences below about a third of the limit do not rank the finer rules.

The same bench on the four cells that this release adds found two misses of the rule with the ceiling of 20 ps, in runs at commit d8260d7 on four cores each. A disable delay of ebufn_4 took its step from the whole released edge, and at a 10 ps slew and 84.9 fF it lay 1.50 ps from the reference, 9.9 times the limit. mux2_1's S to X delay with A0 high and A1 low, at a 10 ps slew and 173 fF, lay 1.55 ps from it, 1.7 times the limit. The disable step now spans a tenth of the edge and the ceiling is 10 ps. The table below gives the bench on nand3_1, a21oi_2, mux2_1 and ebufn_4 at commit cdc9338, on eight cores with ``VULPINE_JOBS=8``.

.. list-table::
   :header-rows: 1

   * - rule
     - time points
     - batch seconds
     - largest difference
   * - reference, an eighth of the step
     - 10,206,482
     - 1365.4
     - (reference)
   * - the project's step
     - 1,370,695
     - 380.7
     - 0.68, an a21oi_2 delay at 1.5 ns and 1.3 fF
   * - half the project's step
     - 2,631,043
     - 637.5
     - 0.38, an a21oi_2 delay at 1.5 ns and 0.5 fF
   * - fixed 2 ps, the earlier rule
     - 3,617,548
     - 702.5
     - 0.71, a mux2_1 slew at 122 ps and 0.5 fF
   * - ngspice, a 500th of the run
     - 939,418
     - 343.2
     - 4.80, an ebufn_4 disable delay at 10 ps and 224.9 fF
   * - ngspice, a 2000th of the run
     - 3,433,609
     - 482.1
     - 0.38, an a21oi_2 delay at 1.5 ns and 0.5 fF
   * - ngspice, an 8000th of the run
     - 13,428,112
     - 1541.3
     - 0.31, an a21oi_2 slew at 651 ps and 1.3 fF

4.5 Pin capacitance
-------------------

An input pin's ``rise_capacitance`` and ``fall_capacitance`` are the plain capacitors that give a stated library driver the same 50% delay as the real pin, for each edge, because that is the load that a driver's delay calculation needs. The driver is sky130_fd_sc_hd__inv_2 as Magic extracted it at the corner, driven by the straight ramp of the sweeps at each slew of its kit index. A rising pin is the driver's rising output, so the driver's input falls. Each figure is the largest over the pin's sensitising side states, with the cell's other outputs on the least external load of its kit index. ``vulpine/kit.toml`` names the driver.

Every run drives the pins of all the cells being characterised and 13 plain capacitors at once, from 0.5 fF to 32 fF at two a doubling, each load behind its own copy of the driver and all of them fed by one input source. The pins and the capacitors thus share one input waveform and the time points of one run. The capacitor at the pin's delay is read off the capacitors' delays by monotone cubic interpolation in the delay. A delay that the capacitors do not bracket, or capacitors whose delays do not grow, stop the run with an error. Each run holds the whole ramp and a further 0.5 ns, with a longest step of a fiftieth of the ramp held between 0.5 ps and 2 ps. The runs take the seven slews of the driver's index before any index is refined, in ``build/runs/CORNER/pins/``.

``rise_capacitance`` and ``fall_capacitance`` are stated at the middle slew of the driver's index, 122.5 ps at tt, and ``capacitance`` is the mean of the two. No pin states a range, as the kit's pins state none. OpenSTA 3.1.0 does not read the stated figures where a range is given. It loads a driver with the range's upper end in max analysis and its lower end in min analysis. On the Liberty of the ``.ci/run`` of commit abd7d6a, which stated ranges over the driver's slews, an inv_2 driving inv_2 A at a 122.5 ps slew carried 4.686 fF rising and 3.816 fF falling in max analysis and 3.988 fF and 3.575 fF in min, against the stated 4.180 fF and 3.700 fF. The figures at the driver's other slews, with their least and largest, stay in the characterisation report under ``pin_capacitance_pf``. ``tests/test_dcalc.py`` holds that OpenSTA loads a driver with the stated figure of a made-up pin in max and min analysis, and the reader refuses a file whose pin states a range. ebufn_4's Z is measured in the same way with its driver off (section 4.7).

The table below gives the figures of inv_2 A and buf_8 A at each slew of the driver, from the ``.ci/run`` of commit c2ee8fd.

.. list-table::
   :header-rows: 1

   * - driver slew
     - inv_2 A rise
     - inv_2 A fall
     - buf_8 A rise
     - buf_8 A fall
   * - 10 ps
     - 3.988 fF
     - 3.575 fF
     - 6.341 fF
     - 5.573 fF
   * - 23.05 ps
     - 4.002 fF
     - 3.589 fF
     - 6.347 fF
     - 5.580 fF
   * - 53.13 ps
     - 4.035 fF
     - 3.653 fF
     - 6.363 fF
     - 5.616 fF
   * - 122.5 ps (middle, stated)
     - 4.180 fF
     - 3.700 fF
     - 6.420 fF
     - 5.655 fF
   * - 282.3 ps
     - 4.346 fF
     - 3.741 fF
     - 6.511 fF
     - 5.692 fF
   * - 650.7 ps
     - 4.514 fF
     - 3.778 fF
     - 6.619 fF
     - 5.728 fF
   * - 1500 ps
     - 4.686 fF
     - 3.816 fF
     - 6.780 fF
     - 5.769 fF

The table below compares every stated pin of that run with the charge between the input's 20% and 80% crossings, which the file stated before this method (the ``.ci/run`` of commit cdc9338), and with the kit's figures. The charge figure lay above the delay-equivalent one on every input edge but TE_B's rising one, by 0.03 to 1.52 fF, which lengthens a driver's delay by its resistance times the difference. On Z, with the driver off, it lay 1.2 to 1.7 fF below.

.. list-table::
   :header-rows: 1

   * - pin
     - delay-equivalent, rise and fall
     - charge between thresholds
     - kit
   * - inv_2 A
     - 4.180, 3.700 fF
     - 5.241, 4.548 fF
     - 4.642, 4.276 fF
   * - buf_8 A
     - 6.420, 5.655 fF
     - 7.700, 6.489 fF
     - 7.337, 6.676 fF
   * - nand3_1 A
     - 2.145, 1.883 fF
     - 2.285, 2.253 fF
     - 2.350, 2.253 fF
   * - nand3_1 B
     - 2.201, 1.975 fF
     - 2.416, 2.272 fF
     - 2.480, 2.311 fF
   * - nand3_1 C
     - 2.208, 1.988 fF
     - 2.454, 2.186 fF
     - 2.463, 2.247 fF
   * - a21oi_2 A1
     - 4.215, 3.700 fF
     - 4.441, 4.120 fF
     - 4.606, 4.279 fF
   * - a21oi_2 A2
     - 4.600, 4.098 fF
     - 5.066, 4.573 fF
     - 5.052, 4.609 fF
   * - a21oi_2 B1
     - 4.179, 3.760 fF
     - 5.479, 4.260 fF
     - 4.707, 4.119 fF
   * - mux2_1 A0
     - 1.549, 1.524 fF
     - 1.650, 1.555 fF
     - 1.611, 1.505 fF
   * - mux2_1 A1
     - 1.779, 1.757 fF
     - 1.971, 1.810 fF
     - 1.964, 1.805 fF
   * - mux2_1 S
     - 3.238, 3.211 fF
     - 4.016, 3.411 fF
     - 3.520, 3.285 fF
   * - ebufn_4 A
     - 2.342, 2.083 fF
     - 2.479, 2.269 fF
     - 2.601, 2.373 fF
   * - ebufn_4 TE_B
     - 7.516, 5.108 fF
     - 7.077, 6.631 fF
     - 7.476, 6.259 fF
   * - ebufn_4 Z
     - 9.625, 10.355 fF
     - 8.421, 8.686 fF
     - 5.204, 5.204 fF

ebufn_4's Z states 9.625 fF rising with A low and 10.355 fF falling with A high. With A high a rising Z sees only 4.149 fF, and with A low a falling Z only 4.058 fF (``tests/test_three_state_cells.py`` in its run at commit 79310af), because the node between the off transistors of the output stack follows Z in one state and not in the other. The kit states 5.204 fF for both edges.

``tests/test_pin_capacitance.py`` drives a plain 5 fF capacitor that stands in for a pin, and the search returned 4.99973 fF rising and 5.00067 fF falling in its run at commit 5faa233. It holds both to 0.1%. A run with 57 capacitors at eight a doubling and a longest step of 0.05 ps, over 13 pin states of inv_2, buf_8, ebufn_4 and mux2_1 at three driver slews, moved no figure by more than 0.085% from this method (Z with A low, rising, at 122.5 ps). That run was a probe on this machine during this work, with the capacitors and step changed in a copy of the code.

The stated figure is compared with a second simulation in ``tests/test_sweep_cells.py`` and ``tests/test_three_state_cells.py``. A deck of ngspice ``meas`` statements drives each real pin and its stated capacitor from two copies of the driver at its middle slew, and the two delays must agree within 2% of the driver's delay. The table below gives the run of both at commit 79310af.

.. list-table::
   :header-rows: 1

   * - pin, state and edge
     - stated
     - delay into the pin
     - delay into the capacitor
   * - inv_2 A, rise
     - 4.180 fF
     - 82.044 ps
     - 82.057 ps
   * - inv_2 A, fall
     - 3.700 fF
     - 40.547 ps
     - 40.557 ps
   * - buf_8 A, rise
     - 6.420 fF
     - 92.764 ps
     - 92.770 ps
   * - buf_8 A, fall
     - 5.655 fF
     - 47.972 ps
     - 47.984 ps
   * - ebufn_4 TE_B, A low, rise
     - 7.436 fF
     - 97.117 ps
     - 97.119 ps
   * - ebufn_4 TE_B, A high, fall
     - 5.108 fF
     - 46.014 ps
     - 46.020 ps
   * - ebufn_4 Z off, A low, rise
     - 9.625 fF
     - 105.664 ps
     - 105.632 ps
   * - ebufn_4 Z off, A high, fall
     - 10.355 fF
     - 62.361 ps
     - 62.348 ps

The falling edge of inv_2 A, a listed miss of the charge definition, now agrees. A swapped edge would fail this test. inv_2 A's two figures lie 0.48 fF apart, and in a probe during this work the driver's rising delay grew by 1.05 ps from 4.0 fF to 4.2 fF, so the swap would move it by about 2.5 ps, where the test allows 1.6 ps.

signoff compares a pin's capacitance only roughly, as the charge over the whole swing within a factor of 1.35. ebufn_4's TE_B falls at 5.108 fF against 7.018 to 7.158 fF of charge in signoff's arcs check of the ``.ci/run`` of commit c2ee8fd, past that factor, because TE_B takes charge after the driver's 50% point as the output stack switches. ``signoff/vulpine.toml`` declares the different definition under ``[models] differs`` with that reason, and the chain test above covers TE_B for both edges and both side states. Every other input met signoff's factor.

4.6 Side states and arc kinds
-----------------------------

Each input-to-output arc runs under every side state that sensitises it, that is, every level of the function's other inputs under which the input switches the output. Inputs that the function does not read take levels that keep a three-state output enabled. The table below gives the states of the cells of this release that have more than one input.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - side states
   * - nand2_1
     - A and B to Y
     - the other input high
   * - nand3_1
     - A, B and C to Y
     - the other two inputs high
   * - a21oi_2
     - A1 to Y, A2 to Y
     - the other input of the pair high, B1 low
   * - a21oi_2
     - B1 to Y
     - A1 and A2 at 00, 01 and 10
   * - mux2_1
     - A0 to X
     - S low, A1 low or high
   * - mux2_1
     - A1 to X
     - S high, A0 low or high
   * - mux2_1
     - S to X
     - A0 high with A1 low, and A0 low with A1 high
   * - ebufn_4
     - A to Z
     - TE_B low
   * - ebufn_4
     - TE_B to Z
     - A low or high

A timing group without a ``when`` condition states the largest delay and the largest slew over its states at each entry (section 4.2). The characterisation report gives, for each group of two or more states, its states and, for each of its four tables, the number of the state that sets each entry, one row a slew.

mux2_1's S arc is non-unate. Under A0 high with A1 low, X falls when S rises, and under the reverse X rises. The Liberty file states the arc as two timing groups with ``when`` and ``sdf_cond``, a negative_unate group under ``A0&!A1`` and a positive_unate group under ``!A0&A1``. A probe on this machine wrote the arc both ways, once as these two groups and once as a single non_unate group, and OpenSTA 3.1.0 and signoff read both with no complaint. The conditional groups were chosen because each holds its own state's delay and slew. A single non_unate group holds the worse of the two states at each entry, lets static timing pair either edge of S with either edge of X, and in that probe signoff's slew and delay items for one entry named different states. signoff simulates each conditional group under its own state.

ebufn_4's A to Z arc runs with TE_B low. TE_B to Z is written as a ``three_state_enable`` group (negative_unate, TE_B falling) and a ``three_state_disable`` group (positive_unate, TE_B rising), as the kit's own Liberty file names them, and Z carries ``three_state : "TE_B"``. Both groups take cell_rise from the runs with A high for an enable and A low for a disable, and cell_fall from the others, as Liberty's timing types define them (Z to 1 and Z to 0 for an enable, 0 to Z and 1 to Z for a disable).

An enable run plays a bus handoff. The output starts at the other rail and a 1 kohm switch holds it there while A moves from the other level to its own, 1 ns before TE_B starts to fall. The switch lets go 0.1 ns before that edge. Delay and slew are then measured as for any other arc. The handoff matters because the node between the TE_B and A transistors of the output stack keeps charge. On a 466.5 ps input slew and a 5.7 fF load, that node stood at 0.478 V in the operating point of an output held at 0 V for good, and the output's slew was 100.2 ps. After the handoff it stood near 0.83 V and the slew was 106.3 ps, while the delay fell from 214.4 ps to 205.2 ps. Those probe runs were made on this machine during this work. The earlier build, which started the output at the other rail by ``.ic`` alone, missed signoff's slew at that point by 5.2% (105.7 ps in signoff's run, against a bound of 5.29 ps).

The disable delay is the output's departure from its driven level into a stated pull load. Z carries the table's load capacitance and a 10 kohm pull resistor to the other rail. The delay runs from TE_B's 50% crossing to the time at which Z has left the level that it held before the edge by 10% of the supply. With A low, Z is held near 0 V and departs upward, which gives cell_rise. With A high it departs downward, which gives cell_fall. The pull resistor holds Z off the rail before the edge (0.125 V with A low and 1.417 V with A high at tt), so the departure is measured from the held level. The delay includes the time that the pull resistor takes to move the load by 10% of the supply, so it grows with the load. Some entries at slow slews are negative, because the output leaves its level before TE_B reaches 50%.

The disable group states scalar zero rise and fall transitions, as the kit does, because a released output drives no edge. OpenSTA 3.1.0 warns of a disable group without transitions, and in max analysis it takes the largest slew of every arc into a pin. A disable group that stated the released edge into its pull load therefore set the slew of every path through Z. On the Liberty of the ``.ci/run`` of commit c2ee8fd, with a 100 ps input slew and 20 fF on Z, a path from A through Z into an inv_2 carried 415.3 ps of falling slew at the inv_2, where min analysis, which took the A to Z arc, gave 62.4 ps. The rough runs still measure the released edge, whose expected length sets the step and length of each later disable run (section 4.4), but no table states it and the refinement does not split an interval for it. The writer refuses a disable group with transition tables, and the reader refuses one whose transitions are not a scalar zero.

signoff does not simulate ``three_state_disable`` groups (its arcs check notes "entry types that are not simulated: three_state_disable"), and it does not compare an output pin's capacitance. ``make dcalc`` (section 4.7) and the path tests of section 4.8 are therefore the project's own checks of the disable group. ``tests/test_three_state_cells.py`` also checks the disable figures and Z's capacitance at one point, a 100 ps slew and a 20 fF load, against second ngspice decks that measure the same quantities with ngspice's own ``meas`` statements. The table below gives its run at commit cdc9338, when Z's capacitance was still the charge between thresholds. Section 4.5 gives the chain that checks Z's capacitance since then.

.. list-table::
   :header-rows: 1

   * - figure
     - sweep
     - second deck
   * - disable delay, A low (cell_rise)
     - 101.959 ps
     - 101.962 ps
   * - disable delay, A high (cell_fall)
     - 28.826 ps
     - 28.831 ps
   * - disable slew, A low
     - 376.943 ps
     - 376.950 ps
   * - disable slew, A high
     - 361.983 ps
     - 361.989 ps
   * - enable delay, A high, after the handoff
     - 159.252 ps
     - 159.244 ps
   * - Z capacitance with TE_B high and A low, rising
     - 8.4391 fF
     - 8.4399 fF
   * - Z capacitance with TE_B high and A low, falling
     - 8.2971 fF
     - 8.2960 fF

The test holds the delays and slews to 0.5 ps or 0.5%, and held the charge figure of Z to 1%. The disable slews in the table above are the sweep's measure of the released edge, which sets the step of the disable runs and which the Liberty file does not state. The disable slew also agrees with a hand calculation. Once the driver is off, Z charges through the pull resistor, and its 20% to 80% edge takes R C ln 4, which is 394 ps for 10 kohm on the 20 fF load plus Z's own 8.4 fF of charge, against 377 ps simulated with A low. Z's own capacitance is not constant over the swing, which accounts for the rest.

Z's capacitance is measured with the driver off (TE_B high), for A low and A high, in the same way as an input pin's (section 4.5), and the larger of each edge is stated on the output pin. Section 4.7 gives what that figure does to Z's tables.

4.7 Load index of a three-state output
--------------------------------------

OpenSTA adds a three-state output's own capacitance to the net's load before it reads the output's tables. It adds ``rise_capacitance`` for a rising output edge, and for a disable arc that leaves 0, and ``fall_capacitance`` for a falling one. Where the pin states ``rise_capacitance_range`` and ``fall_capacitance_range``, it adds the range's upper figure in max analysis and its lower figure in min analysis. A probe with OpenSTA 3.1.0 on copies of the kit's Liberty, with such attributes set on ebufn_4's Z, showed each of these on this machine during this work.

Every table of such a pin is therefore indexed by the total load, the external capacitor plus the pin's stated capacitance for the table's edge, and each run has the external capacitor alone. The kit's own ebufn_4 tables follow the same convention, and their first load point is 0.5 fF plus Z's stated 5.204 fF. The index starts from the kit's. Its loads less the kit's Z capacitance give the external loads, and these are moved up by the larger of this file's two stated figures, so that no run has less than the kit's least external load. Z states its two figures with no range, because with a range OpenSTA would read the tables at another total load in each analysis. ``max_capacitance`` is the index's last total load. The report's ``load_index_holds_pf`` gives the two figures that a cell's index holds.

In the ``.ci/run`` of commit c2ee8fd Z stated 9.625 fF rising and 10.355 fF falling (section 4.5), and ebufn_4's loads ran from 10.855 fF to 230.091 fF. A rising run at the first load point had 1.230 fF on Z and a falling one 0.500 fF.

signoff's arcs check drives a table's load value as an external capacitor, so it cannot judge these tables. In that run it failed 7 of ebufn_4's delay items by -5.3% to -29.5% and 8 of its slew items by -6.9% to -37.5%, all of A to Z and of the enable group. They stand in ``signoff/pending`` under two rows whose reasons start with 'tool:' and say so, which signoff accepts with the verdict SIGNOFF OPEN. Those rows hold only while signoff drives the load that way.

``make dcalc`` stands in for them, and ``.ci/run`` fails when any of its figures misses. For every timing group of each cell whose output states a capacitance, which today is ebufn_4 alone, and for each output edge, it reads OpenSTA's delay and slew with ``report_dcalc`` on a one-cell netlist with ``set_input_transition`` on the related input and ``set_load`` on Z. It does so at the middle grid point, at a point 0.3 into the interval above it in both axes, and at a point 0.7 into the last interval of both axes. ngspice runs the same arc on the same external load, with the largest figure over the group's side states as the table holds it, and each figure must meet the specification's 5% or 2 ps. The check also fails when OpenSTA reads a table at any total load other than the point's, which is how a range or a wrong index shows. A disable group's delays are compared in the same way, and its slews must read zero in OpenSTA, since no run could check a slew that the group does not state. It writes ``build/lib/tt/dcalc.json`` and prints a line a figure. ``tests/test_dcalc.py`` compares OpenSTA's lookup with a hand bilinear calculation on a small made-up cell, with 3 fF rising and 5 fF falling on its three-state output.

Before this index, on a sample built with the code of commit 9a480b7 during this work, the check stopped at its first figure, because OpenSTA read the A to Z rising table at 35.661 fF where the index point was 34.106 fF, the upper end of Z's range in place of its stated figure. On a copy of that file without Z's ranges, 21 of its 36 figures missed. The A to Z rising delay at the grid point read 326.30 ps against 292.47 ps in ngspice, with 14.62 ps allowed, and the disable slews lay about 117 ps above ngspice.

4.8 Three-state outputs in static timing
----------------------------------------

Zero disable transitions become the smallest slew into a bus net in OpenSTA's min analysis. In a probe of the plan's review, two of the kit's ebufn_4 on one net gave the next inv_2 a min slew of 0 ps and a falling delay of 15.2 ps, against 40.5 ps in max analysis. Every OpenSTA run of the project that times paths or writes SDF therefore sources ``sta/three_state.tcl`` after ``link_design`` and calls ``disable_three_state_disable``, which applies ``set_disable_timing`` to every edge of the design whose role is three-state disable. Users who time paths with this library should do the same. ``make dcalc`` reads the disable arcs one cell at a time and keeps them.

``tests/test_dcalc.py`` holds this on a made-up three-state cell in OpenSTA 3.1.0. With the edges disabled, a path from A through Z into an inverter carries the data arc's slew, by a hand bilinear calculation, in both max and min analysis. Two such cells on one net give the inverter's input the least and the largest slew of their data and enable arcs, with the enable tables set faster and slower than the data arc's in turn. With the edges left in, min analysis gives that input a slew of zero. ``tests/test_arc_kinds.py`` runs the same path through the ebufn_4 view that the characterisation writes.

4.9 Mapping
-----------

Yosys's ABC maps onto a Liberty only when it holds a two-input AND, NAND, OR or NOR gate, and none of the six cells of the specification is one. sky130_fd_sc_hd__nand2_1 therefore joins every written library as its seventh cell. It is extracted at every corner and characterised with the other cells. In a run of ``python -m vulpine map`` during this work on a copy of a seven-cell tt Liberty without nand2_1, ``abc -liberty`` stopped on the assertion in ``Nf_ManCutMatch`` (giaNf.c, line 1330), and the same file with nand2_1 mapped the design below onto one a21oi_2, one mux2_1 and one nand2_1.

``make map`` maps ``sta/map_check.v``, an and-or-invert, a 2-to-1 mux and a two-input NAND path, onto the Liberty of each corner of the sample. ``sta/map.ys`` runs ``read_liberty -lib``, ``synth -noabc`` and ``abc -liberty`` with ABC's default script less ``scorr`` and ``dretime``, because those sequential steps leave a combinational network as it is and ``scorr`` warns on every one. The step fails on any warning or error of Yosys or ABC. It also fails when ABC passes over a cell of the library other than a three-state one, which ABC does without a warning and records only in its count of the library's cells (a cell without a function, for example, or a sequential one), since the design would then be mapped onto the other cells without a word. ebufn_4 is the one cell passed over in the sample. OpenSTA then reads the mapped netlist with the same Liberty, and the step fails when an input pin of a mapped instance has no timing arc to its output, because ABC maps a cell by its function even where a timing group is missing, and OpenSTA then times no path through that pin without a word. It writes ``build/lib/CORNER/mapping.json`` and keeps its scripts and logs in ``build/lib/CORNER/map/``. A corner that misses nand2_1 fails the step and CI. ``tests/test_mapping.py`` maps a made-up library of an inverter, a buffer, a two-input NAND, an and-or-invert and a mux, fails on a made-up library without a two-input gate (``tests/cases/no_two_input_gate.lib``), fails on the made-up library with the NAND's B to Y group removed, naming the instance, the cell and the pin, and fails on the made-up library with the mux's function removed, which ABC passes over and still maps the design around.

Yosys keeps a cache of the libraries that it reads under its temporary folder, keyed by the file's path, and trusts an entry no older than the file to the second, so the script turns that cache off. In probes on this machine during this work ABC hung where TERM was unset and the temporary folder's path was 36 characters or longer, so each run gets a short temporary folder of its own.

5 Results at tt
===============

The figures in this section come from the ``.ci/run`` of commit e2798fe on a clean clone, held to two cores with ``taskset -c 4,5`` and run with an empty HOME, on 2026-12-21, while the benchmark of section 8 ran on four other cores. The worst arcs of section 5.3 were read from that run's signoff report by ``vulpine.report.arcs``. The ``.ci/run`` of commit 510b57d, before each input pin had an index of its own, gave the figures that this section names as the earlier run.

5.1 Tables
----------

The table below gives the index of each input pin to the output after refinement, the rounds that it took, and each cell's worst cell centre as a share of the bound there.

.. list-table::
   :header-rows: 1

   * - cell
     - index (slews by loads) and rounds
     - centres checked
     - worst centre
   * - sky130_fd_sc_hd__inv_2
     - A 14 by 18 in 3
     - 884
     - rise_transition 0.76 ps of 2.0 ps allowed, at 38.1 ps and 2.56 fF
   * - sky130_fd_sc_hd__buf_8
     - A 13 by 19 in 3
     - 864
     - fall_transition 6.0 ps of 14.1 ps allowed, at 3.79 ns and 443 fF
   * - sky130_fd_sc_hd__nand2_1
     - A 11 by 13, B 11 by 12, each in 2
     - 920
     - cell_fall 1.31 ps of 2.77 ps allowed, at 863 ps and 0.70 fF
   * - sky130_fd_sc_hd__nand3_1
     - A 11 by 13, B and C 11 by 12, each in 2
     - 1360
     - rise_transition 23.1 ps of 56.2 ps allowed, at 1.29 ns and 101.7 fF
   * - sky130_fd_sc_hd__a21oi_2
     - A1 11 by 13 and A2 10 by 13, each in 2, B1 13 by 19 in 3
     - 1776
     - cell_fall 3.2 ps of 8.2 ps allowed, at 374 ps and 27.8 fF
   * - sky130_fd_sc_hd__mux2_1
     - A0, S and A1 9 by 10, each in 2
     - 1152
     - cell_rise 2.95 ps of 8.2 ps allowed, at 202 ps and 0.71 fF
   * - sky130_fd_sc_hd__ebufn_4
     - A 8 by 10 in 2, TE_B 13 by 16 in 3
     - 1332
     - cell_rise 4.76 ps of 10.3 ps allowed, at 467 ps and 11.1 fF of total load

In the earlier run every pin of a cell took the cell's largest index here, and the cells checked 9692 centres against 8288 now. The indices and worst centres of inv_2 and buf_8 are those of the fixed-step build (commit 63e5cb7). Its delay and slew tables and this run's differ by at most 0.35 ps at any entry. ebufn_4's disable group states no transition table, so the refinement no longer splits intervals for the released edge.

The pin capacitances of this run's file are those of section 4.5's comparison, stated at the middle slew of the pin driver's index, 122.5 ps.

5.2 Side states
---------------

For a21oi_2's B1 arc the state with A1 high and A2 low set every entry of all four tables. For mux2_1's A0 arc the state with A1 low gave the largest rising delay at the light loads and the state with A1 high at the heavy ones, 35 and 55 of the 90 entries, while the largest rising slew came the other way round at those corners. mux2_1's A1 arc splits in the same way. This crossing is the case of section 4.2, in which a slew that followed the slowest state would step.

5.3 Sign-off
------------

signoff's arcs check simulated each arc again at one grid point and one cell centre, under each side state, and passed 114 of its 128 items, all 16 of nand2_1's among them. The 14 that it failed are ebufn_4's delay and slew items of A to Z and of the enable group, which it drives at the table's total load as an external capacitor (section 4.7). They stand under the two 'tool:' rows of ``signoff/pending``, so signoff's verdict was SIGNOFF OPEN. It did not compare pin capacitance, which ``signoff/vulpine.toml`` declares as a different definition (section 4.5), and it noted "entry types that are not simulated: three_state_disable". signoff also planted the faults of sections 3.8 and 6.6 and found both caught. The table below gives each cell's arc furthest from the largest ngspice figure over its side states, and for ebufn_4 the figure of ``make dcalc`` furthest from its bound.

.. list-table::
   :header-rows: 1

   * - cell
     - worst arc
     - table
     - ngspice
     - error
   * - sky130_fd_sc_hd__inv_2
     - slew A to Y, fall, between grid points
     - 12.95 ps
     - 12.67 ps
     - +2.19% (0.28 ps, within 2 ps)
   * - sky130_fd_sc_hd__buf_8
     - slew A to X, rise, between grid points
     - 133.6 ps
     - 134.6 ps
     - -0.74%
   * - sky130_fd_sc_hd__nand2_1
     - delay A to Y, fall, between grid points
     - 85.44 ps
     - 87.26 ps
     - -2.09%
   * - sky130_fd_sc_hd__nand3_1
     - slew B to Y, rise
     - 65.57 ps
     - 65.90 ps
     - -0.50%
   * - sky130_fd_sc_hd__a21oi_2
     - delay A1 to Y, fall, between grid points
     - 84.24 ps
     - 85.19 ps
     - -1.11%
   * - sky130_fd_sc_hd__mux2_1
     - slew A0 to X, fall, between grid points
     - 131.0 ps
     - 132.9 ps
     - -1.41%
   * - sky130_fd_sc_hd__ebufn_4
     - ``make dcalc``, delay A to Z, rise, 0.3 into an interval
     - 223.38 ps
     - 227.49 ps
     - 4.11 ps of 11.37 ps allowed

``make dcalc`` met the bound with all 30 of its figures, and the one above lay furthest from it, at 0.36 of the bound, on A to Z's index of 8 slews by 10 loads. In the earlier run, on ebufn_4's one index of 13 by 16, the furthest lay at 0.21 of the bound. The six disable slews read zero in OpenSTA, as the file states them.

The median error of the delay and slew tables against the kit's tt tables was 7.77% over 9312 entries, against a bound of 10% for extracted netlists (figure ``kit_median_error_tt_extracted_pct`` of signoff's report.json). By cell the medians, read from signoff's ``models/reference.tt.csv``, were 3.30% for a21oi_2, 5.93% for buf_8, 6.72% for inv_2, 8.77% for nand2_1 over its 1100 entries, 9.00% for mux2_1, 9.26% for nand3_1 and 19.65% for ebufn_4, which lay furthest. In the earlier run the median was 7.62% over 10,820 entries and nand2_1's 8.77% over 1144. Without nand2_1 it was 7.51% over 9676 entries in the run of commit 79310af. ebufn_4's median was 12.21% in the run of commit cdc9338. Both files now index Z's tables by the total load, but the kit's holds Z's 5.204 fF and this one 9.625 fF rising and 10.355 fF falling, so at one index point the kit's runs had an external load 4.4 to 5.2 fF larger. signoff compared no disable table with the kit's. Its logic and liberty checks passed for all seven cells. Its lock check was not applicable in that clone, because the clone had no shared lock folder beside it.

``make map`` mapped the design of section 4.9 onto one a21oi_2, one mux2_1 and one nand2_1, with no warning from Yosys or ABC, and OpenSTA found a timing arc from each of the 8 mapped input pins.

6 Wire models
=============

Each line set's ladder is swept in ngspice as a multiport and fitted by the project's own relaxed Vector Fitting with common poles. ``make sweep`` writes the samples and ``make fit`` the models. The figures in this section come from the ``.ci/run`` of commit 303b286 on a clean clone, held to two cores and run with an empty HOME, on 2026-12-21, except where a paragraph names another run. Its fits were the same, net for net and to the last digit, as those of a run of ``make sweep`` and ``make fit`` on the working build of that code.

6.1 Admittance sweep
--------------------

Every line end is a port, so a two-line set is a 4-port and a three-line set a 6-port. The deck ``decks/admittance_sweep.sp`` holds the set's ladder subcircuit (section 3.4) and one voltage source a port at 0 V. Its control block sets the AC magnitude of one source to 1 V and of the others to 0 with ``alter``, runs ``ac dec 20 1e+06 1e+12`` and writes the port currents, once for each port. Column j of Y(jw) is the current into each port with port j driven, so one ngspice process gives every column of one net. The sweep has 121 frequencies from 1 MHz to 1 THz. A run fails when ngspice's frequencies differ from these by more than 1e-9 relative, when a value is not finite, or when Y differs from its transpose by more than 1e-6 of its largest element.

Every fourth frequency, from the third on (points 2, 6, ..., 118), is held back from the fit and chooses the order, so both band edges stay in the fit. That holds back 30 points and fits 91. The DC admittance Y(0) is not swept. It is the Schur complement of the ladder's resistor matrix onto the ports, so each line's block is its end-to-end conductance, with no path to ground.

A third set of 40 frequencies decides nothing and gives each net's verdict. They are drawn log-uniformly over the band by numpy's ``default_rng`` with the seed 20261222, which ``vulpine/sim/admittance.py`` states once, and run from 1.30 MHz to 817 GHz. None lies within 0.1% of a grid point, the closest being 0.16% from one, and the sweep fails when one does. A separate ngspice process of the same subcircuit, from ``decks/admittance_unseen.sp``, runs one single-point analysis, ``ac lin 1 F F``, for each frequency and column, and each analysis must report its frequency within 1e-9 of the one asked for. The unseen samples are checked for finite values and reciprocity as the grid's are, and they are stored in the same .npz file, which does not read without them.

The samples go to ``build/yparams/CORNER/SET.npz`` and to a Touchstone version 1 file in Y form, ``SET.y4p`` or ``SET.y6p``, with the option line ``# HZ Y RI R 1``. Version 1 states Y normalised by R, so with R of 1 ohm the values are the admittances in siemens. scikit-rf 2.3.0 multiplies version 1 Y data by R where the format divides, and reads these files right only because R is 1. ``tests/test_admittance.py`` reads the files back with the project's reader and with scikit-rf.

A second simulation checks the sweep. The project computes Y(jw) of the same ladder by nodal analysis in numpy, from G + jwC reduced onto the ports. Over the 108 nets of the run the two agreed within 5.1e-15 of each column's peak over the band on the grid, the largest difference on ``met2_3x100_s4`` at ff, and within 5.0e-15 at the unseen frequencies, on ``met1_2x100_s4`` at ff. A one-section pair at 1 GHz is also checked against a hand calculation in the tests.

6.2 Vector Fitting
------------------

The fit is the relaxed Vector Fitting of "Linear black-box macromodeling, a review for EMC" (section III.B) with the fast pole identification of "Computer Code for Fast Macromodeling of Large Multiport Systems" (section 2.2). Y is symmetric, so the upper triangle is fitted, 10 elements of a 4-port and 21 of a 6-port, all with one pole set.

1. The starting poles are complex pairs whose imaginary parts are log-spaced from 1 MHz to 1 THz, with real parts of 1/100 of the imaginary parts.
2. Each element's least-squares block, numerator and weighting function together, is reduced by QR on its own. Only the rows that bear on the weighting function's coefficients are kept and stacked, with the relaxed non-triviality row, which holds the real part of the weighting function summed over the samples at the sample count.
3. The new poles are the eigenvalues of A minus b times the weighting coefficients over its constant. A pole in the right half plane is flipped into the left. When the weighting function's constant falls below 1e-18 or above 1e18, it is held at that bound and the step is solved without relaxation.
4. Relocation stops when no pole moves by more than 1e-6 of its size, each new pole matched to one old pole, when the largest weighted error at the fitted points has stopped falling, or after 30 relocations. The error has stopped falling when three relocations in a row bring it no lower than 0.999 of the least error before them. A fit of more poles than the data hold leaves its surplus poles wandering with residues near zero, so their movement alone never settles. A fit whose poles did not settle is kept at its relocation of least error when that error meets the fit target, and its surplus poles are reported, which are the poles whose terms stay below the target at every fitted point. A fit that neither settles nor meets the target fails with an error that names the net.
5. The residues and e are then solved at the final poles in a basis that holds Y(0) exactly, Y(s) = Y(0) + sum over k of R_k s / (p_k (s - p_k)) + s E. Every pole term vanishes at DC, and the constant term at infinity is Y(0) plus the sum of R_k / p_k. A fit without d holds that sum at minus Y(0) as an equality constraint, and a fit without e leaves out s E. The line sets are fitted with both.

E must be symmetric and positive semidefinite. It is symmetric by construction. When its least eigenvalue is negative beyond 1e-12 of its largest, the negative eigenvalues are set to zero and the residues solved again with that E. The check runs on every fit, over-ordered ones included, because a surplus pole above the band acts as a capacitance that trades with E. No line-set fit needed the projection. The least eigenvalue of E over all 108 fits was 2.5e-16 F.

Frequencies and poles are scaled by the band's geometric middle, 2 pi times 1 GHz, inside the fit, and every least-squares matrix has its columns scaled to unit norm. ``expand()`` in ``vulpine/fit/vectfit.py`` is the one place where a complex pole is expanded into its conjugate pair, for the pole identification, the residue solve and the model's response alike.

6.3 Weights, order and fit target
---------------------------------

Each element is weighted by the inverse of its own magnitude, floored at 1e-3 of that element's peak over the sweep, so that coupling elements that vanish at DC do not drive the fit. The unseen points take the same weights, each point's own magnitude floored at 1e-3 of the element's peak over the grid. An element's error at a set of frequencies is its weighted error there, reported as its root-mean-square and its maximum.

The fit target is 1e-3, a tenth of a percent. The plan states no figure for it, and the project chose it to keep the fit's share of a crosstalk figure far below the solver's bounds of 5% and 15 mV. The order is the smallest of 2, 4, ..., 24 poles at which the largest error over all elements meets half the fit target at the held-back frequencies and at the fitted ones, so that the model stays small and the unseen set has room. The fitted points are held too because no held-back point lies at a band edge, and a probe during this work found two order-2 fits at ss that met the target at every held-back point but missed it at 1 THz, by 1.56e-3 and 1.66e-3. When no order meets half the target, the order of least error is taken and judged in the same way. An order whose fit neither settles nor meets the target is noted in the report and passed over. In the run, 180 orders were passed over so, 57 of them at order 2, 59 at order 4 and the others at orders 6 to 10, all below the order that the net took. Of the 108 chosen fits 78 settled and 30 stopped when their error stopped falling, and none held a surplus pole.

The verdict is the model's largest error at the 40 unseen frequencies against the whole fit target, on the model as written, after the passivity enforcement of section 6.8, and ``make fit`` reads each file back and requires the same unseen error from it. A net that misses on the unseen set gets no model file and must stand in ``signoff/pending`` as ``coupler:fit:SET/CORNER`` with its largest unseen error, or ``make fit`` fails. A net that converges at no order is left out and must stand there in the same way, as converged at no order. ``make fit`` also fails when a listed net meets the target.

The held-back points alone had judged the fits before this rule. The order-8 fit of ``met2_2x1000_s4`` at tt, which they had passed at 9.40e-4 held back and 9.88e-4 at the fitted points, has an unseen error of 1.041e-3 at 817 GHz on ``line1_near/line2_far``, above the target. That fit was run again on the samples of this release in a probe during this work.

The common-mode conductance at DC is the largest current out of a line whose two ends are both at 1 V. It was below 3.0e-17 S for every model, against the plan's limit of 1e-14 S for the models that the solver will use.

6.4 Fits of the line sets
-------------------------

Every one of the 108 nets met the fit target on the unseen frequencies, so no ``coupler:fit:`` row stands in ``signoff/pending``. The table below gives each net's order, the number of complex pole pairs where the fit holds any, and its largest error at the held-back, the fitted and the unseen frequencies, in that order. The largest unseen error was 4.97e-4, on ``met1_3x300_s2`` at tt at order 6, on ``line2_near/line2_far`` at 817 GHz. The largest held-back error was 4.94e-4 on the same net, and the largest at the fitted points 4.84e-4, on ``met1_2x1000_s1`` at ff at order 8. Each net's unseen error lay between 0.60 and 1.08 times the larger of its other two. The 100 um sets took 2 or 4 poles, the 300 um sets 4 to 8, the two-line 1000 um sets 8 or 10 and the three-line 1000 um sets 10 or 12. No chosen fit took more than 11 relocations.

Every pole of an RC ladder is real, but 49 of the 108 fits hold one to four complex pairs. All of them are fits below the ladder's own order, 14 poles for two lines and 21 for three, and every pair lies in the left half plane. Section 6.8 checks their passivity.

.. list-table::
   :header-rows: 1

   * - line set
     - tt
     - ss
     - ff
   * - ``met1_2x1000_s1``
     - 10 (2 pairs), 1.4e-04, 9.5e-05, 1.4e-04
     - 10 (2 pairs), 1.0e-04, 1.1e-04, 1.0e-04
     - 8 (1 pair), 4.1e-04, 4.8e-04, 4.3e-04
   * - ``met1_2x1000_s2``
     - 10 (2 pairs), 5.7e-05, 4.3e-05, 5.8e-05
     - 10 (1 pair), 4.5e-05, 3.9e-05, 4.8e-05
     - 10 (3 pairs), 6.0e-05, 5.5e-05, 5.4e-05
   * - ``met1_2x1000_s4``
     - 10 (1 pair), 1.8e-05, 1.6e-05, 1.9e-05
     - 10 (2 pairs), 5.7e-05, 4.8e-05, 5.9e-05
     - 10 (1 pair), 6.1e-06, 7.0e-06, 5.7e-06
   * - ``met1_2x100_s1``
     - 4, 1.6e-06, 1.5e-06, 1.5e-06
     - 4, 9.9e-06, 1.0e-05, 9.4e-06
     - 4, 3.0e-07, 2.7e-07, 3.0e-07
   * - ``met1_2x100_s2``
     - 4, 8.2e-07, 7.4e-07, 8.1e-07
     - 4, 3.7e-06, 3.5e-06, 3.6e-06
     - 4, 1.8e-07, 1.8e-07, 1.9e-07
   * - ``met1_2x100_s4``
     - 4, 2.5e-07, 2.4e-07, 2.7e-07
     - 4, 9.7e-07, 8.8e-07, 1.0e-06
     - 2, 9.0e-05, 1.4e-04, 9.8e-05
   * - ``met1_2x300_s1``
     - 6 (1 pair), 2.9e-04, 3.0e-04, 3.1e-04
     - 8, 3.6e-06, 4.6e-06, 3.7e-06
     - 6, 5.9e-05, 5.7e-05, 5.6e-05
   * - ``met1_2x300_s2``
     - 6, 7.3e-05, 9.4e-05, 8.4e-05
     - 6 (1 pair), 2.2e-04, 2.7e-04, 2.6e-04
     - 6, 3.1e-05, 4.6e-05, 3.8e-05
   * - ``met1_2x300_s4``
     - 6, 2.8e-05, 2.3e-05, 2.8e-05
     - 6 (1 pair), 1.8e-04, 2.1e-04, 1.6e-04
     - 6, 2.7e-06, 2.7e-06, 3.0e-06
   * - ``met1_3x1000_s1``
     - 12 (2 pairs), 5.6e-05, 7.0e-05, 5.8e-05
     - 12 (2 pairs), 7.4e-05, 6.5e-05, 7.4e-05
     - 12 (2 pairs), 1.2e-04, 1.3e-04, 1.3e-04
   * - ``met1_3x1000_s2``
     - 12 (1 pair), 1.9e-05, 2.0e-05, 2.0e-05
     - 12 (3 pairs), 2.3e-04, 2.4e-04, 2.3e-04
     - 12 (2 pairs), 3.7e-05, 3.4e-05, 3.3e-05
   * - ``met1_3x1000_s4``
     - 12 (2 pairs), 1.5e-04, 1.3e-04, 1.6e-04
     - 12 (3 pairs), 9.7e-05, 8.3e-05, 8.3e-05
     - 10 (2 pairs), 4.3e-04, 4.6e-04, 4.4e-04
   * - ``met1_3x100_s1``
     - 4, 3.2e-05, 3.3e-05, 3.0e-05
     - 4, 1.5e-04, 1.7e-04, 1.4e-04
     - 4, 2.1e-05, 2.1e-05, 2.1e-05
   * - ``met1_3x100_s2``
     - 4, 1.4e-05, 1.3e-05, 1.4e-05
     - 4, 5.7e-05, 5.4e-05, 5.5e-05
     - 4, 4.8e-06, 4.5e-06, 4.7e-06
   * - ``met1_3x100_s4``
     - 4, 5.0e-06, 4.2e-06, 5.2e-06
     - 4, 1.4e-05, 1.4e-05, 1.3e-05
     - 4, 9.9e-07, 8.7e-07, 1.0e-06
   * - ``met1_3x300_s1``
     - 8 (1 pair), 3.1e-05, 3.4e-05, 3.5e-05
     - 8 (1 pair), 1.0e-04, 1.4e-04, 1.2e-04
     - 8, 2.5e-05, 2.9e-05, 2.7e-05
   * - ``met1_3x300_s2``
     - 6, 4.9e-04, 3.7e-04, 5.0e-04
     - 8, 7.7e-05, 9.9e-05, 8.9e-05
     - 6, 3.5e-04, 3.1e-04, 3.6e-04
   * - ``met1_3x300_s4``
     - 8 (1 pair), 1.5e-05, 1.9e-05, 1.7e-05
     - 8 (1 pair), 5.2e-05, 7.8e-05, 5.8e-05
     - 6, 3.1e-04, 2.9e-04, 3.2e-04
   * - ``met2_2x1000_s1``
     - 10 (3 pairs), 1.3e-04, 1.4e-04, 1.3e-04
     - 10 (2 pairs), 1.5e-04, 1.6e-04, 1.5e-04
     - 10 (1 pair), 2.7e-05, 2.7e-05, 2.7e-05
   * - ``met2_2x1000_s2``
     - 10 (2 pairs), 8.6e-05, 7.4e-05, 9.1e-05
     - 10 (2 pairs), 6.0e-05, 5.3e-05, 5.8e-05
     - 10 (2 pairs), 5.9e-05, 6.2e-05, 4.8e-05
   * - ``met2_2x1000_s4``
     - 10 (1 pair), 1.6e-05, 1.5e-05, 1.7e-05
     - 10 (1 pair), 3.3e-05, 3.6e-05, 3.8e-05
     - 8 (2 pairs), 9.8e-05, 1.3e-04, 8.6e-05
   * - ``met2_2x100_s1``
     - 4, 1.1e-06, 1.0e-06, 1.1e-06
     - 4, 7.4e-06, 7.6e-06, 7.0e-06
     - 4, 2.5e-07, 2.2e-07, 2.6e-07
   * - ``met2_2x100_s2``
     - 4, 6.4e-07, 5.7e-07, 6.3e-07
     - 4, 3.7e-06, 3.5e-06, 3.6e-06
     - 4, 1.6e-07, 1.5e-07, 1.6e-07
   * - ``met2_2x100_s4``
     - 2, 1.7e-04, 2.9e-04, 1.9e-04
     - 4, 9.0e-07, 8.6e-07, 9.6e-07
     - 2, 5.4e-05, 9.4e-05, 6.0e-05
   * - ``met2_2x300_s1``
     - 6 (1 pair), 2.5e-04, 2.5e-04, 2.7e-04
     - 8 (1 pair), 7.1e-06, 8.5e-06, 7.3e-06
     - 6, 2.9e-05, 4.0e-05, 3.5e-05
   * - ``met2_2x300_s2``
     - 6, 9.3e-05, 1.2e-04, 1.1e-04
     - 6, 2.7e-04, 2.9e-04, 3.0e-04
     - 6 (1 pair), 3.3e-05, 4.7e-05, 4.0e-05
   * - ``met2_2x300_s4``
     - 6, 9.0e-06, 1.0e-05, 9.3e-06
     - 6, 9.2e-05, 9.5e-05, 8.5e-05
     - 4, 2.0e-04, 3.4e-04, 2.1e-04
   * - ``met2_3x1000_s1``
     - 12 (2 pairs), 8.4e-05, 8.7e-05, 8.7e-05
     - 12 (1 pair), 1.7e-04, 1.4e-04, 1.8e-04
     - 12 (1 pair), 8.8e-05, 8.9e-05, 8.9e-05
   * - ``met2_3x1000_s2``
     - 12 (2 pairs), 5.3e-05, 5.0e-05, 5.5e-05
     - 12 (1 pair), 2.8e-05, 2.8e-05, 2.8e-05
     - 12 (2 pairs), 4.4e-05, 4.2e-05, 4.7e-05
   * - ``met2_3x1000_s4``
     - 12 (4 pairs), 1.5e-04, 1.3e-04, 1.5e-04
     - 12 (3 pairs), 1.1e-04, 1.1e-04, 1.1e-04
     - 10 (2 pairs), 2.8e-04, 3.9e-04, 2.6e-04
   * - ``met2_3x100_s1``
     - 4, 2.8e-05, 2.8e-05, 2.6e-05
     - 4, 1.8e-04, 1.6e-04, 1.8e-04
     - 4, 2.9e-05, 2.7e-05, 2.8e-05
   * - ``met2_3x100_s2``
     - 4, 1.2e-05, 1.2e-05, 1.2e-05
     - 4, 5.2e-05, 5.1e-05, 5.0e-05
     - 4, 5.0e-06, 4.7e-06, 4.8e-06
   * - ``met2_3x100_s4``
     - 4, 4.2e-06, 3.6e-06, 4.1e-06
     - 4, 1.5e-05, 1.2e-05, 1.5e-05
     - 4, 9.4e-07, 8.1e-07, 9.4e-07
   * - ``met2_3x300_s1``
     - 8, 4.3e-05, 3.9e-05, 4.5e-05
     - 8 (1 pair), 1.5e-04, 1.3e-04, 1.6e-04
     - 8, 2.3e-05, 2.3e-05, 2.5e-05
   * - ``met2_3x300_s2``
     - 8 (1 pair), 1.1e-05, 1.8e-05, 1.4e-05
     - 8, 2.2e-05, 4.4e-05, 2.6e-05
     - 6, 4.8e-04, 3.9e-04, 4.8e-04
   * - ``met2_3x300_s4``
     - 8, 5.1e-06, 6.2e-06, 5.8e-06
     - 8 (1 pair), 4.0e-05, 4.5e-05, 4.5e-05
     - 6, 2.3e-04, 2.4e-04, 2.6e-04

6.5 Error report
----------------

``make fit`` writes, for each net, ``build/models/CORNER/histograms/SET.png`` and ``SET.txt``. The table gives each element's root-mean-square and largest error at the held-back and at the unseen frequencies and its largest error at the fitted points, and the histogram counts every unseen point of every element by decade of its weighted error, with the fit target marked. Each decade is closed at its upper edge, so an error at the target counts with those that meet it. ``build/models/CORNER/fits.txt`` lists every net of the corner with its order, its real poles and pairs, its relocations, whether its poles settled, its surplus poles, its errors and its verdict, and ``fits.json`` adds each order tried and how the order was chosen.

6.6 Planted fault
-----------------

The fault "one conjugate pole pair dropped" is ``tests/faults/conjugate_pair_dropped.patch``. It makes ``expand()`` leave out the last complex pole and its conjugate. The line sets' models are not its target, because an RC ladder's true poles are real. Its case is ``tests/cases/rlc_ladder.spice``, a two-port with a series R and L to a shunt C, which rings as one pair at -2.25e9 +- j7.0666e9 /s, and a shunt R and C at the far port, a real pole at -1e9 /s. ``python -m vulpine.fit.case tests/cases/rlc_ladder.spice --order 3`` sweeps it with the same deck and fits it at order 3 in the plain basis with d and e. The fitted pair and real pole agree with the hand calculation to 2e-16 relative, and the held-out error is 4.1e-14. Patched, the fit keeps one real pole, the held-out error is 1.0 and the command fails with "rlc_ladder: order 3 misses the fit target of 0.1%", which its [[fault]] entry requires. The patched fit's poles do not settle either, and its held-out error is that of its relocation of least error. The command fits a case at the fixed order with the fit target as its target, so a fit one pole past the case's own, at order 4, meets the target with one surplus pole and says so.

6.7 Speed against the plain formulation and scikit-rf
-----------------------------------------------------

``bench/vectfit_speed.py`` fits two cases three ways on one core with one BLAS thread. The 48-port case follows the second reference's section 3. It is a bus of 24 parallel met1 lines, 1000 um long at the minimum spacing, with K = 8, whose inner lines take the figures of the middle line of ``met1_3x1000_s1`` at tt and whose outer lines take those of its edge line. ngspice sweeps it, and 21 of the sweep's frequencies, 1 MHz to 1 THz at 0.3 decade, are fitted with 8 common poles, d and no e, over 3 relocations. The other 100 frequencies give the held-out error. The 6-port case is ``met1_3x1000_s1`` at tt itself, with the sweep's own held-back points, at order 12 over 13 relocations. The plain formulation sets up one least-squares matrix that holds every element, 4.2 GB for the bus, and solves it by a dense QR.

The fast and the plain formulation fit the upper triangle with the project's own weighting, every sample by its inverse magnitude floored at a thousandth of its element's peak, in the relocation and in the residue solve. The comparison with scikit-rf gives both fitters the same samples, starting poles and relocation count, and the project's fitter takes scikit-rf's weighting there. Each element is weighted by the square root of its norm over the fitted points in the relocation, and the residues are solved unweighted. scikit-rf fits every element of the matrix, so the fast formulation does too in that comparison. scikit-rf runs its relocations with its ``max_tol`` set to 0 and ``max_iterations`` to the count and is timed by its own clock, which stops before its passivity check. Every fit is scored by one measure that neither fitter uses, the largest error of each element relative to that element's peak magnitude over the sweep, over every held-out point and element.

The table below gives the run that started on 2026-12-21 at 11:36 UTC, with the fitting code of commit 78dc619, whose relocation and residue solve the repair of section 6.2 left as they were. It ran on one core while other work used six others, took 30.8 minutes and held at most 9.2 GB.

.. list-table::
   :header-rows: 1

   * - case
     - method
     - weighting
     - elements
     - seconds
     - largest error over peak
     - fast formulation faster by
   * - 48-port
     - fast
     - magnitude
     - 1176
     - 0.237
     - 0.989
     -
   * - 48-port
     - plain
     - magnitude
     - 1176
     - 1834
     - 0.989
     - 7738 times
   * - 48-port
     - fast
     - norm
     - 2304
     - 0.401
     - 0.553
     -
   * - 48-port
     - scikit-rf 2.3.0
     - norm
     - 2304
     - 0.508
     - 0.559
     - 1.3 times
   * - 6-port
     - fast
     - magnitude
     - 21
     - 0.0425
     - 1.48e-4
     -
   * - 6-port
     - plain
     - magnitude
     - 21
     - 0.867
     - 1.48e-4
     - 20.4 times
   * - 6-port
     - fast
     - norm
     - 36
     - 0.0681
     - 1.01e-4
     -
   * - 6-port
     - scikit-rf 2.3.0
     - norm
     - 36
     - 0.0827
     - 1.01e-4
     - 1.2 times

The plan asks for the fast formulation to be at least 60 times faster than the plain one on both cases and at least 3 times faster than scikit-rf, at equal or better error. The error was equal or better in every comparison. The target against the plain formulation was met on the bus and missed on the 6-port set, and the target against scikit-rf was missed on both. ``signoff/pending`` holds the misses as ``coupler:bench:vectfit-speed``.

The gain over the plain formulation grows with the element count, since the plain matrix's QR grows about as the cube of the elements while the fast step reduces each element's block on its own. scikit-rf 2.3.0 runs the same QR-based identification, so at equal weighting the two fitters do the same arithmetic and differ only in overhead. The project reduces all the blocks in one batched call where scikit-rf loops over the elements, and scikit-rf adds a condition-number estimate and an SVD solve to each relocation. In three runs of the bench without the plain fit of the bus during this work, the bus's ratio against scikit-rf was 2.7, 1.3 and 1.8 times, and the 6-port set's 1.07 to 1.2 times, while other work loaded the machine. An earlier version of the bench had scored both fitters in the project's own weighting, which gave scikit-rf a largest held-out error of 146 on the bus against the project's 2.43 and did not compare like with like.

Eight common poles over three relocations do not fit the bus with either weighting, and its poles were still moving, so the case measures the cost of a relocation at the reference's size and not a usable model. The reference's factor of 60 was measured against a sparse formulation, while the plain formulation here is dense.

6.8 Passivity
-------------

``make fit`` checks each fitted model's passivity before its verdict and enforces it where the check finds a band, with ``vulpine/fit/passivity.py``. The term s E is purely reactive on the jw axis. It is checked on its own, symmetric and with no eigenvalue below -1e-12 of its largest, and taken out. The proper part, D plus the sum of R_k / (s - p_k), is realised in real state-space form, a real pole as the block p I and a pair a + jb as the block [[a I, b I], [-b I, a I]], and converted to scattering form, S = (I - Z0 Y)(I + Z0 Y)^-1, with 50 ohm at every port. The check then holds the three conditions of the first reference's section IV inset. Every pole has a negative real part. Poles and residues come in conjugate pairs, which the model file holds by construction for its pairs and which the check holds for its real poles, whose residues must be real within 1e-12 of their size. No singular value of S(jw) exceeds 1. D + D^T must be positive definite, since S at infinity would otherwise reach 1, and the check fails when it is not.

The third condition is tested by two methods, which must give the same bands. The eigenvalues of the Hamiltonian matrix of the scattering realisation that lie on the imaginary axis, within 1e-6 of the largest eigenvalue's magnitude, are the frequencies at which a singular value crosses 1. Each interval between them is judged by the largest singular value at its middle, and a band is an interval where that value exceeds 1 by more than 1e-12, with its peak found by a bounded search. The dense sweep samples the largest singular value at DC and at 200 points a decade from 1e-9 to 1000 times the top fitted frequency, 1 kHz to 1 PHz, and finds each band's edges between its samples by root finding. The two methods' edges must agree within 1e-6 of their frequency.

Each line's common mode, both ends at one voltage, is a null vector of Y(0), because a line has no path to ground at DC. S(0) therefore holds a singular value of exactly 1 on it, and the Hamiltonian holds two eigenvalues at zero for each line, which rounding splits apart. The check takes the 2L eigenvalues of least magnitude, for L lines, as this touching point at DC and reports it, never as a band. Each of them must lie within 1e-5 of the largest eigenvalue's magnitude and every other eigenvalue outside it, or the check fails, so a crossing near DC cannot pass for the touching point. In the ``.ci/run`` of commit 7e8fdd7 on a clean clone, held to two cores with an empty HOME, every model held L common modes, one a line, and their cluster reached at most 3.1e-8 of the largest eigenvalue, on ``met1_3x100_s2`` at ss. The tolerance is the geometric middle of the gap measured over the 108 models, from 3.1e-8 for the cluster to 3.3e-3 for the nearest other eigenvalue, in a probe during this work, and as a frequency it ran from 4.2 MHz to 218 MHz over the models. The largest singular value of S(0) lay within 1.4e-15 of 1.

Enforcement perturbs the residues with the poles and E held. Each round takes the least change of the response at the fitted frequencies, weighted as the fit is, under a constraint at each band's peak that brings its largest singular value to 1 - 1e-5. The constraint is linearised through the peak's singular vectors u and v, with d sigma = Re(u^H dS v) and dS = -2 (I + Z0 Y)^-1 Z0 dY (I + Z0 Y)^-1. The residues are those of the DC-exact basis of section 6.2, so Y(0) does not change, each residue stays symmetric, a real pole's residue stays real and each pair's conjugate follows it. The loop ends when no band remains or after 20 rounds. A model with a band after 20 rounds is not written and must stand in ``signoff/pending`` as ``coupler:passivity:SET/CORNER`` with its largest singular value to nine decimals, or ``make fit`` fails, and so does a listed net that is passive. A model whose common-mode conductance at DC passes 1e-14 S a line after enforcement is held the same way, since that conductance would move a floating victim that the disabled ebufn_4 holds through about 16 pS by 1 mV. The verdict of section 6.3 is then given on the enforced model. The report gives, for each net, the touching point, the bands before and after with their edges and peaks, the rounds, the largest singular value after, the common-mode conductance at DC and the error that enforcement added at the held-back and the unseen frequencies. ``histograms/SET.added.png`` and the end of ``SET.txt`` count the added error at every held-back point of every element by decade.

Every one of the 108 models of that run was passive as fitted. Neither method found a band, the two agreed on every net, no model took a round of enforcement, and so none changed. The largest singular value over all of them was 1 + 2.0e-15, on ``met1_3x100_s2`` at tt at 6.7 kHz, which is a common mode touching 1 within rounding near DC. The largest common-mode conductance at DC was 2.9e-17 S, on ``met1_2x100_s1`` at ss. ``make fit`` took 66 s for the 108 nets with the check, against 29 s without it in the ``.ci/run`` of commit 0d411df. The table below gives each net's bands found before enforcement, its rounds and its largest added error at the held-back frequencies, at each corner.

.. list-table::
   :header-rows: 1

   * - line set
     - tt
     - ss
     - ff
   * - ``met1_2x1000_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_2x1000_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_2x1000_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_2x100_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_2x100_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_2x100_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_2x300_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_2x300_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_2x300_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_3x1000_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_3x1000_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_3x1000_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_3x100_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_3x100_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_3x100_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_3x300_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_3x300_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met1_3x300_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_2x1000_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_2x1000_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_2x1000_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_2x100_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_2x100_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_2x100_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_2x300_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_2x300_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_2x300_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_3x1000_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_3x1000_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_3x1000_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_3x100_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_3x100_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_3x100_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_3x300_s1``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_3x300_s2``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
   * - ``met2_3x300_s4``
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00
     - 0, 0, 0.0e+00


No line-set model needed enforcement, so the tests carry it. ``tests/test_passivity.py`` builds a one-port whose constant term and one complex pair make its real part negative over a band known in closed form, and both methods find its edges and agree with the closed form. It holds peaks of 1 + 1e-6 and 1 - 1e-6 on either side of the limit, 1 + 1.1e-12 and 1 + 0.9e-12 on either side of the rounding, two bands of unequal peaks in both orders, an unstable pole, a real pole's complex residue and a negative eigenvalue of E, each named by its net. Enforcement removes the one-port's band to the margin, moves the response least where the samples weigh most, and keeps Y(0) of two floating lines to the last bit with a common-mode conductance below 1e-14 S. ``tests/test_fit_wires.py`` plants a band in the fitted model of a two-line ladder through ``make fit``'s own path, which enforces it in one round with an added error of 7.7e-5 and writes a passive model, and holds the row of a model left with a band and the common-mode limit at 1e-14 S just past and just inside. In a probe during this work the enforcement was also run on dips planted in 18 of the line-set models, 4-ports and 6-ports, at two depths. All 36 were passive after 1 to 4 rounds, with a largest singular value of at most 1 + 6.7e-16 and a common-mode conductance of at most 3e-18 S, and the added error was 0.3% to 1.4% for the shallow dips and about 9% for the deep ones.

``.venv/bin/python -m vulpine passivity`` checks every written model again, by both methods, and prints the largest singular value over them to twelve decimals, the check's rounding, and the largest common-mode conductance at DC in fS. It fails when a model file does not read or a net has no model and no row. signoff runs it as the bench ``passivity``, and the rows ``wire_singular_value`` (at most 1) and ``wire_common_mode`` (at most 10 fS) of ``signoff/vulpine.toml`` hold its figures. In the sign-off of the same run the bench printed a largest singular value of 1.000000000000 over the 108 models and a largest common-mode conductance of 0.0295 fS, and both rows passed.

7 Driver models
===============

A current-source driver models each stage of a cell as a DC current table of its output against its own input and output voltage, with four capacitance tables that carry its charges, and keeps a multi-stage cell's internal node as a state. ``make drivers`` builds the drivers of inv_2 and buf_8 at tt, writes each as an ngspice subcircuit and validates it against the transistor cell in ngspice. The drivers of the other cells and of the other corners are not built yet and stand in ``signoff/pending``.

7.1 Current and capacitance tables
----------------------------------

The stages are found in the extracted netlist by their channel-connected structure. A stage is the group of transistors whose channels join at nodes that touch no gate, its output is the one signal node among them, and its inputs are the signal nodes at their gates. The stages are ordered from the cell's input to its output, so inv_2 has one stage, A to Y, and buf_8 two, A to ``a_27_47#`` and ``a_27_47#`` to X. Section 7.6 gives the stages of several inputs. A node that no stage drives, a stage that drives two nodes or none, a cycle or an input that reaches one stage twice stops the command with an error that names the cell, so the drivers of mux2_1 and ebufn_4 are refused as they stand.

``decks/stage_dc.sp`` and ``decks/stage_ac.sp`` hold one stage's transistors alone, with its input and output each forced by a DC source and the rails at VDD and 0 V, and load the FET model files as the sweep decks do. The netlist's parasitic capacitors are left out there and written into the driver as linear capacitors. Both axes run from 1.5 V below ground to 1.5 V above VDD at 50 mV, 97 points at tt, so both rails fall on grid points. One ``dc`` analysis with two sweeps gives the stage's current into its output node at every point. At each point two AC runs at 1 MHz, one with the input driven and one with the output driven, give the four capacitances c_oo, c_oi, c_io and c_ii, where c_xy is the derivative of the charge that the stage takes in at node x by the voltage of node y. The device models run without non-quasi-static effects, so a capacitance moves only with the square of the frequency, and from 0.1 MHz to 1 MHz buf_8's output stage moved by 1.7e-12 of itself in a probe during this work. ``vulpine/drivers/tables.py`` writes ``build/drivers/tt/CELL.json`` and reads it back with its shapes, values and axis checked. Its lookup is bilinear and refuses a point outside a table rather than hold the edge value.

The capacitances are not reciprocal, so all four tables are kept. On buf_8's output stage c_oi and c_io differed by up to 3.46 fF within the rails and by 2.34 fF on average, largest where a transistor is saturated. c_oo bends sharply where the output's conducting transistor has no drain-source voltage, at the rails, which the grid places on its points. In the ``.ci/run`` of commit 46dbb4c the tables took 61 s for both cells on two cores, in 42 ngspice processes, one DC run and 13 slices of AC runs a stage, with 28.5 s of ngspice time for inv_2's stage and 32.6 s and 57.3 s for buf_8's two.

7.2 Playback in ngspice
-----------------------

``vulpine/drivers/playback.py`` writes a driver as the subcircuit ``CELL_driver`` with the cell's own ports, so that it takes the transistor cell's place in a deck, and writes its tables beside it in the file format of ngspice's XSPICE ``table2D`` source. Each stage's DC current is one ``table2D`` current source driven by the stage's output and input voltages against VGND. Each capacitance table drives an auxiliary node through a ``table2D`` voltage output, each node's rate of change is read as the current of a 1 fF capacitor on a copy of that node, and a B source sets the stage's capacitive currents, c_oo dVo/dt + c_oi dVi/dt at the output and c_ii dVi/dt + c_io dVo/dt at the input. A B source of ``ddt()`` of the node voltages was tried first in a probe during this work. It gave inv_2 on 10 fF with a 30 ps falling input a delay of 53.10 ps against 64.73 ps for the transistor cell, while the sensor form gave 64.69 ps. The tables are written at order 2, at which ``table2D`` interpolates bilinearly, and with ``verbose=1``, so that a voltage outside a table prints ngspice's range message, and a playback run fails on that message.

7.3 Validation
--------------

``vulpine/drivers/validate.py`` runs each driver and its transistor cell on the same straight input ramp as the Liberty sweeps and measures delay and slew by the thresholds of section 4.1. The plain loads are 10 fF and 100 fF at input slews of 30, 100 and 500 ps, both input edges. The coupled case drives line 1 of ``met1_2x1000_s1``, the 1000 um minimum-spaced met1 pair of section 3, with an inv_2 input at its far end, while a transistor inv_2 drives line 2 on the victim's ramp the same way, the opposite way or not at all, and an inv_2 input loads line 2's far end as well. Delay and slew are measured at line 1's far end. Each figure is held to the specification's bound, the larger of 5% and 2 ps. Every run takes a longest step of 0.25 ps, and halving it moved no figure by more than 0.005 ps in a probe during this work. ``make drivers`` runs the plain loads and one coupled scenario a cell, the aggressor switching opposite to a rising input of 100 ps, and ``--coupled`` runs every coupled case as the whole study. A driver that misses in any case must stand in ``signoff/pending`` as ``coupler:drivers:CELL/CORNER`` with its worst error, or the command fails.

The tables below give the whole study, run with ``python -m vulpine.drivers.validate --corner tt --coupled`` on 2026-12-21 with the code of commit 46dbb4c and the extracted netlists and the ladder of the ``.ci/run`` of commit 78dc619, on four cores with ``VULPINE_JOBS=4``. The errors are the driver's figure less the transistor cell's. Every case of both cells met the bound. The largest error was -0.37 ps of 4.86 ps allowed on inv_2's delay at 500 ps and 10 fF, and buf_8's largest was +0.16 ps of 2 ps on its slew at 500 ps and 10 fF. The drivers ran the 60 cases in 131 s of ngspice time against 204 s for the transistor cells, and on the coupled line, where the ladder and three transistor inv_2 dominate, they saved little.

The first table gives inv_2.

.. list-table::
   :header-rows: 1

   * - load
     - input slew, ps
     - input
     - delay, ps
     - model error, ps
     - slew, ps
     - model error, ps
   * - 10 fF
     - 30
     - rise
     - 34.62
     - +0.01
     - 25.57
     - +0.00
   * - 10 fF
     - 30
     - fall
     - 64.73
     - -0.04
     - 63.07
     - +0.04
   * - 10 fF
     - 100
     - rise
     - 56.55
     - -0.04
     - 39.46
     - +0.05
   * - 10 fF
     - 100
     - fall
     - 96.52
     - -0.09
     - 66.21
     - +0.07
   * - 10 fF
     - 500
     - rise
     - 97.12
     - -0.37
     - 104.17
     - +0.34
   * - 10 fF
     - 500
     - fall
     - 235.02
     - -0.29
     - 141.54
     - +0.31
   * - 100 fF
     - 30
     - rise
     - 179.56
     - -0.01
     - 215.40
     - +0.07
   * - 100 fF
     - 30
     - fall
     - 397.79
     - -0.03
     - 535.05
     - +0.16
   * - 100 fF
     - 100
     - rise
     - 206.17
     - -0.02
     - 215.40
     - +0.07
   * - 100 fF
     - 100
     - fall
     - 429.82
     - -0.07
     - 535.05
     - +0.16
   * - 100 fF
     - 500
     - rise
     - 355.99
     - -0.16
     - 267.56
     - +0.20
   * - 100 fF
     - 500
     - fall
     - 615.98
     - -0.21
     - 537.40
     - +0.19
   * - line, same
     - 30
     - rise
     - 109.33
     - +0.01
     - 121.82
     - +0.03
   * - line, same
     - 30
     - fall
     - 228.35
     - -0.03
     - 289.75
     - +0.06
   * - line, same
     - 100
     - rise
     - 135.82
     - -0.03
     - 122.66
     - +0.03
   * - line, same
     - 100
     - fall
     - 260.23
     - -0.06
     - 289.75
     - +0.05
   * - line, same
     - 500
     - rise
     - 256.17
     - -0.14
     - 203.97
     - +0.14
   * - line, same
     - 500
     - fall
     - 446.83
     - -0.13
     - 315.36
     - +0.12
   * - line, opposite
     - 30
     - rise
     - 251.83
     - +0.01
     - 362.67
     - +0.37
   * - line, opposite
     - 30
     - fall
     - 1354.82
     - +0.00
     - 959.83
     - +0.38
   * - line, opposite
     - 100
     - rise
     - 275.95
     - -0.05
     - 363.50
     - +0.38
   * - line, opposite
     - 100
     - fall
     - 1385.96
     - -0.04
     - 959.79
     - +0.38
   * - line, opposite
     - 500
     - rise
     - 414.41
     - -0.16
     - 409.16
     - +0.50
   * - line, opposite
     - 500
     - fall
     - 1563.71
     - -0.32
     - 959.63
     - +0.38
   * - line, quiet
     - 30
     - rise
     - 198.67
     - +0.01
     - 279.59
     - +0.20
   * - line, quiet
     - 30
     - fall
     - 524.09
     - -0.01
     - 915.54
     - +0.46
   * - line, quiet
     - 100
     - rise
     - 225.51
     - -0.04
     - 279.67
     - +0.20
   * - line, quiet
     - 100
     - fall
     - 556.16
     - -0.05
     - 915.37
     - +0.46
   * - line, quiet
     - 500
     - rise
     - 386.74
     - -0.12
     - 332.08
     - +0.30
   * - line, quiet
     - 500
     - fall
     - 743.61
     - -0.18
     - 907.66
     - +0.43

The second table gives buf_8.

.. list-table::
   :header-rows: 1

   * - load
     - input slew, ps
     - input
     - delay, ps
     - model error, ps
     - slew, ps
     - model error, ps
   * - 10 fF
     - 30
     - rise
     - 74.23
     - -0.02
     - 27.28
     - +0.04
   * - 10 fF
     - 30
     - fall
     - 104.01
     - -0.09
     - 23.56
     - +0.02
   * - 10 fF
     - 100
     - rise
     - 99.55
     - -0.05
     - 27.71
     - +0.04
   * - 10 fF
     - 100
     - fall
     - 135.53
     - -0.15
     - 23.61
     - +0.02
   * - 10 fF
     - 500
     - rise
     - 166.73
     - -0.32
     - 38.14
     - +0.16
   * - 10 fF
     - 500
     - fall
     - 290.31
     - -0.34
     - 35.38
     - +0.09
   * - 100 fF
     - 30
     - rise
     - 160.76
     - -0.02
     - 143.49
     - +0.13
   * - 100 fF
     - 30
     - fall
     - 153.93
     - -0.06
     - 68.44
     - +0.04
   * - 100 fF
     - 100
     - rise
     - 185.73
     - -0.06
     - 143.50
     - +0.13
   * - 100 fF
     - 100
     - fall
     - 185.39
     - -0.13
     - 68.48
     - +0.04
   * - 100 fF
     - 500
     - rise
     - 255.20
     - -0.26
     - 145.43
     - +0.19
   * - 100 fF
     - 500
     - fall
     - 347.96
     - -0.36
     - 75.95
     - +0.13
   * - line, same
     - 30
     - rise
     - 146.57
     - -0.01
     - 124.24
     - +0.09
   * - line, same
     - 30
     - fall
     - 140.93
     - -0.06
     - 79.94
     - +0.05
   * - line, same
     - 100
     - rise
     - 172.72
     - -0.05
     - 124.03
     - +0.09
   * - line, same
     - 100
     - fall
     - 172.12
     - -0.12
     - 80.60
     - +0.04
   * - line, same
     - 500
     - rise
     - 254.74
     - -0.25
     - 136.45
     - +0.17
   * - line, same
     - 500
     - fall
     - 334.80
     - -0.30
     - 94.93
     - +0.14
   * - line, opposite
     - 30
     - rise
     - 278.17
     - +0.05
     - 525.20
     - +0.76
   * - line, opposite
     - 30
     - fall
     - 181.22
     - -0.02
     - 106.64
     - +0.09
   * - line, opposite
     - 100
     - rise
     - 302.20
     - +0.02
     - 527.20
     - +0.79
   * - line, opposite
     - 100
     - fall
     - 212.63
     - -0.09
     - 106.69
     - +0.10
   * - line, opposite
     - 500
     - rise
     - 318.47
     - -0.17
     - 617.87
     - +1.14
   * - line, opposite
     - 500
     - fall
     - 372.49
     - -0.31
     - 111.10
     - +0.14
   * - line, quiet
     - 30
     - rise
     - 183.86
     - +0.02
     - 220.38
     - +0.24
   * - line, quiet
     - 30
     - fall
     - 170.32
     - -0.06
     - 101.23
     - +0.08
   * - line, quiet
     - 100
     - rise
     - 209.14
     - -0.01
     - 220.42
     - +0.24
   * - line, quiet
     - 100
     - fall
     - 201.82
     - -0.13
     - 101.26
     - +0.08
   * - line, quiet
     - 500
     - rise
     - 279.82
     - -0.24
     - 222.47
     - +0.31
   * - line, quiet
     - 500
     - fall
     - 365.07
     - -0.31
     - 107.58
     - +0.15

In the ``.ci/run`` of commit 46dbb4c ``make drivers`` validated the 12 plain cases and the one coupled scenario of each cell, and every case met the bound, with the same errors on the plain cases as in the study. On the coupled scenario inv_2's far end took 275.95 ps with an error of -0.05 ps in delay and 363.50 ps with +0.38 ps in slew, and buf_8's took 302.20 ps with +0.02 ps and 527.20 ps with +0.79 ps. The validation took 24 s on two cores, and the tables 61 s.

7.4 Tests
---------

``tests/test_driver_tables.py`` finds the stages of a hand-written inverter chain, a stage of two inputs, a series stack and a NAND3 with its stack inside one stage, and refuses a reconvergent input, a stage of several inputs that a stage feeds, a stage of two outputs, an undriven node, a cycle, a branch off the path to the output and a garbled netlist. It holds the bilinear lookup off the grid in both axes and in the last interval on a table whose corners all differ, refuses a lookup just outside each edge, checks a plain-capacitor stage's four capacitances against the hand values through the same AC deck, checks inv_2's current at 0 V in and 0.9 V out against an operating point of the whole extracted cell to 1e-9, and fails on a garbled or missing sweep output with the run folder named. ``tests/test_playback.py`` checks the table files by hand, charges 1 pF from a 1 uA table at 1 V a microsecond, draws 2 fF dV/dt from a 2 fF table, fails a run that drives a node past its table and a garbled or missing driver file, and holds the validation's bound, its worst pick in both orders and its pending rows.

7.5 Holders
-----------

A quiet victim is held by a cell output in one static input state. Its holder is the cell's measured output current in that state against the output voltage, over the driver tables' axis, with its small-signal output capacitance at each point, and every static input state of a cell is a holder of its own. ``vulpine/drivers/holders.py`` enumerates the states from the kit's functions, refuses a holder asked of a state that does not hold that level, with the cell and state named, and builds each holder from ``decks/hold_dc.sp`` and ``decks/hold_ac.sp``. These hold the whole extracted cell, its transistors and parasitic capacitors written into the deck, with the inputs at their levels and the output forced by a DC source, one DC sweep and one AC run at 1 MHz at each point. A three-state output that is turned off holds neither level, and its holder serves a victim that starts from either rail by initial condition, because its rest level in ngspice is set by junction gmin, not by the cell. ``build/drivers/tt/CELL.holders.json`` holds each state's name, level, current and capacitance.

The weakest holder of each level is the driven state with the least restoring current at 0.8 V from its rail, the voltage that a glitch reaches, where every holder carries no current at its own rail. States whose currents agree within a millionth are one pull-up or pull-down, and of those the one with the least output capacitance there is the weakest, since a glitch on less capacitance rises further. ``python -m vulpine.drivers.holders --corner tt`` built the 36 holders of the seven cells in 8 s on four cores, and named these weakest states. inv_2 holds low weakest with A=1 and high with A=0, buf_8 with A=0 and A=1, nand2_1 with ``A=1,B=1`` and ``A=0,B=1``, nand3_1 with ``A=1,B=1,C=1`` and ``A=0,B=1,C=1``, a21oi_2 with ``A1=1,A2=1,B1=0`` and ``A1=0,A2=1,B1=0``, mux2_1 with ``A0=0,A1=0,S=1`` and ``A0=1,A1=1,S=1``, and ebufn_4 with ``A=0,TE_B=0`` and ``A=1,TE_B=0``. nand3_1 holding high restores 314.8 uA with inputs 000 and 104.9 uA with 011, a third of it. inv_2's held-low table gives 713 ohm at 0 V, 702 to 709 ohm below ground and 1551 ohm at 0.8 V, as the plan gives.

``vulpine/drivers/holding.py`` writes each holder as an ngspice subcircuit, a ``table2D`` current source with a second axis of two equal rows and its capacitance drawn as the drivers' are (section 7.2), and validates it against the transistor cell in the same state. The DC check compares the holder's current at -0.8, 0.05, 0.9, 1.75 and 2.6 V with a DC run of the transistor cell, to the larger of 0.1% and 1 nA, which is ngspice's own relative tolerance. The glitch check holds the victim on line 1 of ``met1_2x1000_s1``, with inv_2 inputs at both far ends and a transistor inv_2 aggressor on line 2 whose input ramps at 100 ps, rising and falling, and measures the victim's glitch at line 1's far and near ends. The peak is the largest excursion from the victim's rest level, held to 15 mV, and the width is the span beyond half the peak around it, held to the larger of 5% and 2 ps, inside a window from the aggressor's edge to 4 ns after it. A victim that is not within a tenth of its peak of its rest level at the window's end is reported as not restored, with its level there held to 15 mV as well, and a case where only one of the two runs is restored misses. A holder that misses must stand in ``signoff/pending`` as ``coupler:holders:CELL/CORNER`` with its worst error, or the command fails. ``make drivers`` validates inv_2's two holders in CI, and ``python -m vulpine.drivers.holding --corner tt`` validates every holder.

The table below gives each holder of that whole run, on 2026-12-21 with the code of commit f56a677 and the extracted netlists and the ladder of the ``.ci/run`` of commit 78dc619, on four cores with ``VULPINE_JOBS=4``. The restoring current is that at 0.8 V from the held rail. The peak is the transistor cell's largest glitch over the four cases, and the errors are the holder's worst over them. Every holder met both bounds, and every DC point lay within 0.5 pA of the transistor cell. The disabled ebufn_4 victims did not come back inside the window in either run, and their end levels agreed within 3.9 mV. mux2_1's output capacitance is negative, down to -3.83 fF, between -1.2 V and -0.45 V in its states that hold low, and its glitches did not reach that range.

.. list-table::
   :header-rows: 1

   * - cell
     - state
     - holds
     - restoring current, uA
     - glitch peak, mV
     - peak error, mV
     - width error of allowed, ps
   * - inv_2
     - ``A=0``
     - high
     - 209.9
     - -734
     - -0.27
     - +0.39 of 36.99
   * - inv_2
     - ``A=1``
     - low
     - 515.7
     - -380
     - +0.43
     - +1.45 of 58.31
   * - buf_8
     - ``A=0``
     - low
     - 2063.0
     - -223
     - +0.43
     - +6.88 of 57.37
   * - buf_8
     - ``A=1``
     - high
     - 839.6
     - -347
     - -0.34
     - -0.42 of 59.09
   * - nand2_1
     - ``A=0,B=0``
     - high
     - 209.9
     - -734
     - -0.24
     - +0.38 of 36.97
   * - nand2_1
     - ``A=0,B=1``
     - high
     - 104.9
     - -926
     - -0.11
     - +0.43 of 59.18
   * - nand2_1
     - ``A=1,B=0``
     - high
     - 104.9
     - -924
     - -0.47
     - +3.15 of 60.27
   * - nand2_1
     - ``A=1,B=1``
     - low
     - 156.1
     - -693
     - +0.35
     - +0.51 of 69.12
   * - nand3_1
     - ``A=0,B=0,C=0``
     - high
     - 314.8
     - -601
     - -0.36
     - +0.23 of 30.95
   * - nand3_1
     - ``A=0,B=0,C=1``
     - high
     - 209.9
     - -731
     - -0.28
     - +0.39 of 37.08
   * - nand3_1
     - ``A=0,B=1,C=0``
     - high
     - 209.9
     - -731
     - -0.28
     - +0.39 of 37.08
   * - nand3_1
     - ``A=0,B=1,C=1``
     - high
     - 104.9
     - -921
     - -0.15
     - +0.47 of 59.34
   * - nand3_1
     - ``A=1,B=0,C=0``
     - high
     - 209.9
     - -731
     - +0.31
     - +1.01 of 37.09
   * - nand3_1
     - ``A=1,B=0,C=1``
     - high
     - 104.9
     - -920
     - +0.46
     - +3.49 of 60.43
   * - nand3_1
     - ``A=1,B=1,C=0``
     - high
     - 104.9
     - -920
     - +2.27
     - +6.85 of 60.39
   * - nand3_1
     - ``A=1,B=1,C=1``
     - low
     - 110.8
     - -781
     - +0.29
     - +0.50 of 79.57
   * - a21oi_2
     - ``A1=0,A2=0,B1=0``
     - high
     - 143.6
     - -838
     - -0.23
     - +0.40 of 46.96
   * - a21oi_2
     - ``A1=0,A2=0,B1=1``
     - low
     - 515.7
     - -380
     - +0.43
     - +1.45 of 58.33
   * - a21oi_2
     - ``A1=0,A2=1,B1=0``
     - high
     - 107.2
     - -908
     - -0.27
     - +0.51 of 58.09
   * - a21oi_2
     - ``A1=0,A2=1,B1=1``
     - low
     - 515.7
     - -380
     - +0.43
     - +1.45 of 58.33
   * - a21oi_2
     - ``A1=1,A2=0,B1=0``
     - high
     - 107.2
     - -905
     - +1.21
     - +6.56 of 59.20
   * - a21oi_2
     - ``A1=1,A2=0,B1=1``
     - low
     - 515.7
     - -379
     - +0.43
     - +1.44 of 58.42
   * - a21oi_2
     - ``A1=1,A2=1,B1=0``
     - low
     - 312.1
     - -519
     - +0.34
     - +0.71 of 61.47
   * - a21oi_2
     - ``A1=1,A2=1,B1=1``
     - low
     - 827.9
     - -313
     - +0.40
     - +0.27 of 57.95
   * - mux2_1
     - ``A0=0,A1=0,S=0``
     - low
     - 257.9
     - -536
     - +0.71
     - +0.56 of 30.44
   * - mux2_1
     - ``A0=0,A1=0,S=1``
     - low
     - 257.9
     - -536
     - +0.71
     - +0.55 of 30.44
   * - mux2_1
     - ``A0=0,A1=1,S=0``
     - low
     - 257.9
     - -536
     - +0.67
     - +0.64 of 30.44
   * - mux2_1
     - ``A0=0,A1=1,S=1``
     - high
     - 104.9
     - -927
     - -0.33
     - +0.46 of 59.15
   * - mux2_1
     - ``A0=1,A1=0,S=0``
     - high
     - 104.9
     - -927
     - -0.29
     - +0.43 of 59.15
   * - mux2_1
     - ``A0=1,A1=0,S=1``
     - low
     - 257.9
     - -536
     - +0.67
     - +0.64 of 30.44
   * - mux2_1
     - ``A0=1,A1=1,S=0``
     - high
     - 104.9
     - -927
     - -0.37
     - +0.46 of 59.15
   * - mux2_1
     - ``A0=1,A1=1,S=1``
     - high
     - 104.9
     - -927
     - -0.37
     - +0.46 of 59.15
   * - ebufn_4
     - ``A=0,TE_B=0``
     - low
     - 624.2
     - -373
     - +0.39
     - -0.37 of 27.81
   * - ebufn_4
     - ``A=0,TE_B=1``
     - off
     - off
     - -1186
     - -4.51
     - -1.62 of 195.00
   * - ebufn_4
     - ``A=1,TE_B=0``
     - high
     - 207.5
     - -715
     - -0.97
     - -0.91 of 66.90
   * - ebufn_4
     - ``A=1,TE_B=1``
     - off
     - off
     - +1183
     - +6.34
     - -1.06 of 185.20

The planted fault "holding transistor length doubled" is ``tests/faults/holder_length_doubled.patch``. It doubles the length of inv_2's two pull-down nfets, those with a diffusion on Y, in the hold-sweep decks of the state that holds Y low, and leaves the extracted netlist, which the transistor runs read, as it is. Its [[fault]] entry builds inv_2's holders and validates the held-low holder, whose glitch peak must miss. In a run of it during this work the patched holder's peaks lay 66 to 101 mV from the transistor cell's, against the plan's estimate of about 107 mV, and all five DC points missed. ``tests/test_holding.py`` applies the patch to a copy and finds the netlist byte for byte unchanged.

``tests/test_holders.py`` picks the weaker of two states in both orders, with currents just within and just past a millionth of each other, refuses a state that does not hold the asked level, checks a resistor held by 1 kohm against its hand current and inv_2 held low at 0.8 V against an operating point of the extracted cell, and fails on a garbled or missing sweep output with the run folder named. ``tests/test_measure.py`` measures a triangle glitch of each sign by hand, picks the larger of two bumps in both orders and reports a victim that is not back by the window's end. ``tests/test_holding.py`` charges 1 pF from a held 1 uA table at 1 V a microsecond and fails a run that leaves the table.

7.6 Cells of several inputs
---------------------------

A stage is the channel-connected group of its transistors, so the middle nodes of a series stack, which touch no gate, lie inside it, and a stage may take gates on several inputs. nand3_1 and a21oi_2 are then one stage each, of three inputs. Such a stage is tabulated once for each arc that switches it, each input pin under each of its sensitising side states, against the switching input and the output with the stage's other inputs at the side state's levels, and the stack's middle nodes settle at DC at every point. The capacitors on those middle nodes go into the stage's own tabulation, since the playback holds no node for them. The driver file holds the tables of every arc, each with its switching input and side state, and the playback writes one subcircuit an arc, with the side inputs held at their levels by the deck. A cell whose arc reaches one stage through two of its inputs is refused, because a table of one switching input cannot hold it. mux2_1's S reaches its output stage through S and through the inverter that S drives, and ebufn_4's TE_B reaches Z through TE_B and its inverter, so both cells are refused, as is a stage of several inputs that another stage feeds.

``python -m vulpine.drivers.tables`` and ``python -m vulpine.drivers.validate`` built and validated nand3_1 and a21oi_2 at tt on 2026-12-21 with the code of commit 9f409fa and the extracted netlists of the ``.ci/run`` of commit 78dc619, on the plain loads of section 7.3, on four cores. The tables took 114 s and the validation 39 s, and on two cores in an earlier run of the same code 207 s and 97 s, so they are not in ``make drivers``. inv_2's and buf_8's driver files came out byte for byte as before. The table below gives each arc's worst delay and slew errors against their bounds, in ps, and its cases that miss.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - side state
     - worst delay error
     - worst slew error
     - misses
   * - nand3_1
     - A
     - ``B=1,C=1``
     - -0.29 of 12.16
     - +0.48 of 10.26
     - 0 of 12
   * - nand3_1
     - B
     - ``A=1,C=1``
     - -2.71 of 12.05
     - +2.06 of 7.06
     - 0 of 12
   * - nand3_1
     - C
     - ``A=1,B=1``
     - -4.57 of 10.89
     - +3.88 of 7.44
     - 0 of 12
   * - a21oi_2
     - A1
     - ``A2=1,B1=0``
     - +5.05 of 3.08
     - +2.94 of 2.83
     - 2 of 12
   * - a21oi_2
     - A2
     - ``A1=1,B1=0``
     - +5.18 of 3.30
     - +10.99 of 9.16
     - 4 of 12
   * - a21oi_2
     - B1
     - ``A1=0,A2=0``
     - -0.28 of 5.12
     - +0.48 of 5.11
     - 0 of 12
   * - a21oi_2
     - B1
     - ``A1=0,A2=1``
     - +0.16 of 2.00
     - +0.95 of 6.98
     - 0 of 12
   * - a21oi_2
     - B1
     - ``A1=1,A2=0``
     - +3.35 of 5.19
     - +4.34 of 7.80
     - 0 of 12

nand3_1 met the bound in every case. a21oi_2's arcs through its series pull-down, A1 with A2 high and A2 with A1 high, missed in 6 of their 24 cases, by up to 5.18 ps of delay against 3.30 ps allowed on 10 fF at a 30 ps rising input, where the stack's middle node holds charge that a table settled at DC leaves out. Each of those two arcs stands in ``signoff/pending`` with its worst error until it passes. The B1 arcs met the bound.

7.7 Voltage reach of a held victim
----------------------------------

The driver and holder tables stop 1.5 V beyond each rail, and a victim's near end must stay inside them. ``python -m vulpine.drivers.reach --corner CORNER`` runs the three-line 1000 um set ``met1_3x1000_s1`` in ngspice at the corner's models, supply and temperature, with the middle line held by a transistor cell and both outer lines driven by transistor buf_8s, the strongest drivers of the sample, at the fastest slew of buf_8's kit index, 10 ps. Every far end carries an inv_2 input. The victims are inv_2 held in each state and the disabled ebufn_4 with A low and A high, each started from 0 V and from VDD by initial condition, and the aggressors switch together both ways. The command reports each case's lowest and highest near-end voltage and its margin to -1.5 V and VDD + 1.5 V, and fails when a near end comes within 0.2 V of either, four points of the tables' 50 mV axis, which leaves room beyond the holder's 15 mV of glitch error for aggressor alignments and holders that these runs leave out. Each run lasts 4 ns past the aggressors' ramp, must not extend an extreme by 1 mV in its last fifth, and runs again at half its 0.25 ps step, which must not move an extreme by 1 mV.

In its run on 2026-12-21, with the code of commit 9f409fa and the extracted netlists and ladders of the ``.ci/run`` of commit 78dc619, the near end at ff stayed between -1.039 V and 3.014 V, 0.436 V inside the tables' top of 3.45 V at its closest, for inv_2 held high under rising aggressors. Held low, inv_2 reached -0.801 V, and the disabled ebufn_4 reached -1.039 V and 2.988 V. At tt the same set reached -0.943 V and 2.740 V, so ff goes 0.085 to 0.15 V further, as the plan expects, and 1 V of margin would not have held either corner. The command passed at both corners. The largest move at half the step was 0.009 mV.

On the pair ``met1_2x1000_s1`` at tt with one buf_8 aggressor, inv_2 reached -0.419 V and 2.382 V, and the disabled ebufn_4 -0.871 V and 2.675 V. The plan quotes -0.77 V and 2.46 V for the pair at tt without naming its victim, aggressor or slew, and the disabled ebufn_4's -0.84 to -0.87 V matches the design review's -0.82 to -0.91 V for that victim.

The far ends, which the command reports but does not judge, are receivers' inputs without a clamp of their own, and at ff they reached -1.486 V, 14 mV inside the tables' bottom, and 3.294 V. A far end feeds the receiving cell's input tables once the solver reads them there, and that margin stands in ``signoff/pending`` as ``coupler:drivers:far-end-reach``.

8 Run time
==========

8.1 Characterisation cost
-------------------------

``bench/characterise_cost.py`` characterised the seven cells of the sample at tt with commit 96f6618, before the cost repair, and with commit e2798fe, side by side on 2026-12-21, each from a copy of its commit's files with the same extracted netlists and on two cores of its own with ``VULPINE_JOBS=2``, while the ``.ci/run`` of section 5 held two further cores. The table below gives that run. The worst centre is each cell's largest error at a cell centre as a share of the bound there.

.. list-table::
   :header-rows: 1

   * - figure
     - commit 96f6618
     - commit e2798fe
   * - wall time
     - 1570 s
     - 810 s
   * - processor time
     - 3086 s
     - 1564 s
   * - ngspice runs
     - 15,319
     - 13,547
   * - worst centre, inv_2, buf_8, nand2_1
     - 0.38, 0.43, 0.47
     - 0.38, 0.43, 0.47
   * - worst centre, nand3_1, a21oi_2, mux2_1, ebufn_4
     - 0.38, 0.39, 0.36, 0.42
     - 0.41, 0.39, 0.36, 0.46

The repair made the characterisation 1.94 times faster in wall time and 1.97 times in processor time, against the 1.8 times that it was set. Every worst centre stayed below the half of the bound that the refinement aims at. Four changes share the gain. A model load takes 0.25 s in place of 6 to 7 s (section 4.1), ``alter`` spares the re-parse of the circuit on every run, each input pin's index splits only where its own groups need points (section 4.3), and the disable runs end soon after the departure (section 4.4). The batches' own time, read from the two runs' folders, came to 3051 s before and 1535 s after. After the repair ebufn_4 took 31% of it, a21oi_2 21%, buf_8 19%, mux2_1 13% and the pin capacitance runs 8%.

The plan's budget for the characterisation at one corner is about 740 s on two cores, 650 s for the six cells of the specification and about 90 s for nand2_1. The characterisation took 799 s in the ``.ci/run`` of section 5, whose two cores shared the machine with the benchmark, and 811 s in that of section 8.2 on an otherwise idle machine, so it misses the budget by about 70 s. The plan's figure assumed an index for each timing group and output edge, where each pin's groups and their four tables share one index here, as the plan's section 9.4 gives it. The miss stands open in ``signoff/pending`` as ``coupler:budget:characterisation``. In a side-by-side probe about two hours later the same commit took 1183 s, and a variant whose delay runs settled for one expected output edge in place of two took 1107 s, so the settling time was left as it is. A bus handoff of 0.3 ns in place of 1 ns, which would have shortened ebufn_4's enable runs, moved their delays and slews by up to 20.6 ps in another probe, so the handoff stays at 1 ns. These were probes during this work.

8.2 Continuous integration
--------------------------

The ``.ci/run`` of commit 653b991, on two cores of an otherwise idle machine, took 1447 s, 24 of the 60 minutes that the plan gives CI, and 1406 s of it before the sign-off. Its Liberty file was the same, byte for byte, as that of section 5. The tests took 298 s and the characterisation of the seven cells 811 s, of which the pin capacitance runs took 56 s, the rough runs at the index corners 10 s, and the three refinement rounds 146 s, 314 s and 282 s. The sign-off took about 41 s.

The ``.ci/run`` of commit 510b57d, the first with nand2_1 and ``make map``, took 2390 s on two cores, 40 of the 60 minutes that the plan gives CI, and 2359 s of it before the sign-off. The tests took 318 s and the characterisation of the seven cells 1756 s, of which the pin capacitance runs took 70 s, the rough runs at the index corners 82 s, and the three refinement rounds 410 s, 569 s and 622 s. The set-up, the extractions, ``make dcalc``, ``make map`` and the line sets' extraction, sweeps and fits took the other 285 s before the sign-off, and the sign-off about 31 s.

In the ``.ci/run`` of commit 624a19a ``make sweep`` swept the 108 nets in 5 s and ``make fit`` fitted them in 34 s, on two cores, beside 49 s for ``make lines``. The run's whole time is not given, because a second ``.ci/run`` of the same commit shared its two cores for most of it.

The ``.ci/run`` of commit 37cbfef, the first with the line sets, took 2453 s on two cores, 41 of the 60 minutes that the plan gives CI. The tests took 384 s, ``make extract`` 83 s for six cells at three corners, ``make sample`` 26 s of extraction and 1816 s of characterisation, ``make dcalc`` about 40 s, ``make lines`` 39 s for 36 line sets at three corners with their study, checks and SPEF, and the sign-off about 30 s, 10 s of it for the planted fault. The wire part of the plan's budget is 5 minutes.

The whole ``.ci/run`` of section 5 took 2352 s on two cores, 39 of the 60 minutes that the plan gives CI. Of this, the set-up and tests took about 390 s (the tests 343 s), the extraction 35 s, the characterisation 1875 s, ``make dcalc`` about 40 s and the sign-off 14 s. Within the characterisation the pin capacitance runs took 77 s, the rough runs at the index corners 126 s, and the three refinement rounds 391 s, 662 s and 615 s.

The ``.ci/run`` of commit cdc9338 took 1418 s, with the tests at 188 s and the characterisation at 1173 s, of which the pin charges took 65 s and the rounds 258 s, 377 s and 367 s. The rounds of section 5 ran on the same index sizes. To tell the change from the machine, the code of commit 9a480b7 and that of commit 79310af then characterised the sample side by side on copies of that run's extracted netlists, each held to two cores of its own with ``VULPINE_JOBS=2``. They took 1861 s and 1863 s, so the machine was slower on that day and this change costs no time. The pin capacitance runs took 62 s against 118 s of the charge runs, and the rounds took 397 s, 670 s and 593 s against 503 s, 644 s and 605 s. The tables of inv_2, buf_8, nand3_1, a21oi_2 and mux2_1 were the same in both files to the last digit.

The first form of the pin capacitance runs, with 29 capacitors, a longest step down to 0.05 ps and 1 ns after each ramp, took about 230 s on six cores in a trial build during this work, since a run at the fastest slew took about 20,000 time points of 50 driver copies and 21 cells. The form of section 4.5 took 77 s on two cores in the run of section 5. It moved no figure by more than 0.085% from a probe with 57 capacitors and a longest step of 0.05 ps, and a longest step of up to 20 ps moved one by 1.24% in another probe, so the step was not lengthened further.

The ``.ci/run`` of commit 6b589fd, before the step changes of section 4.4, took 1559 s, 1294 s of it characterisation, while other runs shared the machine.

The characterisation of inv_2 and buf_8 by the fixed-step build (commit 63e5cb7) and by the build of section 4.4 (commit 420e2bf) ran side by side on 2026-12-20, each on copies of the same extracted netlists and held to two cores of its own with ``VULPINE_JOBS=2``. The table below gives both.

.. list-table::
   :header-rows: 1

   * - build
     - elapsed
     - processor time
     - time points that ngspice wrote
   * - fixed 2 ps step, commit 63e5cb7
     - 345 s
     - 600 s
     - 4,711,837
   * - step from the expected edge, commit 420e2bf
     - 238 s
     - 424 s
     - 2,366,731

The new build was 1.45 times faster. It wrote half as many time points, but a time point costs more at the longer steps, so the gain in time is smaller than the gain in points. Its pin capacitance runs cover the seven slews of the kit's index in place of one.

Earlier runs of the sample, before these changes, are recorded here for their run times. The ``.ci/run`` of commit 420e2bf, with inv_2 and buf_8 alone, took 347 s, 242 s of it characterisation. That of commit b8fe520 took 260 s, 223 s of it characterisation, and that of commit 9dfb743 took 377 s, 319 s of it characterisation, on a slower day. The samples of commits a9e2db9 and 9dfb743, run side by side on two cores each, characterised in 372 s and 373 s, so the progress lines, stop checks and library merge added then cost no measurable time.

9 Unmet items
=============

``signoff/pending`` is the one list of what is unmet or not built yet. It holds the characterisation at ss and ff, the items that miss the capacitance check (section 3.5), order reduction, the Thevenin drivers, the current-source drivers of mux2_1 and ebufn_4 and of every cell at ss and ff, the two arcs of a21oi_2 whose drivers miss (section 7.6), the holders at ss and ff, the far ends' reach at ff (section 7.7), the solver and its four figures, the written subcircuits and SDF, the timed paths, two of the five planted faults, the speed targets of the Vector Fitting benchmark that were missed (section 6.7), the characterisation's run time against the plan's budget (section 8.1) and the next release's pad routes and SRAM bitlines. No net misses the fit target and every model is passive, so no ``coupler:fit:`` or ``coupler:passivity:`` row stands there, and the row that stood for the passivity check before it was built is gone.

It also holds two rows whose reasons start with 'tool:', for ebufn_4's delay and slew items in signoff's arcs check, which ``make dcalc`` stands in for (section 4.7). The mapping of the timed paths' own design, with two ebufn_4 on a bus, waits with the timed paths (``coupler:sta:yosys-mapping``).
