# ----------------------------------------------------------------------------
# mapping.py  Yosys mapping and OpenSTA arcs of a written Liberty
# ----------------------------------------------------------------------------
import collections
import json
import os
import re
import shutil
import signal
import string
import subprocess
import tempfile
from pathlib import Path

from .. import VulpineError
from ..files import publish
from ..write.sta import marked_lines

FOLDER  = Path(__file__).resolve().parents[2] / "sta"
DESIGN  = FOLDER / "map_check.v"
SCRIPT  = FOLDER / "map.ys"
ARCS    = FOLDER / "arcs.tcl"
TOP     = "map_check"
REPORT  = "mapping.json"
TIMEOUT = 300

# Yosys log
# Yosys opens its own messages with "Warning:" or "ERROR:", and passes on
# ABC's behind "ABC: ", where they open with Warning, Error or "** cmd error".
# An ABC that stops on an assertion says so only in the assertion's line.
MESSAGE   = re.compile(r"\s*(?:ABC:\s*)?(?:\*\* cmd )?(?:error|warning)s?\b.*", re.IGNORECASE)
ASSERTION = re.compile(r".*\bAssertion\b.*\bfailed\b.*")

# ABC's count of the library's cells
# ABC passes over a cell that it cannot map without a warning, and names the
# reason only in this count. Three-state cells are passed over by design.
LIBRARY = re.compile(r"ABC: Library \"[^\"]*\" from \"[^\"]*\" has (\d+) cells \((\d+) skipped: (\d+) seq; (\d+) tri-state; "
                     r"(\d+) no func; (\d+) dont_use; (\d+) with 2 outputs; (\d+) with 3\+ outputs\).*")
SKIPS   = ("sequential", "three-state", "without a function", "marked dont_use", "with two outputs",
           "with three or more outputs")

# Mapped netlist
CELL     = re.compile(r"\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(\s*")
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}

# OpenSTA log
MARKERS = {"instance_line": "map instance", "input_line": "map input", "arcs_line": "map arcs", "end": "map end"}
LINES   = [("instance", re.compile(rf"{MARKERS['instance_line']} (\S+) (\S+)")),
           ("input",    re.compile(rf"{MARKERS['input_line']} (\S+) (\S+)")),
           ("arcs",     re.compile(rf"{MARKERS['arcs_line']} (\S+) (\S+) (\S+) (\d+)")),
           ("end",      re.compile(MARKERS["end"]))]


