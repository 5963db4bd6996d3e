# vulpine-coupler

vulpine-coupler is being built to state the crosstalk glitch and delay push-out that sky130_fd_sc_hd cells suffer and cause on coupled met1 and met2 routes. Today it draws 36 sets of parallel met1 and met2 lines, extracts them, the six cells of its specification (sky130_fd_sc_hd__inv_2, __buf_8, __nand3_1, __a21oi_2, __mux2_1 and __ebufn_4) and __nand2_1, which Yosys's ABC needs, with Magic at the three corners, turns each line into an RC ladder that it checks and writes as SPEF for OpenSTA, sweeps each ladder's port admittance in ngspice, fits it by its own relaxed fast Vector Fitting and checks and enforces the model's passivity, and characterises the cells in ngspice into an NLDM Liberty file at the typical corner (tt), with the three-state arcs of ebufn_4, whose tables it also reads back through OpenSTA against ngspice, and maps a small design onto it through Yosys. The order reduction, the driver models, the transient solver and the SDF and subcircuit writers are not built yet. Each of them stands in `signoff/pending` with the reason why it is open. `doc/datasheet.rst` gives the measured figures and `doc/design_review.rst` the project's review table.

## 1 Tools

The project runs on a machine with the tools below on PATH and the sky130A kit under `$PDK_ROOT`.

| tool | use |
|---|---|
| Magic 8.3 with the kit's sky130A technology file | cell extraction, capacitance only, and line-set drawing and extraction |
| ngspice 45 with the kit's libs.tech/combined device models | every simulation |
| `signoff` | the project's sign-off |
| OpenSTA (`sta`) | the delay calculation check of the written Liberty and the read check of the SPEF |
| Yosys | the mapping check of the written Liberty |
| Python 3.11 with venv | the package and its tests (numpy, scipy, lmfit, spicelib, matplotlib, pytest and scikit-rf, installed by the commands below) |

`signoff` is the tool that judges what the project builds. Its last line is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## 2 Commands

The ten commands below are all that a user needs.

```
make sample     # extract and characterise the embedded default sample
make dcalc      # read the sample's three-state tables in OpenSTA and compare with ngspice
make map        # map a small design onto the sample's Liberty through Yosys and read it in OpenSTA
make extract    # extract the seven cells at tt, ss and ff
make lines      # draw, extract, check and write the line sets at tt, ss and ff
make sweep      # sweep the port admittance of every line set at tt, ss and ff
make fit        # fit every swept line set and judge it on the unseen frequencies
make drivers    # build the drivers of inv_2 and buf_8 and inv_2's holders at tt and play them back in ngspice
make test       # run the tests
make signoff    # make sample, then signoff run signoff/vulpine.toml
```

Each command sets up the machine first. `scripts/install-system` installs make, ngspice, magic and python3-venv from Debian's packages where a command is missing (as root, or through sudo), and then a virtual environment in `.venv` gets the package and its Python dependencies. Nothing is installed when everything is there.

The sample is the seven cells at tt. On two cores `make sample` took about 840 s in the `.ci/run` of commit 653b991 (datasheet, section 8), 27 s of it in Magic and 811 s in the ngspice sweeps. In the `.ci/run` of commit 37cbfef `make dcalc` took about 40 s, `make extract` 83 s and `make lines` 39 s. The table below gives what they write.

