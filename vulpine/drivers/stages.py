# ----------------------------------------------------------------------------
# stages.py  channel-connected stages of an extracted cell
# ----------------------------------------------------------------------------
import dataclasses
from pathlib import Path

from .. import VulpineError
from ..extract.netlist import number

# Capacitor kinds
WITHIN  = "within"
RAIL    = "rail"
BETWEEN = "between"


@dataclasses.dataclass(frozen=True)
class Transistor:
    name:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    model:  str
    line:   str


@dataclasses.dataclass(frozen=True)
class Stage:
    """Transistors whose channels meet at one signal node, the stage's output, and the node at their gates."""
    input:       str
    output:      str
    transistors: tuple

    @property
    def lines(self):
        return tuple(transistor.line for transistor in self.transistors)

    @property
    def label(self):
        return f"{self.input} -> {self.output}"


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """A parasitic capacitor, within a stage (between its input and output), to a rail, or between stages."""
    name:   str
    first:  str
    second: str
    farads: float
    kind:   str
    stage:  int = None


@dataclasses.dataclass(frozen=True)
class Chain:
    """A cell's stages from its input to its output, and its parasitic capacitors."""
    cell:       str
    ports:      tuple
    input:      str
    output:     str
    rails:      tuple
    stages:     tuple
    capacitors: tuple

    def of_kind(self, kind):
        return [capacitor for capacitor in self.capacitors if capacitor.kind == kind]


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
def _statements(path):
    """(line number, text) of each statement, continuation lines joined to the line they continue."""
    statements = []
    for line_number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise VulpineError(f"{path}:{line_number}: continuation line with nothing to continue")
            statements[-1] = (statements[-1][0], f"{statements[-1][1]} {text[1:].strip()}")
        else:
            statements.append((line_number, text))
    return statements


