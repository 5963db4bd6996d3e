# ----------------------------------------------------------------------------
# validate.py  driver models against their transistor cells
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import hashlib
import json
import re
import shutil
import string
import sys
import time
from pathlib import Path

from .. import VulpineError, files
from .. import kit as kits
from ..report import pending
from ..kit import device_models, netlist_path, subcircuit_ports
from ..sim import executor as executors
from ..sim import ngspice
from ..solver import measure
from ..solver.measure import FALL, RISE, Thresholds
from . import characterise, playback
from .sweep import DECKS, SEGMENTS, alter_lines, ramp_values

CELLS  = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8")
LOADS  = (10e-15, 100e-15)
SLEWS  = (30e-12, 100e-12, 500e-12)
SENSES = (RISE, FALL)
REPORT = "validation.json"
PS, FF = 1e-12, 1e-15

# Specification bound on a model's delay or slew against the transistor cell
BOUND_SHARE = 0.05
BOUND       = 2e-12

# Runs
# Every run takes the same longest step, a quarter of a picosecond, below an
# eightieth of the fastest output edge here. A run whose last crossing
# lies beyond 80% of it is rerun twice as long, as the sweeps do. The far
# end of the line under an aggressor that switches the other way crosses
# well over a nanosecond after the input, so it settles for longer.
LEAD         = 10e-12
SETTLE       = 1e-9
LINE_SETTLE  = 4e-9
LONGEST_STEP = 0.25e-12
ATTEMPTS     = 4
KINDS        = {"transistor": "transistor cell", "model": "driver model"}

# Coupled case
# The victim drives line1 of the minimum-spaced met1 pair and an inv_2 input
# at its far end. A transistor inv_2 drives line2, whose far end is an inv_2
# input as well, on the victim's ramp.
LINES      = "met1_2x1000_s1"
LINE_PORTS = ("line1_near", "line1_far", "line2_near", "line2_far")
NEIGHBOUR  = "sky130_fd_sc_hd__inv_2"
AGGRESSORS = ("same", "opposite", "quiet")

# CI's coupled scenario, one a cell: the aggressor against the victim's
# rising input at a middle slew, the case that the line slows most
SAMPLE = ("opposite", 100e-12, RISE)

# Listed misses
# A row names a cell and corner, its count of cases that miss and its worst
# error in ps to two decimals.
PREFIX = "coupler:drivers:"
LISTED = re.compile(r"worst (?:delay|slew) error ([+-]\d+\.\d\d) ps")


@dataclasses.dataclass(frozen=True)
class Case:
    """One run: a plain load on the output, or the coupled line with an aggressor."""
    cell:      str
    slew:      float
    sense:     int
    load:      float = None
    aggressor: str = None

    @property
    def coupled(self):
        return self.aggressor is not None

    @property
    def label(self):
        where = f"{LINES} aggressor {self.aggressor}" if self.coupled else f"{self.load / FF:g} fF"
        return f"{self.cell} {where} slew {self.slew / PS:g} ps input {edge_name(self.sense)}"


@dataclasses.dataclass(frozen=True)
class Neighbour:
    """The inv_2 that loads each far end of the line and drives the aggressor."""
    netlist: str
    ports:   tuple
    pin:     str
    output:  str


@dataclasses.dataclass(frozen=True)
class Bench:
    """What every deck of one cell at one corner shares."""
    cell:       str
    ports:      tuple
    pin:        str
    output:     str
    positive:   bool
    power:      tuple
    ground:     tuple
    corner:     str
    process:    str
    vdd:        float
    temp:       float
    models:     str
    netlist:    str
    subcircuit: str
    thresholds: Thresholds
    neighbour:  Neighbour = None
    lines:      str = None
    side:       tuple = ()

    @property
    def label(self):
        """The cell, or for a cell of several inputs the cell and arc, as report and pending rows name it."""
        if not self.side:
            return self.cell
        return f"{self.cell}:{self.pin}:{','.join(f'{name}={level}' for name, level in self.side)}"

    @property
    def driver(self):
        return playback.subcircuit_name(self.cell, self.pin, self.side)

    def output_sense(self, sense):
        return sense if self.positive else -sense