# ----------------------------------------------------------------------------
# Tool runs
# ----------------------------------------------------------------------------
def fill(template, fields):
    """The text of a template with its fields filled."""
    try:
        return string.Template(template.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise VulpineError(f"{template}: template field {error} not filled") from error


def run(command, folder, log_name, tool, environment=None):
    """(exit status, log) of one tool run in the folder, its output and errors written together to the log."""
    log = Path(folder) / log_name
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment, start_new_session=True)
        try:
            code = process.wait(timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            code = None
        finally:
            # Ended with its process group, by its own id, so that a child
            # ABC that hangs goes with it.
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
    text = log.read_text(errors="replace")
    if code is None:
        raise VulpineError(f"{log}: {tool} did not finish within {TIMEOUT} s")
    return code, text


def yosys_messages(text):
    """[(line number, line)] of the errors, warnings and failed assertions in a Yosys log."""
    return [(number, line.strip()) for number, line in enumerate(text.splitlines(), 1)
            if MESSAGE.fullmatch(line) or ASSERTION.fullmatch(line)]


def library_cells(text, where="yosys log"):
    """(cells that ABC kept, {reason: cells that it passed over}) from its count of the library's cells."""
    found = [LIBRARY.fullmatch(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise VulpineError(f"{where}: {len(found) or 'no'} counts of the library's cells from ABC, where one belongs")
    kept, skipped, *counts = (int(value) for value in found[0].groups())
    if skipped != sum(counts):
        raise VulpineError(f"{where}: ABC skipped {skipped} cells but gives reasons for {sum(counts)}")
    passed = {reason: count for reason, count in zip(SKIPS, counts) if count}
    unmapped = {reason: count for reason, count in passed.items() if reason != "three-state"}
    if unmapped:
        reasons = ", ".join(f"{count} {reason}" for reason, count in unmapped.items())
        raise VulpineError(f"{where}: ABC passed over cells of the library that it should map ({reasons})")
    return kept, passed


def check_yosys_log(text, where="yosys log"):
    """Refuses a Yosys log with any error or warning, ABC's own included."""
    found = yosys_messages(text)
    if found:
        number, line = found[0]
        raise VulpineError(f"{where} line {number}: Yosys reports {line!r}")


# ----------------------------------------------------------------------------
# Mapped netlist
# ----------------------------------------------------------------------------
def netlist_instances(text):
    """{instance: cell} of a netlist that Yosys wrote with write_verilog -noattr."""
    found = {}
    for line in text.splitlines():
        match = CELL.fullmatch(line)
        if match and match[1] not in KEYWORDS:
            found[match[2]] = match[1]
    return found


def cells_used(text):
    """{cell: instance count} of a mapped netlist, by cell name."""
    return dict(sorted(collections.Counter(netlist_instances(text).values()).items()))


# ----------------------------------------------------------------------------
# OpenSTA log
# ----------------------------------------------------------------------------
def parse_arcs(text, where="arcs log"):
    """({instance: cell}, [input pin]) of an arcs.tcl log, each pin with its timing edges to each output."""
    instances, pins = {}, {}
    for number, kind, found in marked_lines(text, LINES, where):
        if kind == "instance":
            if found[1] in instances:
                raise VulpineError(f"{where} line {number}: instance {found[1]} is reported twice")
            instances[found[1]] = found[2]
        elif kind == "input":
            instance, pin = found[1], found[2]
            if instance not in instances:
                raise VulpineError(f"{where} line {number}: pin {pin} before the line of its instance {instance}")
            if (instance, pin) in pins:
                raise VulpineError(f"{where} line {number}: pin {instance}/{pin} is reported twice")
            pins[(instance, pin)] = {"instance": instance, "cell": instances[instance], "pin": pin, "arcs": 0,
                                     "outputs": {}}
        else:
            instance, pin, output, count = found[1], found[2], found[3], int(found[4])
            entry = pins.get((instance, pin))
            if entry is None:
                raise VulpineError(f"{where} line {number}: edges of pin {instance}/{pin} before the pin's own line")
            if output in entry["outputs"]:
                raise VulpineError(f"{where} line {number}: edges from {instance}/{pin} to {output} reported twice")
            entry["outputs"][output] = count
            entry["arcs"] += count
    return instances, list(pins.values())


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------
def check(kit, corner_name, root=".", name="vulpine_hd"):
    """Maps sta/map_check.v onto build/lib/CORNER/NAME.lib and checks every mapped input pin for a timing arc."""
    corner = kit.corner(corner_name)
    root = Path(root)
    folder = root / "build" / "lib" / corner.name
    library_path = folder / f"{name}.lib"
    work = folder / "map"

    # An earlier report goes first, so that a run that fails leaves no verdict
    (folder / REPORT).unlink(missing_ok=True)

    # Inputs and tools
    if not library_path.is_file():
        raise VulpineError(f"{library_path}: Liberty not found, so nothing is mapped")
    for path in (DESIGN, SCRIPT, ARCS):
        if not path.is_file():
            raise VulpineError(f"{path}: not found")
    yosys, sta = shutil.which("yosys"), shutil.which("sta")
    if not yosys:
        raise VulpineError(f"yosys is not on PATH, so {library_path} is not mapped")
    if not sta:
        raise VulpineError(f"sta (OpenSTA) is not on PATH, so the arcs of {library_path} are not checked")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    library, mapped = library_path.resolve(), work.resolve() / "mapped.v"

    # Yosys
    # Each run gets a short TMPDIR of its own under /tmp, removed after it:
    # ABC hangs where TERM is unset and TMPDIR is 36 characters or longer,
    # and an ABC that crashes leaves its temporary folders behind.
    (work / SCRIPT.name).write_text(fill(SCRIPT, dict(liberty=library, design=DESIGN, top=TOP, mapped=mapped)))
    with tempfile.TemporaryDirectory(prefix="vulpine-", dir="/tmp") as scratch:
        code, log = run([yosys, "-s", SCRIPT.name], work, "yosys.log", "yosys", dict(os.environ, TMPDIR=scratch))
    if code != 0:
        reasons = "; ".join(line for _, line in yosys_messages(log)) or (log.strip() or "no output").splitlines()[-1]
        raise VulpineError(f"{library_path}: Yosys cannot map {DESIGN.name}, yosys exited with status {code} "
                           f"({reasons}); see {work / 'yosys.log'}")
    check_yosys_log(log, work / "yosys.log")
    if not mapped.is_file():
        raise VulpineError(f"{work / 'mapped.v'}: Yosys wrote no mapped netlist of {library_path}")
    netlist = netlist_instances(mapped.read_text())
    if not netlist:
        raise VulpineError(f"{work / 'mapped.v'}: the netlist mapped onto {library_path} holds no cell instances")
    kept, passed = library_cells(log, work / "yosys.log")

    # OpenSTA
    (work / ARCS.name).write_text(fill(ARCS, dict(liberty=library, netlist=mapped, top=TOP, **MARKERS)))
    code, log = run([sta, "-no_init", "-no_splash", "-exit", ARCS.name], work, "sta.log", "sta")
    if code != 0:
        last = (log.strip() or "no output").splitlines()[-1]
        raise VulpineError(f"{work / 'sta.log'}: sta exited with status {code} ({last})")
    instances, pins = parse_arcs(log, work / "sta.log")
    if instances != netlist:
        raise VulpineError(f"{work / 'sta.log'}: OpenSTA links instances {sorted(instances.items())}, but "
                           f"{work / 'mapped.v'} holds {sorted(netlist.items())}")

    # Report
    missing = [f"instance {pin['instance']} ({pin['cell']}) pin {pin['pin']}" for pin in pins if pin["arcs"] == 0]
    shown = {path: str(path.relative_to(root)) if path.is_relative_to(root) else str(path)
             for path in (library_path, folder / REPORT)}
    report = {"corner": corner.name, "liberty": shown[library_path], "report": shown[folder / REPORT],
              "library_cells": kept, "passed_over": passed,
              "cells": cells_used(mapped.read_text()), "pins": pins, "missing_arcs": missing,
              "verdict": "fail" if missing else "pass"}
    publish(folder / REPORT, json.dumps(report, indent=1) + "\n")
    if missing:
        raise VulpineError(f"{library_path}: mapped input pins with no timing arc to an output: "
                           f"{'; '.join(missing)}; see {work / 'sta.log'}")
    return report


def main(kit, corners, root="."):
    """Checks each corner and prints a line for each; the exit status, 1 when any corner fails."""
    status = 0
    for corner in corners:
        try:
            report = check(kit, corner, root)
        except VulpineError as error:
            print(f"mapping at {corner}: fails: {error}")
            status = 1
            continue
        cells = ", ".join(f"{count} {cell}" for cell, count in report["cells"].items())
        print(f"mapping at {corner}: {cells}; {len(report['pins'])} input pins checked; {report['verdict']}; "
              f"wrote {report['report']}")
    return status
