# ----------------------------------------------------------------------------
# vectfit_speed.py  fast Vector Fitting against plain and scikit-rf
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import os
import sys
import time
import warnings
from pathlib import Path

import numpy as np

from vulpine import VulpineError
from vulpine.extract import ladder as ladders, lines, subcircuit
from vulpine.fit import model as models
from vulpine.fit import vectfit
from vulpine.sim import admittance as admittances

CORNER = "tt"
SOURCE = "met1_3x1000_s1"

# Bus case: every sixth point, 0.3 decade apart, in the fit
BUS_LINES       = 24
BUS_SECTIONS    = 8
BUS_STRIDE      = 6
BUS_ORDER       = 8
BUS_RELOCATIONS = 3

# Line-set case, with the sweep's own held-out points
# Thirteen relocations are the most that vector_fit's own rule needed at
# order 12 on this set, fast on the upper triangle.
SET_ORDER       = 12
SET_RELOCATIONS = 13

# Targets: fast at least this many times faster
TARGET_PLAIN = 60
TARGET_SKRF  = 3

# Best of REPEATS runs, for every fit that takes under CHEAP seconds
REPEATS = 3
CHEAP   = 10.0

# Held-out errors that differ by no more than this share count as equal
EQUAL = 1e-6

# Weightings
# Magnitude is the fit's own weighting of every sample in both solves. Norm is
# scikit-rf's, one weight an element in the relocation and none in the residues.
MAGNITUDE = "magnitude"
NORM      = "norm"

# The plain solve holds between two and three copies of its matrix at its
# peak (1.17 GB of memory for a 0.485 GB matrix of 400 elements).
COPIES = 3


@dataclasses.dataclass
class Row:
    case:        str
    method:      str
    elements:    int
    weighting:   str = MAGNITUDE
    poles:       int = 0
    relocations: int = 0
    seconds:     float = float("nan")
    moved:       float = float("nan")
    worst:       float = float("nan")
    rms:         float = float("nan")
    failure:     str = ""


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
def bus_ladder(figures, count, sections):
    """Ladder of a bus of count lines, each inner line the middle line of a three-line set."""
    edge, middle = figures.line_set.lines[:2]
    source = figures.line_set
    line_set = lines.LineSet(f"{source.layer}_{count}x{source.length:g}_s{source.factor}", source.layer, count,
                             source.length, source.width, source.spacing, source.factor)
    outer = (line_set.lines[0], line_set.lines[-1])
    ground = {line: figures.ground[edge if line in outer else middle] for line in line_set.lines}
    bus = lines.Figures(line_set, figures.corner, figures.style,
                        dict.fromkeys(line_set.lines, figures.resistance[middle]),
                        dict.fromkeys(line_set.lines, figures.network[middle]), ground,
                        dict.fromkeys(line_set.pairs, figures.coupling[(edge, middle)]))
    return ladders.build(bus, sections)


def fit_points(count, stride):
    """Mask of every stride-th point from the first, which must also take the last."""
    if count < 2 or (count - 1) % stride:
        raise VulpineError(f"every {stride}th of {count} points does not end on the last point")
    return np.arange(count) % stride == 0


def elements(admittance, upper):
    """One row a matrix element: the upper triangle, or every element in row order as scikit-rf takes them."""
    size = admittance.shape[-1]
    rows, columns = np.triu_indices(size) if upper else np.unravel_index(np.arange(size * size), (size, size))
    return admittance[:, rows, columns].T


# ----------------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------------
def weights(responses):
    """The fit's own weights of section 6.3 of the datasheet, one row an element."""
    return models.weights(np.asarray(responses).T, "bench").T


def norm_weights(responses):
    """scikit-rf's relocation weight of each element, the square root of its norm over the points, on every point."""
    responses = np.asarray(responses)
    if responses.ndim != 2 or not np.all(np.isfinite(responses)):
        raise VulpineError(f"responses of shape {responses.shape} are not one finite row an element")
    root = np.sqrt(np.linalg.norm(responses, axis=1))
    return np.repeat(root[:, None], responses.shape[1], axis=1)


