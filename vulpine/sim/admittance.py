# ----------------------------------------------------------------------------
# admittance.py  port admittance sweeps of ladders and test cases
# ----------------------------------------------------------------------------
import dataclasses
import hashlib
import io
import string
import time
from pathlib import Path

import numpy as np

from .. import VulpineError, files
from ..extract import subcircuit
from ..write import touchstone
from . import executor as executors
from . import ngspice

DECKS       = Path(__file__).resolve().parents[2] / "decks"
DECK        = DECKS / "admittance_sweep.sp"
UNSEEN_DECK = DECKS / "admittance_unseen.sp"

# Sweep
POINTS      = 20
FIRST       = 6
LAST        = 12
FREQUENCIES = 10.0 ** (FIRST + np.arange((LAST - FIRST) * POINTS + 1) / POINTS)

# Held-back points
# Every fourth point from the third, so that both band edges stay in the fit.
HELD = 4

# Unseen set
# Drawn log-uniformly over the band, off the grid, and swept in a run of its
# own. No choice of the fit uses it, so it alone gives each net's verdict.
UNSEEN_SEED       = 20261222
UNSEEN_COUNT      = 40
UNSEEN_SEPARATION = 1e-3        # least distance from a grid point, relative to the frequency

# Checks
FREQUENCY_MATCH = 1e-9
RECIPROCITY     = 1e-6

ARRAYS        = ("net", "ports", "frequencies", "admittance", "dc", "held", "source")
UNSEEN_ARRAYS = ("unseen_frequencies", "unseen_admittance")


@dataclasses.dataclass(frozen=True)
class Samples:
    """Y[k, i, j]: current into port i for 1 V at port j, at frequency k, on the grid and on the unseen set."""
    net:                str
    ports:              tuple
    frequencies:        np.ndarray
    admittance:         np.ndarray
    dc:                 np.ndarray
    held:               np.ndarray
    source:             str = ""            # SHA-256 of the swept subcircuit file
    unseen_frequencies: np.ndarray = None
    unseen_admittance:  np.ndarray = None


def held(count):
    """Mask of the points held back from the fit for validation."""
    return np.arange(count) % HELD == 2


def net(name, corner):
    return f"{name}/{corner}"


def unseen_frequencies():
    """The unseen set, rising, each point off the grid by more than 0.1% of itself."""
    draw = np.random.default_rng(UNSEEN_SEED).uniform(FIRST, LAST, UNSEEN_COUNT)
    return check_separation(np.sort(10.0 ** draw), "unseen set")


# ----------------------------------------------------------------------------
# Nodal analysis
# ----------------------------------------------------------------------------
def _matrices(ladder):
    """(port count, G, C) over the ports in ports() order and then the inner nodes."""
    ports = subcircuit.ports(ladder)
    order = {name: index for index, name in enumerate(ports)}
    for _, first, second, _ in ladder.resistors:
        for name in (first, second):
            order.setdefault(name, len(order))
    for _, at, _ in ladder.grounds:
        order.setdefault(at, len(order))
    for _, at_a, _, at_b, _ in ladder.couplings:
        order.setdefault(at_a, len(order))
        order.setdefault(at_b, len(order))

    size = len(order)
    conductance, capacitance = np.zeros((size, size)), np.zeros((size, size))
    for _, first, second, ohms in ladder.resistors:
        _stamp(conductance, order[first], order[second], 1.0 / ohms)
    for _, at, farads in ladder.grounds:
        capacitance[order[at], order[at]] += farads
    for _, at_a, _, at_b, farads in ladder.couplings:
        _stamp(capacitance, order[at_a], order[at_b], farads)
    return len(ports), conductance, capacitance


def _stamp(matrix, first, second, value):
    matrix[first, first] += value
    matrix[second, second] += value
    matrix[first, second] -= value
    matrix[second, first] -= value


