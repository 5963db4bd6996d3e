# ----------------------------------------------------------------------------
# ngspice.py  batch runs of ngspice in their own folders
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .. import VulpineError
from . import executor

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# Seconds between looks at the pool's stop event
POLL = 0.1

# Lines of an ngspice log that void the run
FAULTS = re.compile(r"^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|could not find|cannot open|"
                    r"no such vector|unknown subckt|unable to find definition|singular matrix|"
                    r"gmin stepping failed|source stepping failed", re.I)


class SimulationError(VulpineError):
    """An ngspice run that did not give usable results."""


class Stopped(VulpineError):
    """An ngspice run ended because its pool was told to stop."""


def binary():
    found = shutil.which("ngspice")
    if not found:
        raise SimulationError("ngspice is not on PATH")
    return found


def run(folder, deck, name="deck.sp"):
    """Runs the deck in batch mode in its folder and returns the log text."""
    folder = Path(folder)
    if executor.stopping():
        raise Stopped(f"{folder}: not started, the run was stopped")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    log = folder / "ngspice.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    with open(log, "w") as output:
        process = subprocess.Popen([binary(), "-b", name], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment)
        try:
            code = _wait(process, folder)
        finally:
            # Ended by its own process id, on a stop or on any error here
            if process.poll() is None:
                process.kill()
                process.wait()
    text = log.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"{folder}: ngspice exited with code {code} (see {log})")
    for line in text.splitlines():
        if FAULTS.search(line):
            raise SimulationError(f"{folder}: ngspice reported '{line.strip()}' (see {log})")
    return text


def _wait(process, folder):
    """The exit code, or Stopped once the pool is told to stop."""
    while True:
        try:
            return process.wait(timeout=POLL)
        except subprocess.TimeoutExpired:
            if executor.stopping():
                raise Stopped(f"{folder}: ngspice process {process.pid} ended, the run was stopped") from None


def waveforms(path, names):
    """{name: real vector} of the traces in an ngspice raw file, with 'time'."""
    return {name: values.real for name, values in traces(path, names).items()}


def traces(path, names, scale="time"):
    """{name: complex vector} of the traces in an ngspice raw file, with its scale, which must be real."""
    from spicelib import RawRead

    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"{path}: raw file missing or empty")
    try:
        raw = RawRead(str(path), verbose=False)
        found = {trace.lower(): trace for trace in raw.get_trace_names()}
    except Exception as error:
        raise SimulationError(f"{path}: raw file does not read ({error})") from error
    result = {}
    for name in [scale, *names]:
        if name.lower() not in found:
            raise SimulationError(f"{path}: no trace {name} (has {', '.join(found)})")
        try:
            values = np.asarray(raw.get_trace(found[name.lower()]).get_wave(0), dtype=complex)
        except Exception as error:
            raise SimulationError(f"{path}: trace {name} does not read ({error})") from error
        if not np.all(np.isfinite(values)):
            raise SimulationError(f"{path}: trace {name} holds a value that is not finite")
        result[name] = values
    if np.any(result[scale].imag != 0):
        raise SimulationError(f"{path}: the {scale} vector is not real")
    return result
