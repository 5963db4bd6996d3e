# ----------------------------------------------------------------------------
# sta.py  OpenSTA read check of the line sets' SPEF
# ----------------------------------------------------------------------------
import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import VulpineError
from ..drivers import liberty
from ..drivers.dcalc import own_capacitance
from ..extract import ladder as ladders
from ..solver.measure import FALL, RISE
from . import spef

SCRIPT  = Path(__file__).resolve().parents[2] / "sta" / "read_spef.tcl"
LOG     = "sta.log"
TIMEOUT = 300

# OpenSTA against the ladder, relative
BOUND = 1e-3

# Log lines
NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MESSAGE = re.compile(r"\s*(?:Error|Warning)\b.*")
LINES   = [("net",  re.compile(rf"spef net (\S+) wire ({NUMBER})")),
           ("load", re.compile(rf"spef load (\S+) (\S+) (\S+) rise ({NUMBER}) fall ({NUMBER})")),
           ("end",  re.compile(r"spef end"))]
EDGES   = {RISE: "rise", FALL: "fall"}


@dataclasses.dataclass
class Reading:
    """OpenSTA's view of one net: wire capacitance in farads, Elmore delays in seconds a (driver, load) pin pair."""
    net:   str
    wire:  float
    loads: dict = dataclasses.field(default_factory=dict)