def _schur(matrix, ports, name):
    """The matrix reduced onto its first ports rows and columns."""
    outer = matrix[..., :ports, :ports]
    if matrix.shape[-1] == ports:
        return outer.copy()
    try:
        inner = np.linalg.solve(matrix[..., ports:, ports:], matrix[..., ports:, :ports])
    except np.linalg.LinAlgError:
        raise VulpineError(f"{name}: the ladder's inner nodes have no path to a port") from None
    return outer - matrix[..., :ports, ports:] @ inner


def dc(ladder):
    """Admittance at the ports at DC, from the ladder's resistors alone."""
    ports, conductance, _ = _matrices(ladder)
    reduced = _schur(conductance, ports, ladder.name)

    # The solve leaves the two halves a rounding apart, and the model must hold Y(0) symmetric exactly.
    return (reduced + reduced.T) / 2


def nodal(ladder, frequencies):
    """Y(jw) at the ports, shape (count, n, n), from G + jwC of the whole ladder."""
    ports, conductance, capacitance = _matrices(ladder)
    omega = 2 * np.pi * np.asarray(frequencies, dtype=float)
    matrix = conductance + 1j * omega[:, None, None] * capacitance
    return _schur(matrix, ports, ladder.name)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
def check_frequencies(values, name):
    """The frequency vector of a run is the sweep's, each point to a relative 1e-9."""
    return _match(values, FREQUENCIES, "the sweep", name)


def check_unseen(values, name):
    """The frequency vector is the unseen set, each point to a relative 1e-9."""
    return _match(values, unseen_frequencies(), "the unseen set", name)


def _match(values, expected, title, name):
    values = np.asarray(values)
    if values.shape != expected.shape:
        raise VulpineError(f"{name}: {values.size} frequencies where {title} has "
                           f"{expected.size} from 1 MHz to 1 THz")
    error = np.abs(values - expected) / expected
    worst = int(np.argmax(np.where(np.isfinite(error), error, np.inf)))
    if not error[worst] <= FREQUENCY_MATCH:
        raise VulpineError(f"{name}: {values[worst]:.17g} Hz as point {worst}, where {title} has "
                           f"{expected[worst]:.17g} Hz")
    return values


def check_separation(values, name):
    """Each frequency lies off every grid point by more than 0.1% of itself, and a failure names the closest."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise VulpineError(f"{name}: no frequencies")
    distance = np.abs(values[:, None] - FREQUENCIES[None, :])
    nearest = distance.min(axis=1) / values
    worst = int(np.argmin(np.where(np.isnan(nearest), -np.inf, nearest)))
    if not nearest[worst] > UNSEEN_SEPARATION:
        grid = FREQUENCIES[np.argmin(distance[worst])]
        raise VulpineError(f"{name}: {values[worst]:.17g} Hz as point {worst} lies {nearest[worst]:.3%} from the "
                           f"grid point {grid:.17g} Hz, within {UNSEEN_SEPARATION:.1%}")
    return values


def check_finite(admittance, name):
    bad = np.argwhere(~np.isfinite(admittance))
    if bad.size:
        point, row, column = bad[0]
        raise VulpineError(f"{name}: Y[{row + 1},{column + 1}] at point {point} is not finite")
    return admittance


def check_reciprocity(admittance, name):
    """|Y - Y^T| stays within 1e-6 of the largest |Y| at every frequency."""
    difference = np.abs(admittance - np.swapaxes(admittance, -1, -2)).max(axis=(-1, -2))
    peak = np.abs(admittance).max(axis=(-1, -2))
    bad = np.flatnonzero(~(difference <= RECIPROCITY * peak))
    if bad.size:
        point = bad[np.argmax(difference[bad] / np.where(peak[bad] > 0, peak[bad], 1.0))]
        asymmetry = np.abs(admittance[point] - admittance[point].T)
        row, column = np.unravel_index(np.argmax(asymmetry), asymmetry.shape)
        raise VulpineError(f"{name}: Y is not reciprocal at point {point}: |Y[{row + 1},{column + 1}] - "
                           f"Y[{column + 1},{row + 1}]| is {asymmetry[row, column]:.3e} S, "
                           f"{asymmetry[row, column] / peak[point]:.3e} of the largest |Y|")
    return admittance


# ----------------------------------------------------------------------------
# ngspice sweep
# ----------------------------------------------------------------------------
def _source(port):
    return f"v{port}"


def _raw(column):
    return f"column{column + 1}.raw"


def _unseen_raw(column, point):
    return f"column{column + 1}_point{point + 1}.raw"


def _fields(text, name, ports, net):
    """Template fields that the grid and the unseen deck share."""
    return dict(net=net, count=len(ports), subcircuit=text.rstrip("\n"), instance=f"xset {' '.join(ports)} {name}",
                sources="\n".join(f"{_source(port)} {port} 0 dc 0 ac 0" for port in ports))


def _fill(template, fields):
    try:
        return string.Template(template.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise VulpineError(f"{template}: template field {error} not filled") from error


def deck(ladder, corner, style="unstated"):
    """One deck that runs every column of the net in one ngspice process."""
    return deck_text(subcircuit.text(ladder, corner, style), ladder.name, subcircuit.ports(ladder),
                     net(ladder.name, corner))


def deck_text(text, name, ports, net):
    """One deck that runs every column of the subcircuit text's ports in one ngspice process."""
    currents = " ".join(f"i({_source(port)})" for port in ports)
    columns = []
    for column, driven in enumerate(ports):
        block = [f"* Column {column + 1}, {driven} driven"]
        block += [f"alter @{_source(port)}[acmag]={int(port == driven)}" for port in ports]
        block += [f"ac dec {POINTS} {FREQUENCIES[0]:.0e} {FREQUENCIES[-1]:.0e}",
                  f"write {_raw(column)} {currents}"]
        columns.append("\n".join(block))
    return _fill(DECK, dict(_fields(text, name, ports, net), points=POINTS, columns="\n\n".join(columns)))


