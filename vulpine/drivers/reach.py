# ----------------------------------------------------------------------------
# reach.py  how far a victim's near end leaves the rails
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import json
import shutil
import string
import sys
import time
from pathlib import Path

import numpy as np

from .. import VulpineError, files
from .. import kit as kits
from ..extract import lines as line_sets
from ..kit import device_models, netlist_path, subcircuit_ports
from ..sim import executor as executors
from ..sim import ngspice
from ..solver.measure import FALL, RISE, Thresholds
from . import characterise, liberty, validate
from .holders import states
from .sweep import DECKS, ramp_values
from .tables import axis

SETS      = ("met1_3x1000_s1",)
HELD      = "sky130_fd_sc_hd__inv_2"
DISABLED  = "sky130_fd_sc_hd__ebufn_4"
AGGRESSOR = "sky130_fd_sc_hd__buf_8"
RECEIVER  = "sky130_fd_sc_hd__inv_2"
REPORT    = "reach.json"
EDGES     = (RISE, FALL)
PS, MV    = 1e-12, 1e-3

# Margin to the tables' axis
# A case fails when its near end comes within 0.2 V of either end of the
# axis, four of its 50 mV points. What these runs hold to known bounds adds
# up to about 20 mV (a holder's glitch peak against its transistors, 15 mV,
# the step, 1 mV, and ngspice's tolerance), so the rest is room for what
# they leave out: other alignments of the two aggressors, and holders
# weaker than inv_2's.
MARGIN = 0.2

# Runs
# Each run starts the aggressors' input ramp after a 10 ps lead and stops
# 4 ns after its end, the holder validation's window. A held victim peaks
# within 0.3 ns, but a disabled one drifts for up to 1.5 ns as its line
# shares the injected charge. A run is long enough only when its last fifth
# extends neither extreme by 1 mV. Every case also runs at half the longest
# step, which may move neither extreme by 1 mV.
LEAD         = 10e-12
SETTLE       = 4e-9
LONGEST_STEP = 0.25e-12
STEPS        = {"step": 1, "halved": 2}
LAST_SHARE   = 0.2
SETTLED      = 1e-3
HALVING      = 1e-3


@dataclasses.dataclass(frozen=True)
class Port:
    """A transistor cell's netlist and ports, its output, and the input that a deck drives, if any."""
    netlist:  str
    ports:    tuple
    output:   str
    pin:      str = None
    positive: bool = True


@dataclasses.dataclass(frozen=True)
class Layout:
    """One extracted line set, its victim line and the lines that aggress it."""
    name:       str
    netlist:    str
    ports:      tuple
    victim:     str
    aggressors: tuple


@dataclasses.dataclass(frozen=True)
class Bench:
    """What every deck of one corner shares."""
    corner:    str
    process:   str
    vdd:       float
    temp:      float
    models:    str
    power:     tuple
    ground:    tuple
    slew:      float
    ramp:      float
    aggressor: Port
    receiver:  Port
    victims:   dict


@dataclasses.dataclass(frozen=True)
class Case:
    """A victim state on one line set under aggressors that all switch one way."""
    lines:  str
    victim: str
    state:  tuple
    level:  object
    start:  object
    edge:   int

    @property
    def held(self):
        if self.level is not None:
            return f"held {'high' if self.level else 'low'}"
        return f"off from {'low' if not self.start else 'high'}"

    @property
    def label(self):
        state = ",".join(f"{pin}={level}" for pin, level in self.state)
        return f"{self.lines} {short(self.victim)} {state} {self.held}, aggressors {edge_name(self.edge)}"

    @property
    def folder(self):
        state = "-".join(f"{pin}{level}" for pin, level in self.state)
        start = "" if self.start is None else f"-from-{'high' if self.start else 'low'}"
        return f"{short(self.victim)}-{state}{start}-{edge_name(self.edge)}"


@dataclasses.dataclass(frozen=True)
class Run:
    """One ngspice process: one case at the longest step or at half of it."""
    bench:  Bench
    layout: Layout
    case:   Case
    kind:   str
    folder: Path

    @property
    def step(self):
        return LONGEST_STEP / STEPS[self.kind]