| path | contents |
|---|---|
| `build/extracted/CORNER/CELL.spice` | the cell as Magic extracted it, capacitance only, in the kit's port order |
| `build/gds/SET.gds` | a line set as drawn from `layouts/lines.toml` |
| `build/extracted/CORNER/lines/SET.json` | a line set's resistances and capacitances as Magic extracted them |
| `build/extracted/CORNER/SET.spice` | a line set's ladder of K sections a line |
| `build/extracted/CORNER/spef/` | the SPEF of each line set, the Verilog netlist that links them and OpenSTA's log |
| `build/extracted/CORNER/lines.json` | the convergence study, the capacitance and resistance checks and OpenSTA's figures against the ladders |
| `build/yparams/CORNER/SET.npz` and `SET.yNp` | a line set's port admittance samples on the grid and at the 40 unseen frequencies as numpy arrays, and the grid's as a Touchstone file in Y form (N ports) |
| `build/models/CORNER/SET.json` | a line set's fitted model, its poles, residues, Y(0) and e, written only when it meets the fit target on the unseen frequencies |
| `build/models/CORNER/fits.json` and `fits.txt` | each net's order, poles, held-back, fitted and unseen errors and verdict, and the orders tried |
| `build/models/CORNER/histograms/SET.png` and `SET.txt` | the histogram of a net's unseen errors and the table of each element's root-mean-square and largest error at the held-back and unseen frequencies |
| `build/drivers/CORNER/CELL.json` | a cell's current-source driver, each stage's DC current and four capacitance tables over -1.5 V to VDD + 1.5 V and the netlist's parasitic capacitors |
| `build/drivers/CORNER/CELL.holders.json` | one holder a static input state of the cell, its output current and capacitance over the same axis |
| `build/drivers/CORNER/holding/` and `holding.json` | each holder as an ngspice subcircuit, and its DC and glitch validation against the transistor cell |
| `build/drivers/CORNER/playback/` and `validation.json` | each driver as an ngspice subcircuit of table2D sources with its table files, and its validation against the transistor cell |
| `build/lib/CORNER/vulpine_hd.lib` | the corner's Liberty file, with the delay and slew tables, pin capacitances, functions and areas of every cell that meets the bound |
| `build/lib/CORNER/characterisation.json` | the characterisation report, with the index and refinement rounds of each input pin to each output, worst cell-centre error, pin capacitances at each slew of the pin driver, the own capacitance that a three-state output's load index holds, side states with the state that sets each table entry, and which cells were run, kept or left out |
| `build/lib/CORNER/dcalc.json` | the delay calculation check of `make dcalc`, one row a figure |
| `build/lib/CORNER/mapping.json` and `map/` | the cells that Yosys mapped, each mapped input pin with its timing arcs in OpenSTA, and the runs' scripts, logs and mapped netlist |
| `build/runs/CORNER/CELL/` | the deck and ngspice log of each batch of the last run, one folder a batch |
| `build/runs/CORNER/pins/` | the decks and ngspice logs of the last pin capacitance runs |
| `build/signoff/vulpine/` | signoff's report.json and its tools' logs, written by `make signoff` |

`.ci/run` runs `make test`, `make extract`, `make sample`, `make dcalc`, `make map`, `make lines`, `make sweep`, `make fit` and `make drivers`, prints `signoff/pending` and runs the sign-off whole. `make dcalc` exits with status 1 when any figure misses the bound, which fails CI. `make map` exits with status 1 when Yosys or ABC prints any warning or error, when ABC passes over a cell other than a three-state one, or when an input pin of a mapped instance has no timing arc in OpenSTA (datasheet, section 4.9). `make lines` needs the tt Liberty of `make sample`, which links the SPEF in OpenSTA, and exits with status 1 when the ladder's K is not converged, a resistance misses its limit, OpenSTA's figures differ from the ladders, or a capacitance item misses without its row in `signoff/pending` (datasheet, section 3). `make sweep` needs the ladders of `make lines` and exits with status 1 when ngspice's frequencies are not the grid's or the unseen set's, or a sample is not finite or not reciprocal. `make fit` exits with status 1 when a net converges at no order of its list, when a net misses the fit target on the unseen frequencies, or when enforcement leaves a model with a band of singular values above 1, without its row in `signoff/pending` (datasheet, sections 6.3 and 6.8). A failure inside either step ends as one line that names the net and the step. `make drivers` needs the cells of `make extract` and the ladders of `make lines`, and exits with status 1 when a driver model misses the bound against its transistor cell on a plain load or on CI's coupled scenario or a holder misses its DC or glitch bounds, without its row in `signoff/pending` (datasheet, sections 7.3 and 7.5).

## 3 Single steps

