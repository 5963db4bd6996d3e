# ----------------------------------------------------------------------------
# test_three_state_cells.py  ebufn_4 three-state figures against .meas decks
# ----------------------------------------------------------------------------
import dataclasses
import string

import pytest

from vulpine import kit as kits
from vulpine.drivers import characterise, liberty, pin_capacitance
from vulpine.drivers.pin_capacitance import Load
from vulpine.drivers.sweep import (DELAY, DEPARTURE, HANDOFF, HOLD_RESISTANCE, PULL_RESISTANCE, RELEASE, Point,
                                   Request, sweep)
from vulpine.sim import ngspice
from vulpine.solver.measure import FALL, RISE, Thresholds

from conftest import (ALTER_PS, CASES, altered_and_fresh, chains, measured, moved_past_limit, moves, spread_points,
                      with_whole_section)

pytestmark = pytest.mark.ngspice

CELL = "sky130_fd_sc_hd__ebufn_4"
CASE = "extracted_ebufn_4.spice"

# Point of every check
SLEW  = 100e-12
LOAD  = 20e-15
LOWER = 0.2
UPPER = 0.8
RAMP  = SLEW / (UPPER - LOWER)

# Agreement with the .meas decks
DELAY_PS    = 0.5
DELAY_SHARE = 0.005
CHAIN_SHARE = 0.02

# Capacitance of a pin
LEAST_PIN    = 1e-15
GREATEST_PIN = 30e-15

# Reference runs
STEP = "0.1p"
STOP = "2n"


# ----------------------------------------------------------------------------
# Reference decks
# ----------------------------------------------------------------------------
HEAD = """\
* $title
.lib "$models" $process
.include "$netlist"
.temp $temp

vpwr VPWR 0 $vdd
vpb  VPB  0 $vdd
vgnd VGND 0 0
vnb  VNB  0 0
xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_4
"""

# The measures run in the control block, because a netlist .meas cannot take
# its level from an earlier measure such as the held level.
DISABLE = """\
va    A    0 $level
vte   TE_B 0 pwl(0 0 $delay 0 $end $vdd)
rpull Z pull $pull
vpull pull 0 $rail
cload Z 0 $load

.control
tran $step $stop 0 $step
meas tran held find v(Z) at=0
let level = held + $departure
meas tran delay trig v(TE_B) val=$middle rise=1 targ v(Z) val=$$&level $direction=1
let early = held + $lower * ($rail - held)
let late = held + $upper * ($rail - held)
meas tran slew trig v(Z) val=$$&early $direction=1 targ v(Z) val=$$&late $direction=1
.endc
.end
"""

ENABLE = """\
va    A    0 pwl(0 0 $delay $vdd)
vte   TE_B 0 pwl(0 $vdd $lead $vdd $ramp_end 0)
cload Z 0 $load
.ic v(Z)=0

* Hold of Z at ground until the release
vhold hold 0 pwl(0 1 $release 1 $released 0)
shold Z 0 hold 0 hold
.model hold sw vt=0.5 vh=0.1 ron=$hold roff=1e12

.control
tran $step $stop 0 $step
meas tran delay trig v(TE_B) val=$middle fall=1 targ v(Z) val=$middle rise=1
.endc
.end
"""


def reference(setup, body, folder, name, **fields):
    """One meas result of a reference deck run on the extracted cell."""
    common = dict(title=f"{CELL} {folder.name}", models=setup.models, process=setup.process,
                  netlist=setup.netlist, temp=f"{setup.temp:g}", vdd=f"{setup.vdd:g}", delay=f"{DELAY:g}",
                  end=f"{DELAY + RAMP:.6e}", middle=f"{setup.vdd / 2:g}", step=STEP, stop=STOP)
    deck = string.Template(HEAD + "\n" + body).substitute(common | fields)
    return measured(ngspice.run(folder, deck), name)


def agrees(found, expected):
    """Within 0.5 ps or 0.5% of the expected delay, whichever is larger."""
    return abs(found - expected) <= max(DELAY_PS * 1e-12, DELAY_SHARE * abs(expected))


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("expected, found, agreeing", [
    (50e-12,  50.499e-12,  True),
    (50e-12,  50.501e-12,  False),
    (50e-12,  49.499e-12,  False),
    (200e-12, 200.99e-12,  True),
    (200e-12, 201.01e-12,  False),
    (200e-12, 198.99e-12,  False),
])
def test_agreement_takes_the_larger_limit(expected, found, agreeing):
    assert agrees(found, expected) is agreeing


def test_measure_reads_its_value():
    log = "held                =  1.254745e-01\ndelay               =  1.019626e-10 targ=  1.95e-10 trig=  9.33e-11\n"
    assert measured(log, "delay") == pytest.approx(1.019626e-10, rel=1e-12, abs=0)


@pytest.mark.parametrize("log", ["held                =  1.254745e-01\n",
                                 "delay               =  failed\n",
                                 ""])
