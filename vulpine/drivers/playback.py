# ----------------------------------------------------------------------------
# playback.py  driver models as ngspice subcircuits
# ----------------------------------------------------------------------------
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np

from .. import VulpineError, files
from ..sim import ngspice

TABLES       = ("current", "c_oo", "c_oi", "c_io", "c_ii")
RAILS        = ("VGND", "VNB", "VPB", "VPWR")
GROUND       = "VGND"
KEYS         = ("cell", "corner", "vdd", "temp", "netlist", "netlist_sha256", "voltages", "stages", "capacitors",
                "ports", "input", "output")

# Table axis
# Every table spans the rails and this much beyond them, at this step or
# finer. The slack absorbs the rounding of axis values written in decimal.
REACH = 1.5
COARSEST_STEP = 0.05
SLACK = 1e-9

# Capacitive currents
# Each node's rate of change is read as the current of a 1 fF capacitor on a
# copy of the node's voltage, which ngspice integrates and steps like any
# other capacitor. The capacitance tables are written in units of that
# capacitor, so that table value times sensed current is the stage's current.
# ddt() in a B source is not used: in ngspice 45 it put an inv_2 model's
# delay 11.6 ps short of the transistor cell's at 10 fF and a 30 ps falling
# input, and a node held by a table capacitance alone ended its run with
# "timestep too small".
SENSOR = 1e-15

# table2D interpolates bilinearly at every order in ngspice 45 and ends with
# a segmentation fault at order 3 on a table of three points a side.
ORDER = 2

# A table2D source keeps its last output when a voltage leaves its table,
# and says so only with verbose on, in these words.
RANGE_WARNING = re.compile(r"exceeds table limits|please enlarge range of your table")
CODE_MODEL    = re.compile(r"^\s*Instance: \S+\s+Message: ")


@dataclasses.dataclass(frozen=True)
class Table:
    """A stage's tables against one switching input, its other inputs at the side levels."""
    input:  str
    side:   tuple
    values: dict


@dataclasses.dataclass(frozen=True)
class Stage:
    inputs: tuple
    output: str
    tables: tuple

    def table(self, pin, side):
        """The tables of the arc from the pin under the side state; a stage of one input has one."""
        if len(self.inputs) == 1:
            return self.tables[0]
        levels = dict(side)
        for table in self.tables:
            if table.input == pin and all(levels.get(name) == level for name, level in table.side):
                return table
        raise VulpineError(f"the stage driving {self.output} has no table of the arc from {pin} "
                           f"{arc_name(pin, side)}")


@dataclasses.dataclass(frozen=True)
class Model:
    path:           Path
    cell:           str
    corner:         str
    vdd:            float
    temp:           float
    netlist:        str
    netlist_sha256: str
    voltages:       np.ndarray
    stages:         tuple
    capacitors:     tuple
    ports:          tuple
    inputs:         tuple
    output:         str

    @property
    def input(self):
        if len(self.inputs) != 1:
            raise VulpineError(f"{self.path}: {self.cell} has inputs {', '.join(self.inputs)}, not one")
        return self.inputs[0]

    @property
    def arcs(self):
        """[(pin, side)] of the tables of the stages of several inputs, or [(input, ())] of a cell of one input."""
        if len(self.inputs) == 1:
            return [(self.inputs[0], ())]
        return list(dict.fromkeys((table.input, table.side) for stage in self.stages if len(stage.inputs) > 1
                                  for table in stage.tables))

    @property
    def nodes(self):
        """Every node of the stages and capacitors, ports first."""
        found = dict.fromkeys(self.ports)
        for stage in self.stages:
            found |= dict.fromkeys((*stage.inputs, stage.output))
        for first, second, _ in self.capacitors:
            found |= dict.fromkeys((first, second))
        return tuple(found)


def arc_name(pin, side):
    """The pin and side levels of an arc as a name part, as A_B1_C1; empty for a cell of one input."""
    return "_".join([pin, *(f"{name}{level}" for name, level in side)]) if side else ""