# ----------------------------------------------------------------------------
# Error measure
# ----------------------------------------------------------------------------
def peaks(responses):
    """Largest magnitude of each element over the sweep."""
    responses = np.asarray(responses)
    if responses.ndim != 2 or not np.all(np.isfinite(responses)):
        raise VulpineError(f"responses of shape {responses.shape} are not one finite row an element")
    peak = np.abs(responses).max(axis=1)
    if np.any(peak == 0):
        raise VulpineError(f"element {np.flatnonzero(peak == 0)[0] + 1} is zero at every frequency, so it has no peak")
    return peak


def held_error(model, data, peak):
    """(largest, RMS) of |model - data| over the element's peak, over every held-out point and element."""
    if model.shape != data.shape or data.ndim != 2 or peak.shape != data.shape[:1]:
        raise VulpineError(f"model {model.shape}, data {data.shape} and peaks {peak.shape} do not agree")
    error = np.abs(model - data) / peak[:, None]
    if not np.all(np.isfinite(error)):
        raise VulpineError("a held-out error is not finite")
    return float(error.max()), float(np.sqrt(np.mean(error ** 2)))


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def relocated(frequencies, responses, weigh, order, relocations, formulation):
    """(Fit, seconds) of a proper fit after exactly this many relocations, scaled and started as vector_fit does.

    vector_fit stops when its poles settle or its error stops falling, so
    a fixed count runs through relocate here. weigh
    gives the relocation's and the residue solve's weights of the responses
    inside the timed span, as scikit-rf weighs inside its own.
    """
    started = time.perf_counter()
    weight, residue_weight = weigh(responses)
    unit = 2 * np.pi * np.sqrt(frequencies.min() * frequencies.max())
    s = 2j * np.pi * frequencies / unit
    poles, moved = vectfit.starting_poles(order, frequencies) / unit, np.inf
    for _ in range(relocations):
        new = vectfit.relocate(s, poles, responses, weight, True, False, formulation)
        poles, moved = new, vectfit.movement(poles, new)
    values, constant, proportional = vectfit.solve_residues(s, poles, responses, residue_weight, None, True, False)
    fit = vectfit.Fit(poles * unit, vectfit.residues_from(poles, values).T * unit, constant, proportional / unit,
                      None, relocations, moved)
    return fit, time.perf_counter() - started


def skrf_fit(frequencies, admittance, order, relocations):
    """(Fit, seconds) of scikit-rf's VectorFitting on every element of Y, from vectfit's starting poles.

    Y goes in as the network's s array and is fitted as it is stored: asked
    for Y, VectorFitting would convert S back to Y inside its fit. A max_tol
    of 0 is never reached, so its loop runs max_iterations relocations. The
    seconds are its own perf_counter span, which ends before the passivity
    check that follows the fit.
    """
    import skrf
    from skrf.vectorFitting import VectorFitting

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=admittance, z0=50)
    fitting = VectorFitting(network)
    fitting.poles = vectfit.starting_poles(order, frequencies)
    fitting.max_iterations, fitting.max_tol = relocations, 0.0
    with warnings.catch_warnings():
        warnings.filterwarnings("ignore", message="Vector Fitting: The pole relocation process")
        warnings.filterwarnings("ignore", message="The fitted network is passive")
        fitting.vector_fit(n_poles_real=0, n_poles_cmplx=order // 2, init_pole_spacing="custom", parameter_type="s",
                           fit_constant=True, fit_proportional=False, enforce_dc=False)
    fit = vectfit.Fit(fitting.poles, fitting.residues.T, fitting.constant_coeff, fitting.proportional_coeff, None,
                      len(fitting.delta_max_history), float(fitting.delta_max_history[-1]))
    return fit, fitting.wall_clock_time


def best_of(fit, repeats):
    """(Fit, least seconds) of fit(), run again up to repeats times while a run takes under CHEAP seconds."""
    found, best = None, np.inf
    for _ in range(repeats):
        found, seconds = fit()
        best = min(best, seconds)
        if seconds >= CHEAP:
            break
    return found, best


def plain_bytes(count, samples, order):
    """Size of plain Vector Fitting's matrix for a proper fit, with its non-triviality row and right-hand side."""
    return (count * 2 * samples + 1) * (count * (order + 1) + order + 2) * 8


