# ----------------------------------------------------------------------------
# dcalc.py  OpenSTA delay calculation against ngspice
# ----------------------------------------------------------------------------
import dataclasses
import json
import math
import re
import shutil
import string
import subprocess
import time
from pathlib import Path

from .. import VulpineError
from ..sim import executor as executors
from ..sim import ngspice
from ..solver.measure import FALL, RISE, Thresholds
from . import characterise, liberty
from .sweep import DECKS, Point, Request, sweep

TEMPLATE = Path(__file__).resolve().parents[2] / "sta" / "dcalc.tcl"
REPORT   = "dcalc.json"
PS, FF   = 1e-12, 1e-15

# OpenSTA run
DESIGN   = "dcalc"
INSTANCE = "dut"
MARKER   = "dcalc point"
END      = "dcalc end"
DIGITS   = 6
TIMEOUT  = 300

# Places on a table's index
# The off-grid point lies 0.3 into an interval rather than at its centre,
# which the characterisation checks already.
BETWEEN = 0.3
LAST    = 0.7

# ngspice runs
# Without expected figures the longest step is a 500th of the run, up to
# 21 ps on ebufn_4's heaviest load checked, too coarse for a disable delay
# that ends early in a slow edge. A tenth of it stays finer than the sweep's
# own step rule at each of ebufn_4's points.
SHARE = 0.1

# OpenSTA names
TIME_UNITS        = {"ns": 1e-9, "ps": 1e-12}
CAPACITANCE_UNITS = {"pF": 1e-12, "fF": 1e-15}
ARC_TYPES         = {"combinational": "combinational", "three_state_enable": "tristate enable",
                     "three_state_disable": "tristate disable"}
TRANSITIONS       = {("combinational", RISE): "^", ("combinational", FALL): "v",
                     ("three_state_enable", RISE): "Z1", ("three_state_enable", FALL): "Z0",
                     ("three_state_disable", RISE): "0Z", ("three_state_disable", FALL): "1Z"}
EDGES             = {RISE: "rise", FALL: "fall"}


@dataclasses.dataclass(frozen=True)
class TimingPoint:
    """One timing group at one output edge and place: OpenSTA at the total load, ngspice at the external one."""
    number:   int
    cell:     str
    pin:      str
    output:   str
    kind:     str
    sense:    str
    when:     str
    edge:     int
    place:    str
    slew:     float
    external: float
    total:    float

    @property
    def arc_type(self):
        if self.kind not in ARC_TYPES:
            raise VulpineError(f"{self.label}: timing type {self.kind} is not checked")
        return ARC_TYPES[self.kind]

    @property
    def arc(self):
        """OpenSTA's line that names the arc, such as 'TE_B ^ -> Z 0Z'."""
        if self.sense not in ("positive_unate", "negative_unate"):
            raise VulpineError(f"{self.label}: timing sense {self.sense} is not checked")
        positive = self.sense == "positive_unate"
        rising = (self.edge == RISE) == positive if self.kind == "combinational" else positive
        return f"{self.pin} {'^' if rising else 'v'} -> {self.output} {TRANSITIONS[(self.kind, self.edge)]}"

    @property
    def figures(self):
        """Figures compared with ngspice; a disable group states zero transitions, which no run can check."""
        return ("delay",) if self.kind == liberty.DISABLE else ("delay", "transition")

    @property
    def label(self):
        kind = "" if self.kind == "combinational" else f" {self.kind}"
        when = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.pin}->{self.output}{kind}{when}"


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
def along(axis, place):
    """One axis's value at a place: its middle grid value, 0.3 into the interval above it, or 0.7 into the last."""
    if len(axis) < 2:
        raise VulpineError("an index of fewer than two values has no interval to check")
    middle = len(axis) // 2
    if place == "grid":
        return float(axis[middle])
    low = min(middle, len(axis) - 2) if place == "between" else len(axis) - 2
    share = BETWEEN if place == "between" else LAST
    return float(axis[low] + share * (axis[low + 1] - axis[low]))


def places(slews, loads):
    """[(place, slew, total load)] of the three points of a table's index."""
    return [(place, along(slews, place), along(loads, place)) for place in ("grid", "between", "last")]


