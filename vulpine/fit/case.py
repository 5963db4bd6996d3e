# ----------------------------------------------------------------------------
# case.py  fixed-order fits of test-case subcircuits
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

from .. import VulpineError
from ..extract import subcircuit
from ..sim import admittance
from . import model as models
from . import vectfit


@dataclasses.dataclass(frozen=True)
class Case:
    name:  str
    ports: tuple
    text:  str


def folder(name, root="."):
    return Path(root) / "build" / "cases" / name


# ----------------------------------------------------------------------------
# Case file
# ----------------------------------------------------------------------------
def _statements(text):
    """(line number, words) of each statement, continuation lines joined to the line they continue."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and statements:
            statements[-1][1].extend(([words[0][1:]] if words[0] != "+" else []) + words[1:])
        else:
            statements.append((number, words))
    return statements


def read(path):
    """The case's subcircuit text with its .subckt name and ports, of which it must hold exactly one."""
    path = Path(path)
    if not path.is_file():
        raise VulpineError(f"{path}: case file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise VulpineError(f"{path}: case file does not read ({error})") from None
    statements = _statements(text)

    heads = [(number, words) for number, words in statements if words[0].lower() == ".subckt"]
    if not heads:
        raise VulpineError(f"{path}: no .subckt line")
    if len(heads) > 1:
        raise VulpineError(f"{path} lines {', '.join(str(number) for number, _ in heads)}: "
                           f"{len(heads)} .subckt lines, where a case holds one")
    number, words = heads[0]
    if len(words) < 3:
        raise VulpineError(f"{path} line {number}: .subckt without ports")
    for word in words[1:]:
        if not subcircuit.NAME.fullmatch(word.lower()):
            raise VulpineError(f"{path} line {number}: {word!r} is not a name that ngspice takes "
                               f"(a letter, then letters, digits or _)")
    name, ports = words[1].lower(), tuple(word.lower() for word in words[2:])
    if len(set(ports)) != len(ports):
        raise VulpineError(f"{path} line {number}: a port is named twice")
    if not any(later > number and found[0].lower() == ".ends" for later, found in statements):
        raise VulpineError(f"{path} line {number}: no .ends after the .subckt of {name}")
    return Case(name, ports, text)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
def _elements(samples):
    rows, columns = np.triu_indices(len(samples.ports))
    return (samples.admittance[:, rows, columns].T, models.weights(samples.admittance)[:, rows, columns].T)


def held_out(fit, samples):
    """Largest weighted error of any element at any held-back frequency."""
    held = np.asarray(samples.held, dtype=bool)
    if not held.any():
        raise VulpineError(f"{samples.net}: no frequency is held back, so the fit has no held-out error")
    responses, weights = _elements(samples)
    found = vectfit.response(fit, samples.frequencies[held])
    return float(np.max(np.abs(found - responses[:, held]) * weights[:, held]))


def fit(samples, order):
    """(held-out error, fit) at exactly the order, fitted on the points not held back.

    The fit is in the plain basis with d and e free, since a case brings no
    DC sample. A fit whose poles neither settle nor meet the target still has
    a held-out error, which is that of its fit of least error.
    """
    kept = ~np.asarray(samples.held, dtype=bool)
    responses, weights = _elements(samples)
    try:
        result = vectfit.vector_fit(samples.frequencies[kept], responses[:, kept], weights[:, kept], order, dc=None,
                                    constant=True, proportional=True, net=samples.net, target=models.TARGET)
    except vectfit.NotConverged as error:
        result = error.fit
    return held_out(result, samples), result


def sweep(case, folder):
    return admittance.sweep_text(case.text, case.name, case.ports, case.name, folder)


def run(path, order, folder):
    """(net, held-out error, fit) of the case in the file, swept in the folder and fitted at the order."""
    case = read(path)
    error, result = fit(sweep(case, folder), order)
    return case.name, error, result


def line(net, order, error, meets, result=None):
    verdict = "meets" if meets else "misses"
    text = f"{net}: order {order} {verdict} the fit target of {models.TARGET:.1%} with a held-out error of {error:.2e}"
    if result is not None and not result.settled:
        text += ", its poles not settled"
    if result is not None and result.surplus:
        text += f", {len(result.surplus)} surplus pole{'s' if len(result.surplus) > 1 else ''}"
    return text


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m vulpine.fit.case",
                                     description="held-out error of a test case fitted at a fixed order")
    parser.add_argument("case", help="file that holds the case's .subckt")
    parser.add_argument("--order", type=int, required=True, help="poles of the fit, each complex pair two")
    arguments = parser.parse_args(argv)

    try:
        name = read(arguments.case).name
        net, error, result = run(arguments.case, arguments.order, folder(name))
        meets = models.meets(error)
    except VulpineError as error:
        print(f"case: error: {error}", file=sys.stderr)
        return 1
    print(line(net, arguments.order, error, meets, result))
    return 0 if meets else 1


if __name__ == "__main__":
    sys.exit(main())
