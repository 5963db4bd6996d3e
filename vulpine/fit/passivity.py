# ----------------------------------------------------------------------------
# passivity.py  passivity check and enforcement of fitted models
# ----------------------------------------------------------------------------
import dataclasses

import numpy as np
import scipy.linalg
from scipy.optimize import brentq, minimize_scalar

from .. import VulpineError
from . import model as models
from . import vectfit

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
REFERENCE   = 50.0     # ohm, real reference at every port

# A singular value is a violation only above 1 + EXCEEDS. Rounding puts the
# common modes of floating lines within 2e-15 of 1 near DC, and a band that
# matters lies far above, so the tolerance sits between the two.
EXCEEDS     = 1e-12

# Share of the largest eigenvalue of Y(0) below which an eigenvalue is the
# common mode of a floating line
COMMON_MODE = 1e-12

# DC cluster
# The 2 L Hamiltonian eigenvalues of least magnitude, for L common modes,
# are the touching point at DC, and each must lie within DEFLATION of the
# largest eigenvalue's magnitude, and no further eigenvalue may. Rounding
# splits the cluster to at most 3.1e-8 of the largest over the 108 line-set
# models, and their nearest eigenvalue outside it lies at 3.3e-3, so the
# tolerance sits at the gap's geometric middle. A crossing inside it adds
# two eigenvalues to the cluster and fails, so it is never taken for the
# touching point.
DEFLATION   = 1e-5

# Share of the largest eigenvalue's magnitude within which a real part puts
# an eigenvalue on the imaginary axis. It is loose on purpose: a candidate
# crossing that is none only splits an interval, and every interval is
# judged by its singular values.
IMAGINARY   = 1e-6

# Share of a real pole's residue that its imaginary part may hold
CONJUGATE   = 1e-12

# Dense sweep: DC, then DENSITY points a decade from BELOW to ABOVE times
# the top fitted frequency
DENSITY     = 200
BELOW       = 1e-9
ABOVE       = 1e3

# Relative distance within which the two methods' band edges agree
AGREEMENT   = 1e-6

# Enforcement
# Each band's peak is brought to 1 - MARGIN, which leaves room for the
# second-order error of the linearised step. Moving a singular value by
# MARGIN takes a weighted change of the response of at least 2 MARGIN, a
# fiftieth of the fit target.
MARGIN      = 1e-5
ROUNDS      = 20

# Least diagonal of the reduced weighted basis, whose columns have unit
# norm, of a residue that the fitted points determine. It was 6.2e-6 or
# more over the 108 line-set models.
DETERMINED  = 1e-12

# Samples across a band before the bounded search for its peak
PEAK_POINTS = 33


class NotPassive(VulpineError):
    """A model that enforcement left with a band, with the check of its last round."""

    def __init__(self, message, check=None):
        super().__init__(message)
        self.check = check


@dataclasses.dataclass
class Band:
    low:   float                   # Hz, 0 for a band that starts at DC
    high:  float                   # Hz, inf for a band beyond the sweep
    peak:  float                   # Hz
    value: float                   # largest singular value at the peak


@dataclasses.dataclass
class Touching:
    modes:    int                  # common modes of Y(0), one a floating line
    deflated: np.ndarray           # the 2 modes Hamiltonian eigenvalues of least magnitude, rad/s
    scale:    float                # magnitude of the largest Hamiltonian eigenvalue, rad/s
    within:   float                # Hz, DEFLATION of the scale as a frequency
    at_dc:    float                # largest singular value of S(0)

    @property
    def share(self):
        """Largest deflated eigenvalue as a share of the largest eigenvalue."""
        return float(np.abs(self.deflated).max(initial=0.0) / self.scale)


@dataclasses.dataclass
class Check:
    net:         str
    stability:   float             # condition 1: largest real part of any pole, 1/s
    conjugacy:   float             # condition 2: largest imaginary share of a real pole's residue
    touching:    Touching
    hamiltonian: list              # condition 3: bands between the Hamiltonian's crossings
    sweep:       list              # condition 3: bands of the dense sweep
    largest:     float             # largest singular value over the sweep and the peaks
    frequency:   float             # Hz, where the largest lies
    agree:       bool              # both methods found the same bands

    @property
    def worst(self):
        """The band of either method with the highest peak, or None."""
        return max(self.hamiltonian + self.sweep, key=lambda band: band.value, default=None)

    @property
    def passive(self):
        return self.agree and not self.hamiltonian


