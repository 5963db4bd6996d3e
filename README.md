# vulpine-coupler

vulpine-coupler states the crosstalk glitch and delay push-out that sky130_fd_sc_hd cells suffer and cause on coupled met1 and met2 routes. It extracts the cells and the coupled lines with Magic, sweeps them in ngspice, fits small passive rational models of the wires, fits driver models of the cells, runs its own transient solver, writes Liberty, SPEF, SDF and subcircuits, and compares every number with ngspice on the full extracted netlist.

Today the flow extracts sky130_fd_sc_hd__inv_2 and sky130_fd_sc_hd__buf_8 from the kit GDS and characterises them into an NLDM Liberty file at the typical corner. The parts that are not built yet stand in `signoff/pending`, each with its reason. `doc/datasheet.rst` gives the measured figures and `doc/design_review.rst` the project's review table.

## 1 Tools

The project runs on a machine with the tools below on PATH and the sky130A kit under `$PDK_ROOT`.

| tool | use |
|---|---|
| Magic 8.3 with the kit's sky130A technology file | cell extraction, capacitance only |
| ngspice 45 with the kit's libs.tech/combined device models | every simulation |
| OpenSTA (`sta`) and Yosys | read the Liberty, SPEF and SDF |
| `signoff` | the project's sign-off |
| Python 3.11 with venv | the package and its tests (numpy, scipy, lmfit, spicelib, pytest, installed by the commands below) |

`signoff` is the tool that judges what the project builds. Its last line is its verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## 2 Commands

Both commands set up a fresh machine by themselves. They make a virtual environment in `.venv` and install the package and its Python dependencies into it.

```
make sample     # extract and characterise the embedded default sample
make test       # run the tests
```

`make sample` writes the extracted netlists to `build/extracted/CORNER/CELL.spice` and the Liberty file to `build/lib/CORNER/vulpine_hd.lib`, with its characterisation report beside it. `signoff run signoff/vulpine.toml` then judges them. `.ci/run` installs what is missing, runs `make test` and `make sample`, prints `signoff/pending` and runs the sign-off whole.

Single steps run as `.venv/bin/python -m vulpine extract --corner tt CELL` and `.venv/bin/python -m vulpine characterise --corner tt CELL`. The environment variable `VULPINE_JOBS` sets the number of ngspice processes that run at once (default: one a core).