def available_bytes(meminfo="/proc/meminfo"):
    for row in Path(meminfo).read_text().splitlines():
        fields = row.split()
        if fields[:1] == ["MemAvailable:"] and len(fields) == 3 and fields[2] == "kB" and fields[1].isdigit():
            return int(fields[1]) * 1024
    raise VulpineError(f"{meminfo}: no MemAvailable line in kB")


def room_for_plain(count, samples, order, available):
    needed = COPIES * plain_bytes(count, samples, order)
    if needed > available:
        raise VulpineError(f"plain Vector Fitting of {count} elements needs about {needed / 1e9:.1f} GB, "
                           f"{available / 1e9:.1f} GB are available")


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def weighing(data, fitted, weighting):
    """The relocation's and residue solve's weights of the fitted responses in one weighting."""
    if weighting == MAGNITUDE:
        whole = weights(data)[:, fitted]
        return lambda responses: (whole, whole)
    if weighting == NORM:
        return lambda responses: (norm_weights(responses), np.ones(responses.shape))
    raise VulpineError(f"no weighting {weighting!r}")


def compare(case, frequencies, admittance, fitted, held, order, relocations, repeats=REPEATS, plain=True):
    """Rows of fast and plain on the upper triangle and of fast and scikit-rf on every element.

    Fast and plain both take the fit's own weighting. Against scikit-rf the
    fast fit takes scikit-rf's weighting, so the two solve the same problem.
    """
    fit_frequencies, held_frequencies = frequencies[fitted], frequencies[held]
    runs = [("fast", True, MAGNITUDE), ("plain", True, MAGNITUDE)] if plain else [("fast", True, MAGNITUDE)]
    rows = []
    for method, upper, weighting in runs + [("fast", False, NORM), ("scikit-rf", False, NORM)]:
        data = elements(admittance, upper)
        row = Row(case, method, len(data), weighting)
        try:
            if method == "scikit-rf":
                fit, seconds = best_of(lambda: skrf_fit(fit_frequencies, admittance[fitted], order, relocations),
                                       repeats)
            else:
                if method == "plain":
                    room_for_plain(len(data), fit_frequencies.size, order, available_bytes())
                weigh = weighing(data, fitted, weighting)
                fit, seconds = best_of(lambda: relocated(fit_frequencies, data[:, fitted], weigh, order, relocations,
                                                         method), repeats)
            row.poles, row.relocations = len(vectfit.expand(fit.poles)[0]), fit.iterations
            row.seconds, row.moved = seconds, fit.movement
            row.worst, row.rms = held_error(vectfit.response(fit, held_frequencies), data[:, held], peaks(data))
        except Exception as error:
            row.failure = f"{type(error).__name__}: {error}"
        rows.append(row)
        print(f"{case} {method} on {row.elements} elements, {weighting} weighting: "
              f"{row.failure or f'{row.seconds:.4g} s, held-out error over peak {row.worst:.3e}'}", flush=True)
    return rows


def fast_of(rows, row):
    """The fast row of the same case on the same elements in the same weighting."""
    for other in rows:
        if (other.case, other.method, other.elements, other.weighting) == \
                (row.case, "fast", row.elements, row.weighting):
            return other
    raise VulpineError(f"{row.case}: no fast fit of {row.elements} elements in {row.weighting} weighting "
                       f"to set {row.method} against")


def no_worse(fast, other):
    """The fast fit's largest held-out error over peak is at most the other's, or equal within EQUAL."""
    return fast.worst <= other.worst * (1 + EQUAL)


def verdicts(rows):
    """[(text, met)] of the speed targets, each with the held-out errors behind it."""
    found = []
    for row in rows:
        if row.method == "fast":
            continue
        fast = fast_of(rows, row)
        target = TARGET_PLAIN if row.method == "plain" else TARGET_SKRF
        both = f"both in {row.weighting} weighting"
        if fast.failure or row.failure:
            found.append((f"{row.case}: fast against {row.method} on {row.elements} elements, {both}, "
                          f"target {target}x, not measured: a fit failed", False))
            continue
        ratio = row.seconds / fast.seconds
        equal = no_worse(fast, row)
        found.append((f"{row.case}: fast {ratio:.1f}x as fast as {row.method} on {row.elements} elements, {both}, "
                      f"target {target}x, largest held-out error over peak {fast.worst:.3e} against "
                      f"{row.worst:.3e}, {'equal or better' if equal else 'worse'}", ratio >= target and equal))
    return found


