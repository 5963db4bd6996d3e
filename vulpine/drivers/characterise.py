# ----------------------------------------------------------------------------
# characterise.py  NLDM tables from ngspice sweeps of extracted cells
# ----------------------------------------------------------------------------
import dataclasses
import datetime
import functools
import hashlib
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
from . import liberty, logic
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
    results:  dict = dataclasses.field(default_factory=dict)
    checks:   dict = dataclasses.field(default_factory=dict)
    expected: dict = dataclasses.field(default_factory=dict)
    rounds:   int = 0
    done:     bool = False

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

    # The rough runs at the index corners settle for 6 ns more over the cell's
    # heaviest kit load. A run that ends too early is rerun longer, so this
    # only sets the first try.
    setup = Setup(cell.name, cell.ports, cell.inputs(kit), cell.outputs, kit.power, kit.ground, corner.name,
                  corner.process, corner.vdd, corner.temp, str(kit.models), str(Path(netlist).resolve()),
                  thresholds, settle=6e-9 / loads[-1])
    folder = Path(root) / "build" / "runs" / corner.name / cell.name
    return Work(cell, setup, arcs(kit, cell), slews, loads, folder)


def index_corners(slews, loads):
    return [Point(float(slew), float(load), sense) for slew in (slews[0], slews[-1])
            for load in (loads[0], loads[-1]) for sense in (RISE, FALL)]


def expectation(slews, loads, figures):
    """The Expected delays and output slews of one arc from its runs at the four index corners."""
    if not (slews[0] < slews[-1] and loads[0] < loads[-1]):
        raise VulpineError("an index of one slew or one load has no corners to expect figures between")
    values = {"delay": {}, "transition": {}}
    for sense in (RISE, FALL):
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
            requests.append(Request("delay", work.setup, arc, index_corners(work.slews, work.loads),
                                    work.folder / "expected" / _safe(arc.label)))
    found = sweep(requests, run_all, executors.default_jobs(), title)
    for request, figures in zip(requests, found):
        work = next(work for work in works if work.setup is request.setup)
        work.expected[request.arc] = expectation(work.slews, work.loads, figures)


def run_rounds(works, run_all, title="round"):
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
                                            work.folder / f"round{round_number}" / _safe(arc.label),
                                            work.expected[arc]))
        found = sweep(requests, run_all, executors.default_jobs(), f"{title} {round_number}")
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


def pin_capacitances(works, run_all, title="pin capacitance"):
    """{cell: {pin: {slew: (rise, fall)}}} at each slew of the index, the largest over sensitising side states."""
    requests = []
    for work in works:
        for arc in work.arcs:
            points = [Point(float(slew), float(work.loads[0]), sense) for slew in work.slews for sense in (RISE, FALL)]
            requests.append(Request("charge", work.setup, arc, points, work.folder / "pin" / _safe(arc.label),
                                    work.expected[arc]))
    found = sweep(requests, run_all, executors.default_jobs(), title)
    capacitances = {}
    for request, figures in zip(requests, found):
        by_slew = capacitances.setdefault(request.setup.cell, {}).setdefault(request.arc.pin, {})
        for slew in sorted({point.slew for point in figures}):
            at_slew = {point: value for point, value in figures.items() if point.slew == slew}
            by_slew[slew] = largest(by_slew.get(slew), at_slew)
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


def pin_figures(by_slew):
    """(rise, fall) at the middle slew of the index, and the (least, largest) of each edge over all slews."""
    if not by_slew:
        raise VulpineError("no pin charge runs to state a capacitance from")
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
    earlier, summaries = earlier_results(library, folder / REPORT, f"{name}_{corner.kit_corner}")
    ngspice.binary()
    for path in (kit.models, DECKS / "delay_sweep.sp", DECKS / "pin_capacitance.sp"):
        if not path.is_file():
            raise VulpineError(f"{path}: not found")

    # Fresh run folders
    for work in works:
        shutil.rmtree(work.folder, ignore_errors=True)

    # Sweeps
    started, stamp = time.monotonic(), datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")
    pool = executors.Pool(executors.default_jobs()) if executor is None else None
    run_all = functools.partial(executors.run_all, executor=executor or pool, started=started)
    try:
        expect_figures(works, run_all, f"{corner.name} expected figures")
        capacitances = pin_capacitances(works, run_all, f"{corner.name} pin capacitance")
        run_rounds(works, run_all, f"{corner.name} round")
    except (executors.Interrupted, KeyboardInterrupt) as error:
        where = f" ({error})" if isinstance(error, executors.Interrupted) else ""
        raise executors.Interrupted(f"characterisation at {corner.name} left unfinished{where}; "
                                    f"{library} and its report are unchanged") from None
    finally:
        if pool:
            pool.shutdown()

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
    cell, outputs = work.cell, []
    for output in cell.outputs:
        timings = []
        for (pin, out), group in work.groups().items():
            if out == output:
                timings.append(liberty.Timing(pin, group[0].sense, tables_of(group, work.results, work.slews, work.loads)))
        outputs.append(liberty.OutputPin(output, cell.functions[output].text, float(work.loads[-1]), timings))
    inputs, stated = [], {}
    for pin in cell.inputs(kit):
        rise, fall, rise_range, fall_range = pin_figures(capacitances[pin])
        inputs.append(liberty.InputPin(pin, rise, fall, float(work.slews[-1]), rise_range, fall_range))
        slews = sorted(capacitances[pin])
        stated[pin] = {"middle_slew_ps": slews[len(slews) // 2] / PS, "rise": rise / PF, "fall": fall / PF,
                       "rise_range": [value / PF for value in rise_range],
                       "fall_range": [value / PF for value in fall_range],
                       "by_slew_ps": [[slew / PS, *(value / PF for value in capacitances[pin][slew])] for slew in slews]}
    every = [check for checks in work.checks.values() for check in checks]
    worst = worst_centre(every)
    summary = {"rounds": work.rounds, "slews": len(work.slews), "loads": len(work.loads),
               "centres_checked": len(every), "meets_bound": all(check["error"] <= check["bound"] for check in every),
               "worst": {key: worst[key] for key in ("table", "slew", "load", "stated", "measured", "error", "bound")},
               "pin_capacitance_pf": stated}
    return liberty.CellView(cell.name, kit.area(cell.name), inputs, outputs), summary
