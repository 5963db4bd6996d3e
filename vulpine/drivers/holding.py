# ----------------------------------------------------------------------------
# holding.py  holders as ngspice subcircuits and their validation
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import json
import re
import shutil
import string
import sys
import time
from pathlib import Path

import numpy as np

from .. import VulpineError, files
from .. import kit as kits
from ..kit import device_models, netlist_path, subcircuit_ports
from ..report import pending
from ..sim import executor as executors
from ..sim import ngspice
from ..solver import measure
from ..solver.measure import FALL, RISE, Thresholds
from . import characterise, playback, validate
from . import holders as holder_tables
from .sweep import DECKS, ramp_values

CELLS   = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nand3_1",
           "sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__ebufn_4")
REPORT  = "holding.json"
GROUND  = "VGND"
PS, MV, UA, NA = 1e-12, 1e-3, 1e-6, 1e-9

# Subcircuit form
# table2D holds the one-dimensional tables, the output voltage along its
# first axis. Its second axis is a dummy of two equal rows at -1 V and 1 V,
# read at VGND against itself, so bilinear reading is linear in the output
# voltage and an output outside the table still prints the range message.
DUMMY_AXIS = (-1.0, 1.0)

# Specification bounds on a glitch against the transistor cell
PEAK_BOUND  = 15e-3
WIDTH_SHARE = 0.05
WIDTH_BOUND = 2e-12

# DC check
# Five output voltages from 0.8 V below ground to 0.8 V above the supply,
# which at tt are grid points of the table, so that the table's value there
# is the holder builder's own DC solution of the same transistors. The two
# runs then differ only by ngspice's convergence, its RELTOL of 1e-3 of the
# current, and near zero current by leakage and gmin, which a nanoampere
# covers: it moves a 100 fF victim by 40 uV over the 4 ns window.
DC_REACH = 0.8
DC_COUNT = 5
DC_SHARE = 1e-3
DC_FLOOR = 1e-9
MATCH    = 1e-9

# Glitch scenario
# The held victim drives line1 of the 1000 um minimum-spaced met1 pair, and a
# transistor inv_2 drives line2 with an input of the middle slew. Each far end
# is an inv_2 input. The window runs from the start of the aggressor's input
# ramp to 4 ns after its end, and the run ends with it. A glitch lasts as long
# as line2's own edge, which takes over a nanosecond, and at the window's end
# every driven victim of the five cells at tt was back within 6% of its peak
# in the runs of this work.
LINES        = validate.LINES
LINE_PORTS   = validate.LINE_PORTS
NEIGHBOUR    = validate.NEIGHBOUR
SLEW         = 100e-12
LEAD         = 10e-12
SETTLE       = 4e-9
LONGEST_STEP = validate.LONGEST_STEP
EDGES        = (RISE, FALL)
PROBES       = ("far", "near")
KINDS        = {"transistor": "transistor cell", "model": "holder"}

# Listed misses
PREFIX = "coupler:holders:"
LISTED = re.compile(r"worst (current|peak|width|level) error ([+-]\d+\.\d\d) (?:nA|mV|ps)")
UNITS  = {"current": (NA, "nA"), "peak": (MV, "mV"), "width": (PS, "ps"), "level": (MV, "mV")}


@dataclasses.dataclass(frozen=True)
class Holders:
    """One cell's holders as the holder builder's reader gives them."""
    path:           Path
    cell:           str
    corner:         str
    vdd:            float
    temp:           float
    netlist_sha256: str
    voltages:       np.ndarray
    output:         str
    ports:          tuple
    holders:        tuple

    def holder(self, name):
        for table in self.holders:
            if table.name == name:
                return table
        raise VulpineError(f"{self.path}: no holder named {name} (has {', '.join(t.name for t in self.holders)})")


def safe_name(name):
    """The state's name as ngspice takes it in a subcircuit's name."""
    return re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")


def subcircuit_name(cell, table):
    return f"{cell}_hold_{safe_name(table.name)}"


