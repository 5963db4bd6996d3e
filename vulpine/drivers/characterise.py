# ----------------------------------------------------------------------------
# characterise.py  NLDM tables from ngspice sweeps of extracted cells
# ----------------------------------------------------------------------------
import concurrent.futures
import dataclasses
import functools
import json
import re
import shutil
from pathlib import Path

import numpy as np

from .. import VulpineError
from ..extract import cells
from ..kit import netlist_path
from ..sim import executor as executors
from ..solver.measure import FALL, RISE, Thresholds
from . import liberty, logic
from .sweep import Arc, Point, Request, Setup, sweep

# Specification bound on a Liberty delay or slew, against fresh ngspice runs
BOUND_PCT = 5.0
BOUND_PS  = 2.0

# Grid refinement
ROUNDS = 4
TARGET = 0.5

KINDS = {("delay", RISE): "cell_rise", ("transition", RISE): "rise_transition",
         ("delay", FALL): "cell_fall", ("transition", FALL): "fall_transition"}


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
        if output in cell.three_state:
            raise VulpineError(f"{cell.name}: three-state outputs are not characterised yet")
        for pin in function.inputs:
            sense = logic.sense(function, pin, function.inputs)
            for state in logic.side_states(function, pin, function.inputs):
                unused = {name: 0 for name in inputs if name not in function.inputs and name != pin}
                found.append(Arc(cell.name, pin, output, tuple(sorted((state | unused).items())), sense))
    return found


def slowest(figures_by_state):
    """The figures of the side state with the largest delay; the first such state on a tie."""
    if not figures_by_state:
        raise VulpineError("no side state to choose from")
    best = None
    for state, figures in figures_by_state.items():
        if best is None or figures["delay"] > figures_by_state[best]["delay"]:
            best = state
    return best, figures_by_state[best]


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
def midpoints(axis):
    axis = np.asarray(axis, float)
    return (axis[:-1] + axis[1:]) / 2


def grid_points(slews, loads):
    return [Point(float(slew), float(load), sense) for slew in slews for load in loads for sense in (RISE, FALL)]


def tables_of(group, results, slews, loads):
    """{Liberty table name: Table} of one pin-to-output group, the slowest side state at each entry."""
    tables = {}
    for (figure, out_sense), kind in KINDS.items():
        values = np.empty((len(slews), len(loads)))
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                values[row, column] = entry(group, results, slew, load, out_sense)[figure]
        tables[kind] = liberty.Table(slews, loads, values)
    return tables


def entry(group, results, slew, load, out_sense):
    by_state = {}
    for arc in group:
        in_sense = out_sense if arc.output_sense(RISE) == RISE else -out_sense
        point = Point(float(slew), float(load), in_sense)
        if point not in results[arc]:
            raise VulpineError(f"{arc.label}: no run at slew {slew:.4g} s, load {load:.4g} F")
        by_state[arc.side] = results[arc][point]
    return slowest(by_state)[1]


def check_between(group, results, tables, slews, loads):
    """[(table, slew, load, table value, ngspice value, error, bound)] at every cell's centre."""
    found = []
    for (figure, out_sense), kind in KINDS.items():
        for row, slew in enumerate(midpoints(slews)):
            for column, load in enumerate(midpoints(loads)):
                measured = entry(group, results, slew, load, out_sense)[figure]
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
    cell:    object
    setup:   Setup
    arcs:    list
    slews:   np.ndarray
    loads:   np.ndarray
    folder:  Path
    results: dict = dataclasses.field(default_factory=dict)
    checks:  dict = dataclasses.field(default_factory=dict)
    rounds:  int = 0
    done:    bool = False

    def groups(self):
        grouped = {}
        for arc in self.arcs:
            grouped.setdefault((arc.pin, arc.output), []).append(arc)
        return grouped


def _safe(text):
    return re.sub(r"[^A-Za-z0-9_.=-]+", "_", text)


def prepare(kit, corner, cell_name, root, kit_library, thresholds):
    cell = kit.cell(cell_name)
    netlist = netlist_path(corner.name, cell.name, root)
    if not netlist.is_file():
        raise VulpineError(f"{netlist}: extracted netlist not found; extract {cell.name} at {corner.name} first")
    cells.check(netlist, kit, cell)
    slews, loads = liberty.index_points(kit_library, cell.name, kit.liberty(corner.name))

    # The settling time grows by 6 ns over the cell's heaviest kit load. A run
    # that ends too early is rerun longer, so this only sets the first try.
    setup = Setup(cell.name, cell.ports, cell.inputs(kit), cell.outputs, kit.power, kit.ground, corner.name,
                  corner.process, corner.vdd, corner.temp, str(kit.models), str(Path(netlist).resolve()),
                  thresholds, settle=6e-9 / loads[-1])
    folder = Path(root) / "build" / "runs" / corner.name / cell.name
    shutil.rmtree(folder, ignore_errors=True)
    return Work(cell, setup, arcs(kit, cell), slews, loads, folder)


