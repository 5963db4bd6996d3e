# ----------------------------------------------------------------------------
# wires.py  fitted models of every swept line set
# ----------------------------------------------------------------------------
import dataclasses
import json
import re
import time
from pathlib import Path

import numpy as np

from .. import VulpineError, files
from ..report import fits as tables
from ..report import pending
from ..sim import admittance
from ..extract import subcircuit
from ..sim import executor as executors
from . import model as models
from . import passivity

# Listed misses of the fit target
# A row names a net and its largest unseen error in percent to three
# significant digits, so a miss that grows is not hidden.
PREFIX = "coupler:fit:"
LISTED = re.compile(r"error (\d+(?:\.\d+)?(?:e[+-]?\d+)?)%|(converged at no order)")

# Listed nets that enforcement left not passive, each with its largest
# singular value to nine decimals
PASSIVITY = "coupler:passivity:"
SINGULAR  = re.compile(r"largest singular value (\d+\.\d{9})\b")

# Common-mode conductance at DC of a model, per line. It moves a floating
# victim held by the disabled ebufn_4, about 16 pS of junction gmin in
# ngspice, by less than 1 mV.
COMMON_MODE = 1e-14


def folder(corner, root="."):
    return Path(root) / "build" / "models" / corner


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
def listed(root="."):
    """{net: held-out error in %} from the fit rows of signoff/pending."""
    found = {}
    for key, reason in pending.rows(root, PREFIX).items():
        net = key[len(PREFIX):]
        name, _, corner = net.partition("/")
        figures = LISTED.findall(reason)
        if not name or not corner or "/" in corner or len(figures) != 1:
            raise VulpineError(f"signoff/pending: row {key} names no net as SET/CORNER, or gives neither one "
                               f"error in % nor 'converged at no order'")
        found[net] = float(figures[0][0]) if figures[0][0] else None
    return found


def listed_passivity(root="."):
    """{net: largest singular value} from the passivity rows of signoff/pending."""
    found = {}
    for key, reason in pending.rows(root, PASSIVITY).items():
        net = key[len(PASSIVITY):]
        name, _, corner = net.partition("/")
        figures = SINGULAR.findall(reason)
        if not name or not corner or "/" in corner or len(figures) != 1:
            raise VulpineError(f"signoff/pending: row {key} names no net as SET/CORNER, or gives not one largest "
                               f"singular value to nine decimals")
        found[net] = float(figures[0])
    return found


def judge_passivity(results, rows):
    """Problems of the nets just fitted: nets not passive and not listed with their largest singular value, and rows that no longer hold."""
    problems = []
    for net, entry in sorted(results.items()):
        if entry["verdict"] == "not passive":
            value = round(entry["passivity"]["largest"], 9)
            if net not in rows:
                problems.append(f"{net} is not passive after enforcement, largest singular value {value:.9f}, "
                                f"and is not listed")
            elif rows[net] != value:
                problems.append(f"{net} is not passive after enforcement with a largest singular value of "
                                f"{value:.9f} where the list says {rows[net]:.9f}")
        elif net in rows:
            problems.append(f"{net} is listed as not passive but is passive after enforcement")
    return problems


def passivity_row(entry):
    found = entry["passivity"]
    return (f"{PASSIVITY}{entry['net']}  {found['failure']}; largest singular value {found['largest']:.9f} at "
            f"{found['frequency']:.4g} Hz, common-mode conductance at DC {found['common_mode']:.3g} S")


def _figure(error):
    """An error in %, to the three digits that a row states."""
    return None if error is None else float(f"{error * 100:.3g}")


def _stated(value):
    return "converged at no order" if value is None else f"an error of {value:.3g}%"


def judge(results, rows):
    """Problems of the nets just fitted: misses not listed with their error, and rows that no longer hold."""
    problems = []
    for net, entry in sorted(results.items()):
        error = _figure(entry["error"])
        if entry["verdict"] == "misses":
            if net not in rows:
                problems.append(f"{net} misses the fit target with {_stated(error)} and is not listed")
            elif (rows[net] is None) != (error is None) or (error is not None and abs(rows[net] - error) > 0.005 * error):
                problems.append(f"{net} misses the fit target with {_stated(error)} where the list says "
                                f"{_stated(rows[net])}")
        elif net in rows:
            problems.append(f"{net} is listed with {_stated(rows[net])} but meets the fit target")
    return problems