def load(path):
    """The holders of one cell from the holder builder's file, checked by its reader."""
    data = holder_tables.read(path)
    names = {}
    for table in data["holders"]:
        other = names.setdefault(safe_name(table.name).lower(), table.name)
        if other != table.name:
            raise VulpineError(f"{path}: holders {other} and {table.name} take one subcircuit name")
    return Holders(Path(path), data["cell"], data["corner"], float(data["vdd"]), float(data["temp"]),
                   data["netlist_sha256"], data["voltages"], data["output"], tuple(data["ports"]),
                   tuple(data["holders"]))


# ----------------------------------------------------------------------------
# Writing
# ----------------------------------------------------------------------------
def table_text(voltages, values, title):
    """A one-dimensional table in table2D's file format, with two equal rows on the dummy axis."""
    row = " ".join(f"{value:.10g}" for value in values)
    lines = [f"* {title}",
             "* output voltages, columns",
             f"{len(voltages)}",
             "* dummy axis, rows",
             f"{len(DUMMY_AXIS)}",
             "* output voltage of each column",
             " ".join(f"{volts:.10g}" for volts in voltages),
             "* dummy axis value of each row",
             " ".join(f"{volts:g}" for volts in DUMMY_AXIS),
             "* values by dummy axis, then output voltage",
             *[row] * len(DUMMY_AXIS)]
    return "\n".join(lines) + "\n"


def write(holders, holder, folder):
    """Writes one holder's subcircuit and its two table files into the folder; the subcircuit's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for port in holders.ports:
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", port):
            raise VulpineError(f"{holders.path}: port {port} is not a name that ngspice's expressions read")
    name, out = subcircuit_name(holders.cell, holder), holders.output
    level = "undriven" if not holder.driven else f"held {'high' if holder.level else 'low'}"
    paths = {table: folder / f"{name}.{table}.table" for table in ("current", "c_oo")}
    for table, values in (("current", holder.current), ("c_oo", holder.c_oo)):
        files.publish(paths[table], table_text(holders.voltages, values,
                                               f"{holders.cell} at {holders.corner}, holder {holder.name}, {table} "
                                               f"in {'A' if table == 'current' else 'F'}"))

    lines = [f"* {name}  holder {holder.name} of {holders.cell} at {holders.corner}, output {level}",
             f"* From {holders.path.resolve()}, netlist sha256 {holders.netlist_sha256}",
             f".subckt {name} {' '.join(holders.ports)}",
             "",
             "* Rate sensor",
             f"e_hold_rate hold_rate 0 {out} {GROUND} 1",
             f"c_hold_rate hold_rate hold_sense {playback.SENSOR:g}",
             "v_hold_rate hold_sense 0 0",
             "",
             "* Current and capacitance tables",
             f"a_hold_current %vd({out} {GROUND}) %vd({GROUND} {GROUND}) %id({GROUND} {out}) hold_current",
             f'.model hold_current table2d (order={playback.ORDER} verbose=1 file="{paths["current"]}")',
             f"a_hold_c_oo %vd({out} {GROUND}) %vd({GROUND} {GROUND}) %v(hold_c_oo) hold_c_oo",
             f".model hold_c_oo table2d (order={playback.ORDER} verbose=1 gain={1 / playback.SENSOR:g} "
             f'file="{paths["c_oo"]}")',
             f"b_hold_output {out} {GROUND} i = v(hold_c_oo)*i(v_hold_rate)",
             ".ends",
             ""]
    return files.publish(folder / f"{name}.spice", "\n".join(lines))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Bench:
    """What every deck of one cell's holders at one corner shares."""
    cell:       str
    ports:      tuple
    output:     str
    power:      tuple
    ground:     tuple
    corner:     str
    process:    str
    vdd:        float
    temp:       float
    models:     str
    netlist:    str
    thresholds: Thresholds
    neighbour:  validate.Neighbour
    lines:      str


