# ----------------------------------------------------------------------------
# sweep.py  ngspice sweeps of one cell arc
# ----------------------------------------------------------------------------
import dataclasses
import string
from pathlib import Path

from .. import VulpineError
from ..kit import device_models
from ..sim import ngspice
from ..solver import measure
from ..solver.measure import FALL, RISE

DECKS    = Path(__file__).resolve().parents[2] / "decks"
DELAY    = 10e-12
ATTEMPTS = 4
LEAST    = 20

# Step rule
# The longest step stays at 10 ps even on slow output edges, because the first
# stage of a buffer or a mux switches in tens of picoseconds while its output
# under a heavy load takes nanoseconds. At 20 ps a mux2_1 delay moved by 1.7
# times the limit that the step must meet.
EDGE_STEPS    = 80
LONGEST_STEP  = 10e-12
SHORTEST_STEP = 0.1e-12
ROUGH_STEPS   = 500
SEGMENTS      = 16

# Three-state disable
# A disabled output is pulled towards the other rail through this resistance,
# and its disable delay ends where it has left its driven level by this share
# of the supply.
PULL_RESISTANCE = 10e3
DEPARTURE       = 0.1

# Three-state enable
# The data inputs take their levels this long before the enable edge while a
# switch holds the output at the other rail, and the switch lets go a little
# before the edge begins.
HANDOFF         = 1e-9
HOLD_RESISTANCE = 1e3
RELEASE         = 0.1e-9


@dataclasses.dataclass(frozen=True)
class Point:
    slew:  float
    load:  float
    sense: int


@dataclasses.dataclass(frozen=True)
class Arc:
    """One input to output arc under one side state.

    A combinational arc runs both input edges. A three-state arc runs the one
    edge that enables or disables the output, and its level is the one that
    the enabled output drives. Before an enable edge, the inputs named in
    before move from those levels to their side levels.
    """
    cell:   str
    pin:    str
    output: str
    side:   tuple
    sense:  str
    kind:   str = "combinational"
    level:  int = None
    before: tuple = ()

    @property
    def edges(self):
        """((input sense, output sense), ...) of the runs; a disable arc's output sense names its table."""
        if self.sense not in ("positive_unate", "negative_unate"):
            raise VulpineError(f"{self.label}: an arc under one side state is positive or negative unate, not {self.sense}")
        flip = 1 if self.sense == "positive_unate" else -1
        if self.kind == "combinational":
            return ((RISE, flip * RISE), (FALL, flip * FALL))
        if self.kind not in ("three_state_enable", "three_state_disable"):
            raise VulpineError(f"{self.label}: arc kind {self.kind!r} is not known")
        if self.level not in (0, 1):
            raise VulpineError(f"{self.label}: a three-state arc needs the level that its output drives")
        if self.kind == "three_state_enable":
            return ((flip * RISE, RISE if self.level else FALL),)
        return ((flip * RISE, FALL if self.level else RISE),)

    @property
    def inputs(self):
        return tuple(sense for sense, _ in self.edges)

    @property
    def span(self):
        """Share of the output's edge that a delay spans, which sets the run's step and settling time.

        A disable delay ends once the released output has left its level by a
        tenth of the supply, early in an edge that the pull resistor makes slow.
        """
        return DEPARTURE if self.kind == "three_state_disable" else 1.0

    @property
    def lead(self):
        """Time from the start of a run to the start of its input ramp."""
        return DELAY + HANDOFF if self.kind == "three_state_enable" else DELAY

    def output_sense(self, sense):
        for edge, out in self.edges:
            if edge == sense:
                return out
        raise VulpineError(f"{self.label}: runs no {'rising' if sense == RISE else 'falling'} input edge")

    @property
    def label(self):
        side = ",".join(f"{pin}={level}" for pin, level in self.side)
        kind = "" if self.kind == "combinational" else f" {self.kind}"
        return f"{self.cell}:{self.pin}->{self.output}{kind}" + (f"[{side}]" if side else "")


