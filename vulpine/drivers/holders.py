# ----------------------------------------------------------------------------
# holders.py  output-current tables of a cell's static input states
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import hashlib
import itertools
import json
import math
import re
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
from .tables import BIAS_MATCH, FREQUENCY, FREQUENCY_MATCH, axis, checked_axis

DECKS   = Path(__file__).resolve().parents[2] / "decks"
DC_DECK = DECKS / "hold_dc.sp"
AC_DECK = DECKS / "hold_ac.sp"

# Probe of the restoring current
# Holders are compared by their current at the voltage that a glitch reaches,
# 0.8 V above ground for a low holder and 0.8 V below the supply for a high
# one. At its own rail every holder carries no current, and its resistance
# there understates how it weakens toward the switching threshold.
PROBE = 0.8

# Restoring currents within this share of each other are the same pull-up or
# pull-down, such as nand3_1's single pull-ups, which agree to a few parts in
# a billion. Of those, the state with the least output capacitance at the
# probe is the weaker, since a glitch on less capacitance rises further.
SAME = 1e-6

LEVELS = {0: "low", 1: "high"}

# Keys of a holder file
KEYS        = ("cell", "corner", "vdd", "temp", "netlist", "netlist_sha256", "voltages", "output", "ports", "holders")
HOLDER_KEYS = ("state", "name", "level", "driven", "current", "c_oo")
TABLES      = ("current", "c_oo")

# Stored vectors of an AC run
STORED = ("point", "bias", "frequency", "current")


# ----------------------------------------------------------------------------
# States
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class State:
    """Static levels of every input of a cell and the output level that they hold, None where the output is off."""
    levels: tuple
    level:  object = None

    @property
    def driven(self):
        return self.level is not None

    @property
    def name(self):
        return state_name(self.levels)

    @property
    def inputs(self):
        return dict(self.levels)

    @property
    def folder(self):
        return "-".join(f"{pin}{level}" for pin, level in self.levels)


@dataclasses.dataclass(frozen=True)
class Holder:
    """A quiet output held at one level by one static input state.

    A disabled output starts at the level by initial condition, since its rest
    level in ngspice is set by junction gmin and not by the cell.
    """
    cell:  str
    state: State
    level: int

    @property
    def driven(self):
        return self.state.driven


def state_name(levels):
    return ",".join(f"{pin}={level}" for pin, level in dict(levels).items())


def _cell(kit, cell):
    return kit.cell(cell) if isinstance(cell, str) else cell


def output_of(cell):
    if len(cell.outputs) != 1:
        raise VulpineError(f"{cell.name}: holders take a cell of one output, where it has {', '.join(cell.outputs)}")
    return cell.outputs[0]


def states(kit, cell):
    """Every static input state of the cell, with the level that it holds, or None where a three-state output is off."""
    cell = _cell(kit, cell)
    output = output_of(cell)
    function, enable = cell.functions[output], cell.three_state.get(output)
    inputs = cell.inputs(kit)
    found = []
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        held = None if enable is not None and enable(state) else int(function(state))
        found.append(State(tuple(state.items()), held))
    return found


def holder(kit, cell, state, level):
    """The holder of the output at a level by one state, given as a State, its name or its levels."""
    cell = _cell(kit, cell)
    output, known = output_of(cell), {found.name: found for found in states(kit, cell)}
    if isinstance(state, State):
        name = state.name
    elif isinstance(state, str):
        name = state
    else:
        inputs = cell.inputs(kit)
        if set(state) != set(inputs):
            raise VulpineError(f"{cell.name}: state {state_name(state)} does not give a level to each of the inputs "
                               f"{', '.join(inputs)}")
        name = state_name((pin, state[pin]) for pin in inputs)
    if name not in known:
        raise VulpineError(f"{cell.name} has no static input state {name} (its states run from "
                           f"{next(iter(known))} to {list(known)[-1]})")
    if isinstance(level, bool) or level not in LEVELS:
        raise VulpineError(f"{cell.name} state {name}: level {level!r} is neither 0 nor 1")
    found = known[name]
    if found.driven and found.level != level:
        raise VulpineError(f"{cell.name} state {name} drives {output} {LEVELS[found.level]}, so it does not hold "
                           f"{output} {LEVELS[level]}")
    return Holder(cell.name, found, level)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Setup:
    """What every run of one cell at one corner shares."""
    cell:       str
    corner:     str
    vdd:        float
    temp:       float
    models:     str
    power:      tuple
    ground:     tuple
    voltages:   tuple
    ports:      tuple
    output:     str
    netlist:    str
    subcircuit: str


