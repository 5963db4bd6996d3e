# ----------------------------------------------------------------------------
# model.py  fitted admittance models of the line sets
# ----------------------------------------------------------------------------
import dataclasses
import json
from pathlib import Path

import numpy as np

from .. import VulpineError, files
from . import vectfit

# ----------------------------------------------------------------------------
# Fit target and orders
# ----------------------------------------------------------------------------
# Largest weighted error of any element at any held-back frequency. A tenth of
# a percent keeps the fit's share of a crosstalk figure far below the bounds
# of 5% and 15 mV that the solver is held to.
TARGET = 1e-3

# Weight floor, a share of each element's peak over the sweep
FLOOR = 1e-3

ORDERS = tuple(range(2, 25, 2))


@dataclasses.dataclass
class Model:
    net:          str
    ports:        tuple
    order:        int
    poles:        np.ndarray       # compact: real poles and the upper member of each pair
    residues:     np.ndarray       # (poles, n, n), of the terms R s / (p (s - p))
    dc:           np.ndarray       # Y(0), held exactly
    proportional: np.ndarray       # e, symmetric and positive semidefinite
    iterations:   int
    movement:     float
    projected:    float            # most negative eigenvalue of e before projection, or 0

    @property
    def constant(self):
        """Y at infinity less s e, which the pole terms and Y(0) imply."""
        return self.dc + vectfit.at_infinity(self.poles, self.residues)


def weights(admittance, net="samples", ports=None):
    """Inverse magnitude of each element, floored at FLOOR of its peak over the sweep."""
    magnitude = np.abs(admittance)
    peak = magnitude.max(axis=0, keepdims=True)
    if np.any(peak == 0):
        place = np.argwhere(peak[0] == 0)[0]
        names = ports or [str(number + 1) for number in range(magnitude.shape[-1])]
        element = "/".join(names[index] for index in place)
        raise VulpineError(f"{net}: element {element} of the admittance is zero at every frequency, so it has "
                           f"no weight")
    return 1 / np.maximum(magnitude, FLOOR * peak)


def _elements(count):
    return np.triu_indices(count)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def fit(samples, order, constant=True, proportional=True, iterations=vectfit.ITERATIONS):
    """The model of one net at one order, fitted on the points not held back."""
    count = len(samples.ports)
    rows, columns = _elements(count)
    kept = ~np.asarray(samples.held, dtype=bool)
    responses = samples.admittance[:, rows, columns].T
    weight = weights(samples.admittance, samples.net, samples.ports)[:, rows, columns].T
    dc = np.asarray(samples.dc, dtype=float)[rows, columns]

    result = vectfit.vector_fit(samples.frequencies[kept], responses[:, kept], weight[:, kept], order, dc=dc,
                                constant=constant, proportional=proportional, net=samples.net,
                                iterations=iterations)
    proportional_matrix = _matrix(result.proportional, count)

    # e symmetric and positive semidefinite
    # A negative eigenvalue beyond rounding is cut to zero and the residues are
    # solved again with that e, so the model never holds a negative capacitance.
    projected = 0.0
    eigenvalues, vectors = np.linalg.eigh(proportional_matrix)
    if proportional and vectfit.negative(eigenvalues):
        projected = float(eigenvalues.min())
        proportional_matrix = (vectors * np.maximum(eigenvalues, 0)) @ vectors.T
        result.residues = vectfit.residues_at(samples.frequencies[kept], result.poles, responses[:, kept],
                                              weight[:, kept], dc, constant, True,
                                              proportional_matrix[rows, columns]).residues

    residues = np.stack([_matrix(row, count) for row in result.residues]) if len(result.poles) else \
        np.zeros((0, count, count), dtype=complex)
    return Model(samples.net, tuple(samples.ports), order, result.poles, residues, np.asarray(samples.dc, dtype=float),
                 proportional_matrix, result.iterations, result.movement, projected)


def _matrix(upper, count):
    rows, columns = _elements(count)
    matrix = np.zeros((count, count), dtype=np.asarray(upper).dtype)
    matrix[rows, columns] = upper
    matrix[columns, rows] = upper
    return matrix


def response(model, frequencies):
    """Y(jw) of the model, one n x n matrix a frequency."""
    terms = vectfit.Fit(model.poles, model.residues, None, model.proportional, model.dc, 0, 0.0)
    return np.moveaxis(vectfit.response(terms, frequencies), -1, 0)