def own_capacitance(pin, edge, unit, where):
    """The capacitance in farads that a pin states for one edge, zero when it states none."""
    for key in (f"{EDGES[edge]}_capacitance", "capacitance"):
        if key in pin.attributes:
            try:
                return float(pin.attributes[key]) * unit
            except ValueError as error:
                raise VulpineError(f"{where}: pin {pin.name} {key} {pin.attributes[key]!r} is not a number") from error
    return 0.0


def external_load(total, capacitance, cell, pin, edge):
    """The load outside the pin that makes up a total load of the table's index."""
    external = total - capacitance
    if external <= 0:
        raise VulpineError(f"{cell} pin {pin}: the {EDGES[edge]} index point {total / FF:.4g} fF is not above the "
                           f"pin's own {EDGES[edge]} capacitance {capacitance / FF:.4g} fF, so no external load makes it up")
    return external


def timing_points(library, cell, where):
    """The cell's view and a TimingPoint of every timing group, output edge and place, from a written Liberty."""
    view = liberty.cell_view(library, cell, where)
    group = library.find("cell", cell)
    _, unit = liberty.units(library, where)
    found = []
    for output in view.outputs:
        for timing in output.timings:
            for edge in (RISE, FALL):
                table = timing.tables[characterise.KINDS[("delay", edge)]]
                capacitance = own_capacitance(group.find("pin", output.name), edge, unit, where)
                for place, slew, total in places(table.slews, table.loads):
                    external = external_load(total, capacitance, cell, output.name, edge)
                    found.append(TimingPoint(len(found), cell, timing.related, output.name, timing.kind, timing.sense,
                                             timing.when, edge, place, slew, external, total))
    return view, found


def loaded_cells(library):
    """Cells of a Liberty with an output pin that states a capacitance."""
    return [cell.name for cell in library.all("cell")
            if any(pin.attributes.get("direction") == "output"
                   and any(key in pin.attributes for key in ("capacitance", "rise_capacitance", "fall_capacitance"))
                   for pin in cell.all("pin"))]


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------
def unit_name(units, scale, what, where):
    for name, value in units.items():
        if math.isclose(scale, value, rel_tol=1e-9):
            return name
    raise VulpineError(f"{where}: a {what} unit of {scale:g} has no OpenSTA command unit here")


def verilog(cell, inputs, outputs):
    """A netlist of one instance of the cell, each pin on a port of its own name."""
    ports = [*inputs, *outputs]
    lines = [f"module {DESIGN} ({', '.join(ports)});",
             *(f"  input {pin};" for pin in inputs),
             *(f"  output {pin};" for pin in outputs),
             f"  {cell} {INSTANCE} ({', '.join(f'.{pin}({pin})' for pin in ports)});",
             "endmodule"]
    return "\n".join(lines) + "\n"