@dataclasses.dataclass
class Enforcement:
    net:          str
    rounds:       int
    before:       Check
    after:        Check
    common_mode:  float            # S, largest current at DC out of a line at 1 V, of the enforced model
    added_held:   float            # largest weighted change of the response at the held-back points
    added_unseen: float            # and at the unseen points

    @property
    def largest(self):
        return self.after.largest


# ----------------------------------------------------------------------------
# Conditions 1 and 2, and e
# ----------------------------------------------------------------------------
def conditions(model):
    """Largest real part of any pole and largest imaginary share of a real pole's residue, after the e check.

    An unstable pole, a real pole whose residue is not real, a pole below the
    real axis, a value that is not finite, or an e that is not symmetric and
    positive semidefinite raises an error that names the net.
    """
    net, count = model.net, len(model.dc)
    for name in ("poles", "residues", "dc", "proportional"):
        if not np.all(np.isfinite(getattr(model, name))):
            raise VulpineError(f"{net}: {name} hold a value that is not finite")
    if model.residues.shape != (len(model.poles), count, count) or model.proportional.shape != (count, count):
        raise VulpineError(f"{net}: residues {model.residues.shape} and e {model.proportional.shape} do not fit "
                           f"{len(model.poles)} poles and {count} ports")

    # e on its own
    if not np.array_equal(model.proportional, model.proportional.T):
        raise VulpineError(f"{net}: e is not symmetric")
    eigenvalues = np.linalg.eigvalsh(model.proportional)
    if vectfit.negative(eigenvalues):
        raise VulpineError(f"{net}: e has a negative eigenvalue, {eigenvalues.min():.3e} F")

    # Stable poles
    if np.any(model.poles.imag < 0):
        raise VulpineError(f"{net}: a pole below the real axis; each pair is held by its upper member")
    stability = float(model.poles.real.max(initial=-np.inf))
    if stability >= 0:
        raise VulpineError(f"{net}: pole {model.poles[np.argmax(model.poles.real)]:.6g} is not in the left half "
                           f"plane")

    # Real impulse response
    conjugacy = 0.0
    for pole, residue in zip(model.poles, model.residues):
        size = np.abs(residue).max()
        if pole.imag == 0 and size > 0:
            conjugacy = max(conjugacy, float(np.abs(residue.imag).max() / size))
    if conjugacy > CONJUGATE:
        raise VulpineError(f"{net}: a real pole's residue has an imaginary part of {conjugacy:.3e} of its size, "
                           f"beyond {CONJUGATE:g}, so the impulse response is not real")
    return stability, conjugacy


# ----------------------------------------------------------------------------
# Realisation
# ----------------------------------------------------------------------------
def realise(model):
    """(A, B, C, D) of the proper part, Y(s) - s e = D + C (s I - A)^-1 B, after the e check.

    A real pole is the block p I, with B = I and C = R. A pair p = a + jb of
    residue Rr + j Ri is the block [[a I, b I], [-b I, a I]], with B = [2 I; 0]
    and C = [Rr, Ri].
    """
    conditions(model)
    return _realisation(model)


def _realisation(model):
    count = len(model.dc)
    sizes = [count if pole.imag == 0 else 2 * count for pole in model.poles]
    a, b, c = np.zeros((sum(sizes), sum(sizes))), np.zeros((sum(sizes), count)), np.zeros((count, sum(sizes)))
    identity = np.eye(count)
    at = 0
    for pole, residue, size in zip(model.poles, model.residues, sizes):
        block = slice(at, at + size)
        if pole.imag == 0:
            a[block, block] = pole.real * identity
            b[block] = identity
            c[:, block] = residue.real
        else:
            a[block, block] = np.block([[pole.real * identity, pole.imag * identity],
                                        [-pole.imag * identity, pole.real * identity]])
            b[at:at + count] = 2 * identity
            c[:, block] = np.hstack([residue.real, residue.imag])
        at += size
    return a, b, c, np.array(model.constant, dtype=float)


