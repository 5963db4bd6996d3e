# ----------------------------------------------------------------------------
# tables.py  DC current and capacitance tables of cell stages
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import hashlib
import json
import math
import shutil
import string
import sys
import time
from pathlib import Path

import numpy as np

from .. import VulpineError, files
from .. import kit as kits
from ..kit import device_models, netlist_path
from ..sim import executor as executors
from ..sim import ngspice
from . import characterise
from . import stages as stage_finder

DECKS   = Path(__file__).resolve().parents[2] / "decks"
DC_DECK = DECKS / "stage_dc.sp"
AC_DECK = DECKS / "stage_ac.sp"

# Voltage axis
# Every table spans 1.5 V below ground to 1.5 V above the supply on both
# axes, so that a coupled glitch or an overshoot stays inside it.
BEYOND = 1.5
STEP   = 0.05

# Small-signal runs
# The models are quasi-static (acnqsmod 0), so a stage's admittance is
# G + jwC below the poles of its body and diffusion resistances, tens of
# gigahertz away. Their effect on a capacitance grows as the square of the
# frequency, and a test holds the capacitances at 1 MHz and at 10 MHz within
# 1e-6 of each other. A femtofarad still draws 6e-9 A of imaginary current.
FREQUENCY = 1e6

# Rows of the grid in one AC process. ngspice slows with each analysis that
# one process runs, so the grid is cut into slices of this many input
# voltages, which also share a stage out over the cores.
ROWS = 8

# Agreement of a run's own bias and frequency with what was asked
BIAS_MATCH      = 1e-9
FREQUENCY_MATCH = 1e-9

# Keys of a table file
# A cell of several inputs names them in inputs where a cell of one names it
# in input, and a stage of several inputs holds a table of each arc that
# switches it.
TABLES     = ("current", "c_oo", "c_oi", "c_io", "c_ii")
KEYS       = ("cell", "corner", "vdd", "temp", "netlist", "netlist_sha256", "voltages", "stages", "capacitors",
              "ports", "input", "output")
STAGE_KEYS = ("input", "output", *TABLES)
MULTI_KEYS = ("inputs", "output", "tables")
ARC_KEYS   = ("input", "side", *TABLES)

# Stored vectors of an AC run: the current at x with y driven is x_from_y
CURRENTS = {"c_ii": "in_from_in", "c_oi": "out_from_in", "c_io": "in_from_out", "c_oo": "out_from_out"}
STORED   = ("point", "bias_in", "bias_out", "frequency_in", "frequency_out", *CURRENTS.values())


@dataclasses.dataclass(frozen=True)
class Setup:
    """What every run of one cell at one corner shares."""
    cell:     str
    corner:   str
    vdd:      float
    temp:     float
    models:   str
    power:    tuple
    ground:   tuple
    voltages: tuple


@dataclasses.dataclass(frozen=True)
class Run:
    """One ngspice process: a stage's DC grid, or its small-signal runs at some rows of the grid.

    A stage of several inputs runs once for each arc that switches it, its
    other inputs held at the arc's side levels.
    """
    setup:  Setup
    kind:   str
    number: int
    input:  str
    output: str
    lines:  tuple
    folder: Path
    rows:   tuple = ()
    side:   tuple = ()
    table:  int = 0

    @property
    def raw(self):
        return self.folder / f"{self.kind}.raw"

    def cost(self):
        """Transistor evaluations, the AC runs at two analyses a point."""
        points = len(self.setup.voltages) * (len(self.rows) if self.kind == "ac" else len(self.setup.voltages))
        return len(self.lines) * points * (2 if self.kind == "ac" else 1)