# ----------------------------------------------------------------------------
# OpenSTA run
# ----------------------------------------------------------------------------
def run(liberty_path, netlist, spefs, folder, design=spef.DESIGN):
    """The log of one sta run that reads the Liberty, the netlist and every SPEF file."""
    binary = shutil.which("sta")
    if not binary:
        raise VulpineError("sta (OpenSTA) is not on PATH")
    spefs = [Path(path).resolve() for path in spefs]
    if not spefs:
        raise VulpineError(f"{folder}: no SPEF files to read")
    for path in (Path(liberty_path), Path(netlist), *spefs):
        if not path.is_file():
            raise VulpineError(f"{path}: file not found, so OpenSTA cannot read the line sets")
    if not SCRIPT.is_file():
        raise VulpineError(f"{SCRIPT}: OpenSTA script not found")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, VULPINE_LIBERTY=str(Path(liberty_path).resolve()),
                       VULPINE_NETLIST=str(Path(netlist).resolve()), VULPINE_DESIGN=design,
                       VULPINE_SPEF="\n".join(str(path) for path in spefs))
    try:
        done = subprocess.run([binary, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=environment,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise VulpineError(f"{folder}: sta did not finish within {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / LOG).write_text(log)
    if done.returncode != 0:
        last = (log.strip() or "no output").splitlines()[-1]
        raise VulpineError(f"{folder / LOG}: sta exited with status {done.returncode} ({last})")
    return log


# ----------------------------------------------------------------------------
# Log parser
# ----------------------------------------------------------------------------
def marked_lines(log, patterns, where, end="end"):
    """(line number, kind, match) of each line of an OpenSTA log before its end marker.

    The log is refused on any OpenSTA error or warning, a line that no pattern
    reads, a line after the end marker and a log that ends without one.
    """
    lines = log.splitlines()
    for number, line in enumerate(lines, 1):
        if MESSAGE.fullmatch(line):
            raise VulpineError(f"{where} line {number}: OpenSTA reports {line.strip()!r}")

    ended = False
    for number, line in enumerate(lines, 1):
        line = line.rstrip()
        if not line:
            continue
        if ended:
            raise VulpineError(f"{where} line {number}: {line!r} after the end marker")
        kind, found = next(((kind, pattern.fullmatch(line)) for kind, pattern in patterns if pattern.fullmatch(line)),
                           (None, None))
        if kind is None:
            raise VulpineError(f"{where} line {number}: cannot read {line!r}")
        if kind == end:
            ended = True
            continue
        yield number, kind, found
    if not ended:
        marker = dict(patterns)[end].pattern
        raise VulpineError(f"{where}: the log ends before its end marker {marker!r}")


def parse(log, where="read_spef log"):
    """{net: Reading} of a read_spef.tcl log, refused on any OpenSTA error or warning."""
    readings = {}
    for number, kind, found in marked_lines(log, LINES, where):
        if kind == "net":
            if found[1] in readings:
                raise VulpineError(f"{where} line {number}: net {found[1]} is reported twice")
            readings[found[1]] = Reading(found[1], float(found[2]))
        else:
            net, pair = found[1], (found[2], found[3])
            if net not in readings:
                raise VulpineError(f"{where} line {number}: load of net {net} before the net's own line")
            if pair in readings[net].loads:
                raise VulpineError(f"{where} line {number}: net {net} reports {pair[0]} to {pair[1]} twice")
            readings[net].loads[pair] = {RISE: float(found[4]), FALL: float(found[5])}
    return readings


# ----------------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------------
def total(ladder, line):
    """Ground plus coupling capacitance of one line of a ladder, in farads."""
    return ladder.total_ground(line) + sum(ladder.total_coupling(line, other) for other in ladder.lines if other != line)


def elmore(ladder, line, load):
    """Elmore delay in seconds from the near end to a load capacitance at the far end, couplings grounded."""
    resistors = [(first, second, ohms) for owner, first, second, ohms in ladder.resistors if owner == line]
    chain = [ladders.node(line, 0, ladder.sections)]
    for first, second, _ in resistors:
        if first != chain[-1]:
            raise VulpineError(f"ladder {ladder.name}: {line} resistor {first}-{second} does not follow {chain[-1]}")
        chain.append(second)

    capacitance = dict.fromkeys(chain, 0.0)
    for owner, node, farads in ladder.grounds:
        if owner == line:
            capacitance[node] += farads
    for first, first_node, second, second_node, farads in ladder.couplings:
        if first == line:
            capacitance[first_node] += farads
        if second == line:
            capacitance[second_node] += farads

    delay = 0.0
    for index, (_, _, ohms) in enumerate(resistors, 1):
        delay += ohms * (sum(capacitance[node] for node in chain[index:]) + load)
    return delay


def receiver_capacitance(liberty_path):
    """{edge: farads} of the receiving cell's input pin under max analysis, as OpenSTA loads it."""
    library = liberty.read(liberty_path)
    cell = library.find("cell", spef.CELL)
    pin = cell.find("pin", spef.INPUT) if cell else None
    if pin is None:
        raise VulpineError(f"{liberty_path}: no pin {spef.INPUT} of {spef.CELL}")
    _, unit = liberty.units(library, liberty_path)

    # Edge capacitance
    # OpenSTA loads a max analysis with the upper end of a pin's capacitance
    # range where the pin states one, not with its edge capacitance.
    found = {}
    for edge, name in EDGES.items():
        where = f"{liberty_path}: {spef.CELL} pin {spef.INPUT}"
        try:
            if f"{name}_capacitance_range" in pin.complex:
                _, high = pin.complex[f"{name}_capacitance_range"][-1]
                found[edge] = float(high) * unit
            else:
                found[edge] = own_capacitance(pin, edge, unit, where)
        except ValueError:
            raise VulpineError(f"{where}: {name}_capacitance_range is not two numbers") from None
    return found


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------
def _row(net, figure, expected, stated):
    error = (stated - expected) / expected
    return {"net": net, "figure": figure, "ladder": expected, "opensta": stated, "error": error,
            "meets_bound": abs(error) <= BOUND}


def compare(readings, built, load, where="read_spef log"):
    """Rows of OpenSTA's total capacitance and Elmore delays against each ladder; raises on any missing or off."""
    rows, problems = [], []
    for ladder in built:
        for line in ladder.lines:
            net = spef.net_name(ladder.name, line)
            reading = readings.get(net)
            if reading is None:
                problems.append(f"no figures of net {net}")
                continue
            expected = total(ladder, line)
            if expected <= 0:
                raise VulpineError(f"ladder {ladder.name}: {line} has no capacitance to compare")
            rows.append(_row(net, "total capacitance", expected, reading.wire))

            # Elmore delays
            # find_elmore gives 0 where OpenSTA holds no Elmore delay, which
            # therefore fails here rather than reading as a short wire.
            pair = (f"{spef.driver_name(net)}/{spef.OUTPUT}", f"{spef.receiver_name(net)}/{spef.INPUT}")
            if pair not in reading.loads:
                problems.append(f"no Elmore delay of net {net} from {pair[0]} to {pair[1]}")
                continue
            for edge, name in EDGES.items():
                stated = reading.loads[pair][edge]
                if stated <= 0:
                    problems.append(f"net {net}: OpenSTA holds no {name} Elmore delay to {pair[1]}")
                    continue
                rows.append(_row(net, f"{name} Elmore delay", elmore(ladder, line, load[edge]), stated))

    for row in rows:
        if not row["meets_bound"]:
            problems.append(f"net {row['net']}: OpenSTA's {row['figure']} {row['opensta']:.6g} is "
                            f"{row['error'] * 100:+.3f}% off the ladder's {row['ladder']:.6g}")
    if problems:
        raise VulpineError(f"{where}: {'; '.join(problems)}")
    return rows


def check(liberty_path, figures, sections, folder, design=spef.DESIGN):
    """Writes the SPEF of each line set and their netlist, has OpenSTA read them and compares; the rows."""
    figures = list(figures)
    netlist, paths = spef.write(figures, sections, folder, design)
    log = run(liberty_path, netlist, paths, folder, design)
    built = [ladders.build(entry, sections) for entry in figures]
    return compare(parse(log, Path(folder) / LOG), built, receiver_capacitance(liberty_path), Path(folder) / LOG)