def scattering(a, b, c, d, reference=REFERENCE):
    """(As, Bs, Cs, Ds) of S = (I - Z0 Y)(I + Z0 Y)^-1, with a real reference of Z0 at every port."""
    count = len(d)
    inverse = np.linalg.inv(np.eye(count) + reference * d)
    return (a - reference * b @ inverse @ c, 2 * b @ inverse, -reference * inverse @ c,
            (np.eye(count) - reference * d) @ inverse)


def hamiltonian(a, b, c, d):
    """Hamiltonian matrix of a scattering realisation: its eigenvalue jw is where a singular value of S(jw) is 1."""
    r = d.T @ d - np.eye(len(d))
    q = d @ d.T - np.eye(len(d))
    br = np.linalg.solve(r, b.T).T
    return np.block([[a - br @ d.T @ c, -br @ b.T],
                     [c.T @ np.linalg.solve(q, c), -a.T + c.T @ d @ br.T]])


# ----------------------------------------------------------------------------
# DC cluster
# ----------------------------------------------------------------------------
def common_modes(model):
    """The number of eigenvalues of Y(0) within COMMON_MODE of its largest, one a floating line."""
    eigenvalues = np.abs(np.linalg.eigvalsh(model.dc))
    return int(np.count_nonzero(eigenvalues <= COMMON_MODE * max(eigenvalues.max(initial=0.0), 1e-300)))


def deflate(eigenvalues, modes, net):
    """The 2 modes eigenvalues of least magnitude, the others, and the largest magnitude.

    The deflated ones must all lie within DEFLATION of the largest magnitude
    and the others outside it, or the touching point at DC is not told apart
    from a crossing.
    """
    eigenvalues = np.asarray(eigenvalues)
    ranked = eigenvalues[np.argsort(np.abs(eigenvalues))]
    scale = float(np.abs(ranked[-1])) if len(ranked) else 0.0
    limit = DEFLATION * scale
    deflated, others = ranked[:2 * modes], ranked[2 * modes:]
    if len(deflated) < 2 * modes or np.any(np.abs(deflated) > limit):
        reach = np.abs(deflated).max(initial=0.0) / (scale or 1.0)
        raise VulpineError(f"{net}: the DC cluster of {modes} common modes needs {2 * modes} Hamiltonian "
                           f"eigenvalues within {DEFLATION:g} of the largest, but they reach {reach:.3e}")
    if len(others) and abs(others[0]) <= limit:
        raise VulpineError(f"{net}: a Hamiltonian eigenvalue beyond the {2 * modes} of the DC cluster lies at "
                           f"{abs(others[0]) / scale:.3e} of the largest, within {DEFLATION:g}, so a crossing is "
                           f"not told apart from the touching point")
    return deflated, others, scale


# ----------------------------------------------------------------------------
# Singular values
# ----------------------------------------------------------------------------
def scattering_matrix(model, frequencies, reference=REFERENCE):
    """S(jw) of the proper part, and (I + Z0 Y)^-1, one n x n matrix a frequency.

    The proper part is taken in the DC-exact basis and not as Y less s e,
    since s e outgrows Y far above the band and the difference would lose
    the digits that a singular value near 1 needs.
    """
    proper = vectfit.Fit(model.poles, model.residues, None, np.zeros_like(model.dc), model.dc, 0, 0.0)
    y = np.moveaxis(vectfit.response(proper, np.atleast_1d(frequencies)), -1, 0)
    identity = np.eye(len(model.dc))
    inverse = np.linalg.inv(identity + reference * y)
    return 2 * inverse - identity, inverse


def largest_singular_value(model, frequencies):
    return np.linalg.svd(scattering_matrix(model, frequencies)[0], compute_uv=False)[:, 0]