def subcircuit_name(cell, pin=None, side=()):
    return f"{cell}_driver" + (f"_{arc_name(pin, side)}" if side else "")


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def load(path):
    """The driver model in a table builder's JSON file, checked whole."""
    path = Path(path)
    if not path.is_file():
        raise VulpineError(f"{path}: driver model not found")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise VulpineError(f"{path}: driver model does not read as JSON ({error})") from None
    if not isinstance(data, dict):
        raise VulpineError(f"{path}: driver model is not a JSON object")
    keys = KEYS if "inputs" not in data else tuple("inputs" if key == "input" else key for key in KEYS)
    missing = [key for key in keys if key not in data]
    if missing:
        raise VulpineError(f"{path}: driver model has no {', '.join(missing)}")

    # Header
    for key in ("cell", "corner", "netlist", "netlist_sha256", "output"):
        if not isinstance(data[key], str) or not data[key]:
            raise VulpineError(f"{path}: {key} is not a name")
    inputs = [data["input"]] if "input" in data else data["inputs"]
    if (not isinstance(inputs, list) or len(inputs) < ("inputs" in data) + 1
            or not all(isinstance(node, str) and node for node in inputs) or len(set(inputs)) != len(inputs)):
        raise VulpineError(f"{path}: {'input is not a name' if 'input' in data else 'inputs is not a list of two or more names'}")
    vdd, temp = _number(path, "vdd", data["vdd"]), _number(path, "temp", data["temp"])
    if vdd <= 0:
        raise VulpineError(f"{path}: vdd {vdd:g} V is not positive")
    ports = data["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) and port for port in ports):
        raise VulpineError(f"{path}: ports is not a list of names")
    if len(set(ports)) != len(ports):
        raise VulpineError(f"{path}: ports name a port twice")
    for node in [*inputs, data["output"]]:
        if node not in ports:
            raise VulpineError(f"{path}: {'output' if node == data['output'] else 'input'} {node} is not a port")
    for rail in RAILS:
        if rail not in ports:
            raise VulpineError(f"{path}: rail {rail} is not a port")

    # Axis
    voltages = _array(path, "voltages", data["voltages"], 1)
    if len(voltages) < 2 or np.any(np.diff(voltages) <= 0):
        raise VulpineError(f"{path}: voltages do not rise")
    if voltages[0] > -REACH + SLACK or voltages[-1] < vdd + REACH - SLACK:
        raise VulpineError(f"{path}: voltages span {voltages[0]:g} to {voltages[-1]:g} V, short of "
                           f"{-REACH:g} to {vdd + REACH:g} V")
    coarsest = float(np.max(np.diff(voltages)))
    if coarsest > COARSEST_STEP + SLACK:
        raise VulpineError(f"{path}: voltages step by up to {coarsest:g} V, coarser than {COARSEST_STEP:g} V")

    stages = _stages(path, data["stages"], len(voltages), inputs, data["output"])
    capacitors = _capacitors(path, data["capacitors"])
    model = Model(path, data["cell"], data["corner"], vdd, temp, data["netlist"], data["netlist_sha256"], voltages,
                  stages, capacitors, tuple(ports), tuple(inputs), data["output"])
    inner = {node for stage in model.stages for node in (*stage.inputs, stage.output)} | set(ports)
    for first, second, _ in capacitors:
        for node in (first, second):
            if node not in inner:
                raise VulpineError(f"{path}: capacitor node {node} is neither a port nor a stage's node")
    return model


def _number(path, what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VulpineError(f"{path}: {what} is not a finite number")
    return float(value)


def _array(path, what, value, dimensions):
    try:
        found = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise VulpineError(f"{path}: {what} is not an array of numbers") from None
    if found.ndim != dimensions:
        raise VulpineError(f"{path}: {what} is not an array of {dimensions} dimension{'s' if dimensions > 1 else ''}")
    if not np.all(np.isfinite(found)):
        raise VulpineError(f"{path}: {what} holds a value that is not finite")
    return found


def _stages(path, stages, size, inputs, last):
    if not isinstance(stages, list) or not stages:
        raise VulpineError(f"{path}: stages is not a list of stages")
    found, known = [], set(inputs)
    for number, stage in enumerate(stages, 1):
        what = f"stage {number}"
        if not isinstance(stage, dict):
            raise VulpineError(f"{path}: {what} is not an object")
        if not isinstance(stage.get("output"), str) or not stage["output"]:
            raise VulpineError(f"{path}: {what} has no output node")
        if "inputs" in stage:
            found.append(_several(path, what, stage, size, set(inputs)))
        else:
            if not isinstance(stage.get("input"), str) or not stage["input"]:
                raise VulpineError(f"{path}: {what} has no input node")
            if stage["input"] not in known:
                raise VulpineError(f"{path}: {what}'s input {stage['input']} neither is a cell input nor ends a "
                                   f"stage before it")
            found.append(Stage((stage["input"],), stage["output"], (Table(stage["input"], (), _tables(path, what, stage, size)),)))
        known.add(stage["output"])
    if found[-1].output != last:
        raise VulpineError(f"{path}: stages run to {found[-1].output}, not to {last}")
    return tuple(found)


def _tables(path, what, holder, size):
    tables = {}
    for table in TABLES:
        if table not in holder:
            raise VulpineError(f"{path}: {what} has no {table} table")
        tables[table] = _array(path, f"{what} {table}", holder[table], 2)
        if tables[table].shape != (size, size):
            raise VulpineError(f"{path}: {what} {table} is {tables[table].shape[0]} by {tables[table].shape[1]}, "
                               f"not {size} by {size} on the voltages")
    return tables


def _several(path, what, stage, size, inputs):
    """A stage of several of the cell's inputs with a table of each arc that switches it."""
    nodes = stage["inputs"]
    if (not isinstance(nodes, list) or len(nodes) < 2 or not all(isinstance(node, str) for node in nodes)
            or len(set(nodes)) != len(nodes) or not set(nodes) <= inputs):
        raise VulpineError(f"{path}: {what} inputs are not two or more of the cell's inputs")
    if not isinstance(stage.get("tables"), list) or not stage["tables"]:
        raise VulpineError(f"{path}: {what} has no tables")
    found = []
    for number, table in enumerate(stage["tables"], 1):
        named = f"{what} table {number}"
        if not isinstance(table, dict) or table.get("input") not in nodes:
            raise VulpineError(f"{path}: {named} switches no input of the stage")
        side = table.get("side")
        if (not isinstance(side, dict) or set(side) != set(nodes) - {table["input"]}
                or not all(level in (0, 1) and not isinstance(level, bool) for level in side.values())):
            raise VulpineError(f"{path}: {named} side does not hold a level 0 or 1 of each other input of the stage")
        key = (table["input"], tuple(sorted(side.items())))
        if key in {(earlier.input, earlier.side) for earlier in found}:
            raise VulpineError(f"{path}: {named} repeats the arc of an earlier table")
        found.append(Table(*key, _tables(path, named, table, size)))
    return Stage(tuple(nodes), stage["output"], tuple(found))


def _capacitors(path, capacitors):
    if not isinstance(capacitors, list):
        raise VulpineError(f"{path}: capacitors is not a list")
    found = []
    for number, capacitor in enumerate(capacitors, 1):
        if (not isinstance(capacitor, list) or len(capacitor) != 3
                or not all(isinstance(node, str) and node for node in capacitor[:2])):
            raise VulpineError(f"{path}: capacitor {number} is not [node, node, farads]")
        farads = _number(path, f"capacitor {number}", capacitor[2])
        if farads < 0:
            raise VulpineError(f"{path}: capacitor {number} is negative")
        found.append((capacitor[0], capacitor[1], farads))
    return tuple(found)


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
def table_text(voltages, values, title):
    """A table in table2D's file format, its rows by input voltage and its columns by output voltage.

    table2D takes its first controlling voltage along a row and its second
    down a column, so the output voltage comes first on the instance line.
    """
    values = np.asarray(values, float)
    axis = " ".join(f"{volts:.10g}" for volts in voltages)
    lines = [f"* {title}",
             "* output voltages, columns",
             f"{len(voltages)}",
             "* input voltages, rows",
             f"{len(voltages)}",
             "* output voltage of each column",
             axis,
             "* input voltage of each row",
             axis,
             "* values by input voltage, then output voltage"]
    lines += [" ".join(f"{value:.10g}" for value in row) for row in values]
    return "\n".join(lines) + "\n"


def node_names(model):
    """{node: name in the subcircuit}; ports keep their names, and other nodes lose what ngspice's expressions cannot read."""
    names, taken = {}, set()
    for node in model.nodes:
        name = node if node in model.ports else "n_" + re.sub(r"[^A-Za-z0-9_]", "_", node)
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
            raise VulpineError(f"{model.path}: port {node} is not a name that ngspice's expressions read")
        base, count = name, 1
        while name.lower() in taken:
            count += 1
            name = f"{base}_{count}"
        names[node] = name
        taken.add(name.lower())
    return names


def write(model, folder, pin=None, side=()):
    """Writes the model's subcircuit of one arc and its table files into the folder; the subcircuit's path.

    A cell of several inputs has a subcircuit for each arc, which keeps every
    port; the deck holds the side inputs at their levels.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = node_names(model)
    ground = names[GROUND]
    pin = model.input if pin is None else pin
    if (pin, tuple(side)) not in model.arcs:
        raise VulpineError(f"{model.path}: {model.cell} has no arc from {pin} {arc_name(pin, side)}")
    chosen = [stage.table(pin, side) for stage in model.stages]
    sensed = dict.fromkeys(names[node] for stage, table in zip(model.stages, chosen)
                           for node in (table.input, stage.output))
    name = subcircuit_name(model.cell, pin, side)
    stem = f"{model.cell}.{arc_name(pin, side)}" if side else model.cell
    under = f", {pin} switching with {' '.join(f'{node}={level}' for node, level in side)}" if side else ""

    lines = [f"* {name}  driver model of {model.cell} at {model.corner}{under}",
             f"* From {model.path.resolve()}, netlist sha256 {model.netlist_sha256}",
             f".subckt {name} {' '.join(names[port] for port in model.ports)}",
             "",
             "* Rate sensors"]
    for node in sensed:
        lines += [f"e_rate_{node} rate_{node} 0 {node} {ground} 1",
                  f"c_rate_{node} rate_{node} sense_{node} {SENSOR:g}",
                  f"v_rate_{node} sense_{node} 0 0"]

    for number, (stage, chosen_table) in enumerate(zip(model.stages, chosen), 1):
        into, out = names[chosen_table.input], names[stage.output]
        lines += ["", f"* Stage {number}, {chosen_table.input} to {stage.output}"]
        for table in TABLES:
            path = folder / f"{stem}.stage{number}.{table}.table"
            files.publish(path, table_text(model.voltages, chosen_table.values[table],
                                           f"{model.cell} at {model.corner}, stage {number} {chosen_table.input} to "
                                           f"{stage.output}{under}, {table} in {'A' if table == 'current' else 'F'}"))
            label = f"{table}_{number}"
            if table == "current":
                lines.append(f"a_{label} %vd({out} {ground}) %vd({into} {ground}) %id({ground} {out}) {label}")
                gain = ""
            else:
                lines.append(f"a_{label} %vd({out} {ground}) %vd({into} {ground}) %v({label}) {label}")
                gain = f" gain={1 / SENSOR:g}"
            lines.append(f'.model {label} table2d (order={ORDER} verbose=1{gain} file="{path}")')
        lines += [f"b_output_{number} {out} {ground} i = v(c_oo_{number})*i(v_rate_{out}) "
                  f"+ v(c_oi_{number})*i(v_rate_{into})",
                  f"b_input_{number} {into} {ground} i = v(c_ii_{number})*i(v_rate_{into}) "
                  f"+ v(c_io_{number})*i(v_rate_{out})"]

    lines += ["", "* Parasitic capacitors"]
    lines += [f"c_{number} {names[first]} {names[second]} {farads:.6e}"
              for number, (first, second, farads) in enumerate(model.capacitors, 1)]
    lines += [".ends", ""]
    return files.publish(folder / f"{stem}.spice", "\n".join(lines))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(folder, deck):
    """ngspice.run, failing as well on any range warning of a table.

    A table file that does not open or read ends ngspice at once, and its
    code model's message, which names the file, joins the error.
    """
    log = Path(folder) / "ngspice.log"
    try:
        text = ngspice.run(folder, deck)
    except ngspice.SimulationError as error:
        said = log.read_text(errors="replace").splitlines() if log.is_file() else []
        messages = [line.strip() for line in said if CODE_MODEL.search(line)]
        if messages:
            raise ngspice.SimulationError(f"{error}: {messages[0]}") from None
        raise
    for line in text.splitlines():
        if RANGE_WARNING.search(line):
            raise ngspice.SimulationError(f"{folder}: a voltage left a driver model's table, ngspice reported "
                                          f"'{line.strip()}' (see {log})")
    return text
