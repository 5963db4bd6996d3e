# ----------------------------------------------------------------------------
# characterise.py  NLDM tables from ngspice sweeps of extracted cells
# ----------------------------------------------------------------------------
import dataclasses
import datetime
import hashlib
import itertools
import json
import re
import shutil
import time
from pathlib import Path

import numpy as np

from .. import VulpineError
from ..extract import cells
from ..kit import netlist_path
from ..sim import executor as executors
from ..sim import ngspice
from ..solver.measure import FALL, RISE, Thresholds
from . import liberty, logic, pin_capacitance
from .sweep import DECKS, Arc, Expected, Point, Request, Setup, sweep

# Specification bound on a Liberty delay or slew, against fresh ngspice runs
BOUND_PCT = 5.0
BOUND_PS  = 2.0

# Grid refinement
ROUNDS = 4
TARGET = 0.5

REPORT = "characterisation.json"
PS, PF = 1e-12, 1e-12

KINDS = {("delay", RISE): "cell_rise", ("transition", RISE): "rise_transition",
         ("delay", FALL): "cell_fall", ("transition", FALL): "fall_transition"}
WRITTEN = [(kind, figure, sense) for (figure, sense), kind in KINDS.items()]


def tables_stated(arc_kind):
    """[(table, figure, output sense)] that a timing group of this kind states from its runs.

    A disable group states its delays alone. Its transitions are scalar zeros,
    because a released output drives no edge.
    """
    if arc_kind == liberty.DISABLE:
        return [(kind, figure, sense) for kind, figure, sense in WRITTEN if figure == "delay"]
    return WRITTEN


def allowed(measured):
    """The specification's bound on a table entry against ngspice: 5% or 2 ps, whichever is larger."""
    return max(BOUND_PCT / 100 * abs(measured), BOUND_PS * 1e-12)


# ----------------------------------------------------------------------------
# Arcs and side states
# ----------------------------------------------------------------------------
def arcs(kit, cell):
    """Every input to output arc of the cell, once for each sensitising side state."""
    found = []
    inputs = cell.inputs(kit)
    for output, function in cell.functions.items():
        enable = cell.three_state.get(output)
        for pin in function.inputs:
            states = logic.side_states(function, pin, function.inputs)
            if not states:
                raise VulpineError(f"{cell.name}: {output} = {function.text} does not depend on {pin}, "
                                   f"so no arc from {pin} can be sensitised")
            for state in states:
                side = state | driving(cell, output, enable, inputs, state, pin)
                sense = "positive_unate" if function(side | {pin: 1}) else "negative_unate"
                found.append(Arc(cell.name, pin, output, tuple(sorted(side.items())), sense))
        if enable:
            found += three_state_arcs(cell, output, function, enable, inputs)
    return found