def unseen_deck_text(text, name, ports, net, frequencies):
    """One deck that runs every column of the ports at each unseen frequency in one ngspice process."""
    currents = " ".join(f"i({_source(port)})" for port in ports)
    columns = []
    for column, driven in enumerate(ports):
        block = [f"* Column {column + 1}, {driven} driven"]
        block += [f"alter @{_source(port)}[acmag]={int(port == driven)}" for port in ports]
        for point, frequency in enumerate(frequencies):
            block += [f"ac lin 1 {frequency:.17g} {frequency:.17g}", f"write {_unseen_raw(column, point)} {currents}",
                      "destroy"]
        columns.append("\n".join(block))
    return _fill(UNSEEN_DECK, dict(_fields(text, name, ports, net), points=len(frequencies),
                                   columns="\n\n".join(columns)))


def _column(path, ports, name):
    """(frequencies, currents (count, n)) of one column's raw file."""
    currents = [f"i({_source(port)})" for port in ports]
    waves = ngspice.traces(path, currents, scale="frequency")
    frequencies = check_frequencies(waves["frequency"].real, f"{name} ({Path(path).name})")
    return frequencies, np.stack([waves[current] for current in currents], axis=1)


def _point(path, ports, frequency, name):
    """Currents (n,) of one unseen run's raw file, which must hold the one frequency asked for."""
    currents = [f"i({_source(port)})" for port in ports]
    waves = ngspice.traces(path, currents, scale="frequency")
    found = waves["frequency"].real
    where = f"{name} ({Path(path).name})"
    if found.size != 1:
        raise VulpineError(f"{where}: {found.size} frequencies where an unseen run has 1")
    if not abs(found[0] - frequency) <= FREQUENCY_MATCH * frequency:
        raise VulpineError(f"{where}: {found[0]:.17g} Hz, where the unseen set has {frequency:.17g} Hz")
    return np.array([waves[current][0] for current in currents])


def sweep(ladder, corner, folder, style="unstated", source=""):
    """Samples of one net from its grid and unseen runs, checked for frequencies, finite values and reciprocity."""
    samples = sweep_text(subcircuit.text(ladder, corner, style), ladder.name, subcircuit.ports(ladder),
                         net(ladder.name, corner), folder, dc(ladder))
    return dataclasses.replace(samples, source=source)