@dataclasses.dataclass(frozen=True)
class Batch:
    """One ngspice process: a holder's DC points, or its glitch runs from one starting level."""
    bench:      Bench
    holder:     holder_tables.Table
    kind:       str
    check:      str
    folder:     Path
    subcircuit: str
    start:      float = None


def dc_voltages(vdd):
    return tuple(float(volts) for volts in np.linspace(-DC_REACH, vdd + DC_REACH, DC_COUNT))


def starts(bench, holder):
    """The victim's starting levels: its driven level, or either rail for an undriven output."""
    if holder.driven:
        return (None,)
    return (0.0, bench.vdd)


def window(bench):
    ramp = bench.thresholds.ramp(SLEW)
    return LEAD, LEAD + ramp + SETTLE


def edge_name(sense):
    return "rise" if sense == RISE else "fall"


def aggressor_ramp(bench, edge):
    """The aggressor inverter's input, which falls to raise line2 and rises to lower it."""
    start, finish = (bench.vdd, 0.0) if edge == RISE else (0.0, bench.vdd)
    return ramp_values(LEAD, bench.thresholds.ramp(SLEW), start, finish)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
DECK = DECKS / "holding.sp"


def _fill(fields):
    try:
        return string.Template(DECK.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise VulpineError(f"{DECK}: template field {error} not filled") from error


def deck(batch):
    bench, holder = batch.bench, batch.holder
    inputs = {pin: f"held_{pin}" for pin in holder.state}
    sources = [f"v{name.lower()} {name} 0 {{vdd}}" for name in bench.power]
    sources += [f"v{name.lower()} {name} 0 0" for name in bench.ground]
    sources += [f"v{inputs[pin]} {inputs[pin]} 0 {'{vdd}' if level else '0'}" for pin, level in holder.state.items()]
    subcircuit = bench.cell if batch.kind == "transistor" else subcircuit_name(bench.cell, holder)
    victim_file = bench.netlist if batch.kind == "transistor" else batch.subcircuit
    if batch.kind == "model" and batch.check == "dc":
        models = "* The holder holds no transistors."
    else:
        models = device_models(bench.models, bench.process)

    if batch.check == "dc":
        victim = validate._instance("xvictim", bench.ports, subcircuit, inputs | {bench.output: "victim"})
        circuit = "vforce victim 0 dc 0"
        voltages = dc_voltages(bench.vdd)
        step = (voltages[-1] - voltages[0]) / (len(voltages) - 1)
        runs = [f"dc vforce {voltages[0]:.12g} {voltages[-1]:.12g} {step:.12g}", "write dc.raw v(victim) i(vforce)"]
        includes = [victim_file]
        what = f"output forced from {voltages[0]:g} V to {voltages[-1]:g} V"
    else:
        neighbour = bench.neighbour
        victim = validate._instance("xvictim", bench.ports, subcircuit, inputs | {bench.output: "near"})
        circuit = [
            "",
            "* Line, receivers and aggressor",
            f"xlines near far aggressor_near aggressor_far {LINES}",
            validate._instance("xreceiver", neighbour.ports, NEIGHBOUR, {neighbour.pin: "far",
                                                                         neighbour.output: "receiver"}),
            f"vaggressor aggressor 0 pwl({aggressor_ramp(bench, EDGES[0])})",
            validate._instance("xaggressor", neighbour.ports, NEIGHBOUR, {neighbour.pin: "aggressor",
                                                                          neighbour.output: "aggressor_near"}),
            validate._instance("xaggressor_receiver", neighbour.ports, NEIGHBOUR,
                               {neighbour.pin: "aggressor_far", neighbour.output: "aggressor_receiver"})]
        if batch.start is not None:
            # An undriven victim starts from its last driven level, held there
            # while ngspice finds the operating point and then let go.
            circuit += ["", "* Last driven level", f".ic v(near)={batch.start:g} v(far)={batch.start:g}"]
        circuit = "\n".join(circuit)
        _, stop = window(bench)
        runs = []
        for number, edge in enumerate(EDGES):
            if number:
                runs.append(f"alter @vaggressor[pwl] = [ {aggressor_ramp(bench, edge)} ]")
            runs += [f"tran {LONGEST_STEP:.4e} {stop:.6e} 0 {LONGEST_STEP:.4e}",
                     f"write p{number:04d}.raw v(aggressor) v(near) v(far)",
                     "destroy all"]
        includes = [neighbour.netlist, bench.lines, victim_file]
        what = f"line1 of {LINES} under an inv_2 aggressor"
        if batch.start is not None:
            what += f", from {batch.start:g} V"

    return _fill(dict(cell=bench.cell, state=holder.name, kind=KINDS[batch.kind], what=what, corner=bench.corner,
                      models=models, includes="\n".join(f'.include "{path}"' for path in dict.fromkeys(includes)),
                      temp=f"{bench.temp:g}", vdd=f"{bench.vdd:g}", sources="\n".join(sources), victim=victim,
                      circuit=circuit, runs="\n".join(runs)))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_batch(batch):
    """({key: figures}, seconds) of one ngspice process.

    The keys are the output voltages of a DC batch, and (line2 edge, probe)
    of a glitch batch.
    """
    started = time.monotonic()
    playback.run(batch.folder, deck(batch))
    seconds = time.monotonic() - started
    what = f"{batch.folder} ({batch.bench.cell} {batch.holder.name}, {KINDS[batch.kind]})"
    if batch.check == "dc":
        return read_dc(batch.folder / "dc.raw", batch.bench.vdd, what), seconds

    figures = {}
    begin, end = window(batch.bench)
    for number, edge in enumerate(EDGES):
        raw = batch.folder / f"p{number:04d}.raw"
        waves = ngspice.waveforms(raw, ["v(near)", "v(far)"])
        for probe in PROBES:
            volts = waves[f"v({probe})"]
            found = measure.glitch(waves["time"], volts, volts[0], (begin, end),
                                   f"{what} line2 {edge_name(edge)} at the {probe} end")
            figures[(edge_name(edge), probe)] = dataclasses.asdict(found) | {"rest": float(volts[0])}
        raw.unlink()
    return figures, seconds


def read_dc(raw, vdd, what):
    """{output voltage: current into the output from the cell} of a DC run."""
    voltages = np.array(dc_voltages(vdd))
    waves = ngspice.traces(raw, ["v(victim)", "i(vforce)"], scale="v(v-sweep)")
    found = waves["v(victim)"].real
    if found.shape != voltages.shape or np.any(np.abs(found - voltages) > MATCH):
        raise VulpineError(f"{what}: the output was forced to {', '.join(f'{v:.6g}' for v in found)} V, not to "
                           f"{', '.join(f'{v:.6g}' for v in voltages)} V")
    return {float(volts): float(current) for volts, current in zip(voltages, waves["i(vforce)"].real)}


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------
def width_bound(reference):
    return max(WIDTH_SHARE * abs(reference), WIDTH_BOUND)


def current_bound(reference):
    return max(DC_SHARE * abs(reference), DC_FLOOR)


def judge_dc(transistor, model):
    """{figure: (error, bound)} and the figures that miss."""
    found = {"current": (model - transistor, current_bound(transistor))}
    return found, [figure for figure, (error, limit) in found.items() if not abs(error) <= limit]


def judge_glitch(transistor, model):
    """{figure: (error, bound)} and the figures that miss.

    The level at the window's end is held to the peak's bound where either
    victim has not come back, and a victim that comes back in one run and
    not in the other misses.
    """
    found = {"peak": (model["peak"] - transistor["peak"], PEAK_BOUND),
             "width": (model["width"] - transistor["width"], width_bound(transistor["width"]))}
    if not (transistor["restored"] and model["restored"]):
        found["level"] = (model["level"] - transistor["level"], PEAK_BOUND)
    misses = [figure for figure, (error, limit) in found.items() if not abs(error) <= limit]
    if transistor["restored"] != model["restored"]:
        misses.append("restored")
    return found, misses


def entry(check, holder, key, transistor, model):
    if check == "dc":
        errors, misses = judge_dc(transistor, model)
        item = {"check": "dc", "holder": holder, "voltage": key, "transistor": {"current": transistor},
                "model": {"current": model}}
    else:
        errors, misses = judge_glitch(transistor, model)
        start, line2, probe = key
        item = {"check": "glitch", "holder": holder, "start": start, "line2": line2, "probe": probe,
                "transistor": transistor, "model": model}
    return item | {"error": {figure: error for figure, (error, _) in errors.items()},
                   "bound": {figure: limit for figure, (_, limit) in errors.items()},
                   "misses": misses, "verdict": "misses" if misses else "meets"}


def worst(entries):
    """The entry and figure whose error takes the largest share of its bound."""
    pairs = [(item, figure) for item in entries for figure in item["error"]]
    if not pairs:
        raise VulpineError("no case to rank")
    return max(pairs, key=lambda pair: abs(pair[0]["error"][pair[1]]) / pair[0]["bound"][pair[1]])


def where(item):
    """The case of a report entry in words."""
    if item["check"] == "dc":
        return f"{item['holder']} DC at {item['voltage']:+.2f} V"
    start = "" if item["start"] is None else f" from {item['start']:g} V"
    return f"{item['holder']} glitch at the {item['probe']} end, line2 {item['line2']}{start}"


def shown(figure, value):
    scale, unit = UNITS[figure]
    return f"{value / scale:+.2f} {unit}"


def line(cell, item):
    if item["check"] == "dc":
        head = f"{cell:<24} {item['holder']:<14} dc     {item['voltage']:+5.2f} V{'':<17}"
        transistor, model = item["transistor"]["current"], item["model"]["current"]
        parts = [f"current {transistor / UA:+11.5f} uA model {model / UA:+11.5f} uA error "
                 f"{item['error']['current'] / NA:+9.2f} of {item['bound']['current'] / NA:8.2f} nA"]
    else:
        start = "" if item["start"] is None else f"from {item['start']:4.2f} V"
        head = f"{cell:<24} {item['holder']:<14} glitch {item['probe']:<4} line2 {item['line2']:<4} {start:<11}"
        transistor, model, error, bound = item["transistor"], item["model"], item["error"], item["bound"]
        parts = [f"peak {transistor['peak'] / MV:+8.2f} model {model['peak'] / MV:+8.2f} error "
                 f"{error['peak'] / MV:+7.2f} of {bound['peak'] / MV:5.2f} mV",
                 f"width {transistor['width'] / PS:8.2f} model {model['width'] / PS:8.2f} error "
                 f"{error['width'] / PS:+7.2f} of {bound['width'] / PS:6.2f} ps"]
        if "level" in error:
            parts.append(f"level {transistor['level']:.4f} model {model['level']:.4f} V error "
                         f"{error['level'] / MV:+7.2f} of {bound['level'] / MV:5.2f} mV")
        late = [name for name, figures in (("transistor", transistor), ("holder", model)) if not figures["restored"]]
        parts.append(f"not back ({' and '.join(late)})" if late else "back")
    verdict = f"misses on {' and '.join(item['misses'])}" if item["misses"] else "meets"
    return "  ".join([head, *parts, verdict])


def miss_lines(cell, holder, items):
    """A line for each figure that misses in some of one holder's cases."""
    found = []
    for check in ("dc", "glitch"):
        cases = [item for item in items if item["check"] == check]
        for figure in dict.fromkeys(figure for item in cases for figure in item["misses"]):
            missing = [item for item in cases if figure in item["misses"]]
            if figure == "restored":
                found.append(f"{cell} {holder} {check} restored misses in {len(missing)} of {len(cases)} cases")
                continue
            item = max(missing, key=lambda case: abs(case["error"][figure]) / case["bound"][figure])
            scale, unit = UNITS[figure]
            found.append(f"{cell} {holder} {check} {figure} misses in {len(missing)} of {len(cases)} cases, worst "
                         f"error {item['error'][figure] / scale:+.2f} of {item['bound'][figure] / scale:.2f} {unit}, "
                         f"{where(item)}")
    return found


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
def prepare(kit, corner, cell_name, root, thresholds, names=None):
    """The Bench of one cell and its holders, checked against the cell and the netlist that the transistor runs take."""
    cell, netlist = characterise.extracted(kit, corner, cell_name, root)
    holders = load(holder_tables.path(corner.name, cell.name, root))
    source = holders.path
    inputs = cell.inputs(kit)
    if len(cell.outputs) != 1:
        raise VulpineError(f"{cell.name}: a holder holds a cell of one output")
    output = cell.outputs[0]
    for what, found, wanted in (("cell", holders.cell, cell.name), ("corner", holders.corner, corner.name),
                                ("output", holders.output, output), ("ports", holders.ports, cell.ports)):
        if found != wanted:
            raise VulpineError(f"{source}: {what} {found} is not {wanted}")
    if abs(holders.vdd - corner.vdd) > 1e-9 or abs(holders.temp - corner.temp) > 1e-9:
        raise VulpineError(f"{source}: built at {holders.vdd:g} V and {holders.temp:g} C, not at the corner's "
                           f"{corner.vdd:g} V and {corner.temp:g} C")
    if holders.netlist_sha256 != validate.digest(netlist):
        raise VulpineError(f"{source}: built from a netlist of sha256 {holders.netlist_sha256}, not from {netlist}")

    # States against the cell's function
    for holder in holders.holders:
        if set(holder.state) != set(inputs):
            raise VulpineError(f"{source}: holder {holder.name} sets {', '.join(holder.state)}, not every input "
                               f"{', '.join(inputs)}")
        disabled = output in cell.three_state and cell.three_state[output](holder.state)
        level = None if disabled else int(cell.functions[output](holder.state))
        if holder.driven == disabled or holder.level != level:
            raise VulpineError(f"{source}: holder {holder.name} gives level {holder.level}, where the cell's "
                               f"function gives {level}")

    chosen = holders.holders if not names else tuple(holders.holder(name) for name in names)
    other, path = characterise.extracted(kit, corner, NEIGHBOUR, root, ", since it loads and drives the line")
    neighbour = validate.Neighbour(str(Path(path).resolve()), other.ports, *validate._single(kit, other)[:2])
    lines = netlist_path(corner.name, LINES, root)
    if subcircuit_ports(lines, LINES) != LINE_PORTS:
        raise VulpineError(f"{lines}: {LINES} has not the ports {' '.join(LINE_PORTS)}")
    bench = Bench(cell.name, cell.ports, output, kit.power, kit.ground, corner.name, corner.process, corner.vdd,
                  corner.temp, str(kit.models), str(Path(netlist).resolve()), thresholds, neighbour,
                  str(lines.resolve()))
    return bench, holders, chosen


def batches_of(bench, holders, chosen, folder, subcircuits):
    found = []
    for holder in chosen:
        source = folder / safe_name(holder.name)
        for kind in KINDS:
            found.append(Batch(bench, holder, kind, "dc", source / f"dc-{kind}", subcircuits[holder.name]))
            for start in starts(bench, holder):
                name = "glitch" if start is None else f"glitch-from-{'high' if start else 'low'}"
                found.append(Batch(bench, holder, kind, "glitch", source / f"{name}-{kind}", subcircuits[holder.name],
                                   start))
    return found


def entries_of(bench, holder, outcomes):
    """The report entries of one holder from its batches' outcomes, the DC points first."""
    figures = {}
    for batch, (found, _) in outcomes:
        if batch.holder is holder:
            figures[(batch.check, batch.start, batch.kind)] = found
    items = []
    transistor, model = figures[("dc", None, "transistor")], figures[("dc", None, "model")]
    for volts in dc_voltages(bench.vdd):
        items.append(entry("dc", holder.name, volts, transistor[volts], model[volts]))
    for start in starts(bench, holder):
        transistor, model = figures[("glitch", start, "transistor")], figures[("glitch", start, "model")]
        for edge in EDGES:
            for probe in PROBES:
                key = (edge_name(edge), probe)
                items.append(entry("glitch", holder.name, (start, *key), transistor[key], model[key]))
    return items


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
def listed(root, corner):
    """{cell: (figure, worst error in its unit)} from the rows of signoff/pending that name a cell at this corner."""
    found = {}
    for key, reason in pending.rows(root, PREFIX).items():
        cell, _, rest = key[len(PREFIX):].partition("/")
        figures = LISTED.findall(reason)
        if not cell or not rest or "/" in rest or len(figures) != 1:
            raise VulpineError(f"signoff/pending: row {key} names no cell as CELL/CORNER, or gives not one worst "
                               f"current, peak, width or level error to two decimals")
        if rest == corner:
            found[cell] = (figures[0][0], float(figures[0][1]))
    return found


def cases_of(summary):
    return [item for holder in summary["holders"].values() for item in holder["cases"]]


def row(corner, cell, summary):
    """The pending row of a cell whose holders miss in some case."""
    cases = cases_of(summary)
    misses = [item for item in cases if item["misses"]]
    item, figure = worst(cases)
    scale, unit = UNITS[figure]
    return (f"{PREFIX}{cell}/{corner}  the holders miss the bound in {len(misses)} of {len(cases)} cases; worst "
            f"{figure} error {item['error'][figure] / scale:+.2f} {unit} of {item['bound'][figure] / scale:.2f} {unit} "
            f"allowed, {where(item)}")


def problems(report, rows):
    """Problems of the cells just run: misses not listed with their worst error, and rows that no longer hold."""
    found = []
    for cell in report["last_run"]:
        cases = cases_of(report["cells"][cell])
        item, figure = worst(cases)
        scale, unit = UNITS[figure]
        error = round(item["error"][figure] / scale, 2)
        missed = any(case["misses"] for case in cases)
        if missed and cell not in rows:
            found.append(f"{cell} misses the bound with a worst {figure} error of {error:+.2f} {unit} and is not "
                         f"listed")
        elif missed and rows[cell] != (figure, error):
            found.append(f"{cell} misses the bound with a worst {figure} error of {error:+.2f} {unit} where the list "
                         f"says {rows[cell][0]} {rows[cell][1]:+.2f}")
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
        if not isinstance(cells, dict) or not all(isinstance(cell, dict) and isinstance(cell.get("holders"), dict)
                                                  for cell in cells.values()):
            raise TypeError("cells is not an object of cells with their holders")
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise VulpineError(f"{path}: earlier holder validation report does not read ({error}); move it aside to "
                           f"start afresh") from None
    return cells


def validate_holders(kit, corner_name, cell_names, root=".", states=None, run_all=None):
    """The report of the cells' holders against their transistor cells, written beside the holders."""
    corner = kit.corner(corner_name)
    folder = Path(root) / "build" / "drivers" / corner.name
    report_path = folder / REPORT
    kept = earlier(report_path)
    thresholds = Thresholds()
    prepared = {name: prepare(kit, corner, name, root, thresholds, states) for name in cell_names}

    # Subcircuits and runs
    subcircuits, batches = {}, []
    for name, (bench, holders, chosen) in prepared.items():
        subcircuits[name] = {holder.name: str(write(holders, holder, folder / "holding"))
                             for holder in chosen}
        batches += batches_of(bench, holders, chosen, folder / "holding" / "runs" / name, subcircuits[name])
    for batch in batches:
        if batch.folder.exists():
            shutil.rmtree(batch.folder)
    results = (run_all or executors.run_all)(run_batch, batches, title=f"holder validation at {corner.name}")
    outcomes = list(zip(batches, results))

    # Report, keeping the other holders of an unchanged file
    cells = dict(kept)
    for name, (bench, holders, chosen) in prepared.items():
        digest = validate.digest(holders.path)
        before = kept.get(name, {})
        entries = dict(before.get("holders", {})) if before.get("holders_sha256") == digest else {}
        for holder in chosen:
            seconds = {kind: sum(spent for batch, (_, spent) in outcomes
                                 if batch.holder is holder and batch.kind == kind) for kind in KINDS}
            entries[holder.name] = {"state": holder.state, "level": holder.level, "driven": holder.driven,
                                    "subcircuit": subcircuits[name][holder.name], "seconds": seconds,
                                    "cases": entries_of(bench, holder, outcomes)}
        cells[name] = {"holders_file": str(holders.path), "holders_sha256": digest, "netlist": bench.netlist,
                       "netlist_sha256": holders.netlist_sha256, "holders": entries}
    begin, end = window(next(iter(prepared.values()))[0]) if prepared else (None, None)
    report = {"corner": corner.name,
              "bound": {"peak": PEAK_BOUND, "width_share": WIDTH_SHARE, "width": WIDTH_BOUND,
                        "current_share": DC_SHARE, "current": DC_FLOOR},
              "window": [begin, end], "restored_share": measure.RESTORED, "step": LONGEST_STEP,
              "last_run": list(prepared), "states": list(states or []), "cells": cells}
    files.publish(report_path, json.dumps(report, indent=1) + "\n")
    report["path"] = str(report_path)
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="vulpine.drivers.holding",
                                     description="holders in ngspice against their transistor cells")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--root", default=".", help="project folder that holds build/")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--state", action="extend", nargs="+", help="validate these holders of the one cell named")
    parser.add_argument("--rows", action="store_true", help="print the pending rows of the cells that miss")
    parser.add_argument("cells", nargs="*")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        executors.default_jobs()
        kit = kits.load(arguments.kit)
        names = arguments.cells or list(CELLS)
        if arguments.state and len(names) != 1:
            raise VulpineError("--state names holders of one cell, so name that cell alone")
        for name in names:
            kit.cell(name)
        report = validate_holders(kit, arguments.corner, names, arguments.root, arguments.state)
        rows = listed(arguments.root, arguments.corner)
    except executors.Interrupted as error:
        print(f"vulpine: interrupted: {error}; the holder validation report stays as it was", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        print("vulpine: interrupted outside the ngspice runs; the holder validation report stays as it was",
              file=sys.stderr)
        return 130
    except VulpineError as error:
        print(f"vulpine: error: {error}", file=sys.stderr)
        return 1

    misses = 0
    for name in report["last_run"]:
        summary = report["cells"][name]
        chosen = arguments.state or list(summary["holders"])
        for holder in chosen:
            items = summary["holders"][holder]["cases"]
            for item in items:
                print(line(name, item))
                misses += bool(item["misses"])
            for text in miss_lines(name, holder, items):
                print(text)
            item, figure = worst(items)
            seconds = summary["holders"][holder]["seconds"]
            print(f"{name} {holder}: {len(items)} cases, worst {figure} error {shown(figure, item['error'][figure])} "
                  f"of {shown(figure, item['bound'][figure])[1:]}, ngspice {seconds['transistor']:.1f} s with "
                  f"transistors and {seconds['model']:.1f} s with the holder")
    print(f"wrote {report['path']}, {misses} cases miss the bound ({time.monotonic() - started:.0f} s)")
    if arguments.rows:
        for name in report["last_run"]:
            if any(item["misses"] for item in cases_of(report["cells"][name])):
                print(row(report["corner"], name, report["cells"][name]))
    found = problems(report, rows)
    for problem in found:
        print(f"vulpine: holders: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
