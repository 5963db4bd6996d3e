# ----------------------------------------------------------------------------
# liberty.py  Liberty reader and NLDM writer
# ----------------------------------------------------------------------------
import dataclasses
import re
from pathlib import Path

import numpy as np

from .. import VulpineError

NS, PF      = 1e-9, 1e-12
TABLES      = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TRANSITIONS = ("rise_transition", "fall_transition")
DISABLE     = "three_state_disable"
TOKEN       = re.compile(r'\s+|/\*.*?\*/|\\\n|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"\\]+)', re.S)


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Group:
    kind:       str
    args:       list
    attributes: dict = dataclasses.field(default_factory=dict)
    complex:    dict = dataclasses.field(default_factory=dict)
    groups:     list = dataclasses.field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None

    def numbers(self, key):
        if key not in self.complex:
            raise VulpineError(f"{self.kind} ({self.name}) has no {key}")
        text = ",".join(self.complex[key][-1])
        try:
            return np.array([float(word) for word in text.replace("\\", " ").split(",") if word.strip()])
        except ValueError as error:
            raise VulpineError(f"{self.kind} ({self.name}): {key} holds a word that is not a number") from error


def _tokens(text, where):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise VulpineError(f"{where}: cannot read Liberty near {text[position:position + 40]!r}")
        position = match.end()
        token = match[1] or match[2] or match[3]
        if token:
            yield token
    if position != len(text):
        raise VulpineError(f"{where}: cannot read Liberty near {text[position:position + 40]!r}")


