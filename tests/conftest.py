# ----------------------------------------------------------------------------
# conftest.py  shared fixtures and process helpers
# ----------------------------------------------------------------------------
import functools
import os
import re
import signal
import string
import subprocess
import time
from pathlib import Path

import pytest

from vulpine.drivers import sweep as sweeps
from vulpine.drivers.sweep import Point
from vulpine.sim import executor as executors
from vulpine.sim import ngspice
from vulpine.solver.measure import RISE

CASES = Path(__file__).with_name("cases")
ROOT  = Path(__file__).resolve().parents[1]

# Interrupts
# A shell's background job starts with SIGINT ignored, and its children
# inherit that, so the test process restores Python's own handler for the
# interrupt tests and the commands that they start.
signal.signal(signal.SIGINT, signal.default_int_handler)

# Specification of a converged step: halving it moves no delay or slew by
# more than 0.1 ps or 0.1%, whichever is larger
HALVING_PS    = 0.1
HALVING_SHARE = 0.001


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
    # The command leads a process group of its own, so that a failed case
    # ends its workers and their ngspice too.
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               env=environment, cwd=ROOT, start_new_session=True)
    try:
        assert wait_for(lambda: started(ngspice_under(folder)), 60), "the ngspice runs never started"
        process.send_signal(signal.SIGINT)
        output, errors = process.communicate(timeout=15)
    finally:
        if process.poll() is None:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
    return process.returncode, output, errors


# ----------------------------------------------------------------------------
# Step halving
# ----------------------------------------------------------------------------
def moves(whole, halved):
    """[(share of the limit, moved, figure, point)] of every figure on halving the step."""
    found = []
    for point, figures in whole.items():
        for figure in ("delay", "transition"):
            if figure not in figures:
                continue
            moved = figures[figure] - halved[point][figure]
            limit = max(HALVING_PS * 1e-12, HALVING_SHARE * abs(halved[point][figure]))
            found.append((abs(moved) / limit, moved, figure, point))
    return found


def moved_past_limit(whole, halved):
    """[(point, figure, moved)] wherever halving the step moved a figure past the limit."""
    return [(point, figure, moved) for share, moved, figure, point in moves(whole, halved) if share > 1]


# ----------------------------------------------------------------------------
# Runs set by alter against fresh circuits
# ----------------------------------------------------------------------------
# A run whose ramp and load alter sets must give the figures of the same run
# in a circuit of its own to this many picoseconds.
ALTER_PS = 0.01


def batch_figures(work, arc, points, folder):
    """{point: figures} of one batch of the arc, each run as long as the rule makes it."""
    expected = work.expected[arc]
    stops = [work.setup.stop(point, 0, expected.at(point), arc.lead, arc.span) for point in points]
    batch = sweeps.Batch(work.setup, arc, folder, points, stops, expected, own=work.own.get(arc.output))
    return dict(sweeps.run_batch(batch))


def compared(first, second):
    """[(point, figure, first, second)] of every figure that both hold."""
    return [(point, figure, figures[figure], second[point][figure]) for point, figures in first.items()
            for figure in ("delay", "transition") if figure in figures]


def altered_and_fresh(work, arc, points, folder):
    """[(point, figure, altered, fresh)] of one batch that alters each later run, against one fresh deck a point."""
    altered, fresh = batch_figures(work, arc, points, folder / "altered"), {}
    for number, point in enumerate(points):
        fresh |= batch_figures(work, arc, [point], folder / f"fresh{number}")
    return compared(altered, fresh)


def with_whole_section(work, arc, points, folder, monkeypatch):
    """[(point, figure, FET files alone, whole section)] of one batch run both ways."""
    alone = batch_figures(work, arc, points, folder / "fet")
    monkeypatch.setattr(sweeps, "device_models", lambda library, process: f'.lib "{library}" {process}')
    whole = batch_figures(work, arc, points, folder / "whole")
    assert f'.lib "{work.setup.models}" {work.setup.process}' in (folder / "whole" / "deck.sp").read_text()
    assert ".lib " not in (folder / "fet" / "deck.sp").read_text()
    return compared(alone, whole)


