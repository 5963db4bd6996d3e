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
# Largest weighted error of any element at any unseen frequency. A tenth of a
# percent keeps the fit's share of a crosstalk figure far below the bounds of
# 5% and 15 mV that the solver is held to.
TARGET = 1e-3

# The order is the smallest whose held-back and fitted errors meet this share
# of the target, which leaves the unseen set room.
CHOICE = 0.5

# Share of a model file's largest term within which its stored constant
# must agree with the one that its poles, residues and Y(0) give
ROUNDING = 1e-9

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
    settled:      bool = True      # the poles stopped moving
    surplus:      tuple = ()       # compact poles whose terms stay below the target at every fitted point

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
def fit(samples, order, constant=True, proportional=True, iterations=vectfit.ITERATIONS, target=None):
    """The model of one net at one order, fitted on the points not held back.

    A fit whose poles do not settle is kept when its error at the fitted
    points meets the target. e's semidefinite check runs on every fit, since
    a surplus pole above the band acts as a capacitance that trades with e.
    """
    target = TARGET if target is None else target
    count = len(samples.ports)
    rows, columns = _elements(count)
    kept = ~np.asarray(samples.held, dtype=bool)
    responses = samples.admittance[:, rows, columns].T
    weight = weights(samples.admittance, samples.net, samples.ports)[:, rows, columns].T
    dc = np.asarray(samples.dc, dtype=float)[rows, columns]

    result = vectfit.vector_fit(samples.frequencies[kept], responses[:, kept], weight[:, kept], order, dc=dc,
                                constant=constant, proportional=proportional, net=samples.net,
                                iterations=iterations, target=target)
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
        result.surplus = vectfit.surplus(result, samples.frequencies[kept], weight[:, kept], target)

    residues = np.stack([_matrix(row, count) for row in result.residues]) if len(result.poles) else \
        np.zeros((0, count, count), dtype=complex)
    return Model(samples.net, tuple(samples.ports), order, result.poles, residues, np.asarray(samples.dc, dtype=float),
                 proportional_matrix, result.iterations, result.movement, projected, result.settled, result.surplus)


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
    unseen:  np.ndarray            # (unseen points, n, n) weighted error

    @property
    def worst(self):
        """Largest held-out error of any element, and that element's row and column."""
        return _worst(self.largest)

    @property
    def worst_fitted(self):
        """Largest error of any element at the fitted points, and that element's row and column."""
        return _worst(self.fitted)

    @property
    def unseen_largest(self):
        return self.unseen.max(axis=0)

    @property
    def unseen_rms(self):
        return np.sqrt(np.mean(self.unseen ** 2, axis=0))

    @property
    def worst_unseen(self):
        """Largest error of any element at the unseen frequencies, and that element's row and column."""
        return _worst(self.unseen_largest)

    @property
    def worst_unseen_frequency(self):
        """The unseen point, by number, at which the largest error lies."""
        row, column = self.worst_unseen[1]
        return int(np.argmax(self.unseen[:, row, column]))


def errors(model, samples):
    """Weighted error of every element at the held-back and unseen frequencies, and the largest at the fitted ones.

    The unseen points take the weights of section 6.3 of the datasheet, each
    point's own magnitude floored at the share of the element's peak over the
    sweep.
    """
    held = np.asarray(samples.held, dtype=bool)
    if not held.any() or held.all():
        raise VulpineError(f"{samples.net}: {'no' if not held.any() else 'every'} frequency is held back, so the "
                           f"fit has no held-out error")
    if samples.unseen_frequencies is None or samples.unseen_admittance is None:
        raise VulpineError(f"{samples.net}: no unseen samples, so the fit has no verdict; `make sweep` sweeps them")
    weight = weights(samples.admittance, samples.net, samples.ports)
    every = np.abs(response(model, samples.frequencies) - samples.admittance) * weight
    points = every[held]
    peak = np.abs(samples.admittance).max(axis=0, keepdims=True)
    unseen_weight = 1 / np.maximum(np.abs(samples.unseen_admittance), FLOOR * peak)
    unseen = np.abs(response(model, samples.unseen_frequencies) - samples.unseen_admittance) * unseen_weight
    if not (np.all(np.isfinite(every)) and np.all(np.isfinite(unseen))):
        raise VulpineError(f"{samples.net}: a weighted error of the order {model.order} model is not finite")
    return Errors(points, np.sqrt(np.mean(points ** 2, axis=0)), points.max(axis=0), every[~held].max(axis=0), unseen)


def meets(error, target=None):
    """True when the error is within the target, the fit target by default."""
    target = TARGET if target is None else target
    if not np.isfinite(error):
        raise VulpineError(f"fit error {error!r} is not a number")
    return error <= target