def sweep_text(text, name, ports, net, folder, dc=None):
    """Samples of a subcircuit's ports, each against ground, with the checks of sweep()."""
    folder = Path(folder)
    unseen_folder = folder / "unseen"
    unseen = unseen_frequencies()

    # Old raw files removed, since one that ngspice did not rewrite would pass for this run's
    for column in range(len(ports)):
        (folder / _raw(column)).unlink(missing_ok=True)
        for point in range(unseen.size):
            (unseen_folder / _unseen_raw(column, point)).unlink(missing_ok=True)
    ngspice.run(folder, deck_text(text, name, ports, net))
    ngspice.run(unseen_folder, unseen_deck_text(text, name, ports, net, unseen))

    # Grid columns
    admittance = np.empty((FREQUENCIES.size, len(ports), len(ports)), dtype=complex)
    for column in range(len(ports)):
        frequencies, currents = _column(folder / _raw(column), ports, net)
        admittance[:, :, column] = -currents

    # Unseen columns
    unseen_admittance = np.empty((unseen.size, len(ports), len(ports)), dtype=complex)
    for column in range(len(ports)):
        for point, frequency in enumerate(unseen):
            currents = _point(unseen_folder / _unseen_raw(column, point), ports, frequency, net)
            unseen_admittance[point, :, column] = -currents

    check_finite(admittance, net)
    check_reciprocity(admittance, net)
    check_finite(unseen_admittance, f"{net} (unseen set)")
    check_reciprocity(unseen_admittance, f"{net} (unseen set)")

    # A subcircuit that is not a ladder is fitted in the plain basis, which needs no DC sample.
    return Samples(net, tuple(ports), frequencies, admittance, dc, held(frequencies.size),
                   unseen_frequencies=unseen, unseen_admittance=unseen_admittance)


# ----------------------------------------------------------------------------
# Sample files
# ----------------------------------------------------------------------------
def write(samples, path):
    """Writes the samples as a numpy .npz file, whole or not at all."""
    if samples.unseen_frequencies is None or samples.unseen_admittance is None:
        raise VulpineError(f"{path}: {samples.net} has no unseen samples to write")
    buffer = io.BytesIO()
    np.savez(buffer, net=np.array(samples.net), ports=np.array(samples.ports),
             frequencies=np.asarray(samples.frequencies, dtype=float),
             admittance=np.asarray(samples.admittance, dtype=complex), dc=np.asarray(samples.dc, dtype=float),
             held=np.asarray(samples.held, dtype=bool), source=np.array(samples.source),
             unseen_frequencies=np.asarray(samples.unseen_frequencies, dtype=float),
             unseen_admittance=np.asarray(samples.unseen_admittance, dtype=complex))
    return files.publish(path, buffer.getvalue())