def _body(path, cell):
    """(ports, [(line number, text)]) of the named subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise VulpineError(f"{path}: netlist of {cell} not found")
    ports, body, inside = None, [], False
    for line_number, text in _statements(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise VulpineError(f"{path}:{line_number}: subcircuit inside {cell}")
            if len(words) > 1 and words[1].lower() == cell.lower():
                if ports is not None:
                    raise VulpineError(f"{path}: two subcircuits named {cell}")
                ports, inside = tuple(word for word in words[2:] if "=" not in word), True
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append((line_number, text))
    if ports is None:
        raise VulpineError(f"{path}: no subcircuit {cell}")
    if inside:
        raise VulpineError(f"{path}: subcircuit {cell} has no .ends")
    return ports, body


def _elements(path, body):
    transistors, capacitors = [], []
    for line_number, text in body:
        words, where = text.split(), f"{path}:{line_number}"
        kind = words[0][0].lower()
        if kind == "x":
            plain = [word for word in words if "=" not in word]
            if len(plain) != 6:
                raise VulpineError(f"{where}: transistor {words[0]} needs drain, gate, source, body and a model")
            transistors.append(Transistor(*plain[:6], line=text))
        elif kind == "c":
            if len(words) < 4:
                raise VulpineError(f"{where}: capacitor {words[0]} without two nodes and a value")
            farads = number(words[3], where)
            if not farads >= 0:
                raise VulpineError(f"{where}: capacitor {words[0]} of {words[3]}")
            if words[1] == words[2]:
                raise VulpineError(f"{where}: capacitor {words[0]} joins {words[1]} to itself")
            capacitors.append((words[0], words[1], words[2], farads))
        else:
            raise VulpineError(f"{where}: element {words[0]} is neither a transistor nor a capacitor")
    return transistors, capacitors


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------
def find(path, cell, rails):
    """The cell's chain of stages from its input to its output, and its parasitic capacitors classified.

    Any structure that is not a chain of single-input stages is an error that
    names the cell: a transistor whose channel joins two signal nodes or none,
    a stage with gates on two signal nodes, a node that no stage drives, a
    stage off the path from the input to the output, or a cycle.
    """
    path = Path(path)
    ports, body = _body(path, cell)
    rails = tuple(rails)
    missing = [rail for rail in rails if rail not in ports]
    if missing:
        raise VulpineError(f"{path}: {cell} has no rail port {', '.join(missing)}")
    transistors, capacitors = _elements(path, body)
    if not transistors:
        raise VulpineError(f"{path}: {cell} has no transistors")

    # Channel groups
    groups = {}
    for transistor in transistors:
        if transistor.body not in rails:
            raise VulpineError(f"{path}: {cell} transistor {transistor.name} has its body on signal node {transistor.body}")
        channel = {transistor.drain, transistor.source} - set(rails)
        if len(channel) != 1:
            joined = " and ".join(sorted(channel)) or "rails alone"
            raise VulpineError(f"{path}: {cell} transistor {transistor.name} joins {joined} through its channel, "
                               f"where a stage's channels meet at one signal node")
        groups.setdefault(channel.pop(), []).append(transistor)

    # Stage inputs
    stages = {}
    for output, members in groups.items():
        gates = sorted({transistor.gate for transistor in members} - set(rails))
        if len(gates) != 1:
            raise VulpineError(f"{path}: {cell} stage driving {output} has its gates on "
                               f"{' and '.join(gates) if gates else 'rails alone'}, where a stage has one input")
        if gates[0] == output:
            raise VulpineError(f"{path}: {cell} stage driving {output} is a cycle, its gates on its own output")
        stages[output] = Stage(gates[0], output, tuple(members))

    # Cell input and output
    signals = [port for port in ports if port not in rails]
    inputs = [port for port in signals if port not in stages]
    outputs = [port for port in signals if port in stages]
    if len(inputs) != 1 or len(outputs) != 1:
        raise VulpineError(f"{path}: {cell} has inputs {', '.join(inputs) or 'none'} and outputs "
                           f"{', '.join(outputs) or 'none'}, where a chain has one of each")
    for stage in stages.values():
        if stage.input not in stages and stage.input != inputs[0]:
            raise VulpineError(f"{path}: {cell} node {stage.input} at the gates of the stage driving {stage.output} "
                               f"is driven by no stage")

    chain = _ordered(path, cell, stages, inputs[0], outputs[0])
    return Chain(cell, ports, inputs[0], outputs[0], rails, chain,
                 _classified(path, cell, capacitors, chain, rails, set(ports) | set(stages)))


def _ordered(path, cell, stages, first, last):
    """The stages from the cell input to its output, each driven by the one before it.

    Each node has one driving stage and the cell input has none, so the path
    from the input cannot meet itself, and a cycle lies off it.
    """
    by_input = {}
    for stage in stages.values():
        by_input.setdefault(stage.input, []).append(stage)
    chain, node = [], first
    while node != last:
        following = by_input.get(node, [])
        if len(following) != 1:
            named = ", ".join(stage.output for stage in following) or "no stage"
            raise VulpineError(f"{path}: {cell} node {node} drives {named}, where each node of a chain drives one stage")
        chain.append(following[0])
        node = following[0].output

    # Stages off the path
    on_path = {stage.output for stage in chain}
    for output in sorted(set(stages) - on_path):
        walked, node = [], output
        while node in stages and node not in on_path and node not in walked:
            walked.append(node)
            node = stages[node].input
        if node in walked:
            loop = walked[walked.index(node):]
            raise VulpineError(f"{path}: {cell} stages driving {', '.join(sorted(loop))} close a cycle")
        raise VulpineError(f"{path}: {cell} stage driving {output} lies off the path from {first} to {last}")
    return tuple(chain)


def _classified(path, cell, capacitors, chain, rails, known):
    found = []
    for name, first, second, farads in capacitors:
        for node in (first, second):
            if node not in known:
                raise VulpineError(f"{path}: {cell} capacitor {name} ends on {node}, a node of no port or stage")
        if first in rails or second in rails:
            found.append(Capacitor(name, first, second, farads, RAIL))
            continue
        within = [number for number, stage in enumerate(chain) if {first, second} == {stage.input, stage.output}]
        if within:
            found.append(Capacitor(name, first, second, farads, WITHIN, within[0]))
        else:
            found.append(Capacitor(name, first, second, farads, BETWEEN))
    return tuple(found)