def driving(cell, output, enable, inputs, state, pin):
    """Levels of the inputs outside the function that keep the output driven while the pin switches it."""
    others = [name for name in inputs if name not in state and name != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        rest = dict(zip(others, levels))
        if enable is None or not any(enable(state | rest | {pin: level}) for level in (0, 1)):
            return rest
    raise VulpineError(f"{cell.name}: no levels of {', '.join(others) or 'the other inputs'} keep {output} "
                       f"enabled while {pin} switches it, so that arc cannot be sensitised")


def three_state_arcs(cell, output, function, enable, inputs):
    """Enable and disable arcs of a three-state output, one for each driven level and side state."""
    found = []
    for pin in enable.inputs:
        for state in logic.side_states(enable, pin, inputs):
            on = 0 if enable(state | {pin: 1}) else 1
            level = int(function(state | {pin: on}))
            side = tuple(sorted(state.items()))
            enabling = "positive_unate" if on else "negative_unate"
            disabling = "negative_unate" if on else "positive_unate"
            found.append(Arc(cell.name, pin, output, side, enabling, "three_state_enable", level,
                             handed_over(function, state | {pin: on}, level)))
            found.append(Arc(cell.name, pin, output, side, disabling, "three_state_disable", level))
        if len({arc.sense for arc in found if arc.pin == pin and arc.kind == "three_state_enable"}) > 1:
            raise VulpineError(f"{cell.name}: {pin} enables {output} on a rising edge under some side states and on "
                               f"a falling one under others, and such a three-state arc is not characterised")
    return found


def handed_over(function, state, level):
    """Levels of the function's inputs that drive the other level, from which they move before an enable edge."""
    names = [name for name in function.inputs if name in state]
    for levels in itertools.product((0, 1), repeat=len(names)):
        before = state | dict(zip(names, levels))
        if int(function(before)) != level:
            return tuple(sorted((name, before[name]) for name in names if before[name] != state[name]))
    return ()


def off_states(cell, output, inputs):
    """Every level of the inputs under which the three-state output is not driven."""
    enable = cell.three_state[output]
    states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    found = [tuple(sorted(state.items())) for state in states if enable(state)]
    if not found:
        raise VulpineError(f"{cell.name}: no input levels turn {output} off")
    return found


def slowest(figures_by_state, figure="delay"):
    """The side state with the largest figure, and its figures; the first such state on a tie."""
    if not figures_by_state:
        raise VulpineError("no side state to choose from")
    best = None
    for state, figures in figures_by_state.items():
        if best is None or figures[figure] > figures_by_state[best][figure]:
            best = state
    return best, figures_by_state[best]


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
def midpoints(axis):
    axis = np.asarray(axis, float)
    return (axis[:-1] + axis[1:]) / 2


def grid_points(slews, loads, senses=(RISE, FALL)):
    return [Point(float(slew), float(load), sense) for slew in slews for load in loads for sense in senses]


def tables_of(group, results, slews, loads):
    """{Liberty table name: Table} of one timing group, the largest figure over its side states at each entry."""
    tables = {}
    for kind, figure, out_sense in tables_stated(group[0].kind):
        values = np.empty((len(slews), len(loads)))
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                values[row, column] = entry(group, results, slew, load, out_sense, figure)[1][figure]
        tables[kind] = liberty.Table(slews, loads, values)
    return tables


def entry(group, results, slew, load, out_sense, figure="delay"):
    """(side state, figures) of the side state with the largest figure that drives the output edge at one point.

    A table without a when condition holds the largest delay and, apart from
    it, the largest slew over the side states. A slew that followed the
    slowest state would step where two states' delays cross.
    """
    by_state = {}
    for arc in group:
        for in_sense, out in arc.edges:
            if out != out_sense:
                continue
            point = Point(float(slew), float(load), in_sense)
            if point not in results.get(arc, {}):
                raise VulpineError(f"{arc.label}: no run at slew {slew:.4g} s, load {load:.4g} F")
            by_state[arc.side] = results[arc][point]
    if not by_state:
        raise VulpineError(f"{group[0].label}: no side state drives a {'rising' if out_sense == RISE else 'falling'} output")
    return slowest(by_state, figure)


def slowest_states(group, results, slews, loads):
    """{table: rows of the number of the side state that sets each entry} of a group of two or more states."""
    states = [arc.side for arc in group]
    found = {}
    for kind, figure, out_sense in tables_stated(group[0].kind):
        found[kind] = ["".join(str(states.index(entry(group, results, slew, load, out_sense, figure)[0])) for load in loads)
                       for slew in slews]
    return found


def check_between(group, results, tables, slews, loads):
    """[(table, slew, load, table value, ngspice value, error, bound)] at every cell's centre."""
    found = []
    for kind, figure, out_sense in tables_stated(group[0].kind):
        for row, slew in enumerate(midpoints(slews)):
            for column, load in enumerate(midpoints(loads)):
                measured = entry(group, results, slew, load, out_sense, figure)[1][figure]
                stated = tables[kind].at(slew, load)
                found.append(dict(table=kind, row=row, column=column, slew=float(slew), load=float(load),
                                  stated=stated, measured=measured, error=abs(stated - measured),
                                  bound=allowed(measured)))
    return found


def refine(slews, loads, checks, target=TARGET):
    """The index with every interval split whose centre misses the target share of the bound."""
    rows = sorted({check["row"] for check in checks if check["error"] > target * check["bound"]})
    columns = sorted({check["column"] for check in checks if check["error"] > target * check["bound"]})
    slews = np.sort(np.concatenate([slews, midpoints(slews)[rows]])) if rows else np.asarray(slews)
    loads = np.sort(np.concatenate([loads, midpoints(loads)[columns]])) if columns else np.asarray(loads)
    return slews, loads, bool(rows or columns)


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Work:
    """One cell's characterisation.

    slews and loads are the index that every (input pin, output) starts from.
    Each pin's timing groups to one output are refined on an index of their
    own, shared by their side-state groups and their four tables, because
    one index for the whole cell gives every pin the points that the worst
    pin needs. Yosys's ABC merges the when groups of one arc only where their
    indexes agree, so those groups share theirs.
    """
    cell:    object
    setup:   Setup
    arcs:    list
    slews:   np.ndarray
    loads:   np.ndarray
    folder:  Path
    results:  dict = dataclasses.field(default_factory=dict)
    checks:   dict = dataclasses.field(default_factory=dict)
    expected: dict = dataclasses.field(default_factory=dict)
    own:      dict = dataclasses.field(default_factory=dict)
    indexes:  dict = dataclasses.field(default_factory=dict)
    rounds:   dict = dataclasses.field(default_factory=dict)
    settled:  set = dataclasses.field(default_factory=set)

    def keys(self):
        """(input pin, output) of each index, in the order of the arcs."""
        return list(dict.fromkeys((arc.pin, arc.output) for arc in self.arcs))

    def index(self, key):
        """(slews, loads) of one (input pin, output)."""
        return self.indexes.get(key, (self.slews, self.loads))

    @property
    def done(self):
        return all(key in self.settled for key in self.keys())

    def groups(self):
        """{(pin, output, kind, state): arcs} of the timing groups.

        A pin whose side states drive the output in one sense is one group,
        stated by the largest figures over its states, and its state is None.
        A pin whose side states differ in sense gets a group for each state.
        """
        grouped = {}
        for arc in self.arcs:
            grouped.setdefault((arc.pin, arc.output, arc.kind), []).append(arc)
        found = {}
        for (pin, output, kind), members in grouped.items():
            if len({arc.sense for arc in members}) == 1:
                found[(pin, output, kind, None)] = members
                continue
            for arc in members:
                found[(pin, output, kind, arc.side)] = [arc]
        return found


def when(side):
    """The Liberty when and sdf_cond of a side state."""
    condition = "&".join(pin if level else f"!{pin}" for pin, level in side)
    sdf = " && ".join(f"{pin} == 1'b{level}" for pin, level in side)
    return condition, sdf


def _safe(text):
    return re.sub(r"[^A-Za-z0-9_.=-]+", "_", text)


def prepare(kit, corner, cell_name, root, kit_library, thresholds):
    """The Work of one cell, on the kit's slews and external loads until its own capacitances are known."""
    cell, netlist = extracted(kit, corner, cell_name, root)
    slews, loads = liberty.index_points(kit_library, cell.name, kit.liberty(corner.name))

    # The rough runs at the index corners settle for 6 ns more over the cell's
    # heaviest kit load. A run that ends too early is rerun longer, so this
    # only sets the first try.
    setup = Setup(cell.name, cell.ports, cell.inputs(kit), cell.outputs, kit.power, kit.ground, corner.name,
                  corner.process, corner.vdd, corner.temp, str(kit.models), str(Path(netlist).resolve()),
                  thresholds, settle=6e-9 / loads[-1])
    folder = Path(root) / "build" / "runs" / corner.name / cell.name
    return Work(cell, setup, arcs(kit, cell), slews, loads, folder)


def extracted(kit, corner, cell_name, root, role=""):
    """The kit's cell and the path of its checked extracted netlist."""
    cell = kit.cell(cell_name)
    netlist = netlist_path(corner.name, cell.name, root)
    if not netlist.is_file():
        raise VulpineError(f"{netlist}: extracted netlist not found; extract {cell.name} at {corner.name} first{role}")
    cells.check(netlist, kit, cell)
    return cell, netlist


def pin_driver(kit, corner, root, kit_library, thresholds):
    """The library cell that drives every pin of the corner, on the input slews of its kit index."""
    cell, netlist = extracted(kit, corner, kit.pin_driver, root, ", since it drives every pin")
    inputs = cell.inputs(kit)
    if len(inputs) != 1 or len(cell.functions) != 1:
        raise VulpineError(f"{cell.name}: a pin driver has one input and one output")
    (function,) = cell.functions.values()
    slews, _ = liberty.index_points(kit_library, cell.name, kit.liberty(corner.name))
    setup = Setup(cell.name, cell.ports, inputs, cell.outputs, kit.power, kit.ground, corner.name, corner.process,
                  corner.vdd, corner.temp, str(kit.models), str(Path(netlist).resolve()), thresholds, settle=0.0)
    return pin_capacitance.Driver(setup, tuple(float(slew) for slew in slews), not function({inputs[0]: 1}))


def index_corners(slews, loads, senses=(RISE, FALL)):
    return [Point(float(slew), float(load), sense) for slew in (slews[0], slews[-1])
            for load in (loads[0], loads[-1]) for sense in senses]


def expectation(slews, loads, figures, senses=(RISE, FALL)):
    """The Expected delays and output slews of one arc from its runs at the four index corners."""
    if not (slews[0] < slews[-1] and loads[0] < loads[-1]):
        raise VulpineError("an index of one slew or one load has no corners to expect figures between")
    values = {"delay": {}, "transition": {}}
    for sense in senses:
        rows = []
        for slew in (slews[0], slews[-1]):
            row = []
            for load in (loads[0], loads[-1]):
                point = Point(float(slew), float(load), sense)
                if point not in figures:
                    raise VulpineError(f"no rough run at slew {slew:.4g} s, load {load:.4g} F to expect figures from")
                row.append(figures[point])
            rows.append(row)
        for figure in values:
            values[figure][sense] = tuple(tuple(found[figure] for found in row) for row in rows)
    return Expected((float(slews[0]), float(slews[-1])), (float(loads[0]), float(loads[-1])), values)


def expect_figures(works, run_all, title="expected figures"):
    """Rough runs at each arc's index corners, which set the step and length of every later run."""
    requests = []
    for work in works:
        for arc in work.arcs:
            requests.append(Request(work.setup, arc, index_corners(work.slews, work.loads, arc.inputs),
                                    work.folder / "expected" / _safe(arc.label), own=work.own.get(arc.output)))
    found = sweep(requests, run_all, executors.default_jobs(), title)
    for request, figures in zip(requests, found):
        work = next(work for work in works if work.setup is request.setup)
        work.expected[request.arc] = expectation(work.slews, work.loads, figures, request.arc.inputs)


def run_rounds(works, run_all, title="round"):
    """Sweeps every cell's grid and cell centres, splitting intervals until the centres meet the target."""
    for round_number in range(1, ROUNDS + 1):
        active = [work for work in works if not work.done]
        if not active:
            break
        requests = []
        for work in active:
            for key in work.keys():
                if key not in work.settled:
                    work.rounds[key] = round_number
            for arc in work.arcs:
                if (arc.pin, arc.output) in work.settled:
                    continue
                slews, loads = work.index((arc.pin, arc.output))
                wanted = grid_points(slews, loads, arc.inputs) + grid_points(midpoints(slews), midpoints(loads), arc.inputs)
                have = work.results.setdefault(arc, {})
                points = [point for point in wanted if point not in have]
                if points:
                    requests.append(Request(work.setup, arc, points,
                                            work.folder / f"round{round_number}" / _safe(arc.label),
                                            work.expected[arc], own=work.own.get(arc.output)))
        found = sweep(requests, run_all, executors.default_jobs(), f"{title} {round_number}")
        for request, figures in zip(requests, found):
            work = next(work for work in active if work.setup is request.setup)
            work.results[request.arc].update(figures)
        for work in active:
            work.checks = checks_of(work)
            for key in work.keys():
                if key in work.settled:
                    continue
                every = [check for group, checks in work.checks.items() if group[:2] == key for check in checks]
                slews, loads, changed = refine(*work.index(key), every)
                if round_number == ROUNDS or not changed:
                    work.settled.add(key)
                else:
                    work.indexes[key] = (slews, loads)


def checks_of(work):
    """{group: cell-centre checks} of every timing group of the work, each on its own index."""
    found = {}
    for group, members in work.groups().items():
        slews, loads = work.index(group[:2])
        found[group] = check_between(members, work.results, tables_of(members, work.results, slews, loads), slews, loads)
    return found


def pin_states(work):
    """[(pin, side state)] of every input under each side state of its arcs, and of each three-state output turned off."""
    found = list(dict.fromkeys((arc.pin, arc.side) for arc in work.arcs))
    for output in work.cell.three_state:
        found += [(output, side) for side in off_states(work.cell, output, work.setup.inputs)]
    return found


def pin_capacitances(works, driver, run_all, folder, title="pin capacitance"):
    """{cell: {pin: {slew: (rise, fall)}}} at each slew of the driver, the largest over the pin's side states.

    The cell's outputs carry the least external load of its index while a
    pin is driven.
    """
    loads = [pin_capacitance.Load(setup=work.setup, pin=pin, side=side, least=float(work.loads[0]))
             for work in works for pin, side in pin_states(work)]
    found = pin_capacitance.capacitances(driver, loads, folder, run_all, executors.default_jobs(), title)
    by_state = {}
    for load in loads:
        by_state.setdefault(load.setup.cell, {}).setdefault(load.pin, []).append(found[load])
    return {cell: {pin: pin_capacitance.largest(states) for pin, states in pins.items()}
            for cell, pins in by_state.items()}


def hold_own_capacitance(work, capacitances):
    """Moves the load index to hold each three-state output's own capacitance, which OpenSTA adds to the net.

    Each such output's tables are looked up at the external load plus the
    pin's stated capacitance for the edge, so the index takes the external
    loads up by the largest of them, and every run leaves the edge's own
    figure out of its capacitor.
    """
    for output in work.cell.three_state:
        rise, fall = pin_figures(capacitances[output])[:2]
        work.own[output] = {RISE: rise, FALL: fall}
    largest = max((value for by_sense in work.own.values() for value in by_sense.values()), default=0.0)
    work.loads = np.asarray(work.loads, float) + largest


def pin_figures(by_slew):
    """(rise, fall) at the middle slew of the index, and the (least, largest) of each edge over all slews."""
    if not by_slew:
        raise VulpineError("no pin runs to state a capacitance from")
    slews = sorted(by_slew)
    rise, fall = by_slew[slews[len(slews) // 2]]
    spans = [(min(pair[edge] for pair in by_slew.values()), max(pair[edge] for pair in by_slew.values()))
             for edge in (0, 1)]
    return rise, fall, spans[0], spans[1]


def worst_centre(checks):
    """The cell-centre check furthest from its bound, as a share of the bound."""
    if not checks:
        raise VulpineError("no cell-centre check to choose from")
    return max(checks, key=lambda check: check["error"] / check["bound"])


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------
def characterise(kit, corner_name, cell_names, root=".", executor=None, name="vulpine_hd"):
    """Characterises the cells into build/lib/CORNER/NAME.lib beside the cells that it keeps from earlier runs."""
    corner = kit.corner(corner_name)
    thresholds = Thresholds()
    root = Path(root)
    folder = root / "build" / "lib" / corner.name
    library = folder / f"{name}.lib"

    # Inputs, all before any earlier run folder goes
    kit_library = liberty.read(kit.liberty(corner.name))
    works = [prepare(kit, corner, cell_name, root, kit_library, thresholds) for cell_name in cell_names]
    driver = pin_driver(kit, corner, root, kit_library, thresholds)
    earlier, summaries = earlier_results(library, folder / REPORT, f"{name}_{corner.kit_corner}")
    ngspice.binary()
    for path in (kit.models, DECKS / "delay_sweep.sp", pin_capacitance.DECK):
        if not path.is_file():
            raise VulpineError(f"{path}: not found")

    # Fresh run folders
    pins = root / "build" / "runs" / corner.name / "pins"
    for path in [pins, *(work.folder for work in works)]:
        shutil.rmtree(path, ignore_errors=True)

    # Sweeps
    started, stamp = time.monotonic(), datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
    with executors.batches(executor, started, f"characterisation at {corner.name}",
                           f"{library} and its report are unchanged") as run_all:
        capacitances = pin_capacitances(works, driver, run_all, pins, f"{corner.name} pin capacitance")
        for work in works:
            hold_own_capacitance(work, capacitances[work.cell.name])
        expect_figures(works, run_all, f"{corner.name} expected figures")
        run_rounds(works, run_all, f"{corner.name} round")

    # Rebuilt and kept cells
    rebuilt = {}
    for work in works:
        view_of_cell, summary = view(kit, work, capacitances[work.cell.name])
        summaries[work.cell.name] = summary | {"run": stamp, "netlist_sha256": digest(work.setup.netlist)}
        rebuilt[work.cell.name] = view_of_cell if summary["meets_bound"] else None
    kept = {cell: found for cell, found in earlier.items() if cell not in rebuilt}
    chosen = kept | {cell: found for cell, found in rebuilt.items() if found}
    order = [cell for cell in kit.table["cell"] if cell in chosen] + [cell for cell in chosen if cell not in kit.table["cell"]]

    # Library and report
    supplies = {supply: corner.vdd for supply in kit.power} | {supply: 0.0 for supply in kit.ground}
    liberty.write(library, f"{name}_{corner.kit_corner}", corner, thresholds, supplies, [chosen[cell] for cell in order])
    report = {"corner": corner.name, "bound_pct": BOUND_PCT, "bound_ps": BOUND_PS,
              "pin_driver": {"cell": driver.setup.cell, "middle_slew_ps": driver.middle / PS},
              "liberty": str(library.relative_to(root)) if library.is_relative_to(root) else str(library),
              "library_cells": order, "rebuilt": list(rebuilt),
              "kept": {cell: kept_state(summaries.get(cell, {}), netlist_path(corner.name, cell, root)) for cell in kept},
              "left_out": {cell: summary.get("worst") for cell, summary in summaries.items()
                           if cell not in chosen and summary.get("meets_bound") is False},
              "cells": summaries}
    partial = folder / f"{REPORT}.partial"
    partial.write_text(json.dumps(report, indent=1) + "\n")
    partial.replace(folder / REPORT)
    return report


def earlier_results(library, report, expected):
    """{cell: CellView} of the corner's earlier library and {cell: summary} of its report, empty when absent."""
    views, summaries = {}, {}
    if library.exists():
        try:
            group = liberty.read(library)
            if group.name != expected:
                raise VulpineError(f"{library}: library {group.name} is not {expected}")
            views = {cell.name: liberty.cell_view(group, cell.name, library) for cell in group.all("cell")}
        except VulpineError as error:
            raise VulpineError(f"{error}, so its cells cannot be kept; move it aside to start afresh") from error
    if report.exists():
        try:
            summaries = json.loads(report.read_text())["cells"]
        except (ValueError, KeyError, TypeError) as error:
            raise VulpineError(f"{report}: not a characterisation report ({error}); move it aside to start afresh") from error
        if not isinstance(summaries, dict) or not all(isinstance(summary, dict) for summary in summaries.values()):
            raise VulpineError(f"{report}: its cells are not summaries; move it aside to start afresh")
    return views, summaries


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def kept_state(summary, netlist):
    """Whether a kept cell's netlist is still the one that it was characterised from."""
    if not netlist.is_file():
        return "netlist missing"
    if "netlist_sha256" not in summary:
        return "netlist not recorded"
    if digest(netlist) != summary["netlist_sha256"]:
        return "netlist changed since"
    return "same netlist"


def view(kit, work, capacitances):
    """The cell's Liberty view and its summary, with the worst cell-centre error against the bound."""
    cell, outputs, side_states = work.cell, [], {}
    for output in cell.outputs:
        timings = []
        for (pin, out, kind, state), group in work.groups().items():
            if out != output:
                continue
            condition, sdf = when(state) if state else (None, None)
            slews, loads = work.index((pin, out))
            timings.append(liberty.Timing(pin, group[0].sense, tables_of(group, work.results, slews, loads),
                                          kind, condition, sdf))
            if len(group) > 1:
                label = f"{pin}->{out}" + ("" if kind == "combinational" else f" {kind}")
                side_states[label] = {"states": [",".join(f"{name}={level}" for name, level in arc.side) for arc in group],
                                      "slowest": slowest_states(group, work.results, slews, loads)}
        pin_view = liberty.OutputPin(output, cell.functions[output].text, float(work.loads[-1]), timings)
        if output in cell.three_state:
            pin_view.three_state = cell.three_state[output].text
            pin_view.rise, pin_view.fall = work.own[output][RISE], work.own[output][FALL]
        outputs.append(pin_view)
    inputs = []
    for pin in cell.inputs(kit):
        rise, fall = pin_figures(capacitances[pin])[:2]
        inputs.append(liberty.InputPin(pin, rise, fall, float(work.slews[-1])))
    stated = {pin: stated_capacitance(capacitances[pin]) for pin in [*cell.inputs(kit), *cell.three_state]}
    every = [check for checks in work.checks.values() for check in checks]
    worst = worst_centre(every)
    indexes = {f"{pin}->{output}": {"slews": len(work.index((pin, output))[0]), "loads": len(work.index((pin, output))[1]),
                                    "rounds": work.rounds.get((pin, output), 0)} for pin, output in work.keys()}
    summary = {"rounds": max((entry["rounds"] for entry in indexes.values()), default=0), "indexes": indexes,
               "centres_checked": len(every), "meets_bound": all(check["error"] <= check["bound"] for check in every),
               "worst": {key: worst[key] for key in ("table", "slew", "load", "stated", "measured", "error", "bound")},
               "pin_capacitance_pf": stated, "load_index_holds_pf": {output: [own[RISE] / PF, own[FALL] / PF]
                                                                    for output, own in work.own.items()},
               "side_states": side_states}
    return liberty.CellView(cell.name, kit.area(cell.name), inputs, outputs), summary


def stated_capacitance(by_slew):
    """The report's figures of one pin's capacitance, in picofarads."""
    rise, fall, rise_range, fall_range = pin_figures(by_slew)
    slews = sorted(by_slew)
    return {"middle_slew_ps": slews[len(slews) // 2] / PS, "rise": rise / PF, "fall": fall / PF,
            "rise_range": [value / PF for value in rise_range], "fall_range": [value / PF for value in fall_range],
            "by_slew_ps": [[slew / PS, *(value / PF for value in by_slew[slew])] for slew in slews]}