def read(path):
    """The library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise VulpineError(f"{path}: Liberty file not found")
    tokens = list(_tokens(path.read_text(errors="replace"), path))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise VulpineError(f"{path}: Liberty ends inside a group")
        token = tokens[position]
        if expected and token != expected:
            raise VulpineError(f"{path}: expected {expected!r} but found {token!r}")
        position += 1
        return token

    def value(token):
        return token[1:-1] if token.startswith('"') else token

    def body(group):
        while tokens[position] != "}":
            statement(group)
        take("}")

    def statement(parent):
        nonlocal position
        name = take()
        if tokens[position] == ":":
            take(":")
            parent.attributes[name] = value(take())
            if position < len(tokens) and tokens[position] == ";":
                take(";")
            return
        take("(")
        args = []
        while tokens[position] != ")":
            token = take()
            if token != ",":
                args.append(value(token))
        take(")")
        if position < len(tokens) and tokens[position] == "{":
            take("{")
            group = Group(name, args)
            parent.groups.append(group)
            body(group)
        else:
            parent.complex.setdefault(name, []).append(args)
            if position < len(tokens) and tokens[position] == ";":
                take(";")

    top = Group("file", [])
    try:
        statement(top)
    except IndexError as error:
        raise VulpineError(f"{path}: Liberty ends inside a group") from error
    if position != len(tokens) or not top.groups or top.groups[0].kind != "library":
        raise VulpineError(f"{path}: not one library group")
    return top.groups[0]


def index_points(library, cell, where):
    """(slews, external loads) in seconds and farads of a cell's first delay table.

    The table of a pin that carries a capacitance is indexed by the external
    load plus that capacitance, so the pin's figure is taken off its loads.
    """
    group = library.find("cell", cell)
    if group is None:
        raise VulpineError(f"{where}: no cell {cell}")
    for pin in group.all("pin"):
        for timing in pin.all("timing"):
            table = timing.find("cell_rise") or timing.find("cell_fall")
            if table is not None:
                time, load = units(library, where)
                first, second = table.numbers("index_1"), table.numbers("index_2")
                template = library.find("lu_table_template", table.name)
                variables = (template.attributes.get("variable_1"), template.attributes.get("variable_2")) if template else ()
                if variables == ("total_output_net_capacitance", "input_net_transition"):
                    first, second = second, first
                elif variables != ("input_net_transition", "total_output_net_capacitance"):
                    raise VulpineError(f"{where}: template {table.name} of {cell} is not slew by load")
                own = _attribute(pin, "capacitance", where) if "capacitance" in pin.attributes else 0.0
                if second[0] <= own:
                    raise VulpineError(f"{where}: {cell} pin {pin.name} has a load index from {second[0]:g}, "
                                       f"which does not lie above its capacitance of {own:g}")
                return first * time, (second - own) * load
    raise VulpineError(f"{where}: cell {cell} has no delay table")


def units(library, where):
    """Seconds per time unit and farads per capacitance unit of a library."""
    scale = {"1ns": NS, "1ps": 1e-12, "100ps": 1e-10, "10ps": 1e-11}
    time = scale.get(library.attributes.get("time_unit", "").strip())
    load = library.complex.get("capacitive_load_unit")
    if time is None or not load:
        raise VulpineError(f"{where}: time or capacitance unit not understood")
    amount, unit = float(load[-1][0]), load[-1][1].strip().lower()
    if unit not in ("pf", "ff"):
        raise VulpineError(f"{where}: capacitance unit {unit!r} not understood")
    return time, amount * (PF if unit == "pf" else 1e-15)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Table:
    slews:  np.ndarray
    loads:  np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.slews, self.loads, self.values = (np.asarray(item, float) for item in (self.slews, self.loads, self.values))
        if self.values.shape != (len(self.slews), len(self.loads)):
            raise VulpineError(f"table of shape {self.values.shape} on a {len(self.slews)} by {len(self.loads)} index")
        for axis in (self.slews, self.loads):
            if len(axis) < 2 or not np.all(np.isfinite(axis)) or np.any(np.diff(axis) <= 0):
                raise VulpineError("a table index must hold two or more finite, rising values")

    def at(self, slew, load):
        """Bilinear interpolation inside the index, as static timing reads the table."""
        if not (self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1]):
            raise VulpineError(f"slew {slew:.4g} s, load {load:.4g} F lies outside the table")
        row = min(int(np.searchsorted(self.slews, slew, side="right")) - 1, len(self.slews) - 2)
        column = min(int(np.searchsorted(self.loads, load, side="right")) - 1, len(self.loads) - 2)
        x = (slew - self.slews[row]) / (self.slews[row + 1] - self.slews[row])
        y = (load - self.loads[column]) / (self.loads[column + 1] - self.loads[column])
        corners = self.values[row:row + 2, column:column + 2]
        return float((1 - x) * ((1 - y) * corners[0, 0] + y * corners[0, 1]) + x * ((1 - y) * corners[1, 0] + y * corners[1, 1]))


@dataclasses.dataclass
class Timing:
    """One timing group; a three-state disable group holds its two delay tables alone."""
    related:  str
    sense:    str
    tables:   dict
    kind:     str = "combinational"
    when:     str = None
    sdf_cond: str = None


@dataclasses.dataclass
class InputPin:
    name:           str
    rise:           float
    fall:           float
    max_transition: float


@dataclasses.dataclass
class OutputPin:
    name:            str
    function:        str
    max_capacitance: float
    timings:         list
    three_state:     str = None
    rise:            float = None
    fall:            float = None


@dataclasses.dataclass
class CellView:
    name:    str
    area:    float
    inputs:  list
    outputs: list


def _numbers(values, scale):
    return ", ".join(f"{value / scale:.7g}" for value in values)


def _template(table):
    return f"delay_{len(table.slews)}x{len(table.loads)}"


def write(path, name, corner, thresholds, supplies, cells):
    """A Liberty file of NLDM tables, written whole or not at all."""
    conditions = corner.kit_corner
    lines = [
        f"library ({name}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, pf);",
        f"  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({conditions}) {{",
        "    process : 1;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {conditions};",
    ]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {100 * thresholds.input:g};",
                  f"  output_threshold_pct_{edge} : {100 * thresholds.output:g};",
                  f"  slew_lower_threshold_pct_{edge} : {100 * thresholds.lower:g};",
                  f"  slew_upper_threshold_pct_{edge} : {100 * thresholds.upper:g};"]
    lines.append(f"  slew_derate_from_library : {thresholds.derate:g};")
    for supply, volts in supplies.items():
        lines.append(f"  voltage_map ({supply}, {volts:g});")
    templates = {}
    for cell in cells:
        for pin in cell.outputs:
            for timing in pin.timings:
                for table in timing.tables.values():
                    templates.setdefault(_template(table), table)
    for template, table in sorted(templates.items()):
        lines += [f"  lu_table_template ({template}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{", ".join(str(k + 1) for k in range(len(table.slews)))}");',
                  f'    index_2 ("{", ".join(str(k + 1) for k in range(len(table.loads)))}");',
                  "  }"]
    for cell in cells:
        lines += _cell(cell, supplies)
    lines.append("}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)
    return path


def _cell(cell, supplies):
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:.6g};"]
    kinds = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    for supply in supplies:
        lines += [f"    pg_pin ({supply}) {{", f"      pg_type : {kinds[supply]};", f"      voltage_name : {supply};", "    }"]
    for pin in cell.inputs:
        lines += [f"    pin ({pin.name}) {{",
                  "      direction : input;",
                  '      related_power_pin : "VPWR";',
                  '      related_ground_pin : "VGND";',
                  *_capacitance(pin),
                  f"      max_transition : {pin.max_transition / NS:.6g};",
                  "    }"]
    for pin in cell.outputs:
        lines += [f"    pin ({pin.name}) {{",
                  "      direction : output;",
                  '      related_power_pin : "VPWR";',
                  '      related_ground_pin : "VGND";',
                  f'      function : "{pin.function}";']
        if pin.three_state:
            lines += [f'      three_state : "{pin.three_state}";', *_capacitance(pin)]
        lines.append(f"      max_capacitance : {pin.max_capacitance / PF:.6g};")
        for timing in pin.timings:
            lines += ["      timing () {",
                      f'        related_pin : "{timing.related}";',
                      f"        timing_sense : {timing.sense};",
                      f"        timing_type : {timing.kind};"]
            if timing.when:
                lines.append(f'        when : "{timing.when}";')
            if timing.sdf_cond:
                lines.append(f'        sdf_cond : "{timing.sdf_cond}";')
            for kind in TABLES:
                if timing.kind == DISABLE and kind in TRANSITIONS:
                    if kind in timing.tables:
                        raise VulpineError(f"{cell.name} pin {pin.name}: a {DISABLE} timing group from "
                                           f"{timing.related} states no {kind}, because a released output drives no edge")
                    lines += [f"        {kind} (scalar) {{", '          values ("0");', "        }"]
                    continue
                if kind not in timing.tables:
                    raise VulpineError(f"{cell.name} pin {pin.name}: a {timing.kind} timing group from "
                                       f"{timing.related} has no {kind}")
                table = timing.tables[kind]
                rows = ", \\\n            ".join(f'"{_numbers(row, NS)}"' for row in table.values)
                lines += [f"        {kind} ({_template(table)}) {{",
                          f'          index_1 ("{_numbers(table.slews, NS)}");',
                          f'          index_2 ("{_numbers(table.loads, PF)}");',
                          f"          values ( \\\n            {rows});",
                          "        }"]
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def _capacitance(pin):
    # The mean of the printed figures, so that a view read back from this
    # file writes the same text again. No range, because OpenSTA loads a
    # driver with a range's ends in min and max analysis, never with the
    # stated figures.
    rise, fall = f"{pin.rise / PF:.6g}", f"{pin.fall / PF:.6g}"
    return [f"      capacitance : {(float(rise) + float(fall)) / 2:.6g};",
            f"      rise_capacitance : {rise};",
            f"      fall_capacitance : {fall};"]


# ----------------------------------------------------------------------------
# Views read back
# ----------------------------------------------------------------------------

def _attribute(group, key, where, number=True):
    if key not in group.attributes:
        raise VulpineError(f"{where}: {group.kind} ({group.name}) has no {key}")
    text = group.attributes[key]
    if not number:
        return text
    try:
        return float(text)
    except ValueError as error:
        raise VulpineError(f"{where}: {group.kind} ({group.name}) {key} {text!r} is not a number") from error


def _no_range(group, where):
    for key in ("capacitance_range", "rise_capacitance_range", "fall_capacitance_range"):
        if key in group.complex:
            raise VulpineError(f"{where}: {group.kind} ({group.name}) states a {key}, which this writer never writes")


def _zero_transition(timing, name, cell, pin, where):
    """Checks that a disable group states a scalar zero transition, as the writer does."""
    table = timing.find(name)
    if table is None:
        raise VulpineError(f"{where}: {cell} pin {pin} has a {DISABLE} timing group without {name}")
    values = table.numbers("values")
    if table.name != "scalar" or values.size != 1 or values[0] != 0.0:
        raise VulpineError(f"{where}: {cell} pin {pin} has a {DISABLE} timing group whose {name} is not a "
                           f"scalar zero, though a released output drives no edge")


def cell_view(library, cell, where):
    """The CellView of one cell of a library that write() made, in seconds and farads."""
    group = library.find("cell", cell)
    if group is None:
        raise VulpineError(f"{where}: no cell {cell}")
    time, load = units(library, where)
    inputs, outputs = [], []
    for pin in group.all("pin"):
        direction = _attribute(pin, "direction", where, number=False)
        _no_range(pin, where)
        if direction == "input":
            inputs.append(InputPin(pin.name, _attribute(pin, "rise_capacitance", where) * load,
                                   _attribute(pin, "fall_capacitance", where) * load,
                                   _attribute(pin, "max_transition", where) * time))
            continue
        if direction != "output":
            raise VulpineError(f"{where}: {cell} pin {pin.name} has direction {direction!r}")
        timings = []
        for timing in pin.all("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            tables = {}
            for name in TABLES:
                if kind == DISABLE and name in TRANSITIONS:
                    _zero_transition(timing, name, cell, pin.name, where)
                    continue
                table = timing.find(name)
                if table is None:
                    raise VulpineError(f"{where}: {cell} pin {pin.name} has a {kind} timing group without {name}")
                slews, loads, values = table.numbers("index_1"), table.numbers("index_2"), table.numbers("values")
                if values.size != slews.size * loads.size:
                    raise VulpineError(f"{where}: {cell} {name} holds {values.size} values for a "
                                       f"{slews.size} by {loads.size} index")
                tables[name] = Table(slews * time, loads * load, values.reshape(slews.size, loads.size) * time)
            timings.append(Timing(_attribute(timing, "related_pin", where, number=False),
                                  _attribute(timing, "timing_sense", where, number=False), tables, kind,
                                  timing.attributes.get("when"), timing.attributes.get("sdf_cond")))
        output = OutputPin(pin.name, _attribute(pin, "function", where, number=False),
                           _attribute(pin, "max_capacitance", where) * load, timings)
        if "three_state" in pin.attributes:
            output.three_state = pin.attributes["three_state"]
            output.rise = _attribute(pin, "rise_capacitance", where) * load
            output.fall = _attribute(pin, "fall_capacitance", where) * load
        outputs.append(output)
    return CellView(cell, _attribute(group, "area", where), inputs, outputs)