def table(rows):
    text = [f"{'case':8s} {'method':10s} {'weighting':10s} {'elements':>8s} {'poles':>5s} {'reloc':>5s} "
            f"{'seconds':>10s} {'last move':>10s} {'max/peak':>10s} {'RMS/peak':>10s} {'vs fast':>8s}"]
    for row in rows:
        if row.failure:
            text.append(f"{row.case:8s} {row.method:10s} {row.weighting:10s} {row.elements:8d} "
                        f"failed: {row.failure}")
            continue
        fast = fast_of(rows, row)
        ratio = f"{row.seconds / fast.seconds:.1f}x" if row.method != "fast" and not fast.failure else ""
        text.append(f"{row.case:8s} {row.method:10s} {row.weighting:10s} {row.elements:8d} {row.poles:5d} "
                    f"{row.relocations:5d} {row.seconds:10.4f} {row.moved:10.2e} {row.worst:10.3e} {row.rms:10.3e} "
                    f"{ratio:>8s}")
    return "\n".join(text)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def one_thread():
    """Runs the bench again with one BLAS thread unless it has one already."""
    wanted = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"}
    if any(os.environ.get(name) != value for name, value in wanted.items()):
        os.execve(sys.executable, [sys.executable, *sys.argv], dict(os.environ, **wanted))


def main():
    parser = argparse.ArgumentParser(description="fast Vector Fitting against plain and scikit-rf on one core")
    parser.add_argument("--root", default=".")
    parser.add_argument("--no-plain-bus", action="store_true", help="leave out the plain fit of the bus")
    arguments = parser.parse_args()
    one_thread()

    started = time.perf_counter()
    root = Path(arguments.root)
    folder = root / "build" / "bench" / "vectfit_speed"
    figures = lines.read_figures(CORNER, SOURCE, root)
    bus = bus_ladder(figures, BUS_LINES, BUS_SECTIONS)
    source = root / "build" / "extracted" / CORNER / f"{SOURCE}.spice"
    if not source.is_file():
        raise SystemExit(f"{source}: no subcircuit of {SOURCE} at {CORNER}; `make lines` writes it")
    line_set = subcircuit.read(source.read_text(), str(source))

    # Sweeps
    bus_samples = admittances.sweep(bus, CORNER, folder / bus.name, figures.style)
    set_samples = admittances.sweep(line_set, CORNER, folder / line_set.name, figures.style)
    bus_fitted = fit_points(bus_samples.frequencies.size, BUS_STRIDE)

    rows = compare(f"{len(bus_samples.ports)}-port", bus_samples.frequencies, bus_samples.admittance, bus_fitted,
                   ~bus_fitted, BUS_ORDER, BUS_RELOCATIONS, plain=not arguments.no_plain_bus)
    rows += compare(f"{len(set_samples.ports)}-port", set_samples.frequencies, set_samples.admittance,
                    ~set_samples.held, set_samples.held, SET_ORDER, SET_RELOCATIONS)

    print(table(rows))
    print("magnitude weighting: every sample by its inverse magnitude, floored at a thousandth of its element's "
          "peak, in the relocation and the residue solve")
    print("norm weighting: each element by the square root of its norm over the fitted points in the relocation, "
          "residues solved unweighted, as scikit-rf weights")
    print("max/peak, RMS/peak: largest and RMS error of each element over its peak magnitude on the sweep, "
          "over every held-out point and element, a measure that neither fitter weights by")
    print("last move: largest relative pole movement of the last relocation; for scikit-rf its own measure, "
          "the relative change of the largest singular value")
    print()
    for text, met in verdicts(rows):
        print(f"{'met    ' if met else 'not met'}  {text}")
    print(f"\nwhole run {time.perf_counter() - started:.1f} s, one BLAS thread")
    if any(row.failure for row in rows):
        raise SystemExit(1)


if __name__ == "__main__":
    main()