def checked_axis(voltages, vdd, where):
    """The voltages of a table file as an array, refused unless they run from -BEYOND to vdd + BEYOND by STEP or less."""
    if not isinstance(voltages, list) or len(voltages) < 2 or not all(_number(value) for value in voltages):
        raise VulpineError(f"{where}: voltages are not a list of finite numbers")
    voltages = np.asarray(voltages, dtype=float)
    steps = np.diff(voltages)
    if abs(voltages[0] + BEYOND) > BIAS_MATCH or abs(voltages[-1] - vdd - BEYOND) > BIAS_MATCH:
        raise VulpineError(f"{where}: the axis runs from {voltages[0]:.12g} to {voltages[-1]:.12g} V, where it runs "
                           f"from {-BEYOND:g} to {vdd + BEYOND:.12g} V")
    if not (np.all(steps > 0) and steps.max() <= STEP + BIAS_MATCH):
        raise VulpineError(f"{where}: the axis does not rise by {STEP * 1e3:g} mV or less at each step")
    return voltages


def axis(vdd):
    """The common voltage axis, from 1.5 V below ground to 1.5 V above the supply, at 50 mV or finer."""
    span = vdd + 2 * BEYOND
    intervals = math.ceil(span / STEP - 1e-9)
    return tuple(round(-BEYOND + span * number / intervals, 12) for number in range(intervals + 1))


def path(corner, cell, root="."):
    return Path(root) / "build" / "drivers" / corner / f"{cell}.json"


def runs_folder(corner, cell, root="."):
    return Path(root) / "build" / "runs" / corner / "drivers" / cell


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _rails(run):
    return [*(f"v{name.lower()} {name} 0 {run.setup.vdd:g}" for name in run.setup.power),
            *(f"v{name.lower()} {name} 0 0" for name in run.setup.ground),
            *(f"vside{number} side{number} 0 {level * run.setup.vdd:g}"
              for number, (_, level) in enumerate(run.side, 1))]


def _touched(run):
    """The rails that the stage's lines reach, in the setup's order."""
    words = {word for line in run.lines for word in line.split()[1:]}
    return [name for name in (*run.setup.power, *run.setup.ground) if name in words]


def _fields(run):
    rails = _touched(run)
    inputs = " ".join([run.input, *(name for name, _ in run.side)])
    held = "".join(f" side{number}" for number in range(1, len(run.side) + 1))
    named = run.input + "".join(f" {name}={level}" for name, level in run.side)
    subcircuit = "\n".join([f".subckt stage {inputs} {run.output} {' '.join(rails)}", *run.lines, ".ends stage"])
    return dict(cell=run.setup.cell, number=run.number + 1, input=named, output=run.output,
                corner=run.setup.corner, models=run.setup.models, temp=f"{run.setup.temp:g}", subcircuit=subcircuit,
                rails="\n".join(_rails(run)), instance=f"xstage in{held} out {' '.join(rails)} stage", raw=run.raw.name)


