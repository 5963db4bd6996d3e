# ----------------------------------------------------------------------------
# ladder.py  uniform K-section RC ladder of a line set
# ----------------------------------------------------------------------------
import dataclasses

from .. import VulpineError


@dataclasses.dataclass(frozen=True)
class Ladder:
    name:       str
    sections:   int
    lines:      tuple
    resistors:  tuple
    grounds:    tuple
    couplings:  tuple

    def total_ground(self, line):
        return sum(farads for owner, _, farads in self.grounds if owner == line)

    def total_coupling(self, first, second):
        pair = {first, second}
        return sum(farads for line_a, _, line_b, _, farads in self.couplings if {line_a, line_b} == pair)


def node(line, index, sections):
    """Node name of a ladder: the line's port names at its ends, numbered inside."""
    if index == 0:
        return f"{line}_near"
    if index == sections:
        return f"{line}_far"
    return f"{line}_{index}"


def build(figures, sections):
    """A ladder of K pi sections a line, with each line's R, Cg and Cc split evenly along it."""
    if not isinstance(sections, int) or isinstance(sections, bool) or sections < 1:
        raise VulpineError(f"{figures.line_set.name}: a ladder needs a whole number of sections of 1 or more, not {sections!r}")

    # Share of a section's capacitance at each node
    # Each pi section puts half its capacitance at each of its two nodes, so
    # the end nodes carry half a section and the inner nodes a whole one.
    shares = [0.5 if index in (0, sections) else 1.0 for index in range(sections + 1)]

    name = figures.line_set.name
    for table, what in ((figures.resistance, "resistance"), (figures.ground, "ground capacitance")):
        missing = [line for line in figures.line_set.lines if line not in table]
        if missing:
            raise VulpineError(f"{name}: no {what} of {', '.join(missing)}")
    for pair in figures.coupling:
        if tuple(pair) not in figures.line_set.pairs and tuple(reversed(pair)) not in figures.line_set.pairs:
            raise VulpineError(f"{name}: coupling between {' and '.join(pair)}, which do not face each other")

    resistors, grounds, couplings = [], [], []
    for line in figures.line_set.lines:
        ohms = figures.resistance[line] / sections
        for index in range(sections):
            resistors.append((line, node(line, index, sections), node(line, index + 1, sections), ohms))
        for index, share in enumerate(shares):
            grounds.append((line, node(line, index, sections), figures.ground[line] * share / sections))
    for (first, second), farads in sorted(figures.coupling.items()):
        for index, share in enumerate(shares):
            couplings.append((first, node(first, index, sections), second, node(second, index, sections),
                              farads * share / sections))
    return Ladder(figures.line_set.name, sections, tuple(figures.line_set.lines), tuple(resistors), tuple(grounds),
                  tuple(couplings))