def _peak(model, low, high):
    """Frequency and value of the largest singular value between two frequencies, by samples then a bounded search."""
    grid = np.linspace(low, high, PEAK_POINTS)
    if low > 0:
        grid = np.union1d(grid, np.geomspace(low, high, PEAK_POINTS))
    values = largest_singular_value(model, grid)
    best = int(np.argmax(values))
    left, right = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    found = minimize_scalar(lambda f: -largest_singular_value(model, [f])[0], bounds=(left, right),
                            method="bounded", options={"xatol": 1e-12 * right})
    if -found.fun > values[best]:
        return float(found.x), float(-found.fun)
    return float(grid[best]), float(values[best])


def _edge(model, below, above):
    """Where the largest singular value crosses 1 between two frequencies."""
    return float(brentq(lambda f: largest_singular_value(model, [f])[0] - 1, below, above, xtol=1e-300,
                        rtol=1e-14))


# ----------------------------------------------------------------------------
# Condition 3, two methods
# ----------------------------------------------------------------------------
def crossings(eigenvalues, scale):
    """Frequencies in Hz of the eigenvalues in the upper half plane within IMAGINARY of the scale of the axis."""
    eigenvalues = np.asarray(eigenvalues)
    on_axis = eigenvalues[(np.abs(eigenvalues.real) <= IMAGINARY * scale) & (eigenvalues.imag > 0)]
    return np.unique(on_axis.imag / (2 * np.pi))


def _hamiltonian_bands(model, realisation, modes):
    """Bands between the crossings that the Hamiltonian's imaginary eigenvalues give, after the DC cluster."""
    eigenvalues = np.linalg.eigvals(hamiltonian(*scattering(*realisation)))
    deflated, others, scale = deflate(eigenvalues, modes, model.net)
    edges = np.concatenate([[0.0], crossings(others, scale)])

    # Each interval between crossings
    # Above the last crossing S stays below 1, as it is at infinity.
    lows, highs = edges[:-1], edges[1:]
    middles = np.where(lows > 0, np.sqrt(lows * highs), highs / 2)
    bands = []
    for low, high, value in zip(lows, highs, largest_singular_value(model, middles) if len(middles) else []):
        if value > 1:
            peak, top = _peak(model, low, high)
            if top > 1 + EXCEEDS:
                bands.append(Band(float(low), float(high), peak, top))
    return joined(bands), deflated, scale


def joined(bands):
    """Bands in rising order with those that share an edge, at a candidate crossing that is none, made one."""
    result = []
    for band in bands:
        if result and result[-1].high == band.low:
            last = result.pop()
            top = max(last, band, key=lambda one: one.value)
            band = Band(last.low, band.high, top.peak, top.value)
        result.append(band)
    return result


def sweep_frequencies(top):
    """DC, then DENSITY points a decade from BELOW to ABOVE times the top fitted frequency."""
    count = int(round(np.log10(ABOVE / BELOW) * DENSITY)) + 1
    return np.concatenate([[0.0], np.geomspace(BELOW * top, ABOVE * top, count)])


def _sweep_bands(model, frequencies, values):
    """Bands where the sampled largest singular value exceeds 1, with edges found between samples.

    Each edge is bracketed by the nearest sample at or below 1, so that a
    band's edges are where it crosses 1, as the Hamiltonian's are, and runs
    apart only by samples within rounding of 1 are one band.
    """
    above = np.flatnonzero(values > 1 + EXCEEDS)
    below = np.flatnonzero(values <= 1)
    brackets = sorted({(int(below[below < index].max(initial=-1)), int(below[below > index].min(initial=len(values))))
                       for index in above})
    bands = []
    for before, after in brackets:
        low = 0.0 if before < 0 else _edge(model, frequencies[before], frequencies[before + 1])
        high = np.inf if after == len(values) else _edge(model, frequencies[after - 1], frequencies[after])
        peak, value = _peak(model, low, min(high, frequencies[-1]))
        bands.append(Band(low, high, peak, value))
    return bands