@dataclasses.dataclass(frozen=True)
class Expected:
    """Delay and output slew of one arc at the four corners of its index, by input sense."""
    slews:  tuple
    loads:  tuple
    values: dict

    def at(self, point):
        """{figure: value} that a point can expect, bilinear between the corners and held at their edges."""
        (least_slew, greatest_slew), (least_load, greatest_load) = self.slews, self.loads
        across = min(max((point.slew - least_slew) / (greatest_slew - least_slew), 0.0), 1.0)
        down = min(max((point.load - least_load) / (greatest_load - least_load), 0.0), 1.0)
        found = {}
        for figure, by_sense in self.values.items():
            if point.sense not in by_sense:
                raise VulpineError(f"no expected {figure} for input sense {point.sense}")
            (low_low, low_high), (high_low, high_high) = by_sense[point.sense]
            found[figure] = ((1 - across) * ((1 - down) * low_low + down * low_high)
                             + across * ((1 - down) * high_low + down * high_high))
        return found


@dataclasses.dataclass(frozen=True)
class Setup:
    """What every deck of one cell at one corner shares."""
    cell:       str
    ports:      tuple
    inputs:     tuple
    outputs:    tuple
    power:      tuple
    ground:     tuple
    corner:     str
    process:    str
    vdd:        float
    temp:       float
    models:     str
    netlist:    str
    thresholds: measure.Thresholds
    settle:     float

    def stop(self, point, attempt, expected=None, lead=DELAY, span=1.0):
        """Run length, with a settling time that doubles each attempt.

        Without expected figures the run holds the whole ramp and a settling
        time that grows with load, as the rough runs that find those figures
        need. With them the last crossing that the run measures is expected
        within 80% of the run, and the settling time is twice the span of the
        output's expected edge that the delay covers. A delay run may end
        before its input ramp does, since nothing after the end of a run moves
        a crossing before it.
        """
        ramp = self.thresholds.ramp(point.slew)
        if expected is None:
            return lead + ramp + (2 ** attempt) * (0.2e-9 + ramp + self.settle * point.load)
        last = lead + self.thresholds.input * ramp + max(expected["delay"], 0.0)
        edge = span * self.thresholds.ramp(expected["transition"])
        return last / measure.USABLE + (2 ** attempt) * (0.2e-9 + 2 * edge)

    def step(self, point, stop, expected=None, span=1.0):
        """Longest time step: a share of the span of the output's expected edge, or of the whole run without one."""
        if expected is None:
            return stop / ROUGH_STEPS
        edge = span * self.thresholds.ramp(expected["transition"])
        return min(max(edge / EDGE_STEPS, SHORTEST_STEP), LONGEST_STEP)


@dataclasses.dataclass
class Batch:
    setup:    Setup
    arc:      Arc
    folder:   Path
    points:   list
    stops:    list
    expected: Expected = None
    share:    float = 1.0
    own:      dict = None

    def steps(self):
        """The longest time step of each run, a share of the rule's step."""
        found = []
        for point, stop in zip(self.points, self.stops):
            figures = self.expected.at(point) if self.expected else None
            found.append(self.share * self.setup.step(point, stop, figures, self.arc.span))
        return found

    def cost(self):
        """Time steps of all its runs at their longest step."""
        return sum(stop / step for stop, step in zip(self.stops, self.steps()))


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def _level(high):
    return "{vdd}" if high else "0"


def _sources(setup, arc):
    before = dict(arc.before)
    lines = [f"v{name.lower()} {name} 0 {{vdd}}" for name in setup.power]
    lines += [f"v{name.lower()} {name} 0 0" for name in setup.ground]
    for pin, high in arc.side:
        if pin in before:
            lines.append(f"v{pin.lower()} {pin} 0 pwl(0 {_level(before[pin])} {DELAY:g} {_level(high)})")
        else:
            lines.append(f"v{pin.lower()} {pin} 0 {_level(high)}")
    return "\n".join(lines)


def ramp_values(lead, ramp, start, finish):
    """Time and level pairs of a PWL ramp of equal straight segments, each corner an ngspice breakpoint."""
    pairs = [(0.0, start), (lead, start)]
    pairs += [(lead + ramp * number / SEGMENTS, start + (finish - start) * number / SEGMENTS)
              for number in range(1, SEGMENTS + 1)]
    return " ".join(f"{time:.9e} {level:.9g}" for time, level in pairs)