def spread_points(work, arc):
    """Three points of an arc at each input edge, at different slews and loads, the last the slowest corner."""
    slews, loads = work.slews, work.loads
    return [Point(float(slew), float(load), sense) for sense in arc.inputs
            for slew, load in ((slews[0], loads[0]), (slews[len(slews) // 2], loads[-2]), (slews[-1], loads[-1]))]


# ----------------------------------------------------------------------------
# ngspice measures
# ----------------------------------------------------------------------------
def measured(log, name):
    """The value of one meas result in an ngspice log."""
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise ValueError(f"the ngspice log holds no measure named {name}")
    try:
        return float(found[1])
    except ValueError:
        raise ValueError(f"measure {name} reads {found[1]!r}, which is not a number") from None


def chains(driver, links, folder):
    """[(delay into the real pin, delay into its capacitor)] of the driver at its middle slew, by ngspice meas.

    Each link is (setup, pin, side state, capacitance, edge), and all of them
    run in one deck, each pin and each capacitor behind its own driver.
    """
    ports = driver.setup
    (into,), (out,) = ports.inputs, ports.outputs
    middle, blocks, measures = ports.vdd / 2, [], []
    for number, (setup, pin, side, capacitance, edge) in enumerate(links):
        source = "rise" if driver.input_sense(edge) == RISE else "fall"
        levels, node = dict(side), f"pin{number}"
        names = {pin: node} | {port: f"s{number}_{port}" for port in setup.inputs + setup.outputs if port != pin}
        block = [f"* {setup.cell} {pin} [{','.join(f'{name}={level}' for name, level in side)}] {'rising' if edge == RISE else 'falling'}",
                 f"xreal{number} {' '.join({into: source, out: node}.get(port, port) for port in ports.ports)} {ports.cell}"]
        block += [f"v{names[port]} {names[port]} 0 {setup.vdd if levels[port] else 0:g}"
                  for port in setup.inputs if port != pin]
        block += [f"c{names[port]} {names[port]} 0 0.5f" for port in setup.outputs if port != pin]
        block += [f"xdut{number} {' '.join(names.get(port, port) for port in setup.ports)} {setup.cell}",
                  f"xplain{number} {' '.join({into: source, out: f'plain{number}'}.get(port, port) for port in ports.ports)} "
                  f"{ports.cell}",
                  f"cplain{number} plain{number} 0 {capacitance:.6e}"]
        blocks.append("\n".join(block))
        target = "rise" if edge == RISE else "fall"
        for name, probe in (("real", node), ("plain", f"plain{number}")):
            measures.append(f"meas tran {name}{number} trig v({source}) val={middle:g} {source}=1 "
                            f"targ v({probe}) val={middle:g} {target}=1")
    ramp = ports.thresholds.ramp(driver.middle)
    netlists = dict.fromkeys([ports.netlist, *(setup.netlist for setup, *_ in links)])
    fields = dict(driver=ports.cell, models=ports.models, process=ports.process, temp=f"{ports.temp:g}",
                  vdd=f"{ports.vdd:g}", includes="\n".join(f'.include "{path}"' for path in netlists),
                  end=f"{10e-12 + ramp:.6e}", links="\n\n".join(blocks), measures="\n".join(measures),
                  step="0.1p", stop=f"{ramp + 1e-9:.6e}")
    log = ngspice.run(folder, string.Template((CASES / "pin_chain.sp").read_text()).substitute(fields))
    return [(measured(log, f"real{number}"), measured(log, f"plain{number}")) for number in range(len(links))]


# ----------------------------------------------------------------------------
# OpenSTA slews at a pin
# ----------------------------------------------------------------------------
THREE_STATE = ROOT / "sta" / "three_state.tcl"

SLEW_DECK = """\
source {$three_state}
read_liberty {$liberty}
read_verilog {$netlist}
link_design $top
set_input_transition $slew [all_inputs]
set_load $load [get_nets $net]
puts "disabled [$disable]"
report_slews -digits 6 [get_pins $pin]
"""


def pair(driver):
    """A netlist of one three-state driver whose Z drives a test_inv, the net between them named z."""
    return f"""\
module pair (A, TE_B, Y);
  input A, TE_B;
  output Y;
  wire z;
  {driver} dut (.A(A), .TE_B(TE_B), .Z(z));
  test_inv next (.A(z), .Y(Y));
endmodule
"""


def sta_slews(folder, liberty, netlist, top, pin, disable=True, slew=0.04, load=0.009, net="z"):
    """({"rise": (min, max), "fall": (min, max)} in seconds at the pin, the count of edges disabled).

    With disable the run takes the three-state disable edges out as the
    project's path timing does. The slew and load are in the Liberty's units.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "design.v").write_text(netlist)
    (folder / "slews.tcl").write_text(string.Template(SLEW_DECK).substitute(
        three_state=THREE_STATE, liberty=liberty, netlist=folder / "design.v", top=top, slew=slew, load=load, net=net,
        pin=pin, disable="disable_three_state_disable" if disable else "expr 0"))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "slews.tcl"], cwd=folder, capture_output=True,
                          text=True, timeout=60)
    output = done.stdout + done.stderr
    found = re.search(rf"^{re.escape(pin)} \^ (\S+):(\S+) v (\S+):(\S+)$", output, re.M)
    count = re.search(r"^disabled (\d+)$", output, re.M)
    if done.returncode != 0 or not found or not count or re.search(r"^(Warning|Error)", output, re.M):
        raise AssertionError(f"sta gave no clean slews at {pin}:\n{output}")
    rise_min, rise_max, fall_min, fall_max = (float(value) * 1e-9 for value in found.groups())
    return {"rise": (rise_min, rise_max), "fall": (fall_min, fall_max)}, int(count[1])