def agree(model, first, second):
    """True when both methods give as many bands, edge for edge.

    Two edges agree within AGREEMENT of each other, or when both lie where
    the largest singular value is within EXCEEDS of 1: a band whose peak is
    that close to 1 crosses it so slowly that rounding alone moves its edges
    further apart than AGREEMENT.
    """
    def crossing(edge):
        return abs(largest_singular_value(model, [edge])[0] - 1) <= EXCEEDS

    def close(one, two):
        if not (np.isfinite(one) and np.isfinite(two)):
            return one == two
        return abs(one - two) <= AGREEMENT * max(one, two) or crossing(one) and crossing(two)
    return len(first) == len(second) and all(close(one.low, two.low) and close(one.high, two.high)
                                              for one, two in zip(first, second))


def check(model, top):
    """The three conditions, the touching point at DC and the bands of both methods; top is the top fitted frequency.

    An unstable pole, a real pole whose residue is not real, or an e with a
    negative eigenvalue raises, as does a constant term D whose D + D^T is
    not positive definite, since S at infinity then reaches 1 and the
    Hamiltonian test does not apply.
    """
    if not (np.isfinite(top) and top > 0):
        raise VulpineError(f"{model.net}: top fitted frequency {top!r} is not finite and positive")
    stability, conjugacy = conditions(model)
    realisation = _realisation(model)

    # Constant term
    constant = realisation[3]
    least = np.linalg.eigvalsh(constant + constant.T).min()
    if least <= 0:
        raise VulpineError(f"{model.net}: D + D^T has the eigenvalue {least:.3e} S, not positive, so S at infinity "
                           f"reaches 1 and the Hamiltonian test does not apply")

    # Hamiltonian
    modes = common_modes(model)
    by_hamiltonian, deflated, scale = _hamiltonian_bands(model, realisation, modes)

    # Dense sweep
    frequencies = sweep_frequencies(top)
    values = largest_singular_value(model, frequencies)
    by_sweep = _sweep_bands(model, frequencies, values)

    # Largest singular value
    best = int(np.argmax(values))
    frequency, value = _peak(model, frequencies[max(best - 1, 0)], frequencies[min(best + 1, len(values) - 1)])
    value, frequency = max([(value, frequency)] + [(band.value, band.peak) for band in by_hamiltonian + by_sweep])

    touching = Touching(modes, deflated, scale, DEFLATION * scale / (2 * np.pi), float(values[0]))
    return Check(model.net, stability, conjugacy, touching, by_hamiltonian, by_sweep, value, frequency,
                 agree(model, by_hamiltonian, by_sweep))


# ----------------------------------------------------------------------------
# Enforcement
# ----------------------------------------------------------------------------
def sensitivity(model, frequency):
    """Largest singular value of S at one frequency, and its derivative by each basis coefficient of each element.

    The elements are the upper triangle in the order of numpy's triu_indices
    and the coefficients those of the fit's DC-exact basis, one a real pole
    and two a pair. d sigma = Re(u^H dS v), dS = -2 (I + Z0 Y)^-1 Z0 dY (I + Z0 Y)^-1.
    """
    rows, columns = np.triu_indices(len(model.dc))
    s, inverse = scattering_matrix(model, [frequency])
    u, sigma, vh = np.linalg.svd(s[0])
    left = inverse[0].conj().T @ u[:, 0]
    right = inverse[0] @ vh[0].conj()
    weight = left.conj()[rows] * right[columns]
    weight = weight + np.where(rows != columns, left.conj()[columns] * right[rows], 0)
    terms = vectfit.basis(np.array([2j * np.pi * frequency]), model.poles, dc=True)[0]
    return float(sigma[0]), -2 * REFERENCE * (weight[:, None] * terms[None, :]).real


def moved(model, values):
    """The model with basis coefficients, one row an upper-triangle element, added to its residues.

    Each residue stays symmetric, a real pole's residue real, and a pair's
    conjugate member follows its stored one.
    """
    rows, columns = np.triu_indices(len(model.dc))
    change = vectfit.residues_from(model.poles, np.asarray(values, dtype=float)).T
    residues = np.zeros_like(model.residues)
    residues[:, rows, columns] = change
    residues[:, columns, rows] = change
    return dataclasses.replace(model, residues=model.residues + residues)


