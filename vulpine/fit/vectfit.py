# ----------------------------------------------------------------------------
# vectfit.py  relaxed fast Vector Fitting with common poles
# ----------------------------------------------------------------------------
import dataclasses

import numpy as np
import scipy.linalg
from scipy.optimize import linear_sum_assignment

from .. import VulpineError

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
ITERATIONS = 30        # pole relocations before a fit is not converged
MOVEMENT   = 1e-6      # largest relative pole movement of a settled fit
DAMPING    = 100       # starting poles: imaginary part over real part

# Stopped error
# The weighted fit error has stopped falling when STALL relocations in a row
# bring it no lower than (1 - FALL) times the least error before them. The
# surplus poles of an over-ordered fit wander with residues near zero, so
# their movement alone never settles.
STALL      = 3
FALL       = 1e-3

# Relaxed weighting function
# A constant term of sigma outside these bounds is replaced by the bound and
# the step solved again without relaxation, as vectfit3 does.
SIGMA_LOW  = 1e-18
SIGMA_HIGH = 1e18

# Share of the largest eigenvalue below which a negative eigenvalue of e is
# rounding and not a fault of the fit
ROUNDING = 1e-12


def negative(eigenvalues):
    """True when the least eigenvalue is negative beyond rounding."""
    eigenvalues = np.asarray(eigenvalues)
    return bool(eigenvalues.min() < -ROUNDING * max(abs(eigenvalues).max(), 1e-300))


class FitError(VulpineError):
    """A fit that gave no usable model."""


class NotConverged(FitError):
    """A fit that neither settled nor met its target, with its fit of least error."""

    def __init__(self, message, fit=None):
        super().__init__(message)
        self.fit = fit


@dataclasses.dataclass
class Fit:
    poles:        np.ndarray       # real poles and the upper member of each complex pair
    residues:     np.ndarray       # one row a compact pole, one column an element
    constant:     np.ndarray       # d of each element, the response at infinity less s e
    proportional: np.ndarray       # e of each element
    dc:           np.ndarray       # the response at s = 0 that the basis holds, or None
    iterations:   int
    movement:     float
    settled:      bool = True      # the poles stopped moving
    error:        float = np.nan   # largest weighted error at the fitted samples
    surplus:      tuple = ()       # compact poles whose terms stay below the target at every sample


