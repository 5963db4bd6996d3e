# ----------------------------------------------------------------------------
# touchstone.py  Touchstone 1 files of port admittance
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from .. import VulpineError, __version__

UNITS     = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
PARAMETER = "Y"
FORMAT    = "RI"
OPTIONS   = f"# HZ {PARAMETER} {FORMAT} R 1"
PAIRS     = 4
EXTENSION = re.compile(r"\.y(\d+)p", re.I)


def layout(count):
    """The (row, column) entries of each line of one frequency point, in Touchstone 1 order."""
    if count == 2:
        # Two-port data of version 1 runs down the columns: 11 21 12 22
        return [[(0, 0), (1, 0), (0, 1), (1, 1)]]
    lines = []
    for row in range(count):
        entries = [(row, column) for column in range(count)]
        lines += [entries[start:start + PAIRS] for start in range(0, count, PAIRS)]
    return lines


def _number(value):
    return f"{value: .16e}"


def write(samples):
    """The samples' sweep as Touchstone 1 text in Y form, R 1 so that values are siemens; DC is left out."""
    count = len(samples.ports)
    frequencies, admittance = np.asarray(samples.frequencies), np.asarray(samples.admittance)
    if admittance.shape != (frequencies.size, count, count):
        raise VulpineError(f"{samples.net}: admittance of shape {admittance.shape} does not fit "
                           f"{frequencies.size} frequencies and {count} ports")
    lines = [f"! {samples.net} port admittance, written by vulpine-coupler {__version__}",
             "! Y[i,j] is the current into port i for 1 V at port j, in S",
             *(f"! Port {number} {port}" for number, port in enumerate(samples.ports, 1)),
             OPTIONS]
    indent = " " * len(f"{frequencies[0]:.16e}")
    for frequency, matrix in zip(frequencies, admittance):
        for place, entries in enumerate(layout(count)):
            values = "  ".join(f"{_number(matrix[entry].real)} {_number(matrix[entry].imag)}" for entry in entries)
            lines.append(f"{f'{frequency:.16e}' if place == 0 else indent}  {values}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading back
# ----------------------------------------------------------------------------
def _options(words, at):
    """(frequency scale, reference resistance) of an option line, which must name Y and RI."""
    unit, parameter, form, resistance = "GHZ", "S", "MA", 50.0
    index = 0
    while index < len(words):
        word = words[index].upper()
        if word in UNITS:
            unit = word
        elif word in ("S", "Y", "Z", "H", "G"):
            parameter = word
        elif word in ("DB", "MA", "RI"):
            form = word
        elif word == "R":
            index += 1
            try:
                resistance = float(words[index])
            except (IndexError, ValueError):
                raise VulpineError(f"{at}: R takes a resistance in ohms") from None
            if not (np.isfinite(resistance) and resistance > 0):
                raise VulpineError(f"{at}: reference resistance {words[index]} is not a positive number")
        else:
            raise VulpineError(f"{at}: option {words[index]!r} is not known (units {', '.join(UNITS)})")
        index += 1
    if parameter != PARAMETER:
        raise VulpineError(f"{at}: parameter {parameter}, where only {PARAMETER} is read")
    if form != FORMAT:
        raise VulpineError(f"{at}: format {form}, where only {FORMAT} is read")
    return UNITS[unit], resistance


def read(text, where, count):
    """(count, frequencies in Hz, admittance in S) of Touchstone 1 text in Y form of count ports."""
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise VulpineError(f"{where}: port count {count!r} is not a whole number of 1 or more")
    if not text.strip():
        raise VulpineError(f"{where}: empty file")

    # Option line and data lines
    options, rows = None, []
    for number, line in enumerate(text.splitlines(), 1):
        at = f"{where} line {number}"
        body = line.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("#"):
            # Only the first option line counts, as the format lays down
            if options is None:
                options = _options(body[1:].split(), at)
            continue
        if options is None:
            raise VulpineError(f"{at}: data before the option line")
        values = []
        for word in body.split():
            try:
                values.append(float(word))
            except ValueError:
                raise VulpineError(f"{at}: {word!r} is not a number") from None
            if not np.isfinite(values[-1]):
                raise VulpineError(f"{at}: {word!r} is not a finite number")
        rows.append((number, values))
    if options is None:
        raise VulpineError(f"{where}: no option line")
    if not rows:
        raise VulpineError(f"{where}: no data")
    scale, resistance = options

    # Points
    lines = layout(count)
    widths = [2 * len(entries) + (place == 0) for place, entries in enumerate(lines)]
    if len(rows) % len(lines):
        number = rows[-1][0]
        raise VulpineError(f"{where} line {number}: the last frequency point stops after {len(rows) % len(lines)} "
                           f"of its {len(lines)} lines")
    frequencies = np.empty(len(rows) // len(lines))
    admittance = np.empty((frequencies.size, count, count), dtype=complex)
    for index, (number, values) in enumerate(rows):
        point, place = divmod(index, len(lines))
        if len(values) != widths[place]:
            what = "frequency line" if place == 0 else f"continuation line {place}"
            raise VulpineError(f"{where} line {number}: {len(values)} values on a {what} of a {count}-port "
                               f"point, which holds {widths[place]}")
        if place == 0:
            frequencies[point] = values[0] * scale
            if not frequencies[point] > 0:
                raise VulpineError(f"{where} line {number}: frequency {values[0]:g} is not above zero")
            if point and frequencies[point] <= frequencies[point - 1]:
                raise VulpineError(f"{where} line {number}: frequency {values[0]:g} does not rise above the "
                                   f"point before it")
            values = values[1:]
        for (row, column), real, imaginary in zip(lines[place], values[0::2], values[1::2]):
            admittance[point, row, column] = complex(real, imaginary)

    # Y-parameters of Touchstone 1 are stated times the reference resistance
    return count, frequencies, admittance / resistance


def load(path):
    """read() of a file whose .yNp extension gives the port count."""
    path = Path(path)
    found = EXTENSION.fullmatch(path.suffix)
    if not found or int(found[1]) < 1:
        raise VulpineError(f"{path}: not a .yNp file, so the port count is not known")
    if not path.is_file():
        raise VulpineError(f"{path}: Touchstone file not found")
    return read(path.read_text(errors="replace"), str(path), int(found[1]))