def read(path):
    """Samples from a .npz file that write() wrote, checked for arrays, shapes and finite values."""
    path = Path(path)
    if not path.is_file():
        raise VulpineError(f"{path}: admittance samples not found")
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {key: archive[key] for key in archive.files}
    except Exception as error:
        raise VulpineError(f"{path}: not a numpy archive of admittance samples ({error})") from None
    missing = [key for key in ARRAYS if key not in arrays]
    if missing:
        raise VulpineError(f"{path}: no array {', '.join(missing)}")
    if any(key not in arrays for key in UNSEEN_ARRAYS):
        raise VulpineError(f"{path}: no unseen samples; `make sweep` sweeps it again")

    name, ports = arrays["net"], arrays["ports"]
    frequencies, admittance = arrays["frequencies"], arrays["admittance"]
    if name.shape != () or name.dtype.kind != "U":
        raise VulpineError(f"{path}: net is not one name")
    if ports.ndim != 1 or ports.size == 0 or ports.dtype.kind != "U":
        raise VulpineError(f"{path}: ports are not a list of names")
    count, size = frequencies.size, ports.size
    expected = {"frequencies": ((count,), "f", count), "admittance": ((count, size, size), "c", count),
                "dc": ((size, size), "f", count), "held": ((count,), "b", count),
                "unseen_frequencies": ((UNSEEN_COUNT,), "f", UNSEEN_COUNT),
                "unseen_admittance": ((UNSEEN_COUNT, size, size), "c", UNSEEN_COUNT)}
    for key, (shape, kind, points) in expected.items():
        if arrays[key].shape != shape or arrays[key].dtype.kind != kind:
            raise VulpineError(f"{path}: {key} has shape {arrays[key].shape} and type {arrays[key].dtype}, "
                               f"where {points} frequencies and {size} ports need {shape} of kind {kind!r}")
        if not np.all(np.isfinite(arrays[key])):
            raise VulpineError(f"{path}: {key} holds a value that is not finite")
    if count == 0 or frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise VulpineError(f"{path}: frequencies are not positive and rising")
    if arrays["source"].shape != () or arrays["source"].dtype.kind != "U":
        raise VulpineError(f"{path}: source is not one SHA-256")

    # The sweep's own grid, mask and symmetry
    check_frequencies(frequencies, str(path))
    if not np.array_equal(arrays["held"], held(count)):
        raise VulpineError(f"{path}: the held-back points are not every {HELD}th from the third")
    check_reciprocity(admittance, str(path))
    if not np.array_equal(arrays["dc"], arrays["dc"].T):
        raise VulpineError(f"{path}: the DC admittance is not symmetric")

    # The unseen set of this release and its symmetry
    check_unseen(arrays["unseen_frequencies"], f"{path} (unseen set)")
    check_reciprocity(arrays["unseen_admittance"], f"{path} (unseen set)")
    return Samples(str(name), tuple(str(port) for port in ports), frequencies, admittance, arrays["dc"],
                   arrays["held"], str(arrays["source"]), arrays["unseen_frequencies"], arrays["unseen_admittance"])


# ----------------------------------------------------------------------------
# Line sets
# ----------------------------------------------------------------------------
def folder(corner, root="."):
    return Path(root) / "build" / "yparams" / corner


def source_path(corner, name, root="."):
    return Path(root) / "build" / "extracted" / corner / f"{name}.spice"


def fingerprint(path):
    """SHA-256 of a file, which ties samples to the subcircuit that they were swept from."""
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def _net(batch):
    """Sweeps one net and publishes its .npz and Touchstone files; any failure ends as one error that names the net."""
    ladder, corner, style, root, source = batch
    try:
        target = folder(corner, root)
        samples = sweep(ladder, corner, target / "runs" / ladder.name, style, source)
        write(samples, target / f"{ladder.name}.npz")
        files.publish(target / f"{ladder.name}.y{len(samples.ports)}p", touchstone.write(samples))
    except VulpineError:
        raise
    except Exception as error:
        raise VulpineError(f"{net(ladder.name, corner)}: admittance sweep failed ({type(error).__name__}: "
                           f"{error})") from None
    return samples


def run(kit, corners, sets, root=".", executor=None):
    """Sweeps every line set at every corner, one batch a net; {net: Samples}."""
    started = time.monotonic()
    batches = []
    for corner in corners:
        style = kit.corner(corner).rc_style
        for line_set in sets:
            path = source_path(corner, line_set.name, root)
            if not path.is_file():
                raise VulpineError(f"{path}: no subcircuit of {line_set.name} at {corner}; `make lines` writes it")
            ladder = subcircuit.read(path.read_text(), str(path))
            if ladder.name != line_set.name.lower():
                raise VulpineError(f"{path}: subcircuit {ladder.name} where {line_set.name} is expected")
            batches.append((ladder, corner, style, str(root), fingerprint(path)))
        folder(corner, root).mkdir(parents=True, exist_ok=True)

    results = executors.run_all(_net, batches, executor, title="yparams: admittance sweep", started=started)
    return {samples.net: samples for samples in results}
