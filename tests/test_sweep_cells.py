# ----------------------------------------------------------------------------
# test_sweep_cells.py  step halving and pin capacitance on extracted cells
# ----------------------------------------------------------------------------
import math
import string

import pytest

from vulpine import kit as kits
from vulpine.drivers import characterise, liberty, sweep as sweeps
from vulpine.drivers.sweep import Point, Request, sweep
from vulpine.sim import ngspice
from vulpine.solver import measure
from vulpine.solver.measure import FALL, RISE, Thresholds

from conftest import CASES, moved_past_limit, moves

pytestmark = pytest.mark.ngspice

CELLS = {"sky130_fd_sc_hd__inv_2": "extracted_inv_2.spice", "sky130_fd_sc_hd__buf_8": "extracted_buf_8.spice"}

# Delay-equivalent run against the charge between the slew thresholds
AGREEMENT = 0.03


@pytest.fixture(scope="module")
def works(tmp_path_factory, run_all):
    root = tmp_path_factory.mktemp("cells")
    kit = kits.load()
    library = liberty.read(kit.liberty("tt"))
    found = {}
    for cell, case in CELLS.items():
        netlist = kits.netlist_path("tt", cell, root)
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text((CASES / case).read_text())
        found[cell] = characterise.prepare(kit, kit.corner("tt"), cell, root, library, Thresholds())
    characterise.expect_figures(list(found.values()), run_all)
    return found


# ----------------------------------------------------------------------------
# Step halving
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("pick", ["larger first", "smaller first"])
def test_halving_check_finds_a_move_just_past_the_limit(pick):
    point = Point(1e-11, 1e-15, RISE)
    inside = {point: {"delay": 500e-12, "transition": 50e-12}}
    beyond = {point: {"delay": 500e-12 + 0.501e-12, "transition": 50e-12 + 0.099e-12}}
    pair = (beyond, inside) if pick == "larger first" else (inside, beyond)
    assert [(figure, round(moved * 1e12, 3)) for _, figure, moved in moved_past_limit(*pair)] == \
        [("delay", 0.501 if pick == "larger first" else -0.501)]


@pytest.mark.parametrize("cell", CELLS)
def test_halving_the_step_moves_no_figure_past_the_limit(works, run_all, cell, tmp_path):
    work = works[cell]
    arc = work.arcs[0]
    fast = [Point(float(work.slews[0]), float(work.loads[0]), sense) for sense in (RISE, FALL)]
    slow = [Point(float(work.slews[-1]), float(work.loads[-1]), sense) for sense in (RISE, FALL)]
    requests = [Request("delay", work.setup, arc, fast + slow, tmp_path / f"share{share}", work.expected[arc], share)
                for share in (1.0, 0.5)]

    whole, halved = sweep(requests, run_all)

    share, moved, figure, _ = max(moves(whole, halved), key=lambda found: found[0])
    print(f"{cell}: halving the step moved {figure} by {moved * 1e12:+.4f} ps, {share:.2f} of the limit")
    assert moved_past_limit(whole, halved) == []


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------
def through_resistor(work, arc, sense, resistance, folder):
    """Pin capacitance of a delay-equivalent run: the 20% to 80% time through the resistor over R ln 4."""
    setup, thresholds = work.setup, work.setup.thresholds
    start, finish = (0.0, setup.vdd) if sense == RISE else (setup.vdd, 0.0)
    fields = dict(cell=setup.cell, pin=arc.pin, resistance=f"{resistance:.6g}", models=setup.models,
                  process=setup.process, netlist=setup.netlist, temp=f"{setup.temp:g}", vdd=f"{setup.vdd:g}",
                  sources=sweeps._sources(setup, arc), start=f"{start:g}", finish=f"{finish:g}",
                  loads="\n".join(f"c{pin.lower()} {pin} 0 {float(work.loads[0]):.6e}" for pin in setup.outputs),
                  instance=f"xdut {' '.join(setup.ports)} {setup.cell}", step="0.05p", stop="3n")
    ngspice.run(folder, string.Template((CASES / "pin_through_resistor.sp").read_text()).substitute(fields))
    waves = ngspice.waveforms(folder / "pin.raw", [f"v({arc.pin})"])
    time, volts = waves["time"], waves[f"v({arc.pin})"]
    lower = measure.last_crossing(time, volts, thresholds.lower * setup.vdd, sense)
    upper = measure.last_crossing(time, volts, thresholds.upper * setup.vdd, sense)
    return abs(upper - lower) / (resistance * math.log((1 - thresholds.lower) / (1 - thresholds.upper)))


@pytest.fixture(scope="module")
def inverter_pin(works, run_all, tmp_path_factory):
    """{edge: (charge between thresholds, delay-equivalent)} of inv_2 A.

    Each resistor gives the pin the same 20% to 80% time as the ramp of the
    charge run, by the capacitance that the charge run found.
    """
    work = works["sky130_fd_sc_hd__inv_2"]
    slew = float(work.slews[len(work.slews) // 2])
    by_slew = characterise.pin_capacitances([work], run_all)[work.cell.name]["A"]
    found = {}
    for sense, charged in zip((RISE, FALL), characterise.pin_figures(by_slew)[:2]):
        folder = tmp_path_factory.mktemp(f"resistor{sense}")
        found[sense] = (charged, through_resistor(work, work.arcs[0], sense, slew / (charged * math.log(4)), folder))
    return found


def test_rising_pin_capacitance_matches_a_delay_equivalent_run(inverter_pin):
    for sense, (charged, equivalent) in inverter_pin.items():
        print(f"inv_2 A {'rise' if sense == RISE else 'fall'}: charge between thresholds {charged * 1e15:.3f} fF, "
              f"delay-equivalent {equivalent * 1e15:.3f} fF")
    (rise, equivalent), (fall, _) = inverter_pin[RISE], inverter_pin[FALL]
    assert equivalent == pytest.approx(rise, rel=AGREEMENT, abs=0)
    assert abs(fall - rise) > 2 * AGREEMENT * rise


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: with a falling input the rising output lags "
                   "a forced ramp, so less Miller charge falls between the thresholds than under a resistor")
def test_falling_pin_capacitance_matches_a_delay_equivalent_run(inverter_pin):
    fall, equivalent = inverter_pin[FALL]
    assert equivalent == pytest.approx(fall, rel=AGREEMENT, abs=0)
