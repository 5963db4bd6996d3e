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
INNER   = "inner"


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
    """Transistors joined through their channels, driving one signal node, the stage's output, from their gates.

    Its inner nodes join channels of the stage alone and touch no gate, as
    the middle nodes of a series stack do.
    """
    inputs:      tuple
    output:      str
    transistors: tuple
    inner:       tuple = ()
    capacitors:  tuple = ()

    @property
    def input(self):
        if len(self.inputs) != 1:
            raise VulpineError(f"the stage driving {self.output} has inputs {', '.join(self.inputs)}, not one")
        return self.inputs[0]

    @property
    def lines(self):
        """The stage's transistors and the capacitors on its inner nodes."""
        return tuple(transistor.line for transistor in self.transistors) + tuple(self.capacitors)

    @property
    def label(self):
        return f"{' '.join(self.inputs)} -> {self.output}"


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """A parasitic capacitor, within a stage (between an input and its output), to a rail, or between stages."""
    name:   str
    first:  str
    second: str
    farads: float
    kind:   str
    stage:  int = None


@dataclasses.dataclass(frozen=True)
class Chain:
    """A cell's stages from its inputs to its output, each after the stages that drive it, and its capacitors."""
    cell:       str
    ports:      tuple
    inputs:     tuple
    output:     str
    rails:      tuple
    stages:     tuple
    capacitors: tuple

    @property
    def input(self):
        if len(self.inputs) != 1:
            raise VulpineError(f"{self.cell} has inputs {', '.join(self.inputs)}, not one")
        return self.inputs[0]

    def of_kind(self, kind):
        return [capacitor for capacitor in self.capacitors if capacitor.kind == kind]

    @property
    def played(self):
        """The capacitors that the playback adds beside the tables, all but those inside a stage's tables."""
        return tuple(capacitor for capacitor in self.capacitors if capacitor.kind != INNER)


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
    """The cell's stages from its inputs to its output, and its parasitic capacitors classified.

    Any structure that the driver model cannot hold is an error that names
    the cell: a stage that drives two signal nodes or none, a stage with its
    own output at its gates, a node that no stage drives, a stage off every
    path to the output, a cycle, an input that reaches a stage through two
    of its inputs, or a stage of several inputs fed by another stage.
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

    # Channel-connected groups
    owner = {}
    for transistor in transistors:
        if transistor.body not in rails:
            raise VulpineError(f"{path}: {cell} transistor {transistor.name} has its body on signal node {transistor.body}")
        channel = {transistor.drain, transistor.source} - set(rails)
        if not channel:
            raise VulpineError(f"{path}: {cell} transistor {transistor.name} joins rails alone through its channel, "
                               f"where a stage's channels reach a signal node")
        groups = {id(owner[node]): owner[node] for node in channel if node in owner}
        merged = [transistor] + [member for group in groups.values() for member in group]
        for node in {node for member in merged for node in (member.drain, member.source)} - set(rails):
            owner[node] = merged

    # Stage outputs and inner nodes
    gated = {transistor.gate for transistor in transistors}
    stages, seen = {}, set()
    for group in owner.values():
        if id(group) in seen:
            continue
        seen.add(id(group))
        members = tuple(transistor for transistor in transistors if transistor in group)
        nodes = list(dict.fromkeys(node for member in members for node in (member.drain, member.source)
                                   if node not in rails))
        outputs = [node for node in nodes if node in ports or node in gated]
        if len(outputs) != 1:
            named = " and ".join(sorted(outputs)) or "no node outside it"
            raise VulpineError(f"{path}: {cell} stage of {', '.join(member.name for member in members)} drives "
                               f"{named}, where a stage drives one signal node")
        output = outputs[0]
        gates = {member.gate for member in members} - set(rails)
        if not gates:
            raise VulpineError(f"{path}: {cell} stage driving {output} has its gates on rails alone")
        if output in gates:
            raise VulpineError(f"{path}: {cell} stage driving {output} is a cycle, its gates on its own output")
        inputs = tuple(sorted(gates, key=lambda node: (ports.index(node) if node in ports else len(ports), node)))
        stages[output] = Stage(inputs, output, members, tuple(node for node in nodes if node != output))

    # Cell inputs and output
    signals = [port for port in ports if port not in rails]
    inputs = [port for port in signals if port not in stages]
    outputs = [port for port in signals if port in stages]
    if not inputs or len(outputs) != 1:
        raise VulpineError(f"{path}: {cell} has inputs {', '.join(inputs) or 'none'} and outputs "
                           f"{', '.join(outputs) or 'none'}, where a cell here has inputs and one output")
    for stage in stages.values():
        for node in stage.inputs:
            if node not in stages and node not in inputs:
                raise VulpineError(f"{path}: {cell} node {node} at the gates of the stage driving {stage.output} "
                                   f"is driven by no stage")

    ordered = _ordered(path, cell, stages, outputs[0])
    _single_paths(path, cell, ordered, inputs)
    classified = _classified(path, cell, capacitors, ordered, rails, set(ports) | set(stages))
    return Chain(cell, ports, tuple(inputs), outputs[0], rails, _with_inner(ordered, classified), classified)


def _ordered(path, cell, stages, last):
    """The stages, each after the stages that drive its inputs; a cycle or a stage off every path to the output fails."""
    ordered, state = [], {}

    def visit(output, trail):
        if state.get(output) == "done":
            return
        if state.get(output) == "open":
            loop = trail[trail.index(output):]
            raise VulpineError(f"{path}: {cell} stages driving {', '.join(sorted(loop))} close a cycle")
        state[output] = "open"
        for node in stages[output].inputs:
            if node in stages:
                visit(node, trail + [output])
        state[output] = "done"
        ordered.append(stages[output])

    visit(last, [])
    for output in sorted(stages):
        if output not in state:
            visit(output, [])
    feeding = {last}
    for stage in reversed(ordered):
        if stage.output in feeding:
            feeding |= set(stage.inputs)
    for stage in ordered:
        if stage.output not in feeding:
            raise VulpineError(f"{path}: {cell} stage driving {stage.output} lies off every path to {last}")
    return ordered


def _single_paths(path, cell, ordered, inputs):
    """Fails where one input reaches a stage through two of its inputs, or a stage of several inputs meets another stage.

    A table of a stage of several inputs holds its other inputs at the DC
    levels of a side state, which the cell's input pins alone are held at.
    """
    for pin in inputs:
        reached = {pin}
        for stage in ordered:
            through = [node for node in stage.inputs if node in reached]
            if len(through) > 1:
                raise VulpineError(f"{path}: {cell} input {pin} reaches the stage driving {stage.output} through "
                                   f"{' and '.join(through)}, where one arc's input reaches a stage once")
            if through:
                reached.add(stage.output)
    for stage in ordered:
        inner = [node for node in stage.inputs if node not in inputs]
        if len(stage.inputs) > 1 and inner:
            raise VulpineError(f"{path}: {cell} stage driving {stage.output} has inputs {', '.join(stage.inputs)}, "
                               f"where a stage of several inputs takes the cell's inputs alone")


def _with_inner(ordered, classified):
    """The stages, each holding the lines of the capacitors on its inner nodes."""
    found = []
    for number, stage in enumerate(ordered):
        lines = tuple(f"{capacitor.name} {capacitor.first} {capacitor.second} {capacitor.farads:.6e}"
                      for capacitor in classified if capacitor.kind == INNER and capacitor.stage == number
                      and capacitor.farads > 0)
        found.append(dataclasses.replace(stage, capacitors=lines))
    return tuple(found)


def _classified(path, cell, capacitors, ordered, rails, known):
    inner = {node: number for number, stage in enumerate(ordered) for node in stage.inner}
    found = []
    for name, first, second, farads in capacitors:
        for node in (first, second):
            if node not in known and node not in inner:
                raise VulpineError(f"{path}: {cell} capacitor {name} ends on {node}, a node of no port or stage")
        owners = {inner[node] for node in (first, second) if node in inner}
        if owners:
            number = owners.pop()
            stage = ordered[number]
            reach = {*stage.inputs, stage.output, *stage.inner, *rails}
            if owners or not {first, second} <= reach:
                raise VulpineError(f"{path}: {cell} capacitor {name} joins inner node of the stage driving "
                                   f"{stage.output} to a node outside that stage")
            found.append(Capacitor(name, first, second, farads, INNER, number))
            continue
        if first in rails or second in rails:
            found.append(Capacitor(name, first, second, farads, RAIL))
            continue
        within = [number for number, stage in enumerate(ordered)
                  if stage.output in (first, second) and {first, second} - {stage.output} <= set(stage.inputs)]
        if within:
            found.append(Capacitor(name, first, second, farads, WITHIN, within[0]))
        else:
            found.append(Capacitor(name, first, second, farads, BETWEEN))
    return tuple(found)