def _step(model, peaks, reduced):
    """The model moved by the least weighted change that brings the peaks to 1 - MARGIN."""
    factors, norms = reduced
    constraints, targets = [], []
    for frequency in peaks:
        sigma, gradient = sensitivity(model, frequency)
        constraints.append(gradient / norms)
        targets.append(1 - MARGIN - sigma)
    constraints = np.stack(constraints)

    # Least-norm step, in R x of each element
    elements = range(len(norms))
    whitened = np.concatenate([scipy.linalg.solve_triangular(factors[element], constraints[:, element].T,
                                                             trans="T").T for element in elements], axis=1)
    step = np.linalg.lstsq(whitened, np.array(targets), rcond=None)[0].reshape(norms.shape)
    return moved(model, np.stack([scipy.linalg.solve_triangular(factors[element], step[element])
                                  for element in elements]) / norms)


def enforce(model, samples, rounds=ROUNDS):
    """The model with its residues moved until no band remains, and the report; a model still not passive raises.

    Each round takes the least change of the response on the fitted points,
    weighted as the fit is, under linearised constraints at each band's peak.
    The DC-exact basis holds Y(0), and the poles and e are not moved. A step
    that leaves D + D^T not positive definite fails in the check after it.
    """
    net = model.net
    if samples.net != net or tuple(samples.ports) != tuple(model.ports):
        raise VulpineError(f"{net}: samples of {samples.net} with ports {tuple(samples.ports)} are not the "
                           f"model's")
    if samples.unseen_frequencies is None or samples.unseen_admittance is None:
        raise VulpineError(f"{net}: no unseen samples, so the error that enforcement adds is not known")
    held = np.asarray(samples.held, dtype=bool)
    kept = ~held
    top = float(samples.frequencies[kept].max())
    rows, columns = np.triu_indices(len(model.ports))

    # Weighted basis of the fitted points, reduced once
    # The columns are scaled to unit norm before the QR, as in the fit.
    weight = models.weights(samples.admittance, net, samples.ports)[kept][:, rows, columns].T
    terms = vectfit.basis(2j * np.pi * samples.frequencies[kept], model.poles, dc=True)
    blocks = weight[:, :, None] * terms[None]
    blocks = np.concatenate([blocks.real, blocks.imag], axis=1)
    norms = np.linalg.norm(blocks, axis=1)
    factors = np.linalg.qr(blocks / np.where(norms > 0, norms, 1.0)[:, None], mode="r")
    least = np.abs(np.diagonal(factors, axis1=1, axis2=2)).min()
    if least < DETERMINED:
        raise VulpineError(f"{net}: the fitted points do not determine every residue; the reduced basis has a "
                           f"diagonal of {least:.3e}, below {DETERMINED:g}")
    reduced = factors, norms

    # Rounds
    before = result = check(model, top)
    current, done = model, 0
    while not result.passive:
        if done == rounds:
            worst = result.worst
            why = (f"the worst band peaks at {worst.value:.9f} at {worst.peak:.4g} Hz" if worst else
                   "the Hamiltonian and the sweep do not agree")
            raise NotPassive(f"{net}: not passive after {rounds} rounds of enforcement; {why}", result)
        peaks = [band.peak for band in result.hamiltonian]
        peaks += [band.peak for band in result.sweep
                  if not any(other.low <= band.peak <= other.high for other in result.hamiltonian)]
        current = _step(current, peaks, reduced)
        done += 1
        result = check(current, top)

    # Added error
    peak = np.abs(samples.admittance).max(axis=0, keepdims=True)
    added = []
    for frequencies, admittance in ((samples.frequencies[held], samples.admittance[held]),
                                    (samples.unseen_frequencies, samples.unseen_admittance)):
        scale = 1 / np.maximum(np.abs(admittance), models.FLOOR * peak)
        change = np.abs(models.response(current, frequencies) - models.response(model, frequencies)) * scale
        added.append(float(change.max()))
    return current, Enforcement(net, done, before, result, models.common_mode(current), *added)