def run_rounds(works, run_all):
    """Sweeps every cell's grid and cell centres, splitting intervals until the centres meet the target."""
    for round_number in range(1, ROUNDS + 1):
        active = [work for work in works if not work.done]
        if not active:
            break
        requests = []
        for work in active:
            work.rounds = round_number
            wanted = grid_points(work.slews, work.loads) + grid_points(midpoints(work.slews), midpoints(work.loads))
            for arc in work.arcs:
                have = work.results.setdefault(arc, {})
                points = [point for point in wanted if point not in have]
                if points:
                    requests.append(Request("delay", work.setup, arc, points,
                                            work.folder / f"round{round_number}" / _safe(arc.label)))
        found = sweep(requests, run_all, executors.default_jobs())
        for request, figures in zip(requests, found):
            work = next(work for work in active if work.setup is request.setup)
            work.results[request.arc].update(figures)
        for work in active:
            work.checks = {group: check_between(members, work.results, tables_of(members, work.results, work.slews, work.loads),
                                                work.slews, work.loads)
                           for group, members in work.groups().items()}
            every = [check for checks in work.checks.values() for check in checks]
            if round_number == ROUNDS:
                work.done = True
                continue
            slews, loads, changed = refine(work.slews, work.loads, every)
            work.slews, work.loads, work.done = slews, loads, not changed


def pin_capacitances(works, run_all):
    """{cell: {pin: (rise, fall)}}, the largest over sensitising side states, by charge over swing."""
    requests = []
    for work in works:
        for arc in work.arcs:
            point_slew = float(work.slews[len(work.slews) // 2])
            points = [Point(point_slew, float(work.loads[0]), sense) for sense in (RISE, FALL)]
            requests.append(Request("charge", work.setup, arc, points, work.folder / "pin" / _safe(arc.label)))
    found = sweep(requests, run_all, executors.default_jobs())
    capacitances = {}
    for request, figures in zip(requests, found):
        pins = capacitances.setdefault(request.setup.cell, {})
        pins[request.arc.pin] = largest(pins.get(request.arc.pin), figures)
    return capacitances


def largest(earlier, figures):
    """(rise, fall) pin capacitance, the larger of the earlier pair and the new runs for each edge."""
    pair = []
    for edge, sense in enumerate((RISE, FALL)):
        values = [value["capacitance"] for point, value in figures.items() if point.sense == sense]
        if not values:
            raise VulpineError(f"no pin charge run for the {'rising' if sense == RISE else 'falling'} edge")
        pair.append(max(values + ([earlier[edge]] if earlier else [])))
    return tuple(pair)


def worst_centre(checks):
    """The cell-centre check furthest from its bound, as a share of the bound."""
    if not checks:
        raise VulpineError("no cell-centre check to choose from")
    return max(checks, key=lambda check: check["error"] / check["bound"])


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------
def characterise(kit, corner_name, cell_names, root=".", executor=None, name="vulpine_hd"):
    """Writes build/lib/CORNER/vulpine_hd.lib with the cells that meet the bound, and its report."""
    corner = kit.corner(corner_name)
    thresholds = Thresholds()
    root = Path(root)
    kit_library = liberty.read(kit.liberty(corner.name))
    works = [prepare(kit, corner, cell_name, root, kit_library, thresholds) for cell_name in cell_names]

    pool = None
    if executor is None:
        pool = concurrent.futures.ProcessPoolExecutor(max_workers=executors.default_jobs())
    run_all = functools.partial(executors.run_all, executor=executor or pool)
    try:
        run_rounds(works, run_all)
        capacitances = pin_capacitances(works, run_all)
    finally:
        if pool:
            pool.shutdown()

    views, report = [], {"corner": corner.name, "bound_pct": BOUND_PCT, "bound_ps": BOUND_PS, "cells": {}}
    for work in works:
        views_of_cell, summary = view(kit, work, capacitances[work.cell.name])
        report["cells"][work.cell.name] = summary
        if summary["meets_bound"]:
            views.append(views_of_cell)
    supplies = {name: corner.vdd for name in kit.power} | {name: 0.0 for name in kit.ground}
    folder = root / "build" / "lib" / corner.name
    library = liberty.write(folder / f"{name}.lib", f"{name}_{corner.kit_corner}", corner, thresholds, supplies, views)
    report["liberty"] = str(library.relative_to(root)) if library.is_relative_to(root) else str(library)
    report["left_out"] = {cell: summary["worst"] for cell, summary in report["cells"].items() if not summary["meets_bound"]}
    written = folder / "characterisation.json"
    written.write_text(json.dumps(report, indent=1) + "\n")
    return report


def view(kit, work, capacitances):
    """The cell's Liberty view and its summary, with the worst cell-centre error against the bound."""
    cell, outputs = work.cell, []
    for output in cell.outputs:
        timings = []
        for (pin, out), group in work.groups().items():
            if out == output:
                timings.append(liberty.Timing(pin, group[0].sense, tables_of(group, work.results, work.slews, work.loads)))
        outputs.append(liberty.OutputPin(output, cell.functions[output].text, float(work.loads[-1]), timings))
    inputs = [liberty.InputPin(pin, *capacitances[pin], float(work.slews[-1])) for pin in cell.inputs(kit)]
    every = [check for checks in work.checks.values() for check in checks]
    worst = worst_centre(every)
    summary = {"rounds": work.rounds, "slews": len(work.slews), "loads": len(work.loads),
               "centres_checked": len(every), "meets_bound": all(check["error"] <= check["bound"] for check in every),
               "worst": {key: worst[key] for key in ("table", "slew", "load", "stated", "measured", "error", "bound")},
               "pin_capacitance_pf": {pin: [value / 1e-12 for value in pair] for pin, pair in capacitances.items()}}
    return liberty.CellView(cell.name, kit.area(cell.name), inputs, outputs), summary