@dataclasses.dataclass
class Batch:
    bench:   Bench
    kind:    str
    cases:   list
    folder:  Path
    attempt: int = 0


def edge_name(sense):
    return "rise" if sense == RISE else "fall"


def plain_cases(cell):
    return [Case(cell, slew, sense, load=load) for load in LOADS for slew in SLEWS for sense in SENSES]


def coupled_cases(cell, sample=False):
    """Every coupled case of the whole study, or CI's one scenario."""
    if sample:
        aggressor, slew, sense = SAMPLE
        return [Case(cell, slew, sense, aggressor=aggressor)]
    return [Case(cell, slew, sense, aggressor=aggressor) for aggressor in AGGRESSORS for slew in SLEWS
            for sense in SENSES]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def stop(bench, case, attempt):
    ramp = bench.thresholds.ramp(case.slew)
    return LEAD + ramp + (2 ** attempt) * ((LINE_SETTLE if case.coupled else SETTLE) + ramp)


def _ramp(bench, slew, sense):
    start, finish = (0.0, bench.vdd) if sense == RISE else (bench.vdd, 0.0)
    return ramp_values(LEAD, bench.thresholds.ramp(slew), start, finish)


def _aggressor_ramp(bench, case):
    """The aggressor inverter's input, which moves its line the victim's way, the other way or not at all."""
    if case.aggressor == "quiet":
        return ramp_values(LEAD, bench.thresholds.ramp(case.slew), 0.0, 0.0)
    line = bench.output_sense(case.sense)
    return _ramp(bench, case.slew, -line if case.aggressor == "same" else line)


def _instance(name, ports, subcircuit, nodes):
    return f"{name} {' '.join(nodes.get(port, port) for port in ports)} {subcircuit}"