def alter_lines(point_number, source, ramp, capacitor=None, load=None):
    """ngspice lines that set a run's ramp and load on the circuit as read, none for the first run.

    alter sets the source's PWL and the capacitor in place, which spares the
    circuit's re-parse that alterparam and reset cost on every run.
    """
    if point_number == 0:
        return []
    lines = [f"alter @{source}[pwl] = [ {ramp} ]"]
    if capacitor:
        lines.append(f"alter {capacitor} = {load:.6e}")
    return lines


def external(load, own, pin):
    """The capacitor of a run at a table's load, which holds the pin's own capacitance."""
    if load <= own:
        raise VulpineError(f"pin {pin}: a table load of {load * 1e15:.6g} fF does not lie above the pin's own "
                           f"capacitance of {own * 1e15:.6g} fF")
    return load - own


def _settings(batch):
    """[(PWL of the switching input, external load)] of each run of a batch."""
    found, own = [], batch.own or {}
    for point in batch.points:
        start, finish = (0.0, batch.setup.vdd) if point.sense == RISE else (batch.setup.vdd, 0.0)
        ramp = ramp_values(batch.arc.lead, batch.setup.thresholds.ramp(point.slew), start, finish)
        found.append((ramp, external(point.load, own.get(batch.arc.output_sense(point.sense), 0.0), batch.arc.output)))
    return found


def _runs(batch, settings, probes):
    lines = []
    for number, ((ramp, load), stop, step) in enumerate(zip(settings, batch.stops, batch.steps())):
        lines += [*alter_lines(number, "vin", ramp, "cload", load),
                  f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
                  f"write p{number:04d}.raw {' '.join(probes)}",
                  "destroy all"]
    return "\n".join(lines)


def _output_state(setup, arc):
    """Deck lines that set where a three-state output starts or what pulls it once disabled."""
    if arc.kind == "three_state_enable":
        start = 0.0 if arc.level else setup.vdd
        release = arc.lead - RELEASE
        return (f"* Bus handoff. The output starts at the other rail and a switch holds it\n"
                f"* there while the data inputs take their levels, then lets go.\n"
                f".ic v({arc.output})={start:g}\n"
                f"vpull pull 0 {'0' if arc.level else '{vdd}'}\n"
                f"vhold hold 0 pwl(0 1 {release:g} 1 {release + DELAY:g} 0)\n"
                f"shold {arc.output} pull hold 0 handoff\n"
                f".model handoff sw vt=0.5 vh=0.1 ron={HOLD_RESISTANCE:g} roff=1e12")
    if arc.kind == "three_state_disable":
        rail = "{vdd}" if arc.level == 0 else "0"
        return (f"* Pull load towards the other rail, which the output follows once disabled\n"
                f"rpull {arc.output} pull {PULL_RESISTANCE:g}\n"
                f"vpull pull 0 {rail}")
    return "* The output starts where the cell drives it."