def short(cell):
    return cell.rsplit("__", 1)[-1]


def edge_name(sense):
    return "rise" if sense == RISE else "fall"


def stop(bench):
    return LEAD + bench.ramp + SETTLE


def limits(vdd):
    """The ends of the tables' voltage axis at this supply."""
    voltages = axis(vdd)
    return voltages[0], voltages[-1]


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def cases_of(kit, layout, bench):
    """Both of inv_2's held states, and ebufn_4 off from either rail, under either aggressor edge."""
    found = []
    for state in states(kit, HELD):
        for edge in edges_for(state.level):
            found.append(Case(layout.name, HELD, state.levels, state.level, None, edge))
    for state in states(kit, DISABLED):
        if state.driven:
            continue
        for start in (0.0, bench.vdd):
            for edge in edges_for(1 if start else 0):
                found.append(Case(layout.name, DISABLED, state.levels, None, start, edge))
    return found


def edges_for(level):
    """The edge that drives a victim at this level past its rail, then the other."""
    return EDGES if level else EDGES[::-1]


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
DECK = DECKS / "reach.sp"


def _fill(fields):
    try:
        return string.Template(DECK.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise VulpineError(f"{DECK}: template field {error} not filled") from error


def node(layout, port):
    """The deck node of a line-set port: near and far on the victim line, the port's own name elsewhere."""
    line, _, end = port.rpartition("_")
    return end if line == layout.victim else port


def aggressor_ramp(bench, edge):
    """The aggressors' input, which moves their lines the given way."""
    rising = (edge == RISE) == bench.aggressor.positive
    start, finish = (0.0, bench.vdd) if rising else (bench.vdd, 0.0)
    return ramp_values(LEAD, bench.ramp, start, finish)


def deck(run):
    bench, layout, case = run.bench, run.layout, run.case
    victim, aggressor, receiver = bench.victims[case.victim], bench.aggressor, bench.receiver
    inputs = {pin: f"held_{pin}" for pin, _ in case.state}
    sources = [f"v{name.lower()} {name} 0 {{vdd}}" for name in bench.power]
    sources += [f"v{name.lower()} {name} 0 0" for name in bench.ground]
    sources += [f"v{inputs[pin]} {inputs[pin]} 0 {'{vdd}' if level else '0'}" for pin, level in case.state]

    receivers = []
    for line in (layout.victim, *layout.aggressors):
        far = node(layout, f"{line}_far")
        receivers.append(validate._instance(f"xreceiver_{line}", receiver.ports, RECEIVER,
                                            {receiver.pin: far, receiver.output: f"receiver_{line}"}))
    aggressors = [validate._instance(f"xaggressor_{line}", aggressor.ports, AGGRESSOR,
                                     {aggressor.pin: "aggressor", aggressor.output: f"{line}_near"})
                  for line in layout.aggressors]
    start = ""
    if case.start is not None:
        # A disabled victim rests where junction gmin puts it, so it starts
        # from a rail, held there while ngspice finds the operating point.
        start = f"\n* Starting level\n.ic v(near)={case.start:g} v(far)={case.start:g}\n"
    probes = ["v(aggressor)", "v(near)", "v(far)", *(f"v({line}_near)" for line in layout.aggressors)]
    includes = [aggressor.netlist, receiver.netlist, victim.netlist, layout.netlist]

    return _fill(dict(label=case.label, corner=bench.corner, step=f"{run.step:.4e}", stop=f"{stop(bench):.12e}",
                      models=device_models(bench.models, bench.process),
                      includes="\n".join(f'.include "{path}"' for path in dict.fromkeys(includes)),
                      temp=f"{bench.temp:g}", vdd=f"{bench.vdd:g}", sources="\n".join(sources),
                      victim=validate._instance("xvictim", victim.ports, case.victim, inputs | {victim.output: "near"}),
                      lines=f"xlines {' '.join(node(layout, port) for port in layout.ports)} {layout.name}",
                      receivers="\n".join(receivers), ramp=aggressor_ramp(bench, case.edge),
                      aggressors="\n".join(aggressors), start=start, probes=" ".join(probes)))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_case(run):
    """(figures, seconds) of one ngspice process."""
    started = time.monotonic()
    ngspice.run(run.folder, deck(run))
    seconds = time.monotonic() - started
    return read(run), seconds


def read(run):
    """The near end's extremes and how late the run extended them, after checking the run's length and aggressors."""
    bench, layout, case = run.bench, run.layout, run.case
    probes = ["v(near)", "v(far)", *(f"v({line}_near)" for line in layout.aggressors)]
    try:
        waves = ngspice.waveforms(run.folder / "reach.raw", probes)
    except VulpineError as error:
        raise VulpineError(f"{run.folder}: {case.label}: {error}") from None
    time_, near = waves["time"], waves["v(near)"]
    end = stop(bench)
    if abs(time_[-1] - end) > 1e-3 * LONGEST_STEP:
        raise VulpineError(f"{run.folder}: {case.label}: the run ends at {time_[-1]:.6e} s, not at {end:.6e} s")
    for line in layout.aggressors:
        if not switched(waves[f"v({line}_near)"], case.edge, bench.vdd):
            raise VulpineError(f"{run.folder}: {case.label}: {line}_near ends at {waves[f'v({line}_near)'][-1]:.4f} V, "
                               f"so its aggressor did not {edge_name(case.edge)}")
    lowest, highest, at_lowest, at_highest = extremes(time_, near)
    far = extremes(time_, waves["v(far)"])
    return {"lowest": lowest, "highest": highest, "at": {"lowest": at_lowest, "highest": at_highest},
            "late": late_reach(time_, near, end, f"{run.folder}: {case.label}"),
            "far": {"lowest": far[0], "highest": far[1]}}


def switched(volts, edge, vdd):
    """Whether a line end ends past the middle of the supply on the side that its edge leads to."""
    return volts[-1] > vdd / 2 if edge == RISE else volts[-1] < vdd / 2


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
def extremes(time_, volts):
    """(lowest, highest, time of the lowest, time of the highest) of a waveform."""
    volts = np.asarray(volts, float)
    low, high = int(np.argmin(volts)), int(np.argmax(volts))
    return float(volts[low]), float(volts[high]), float(time_[low]), float(time_[high])


def late_reach(time_, volts, end, what):
    """How far past the extremes of the rest of the run its last fifth goes, the larger of the two."""
    time_, volts = np.asarray(time_, float), np.asarray(volts, float)
    early = time_ <= end * (1 - LAST_SHARE)
    if early.sum() < 2 or early.all():
        raise VulpineError(f"{what}: the run holds no samples on one side of its last fifth")
    return max(float(volts[early].min() - volts.min()), float(volts.max() - volts[early].max()))


def margins(lowest, highest, vdd):
    """(below, above): how far the extremes stay inside the axis, negative outside it."""
    bottom, top = limits(vdd)
    return lowest - bottom, top - highest


def judge(found, vdd):
    """The report entry's figures and problems of one case from {kind: figures} of its runs at each step."""
    figures, halved = found["step"], found["halved"]
    below, above = margins(figures["lowest"], figures["highest"], vdd)
    side, least = min((("below", below), ("above", above)), key=lambda pair: pair[1])
    moved = max(abs(figures["lowest"] - halved["lowest"]), abs(figures["highest"] - halved["highest"]))
    problems = []
    if least < 0:
        problems.append(f"leaves the axis by {-least:.4f} V {side} it")
    elif least < MARGIN:
        problems.append(f"comes within {least:.4f} V of the axis {side} it, inside the {MARGIN:g} V margin")
    if not moved < HALVING:
        problems.append(f"halving the step moved an extreme by {moved / MV:.3f} mV")
    for kind in STEPS:
        late = found[kind]["late"]
        if not late < SETTLED:
            problems.append(f"the run at the {kind} step had not settled, its last fifth took an extreme "
                            f"{late / MV:.3f} mV further")
    return {"lowest": figures["lowest"], "highest": figures["highest"], "at": figures["at"],
            "margin": {"below": below, "above": above}, "least": least, "side": side,
            "halved": {"lowest": halved["lowest"], "highest": halved["highest"]}, "moved": moved,
            "late": {"step": figures["late"], "halved": halved["late"]}, "far": figures["far"],
            "problems": problems, "verdict": "fails" if problems else "clear"}


def least_of(entries):
    """The entry whose near end comes nearest the axis."""
    if not entries:
        raise VulpineError("no case to rank")
    return min(entries, key=lambda item: item["least"])


def entry(case, judged, seconds):
    return {"lines": case.lines, "victim": case.victim, "state": dict(case.state), "held": case.held,
            "level": case.level, "start": case.start, "aggressors": edge_name(case.edge), "label": case.label,
            **judged, "seconds": seconds}


def case_line(item):
    return (f"{item['label']:<66} near {item['lowest']:+.4f} to {item['highest']:+.4f} V  margin "
            f"{item['margin']['below']:.4f} below {item['margin']['above']:.4f} above  halving moved "
            f"{item['moved'] / MV:.3f} mV  far {item['far']['lowest']:+.4f} to {item['far']['highest']:+.4f} V  "
            f"{item['verdict']}")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def layout_of(corner, name, root):
    """The extracted line set, its ports checked against the line-set table's lines."""
    known = {line_set.name: line_set for line_set in line_sets.read_sets()}
    if name not in known:
        raise VulpineError(f"{line_sets.TABLE}: no line set named {name}")
    line_set = known[name]
    path = netlist_path(corner.name, name, root)
    wanted = tuple(f"{line}_{end}" for line in line_set.lines for end in ("near", "far"))
    if subcircuit_ports(path, name) != wanted:
        raise VulpineError(f"{path}: {name} has not the ports {' '.join(wanted)}")
    return Layout(name, str(path.resolve()), wanted, line_set.victim,
                  tuple(line for line in line_set.lines if line != line_set.victim))


def port_of(kit, corner, name, root, role):
    cell, netlist = characterise.extracted(kit, corner, name, root, role)
    if len(cell.outputs) != 1:
        raise VulpineError(f"{cell.name}: a cell here has one output")
    return cell, str(Path(netlist).resolve())


def prepare(kit, corner, root, thresholds):
    """The Bench of one corner: the cells' checked netlists and the kit index's fastest slew."""
    cells = {}
    for name, role in ((AGGRESSOR, ", since it drives the aggressors"), (RECEIVER, ", since it loads each far end"),
                       (HELD, ", since it holds the victim"), (DISABLED, ", since it is the disabled victim")):
        cells[name] = port_of(kit, corner, name, root, role)
    pin, output, positive = validate._single(kit, cells[AGGRESSOR][0])
    aggressor = Port(cells[AGGRESSOR][1], cells[AGGRESSOR][0].ports, output, pin, positive)
    pin, output, _ = validate._single(kit, cells[RECEIVER][0])
    receiver = Port(cells[RECEIVER][1], cells[RECEIVER][0].ports, output, pin)
    victims = {name: Port(cells[name][1], cells[name][0].ports, cells[name][0].outputs[0]) for name in (HELD, DISABLED)}

    where = kit.liberty(corner.name)
    slews, _ = liberty.index_points(liberty.read(where), AGGRESSOR, where)
    slew = float(min(slews))
    return Bench(corner.name, corner.process, corner.vdd, corner.temp, str(kit.models), kit.power, kit.ground, slew,
                 thresholds.ramp(slew), aggressor, receiver, victims)


def runs_of(bench, layouts, cases, folder):
    found = []
    for layout in layouts:
        for case in cases[layout.name]:
            for kind in STEPS:
                found.append(Run(bench, layout, case, kind, folder / layout.name / f"{case.folder}-{kind}"))
    return found


# ----------------------------------------------------------------------------
# Reach
# ----------------------------------------------------------------------------
def reach(kit, corner_name, set_names=SETS, root=".", run_all=None):
    """The report of the victim's near-end extremes on the line sets at one corner, written beside the drivers."""
    if not set_names:
        raise VulpineError("no line set to run")
    twice = sorted({name for name in set_names if list(set_names).count(name) > 1})
    if twice:
        raise VulpineError(f"line set {', '.join(twice)} named twice")
    corner = kit.corner(corner_name)
    layouts = [layout_of(corner, name, root) for name in set_names]
    bench = prepare(kit, corner, root, Thresholds())
    cases = {layout.name: cases_of(kit, layout, bench) for layout in layouts}

    # Runs
    folder = Path(root) / "build" / "drivers" / corner.name
    runs = runs_of(bench, layouts, cases, folder / "reach")
    for run in runs:
        if run.folder.exists():
            shutil.rmtree(run.folder)
    results = (run_all or executors.run_all)(run_case, runs, title=f"near-end reach at {corner.name}")
    outcomes = {(run.layout.name, run.case, run.kind): result for run, result in zip(runs, results)}

    # Report
    entries = []
    for layout in layouts:
        for case in cases[layout.name]:
            found = {kind: outcomes[(layout.name, case, kind)] for kind in STEPS}
            entries.append(entry(case, judge({kind: figures for kind, (figures, _) in found.items()}, bench.vdd),
                                 {kind: seconds for kind, (_, seconds) in found.items()}))
    bottom, top = limits(bench.vdd)
    least = least_of(entries)
    report = {"corner": corner.name, "vdd": bench.vdd, "temp": bench.temp, "axis": [bottom, top], "margin": MARGIN,
              "slew": bench.slew, "ramp": bench.ramp, "lead": LEAD, "stop": stop(bench), "step": LONGEST_STEP,
              "halving": HALVING, "settled": {"last_share": LAST_SHARE, "volts": SETTLED},
              "cells": {"held": HELD, "disabled": DISABLED, "aggressor": AGGRESSOR, "receiver": RECEIVER},
              "netlists": {name: port.netlist for name, port in
                           (*bench.victims.items(), (AGGRESSOR, bench.aggressor), (RECEIVER, bench.receiver))},
              "sets": {layout.name: {"netlist": layout.netlist, "netlist_sha256": validate.digest(layout.netlist),
                                     "victim": layout.victim, "aggressors": list(layout.aggressors)}
                       for layout in layouts},
              "least": {"label": least["label"], "least": least["least"], "side": least["side"]},
              "seconds": sum(sum(item["seconds"].values()) for item in entries), "cases": entries}
    folder.mkdir(parents=True, exist_ok=True)
    report_path = files.publish(folder / REPORT, json.dumps(report, indent=1) + "\n")
    report["path"] = str(report_path)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vulpine.drivers.reach",
                                     description="how far a victim's near end leaves the rails on a line set")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--root", default=".", help="project folder that holds build/")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lines", action="extend", nargs="+", help=f"line sets to run, {' '.join(SETS)} by default")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        executors.default_jobs()
        kit = kits.load(arguments.kit)
        report = reach(kit, arguments.corner, tuple(arguments.lines or SETS), arguments.root)
    except executors.Interrupted as error:
        print(f"vulpine: interrupted: {error}; the reach report stays as it was", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        print("vulpine: interrupted outside the ngspice runs; the reach report stays as it was", file=sys.stderr)
        return 130
    except VulpineError as error:
        print(f"vulpine: error: {error}", file=sys.stderr)
        return 1

    bottom, top = report["axis"]
    print(f"{report['corner']} at {report['vdd']:g} V and {report['temp']:g} C, aggressor input slew "
          f"{report['slew'] / PS:g} ps, runs of {report['stop'] * 1e9:.3f} ns at a longest step of "
          f"{report['step'] / PS:g} ps and of half of it, axis {bottom:+.2f} V to {top:+.2f} V")
    failed = 0
    for item in report["cases"]:
        print(case_line(item))
        for problem in item["problems"]:
            print(f"  {problem}")
        failed += item["verdict"] == "fails"
    least = report["least"]
    print(f"least margin {least['least']:.4f} V {least['side']} the axis, {least['label']}")
    print(f"wrote {report['path']}, {failed} of {len(report['cases'])} cases fail, ngspice {report['seconds']:.0f} s "
          f"({time.monotonic() - started:.0f} s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