def deck(library_path, netlist, points, time_unit, capacitance_unit):
    """The filled Tcl of one sta run over the points."""
    time_scale, capacitance_scale = TIME_UNITS[time_unit], CAPACITANCE_UNITS[capacitance_unit]
    rows = "\n".join(f"    {point.number} {point.pin} {point.output} {point.slew / time_scale:.9g} "
                     f"{point.external / capacitance_scale:.9g}" for point in points)
    fields = dict(liberty=Path(library_path).resolve(), netlist=Path(netlist).resolve(), design=DESIGN,
                  instance=INSTANCE, time_unit=time_unit, capacitance_unit=capacitance_unit, points=rows,
                  marker=MARKER, end=END, digits=DIGITS)
    try:
        return string.Template(TEMPLATE.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise VulpineError(f"{TEMPLATE}: template field {error} not filled") from error


def run_sta(folder, library_path, view, points, units):
    """The report_dcalc log of all points of one cell, from one sta process."""
    binary = shutil.which("sta")
    if not binary:
        raise VulpineError("sta (OpenSTA) is not on PATH")
    time_unit, capacitance_unit = units
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{DESIGN}.v"
    netlist.write_text(verilog(view.name, [pin.name for pin in view.inputs], [pin.name for pin in view.outputs]))
    (folder / "dcalc.tcl").write_text(deck(library_path, netlist, points, time_unit, capacitance_unit))
    try:
        done = subprocess.run([binary, "-no_init", "-no_splash", "-exit", "dcalc.tcl"], cwd=folder, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise VulpineError(f"{folder}: sta did not finish within {TIMEOUT} s") from None
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr.strip() or done.stdout.strip() or "no output").splitlines()[-1]
        raise VulpineError(f"{folder}: sta exited with status {done.returncode} ({last}); see sta.log")
    return done.stdout


# ----------------------------------------------------------------------------
# Report parser
# ----------------------------------------------------------------------------
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
LINES  = [("marker",     re.compile(rf"{MARKER} (\d+)")),
          ("end",        re.compile(END)),
          ("header",     re.compile(r"(Library|Cell|Arc sense|Arc type): (\S.*)")),
          ("arc",        re.compile(r"\S+ [\^v] -> \S+ (?:\^|v|0Z|1Z|Z0|Z1)")),
          ("conditions", re.compile(rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}")),
          ("axis",       re.compile(rf"(?:-+|\|) +(input_net_transition|total_output_net_capacitance) = ({NUMBER})")),
          ("index",      re.compile(rf"\|(?: +{NUMBER})+")),
          ("rule",       re.compile(r"v +-+")),
          ("row",        re.compile(rf"{NUMBER} \|(?: +{NUMBER})+")),
          ("figure",     re.compile(rf"(Table value|Table value constant|PVT scale factor|Delay|Slew|"
                                    rf"Driver waveform slew) = ({NUMBER})")),
          ("closing",    re.compile(r"\.+")),
          ("blank",      re.compile(r""))]


def _kind(line):
    for kind, pattern in LINES:
        found = pattern.fullmatch(line)
        if found:
            return kind, found
    return None, None


def parse(text, where="report_dcalc log"):
    """{point number: [arc block]} of a report_dcalc log, each block the readings of one arc."""
    sections, blocks, block, headers, ended = {}, None, None, {}, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        kind, found = _kind(line)
        if kind == "marker":
            if block is not None:
                raise VulpineError(f"{where} line {number}: arc {block['arc']} has no closing line")
            point = int(found[1])
            if point in sections:
                raise VulpineError(f"{where} line {number}: point {point} is marked twice")
            blocks, headers = sections.setdefault(point, []), {}
            continue
        if blocks is None or kind == "blank":
            continue
        if kind == "end":
            if block is not None:
                raise VulpineError(f"{where} line {number}: arc {block['arc']} has no closing line")
            ended = True
            break
        if kind is None:
            raise VulpineError(f"{where} line {number}: cannot read {line!r}")
        if kind == "header":
            if block is not None:
                raise VulpineError(f"{where} line {number}: {line!r} inside arc {block['arc']}")
            headers[found[1]] = found[2]
            continue
        if kind == "arc":
            if block is not None:
                raise VulpineError(f"{where} line {number}: arc {line!r} begins inside arc {block['arc']}")
            block = {"arc": line, "cell": headers.get("Cell"), "type": headers.get("Arc type"),
                     "input_net_transition": [], "total_output_net_capacitance": []}
            blocks.append(block)
            continue
        if block is None:
            raise VulpineError(f"{where} line {number}: {line!r} outside an arc")
        if kind == "closing":
            block = None
        elif kind == "axis":
            block[found[1]].append(float(found[2]))
        elif kind == "figure" and found[1] in ("Delay", "Slew"):
            if found[1] in block:
                raise VulpineError(f"{where} line {number}: arc {block['arc']} states its {found[1]} twice")
            block[found[1]] = float(found[2])
    if not ended:
        raise VulpineError(f"{where}: the log ends before its end marker {END!r}")
    return sections


def readings(text, points, units, where="report_dcalc log", digits=DIGITS):
    """[{"delay", "transition"}] in seconds of each point, checked to be read at its slew and total load."""
    time_scale, capacitance_scale = TIME_UNITS[units[0]], CAPACITANCE_UNITS[units[1]]

    # One unit in the last printed digit, which holds the rounding to print
    # and OpenSTA's single-precision figures.
    printed = 10.0 ** -digits
    sections = parse(text, where)
    found = []
    for point in points:
        if point.number not in sections:
            raise VulpineError(f"{where}: no marker of point {point.number} ({point.label} {EDGES[point.edge]})")
        matching = [block for block in sections[point.number]
                    if block["arc"] == point.arc and block["type"] == point.arc_type and block["cell"] == point.cell]
        if len(matching) != 1:
            count = "no" if not matching else f"{len(matching)}"
            raise VulpineError(f"{where}: point {point.number} has {count} {point.arc_type} arcs {point.arc!r} of "
                               f"{point.cell}")
        block = matching[0]
        for figure in ("Delay", "Slew"):
            if figure not in block:
                raise VulpineError(f"{where}: point {point.number}, arc {point.arc} has no {figure} line")

        # Loads and slews that OpenSTA read the tables at
        totals = block["total_output_net_capacitance"]
        if not totals:
            raise VulpineError(f"{where}: point {point.number}, arc {point.arc} prints no total_output_net_capacitance")
        for total in totals:
            if abs(total - point.total / capacitance_scale) > printed:
                raise VulpineError(f"{where}: point {point.number}, arc {point.arc}: OpenSTA read the table at "
                                   f"total_output_net_capacitance {total:.{digits}f} {units[1]}, but the index point "
                                   f"is {point.total / capacitance_scale:.{digits}f} {units[1]} (external "
                                   f"{point.external / capacitance_scale:.{digits}f} {units[1]})")
        for slew in block["input_net_transition"]:
            if abs(slew - point.slew / time_scale) > printed:
                raise VulpineError(f"{where}: point {point.number}, arc {point.arc}: OpenSTA read the table at "
                                   f"input_net_transition {slew:.{digits}f} {units[0]}, but the point's slew is "
                                   f"{point.slew / time_scale:.{digits}f} {units[0]}")
        if point.kind == liberty.DISABLE and block["Slew"] != 0.0:
            raise VulpineError(f"{where}: point {point.number}, arc {point.arc}: OpenSTA gave a slew of "
                               f"{block['Slew']:g} {units[0]} where the disable group states zero")
        found.append({"delay": block["Delay"] * time_scale, "transition": block["Slew"] * time_scale})
    return found


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------
def group_of(work, point):
    """The arcs of the characterisation's timing group that a Liberty timing group states."""
    found = []
    for (pin, output, kind, state), arcs in work.groups().items():
        when = characterise.when(state)[0] if state else None
        if (pin, output, kind, when) == (point.pin, point.output, point.kind, point.when):
            found.append(arcs)
    if len(found) != 1:
        raise VulpineError(f"{point.label}: the cell's arcs hold {len(found) or 'no'} such timing groups")
    if found[0][0].sense != point.sense:
        raise VulpineError(f"{point.label}: the Liberty says {point.sense}, the cell's function {found[0][0].sense}")
    return found[0]


def requests(work, points):
    """[Request] of the runs of each arc at the points' external loads, for the output edges that it drives."""
    wanted = {}
    for point in points:
        for arc in group_of(work, point):
            for in_sense, out_sense in arc.edges:
                if out_sense == point.edge:
                    wanted.setdefault(arc, []).append(Point(point.slew, point.external, in_sense))
    return [Request(work.setup, arc, runs, work.folder / "dcalc" / characterise._safe(arc.label), expected=None,
                    share=SHARE)
            for arc, runs in wanted.items()]


def measured(work, points, results):
    """[{figure: value}] of each point's figures, each the largest over the side states that drive its edge."""
    found = []
    for point in points:
        group = group_of(work, point)
        found.append({figure: characterise.entry(group, results, point.slew, point.external, point.edge, figure)[1][figure]
                      for figure in point.figures})
    return found


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------
def meets(stated, measured_value):
    """(error, bound, whether the figure meets the specification's bound against ngspice)."""
    error, bound = abs(stated - measured_value), characterise.allowed(measured_value)
    return error, bound, error <= bound


def check(kit, corner_name, cell_names, root=".", executor=None, name="vulpine_hd"):
    """OpenSTA's delays and slews of the cells against ngspice, written to build/lib/CORNER/dcalc.json."""
    corner = kit.corner(corner_name)
    root = Path(root)
    folder = root / "build" / "lib" / corner.name
    library_path = folder / f"{name}.lib"

    # An earlier report goes first, so that a run that fails leaves no verdict
    (folder / REPORT).unlink(missing_ok=True)

    # Inputs, all before any run folder goes
    library = liberty.read(library_path)
    time_scale, capacitance_scale = liberty.units(library, library_path)
    units = (unit_name(TIME_UNITS, time_scale, "time", library_path),
             unit_name(CAPACITANCE_UNITS, capacitance_scale, "capacitance", library_path))
    cell_names = list(cell_names or loaded_cells(library))
    if not cell_names:
        raise VulpineError(f"{library_path}: no cell has an output that states a capacitance, so nothing is checked")
    kit_library = liberty.read(kit.liberty(corner.name))
    plans = []
    for cell_name in cell_names:
        view, points = timing_points(library, cell_name, library_path)
        if not points:
            raise VulpineError(f"{library_path}: {cell_name} has no timing group to check")
        work = characterise.prepare(kit, corner, cell_name, root, kit_library, Thresholds())
        plans.append((view, points, work, requests(work, points)))
    if not shutil.which("sta"):
        raise VulpineError("sta (OpenSTA) is not on PATH")
    ngspice.binary()
    for path in (TEMPLATE, kit.models, DECKS / "delay_sweep.sp"):
        if not path.is_file():
            raise VulpineError(f"{path}: not found")
    for _, _, work, _ in plans:
        shutil.rmtree(work.folder / "dcalc", ignore_errors=True)

    # OpenSTA, one process a cell
    started = time.monotonic()
    read = {}
    for view, points, work, _ in plans:
        log = run_sta(work.folder / "dcalc" / "sta", library_path, view, points, units)
        read[view.name] = readings(log, points, units, work.folder / "dcalc" / "sta" / "sta.log")

    # ngspice at the external loads
    every = [request for _, _, _, found in plans for request in found]
    with executors.batches(executor, started, f"delay calculation check at {corner.name}", "no report written") as run_all:
        results = sweep(every, run_all, executors.default_jobs(), f"{corner.name} dcalc ngspice")
    by_arc = {request.arc: figures for request, figures in zip(every, results)}

    # Rows
    rows = []
    for view, points, work, _ in plans:
        for point, opensta, reference in zip(points, read[view.name], measured(work, points, by_arc)):
            for figure in point.figures:
                stated, ngspice_value = opensta[figure], reference[figure]
                error, bound, good = meets(stated, ngspice_value)
                rows.append({"cell": point.cell, "output": point.output, "related_pin": point.pin,
                             "timing_type": point.kind, "when": point.when, "edge": EDGES[point.edge],
                             "point": point.place, "figure": figure,
                             "table": characterise.KINDS[(figure, point.edge)], "slew": point.slew,
                             "external_load": point.external, "total_load": point.total, "opensta": stated,
                             "ngspice": ngspice_value, "error": error, "bound": bound, "meets_bound": good})

    # Report
    shown = {path: str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
             for path in (library_path, folder / REPORT)}
    report = {"corner": corner.name, "bound_pct": characterise.BOUND_PCT, "bound_ps": characterise.BOUND_PS,
              "liberty": shown[library_path], "report": shown[folder / REPORT], "cells": cell_names,
              "meets_bound": all(row["meets_bound"] for row in rows), "rows": rows}
    partial = folder / f"{REPORT}.partial"
    partial.write_text(json.dumps(report, indent=1) + "\n")
    partial.replace(folder / REPORT)
    return report


def print_report(report):
    """Prints one line a row and a verdict; the exit status, 1 when any row misses the bound."""
    for row in report["rows"]:
        kind = "" if row["timing_type"] == "combinational" else f" {row['timing_type']}"
        when = f" when {row['when']}" if row["when"] else ""
        print(f"{row['cell']} {row['related_pin']}->{row['output']}{kind}{when} {row['edge']} {row['point']} "
              f"{row['figure']}: OpenSTA {row['opensta'] / PS:.2f} ps, ngspice {row['ngspice'] / PS:.2f} ps, "
              f"error {row['error'] / PS:.2f} ps of {row['bound'] / PS:.2f} ps allowed, at slew {row['slew'] / PS:.1f} ps, "
              f"load {row['external_load'] / FF:.3f} fF external, {row['total_load'] / FF:.3f} fF total, "
              f"{'meets' if row['meets_bound'] else 'misses'}")
    missed = sum(not row["meets_bound"] for row in report["rows"])
    print(f"delay calculation at {report['corner']}: {missed} of {len(report['rows'])} figures miss the bound; "
          f"wrote {report['report']}")
    return 1 if missed else 0


def main(kit, corners, cells, root="."):
    """Checks each corner and prints its rows; the exit status, 1 when any figure misses the bound."""
    status = 0
    for corner in corners:
        status = max(status, print_report(check(kit, corner, cells, root)))
    return status
