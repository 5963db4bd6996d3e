# ----------------------------------------------------------------------------
# netlist.py  SPICE subcircuit reader for extracted cells
# ----------------------------------------------------------------------------
import collections
import dataclasses
import re
from pathlib import Path

from .. import VulpineError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER   = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


@dataclasses.dataclass
class Subcircuit:
    name:       str
    ports:      tuple
    devices:    list
    capacitors: list

    def sizes(self):
        """Multiset of (model, w, l) of the transistors, in the netlist's units under scale 1e-6."""
        return collections.Counter((model, round(w, 6), round(l, 6)) for model, w, l in self.devices)


def number(text, where):
    found = NUMBER.match(text.strip())
    if not found:
        raise VulpineError(f"{where}: {text!r} is not a number")
    return float(found[1]) * SUFFIXES.get((found[2] or "").lower(), 1.0)


def read(path, name):
    """The named subcircuit of a SPICE file, with its transistors and capacitors."""
    path = Path(path)
    if not path.is_file():
        raise VulpineError(f"{path}: netlist not found")
    lines = []
    for number_, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append((number_, raw))
    found, inside = None, None
    for line_number, line in lines:
        words = line.split()
        where = f"{path}:{line_number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise VulpineError(f"{where}: subcircuit inside {inside.name}")
            if len(words) < 2:
                raise VulpineError(f"{where}: .subckt without a name")
            inside = Subcircuit(words[1], tuple(word for word in words[2:] if "=" not in word), [], [])
        elif keyword == ".ends":
            if not inside:
                raise VulpineError(f"{where}: .ends outside a subcircuit")
            if inside.name.lower() == name.lower():
                if found:
                    raise VulpineError(f"{path}: two subcircuits named {name}")
                found = inside
            inside = None
        elif inside is None or inside.name.lower() != name.lower():
            continue
        elif keyword.startswith("x"):
            inside.devices.append(_device(words, where))
        elif keyword.startswith("c"):
            if len(words) < 4:
                raise VulpineError(f"{where}: capacitor without two nodes and a value")
            value = number(words[3], where)
            if value < 0:
                raise VulpineError(f"{where}: negative capacitance {words[3]}")
            inside.capacitors.append((words[1], words[2], value))
        else:
            raise VulpineError(f"{where}: element {words[0]} is neither a transistor nor a capacitor")
    if inside:
        raise VulpineError(f"{path}: subcircuit {inside.name} has no .ends")
    if not found:
        raise VulpineError(f"{path}: no subcircuit {name}")
    return found


def _device(words, where):
    values = dict(word.split("=", 1) for word in words if "=" in word)
    plain = [word for word in words if "=" not in word]
    if len(plain) != 6 or "w" not in values or "l" not in values:
        raise VulpineError(f"{where}: transistor needs four nodes, a model, w and l")
    w, l = number(values["w"], where), number(values["l"], where)
    if w <= 0 or l <= 0:
        raise VulpineError(f"{where}: transistor of size w={values['w']} l={values['l']}")
    return plain[5], w, l
