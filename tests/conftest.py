# ----------------------------------------------------------------------------
# conftest.py  shared fixtures and process helpers
# ----------------------------------------------------------------------------
import functools
import os
import signal
import subprocess
import time
from pathlib import Path

import pytest

from vulpine.sim import executor as executors

CASES = Path(__file__).with_name("cases")
ROOT  = Path(__file__).resolve().parents[1]


def serial(function, batches, **_):
    return [function(batch) for batch in batches]


@pytest.fixture
def cases():
    return CASES


@pytest.fixture(scope="module")
def run_all():
    """run_all on a pool of two workers, shared by one module's sweeps."""
    with executors.Pool(2) as pool:
        yield functools.partial(executors.run_all, executor=pool)


def ngspice_under(folder):
    """Process ids of ngspice processes whose working folder lies under the folder."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            command = (entry / "cmdline").read_bytes().split(b"\0")[0]
            where = os.readlink(entry / "cwd")
        except OSError:
            continue
        if command.endswith(b"ngspice") and where.startswith(str(folder)):
            found.append(int(entry.name))
    return found


def wait_for(condition, seconds):
    ends = time.monotonic() + seconds
    while time.monotonic() < ends:
        if condition():
            return True
        time.sleep(0.05)
    return False


def interrupted(command, folder, started, environment=None):
    """(exit code, output, errors) of a command sent SIGINT once ngspice runs under the folder as started says."""
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               env=environment, cwd=ROOT)
    try:
        assert wait_for(lambda: started(ngspice_under(folder)), 60), "the ngspice runs never started"
        process.send_signal(signal.SIGINT)
        output, errors = process.communicate(timeout=15)
    finally:
        if process.poll() is None:
            process.kill()
    return process.returncode, output, errors