def common_mode(model):
    """Largest current at DC out of a line whose two ends are both at 1 V, in S."""
    at_dc = response(model, [0.0])[0].real
    largest = 0.0
    for line in range(len(model.ports) // 2):
        both = np.zeros(len(model.ports))
        both[2 * line:2 * line + 2] = 1.0
        largest = max(largest, float(np.abs(at_dc @ both).max()))
    return largest


# ----------------------------------------------------------------------------
# Held-out error
# ----------------------------------------------------------------------------
def _worst(matrix):
    """Largest entry on or above the diagonal, and its row and column."""
    upper = np.where(np.triu(np.ones(matrix.shape, dtype=bool)), matrix, -np.inf)
    index = np.unravel_index(np.argmax(upper), upper.shape)
    return float(matrix[index]), (int(index[0]), int(index[1]))


@dataclasses.dataclass
class Errors:
    points:  np.ndarray            # (held points, n, n) weighted error
    rms:     np.ndarray            # (n, n)
    largest: np.ndarray            # (n, n)
    fitted:  np.ndarray            # (n, n) largest weighted error at the fitted points

    @property
    def worst(self):
        """Largest held-out error of any element, and that element's row and column."""
        return _worst(self.largest)

    @property
    def worst_fitted(self):
        """Largest error of any element at the fitted points, and that element's row and column."""
        return _worst(self.fitted)


def errors(model, samples):
    """Weighted error of every element at the held-back frequencies, and the largest at the fitted ones."""
    held = np.asarray(samples.held, dtype=bool)
    if not held.any() or held.all():
        raise VulpineError(f"{samples.net}: {'no' if not held.any() else 'every'} frequency is held back, so the "
                           f"fit has no held-out error")
    weight = weights(samples.admittance, samples.net, samples.ports)
    every = np.abs(response(model, samples.frequencies) - samples.admittance) * weight
    points = every[held]
    return Errors(points, np.sqrt(np.mean(points ** 2, axis=0)), points.max(axis=0), every[~held].max(axis=0))


def meets(error, target=None):
    """True when the held-out error is within the fit target."""
    target = TARGET if target is None else target
    if not np.isfinite(error):
        raise VulpineError(f"held-out error {error!r} is not a number")
    return error <= target


# ----------------------------------------------------------------------------
# Order
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Selection:
    net:    str
    model:  Model                  # the chosen order, the best tried when none meets, or None
    errors: Errors
    tried:  list                   # (order, largest held-out error or None, note)
    meets:  bool


def select(samples, orders=ORDERS, target=None):
    """The smallest order in the list whose error meets the target at the held-back and the fitted points.

    An order whose poles do not converge is noted and passed over. When no
    order meets the target the best converged one is kept and marked, and
    when none converges the selection holds no model.
    """
    tried, best = [], None
    for order in orders:
        try:
            model = fit(samples, order)
        except vectfit.NotConverged as error:
            tried.append((order, None, str(error)))
            continue
        found = errors(model, samples)
        largest = max(found.worst[0], found.worst_fitted[0])
        verdict = meets(found.worst[0], target) and meets(found.worst_fitted[0], target)
        tried.append((order, found.worst[0], "meets" if verdict else "misses"))
        if best is None or largest < best[2]:
            best = (model, found, largest)
        if verdict:
            return Selection(samples.net, model, found, tried, True)
    if best is None:
        return Selection(samples.net, None, None, tried, False)
    return Selection(samples.net, best[0], best[1], tried, False)


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------
def _complex(values):
    values = np.asarray(values)
    return {"real": values.real.tolist(), "imag": values.imag.tolist()}


def to_json(model):
    return {"net": model.net, "ports": list(model.ports), "order": model.order,
            "form": "Y(s) = Y(0) + sum R_k s / (p_k (s - p_k)) + s E, each complex pole with its conjugate",
            "poles": _complex(model.poles), "residues": _complex(model.residues), "dc": model.dc.tolist(),
            "proportional": model.proportional.tolist(), "constant": model.constant.tolist(),
            "iterations": model.iterations, "movement": model.movement, "projected": model.projected}


def write(model, path):
    files.publish(path, json.dumps(to_json(model), indent=1) + "\n")


def read(path):
    """A model that write() wrote, with every array checked for shape and finite values."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        if not isinstance(data["ports"], list):
            raise TypeError("ports are not a list")
        count = len(data["ports"])
        poles = np.array(data["poles"]["real"], dtype=float) + 1j * np.array(data["poles"]["imag"], dtype=float)
        residues = (np.array(data["residues"]["real"], dtype=float)
                    + 1j * np.array(data["residues"]["imag"], dtype=float)).reshape(len(poles), count, count)
        dc = np.array(data["dc"], dtype=float).reshape(count, count)
        proportional = np.array(data["proportional"], dtype=float).reshape(count, count)
        model = Model(str(data["net"]), tuple(data["ports"]), int(data["order"]), poles, residues, dc, proportional,
                      int(data["iterations"]), float(data["movement"]), float(data["projected"]))
    except FileNotFoundError:
        raise VulpineError(f"{path}: model file not found") from None
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise VulpineError(f"{path}: model does not read ({error!r})") from None
    check(model, path)
    return model


def check(model, where):
    """A model that the flow can use: finite, stable, symmetric, e positive semidefinite, poles as its order."""
    for name in ("poles", "residues", "dc", "proportional"):
        if not np.all(np.isfinite(getattr(model, name))):
            raise VulpineError(f"{where}: {name} hold a value that is not finite")
    if not all(isinstance(port, str) for port in model.ports) or len(model.ports) != model.dc.shape[0]:
        raise VulpineError(f"{where}: ports are not one name a row of Y(0)")
    if np.any(model.poles.imag < 0):
        raise VulpineError(f"{where}: a pole below the real axis; the file holds the upper member of each pair")
    if not np.all(model.poles.real < 0):
        raise VulpineError(f"{where}: a pole is not in the left half plane")
    if len(vectfit.expand(model.poles)[0]) != model.order:
        raise VulpineError(f"{where}: {len(vectfit.expand(model.poles)[0])} poles with their conjugates, where the "
                           f"order is {model.order}")
    for name, matrix in (("residues", model.residues), ("dc", model.dc), ("proportional", model.proportional)):
        if not np.array_equal(matrix, np.swapaxes(matrix, -1, -2)):
            raise VulpineError(f"{where}: {name} are not symmetric")
    eigenvalues = np.linalg.eigvalsh(model.proportional)
    if vectfit.negative(eigenvalues):
        raise VulpineError(f"{where}: e has a negative eigenvalue, {eigenvalues.min():.3e} F")
