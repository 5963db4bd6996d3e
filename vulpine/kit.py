# ----------------------------------------------------------------------------
# kit.py  process kit, corners and cells
# ----------------------------------------------------------------------------
import dataclasses
import os
import re
import tomllib
from pathlib import Path

from . import VulpineError
from .drivers.logic import Function

TABLE            = Path(__file__).with_name("kit.toml")
NETLIST_TEMPLATE = "build/extracted/{corner}/{cell}.spice"


@dataclasses.dataclass(frozen=True)
class Corner:
    name:       str
    process:    str
    vdd:        float
    temp:       float
    rc_style:   str
    kit_corner: str


@dataclasses.dataclass(frozen=True)
class Cell:
    name:        str
    ports:       tuple
    functions:   dict
    three_state: dict

    @property
    def outputs(self):
        return tuple(self.functions)

    def inputs(self, kit):
        supplies = set(kit.power) | set(kit.ground)
        return tuple(port for port in self.ports if port not in supplies and port not in self.functions)


@dataclasses.dataclass(frozen=True)
class Kit:
    name:    str
    root:    Path
    table:   dict
    corners: dict
    power:   tuple
    ground:  tuple

    def path(self, key, **fields):
        return self.root / self.table[key].format(**fields)

    @property
    def models(self):
        return self.path("models")

    @property
    def gds(self):
        return self.path("gds")

    @property
    def spice(self):
        return self.path("spice")

    @property
    def lef(self):
        return self.path("lef")

    @property
    def magicrc(self):
        return self.path("magicrc")

    def liberty(self, corner):
        return self.path("liberty", kit_corner=self.corner(corner).kit_corner)

    def corner(self, name):
        if name not in self.corners:
            raise VulpineError(f"{TABLE}: no corner named {name!r} (known: {', '.join(self.corners)})")
        return self.corners[name]

    def area(self, cell):
        """Cell area in square microns from the kit LEF's SIZE."""
        if not self.lef.is_file():
            raise VulpineError(f"{self.lef}: LEF not found")
        text = self.lef.read_text(errors="replace")
        macro = re.search(rf"^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
        if not macro:
            raise VulpineError(f"{self.lef}: no MACRO {cell}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro[1], re.M)
        if not size:
            raise VulpineError(f"{self.lef}: MACRO {cell} has no SIZE")
        return float(size[1]) * float(size[2])

    @property
    def sample(self):
        return self.table["sample"]

    @property
    def pin_driver(self):
        """The cell that drives a pin in the delay-equivalent capacitance runs."""
        return self.table["pin_driver"]

    def cell(self, name):
        described = self.table["cell"]
        if name not in described:
            raise VulpineError(f"{TABLE}: no cell named {name!r} (known: {', '.join(described)})")
        ports = subcircuit_ports(self.spice, name)
        functions = {pin: Function(text, f"{name} pin {pin}") for pin, text in described[name]["function"].items()}
        enables = {pin: Function(text, f"{name} pin {pin}") for pin, text in described[name].get("three_state", {}).items()}
        for pin in [*functions, *enables]:
            if pin not in ports:
                raise VulpineError(f"{TABLE}: {name} has no port {pin} in {self.spice}")
        cell = Cell(name, ports, functions, enables)
        for pin, function in [*functions.items(), *enables.items()]:
            unknown = set(function.inputs) - set(cell.inputs(self))
            if unknown:
                raise VulpineError(f"{TABLE}: {name} pin {pin} reads {', '.join(sorted(unknown))}, which are not inputs in {self.spice}")
        return cell


def load(name="sky130A", pdk_root=None):
    """The kit of this name under PDK_ROOT, as kit.toml describes it."""
    table = tomllib.loads(TABLE.read_text())
    if name != table["name"]:
        raise VulpineError(f"unknown kit {name!r}: this project is set up for {table['name']} only ({TABLE})")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise VulpineError("PDK_ROOT is not set, so the kit cannot be found")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise VulpineError(f"{root}: the kit folder does not exist")
    corners = {entry["name"]: Corner(**entry) for entry in table["corner"]}
    return Kit(name, root, table, corners, tuple(table["power"]), tuple(table["ground"]))


def device_models(library, process):
    """Deck lines that load the FET models of one section of the kit's model library.

    The section's parameters and its FET parameter and model files are kept,
    and its other devices are left out. The cells' figures are the same as
    with the whole section, which a test holds.
    """
    library = Path(library)
    if not library.is_file():
        raise VulpineError(f"{library}: model library not found")
    found = re.search(rf"^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\b", library.read_text(errors="replace"),
                      re.M | re.S)
    if not found:
        raise VulpineError(f"{library}: no section .lib {process}")
    pattern = re.compile(tomllib.loads(TABLE.read_text())["fet_models"])
    lines, files = [], []
    for line in found[1].splitlines():
        words = line.split()
        if words and words[0].lower() == ".param":
            lines.append(line.strip())
        elif len(words) > 1 and words[0].lower() == ".include" and pattern.fullmatch(words[1].strip('"')):
            files.append(library.parent / words[1].strip('"'))
    for path in files:
        if not path.is_file():
            raise VulpineError(f"{path}: model file of section .lib {process} not found")
    return "\n".join(lines + [f'.include "{path}"' for path in files])


def netlist_path(corner, cell, root="."):
    return Path(root) / NETLIST_TEMPLATE.format(corner=corner, cell=cell)


def subcircuit_ports(path, name):
    """The port order of one subcircuit in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise VulpineError(f"{path}: file not found")
    text = path.read_text(errors="replace").replace("\n+", " ")
    found = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.I | re.M)
    if not found:
        raise VulpineError(f"{path}: no subcircuit {name}")
    ports = tuple(word for word in found[1].split() if "=" not in word)
    if not ports:
        raise VulpineError(f"{path}: subcircuit {name} has no ports")
    return ports