def row(entry):
    if entry["error"] is None:
        return (f"{PREFIX}{entry['net']}  misses the fit target of {models.TARGET:.1%}, since it converged at no order "
                f"of {entry['tried'][0]['order']} to {entry['tried'][-1]['order']}")
    return (f"{PREFIX}{entry['net']}  misses the fit target of {models.TARGET:.1%} on the unseen frequencies; "
            f"order {entry['order']}, largest unseen error {_figure(entry['error']):.3g}% on {entry['element']} at "
            f"{entry['unseen_frequency'] / 1e9:.4g} GHz, held-back {_figure(entry['max']):.3g}% and fitted "
            f"{_figure(entry['fitted_max']):.3g}%")


# ----------------------------------------------------------------------------
# One net
# ----------------------------------------------------------------------------
def _entry(selection, samples, found=None):
    tried = [{"order": order, "max": error, "note": note} for order, error, note in selection.tried]
    model, errors = selection.model, selection.errors
    if model is None:
        return {"net": selection.net, "order": None, "verdict": "misses", "error": None, "max": None,
                "fitted_max": None, "unseen_max": None, "chosen": selection.chosen, "passivity": None, "tried": tried}
    largest, (first, second) = errors.worst
    fitted = errors.worst_fitted[0]
    unseen, (unseen_first, unseen_second) = errors.worst_unseen
    real = int(np.count_nonzero(model.poles.imag == 0))
    verdict = "not passive" if found and not found["passive"] else "meets" if selection.meets else "misses"
    return {"net": selection.net, "order": model.order, "real_poles": real, "pairs": len(model.poles) - real,
            "iterations": model.iterations, "movement": model.movement, "settled": model.settled,
            "surplus": len(model.surplus), "chosen": selection.chosen,
            "max": largest, "rms": float(errors.rms.max()), "held_element": tables.element_name(model.ports, first, second),
            "fitted_max": fitted, "unseen_max": unseen, "unseen_rms": float(errors.unseen_rms.max()),
            "unseen_frequency": float(samples.unseen_frequencies[errors.worst_unseen_frequency]),
            "error": unseen, "element": tables.element_name(model.ports, unseen_first, unseen_second),
            "verdict": verdict, "projected": model.projected,
            "proportional_least_eigenvalue": float(np.linalg.eigvalsh(model.proportional).min()),
            "common_mode": models.common_mode(model), "passivity": found, "tried": tried}


def _bands(bands):
    return [{"low": band.low, "high": band.high, "peak": band.peak, "value": band.value} for band in bands]


def _passivity(before, after, rounds, common_mode, added=(None, None), failure=None):
    """The report of one net's passivity check and enforcement."""
    touching = after.touching
    return {"passive": failure is None, "failure": failure, "rounds": rounds,
            "bands_before": _bands(before.hamiltonian), "bands_after": _bands(after.hamiltonian),
            "sweep_bands_before": _bands(before.sweep), "sweep_bands_after": _bands(after.sweep),
            "agree": after.agree, "largest": after.largest, "frequency": after.frequency,
            "touching": {"modes": touching.modes, "share": touching.share, "within_hz": touching.within,
                         "at_dc": touching.at_dc},
            "common_mode": common_mode, "added_held": added[0], "added_unseen": added[1]}


