# ----------------------------------------------------------------------------
# pin_capacitance.py  pin capacitance as a library driver sees it
# ----------------------------------------------------------------------------
import dataclasses
import string
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from .. import VulpineError
from ..kit import device_models
from ..sim import ngspice
from ..solver import measure
from ..solver.measure import FALL, RISE
from .sweep import DECKS, DELAY, Setup, _level, alter_lines, ramp_values

DECK = DECKS / "pin_capacitance.sp"

# Plain capacitors of the search, 0.5 fF to 32 fF at two a doubling
CAPACITORS = tuple(0.5e-15 * 2 ** (number / 2) for number in range(13))

# Run length and step
# Every run holds the whole input ramp and 0.5 ns more, and a crossing
# beyond 80% of the run fails it rather than bend a figure. The step follows
# the ramp, and the pin and the capacitors share the time points of one run.
SETTLE        = 0.5e-9
RAMP_STEPS    = 50
SHORTEST_STEP = 0.5e-12
LONGEST_STEP  = 2e-12


@dataclasses.dataclass(frozen=True)
class Driver:
    """The library cell that drives every pin, and the input slews of its index."""
    setup:  Setup
    slews:  tuple
    invert: bool

    def __post_init__(self):
        if len(self.setup.inputs) != 1 or len(self.setup.outputs) != 1:
            raise VulpineError(f"{self.setup.cell}: a pin driver has one input and one output")
        if not self.slews:
            raise VulpineError(f"{self.setup.cell}: a pin driver needs the input slews of its index")

    @property
    def middle(self):
        return self.slews[len(self.slews) // 2]

    def input_sense(self, edge):
        return -edge if self.invert else edge


@dataclasses.dataclass(frozen=True)
class Load:
    """What one copy of the driver drives: a plain capacitor, or a cell's pin under one side state."""
    capacitance: float = None
    setup:       Setup = None
    pin:         str = None
    side:        tuple = ()
    least:       float = 0.0

    @property
    def label(self):
        if self.setup is None:
            return f"{self.capacitance * 1e15:.4g} fF"
        side = ",".join(f"{pin}={level}" for pin, level in self.side)
        return f"{self.setup.cell}:{self.pin}" + (f"[{side}]" if side else "")


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def equivalent(capacitors, delays, target, what="pin"):
    """The plain capacitor on which the driver's delay is the target, between the capacitors run."""
    capacitors, delays = np.asarray(capacitors, float), np.asarray(delays, float)
    if capacitors.ndim != 1 or capacitors.shape != delays.shape or len(capacitors) < 2:
        raise VulpineError(f"{what}: the capacitors and their delays are not two equal lists of two or more")
    if not (np.all(np.isfinite(capacitors)) and np.all(np.isfinite(delays)) and np.isfinite(target)):
        raise VulpineError(f"{what}: a capacitor, delay or target that is not finite")
    if np.any(np.diff(capacitors) <= 0) or np.any(np.diff(delays) <= 0):
        raise VulpineError(f"{what}: the driver's delay does not grow with the capacitor")
    if not delays[0] <= target <= delays[-1]:
        raise VulpineError(f"{what}: a delay of {target * 1e12:.4g} ps lies outside the {delays[0] * 1e12:.4g} to "
                           f"{delays[-1] * 1e12:.4g} ps of the capacitors from {capacitors[0] * 1e15:.4g} to "
                           f"{capacitors[-1] * 1e15:.4g} fF, so the search cannot bracket it")
    return float(PchipInterpolator(delays, capacitors)(target))


def stop(driver, slew):
    return DELAY + driver.setup.thresholds.ramp(slew) + SETTLE


def step(driver, slew):
    return min(max(driver.setup.thresholds.ramp(slew) / RAMP_STEPS, SHORTEST_STEP), LONGEST_STEP)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _ports(setup, names):
    """The cell's ports, each mapped to its node."""
    return " ".join(names.get(port, port) for port in setup.ports)


def _load_lines(driver, number, load):
    node = f"n{number}"
    (into,), (out,) = driver.setup.inputs, driver.setup.outputs
    lines = [f"xdrive{number} {_ports(driver.setup, {into: 'drive', out: node})} {driver.setup.cell}"]
    if load.setup is None:
        return lines + [f"c{number} {node} 0 {load.capacitance:.6e}"]
    setup, names, side = load.setup, {load.pin: node}, dict(load.side)
    for port in setup.inputs:
        if port == load.pin:
            continue
        if port not in side:
            raise VulpineError(f"{load.label}: no level for input {port}")
        names[port] = f"{node}_{port}"
        lines.append(f"v{node}_{port} {node}_{port} 0 {_level(side[port])}")
    for port in setup.outputs:
        if port != load.pin:
            names[port] = f"{node}_{port}"
            lines.append(f"c{node}_{port} {node}_{port} 0 {load.least:.6e}")
    return lines + [f"xcell{number} {_ports(setup, names)} {setup.cell}"]


def deck(driver, loads, points):
    setup = driver.setup
    netlists = dict.fromkeys([setup.netlist, *(load.setup.netlist for load in loads if load.setup)])
    supplies = [f"v{name.lower()} {name} 0 {{vdd}}" for name in setup.power]
    supplies += [f"v{name.lower()} {name} 0 0" for name in setup.ground]
    blocks = ["\n".join(_load_lines(driver, number, load)) for number, load in enumerate(loads)]
    probes = " ".join(["v(drive)", *(f"v(n{number})" for number in range(len(loads)))])
    if not points:
        raise VulpineError(f"{setup.cell}: a pin batch without points has no deck")
    ramps, runs = [], []
    for number, (slew, edge) in enumerate(points):
        start, finish = (0.0, setup.vdd) if driver.input_sense(edge) == RISE else (setup.vdd, 0.0)
        ramps.append(ramp_values(DELAY, setup.thresholds.ramp(slew), start, finish))
        runs += [*alter_lines(number, "vin", ramps[-1]),
                 f"tran {step(driver, slew):.4e} {stop(driver, slew):.6e} 0 {step(driver, slew):.4e}",
                 f"write p{number:04d}.raw {probes}",
                 "destroy all"]
    fields = dict(driver=setup.cell, corner=setup.corner, models=device_models(setup.models, setup.process),
                  includes="\n".join(f'.include "{path}"' for path in netlists), temp=f"{setup.temp:g}",
                  vdd=f"{setup.vdd:g}", supplies="\n".join(supplies), ramp=ramps[0],
                  loads="\n\n".join(blocks), runs="\n".join(runs))
    try:
        return string.Template(DECK.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise VulpineError(f"{DECK}: template field {error} not filled") from error


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Batch:
    driver: Driver
    loads:  list
    points: list
    folder: Path


def run_batch(batch):
    """{(slew, edge): [driver delay into each load]} of one ngspice process."""
    ngspice.run(batch.folder, deck(batch.driver, batch.loads, batch.points))
    setup, found = batch.driver.setup, {}
    nodes = [f"v(n{number})" for number in range(len(batch.loads))]
    for number, (slew, edge) in enumerate(batch.points):
        raw = batch.folder / f"p{number:04d}.raw"
        waves = ngspice.waveforms(raw, ["v(drive)", *nodes])
        delays = []
        for load, node in zip(batch.loads, nodes):
            what = f"{batch.folder} point {number} ({setup.cell} into {load.label}, slew {slew:.4g} s)"
            delays.append(measure.delay(waves["time"], waves["v(drive)"], waves[node], setup.vdd,
                                        batch.driver.input_sense(edge), edge, setup.thresholds, what))
        found[(slew, edge)] = delays
        raw.unlink()
    return found


def capacitances(driver, loads, folder, run_all, workers=1, title=None):
    """{load: {slew: (rise, fall)}} of each pin load at each slew of the driver.

    Every run drives the plain capacitors and every pin at once, each load
    behind its own copy of the driver from one input source, and the runs
    are dealt out to two batches a worker.
    """
    every = [Load(capacitance=capacitance) for capacitance in CAPACITORS] + list(loads)
    points = [(float(slew), edge) for slew in driver.slews for edge in (RISE, FALL)]
    count = min(len(points), 2 * max(1, workers))
    batches = [Batch(driver, every, points[part::count], Path(folder) / f"pins-c{part:02d}") for part in range(count)]
    delays = {}
    for found in run_all(run_batch, batches, title=title):
        delays.update(found)

    by_load = {load: {} for load in loads}
    for (slew, edge), measured in delays.items():
        plain, targets = measured[:len(CAPACITORS)], measured[len(CAPACITORS):]
        for load, target in zip(loads, targets):
            what = f"{load.label} {'rising' if edge == RISE else 'falling'} at a {slew * 1e12:.4g} ps driver slew"
            by_load[load].setdefault(slew, {})[edge] = equivalent(CAPACITORS, plain, target, what)
    return {load: {slew: (pair[RISE], pair[FALL]) for slew, pair in sorted(by_slew.items())}
            for load, by_slew in by_load.items()}


def largest(by_state):
    """{slew: (rise, fall)}, the largest of each edge over the side states of one pin."""
    if not by_state:
        raise VulpineError("no pin runs to state a capacitance from")
    slews = set(by_state[0])
    if any(set(figures) != slews for figures in by_state):
        raise VulpineError("the side states of a pin were run at different slews")
    return {slew: tuple(max(figures[slew][edge] for figures in by_state) for edge in (0, 1)) for slew in sorted(slews)}