# ----------------------------------------------------------------------------
# Order
# ----------------------------------------------------------------------------
@dataclasses.dataclass
class Selection:
    net:    str
    model:  Model                  # the chosen order, or None when no order converged
    errors: Errors
    tried:  list                   # (order, largest held-out error or None, note)
    meets:  bool                   # the verdict, on the unseen frequencies
    chosen: str = ""               # how the order was chosen


def select(samples, orders=ORDERS, target=None):
    """The smallest order in the list whose held-back and fitted errors meet CHOICE of the target, judged unseen.

    An order whose poles neither settle nor meet the target is noted and
    passed over. When no order meets CHOICE of the target the order with the
    least held-back or fitted error is taken. The verdict is the model's
    largest error at the unseen frequencies against the whole target, and
    when no order converged the selection holds no model.
    """
    target = TARGET if target is None else target
    tried, best = [], None
    for order in orders:
        try:
            model = fit(samples, order, target=target)
        except vectfit.NotConverged as error:
            tried.append((order, None, str(error)))
            continue
        found = errors(model, samples)
        largest = max(found.worst[0], found.worst_fitted[0])
        chosen = meets(largest, CHOICE * target)
        tried.append((order, found.worst[0], f"meets {CHOICE:g} of the target" if chosen else
                      f"misses {CHOICE:g} of the target"))
        if best is None or largest < best[2]:
            best = (model, found, largest)
        if chosen:
            return Selection(samples.net, model, found, tried, meets(found.worst_unseen[0], target),
                             f"the smallest order within {CHOICE:g} of the target")
    if best is None:
        return Selection(samples.net, None, None, tried, False, "no order converged")
    model, found, _ = best
    return Selection(samples.net, model, found, tried, meets(found.worst_unseen[0], target),
                     f"no order within {CHOICE:g} of the target, the order of least error")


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
            "iterations": model.iterations, "movement": model.movement, "projected": model.projected,
            "settled": model.settled, "surplus": list(model.surplus)}


def write(model, path):
    files.publish(path, json.dumps(to_json(model), indent=1) + "\n")


def read(path):
    """A model that write() wrote, with every array checked for shape and finite values.

    The stored constant must be the one that the poles, residues and Y(0)
    give, and the order and the counts whole numbers.
    """
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        if not isinstance(data["ports"], list):
            raise TypeError("ports are not a list")
        for key in ("order", "iterations"):
            if not _whole(data[key]):
                raise TypeError(f"{key} {data[key]!r} is not a whole number")
        if not isinstance(data["settled"], bool):
            raise TypeError(f"settled {data['settled']!r} is not true or false")
        if not isinstance(data["surplus"], list) or not all(_whole(index) for index in data["surplus"]):
            raise TypeError(f"surplus {data['surplus']!r} is not a list of pole numbers")
        count = len(data["ports"])
        poles = np.array(data["poles"]["real"], dtype=float) + 1j * np.array(data["poles"]["imag"], dtype=float)
        residues = (np.array(data["residues"]["real"], dtype=float)
                    + 1j * np.array(data["residues"]["imag"], dtype=float)).reshape(len(poles), count, count)
        dc = np.array(data["dc"], dtype=float).reshape(count, count)
        proportional = np.array(data["proportional"], dtype=float).reshape(count, count)
        constant = np.array(data["constant"], dtype=float).reshape(count, count)
        model = Model(str(data["net"]), tuple(data["ports"]), data["order"], poles, residues, dc, proportional,
                      data["iterations"], float(data["movement"]), float(data["projected"]), data["settled"],
                      tuple(data["surplus"]))
    except FileNotFoundError:
        raise VulpineError(f"{path}: model file not found") from None
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise VulpineError(f"{path}: model does not read ({error!r})") from None
    check(model, path)
    if any(index >= len(model.poles) for index in model.surplus):
        raise VulpineError(f"{path}: a surplus pole number lies beyond its {len(model.poles)} poles")

    # Stored constant
    if not np.all(np.isfinite(constant)):
        raise VulpineError(f"{path}: constant holds a value that is not finite")
    terms = np.abs(model.residues / model.poles[:, None, None]).max(initial=0.0)
    scale = max(float(np.abs(model.dc).max()), float(terms))
    difference = np.abs(constant - model.constant).max()
    if difference > ROUNDING * scale:
        raise VulpineError(f"{path}: the stored constant differs from the one that the poles, residues and Y(0) "
                           f"give by {difference:.3e} S, beyond rounding ({ROUNDING:g} of {scale:.3e} S)")
    return model


def _whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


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