def _fill(template, fields):
    try:
        return string.Template(template.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise VulpineError(f"{template}: template field {error} not filled") from error


def dc_deck(run):
    voltages = run.setup.voltages
    step = (voltages[-1] - voltages[0]) / (len(voltages) - 1)
    return _fill(DC_DECK, _fields(run) | dict(count=len(voltages), first=f"{voltages[0]:.12g}",
                                              last=f"{voltages[-1]:.12g}", step=f"{step:.12g}"))


def ac_deck(run):
    voltages, count = run.setup.voltages, len(run.rows) * len(run.setup.voltages)
    vectors = [f"let {name} = vector({count})" for name in STORED]
    lines, point = [], 0
    for row in run.rows:
        lines.append(f"alter vin dc = {voltages[row]:.12g}")
        for column in range(len(voltages)):
            lines.append(f"alter vout dc = {voltages[column]:.12g}")
            for driven, other in (("in", "out"), ("out", "in")):
                lines += [f"alter @v{driven}[acmag] = 1",
                          f"alter @v{other}[acmag] = 0",
                          f"ac lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}",
                          f"let {{$store}}.in_from_{driven}[{point}] = imag(i(vin))",
                          f"let {{$store}}.out_from_{driven}[{point}] = imag(i(vout))",
                          f"let {{$store}}.frequency_{driven}[{point}] = real(frequency)",
                          "destroy $curplot"]
            lines += [f"let {{$store}}.bias_in[{point}] = @vin[dc]",
                      f"let {{$store}}.bias_out[{point}] = @vout[dc]"]
            point += 1
    return _fill(AC_DECK, _fields(run) | dict(points=count, frequency=f"{FREQUENCY:g}", vectors="\n".join(vectors),
                                              runs="\n".join(lines), written=" ".join(STORED)))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_batch(run):
    """(run, {table: rows of values}, seconds in ngspice) of one process."""
    started = time.monotonic()
    run.raw.unlink(missing_ok=True)
    ngspice.run(run.folder, dc_deck(run) if run.kind == "dc" else ac_deck(run))
    seconds = time.monotonic() - started
    return run, (read_dc(run) if run.kind == "dc" else read_ac(run)), seconds


def _matches(found, expected, what, run):
    found = np.asarray(found, dtype=float)
    if found.shape != expected.shape:
        raise VulpineError(f"{run.folder}: {found.size} values of {what} where the run has {expected.size}")
    error = np.abs(found - expected)
    worst = int(np.argmax(error))
    if not error[worst] <= BIAS_MATCH:
        raise VulpineError(f"{run.folder}: {what} is {found[worst]:.12g} at point {worst}, where the run "
                           f"asked for {expected[worst]:.12g}")


def read_dc(run):
    """{"current": (rows, columns)} from a DC run's raw file, rows the input voltage."""
    voltages = np.asarray(run.setup.voltages)
    count = voltages.size
    waves = ngspice.traces(run.raw, ["v(in)", "v(out)", "i(vout)"], scale="v(v-sweep)")
    _matches(waves["v(in)"].real, np.repeat(voltages, count), "the input voltage", run)
    _matches(waves["v(out)"].real, np.tile(voltages, count), "the output voltage", run)
    return {"current": waves["i(vout)"].real.reshape(count, count)}


def read_ac(run):
    """{c_xy: (rows of the run, columns)} from an AC run's raw file, c_xy = dQ_x / dV_y into the stage."""
    voltages = np.asarray(run.setup.voltages)
    count = len(run.rows) * voltages.size
    waves = ngspice.traces(run.raw, list(STORED[1:]), scale=STORED[0])
    _matches(waves["point"].real, np.arange(count, dtype=float), "the point number", run)
    _matches(waves["bias_in"].real, np.repeat(voltages[list(run.rows)], voltages.size), "the input bias", run)
    _matches(waves["bias_out"].real, np.tile(voltages, len(run.rows)), "the output bias", run)
    for name in ("frequency_in", "frequency_out"):
        found = waves[name].real
        bad = np.flatnonzero(~(np.abs(found - FREQUENCY) <= FREQUENCY_MATCH * FREQUENCY))
        if bad.size:
            raise VulpineError(f"{run.folder}: {name} is {found[bad[0]]:.12g} Hz at point {bad[0]}, where the runs "
                               f"are at {FREQUENCY:g} Hz")

    # The stage takes in -i(v) at a forced node, and its charge's share is the
    # imaginary part over omega.
    omega = 2 * np.pi * FREQUENCY
    return {table: -waves[name].real.reshape(len(run.rows), voltages.size) / omega
            for table, name in CURRENTS.items()}


def switching(kit, cell, chain):
    """[[(input, side)] of each stage]: one table of a stage of one input, one an arc of a stage of several."""
    found = []
    for stage in chain.stages:
        if len(stage.inputs) == 1:
            found.append([(stage.input, ())])
            continue
        states = []
        for arc in characterise.arcs(kit, cell):
            if arc.kind != "combinational":
                raise VulpineError(f"{cell.name}: its {arc.kind} arc from {arc.pin} has no driver table")
            if arc.pin in stage.inputs:
                side = tuple((name, level) for name, level in arc.side if name in stage.inputs)
                if {name for name, _ in side} != set(stage.inputs) - {arc.pin}:
                    raise VulpineError(f"{cell.name}: the arc from {arc.pin} sets no level of some input of the "
                                       f"stage driving {stage.output}")
                states.append((arc.pin, side))
        states = list(dict.fromkeys(states))
        unswitched = [node for node in stage.inputs if node not in {pin for pin, _ in states}]
        if unswitched:
            raise VulpineError(f"{cell.name}: no arc switches the stage driving {stage.output} from "
                               f"{', '.join(unswitched)}")
        found.append(states)
    return found


def plan(setup, chain, folder, rows=ROWS, switched=None):
    """The runs of every table of a chain, one DC run and a run a slice of rows each."""
    runs, count = [], len(setup.voltages)
    switched = switched or [[(stage.input, ())] for stage in chain.stages]
    for number, (stage, states) in enumerate(zip(chain.stages, switched)):
        for table, (pin, side) in enumerate(states):
            where = Path(folder) / f"stage{number + 1}"
            if len(stage.inputs) > 1:
                where = where / f"table{table + 1}"
            runs.append(Run(setup, "dc", number, pin, stage.output, stage.lines, where / "dc", side=side, table=table))
            slices = np.array_split(np.arange(count), math.ceil(count / rows))
            for part, chosen in enumerate(slices):
                runs.append(Run(setup, "ac", number, pin, stage.output, stage.lines, where / f"ac{part:02d}",
                                tuple(int(row) for row in chosen), side, table))
    return runs


def assemble(setup, switched, outcomes):
    """[[{table: (n, n)}] of each table] of each stage from its runs' outcomes, each row of each table filled once."""
    size = len(setup.voltages)
    found = [[{table: np.full((size, size), np.nan) for table in TABLES} for _ in states] for states in switched]
    filled = [[{table: np.zeros(size, dtype=int) for table in TABLES} for _ in states] for states in switched]
    for run, values, _ in outcomes:
        rows = list(range(size)) if run.kind == "dc" else list(run.rows)
        for table, block in values.items():
            found[run.number][run.table][table][rows] = block
            filled[run.number][run.table][table][rows] += 1
    for number, states in enumerate(filled):
        for part, tables in enumerate(states):
            for table, counts in tables.items():
                if np.any(counts != 1):
                    which = f" table {part + 1}" if len(states) > 1 else ""
                    raise VulpineError(f"{setup.cell} stage {number + 1}{which}: {table} rows filled "
                                       f"{counts.min()} to {counts.max()} times, where each is filled once")
    return found


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Work:
    setup:    Setup
    chain:    stage_finder.Chain
    netlist:  Path
    source:   str
    folder:   Path
    switched: list = None


def prepare(kit, corner_name, cell_name, root="."):
    """The setup and chain of one cell from its extracted netlist, checked before any run."""
    corner, cell = kit.corner(corner_name), kit.cell(cell_name)
    netlist = netlist_path(corner.name, cell.name, root)
    if not netlist.is_file():
        raise VulpineError(f"{netlist}: extracted netlist not found; extract {cell.name} at {corner.name} first")
    chain = stage_finder.find(netlist, cell.name, (*kit.power, *kit.ground))
    inputs, outputs = cell.inputs(kit), cell.outputs
    if set(chain.inputs) != set(inputs) or (chain.output,) != outputs:
        raise VulpineError(f"{netlist}: the stages of {cell.name} run from {', '.join(chain.inputs)} to "
                           f"{chain.output}, where the kit's cell has inputs {', '.join(inputs)} and outputs "
                           f"{', '.join(outputs)}")
    if chain.ports != cell.ports:
        raise VulpineError(f"{netlist}: ports {' '.join(chain.ports)} differ from the kit's {' '.join(cell.ports)}")
    setup = Setup(cell.name, corner.name, corner.vdd, corner.temp, device_models(kit.models, corner.process),
                  tuple(kit.power), tuple(kit.ground), axis(corner.vdd))
    source = hashlib.sha256(netlist.read_bytes()).hexdigest()
    return Work(setup, chain, netlist, source, runs_folder(corner.name, cell.name, root),
                switching(kit, cell, chain))


def document(work, tables, netlist_name):
    """The JSON form of one cell's tables."""
    setup, chain = work.setup, work.chain
    stages = []
    for stage, states, found in zip(chain.stages, work.switched, tables):
        if len(stage.inputs) == 1:
            stages.append({"input": stage.input, "output": stage.output,
                           **{table: found[0][table].tolist() for table in TABLES}})
            continue
        stages.append({"inputs": list(stage.inputs), "output": stage.output,
                       "tables": [{"input": pin, "side": dict(side), **{table: values[table].tolist()
                                                                      for table in TABLES}}
                                  for (pin, side), values in zip(states, found)]})
    inputs = {"input": chain.input} if len(chain.inputs) == 1 else {"inputs": list(chain.inputs)}
    return {"cell": setup.cell, "corner": setup.corner, "vdd": setup.vdd, "temp": setup.temp,
            "netlist": netlist_name, "netlist_sha256": work.source, "voltages": list(setup.voltages),
            "stages": stages,
            "capacitors": [[capacitor.first, capacitor.second, capacitor.farads] for capacitor in chain.played],
            "ports": list(chain.ports), **inputs, "output": chain.output}


def build(kit, corner_name, cell_names, root=".", executor=None):
    """[(work, written path, [seconds in ngspice of each stage])] of each cell, all runs in one pool."""
    if not cell_names:
        raise VulpineError("no cell named")
    twice = sorted({name for name in cell_names if list(cell_names).count(name) > 1})
    if twice:
        raise VulpineError(f"cell {', '.join(twice)} named twice")
    for template in (DC_DECK, AC_DECK):
        if not template.is_file():
            raise VulpineError(f"{template}: not found")
    works = [prepare(kit, corner_name, name, root) for name in cell_names]

    # Fresh run folders
    runs, owners = [], []
    for number, work in enumerate(works):
        shutil.rmtree(work.folder, ignore_errors=True)
        planned = plan(work.setup, work.chain, work.folder, switched=work.switched)
        runs += planned
        owners += [number] * len(planned)

    # Runs, longest first
    order = sorted(range(len(runs)), key=lambda number: -runs[number].cost())
    started = time.monotonic()
    with executors.batches(executor, started, f"driver tables at {corner_name}",
                           "the tables written before stay as they were") as run_all:
        outcomes = run_all(run_batch, [runs[number] for number in order], title=f"driver tables at {corner_name}")
    by_cell = [[] for _ in works]
    for number, outcome in zip(order, outcomes):
        by_cell[owners[number]].append(outcome)

    # Tables
    found = []
    for work, cell_outcomes in zip(works, by_cell):
        tables = assemble(work.setup, work.switched, cell_outcomes)
        seconds = [sum(spent for run, _, spent in cell_outcomes if run.number == number)
                   for number in range(len(work.chain.stages))]
        name = netlist_path(work.setup.corner, work.setup.cell).as_posix()
        target = path(work.setup.corner, work.setup.cell, root)
        data = document(work, tables, name)
        check(data, target)
        target.parent.mkdir(parents=True, exist_ok=True)
        files.publish(target, json.dumps(data) + "\n")
        found.append((work, target, seconds))
    return found


# ----------------------------------------------------------------------------
# Reading and evaluation
# ----------------------------------------------------------------------------
def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _table(values, size, where):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise VulpineError(f"{where} is not a table of numbers") from None
    if array.shape != (size, size):
        raise VulpineError(f"{where} has shape {array.shape}, where the axis needs ({size}, {size})")
    if not np.all(np.isfinite(array)):
        raise VulpineError(f"{where} holds a value that is not finite")
    return array


def check(data, where):
    """The tables of one cell with numpy arrays, after checking keys, axis, shapes, finite values and the chain."""
    if not isinstance(data, dict):
        raise VulpineError(f"{where}: not a table object")
    keys = KEYS if "inputs" not in data else tuple("inputs" if key == "input" else key for key in KEYS)
    if set(data) != set(keys):
        missing, extra = sorted(set(keys) - set(data)), sorted(set(data) - set(keys))
        raise VulpineError(f"{where}: keys differ (missing {', '.join(missing) or 'none'}, "
                           f"extra {', '.join(extra) or 'none'})")
    for key in ("cell", "corner", "netlist", "netlist_sha256", "input", "output"):
        if key not in data:
            continue
        if not isinstance(data[key], str) or not data[key]:
            raise VulpineError(f"{where}: {key} is not a name")
    if len(data["netlist_sha256"]) != 64 or set(data["netlist_sha256"]) - set("0123456789abcdef"):
        raise VulpineError(f"{where}: netlist_sha256 is not a SHA-256")
    for key in ("vdd", "temp"):
        if not _number(data[key]):
            raise VulpineError(f"{where}: {key} is not a finite number")
    vdd = data["vdd"]

    # Axis
    voltages = checked_axis(data["voltages"], vdd, where)

    # Ports and stages
    ports = data["ports"]
    if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise VulpineError(f"{where}: ports are not a list of names")
    inputs = [data["input"]] if "input" in data else data["inputs"]
    if (not isinstance(inputs, list) or len(inputs) < ("inputs" in data) + 1
            or not all(isinstance(node, str) and node for node in inputs) or len(set(inputs)) != len(inputs)):
        raise VulpineError(f"{where}: inputs are not a list of two or more names")
    for node in [*inputs, data["output"]]:
        if node not in ports:
            raise VulpineError(f"{where}: {'output' if node == data['output'] else 'input'} {node} is not a port")
    if not isinstance(data["stages"], list) or not data["stages"]:
        raise VulpineError(f"{where}: no stages")
    stages, known, node = [], set(inputs), None
    for number, stage in enumerate(data["stages"], 1):
        what = f"{where}: stage {number}"
        several = isinstance(stage, dict) and "inputs" in stage
        keys = MULTI_KEYS if several else STAGE_KEYS
        if not isinstance(stage, dict) or set(stage) != set(keys):
            raise VulpineError(f"{what} does not hold exactly {', '.join(keys)}")
        if not isinstance(stage["output"], str) or not stage["output"]:
            raise VulpineError(f"{what} output is not a name")
        if several:
            stages.append(_several(stage, set(inputs), voltages.size, what))
        else:
            if stage["input"] not in known:
                raise VulpineError(f"{what} starts at {stage['input']}, which neither is a cell input nor ends a "
                                   f"stage before it")
            stages.append({"input": stage["input"], "output": stage["output"],
                           **{table: _table(stage[table], voltages.size, f"{what} {table}") for table in TABLES}})
        node = stage["output"]
        known.add(node)
    if node != data["output"]:
        raise VulpineError(f"{where}: the stages end at {node}, where the cell's output is {data['output']}")

    # Capacitors
    capacitors = data["capacitors"]
    if not isinstance(capacitors, list):
        raise VulpineError(f"{where}: capacitors are not a list")
    for number, capacitor in enumerate(capacitors, 1):
        if (not isinstance(capacitor, list) or len(capacitor) != 3 or not all(isinstance(node, str) for node in capacitor[:2])
                or not _number(capacitor[2]) or capacitor[2] < 0):
            raise VulpineError(f"{where}: capacitor {number} is not [node, node, farads]")
    return dict(data, voltages=voltages, stages=stages)


def _several(stage, inputs, size, what):
    """A stage of several inputs, the cell's own, with one table for each arc that switches it, checked."""
    nodes = stage["inputs"]
    if (not isinstance(nodes, list) or len(nodes) < 2 or not all(isinstance(node, str) for node in nodes)
            or len(set(nodes)) != len(nodes) or not set(nodes) <= inputs):
        raise VulpineError(f"{what} inputs are not two or more of the cell's inputs")
    if not isinstance(stage["tables"], list) or not stage["tables"]:
        raise VulpineError(f"{what} has no tables")
    found, seen = [], set()
    for number, table in enumerate(stage["tables"], 1):
        named = f"{what} table {number}"
        if not isinstance(table, dict) or set(table) != set(ARC_KEYS):
            raise VulpineError(f"{named} does not hold exactly {', '.join(ARC_KEYS)}")
        if table["input"] not in nodes:
            raise VulpineError(f"{named} switches {table['input']}, not an input of the stage")
        side = table["side"]
        if (not isinstance(side, dict) or set(side) != set(nodes) - {table["input"]}
                or not all(level in (0, 1) and not isinstance(level, bool) for level in side.values())):
            raise VulpineError(f"{named} side does not hold a level 0 or 1 of each other input of the stage")
        key = (table["input"], tuple(sorted(side.items())))
        if key in seen:
            raise VulpineError(f"{named} repeats the arc of an earlier table")
        seen.add(key)
        found.append({"input": table["input"], "side": dict(side),
                      **{name: _table(table[name], size, f"{named} {name}") for name in TABLES}})
    unswitched = [node for node in nodes if node not in {table["input"] for table in found}]
    if unswitched:
        raise VulpineError(f"{what} has no table switched from {', '.join(unswitched)}")
    return {"inputs": list(nodes), "output": stage["output"], "tables": found}


def read(path):
    """The tables of one cell from its JSON file, checked."""
    path = Path(path)
    if not path.is_file():
        raise VulpineError(f"{path}: driver tables not found")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise VulpineError(f"{path}: driver tables do not read ({error})") from None
    return check(data, path)


def _interval(voltages, value, what):
    """(index, share) of the axis interval that holds the value; a value outside the axis is an error."""
    if not voltages[0] <= value <= voltages[-1]:
        raise VulpineError(f"{what} voltage {value:.12g} V lies outside the table's {voltages[0]:.12g} to "
                           f"{voltages[-1]:.12g} V")
    index = min(int(np.searchsorted(voltages, value, side="right")) - 1, voltages.size - 2)
    return index, (value - voltages[index]) / (voltages[index + 1] - voltages[index])


def evaluate(table, voltages, vin, vout):
    """Bilinear value of a table at an input and output voltage inside its axis, never clamped."""
    table, voltages = np.asarray(table, dtype=float), np.asarray(voltages, dtype=float)
    row, across = _interval(voltages, float(vin), "input")
    column, down = _interval(voltages, float(vout), "output")
    return float((1 - across) * ((1 - down) * table[row, column] + down * table[row, column + 1])
                 + across * ((1 - down) * table[row + 1, column] + down * table[row + 1, column + 1]))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vulpine.drivers.tables",
                                     description="DC current and capacitance tables of each stage of a cell")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--root", default=".", help="project folder that holds build/")
    parser.add_argument("--corner", required=True, help="corner name")
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        executors.default_jobs()
        kit = kits.load(arguments.kit)
        built = build(kit, arguments.corner, arguments.cells, arguments.root)
    except executors.Interrupted as error:
        print(f"tables: interrupted: {error}", file=sys.stderr)
        return 130
    except VulpineError as error:
        print(f"tables: error: {error}", file=sys.stderr)
        return 1
    for work, target, seconds in built:
        count = len(work.chain.stages)
        for number, (stage, states, spent) in enumerate(zip(work.chain.stages, work.switched, seconds), 1):
            size = len(work.setup.voltages)
            arcs = "" if len(stage.inputs) == 1 else f", {len(states)} arcs (" + "; ".join(
                pin + "".join(f" {name}={level}" for name, level in side) for pin, side in states) + ")"
            print(f"{work.setup.cell} stage {number} of {count}, {stage.label}: {len(stage.transistors)} transistors, "
                  f"{size} by {size} points{arcs}, {spent:.1f} s in ngspice")
        print(f"wrote {target}")
    print(f"driver tables at {arguments.corner}: {len(built)} cells in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