def _enforced(selection, samples):
    """The selection with its model made passive, the passivity report and the held-back error that enforcement added.

    A model that enforcement leaves with a band, or whose common-mode
    conductance at DC passes COMMON_MODE, is no model to write.
    """
    fitted = selection.model
    try:
        model, enforcement = passivity.enforce(fitted, samples)
    except passivity.NotPassive as error:
        top = float(samples.frequencies[~np.asarray(samples.held, dtype=bool)].max())
        before = passivity.check(fitted, top)
        found = _passivity(before, error.check, passivity.ROUNDS, models.common_mode(fitted),
                           failure=f"not passive after {passivity.ROUNDS} rounds of enforcement")
        return dataclasses.replace(selection, meets=False), found, None

    failure = None
    if not enforcement.common_mode <= COMMON_MODE:
        failure = (f"common-mode conductance at DC of {enforcement.common_mode:.3g} S after enforcement, above "
                   f"{COMMON_MODE:g} S a line")
    found = _passivity(enforcement.before, enforcement.after, enforcement.rounds, enforcement.common_mode,
                       (enforcement.added_held, enforcement.added_unseen), failure)

    # Held-back error that enforcement added
    held = np.asarray(samples.held, dtype=bool)
    weight = models.weights(samples.admittance, samples.net, samples.ports)[held]
    added = np.abs(models.response(model, samples.frequencies[held])
                   - models.response(fitted, samples.frequencies[held])) * weight

    errors = models.errors(model, samples)
    meets = failure is None and models.meets(errors.worst_unseen[0])
    return dataclasses.replace(selection, model=model, errors=errors, meets=meets), found, added


def _fit(batch):
    """Fits one net and writes its model, histogram and table; any failure ends as one error that names the net."""
    samples, root = batch
    try:
        return _fit_net(samples, root)
    except VulpineError:
        raise
    except Exception as error:
        raise VulpineError(f"{samples.net}: vector fitting failed ({type(error).__name__}: {error})") from None


def _fit_net(samples, root):
    name, corner = samples.net.split("/")
    target = folder(corner, root)
    selection, found, added = models.select(samples), None, None
    if selection.model is not None:
        selection, found, added = _enforced(selection, samples)
    entry = _entry(selection, samples, found)
    path = target / f"{name}.json"
    if entry["verdict"] == "meets":
        models.check(selection.model, samples.net)
        models.write(selection.model, path)

        # The verdict is the written model's
        written = models.errors(models.read(path), samples).worst_unseen[0]
        if written != entry["error"]:
            path.unlink(missing_ok=True)
            raise VulpineError(f"{path}: the written model's unseen error {written:.6e} is not the enforced "
                               f"model's {entry['error']:.6e}")
    else:
        # A net that misses or is not passive is left out of the written models.
        path.unlink(missing_ok=True)
    histograms = target / "histograms"
    for file, data in ((f"{name}.txt", tables.table(selection, models.TARGET, found, added)),
                       (f"{name}.png", tables.picture(selection, models.TARGET) if selection.model else None),
                       (f"{name}.added.png", tables.added_picture(selection, added) if added is not None else None)):
        if data is None:
            (histograms / file).unlink(missing_ok=True)
        else:
            files.publish(histograms / file, data)
    return entry


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def _current(samples, path, line_set, corner, root):
    """The samples, when they are those of this set and corner, swept from its subcircuit as it now stands."""
    source = admittance.source_path(corner, line_set.name, root)
    if samples.net != admittance.net(line_set.name, corner):
        raise VulpineError(f"{path}: samples of {samples.net}, where {admittance.net(line_set.name, corner)} "
                           f"is expected")
    if not source.is_file():
        raise VulpineError(f"{source}: no subcircuit of {line_set.name} at {corner}, so its samples cannot be "
                           f"told current; `make lines` writes it")
    ports = tuple(subcircuit.ports(subcircuit.read(source.read_text(), str(source))))
    if samples.ports != ports:
        raise VulpineError(f"{path}: ports {', '.join(samples.ports)}, where the subcircuit has {', '.join(ports)}")
    if samples.source != admittance.fingerprint(source):
        raise VulpineError(f"{path}: swept from another {source} than the one there now; `make sweep` sweeps "
                           f"it again")
    return samples


