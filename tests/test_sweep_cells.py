# ----------------------------------------------------------------------------
# test_sweep_cells.py  step halving and pin capacitance on extracted cells
# ----------------------------------------------------------------------------
import dataclasses

import pytest

from vulpine import kit as kits
from vulpine.drivers import characterise, liberty
from vulpine.drivers.sweep import Point, Request, sweep
from vulpine.solver.measure import FALL, RISE, Thresholds

from conftest import (ALTER_PS, CASES, altered_and_fresh, chains, moved_past_limit, moves, spread_points,
                      with_whole_section)

pytestmark = pytest.mark.ngspice

CELLS = {"sky130_fd_sc_hd__inv_2": "extracted_inv_2.spice", "sky130_fd_sc_hd__buf_8": "extracted_buf_8.spice"}

# Driver delay into the stated capacitor against the real pin
CHAIN_SHARE = 0.02


@pytest.fixture(scope="module")
def root(tmp_path_factory):
    return tmp_path_factory.mktemp("cells")


@pytest.fixture(scope="module")
def works(root, run_all):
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
    requests = [Request(work.setup, arc, fast + slow, tmp_path / f"share{share}", work.expected[arc], share)
                for share in (1.0, 0.5)]

    whole, halved = sweep(requests, run_all)

    share, moved, figure, _ = max(moves(whole, halved), key=lambda found: found[0])
    print(f"{cell}: halving the step moved {figure} by {moved * 1e12:+.4f} ps, {share:.2f} of the limit")
    assert moved_past_limit(whole, halved) == []


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def stated(root, works, run_all, tmp_path_factory):
    """{(cell, edge): (capacitance, delay into the A pin, delay into the capacitor)} of inv_2 and buf_8."""
    kit = kits.load()
    driver = characterise.pin_driver(kit, kit.corner("tt"), root, liberty.read(kit.liberty("tt")), Thresholds())
    driver = dataclasses.replace(driver, slews=(driver.middle,))
    found = characterise.pin_capacitances(list(works.values()), driver, run_all, tmp_path_factory.mktemp("pins"))
    keys = [(cell, edge) for cell in CELLS for edge in (RISE, FALL)]
    capacitances = [characterise.pin_figures(found[cell]["A"])[0 if edge == RISE else 1] for cell, edge in keys]
    delays = chains(driver, [(works[cell].setup, "A", (), capacitance, edge)
                             for (cell, edge), capacitance in zip(keys, capacitances)], tmp_path_factory.mktemp("chain"))
    return {key: (capacitance, *pair) for key, capacitance, pair in zip(keys, capacitances, delays)}


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", [RISE, FALL], ids=["rise", "fall"])
def test_stated_pin_capacitance_gives_the_driver_the_delay_of_the_real_pin(stated, cell, edge):
    capacitance, real, plain = stated[(cell, edge)]
    print(f"{cell} A {'rise' if edge == RISE else 'fall'}: {capacitance * 1e15:.3f} fF, driver delay "
          f"{real * 1e12:.3f} ps into the pin and {plain * 1e12:.3f} ps into the capacitor")
    assert abs(plain - real) <= CHAIN_SHARE * real


def test_inverter_pin_states_its_rising_and_falling_edges_apart(stated):
    rise, fall = (stated[("sky130_fd_sc_hd__inv_2", edge)][0] for edge in (RISE, FALL))
    assert rise - fall > 0.05 * rise


# ----------------------------------------------------------------------------
# Runs set by alter
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_runs_set_by_alter_give_the_figures_of_fresh_circuits(works, cell, tmp_path):
    work = works[cell]
    arc = work.arcs[0]

    found = altered_and_fresh(work, arc, spread_points(work, arc), tmp_path)

    point, figure, altered, fresh = max(found, key=lambda entry: abs(entry[2] - entry[3]))
    print(f"{arc.label}: largest gap {(altered - fresh) * 1e12:+.4f} ps, {figure} at slew {point.slew * 1e12:.4g} ps, "
          f"load {point.load * 1e15:.4g} fF")
    assert all(abs(altered - fresh) <= ALTER_PS * 1e-12 for _, _, altered, fresh in found)


# ----------------------------------------------------------------------------
# FET model files alone
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cell", CELLS)
def test_fet_model_files_give_the_figures_of_the_whole_section(works, cell, tmp_path, monkeypatch):
    work = works[cell]
    arc = work.arcs[0]

    found = with_whole_section(work, arc, spread_points(work, arc), tmp_path, monkeypatch)

    point, figure, alone, whole = max(found, key=lambda entry: abs(entry[2] - entry[3]))
    print(f"{arc.label}: largest gap {(alone - whole) * 1e12:+.4f} ps, {figure} at slew {point.slew * 1e12:.4g} ps")
    assert all(abs(alone - whole) <= ALTER_PS * 1e-12 for _, _, alone, whole in found)