@dataclasses.dataclass(frozen=True)
class Run:
    """One ngspice process: a state's DC sweep or its small-signal runs."""
    setup:  Setup
    kind:   str
    state:  State
    folder: Path

    @property
    def raw(self):
        return self.folder / f"{self.kind}.raw"

    def order(self):
        """Sort key, the longest runs first: small-signal runs, then the larger cells."""
        return (self.kind != "ac", -len(self.setup.subcircuit.splitlines()))


def subcircuit(path, cell):
    """(ports, text) of the named subcircuit, from its .subckt line to its .ends, as the netlist writes it."""
    path = Path(path)
    if not path.is_file():
        raise VulpineError(f"{path}: netlist of {cell} not found")
    lines = path.read_text(errors="replace").splitlines()
    starts = [number for number, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if not starts:
        raise VulpineError(f"{path}: no subcircuit {cell}")
    if len(starts) > 1:
        raise VulpineError(f"{path}: two subcircuits named {cell}")

    # Header with its continuation lines
    header, number = lines[starts[0]], starts[0] + 1
    while number < len(lines) and lines[number].lstrip().startswith("+"):
        header += " " + lines[number].lstrip()[1:]
        number += 1
    ports = tuple(word for word in header.split()[2:] if "=" not in word)
    if not ports:
        raise VulpineError(f"{path}: subcircuit {cell} has no ports")

    # Body to its end
    for end in range(number, len(lines)):
        if re.match(r"\s*\.subckt\b", lines[end], re.I):
            raise VulpineError(f"{path}:{end + 1}: subcircuit inside {cell}")
        if re.match(r"\s*\.ends\b", lines[end], re.I):
            return ports, "\n".join(lines[starts[0]:end + 1])
    raise VulpineError(f"{path}: subcircuit {cell} has no .ends")


def _fields(run):
    setup, state = run.setup, run.state
    rails = [*(f"vrail_{name.lower()} {name} 0 {setup.vdd:g}" for name in setup.power),
             *(f"vrail_{name.lower()} {name} 0 0" for name in setup.ground)]
    inputs = [f"vin_{pin.lower()} {pin} 0 dc {setup.vdd * level:g} ac 0" for pin, level in state.levels]
    return dict(cell=setup.cell, state=state.name, output=setup.output, corner=setup.corner, models=setup.models,
                temp=f"{setup.temp:g}", netlist=setup.netlist, subcircuit=setup.subcircuit, rails="\n".join(rails),
                inputs="\n".join(inputs), instance=f"xcell {' '.join(setup.ports)} {setup.cell}", raw=run.raw.name)


def _fill(template, fields):
    try:
        return string.Template(template.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise VulpineError(f"{template}: template field {error} not filled") from error


def dc_deck(run):
    voltages = run.setup.voltages
    step = (voltages[-1] - voltages[0]) / (len(voltages) - 1)
    written = [f"v({run.setup.output})", "i(vout)", *(f"v({pin})" for pin, _ in run.state.levels)]
    return _fill(DC_DECK, _fields(run) | dict(count=len(voltages), first=f"{voltages[0]:.12g}",
                                              last=f"{voltages[-1]:.12g}", step=f"{step:.12g}",
                                              written=" ".join(written)))


def ac_deck(run):
    voltages = run.setup.voltages
    vectors = [f"let {name} = vector({len(voltages)})" for name in STORED]
    lines = []
    for point, voltage in enumerate(voltages):
        lines += [f"alter vout dc = {voltage:.12g}",
                  f"ac lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}",
                  f"let {{$store}}.current[{point}] = imag(i(vout))",
                  f"let {{$store}}.frequency[{point}] = real(frequency)",
                  f"let {{$store}}.bias[{point}] = @vout[dc]",
                  "destroy $curplot"]
    return _fill(AC_DECK, _fields(run) | dict(points=len(voltages), frequency=f"{FREQUENCY:g}",
                                              vectors="\n".join(vectors), runs="\n".join(lines),
                                              written=" ".join(STORED)))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_batch(run):
    """(run, values of the run's table along the axis, seconds in ngspice) of one process."""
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
    """The current from the cell into its output at each voltage of the axis, from a DC run's raw file."""
    setup = run.setup
    voltages = np.asarray(setup.voltages)
    levels = [f"v({pin})" for pin, _ in run.state.levels]
    waves = ngspice.traces(run.raw, [f"v({setup.output})", "i(vout)", *levels], scale="v(v-sweep)")
    _matches(waves[f"v({setup.output})"].real, voltages, "the output voltage", run)
    for (pin, level), name in zip(run.state.levels, levels):
        _matches(waves[name].real, np.full(voltages.size, setup.vdd * level), f"input {pin}", run)
    return waves["i(vout)"].real


def read_ac(run):
    """c_oo, the charge that the cell takes in at its output by the output's voltage, at each bias point."""
    voltages = np.asarray(run.setup.voltages)
    waves = ngspice.traces(run.raw, list(STORED[1:]), scale=STORED[0])
    _matches(waves["point"].real, np.arange(voltages.size, dtype=float), "the point number", run)
    _matches(waves["bias"].real, voltages, "the output bias", run)
    found = waves["frequency"].real
    bad = np.flatnonzero(~(np.abs(found - FREQUENCY) <= FREQUENCY_MATCH * FREQUENCY))
    if bad.size:
        raise VulpineError(f"{run.folder}: the frequency is {found[bad[0]]:.12g} Hz at point {bad[0]}, where the runs "
                           f"are at {FREQUENCY:g} Hz")

    # The cell takes in -i(vout), and its charge's share is the imaginary
    # part over omega.
    return -waves["current"].real / (2 * np.pi * FREQUENCY)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Work:
    setup:   Setup
    states:  list
    netlist: Path
    source:  str
    folder:  Path


def path(corner, cell, root="."):
    return Path(root) / "build" / "drivers" / corner / f"{cell}.holders.json"


def runs_folder(corner, cell, root="."):
    return Path(root) / "build" / "runs" / corner / "holders" / cell


def prepare(kit, corner_name, cell_name, root="."):
    """The setup and states of one cell from its extracted netlist, checked before any run."""
    corner, cell = kit.corner(corner_name), kit.cell(cell_name)
    output = output_of(cell)
    netlist = netlist_path(corner.name, cell.name, root)
    if not netlist.is_file():
        raise VulpineError(f"{netlist}: extracted netlist not found; extract {cell.name} at {corner.name} first")
    ports, text = subcircuit(netlist, cell.name)
    if ports != cell.ports:
        raise VulpineError(f"{netlist}: ports {' '.join(ports)} differ from the kit's {' '.join(cell.ports)}")
    name = netlist_path(corner.name, cell.name).as_posix()
    setup = Setup(cell.name, corner.name, corner.vdd, corner.temp, device_models(kit.models, corner.process),
                  tuple(kit.power), tuple(kit.ground), axis(corner.vdd), ports, output, name, text)
    source = hashlib.sha256(netlist.read_bytes()).hexdigest()
    return Work(setup, states(kit, cell), netlist, source, runs_folder(corner.name, cell.name, root))


def plan(work):
    """A DC run and a small-signal run of each state."""
    return [Run(work.setup, kind, state, work.folder / state.folder / kind)
            for state in work.states for kind in ("dc", "ac")]


def document(work, tables):
    """The JSON form of one cell's holders, tables {state name: {"current": values, "c_oo": values}}."""
    setup = work.setup
    return {"cell": setup.cell, "corner": setup.corner, "vdd": setup.vdd, "temp": setup.temp,
            "netlist": setup.netlist, "netlist_sha256": work.source, "voltages": list(setup.voltages),
            "output": setup.output, "ports": list(setup.ports),
            "holders": [{"state": state.inputs, "name": state.name, "level": state.level, "driven": state.driven,
                         **{table: np.asarray(tables[state.name][table]).tolist() for table in TABLES}}
                        for state in work.states]}


def build(kit, corner_name, cell_names, root=".", executor=None):
    """[(work, written path, {state name: seconds in ngspice})] of each cell, all runs in one pool."""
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
        planned = plan(work)
        runs += planned
        owners += [number] * len(planned)

    # Runs, longest first
    order = sorted(range(len(runs)), key=lambda number: runs[number].order())
    started = time.monotonic()
    with executors.batches(executor, started, f"holders at {corner_name}",
                           "the holders written before stay as they were") as run_all:
        outcomes = run_all(run_batch, [runs[number] for number in order], title=f"holders at {corner_name}")
    by_cell = [[] for _ in works]
    for number, outcome in zip(order, outcomes):
        by_cell[owners[number]].append(outcome)

    # Holder files
    found = []
    for work, cell_outcomes in zip(works, by_cell):
        tables = {state.name: {} for state in work.states}
        seconds = {state.name: 0.0 for state in work.states}
        for run, values, spent in cell_outcomes:
            tables[run.state.name]["current" if run.kind == "dc" else "c_oo"] = values
            seconds[run.state.name] += spent
        target = path(work.setup.corner, work.setup.cell, root)
        data = document(work, tables)
        check(data, target)
        target.parent.mkdir(parents=True, exist_ok=True)
        files.publish(target, json.dumps(data) + "\n")
        found.append((work, target, seconds))
    return found


# ----------------------------------------------------------------------------
# Reading and evaluation
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True, eq=False)
class Table:
    """One state's holder as read back: its current from the cell into the output and c_oo along the axis."""
    name:     str
    state:    dict
    level:    object
    driven:   bool
    voltages: np.ndarray
    vdd:      float
    current:  np.ndarray
    c_oo:     np.ndarray

    def current_at(self, voltage):
        return lookup(self.current, self.voltages, voltage)

    def c_oo_at(self, voltage):
        return lookup(self.c_oo, self.voltages, voltage)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _values(values, size, where):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise VulpineError(f"{where} is not a list of numbers") from None
    if array.shape != (size,):
        raise VulpineError(f"{where} has shape {array.shape}, where the axis needs ({size},)")
    if not np.all(np.isfinite(array)):
        raise VulpineError(f"{where} holds a value that is not finite")
    return array


def _holder(entry, number, ports, output, voltages, vdd, where):
    what = f"{where}: holder {number}"
    if not isinstance(entry, dict) or set(entry) != set(HOLDER_KEYS):
        raise VulpineError(f"{what} does not hold exactly {', '.join(HOLDER_KEYS)}")
    state = entry["state"]
    if (not isinstance(state, dict) or not state
            or not all(isinstance(level, int) and not isinstance(level, bool) and level in LEVELS
                       for level in state.values())):
        raise VulpineError(f"{what}: state is not a map of input pins to 0 or 1")
    if list(state) != [port for port in ports if port in state] or output in state:
        raise VulpineError(f"{what}: state pins {', '.join(state)} are not input ports in the port order")
    if entry["name"] != state_name(state):
        raise VulpineError(f"{what}: name {entry['name']!r} is not that of its state, {state_name(state)}")
    if not isinstance(entry["driven"], bool):
        raise VulpineError(f"{what}: driven is not true or false")
    level = entry["level"]
    held = level is None or (isinstance(level, int) and not isinstance(level, bool) and level in LEVELS)
    if not held or entry["driven"] != (level is not None):
        raise VulpineError(f"{what}: level {level!r} does not fit driven {str(entry['driven']).lower()}, where a "
                           f"driven state holds 0 or 1 and a disabled one null")
    tables = {table: _values(entry[table], voltages.size, f"{what} {table}") for table in TABLES}
    return Table(entry["name"], dict(state), level, entry["driven"], voltages, vdd, **tables)


def check(data, where):
    """The holders of one cell as Tables, after checking keys, axis, shapes, finite values and the states."""
    if not isinstance(data, dict):
        raise VulpineError(f"{where}: not a holder object")
    if set(data) != set(KEYS):
        missing, extra = sorted(set(KEYS) - set(data)), sorted(set(data) - set(KEYS))
        raise VulpineError(f"{where}: keys differ (missing {', '.join(missing) or 'none'}, "
                           f"extra {', '.join(extra) or 'none'})")
    for key in ("cell", "corner", "netlist", "netlist_sha256", "output"):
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

    # Ports
    ports = data["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) and port for port in ports):
        raise VulpineError(f"{where}: ports are not a list of names")
    if data["output"] not in ports:
        raise VulpineError(f"{where}: output {data['output']} is not a port")

    # Holders, one for each static input state
    if not isinstance(data["holders"], list) or not data["holders"]:
        raise VulpineError(f"{where}: no holders")
    holders = [_holder(entry, number, ports, data["output"], voltages, vdd, where)
               for number, entry in enumerate(data["holders"], 1)]
    pins = list(holders[0].state)
    expected = {state_name(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))}
    names = [table.name for table in holders]
    if any(list(table.state) != pins for table in holders) or len(set(names)) != len(names) or set(names) != expected:
        missing = sorted(expected - set(names))
        raise VulpineError(f"{where}: the holders are not each static input state of {', '.join(pins)} once "
                           f"(missing {', '.join(missing) or 'none'}, {len(names)} holders of {len(expected)} states)")
    return dict(data, voltages=voltages, holders=holders)


def read(path):
    """The holders of one cell from its JSON file, checked."""
    path = Path(path)
    if not path.is_file():
        raise VulpineError(f"{path}: holder tables not found")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise VulpineError(f"{path}: holder tables do not read ({error})") from None
    return check(data, path)


def lookup(values, voltages, voltage):
    """Linear value of a table at an output voltage inside its axis, never clamped."""
    values, voltages, voltage = np.asarray(values, dtype=float), np.asarray(voltages, dtype=float), float(voltage)
    if not voltages[0] <= voltage <= voltages[-1]:
        raise VulpineError(f"output voltage {voltage:.12g} V lies outside the table's {voltages[0]:.12g} to "
                           f"{voltages[-1]:.12g} V")
    index = min(int(np.searchsorted(voltages, voltage, side="right")) - 1, voltages.size - 2)
    share = (voltage - voltages[index]) / (voltages[index + 1] - voltages[index])
    return float((1 - share) * values[index] + share * values[index + 1])


def probe(level, vdd):
    """The output voltage at which holders of the level are compared."""
    return PROBE if level == 0 else vdd - PROBE


def restoring(table, level):
    """The current at the level's probe that pulls the output back toward the level, in A."""
    current = table.current_at(probe(level, table.vdd))
    return -current if level == 0 else current


def weakest(holders, level):
    """The driven holder of the level with the least restoring current at its probe.

    Among states whose currents lie within SAME of the least, the one with
    the least output capacitance there is taken, and the first of those on a
    tie. A disabled state restores nothing between the rails, and its glitch
    is a scenario of its own from either starting level, so it is not ranked
    here.
    """
    if isinstance(level, bool) or level not in LEVELS:
        raise VulpineError(f"level {level!r} is neither 0 nor 1")
    candidates = [table for table in holders if table.driven and table.level == level]
    if not candidates:
        raise VulpineError(f"no driven state among {', '.join(table.name for table in holders) or 'no holders'} "
                           f"holds the output {LEVELS[level]}")
    least = min(restoring(table, level) for table in candidates)
    same = [table for table in candidates if restoring(table, level) <= least + SAME * abs(least)]
    return min(same, key=lambda table: table.c_oo_at(probe(level, table.vdd)))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def _amperes(value):
    for scale, unit in ((1e-6, "uA"), (1e-9, "nA")):
        if abs(value) >= scale:
            return f"{value / scale:+.6g} {unit}"
    return f"{value / 1e-12:+.6g} pA"


def report(work, target, seconds):
    """The lines of one built cell: one a state, then its weakest state of each level."""
    data = read(target)
    cell, output = work.setup.cell, work.setup.output
    lines = []
    for table in data["holders"]:
        if table.driven:
            voltage = probe(table.level, table.vdd)
            held = f"holds {output} {LEVELS[table.level]}, {_amperes(table.current_at(voltage))} at {voltage:g} V"
        else:
            held = "disabled, holds either level, " + ", ".join(
                f"{_amperes(table.current_at(probe(level, table.vdd)))} at {probe(level, table.vdd):g} V"
                for level in LEVELS)
        lines.append(f"{cell} {table.name}: {held}, {seconds[table.name]:.1f} s in ngspice")
    for level, word in LEVELS.items():
        found = weakest(data["holders"], level)
        lines.append(f"{cell} weakest {word}: {found.name}, {_amperes(restoring(found, level))} restoring at "
                     f"{probe(level, found.vdd):g} V")
    lines.append(f"wrote {target}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vulpine.drivers.holders",
                                     description="holder tables of every static input state of a cell")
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
        lines = [line for work, target, seconds in built for line in report(work, target, seconds)]
    except executors.Interrupted as error:
        print(f"holders: interrupted: {error}", file=sys.stderr)
        return 130
    except VulpineError as error:
        print(f"holders: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"holders at {arguments.corner}: {len(built)} cells in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