# ----------------------------------------------------------------------------
# Poles
# ----------------------------------------------------------------------------
def starting_poles(count, frequencies):
    """Complex pairs with imaginary parts log-spaced over the band and real parts a hundredth of them.

    An odd count adds one real pole at the band's middle.
    """
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise FitError(f"a fit needs a whole number of poles of 1 or more, not {count!r}")
    low, high = 2 * np.pi * np.min(frequencies), 2 * np.pi * np.max(frequencies)
    poles = []
    if count % 2:
        poles.append(complex(-np.sqrt(low * high), 0.0))
    for imaginary in np.geomspace(low, high, count // 2) if count >= 2 else []:
        poles.append(complex(-imaginary / DAMPING, imaginary))
    return np.array(poles, dtype=complex)


def expand(poles):
    """Every pole of the model, each complex pole followed by its conjugate.

    Returns the poles and, for each, the index of its compact pole and its
    part: 0 for a real pole, 1 for the upper and 2 for the lower member of a pair.
    """
    every, owner, part = [], [], []
    for index, pole in enumerate(poles):
        if pole.imag == 0:
            every.append(pole)
            owner.append(index)
            part.append(0)
        else:
            every += [pole, np.conj(pole)]
            owner += [index, index]
            part += [1, 2]
    return np.array(every, dtype=complex), np.array(owner, dtype=int), np.array(part, dtype=int)


def compact(poles):
    """Real poles and the upper member of each complex pair, from a set closed under conjugation."""
    poles = np.asarray(poles, dtype=complex)
    real = poles[poles.imag == 0]
    upper = poles[poles.imag > 0]
    if np.count_nonzero(poles.imag < 0) != len(upper):
        raise FitError("the poles are not closed under conjugation")
    return np.concatenate([np.sort(real.real).astype(complex), upper[np.argsort(upper.imag)]])


def basis(s, poles, dc=False):
    """Real-coefficient basis of the pole terms at each s, one column a coefficient.

    A real pole gives 1/(s-p). A pair gives 1/(s-p) + 1/(s-p*) and
    j/(s-p) - j/(s-p*), whose coefficients c1 and c2 make the residue c1 + j c2.
    With dc each term is multiplied by s/p, so that it vanishes at s = 0.
    """
    every, owner, part = expand(poles)
    columns = []
    for pole, kind in zip(every, part):
        term = 1 / (s - pole)
        if dc:
            term = term * s / pole
        if kind == 0:
            columns.append(term)
        elif kind == 1:
            columns.append(term)
            columns.append(1j * term)
        else:
            columns[-2] = columns[-2] + term
            columns[-1] = columns[-1] - 1j * term
    return np.stack(columns, axis=-1) if columns else np.zeros((len(s), 0), dtype=complex)


def coefficients(poles):
    """Columns of basis() that belong to each compact pole, as (first, count)."""
    _, owner, part = expand(poles)
    spans, column = {}, 0
    for index, kind in zip(owner, part):
        if kind == 0:
            spans[index] = (column, 1)
            column += 1
        elif kind == 1:
            spans[index] = (column, 2)
            column += 2
    return spans, column


def residues_from(poles, values):
    """Complex residues of the compact poles from basis coefficients (last axis of values)."""
    spans, _ = coefficients(poles)
    result = np.zeros(values.shape[:-1] + (len(poles),), dtype=complex)
    for index, (first, count) in spans.items():
        result[..., index] = values[..., first] if count == 1 else values[..., first] + 1j * values[..., first + 1]
    return result


def realisation(poles):
    """Real state matrix and input vector of the basis, for the zeros of the weighting function."""
    spans, size = coefficients(poles)
    state, entry = np.zeros((size, size)), np.zeros(size)
    for index, (first, count) in spans.items():
        pole = poles[index]
        if count == 1:
            state[first, first] = pole.real
            entry[first] = 1.0
        else:
            state[first:first + 2, first:first + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            entry[first] = 2.0
    return state, entry


def movement(old, new):
    """Largest relative distance between the old and new poles, each new pole matched to one old pole."""
    old, new = expand(old)[0], expand(new)[0]
    if len(old) != len(new):
        return np.inf
    if not len(old):
        return 0.0
    cost = np.abs(new[:, None] - old[None, :]) / np.abs(old[None, :])
    rows, columns = linear_sum_assignment(cost)
    return float(cost[rows, columns].max())


# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------
def _stacked(matrix):
    """Real and imaginary parts of complex rows stacked along the row axis."""
    return np.concatenate([matrix.real, matrix.imag], axis=-2)


def _block(parts, count, samples):
    """Real least-squares block of every element, real rows over imaginary rows.

    Each part is a multiplier of each element's rows (count, samples), real or
    complex, and complex columns shared by every element (samples, k).
    """
    width = sum(columns.shape[1] for _, columns in parts)
    block = np.empty((count, 2 * samples, width))
    at = 0
    for multiplier, columns in parts:
        size = columns.shape[1]
        product = multiplier[:, :, None] * columns[None]
        block[:, :samples, at:at + size] = product.real
        block[:, samples:, at:at + size] = product.imag
        at += size
    return block


def _solve(augmented):
    """Least squares of each element's block, whose last column is the right-hand side.

    The columns are scaled to unit norm in place, and the right-hand side rides
    along through the QR, so Q is never formed.
    """
    width = augmented.shape[-1] - 1
    norms = np.linalg.norm(augmented[..., :width], axis=-2, keepdims=True)
    norms[norms == 0] = 1.0
    augmented[..., :width] /= norms
    if augmented.ndim == 2:
        r = scipy.linalg.qr(augmented, mode="r", overwrite_a=True, check_finite=False)[0]
    else:
        r = np.linalg.qr(augmented, mode="r")
    solution = np.linalg.solve(r[..., :width, :width], r[..., :width, width:])[..., 0]
    return solution / norms[..., 0, :]


def _lstsq(matrix, right):
    """Least squares with columns scaled to unit norm, batched over leading axes."""
    return _solve(np.concatenate([matrix, right[..., None]], axis=-1))


# ----------------------------------------------------------------------------
# Pole identification
# ----------------------------------------------------------------------------
def _numerator(s, terms, constant, proportional):
    columns = [terms]
    if constant:
        columns.append(np.ones((len(s), 1)))
    if proportional:
        columns.append(s[:, None])
    return np.concatenate(columns, axis=1)


def _sigma(s, terms, fixed):
    return terms if fixed is not None else np.concatenate([terms, np.ones((len(s), 1))], axis=1)


def _sigma_rows(s, terms, responses, weights, constant, proportional, fixed=None):
    """Rows of the weighting function's coefficients that each element's block leaves after QR.

    With fixed the weighting function's constant is held at that value and its
    column moves to the right-hand side, which comes back as the last column.
    """
    numerator = _numerator(s, terms, constant, proportional)
    sigma = _sigma(s, terms, fixed)
    kept, size = numerator.shape[1], sigma.shape[1]
    width = size + (fixed is not None)
    if 2 * len(s) < kept + width:
        raise FitError(f"{len(s)} samples are too few for {size} weighting coefficients "
                       f"and {kept} numerator coefficients")
    weighted = weights * responses
    parts = [(weights, numerator), (-weighted, sigma)]
    if fixed is not None:
        parts.append((fixed * weighted, np.ones((len(s), 1))))
    block = _block(parts, len(responses), len(s))

    # Each element's block is reduced alone, and only the rows that bear on the
    # weighting function's coefficients are kept, which is the fast step. The
    # raw QR holds R in the upper triangle of its transposed factor.
    packed = np.swapaxes(np.linalg.qr(block, mode="raw")[0], -1, -2)
    return np.triu(packed[:, kept:kept + size, kept:kept + width]).reshape(-1, width)


def _sigma_plain(s, terms, responses, weights, constant, proportional, relax, fixed=None):
    """The same system as one least-squares matrix that holds every element, as plain Vector Fitting sets it up.

    The matrix carries the relaxation row (when relax is given) and the
    right-hand side as its last column, and is laid out for LAPACK to
    overwrite, since it is the largest array of the fit.
    """
    numerator = _numerator(s, terms, constant, proportional)
    sigma = _sigma(s, terms, fixed)
    count, samples, kept, size = len(responses), len(s), numerator.shape[1], sigma.shape[1]
    rows = count * 2 * samples + (relax is not None)
    matrix = np.zeros((rows, count * kept + size + 1), order="F")
    for element in range(count):
        span = slice(element * 2 * samples, (element + 1) * 2 * samples)
        weight = weights[element][:, None]
        matrix[span, element * kept:(element + 1) * kept] = _stacked(weight * numerator)
        matrix[span, count * kept:count * kept + size] = _stacked(-weight * responses[element][:, None] * sigma)
        if fixed is not None:
            matrix[span, -1] = _stacked(fixed * weight * responses[element][:, None])[:, 0]
    if relax is not None:
        matrix[-1, count * kept:count * kept + size] = relax[:-1]
        matrix[-1, -1] = relax[-1]
    return matrix, count * kept


def relocate(s, poles, responses, weights, constant=True, proportional=False, formulation="fast"):
    """New poles from one relaxed pole identification step."""
    terms = basis(s, poles)
    scale = np.sqrt(np.sum(np.abs(weights * responses) ** 2)) / len(s)

    # Relaxed non-triviality row
    # The real part of the weighting function summed over the samples is held
    # at the sample count, which leaves its constant free.
    relax = scale * np.concatenate([terms.sum(axis=0).real, [len(s)]])
    target = scale * len(s)

    if formulation == "fast":
        rows = _sigma_rows(s, terms, responses, weights, constant, proportional)
        augmented = np.zeros((len(rows) + 1, rows.shape[1] + 1))
        augmented[:-1, :-1] = rows
        augmented[-1, :-1] = relax
        augmented[-1, -1] = target
        solution = _solve(augmented)
    elif formulation == "plain":
        matrix, kept = _sigma_plain(s, terms, responses, weights, constant, proportional, np.append(relax, target))
        solution = _solve(matrix)[kept:]
    else:
        raise FitError(f"no formulation {formulation!r}")
    weighting, constant_term = solution[:-1], solution[-1]

    # Constant of sigma out of bounds
    if not SIGMA_LOW <= abs(constant_term) <= SIGMA_HIGH:
        fixed = SIGMA_LOW if abs(constant_term) < SIGMA_LOW else SIGMA_HIGH
        fixed = fixed * (np.sign(constant_term) or 1.0)
        if formulation == "fast":
            weighting = _solve(_sigma_rows(s, terms, responses, weights, constant, proportional, fixed=fixed))
        else:
            matrix, kept = _sigma_plain(s, terms, responses, weights, constant, proportional, None, fixed=fixed)
            weighting = _solve(matrix)[kept:]
        constant_term = fixed

    state, entry = realisation(poles)
    zeros = np.linalg.eigvals(state - np.outer(entry, weighting) / constant_term)

    # Unstable poles flipped
    zeros = np.where(zeros.real > 0, -zeros.real + 1j * zeros.imag, zeros)
    return compact(zeros)


# ----------------------------------------------------------------------------
# Residues
# ----------------------------------------------------------------------------
def solve_residues(s, poles, responses, weights, dc=None, constant=True, proportional=True, fixed_proportional=None):
    """Basis coefficients, d and e of every element at fixed poles.

    With dc the pole terms are those of basis(dc=True), so the model holds dc
    at s = 0 exactly, and d is what the terms leave at infinity. Without
    constant d is zero, which with dc is an equality constraint on the terms.
    With fixed_proportional e is given and moves to the right-hand side.
    """
    count = len(responses)
    terms = basis(s, poles, dc=dc is not None)
    size = terms.shape[1]
    target = responses - (dc[:, None] if dc is not None else 0)
    columns = [terms]
    if dc is None and constant:
        columns.append(np.ones((len(s), 1)))
    if proportional and fixed_proportional is None:
        columns.append(s[:, None])
    if fixed_proportional is not None:
        target = target - fixed_proportional[:, None] * s[None, :]
    columns = np.concatenate(columns, axis=1)

    # No d with dc
    # The terms at infinity must cancel dc, so one coefficient per element is
    # eliminated through the constraint row.
    if dc is not None and not constant:
        matrix = columns[None] * weights[:, :, None]
        return _constrained(s, poles, matrix, target * weights, dc, size, fixed_proportional)

    solution = _solve(_block([(weights, columns), (weights * target, np.ones((len(s), 1)))], count, len(s)))
    values = solution[:, :size]
    rest = solution[:, size:]
    if dc is not None:
        d = dc + _at_infinity(poles, values)
    else:
        d = rest[:, 0] if constant else np.zeros(count)
        rest = rest[:, 1:] if constant else rest
    if fixed_proportional is not None:
        e = fixed_proportional
    else:
        e = rest[:, 0] if proportional else np.zeros(count)
    return values, d, e


def at_infinity(poles, residues):
    """Sum of R/p over every pole, each conjugate with its conjugate residue: the dc-basis terms at infinity.

    residues holds one compact pole a row; the sum keeps the other axes.
    """
    every, owner, part = expand(poles)
    total = np.zeros(np.shape(residues)[1:], dtype=complex)
    for pole, index, kind in zip(every, owner, part):
        total = total + (residues[index] if kind != 2 else np.conj(residues[index])) / pole
    return total.real


def _at_infinity(poles, values):
    """at_infinity() of the residues that basis coefficients give, one row an element."""
    return at_infinity(poles, residues_from(poles, values).T)


def _constrained(s, poles, matrix, right, dc, size, fixed_proportional):
    """Least squares with the dc-basis terms summing to -dc at infinity, by elimination of the null space."""
    count = len(matrix)
    probe = np.eye(size)
    row = np.array([_at_infinity(poles, probe[i:i + 1])[0] for i in range(size)])
    width = matrix.shape[2]
    constraint = np.concatenate([row, np.zeros(width - size)])
    q, _ = np.linalg.qr(constraint[:, None], mode="complete")
    particular_direction = q[:, 0] / (constraint @ q[:, 0])
    null = q[:, 1:]
    values = np.zeros((count, width))
    for element in range(count):
        particular = -dc[element] * particular_direction
        stacked = _stacked(matrix[element])
        residual = _stacked(right[element][:, None])[:, 0] - stacked @ particular
        step = _lstsq(stacked @ null, residual)
        values[element] = particular + null @ step
    e = fixed_proportional if fixed_proportional is not None else (
        values[:, size] if width > size else np.zeros(count))
    return values[:, :size], np.zeros(count), e


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def vector_fit(frequencies, responses, weights, order, dc=None, constant=True, proportional=True, net="",
               poles=None, iterations=ITERATIONS, formulation="fast", target=None):
    """Common poles and the residues, d and e of every element.

    frequencies in Hz, responses and weights one row an element. Relocation
    stops when the poles settle, when the weighted error has stopped
    falling, or after the last relocation. A fit whose poles did not settle
    is returned, with its least error and its surplus poles, when that error
    meets the target, and raises NotConverged naming the net otherwise.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    responses = np.atleast_2d(np.asarray(responses, dtype=complex))
    weights = np.atleast_2d(np.asarray(weights, dtype=float))
    if responses.shape != weights.shape or responses.shape[1] != len(frequencies):
        raise FitError(f"{net}: responses {responses.shape}, weights {weights.shape} and "
                       f"{len(frequencies)} frequencies do not agree")
    if not (np.all(np.isfinite(responses)) and np.all(np.isfinite(weights)) and np.all(frequencies > 0)):
        raise FitError(f"{net}: a response, weight or frequency is not finite and positive")

    # Frequency scale
    # Poles and s are held in units of the band's geometric middle, so the
    # basis columns stay near one.
    unit = 2 * np.pi * np.sqrt(frequencies.min() * frequencies.max())
    s = 2j * np.pi * frequencies / unit
    if poles is None:
        current = starting_poles(order, frequencies) / unit
    else:
        given = np.atleast_1d(np.asarray(poles, dtype=complex))
        if not np.all(np.isfinite(given)) or np.any(given == 0) or np.any(given.imag < 0):
            raise FitError(f"{net}: starting poles must be finite and non-zero, each pair given by its upper member")
        current = given / unit

    # Relocations
    history, best = [], None
    for done in range(1, iterations + 1):
        new = relocate(s, current, responses, weights, constant or dc is not None, proportional, formulation)
        moved = movement(current, new)
        current = new
        fit = residues_at(frequencies, current * unit, responses, weights, dc, constant, proportional, done=done,
                          moved=moved)
        fit.error = fit_error(fit, frequencies, responses, weights)
        history.append(fit.error)
        if best is None or fit.error < best.error:
            best = fit
        if moved < MOVEMENT:
            fit.surplus = surplus(fit, frequencies, weights, target)
            return fit
        if stalled(history):
            break

    # Not settled
    best.settled = False
    if target is not None and best.error <= target:
        best.surplus = surplus(best, frequencies, weights, target)
        return best
    why = "its error stopped falling" if stalled(history) else f"{iterations} relocations"
    against = f", and its least error of {best.error:.3g} misses the target of {target:g}" if target is not None else ""
    raise NotConverged(f"{net}: the poles still moved by {moved:.3g} of their size after {why} at order {order}, "
                       f"against {MOVEMENT:g}{against}", best)


def stalled(history, stall=STALL, fall=FALL):
    """True when the last stall errors are none below (1 - fall) times the least error before them."""
    if len(history) <= stall:
        return False
    return min(history[-stall:]) >= (1 - fall) * min(history[:-stall])


def fit_error(fit, frequencies, responses, weights):
    """Largest weighted error of any element at any sample."""
    error = np.abs(response(fit, frequencies) - responses) * weights
    if not np.all(np.isfinite(error)):
        raise FitError("a fit error is not finite")
    return float(error.max())


def surplus(fit, frequencies, weights, target):
    """Compact poles whose weighted terms, with their conjugates, stay below the target at every sample.

    Such a pole holds nothing that the data hold, and a fit of more poles than
    the data determine carries one for each pole too many.
    """
    if target is None:
        return ()
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    every, owner, part = expand(fit.poles)
    size = np.zeros((len(fit.poles), np.shape(weights)[0], len(s)), dtype=complex)
    for pole, index, kind in zip(every, owner, part):
        residue = fit.residues[index] if kind != 2 else np.conj(fit.residues[index])
        term = s / (pole * (s - pole)) if fit.dc is not None else 1 / (s - pole)
        size[index] += np.reshape(residue, (-1, 1)) * term
    largest = (np.abs(size) * weights[None]).max(axis=(1, 2))
    return tuple(int(index) for index in np.flatnonzero(largest < target))


def residues_at(frequencies, poles, responses, weights, dc=None, constant=True, proportional=True,
                fixed_proportional=None, done=0, moved=0.0):
    """The Fit of solve_residues() at given poles, in the frequency units of vector_fit()."""
    frequencies = np.asarray(frequencies, dtype=float)
    unit = 2 * np.pi * np.sqrt(frequencies.min() * frequencies.max())
    s = 2j * np.pi * frequencies / unit
    dc = None if dc is None else np.asarray(dc, dtype=float)
    fixed = None if fixed_proportional is None else np.asarray(fixed_proportional, dtype=float) * unit
    poles = np.asarray(poles, dtype=complex) / unit
    values, d, e = solve_residues(s, poles, responses, weights, dc, constant, proportional, fixed)
    return Fit(poles * unit, residues_from(poles, values).T * unit, d, e / unit, dc, done, moved)


def response(fit, frequencies):
    """The model of every element at the frequencies, one row an element.

    The residues may carry more axes after the pole axis, such as the rows
    and columns of a matrix, and the result then carries them first.
    """
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    every, owner, part = expand(fit.poles)
    base = np.asarray(fit.dc if fit.dc is not None else fit.constant)
    total = np.zeros(base.shape + (len(s),), dtype=complex)
    for pole, index, kind in zip(every, owner, part):
        residue = fit.residues[index] if kind != 2 else np.conj(fit.residues[index])
        term = s / (pole * (s - pole)) if fit.dc is not None else 1 / (s - pole)
        total += residue[..., None] * term
    return total + base[..., None] + np.asarray(fit.proportional)[..., None] * s