def test_a_missing_or_garbled_measure_fails(log):
    with pytest.raises(ValueError):
        measured(log, "delay")


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def root(tmp_path_factory):
    root = tmp_path_factory.mktemp("ebufn")
    for cell, case in ((CELL, CASE), ("sky130_fd_sc_hd__inv_2", "extracted_inv_2.spice")):
        netlist = kits.netlist_path("tt", cell, root)
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text((CASES / case).read_text())
    return root


@pytest.fixture(scope="module")
def work(root, run_all):
    kit = kits.load()
    found = characterise.prepare(kit, kit.corner("tt"), CELL, root, liberty.read(kit.liberty("tt")), Thresholds())
    characterise.expect_figures([found], run_all)
    return found


def three_state_arc(work, kind, level):
    return next(arc for arc in work.arcs if arc.kind == kind and arc.level == level)


@pytest.fixture(scope="module")
def swept(work, run_all, tmp_path_factory):
    """{(kind, level or edge): figures} of every sweep run, all in one pool."""
    folder = tmp_path_factory.mktemp("sweep")
    keys, requests = [], []
    for kind, level in (("three_state_disable", 0), ("three_state_disable", 1), ("three_state_enable", 1)):
        arc = three_state_arc(work, kind, level)
        (sense,) = arc.inputs
        keys.append((kind, level))
        requests.append(Request(work.setup, arc, [Point(SLEW, LOAD, sense)],
                                folder / f"{kind}{level}", work.expected[arc]))

    # A disable run states its released edge's slew only as a rough run.
    for level in (0, 1):
        arc = three_state_arc(work, "three_state_disable", level)
        keys.append(("rough disable", level))
        requests.append(Request(work.setup, arc, [Point(SLEW, LOAD, arc.inputs[0])], folder / f"rough{level}"))

    results = sweep(requests, run_all)

    return {key: next(iter(found.values())) for key, found in zip(keys, results)}


# ----------------------------------------------------------------------------
# Disable delay
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("level", [0, 1])
@pytest.mark.parametrize("figure", ["delay", "slew"])
def test_disable_figure_matches_a_meas_deck(work, swept, level, figure, tmp_path):
    setup = work.setup
    figures = swept[("three_state_disable", level)]
    direction = FALL if level else RISE
    expected = reference(setup, DISABLE, tmp_path / f"disable{level}", figure,
                         level=f"{setup.vdd * level:g}", rail=f"{setup.vdd * (1 - level):g}",
                         pull=f"{PULL_RESISTANCE:g}", load=f"{LOAD:g}",
                         departure=f"{direction * DEPARTURE * setup.vdd:g}", lower=f"{LOWER:g}", upper=f"{UPPER:g}",
                         direction="rise" if direction == RISE else "fall")
    found = figures["delay"] if figure == "delay" else swept[("rough disable", level)]["transition"]
    print(f"{CELL} disable A={level} {figure}: sweep {found * 1e12:.3f} ps, .meas {expected * 1e12:.3f} ps")
    assert agrees(found, expected)


def test_disable_delays_feed_the_tables_of_their_levels(swept):
    assert swept[("three_state_disable", 0)]["output_sense"] == RISE
    assert swept[("three_state_disable", 1)]["output_sense"] == FALL


@pytest.mark.parametrize("level", [0, 1])
def test_disable_runs_hold_the_released_slew_only_when_rough(swept, level):
    assert "transition" not in swept[("three_state_disable", level)]
    assert swept[("rough disable", level)]["transition"] > 0


# ----------------------------------------------------------------------------
# Enable delay
# ----------------------------------------------------------------------------
def test_enable_delay_matches_a_meas_deck(work, swept, tmp_path):
    figures = swept[("three_state_enable", 1)]
    lead = DELAY + HANDOFF
    expected = reference(work.setup, ENABLE, tmp_path / "enable1", "delay", load=f"{LOAD:g}", lead=f"{lead:g}",
                         ramp_end=f"{lead + RAMP:.6e}", release=f"{lead - RELEASE:g}",
                         released=f"{lead - RELEASE + DELAY:g}", hold=f"{HOLD_RESISTANCE:g}")
    print(f"{CELL} enable A=1: sweep {figures['delay'] * 1e12:.3f} ps, .meas {expected * 1e12:.3f} ps")
    assert figures["output_sense"] == RISE
    assert agrees(figures["delay"], expected)


# ----------------------------------------------------------------------------
# Output capacitance
# ----------------------------------------------------------------------------
# The chains of TE_B, which falls outside signoff's factor of 1.35 from the
# charge over its swing, stand in for that comparison.
LINKS = [("Z", (("A", 0), ("TE_B", 1))), ("Z", (("A", 1), ("TE_B", 1))), ("TE_B", (("A", 0),)), ("TE_B", (("A", 1),))]