def deck(batch):
    bench, cases = batch.bench, batch.cases
    if not cases or len({case.coupled for case in cases}) != 1:
        raise VulpineError(f"{batch.folder}: a batch holds one or more cases of one kind of load")
    coupled = cases[0].coupled
    subcircuit = bench.cell if batch.kind == "transistor" else bench.driver
    cell_file = bench.netlist if batch.kind == "transistor" else bench.subcircuit
    probe = "far" if coupled else bench.output
    instance = _instance("xdut", bench.ports, subcircuit, {bench.output: "near"} if coupled else {})

    # Load and runs
    lines = []
    if coupled:
        neighbour = bench.neighbour
        load = "\n".join([
            f"xlines near far aggressor_near aggressor_far {LINES}",
            _instance("xreceiver", neighbour.ports, NEIGHBOUR, {neighbour.pin: "far", neighbour.output: "receiver"}),
            f"vaggressor aggressor 0 pwl({_aggressor_ramp(bench, cases[0])})",
            _instance("xaggressor", neighbour.ports, NEIGHBOUR, {neighbour.pin: "aggressor",
                                                                   neighbour.output: "aggressor_near"}),
            _instance("xaggressor_receiver", neighbour.ports, NEIGHBOUR, {neighbour.pin: "aggressor_far",
                                                                            neighbour.output: "aggressor_receiver"})])
        includes = [neighbour.netlist, bench.lines, cell_file]
        models = device_models(bench.models, bench.process)
        load_name = f"coupled line {LINES}"
    else:
        load = f"cload {bench.output} 0 {cases[0].load:.6e}"
        includes = [cell_file]
        models = device_models(bench.models, bench.process) if batch.kind == "transistor" else \
            "* The driver model holds no transistors."
        load_name = "plain load"
    for number, case in enumerate(cases):
        lines += alter_lines(number, "vin", _ramp(bench, case.slew, case.sense),
                             None if coupled else "cload", case.load)
        if coupled and number:
            lines.append(f"alter @vaggressor[pwl] = [ {_aggressor_ramp(bench, case)} ]")
        lines += [f"tran {LONGEST_STEP:.4e} {stop(bench, case, batch.attempt):.6e} 0 {LONGEST_STEP:.4e}",
                  f"write p{number:04d}.raw v({bench.pin}) v({probe})",
                  "destroy all"]

    sources = [f"v{name.lower()} {name} 0 {{vdd}}" for name in bench.power]
    sources += [f"v{name.lower()} {name} 0 0" for name in bench.ground]
    sources += [f"vside_{name.lower()} {name} 0 {level * bench.vdd:g}" for name, level in bench.side]
    fields = dict(cell=bench.cell, kind=KINDS[batch.kind], pin=bench.pin, output=bench.output, corner=bench.corner,
                  load_name=load_name, models=models,
                  includes="\n".join(f'.include "{path}"' for path in dict.fromkeys(includes)),
                  temp=f"{bench.temp:g}", vdd=f"{bench.vdd:g}", sources="\n".join(sources), segments=SEGMENTS,
                  ramp=_ramp(bench, cases[0].slew, cases[0].sense), instance=instance, load=load,
                  runs="\n".join(lines))
    template = DECKS / "playback.sp"
    try:
        return string.Template(template.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise VulpineError(f"{template}: template field {error} not filled") from error


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_batch(batch):
    """([(case, figures or None when the run was too short)], seconds) of one ngspice process."""
    started = time.monotonic()
    bench = batch.bench
    playback.run(batch.folder, deck(batch))
    seconds = time.monotonic() - started
    probe = "far" if batch.cases[0].coupled else bench.output
    outcomes = []
    for number, case in enumerate(batch.cases):
        raw = batch.folder / f"p{number:04d}.raw"
        what = f"{batch.folder} run {number} ({case.label}, {KINDS[batch.kind]})"
        waves = ngspice.waveforms(raw, [f"v({bench.pin})", f"v({probe})"])
        time_, vin, vout = waves["time"], waves[f"v({bench.pin})"], waves[f"v({probe})"]
        out = bench.output_sense(case.sense)
        try:
            figures = {"delay": measure.delay(time_, vin, vout, bench.vdd, case.sense, out, bench.thresholds, what),
                       "transition": measure.transition(time_, vout, bench.vdd, out, bench.thresholds, what)}
        except measure.MeasureError as error:
            if not error.late:
                raise
            figures = None
        outcomes.append((case, figures))
        raw.unlink()
    return outcomes, seconds


def run_cases(batches, run_all, title):
    """{(cell, kind): {case: figures}} and {(cell, kind): seconds}, rerunning runs that ended too early."""
    figures, seconds = {}, {}
    for attempt in range(ATTEMPTS):
        if not batches:
            return figures, seconds
        named = f"{title}, rerun {attempt}" if attempt else title
        later = []
        for batch, (outcomes, spent) in zip(batches, run_all(run_batch, batches, title=named)):
            key = (batch.bench.label, batch.kind)
            seconds[key] = seconds.get(key, 0.0) + spent
            late = [case for case, found in outcomes if found is None]
            figures.setdefault(key, {}).update({case: found for case, found in outcomes if found is not None})
            if late:
                folder = batch.folder.with_name(f"{batch.folder.name.rsplit('-a', 1)[0]}-a{attempt + 1}")
                later.append(Batch(batch.bench, batch.kind, late, folder, attempt + 1))
        batches = later
    if batches:
        raise VulpineError(f"{batches[0].folder}: {sum(len(batch.cases) for batch in batches)} runs had not settled "
                           f"after {ATTEMPTS} ever longer runs")
    return figures, seconds


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------
def bound(reference):
    return max(BOUND_SHARE * abs(reference), BOUND)


def judge(transistor, model):
    """{figure: (error, bound)} and whether every figure lies within its bound."""
    found = {figure: (model[figure] - transistor[figure], bound(transistor[figure]))
             for figure in ("delay", "transition")}
    return found, all(abs(error) <= limit for error, limit in found.values())


def entry(case, transistor, model):
    errors, meets = judge(transistor, model)
    return {"case": "coupled" if case.coupled else "plain", "load": case.load, "aggressor": case.aggressor,
            "slew": case.slew, "input": edge_name(case.sense), "transistor": transistor, "model": model,
            "error": {figure: error for figure, (error, _) in errors.items()},
            "bound": {figure: limit for figure, (_, limit) in errors.items()},
            "verdict": "meets" if meets else "misses"}


def worst(entries):
    """The entry and figure whose error takes the largest share of its bound."""
    if not entries:
        raise VulpineError("no case to rank")
    return max(((item, figure) for item in entries for figure in ("delay", "transition")),
               key=lambda pair: abs(pair[0]["error"][pair[1]]) / pair[0]["bound"][pair[1]])


def line(cell, item):
    where = (f"{LINES} {item['aggressor']:<8}" if item["case"] == "coupled"
             else f"{item['load'] / FF:>5g} fF{'':<{len(LINES) + 1}}")
    parts = [f"{cell:<24} {where} {item['slew'] / PS:>4g} ps {item['input']:<4}"]
    for figure, name in (("delay", "delay"), ("transition", "slew")):
        parts.append(f"{name} {item['transistor'][figure] / PS:8.2f} model {item['model'][figure] / PS:8.2f} "
                     f"error {item['error'][figure] / PS:+7.2f} of {item['bound'][figure] / PS:5.2f} ps")
    return "  ".join(parts + [item["verdict"]])


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def model_path(corner, cell, root="."):
    return Path(root) / "build" / "drivers" / corner / f"{cell}.json"


def prepare(kit, corner, cell_name, root, thresholds, coupled, arc=None):
    """The Bench of one cell, or of one arc of a cell of several inputs, its model checked against the netlist."""
    cell, netlist = characterise.extracted(kit, corner, cell_name, root)
    if arc is None:
        pin, output, positive = _single(kit, cell)
        side = ()
    else:
        pin, output, positive, side = arc.pin, arc.output, arc.sense == "positive_unate", arc.side
    model = playback.load(model_path(corner.name, cell.name, root))
    where = model.path
    for what, found, wanted in (("cell", model.cell, cell.name), ("corner", model.corner, corner.name),
                                ("inputs", sorted(model.inputs), sorted(cell.inputs(kit))),
                                ("output", model.output, output), ("ports", model.ports, cell.ports)):
        if found != wanted:
            raise VulpineError(f"{where}: {what} {found} is not {wanted}")
    if abs(model.vdd - corner.vdd) > 1e-9 or abs(model.temp - corner.temp) > 1e-9:
        raise VulpineError(f"{where}: built at {model.vdd:g} V and {model.temp:g} C, not at the corner's "
                           f"{corner.vdd:g} V and {corner.temp:g} C")
    if model.netlist_sha256 != digest(netlist):
        raise VulpineError(f"{where}: built from a netlist of sha256 {model.netlist_sha256}, not from {netlist}")

    neighbour = lines = None
    if coupled:
        other, path = characterise.extracted(kit, corner, NEIGHBOUR, root, ", since it loads and drives the line")
        neighbour = Neighbour(str(Path(path).resolve()), other.ports, *_single(kit, other)[:2])
        lines = netlist_path(corner.name, LINES, root)
        if subcircuit_ports(lines, LINES) != LINE_PORTS:
            raise VulpineError(f"{lines}: {LINES} has not the ports {' '.join(LINE_PORTS)}")
        lines = str(lines.resolve())
    subcircuit = playback.write(model, Path(root) / "build" / "drivers" / corner.name / "playback", pin, side)
    return Bench(cell.name, cell.ports, pin, output, positive, kit.power, kit.ground, corner.name, corner.process,
                 corner.vdd, corner.temp, str(kit.models), str(Path(netlist).resolve()), str(subcircuit), thresholds,
                 neighbour, lines, side), model


def arcs_of(kit, cell_name):
    """The arcs to validate: none apart for a cell of one input, each combinational arc of a cell of several."""
    cell = kit.cell(cell_name)
    if len(cell.inputs(kit)) == 1:
        return [None]
    found = characterise.arcs(kit, cell)
    other = [arc for arc in found if arc.kind != "combinational"]
    if other:
        raise VulpineError(f"{cell.name}: its {other[0].kind} arc from {other[0].pin} has no driver model")
    return found


def _single(kit, cell):
    """(input, output, whether the output follows the input) of a cell of one input and one output."""
    inputs = cell.inputs(kit)
    if len(inputs) != 1 or len(cell.functions) != 1:
        raise VulpineError(f"{cell.name}: a driver or neighbour here has one input and one output")
    (output, function), = cell.functions.items()
    return inputs[0], output, bool(function({inputs[0]: 1}))


def batches_of(bench, folder, coupled, sample=False):
    found = []
    if bench.side:
        folder = folder / playback.arc_name(bench.pin, bench.side)
    for kind in KINDS:
        found.append(Batch(bench, kind, plain_cases(bench.label), folder / f"plain-{kind}-a0"))
        if coupled:
            found.append(Batch(bench, kind, coupled_cases(bench.label, sample), folder / f"coupled-{kind}-a0"))
    return found


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
def listed(root, corner):
    """{cell: worst error in ps} from the rows of signoff/pending that name a cell at this corner."""
    found = {}
    for key, reason in pending.rows(root, PREFIX).items():
        cell, _, rest = key[len(PREFIX):].partition("/")
        if not rest:
            continue
        figures = LISTED.findall(reason)
        if not cell or "/" in rest or len(figures) != 1:
            raise VulpineError(f"signoff/pending: row {key} names no cell as CELL/CORNER, or gives not one worst "
                               f"delay or slew error in ps to two decimals")
        if rest == corner:
            found[cell] = float(figures[0])
    return found


def row(corner, cell, summary):
    """The pending row of a cell whose model misses in some case."""
    misses = [item for item in summary["cases"] if item["verdict"] == "misses"]
    item, figure = worst(summary["cases"])
    name = "delay" if figure == "delay" else "slew"
    return (f"{PREFIX}{cell}/{corner}  the driver model misses the bound in {len(misses)} of "
            f"{len(summary['cases'])} cases; worst {name} error {item['error'][figure] / PS:+.2f} ps of "
            f"{item['bound'][figure] / PS:.2f} ps allowed, {where(item)}")


def where(item):
    """The case of a report entry in words."""
    place = f"{LINES} aggressor {item['aggressor']}" if item["case"] == "coupled" else f"{item['load'] / FF:g} fF"
    return f"{place}, slew {item['slew'] / PS:g} ps, input {item['input']}"


def problems(report, rows):
    """Problems of the cells just run: misses not listed with their worst error, and rows that no longer hold."""
    found = []
    for cell in report["last_run"]:
        summary = report["cells"][cell]
        item, figure = worst(summary["cases"])
        error = round(item["error"][figure] / PS, 2)
        missed = any(case["verdict"] == "misses" for case in summary["cases"])
        if missed and cell not in rows:
            found.append(f"{cell} misses the bound with a worst error of {error:+.2f} ps and is not listed")
        elif missed and rows[cell] != error:
            found.append(f"{cell} misses the bound with a worst error of {error:+.2f} ps where the list says "
                         f"{rows[cell]:+.2f} ps")
        elif not missed and cell in rows:
            found.append(f"{cell} is listed as missing the bound but meets it in every case")
    return found


# ----------------------------------------------------------------------------
# Validation
# ----------------------------------------------------------------------------
def earlier(path):
    """The earlier report's cells, or none; a report that does not read stops the run before any work."""
    if not path.exists():
        return {}
    try:
        data = json.loads(path.read_text())
        cells = data["cells"]
        if not isinstance(cells, dict):
            raise TypeError("cells is not an object")
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise VulpineError(f"{path}: earlier validation report does not read ({error}); move it aside to start "
                           f"afresh") from None
    return cells


def validate(kit, corner_name, cell_names, root=".", coupled=False, run_all=None, sample=False):
    """The report of the cells' models against their transistor cells, written beside the models.

    With sample the coupled line runs CI's one scenario a cell, and without
    it every coupled case of the whole study.
    """
    coupled = coupled or sample
    corner = kit.corner(corner_name)
    report_path = Path(root) / "build" / "drivers" / corner.name / REPORT
    kept = earlier(report_path)
    thresholds = Thresholds()
    benches, models = {}, {}
    for name in cell_names:
        for arc in arcs_of(kit, name):
            bench, model = prepare(kit, corner, name, root, thresholds, coupled, arc)
            benches[bench.label], models[bench.label] = bench, model

    folder = Path(root) / "build" / "drivers" / corner.name / "runs"
    batches = [batch for bench in benches.values()
               for batch in batches_of(bench, folder / bench.cell, coupled, sample)]
    for batch in batches:
        for old in batch.folder.parent.glob(f"{batch.folder.name.rsplit('-a', 1)[0]}-a*"):
            shutil.rmtree(old)
    figures, seconds = run_cases(batches, run_all or executors.run_all, f"validation at {corner.name}")

    cells = dict(kept)
    for name, bench in benches.items():
        entries = []
        for case in plain_cases(name) + (coupled_cases(name, sample) if coupled else []):
            entries.append(entry(case, figures[(name, "transistor")][case], figures[(name, "model")][case]))
        arc = {"arc": {"cell": bench.cell, "input": bench.pin, "side": dict(bench.side)}} if bench.side else {}
        cells[name] = {**arc, "model": str(models[name].path), "netlist": bench.netlist,
                       "netlist_sha256": models[name].netlist_sha256, "subcircuit": bench.subcircuit,
                       "seconds": {kind: seconds[(name, kind)] for kind in KINDS}, "cases": entries}
    report = {"corner": corner.name, "bound": {"share": BOUND_SHARE, "seconds": BOUND},
              "step": LONGEST_STEP, "coupled": "every case" if coupled and not sample else
              "CI's scenario" if sample else "none", "last_run": list(benches), "cells": cells}
    files.publish(report_path, json.dumps(report, indent=1) + "\n")
    report["path"] = str(report_path)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vulpine.drivers.validate",
                                     description="driver models in ngspice against their transistor cells")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--root", default=".", help="project folder that holds build/")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--coupled", action="store_true", help=f"add every case on the coupled line {LINES}")
    parser.add_argument("--sample", action="store_true", help=f"add CI's one coupled scenario a cell on {LINES}")
    parser.add_argument("--rows", action="store_true", help="print the pending rows of the cells that miss")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        executors.default_jobs()
        kit = kits.load(arguments.kit)
        names = arguments.cells or list(CELLS)
        for name in names:
            kit.cell(name)
        report = validate(kit, arguments.corner, names, arguments.root, arguments.coupled, sample=arguments.sample)
        rows = listed(arguments.root, arguments.corner)
    except executors.Interrupted as error:
        print(f"vulpine: interrupted: {error}; the validation report stays as it was", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        print("vulpine: interrupted outside the ngspice runs; the validation report stays as it was", file=sys.stderr)
        return 130
    except VulpineError as error:
        print(f"vulpine: error: {error}", file=sys.stderr)
        return 1

    misses = 0
    for name in report["last_run"]:
        summary = report["cells"][name]
        for item in summary["cases"]:
            print(line(name, item))
            misses += item["verdict"] == "misses"
        item, figure = worst(summary["cases"])
        print(f"{name}: {len(summary['cases'])} cases, worst {figure} error {item['error'][figure] / PS:+.2f} ps of "
              f"{item['bound'][figure] / PS:.2f} ps, ngspice {summary['seconds']['transistor']:.1f} s with "
              f"transistors and {summary['seconds']['model']:.1f} s with the model")
    print(f"wrote {report['path']}, {misses} cases miss the bound ({time.monotonic() - started:.0f} s)")
    if arguments.rows:
        for name in report["last_run"]:
            if any(item["verdict"] == "misses" for item in report["cells"][name]["cases"]):
                print(row(report["corner"], name, report["cells"][name]))
    found = problems(report, rows)
    for problem in found:
        print(f"vulpine: drivers: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