def run(corners, sets, root=".", executor=None):
    """Fits every set at every corner from its samples; reports, problems and pending rows."""
    started = time.monotonic()
    rows, passive_rows = listed(root), listed_passivity(root)
    batches = []
    for corner in corners:
        read_report(corner, root)
        (folder(corner, root) / "histograms").mkdir(parents=True, exist_ok=True)
        for line_set in sets:
            path = admittance.folder(corner, root) / f"{line_set.name}.npz"
            if not path.is_file():
                raise VulpineError(f"{path}: no admittance samples of {line_set.name} at {corner}; "
                                   f"`make sweep` writes them")
            batches.append((_current(admittance.read(path), path, line_set, corner, root), str(root)))

    entries = executors.run_all(_fit, batches, executor=executor, title="models: vector fitting and passivity",
                                started=started)
    results = {entry["net"]: entry for entry in entries}
    problems = judge(results, rows) + judge_passivity(results, passive_rows)
    listing = [row(entry) for entry in entries if entry["verdict"] == "misses"]
    listing += [passivity_row(entry) for entry in entries if entry["verdict"] == "not passive"]

    reports = {}
    for corner in corners:
        mine = [entry for entry in entries if entry["net"].endswith(f"/{corner}")]
        reports[corner] = write_report(corner, root, mine)
    return reports, problems, listing


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def read_report(corner, root="."):
    """The corner's earlier report, or None when there is none."""
    path = folder(corner, root) / "fits.json"
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
        if not isinstance(report["nets"], list):
            raise TypeError("nets")
        for entry in report["nets"]:
            if not isinstance(entry["net"], str) or entry["verdict"] not in ("meets", "misses", "not passive"):
                raise TypeError(f"entry {entry['net']!r}")
            for key in ("order", "max", "fitted_max", "unseen_max", "error", "passivity", "tried"):
                entry[key]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise VulpineError(f"{path}: the earlier report does not read ({error!r}), so its figures would be lost") from None
    return report


def write_report(corner, root, entries):
    """Writes the corner's report, keeping the earlier figures of every net that this run left alone."""
    earlier = read_report(corner, root) or {"nets": []}
    names = {entry["net"] for entry in entries}
    every = sorted([entry for entry in earlier["nets"] if entry["net"] not in names] + list(entries),
                   key=lambda entry: entry["net"])
    report = {"corner": corner, "target": models.TARGET, "choice": models.CHOICE, "floor": models.FLOOR,
              "reference_ohms": passivity.REFERENCE, "exceeds": passivity.EXCEEDS, "common_mode_limit": COMMON_MODE,
              "orders": list(models.ORDERS), "held": f"every {admittance.HELD}th point from the third",
              "unseen": f"{admittance.UNSEEN_COUNT} frequencies of seed {admittance.UNSEEN_SEED}",
              "last_run": sorted(names), "nets": every}
    files.publish(folder(corner, root) / "fits.json", json.dumps(report, indent=1) + "\n")
    files.publish(folder(corner, root) / "fits.txt", tables.summary(every, models.TARGET))
    return report


# ----------------------------------------------------------------------------
# Written models
# ----------------------------------------------------------------------------
def written(corners, sets, root="."):
    """[(net, Check or None, common-mode conductance or None, note)] of every written model, checked again.

    A net without a model file must stand in signoff/pending as a fit miss or
    as not passive, and a model file must read and pass the check.
    """
    rows, passive_rows = listed(root), listed_passivity(root)
    found = []
    for corner in corners:
        for line_set in sets:
            net = admittance.net(line_set.name, corner)
            path = folder(corner, root) / f"{line_set.name}.json"
            if not path.is_file():
                if net not in rows and net not in passive_rows:
                    raise VulpineError(f"{path}: no model of {net}, and signoff/pending lists no miss of it; "
                                       f"`make fit` writes it")
                found.append((net, None, None, "listed in signoff/pending, no model written"))
                continue
            model = models.read(path)
            if model.net != net:
                raise VulpineError(f"{path}: a model of {model.net}, where {net} is expected")
            samples = admittance.read(admittance.folder(corner, root) / f"{line_set.name}.npz")
            top = float(samples.frequencies[~np.asarray(samples.held, dtype=bool)].max())
            check = passivity.check(model, top)
            found.append((net, check, models.common_mode(model), "passive" if check.passive else "not passive"))
    return found