Single steps run as `.venv/bin/python -m vulpine lines --corner tt SET ...`, `.venv/bin/python -m vulpine sweep --corner tt SET ...`, `.venv/bin/python -m vulpine fit --corner tt SET ...`, `.venv/bin/python -m vulpine passivity --corner tt SET ...`, `.venv/bin/python -m vulpine.drivers.tables --corner tt CELL ...`, `.venv/bin/python -m vulpine.drivers.validate --corner tt [--sample | --coupled] CELL ...`, `.venv/bin/python -m vulpine.drivers.holders --corner tt CELL ...`, `.venv/bin/python -m vulpine.drivers.holding --corner tt [CELL ...] [--state NAME ...]`, `.venv/bin/python -m vulpine.drivers.reach --corner ff`, `.venv/bin/python -m vulpine extract --corner tt CELL ...`, `.venv/bin/python -m vulpine characterise --corner tt CELL ...`, `.venv/bin/python -m vulpine dcalc --corner tt CELL ...` and `.venv/bin/python -m vulpine map --corner tt`. Without cells or corners they take the sample's, except that `dcalc` without cells takes the cells of the corner's Liberty whose outputs state a capacitance, and `lines`, `sweep` and `fit` without sets or corners take every line set at every corner. `fit --rows` prints the pending rows of the nets that miss the fit target or are not passive, `passivity` checks every written model again and prints the figures of signoff's passivity rows, and a fit of some sets keeps the report entries of the others. `lines --checks-only` draws, extracts and checks without the ladders, the study and the SPEF, and `lines --rows` prints the pending rows of the capacitance misses. A run of some line sets keeps the figures and report entries of the others, and the Verilog netlist beside the SPEF files links the sets of the last run. `drivers.validate` runs the plain loads alone, with `--sample` also CI's one coupled scenario a cell, and with `--coupled` the whole study of every coupled case (datasheet, section 7.3).

A characterisation needs the extracted netlist of sky130_fd_sc_hd__inv_2 at the corner as well, because that cell drives every pin whose capacitance is measured (datasheet, section 4.5).

A characterisation of some cells keeps the others. The corner's Liberty file holds the cells just run that meet the bound, beside every cell of the earlier file that was not run again, and the command prints which cells it ran and which it kept. A kept cell is marked when its netlist has changed since it was characterised. A cell that was run again and now misses the bound leaves the file and stays in the report as left out. An earlier Liberty file or report that does not read stops the run before any work, so that no cell is dropped unseen.

Every input is checked before the run folders of the last run are replaced. The command prints a line after each finished batch with the batches done, the batches planned and the seconds since the step began.

The environment variable `VULPINE_JOBS` sets the number of ngspice processes that run at once (default: one a core that the process may use). A value that is not a whole number of 1 or more stops the command before any work, with one line that names it.

An interrupt (Ctrl-C, or SIGINT to the main process) cancels the batches not yet started, ends the running ngspice processes by their process ids and prints one line that says what was left unfinished. The Liberty file and report stay as they were, and the command exits with status 130.

## 4 Step rule benchmark

`.venv/bin/python bench/step_rule.py` runs the kit grid of the sample's cells under the sweep's step rule, half of it, the earlier fixed 2 ps rule and ngspice's own step control at three print steps, and compares each with a run at an eighth of the rule's step. It prints each rule's time points, batch seconds and largest difference from that reference, and writes its runs under `build/bench/step_rule/`. It needs the netlists that `make sample` extracts. The datasheet, section 4.4, gives a run of it.

## 5 Vector Fitting benchmark

`.venv/bin/python bench/vectfit_speed.py` fits a 48-port case, a bus of 24 met1 lines built from the Magic figures of `met1_3x1000_s1` at tt and swept in ngspice at 21 frequencies, and the 6-port `met1_3x1000_s1` at tt, each by the fast formulation, by the project's plain formulation and by scikit-rf's VectorFitting, on one core. The fast and plain fits take the project's own weighting, and the comparison with scikit-rf gives the project's fitter scikit-rf's weighting. It prints each fit's seconds, relocations and held-out errors relative to each element's peak, and the ratios against the plan's targets. The plain fit of the bus builds a matrix of about 4.2 GB, holds about 9.2 GB at its peak and takes over half an hour, and `--no-plain-bus` leaves it out. It needs the line sets of `make lines`. The datasheet, section 6.7, gives a run of it.

The planted fault's own command, `.venv/bin/python -m vulpine.fit.case tests/cases/rlc_ladder.spice --order 3`, sweeps and fits the RLC case of section 6.6 of the datasheet and prints its held-out error.

## 6 Characterisation cost benchmark

`.venv/bin/python bench/characterise_cost.py BEFORE [AFTER]` characterises the sample at tt with two commits side by side, each from a copy of the commit's files under `build/bench/cost/` with the extracted netlists of `build/extracted/tt/`, each on two cores of its own (`--cores 0,1 2,3` by default) with `VULPINE_JOBS=2`. AFTER defaults to HEAD. It prints each run's wall and processor seconds, its ngspice runs and each cell's worst centre as a share of the bound, and writes `build/bench/cost/report.json`. It needs the netlists of `make extract`. The datasheet, section 8.1, gives a run of it.