@pytest.fixture(scope="module")
def pins(root, work, run_all, tmp_path_factory):
    """{(pin, side state, edge): (capacitance, delay into the pin, delay into the capacitor)} of TE_B and of Z off."""
    kit = kits.load()
    driver = characterise.pin_driver(kit, kit.corner("tt"), root, liberty.read(kit.liberty("tt")), Thresholds())
    driver = dataclasses.replace(driver, slews=(driver.middle,))
    loads = [Load(setup=work.setup, pin=pin, side=side, least=float(work.loads[0])) for pin, side in LINKS]
    found = pin_capacitance.capacitances(driver, loads, tmp_path_factory.mktemp("pins"), run_all)
    keys = [(load.pin, load.side, edge) for load in loads for edge in (RISE, FALL)]
    capacitances = [found[load][driver.middle][0 if edge == RISE else 1] for load in loads for edge in (RISE, FALL)]
    delays = chains(driver, [(work.setup, pin, side, capacitance, edge)
                             for (pin, side, edge), capacitance in zip(keys, capacitances)], tmp_path_factory.mktemp("chain"))
    return {key: (capacitance, *pair) for key, capacitance, pair in zip(keys, capacitances, delays)}


@pytest.mark.parametrize("pin, side", LINKS, ids=["Z off, A low", "Z off, A high", "TE_B, A low", "TE_B, A high"])
@pytest.mark.parametrize("edge", [RISE, FALL], ids=["rise", "fall"])
def test_pin_capacitance_gives_the_driver_the_delay_of_the_real_pin(pins, pin, side, edge):
    capacitance, real, plain = pins[(pin, side, edge)]
    state = ",".join(f"{name}={level}" for name, level in side)
    print(f"{CELL} {pin} [{state}] {'rise' if edge == RISE else 'fall'}: {capacitance * 1e15:.3f} fF, driver delay "
          f"{real * 1e12:.3f} ps into the pin and {plain * 1e12:.3f} ps into the capacitor")
    assert LEAST_PIN < capacitance < GREATEST_PIN
    assert abs(plain - real) <= CHAIN_SHARE * real


# ----------------------------------------------------------------------------
# Disable step
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("level", [0, 1])
def test_halving_the_disable_step_moves_no_figure_past_the_limit(work, run_all, level, tmp_path):
    arc = three_state_arc(work, "three_state_disable", level)
    (sense,) = arc.inputs

    # The next to largest load of the kit's index is where a step from the
    # whole output edge moved a disable delay by 1.5 ps, past the limit.
    points = [Point(float(work.slews[0]), float(work.loads[0]), sense),
              Point(float(work.slews[0]), float(work.loads[-2]), sense),
              Point(float(work.slews[-1]), float(work.loads[-1]), sense)]
    requests = [Request(work.setup, arc, points, tmp_path / f"share{share}", work.expected[arc], share)
                for share in (1.0, 0.5)]

    whole, halved = sweep(requests, run_all)

    share, moved, figure, _ = max(moves(whole, halved), key=lambda found: found[0])
    print(f"{CELL} disable A={level}: halving the step moved {figure} by {moved * 1e12:+.4f} ps, {share:.2f} of the limit")
    assert moved_past_limit(whole, halved) == []


# ----------------------------------------------------------------------------
# Runs set by alter
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("kind, level", [("combinational", None), ("three_state_enable", 1), ("three_state_disable", 0),
                                         ("three_state_disable", 1)],
                         ids=["A to Z", "enable, A high", "disable, A low", "disable, A high"])
def test_runs_set_by_alter_give_the_figures_of_fresh_circuits(work, kind, level, tmp_path):
    arc = three_state_arc(work, kind, level)

    found = altered_and_fresh(work, arc, spread_points(work, arc), tmp_path)

    point, figure, altered, fresh = max(found, key=lambda entry: abs(entry[2] - entry[3]))
    print(f"{arc.label}: largest gap {(altered - fresh) * 1e12:+.4f} ps, {figure} at slew {point.slew * 1e12:.4g} ps, "
          f"load {point.load * 1e15:.4g} fF")
    assert all(abs(altered - fresh) <= ALTER_PS * 1e-12 for _, _, altered, fresh in found)


# ----------------------------------------------------------------------------
# FET model files alone
# ----------------------------------------------------------------------------
def test_fet_model_files_give_the_figures_of_the_whole_section(work, tmp_path, monkeypatch):
    arc = three_state_arc(work, "three_state_enable", 1)

    found = with_whole_section(work, arc, spread_points(work, arc), tmp_path, monkeypatch)

    point, figure, alone, whole = max(found, key=lambda entry: abs(entry[2] - entry[3]))
    print(f"{arc.label}: largest gap {(alone - whole) * 1e12:+.4f} ps, {figure} at slew {point.slew * 1e12:.4g} ps")
    assert all(abs(alone - whole) <= ALTER_PS * 1e-12 for _, _, alone, whole in found)