def deck(batch):
    setup, arc = batch.setup, batch.arc
    settings = _settings(batch)
    if not settings:
        raise VulpineError(f"{arc.label}: a batch without points has no deck")
    fields = dict(cell=setup.cell, pin=arc.pin, output=arc.output, corner=setup.corner,
                  models=device_models(setup.models, setup.process), netlist=setup.netlist, temp=f"{setup.temp:g}",
                  vdd=f"{setup.vdd:g}", sources=_sources(setup, arc), ramp=settings[0][0],
                  load=f"{settings[0][1]:.6e}", segments=SEGMENTS,
                  instance=f"xdut {' '.join(setup.ports)} {setup.cell}", output_state=_output_state(setup, arc),
                  runs=_runs(batch, settings, [f"v({arc.pin})", f"v({arc.output})"]))
    template = DECKS / "delay_sweep.sp"
    try:
        return string.Template(template.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise VulpineError(f"{template}: template field {error} not filled") from error


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run_batch(batch):
    """[(point, figures or None when the run was too short)] of one ngspice process."""
    ngspice.run(batch.folder, deck(batch))
    setup, arc, outcomes = batch.setup, batch.arc, []
    for number, point in enumerate(batch.points):
        raw = batch.folder / f"p{number:04d}.raw"
        what = f"{batch.folder} point {number} ({arc.label}, slew {point.slew:.4g} s, load {point.load:.4g} F)"
        try:
            waves = ngspice.waveforms(raw, [f"v({arc.pin})", f"v({arc.output})"])
            figures = _delay_figures(waves, setup, arc, point, what, batch.expected is None)
        except measure.MeasureError as error:
            if not error.late:
                raise
            figures = None
        outcomes.append((point, figures))
        raw.unlink()
    return outcomes


def _delay_figures(waves, setup, arc, point, what, rough):
    """{"delay", "transition", "output_sense"} of one run.

    A disable run states its released edge's slew only as a rough run, whose
    figure sets the step and length of the later runs. Those end soon after
    the departure and hold no slew, since a released output drives no edge
    that a table states.
    """
    time, vin, vout = waves["time"], waves[f"v({arc.pin})"], waves[f"v({arc.output})"]
    out = arc.output_sense(point.sense)
    if arc.kind == "three_state_disable":
        # The output leaves its driven level in the direction of the pull, so
        # it rises away from a driven 0 (the 0 to Z table) and falls from a 1.
        # Its slew runs from that level to the pull's rail.
        delay = measure.departure(time, vin, vout, setup.vdd, point.sense, out, DEPARTURE, setup.thresholds, what)
        if not rough:
            return {"delay": delay, "output_sense": out}
        edge = measure.transition(time, vout, setup.vdd, out, setup.thresholds, what, start=float(vout[0]))
    else:
        delay = measure.delay(time, vin, vout, setup.vdd, point.sense, out, setup.thresholds, what)
        edge = measure.transition(time, vout, setup.vdd, out, setup.thresholds, what)
    return {"delay": delay, "transition": edge, "output_sense": out}


@dataclasses.dataclass
class Request:
    """Runs of one arc at points of its tables, whose loads hold the output's own capacitance by output sense."""
    setup:    Setup
    arc:      Arc
    points:   list
    folder:   Path
    expected: Expected = None
    share:    float = 1.0
    own:      dict = None


def chunk_size(total, workers):
    """Points a batch: two batches a worker, since loading the models costs as much as tens of runs."""
    return max(LEAST, -(-total // (2 * max(1, workers))))


def sweep(requests, run_all, workers=1, title=None):
    """[{point: figures}] for each request, all in one pool, rerunning runs that ended too early."""
    results = [{} for _ in requests]
    waiting = [list(dict.fromkeys(request.points)) for request in requests]
    for attempt in range(ATTEMPTS):
        batches, owners = [], []
        size = chunk_size(sum(map(len, waiting)), workers)
        for number, (request, points) in enumerate(zip(requests, waiting)):
            # Every count-th point goes to one batch, so that the slow corner of
            # a grid is shared out rather than left to one batch.
            count = -(-len(points) // size)
            for part in range(count):
                chunk = points[part::count]
                folder = Path(request.folder) / f"delay-a{attempt}-c{part:02d}"
                stops = [request.setup.stop(point, attempt, request.expected.at(point) if request.expected else None,
                                            request.arc.lead, request.arc.span)
                         for point in chunk]
                batches.append(Batch(request.setup, request.arc, folder, chunk, stops, request.expected,
                                     request.share, request.own))
                owners.append(number)
        if not batches:
            break

        # Longest batches first, so that the pool does not end on one of them
        order = sorted(range(len(batches)), key=lambda number: -batches[number].cost())
        batches, owners = [batches[number] for number in order], [owners[number] for number in order]
        waiting = [[] for _ in requests]
        named = title and (f"{title}, rerun {attempt}" if attempt else title)
        for owner, outcomes in zip(owners, run_all(run_batch, batches, title=named)):
            for point, figures in outcomes:
                if figures is None:
                    waiting[owner].append(point)
                else:
                    results[owner][point] = figures
    for request, points in zip(requests, waiting):
        if points:
            raise VulpineError(f"{request.folder}: {len(points)} {request.arc.label} runs had not settled "
                               f"after {ATTEMPTS} ever longer runs")
    return results
