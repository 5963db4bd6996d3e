# ----------------------------------------------------------------------------
# test_characterise_pure.py  bounds, slowest states and grid refinement
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from vulpine import VulpineError
from vulpine.drivers import characterise
from vulpine.drivers.characterise import TARGET, allowed, check_between, midpoints, refine, slowest, tables_of
from vulpine.drivers.sweep import Arc, Point
from vulpine.solver.measure import FALL, RISE

PS, FF = 1e-12, 1e-15

SLEWS = np.array([10, 40, 150]) * PS
LOADS = np.array([1, 4, 20]) * FF
ARC   = Arc("test_buf", "A", "X", (), "positive_unate")


def bilinear(slew, load, sense):
    """Delay and transition that bilinear interpolation reproduces exactly."""
    delay      = 5 * PS + 0.05 * slew + 400 * load + 2e13 * slew * load + (1 * PS if sense == RISE else 0)
    transition = 8 * PS + 0.02 * slew + 900 * load + 1e13 * slew * load
    return {"delay": delay, "transition": transition}


def results_of(arc, figures=bilinear):
    found = {}
    for slews, loads in ((SLEWS, LOADS), (midpoints(SLEWS), midpoints(LOADS))):
        for slew in slews:
            for load in loads:
                for sense in (RISE, FALL):
                    found[Point(float(slew), float(load), sense)] = figures(slew, load, sense)
    return {arc: found}


def checks_of(results, group=(ARC,)):
    tables = tables_of(list(group), results, SLEWS, LOADS)
    return check_between(list(group), results, tables, SLEWS, LOADS)


# Bound
@pytest.mark.parametrize("measured, bound", [
    ( 39 * PS, 2.0  * PS),
    ( 40 * PS, 2.0  * PS),
    ( 41 * PS, 2.05 * PS),
    (-41 * PS, 2.05 * PS),
    (  0.0,    2.0  * PS),
])
def test_allowed_is_two_picoseconds_or_five_percent(measured, bound):
    assert allowed(measured) == pytest.approx(bound, rel=1e-12, abs=0)


# Slowest side state
@pytest.mark.parametrize("figures", [
    {"A1=0": {"delay": 30 * PS}, "A1=1": {"delay": 45 * PS}},
    {"A1=1": {"delay": 45 * PS}, "A1=0": {"delay": 30 * PS}},
], ids=["larger last", "larger first"])
def test_slowest_picks_the_larger_delay(figures):
    assert slowest(figures) == ("A1=1", {"delay": 45 * PS})


def test_slowest_picks_the_first_on_a_tie():
    figures = {"B1=0": {"delay": 30 * PS}, "B1=1": {"delay": 30 * PS}}

    assert slowest(figures)[0] == "B1=0"


def test_slowest_of_nothing_raises():
    with pytest.raises(VulpineError):
        slowest({})


# Tables
def test_midpoints():
    assert midpoints([1, 3, 10]) == pytest.approx([2, 6.5], rel=1e-6, abs=0)


@pytest.mark.parametrize("order", [1, -1], ids=["slow state last", "slow state first"])
def test_tables_of_take_the_largest_delay_and_the_largest_slew_at_each_entry(order):
    def doubled(slew, load, sense):
        return {"delay": 2 * bilinear(slew, load, sense)["delay"], "transition": 1 * PS}

    fast    = Arc("test_a21", "A1", "Y", (("A2", 0),), "positive_unate")
    slow    = Arc("test_a21", "A1", "Y", (("A2", 1),), "positive_unate")
    results = results_of(fast) | results_of(slow, doubled)

    tables = tables_of([fast, slow][::order], results, SLEWS, LOADS)

    # The slower state's edge is the sharper one here, so the slew comes from the other state.
    assert tables["cell_rise"].values[2, 1]       == pytest.approx(2 * bilinear(SLEWS[2], LOADS[1], RISE)["delay"], rel=1e-6, abs=0)
    assert tables["rise_transition"].values[2, 1] == pytest.approx(bilinear(SLEWS[2], LOADS[1], RISE)["transition"], rel=1e-6, abs=0)
    assert set(tables) == {"cell_rise", "rise_transition", "cell_fall", "fall_transition"}


# Checks between grid points
def test_check_between_a_bilinear_cell_finds_no_error():
    checks = checks_of(results_of(ARC))

    assert len(checks) == 4 * 2 * 2
    assert max(check["error"] for check in checks) == pytest.approx(0, abs=1e-24)


def test_check_between_reports_a_perturbed_centre():
    results = results_of(ARC)
    centre = Point(float(midpoints(SLEWS)[1]), float(midpoints(LOADS)[0]), FALL)
    results[ARC][centre] = dict(results[ARC][centre], delay=results[ARC][centre]["delay"] + 3 * PS)

    checks = checks_of(results)
    missed = [check for check in checks if check["error"] > 1e-18]

    assert len(missed) == 1
    assert (missed[0]["table"], missed[0]["row"], missed[0]["column"]) == ("cell_fall", 1, 0)
    assert missed[0]["error"] == pytest.approx(3 * PS, rel=1e-9, abs=0)
    assert missed[0]["bound"] == pytest.approx(allowed(missed[0]["measured"]), rel=1e-6, abs=0)


# Refinement
def test_refine_splits_only_the_interval_past_the_target():
    bound = 2 * PS
    checks = [dict(row=0, column=1, error=TARGET * bound * 1.001, bound=bound),
              dict(row=1, column=0, error=TARGET * bound * 0.999, bound=bound)]

    slews, loads, changed = refine(SLEWS, LOADS, checks)

    assert changed
    assert slews == pytest.approx([10 * PS, 25 * PS, 40 * PS, 150 * PS], rel=1e-6, abs=0)
    assert loads == pytest.approx([1 * FF, 4 * FF, 12 * FF, 20 * FF], rel=1e-6, abs=0)


def test_refine_leaves_a_grid_just_under_the_target():
    bound = 2 * PS
    checks = [dict(row=row, column=column, error=TARGET * bound * 0.999, bound=bound) for row in (0, 1) for column in (0, 1)]

    slews, loads, changed = refine(SLEWS, LOADS, checks)

    assert not changed
    assert slews == pytest.approx(SLEWS, rel=1e-6, abs=0)
    assert loads == pytest.approx(LOADS, rel=1e-6, abs=0)


def test_refine_from_checks_between_a_perturbed_grid():
    # Both centres lie well under 40 ps, where the bound is the flat 2 ps.
    results = results_of(ARC)
    step = TARGET * characterise.BOUND_PS * PS
    for row, column, share in ((0, 1, 1.001), (1, 0, 0.999)):
        centre = Point(float(midpoints(SLEWS)[row]), float(midpoints(LOADS)[column]), RISE)
        results[ARC][centre] = dict(results[ARC][centre], transition=results[ARC][centre]["transition"] + share * step)

    slews, loads, changed = refine(SLEWS, LOADS, checks_of(results))

    assert changed
    assert slews == pytest.approx([10 * PS, 25 * PS, 40 * PS, 150 * PS], rel=1e-6, abs=0)
    assert loads == pytest.approx([1 * FF, 4 * FF, 12 * FF, 20 * FF], rel=1e-6, abs=0)


# Expected figures
def corner_figures(slews, loads):
    return {point: {"delay": 10 * PS + point.slew / 2 + 1000 * point.load * (1 if point.sense == RISE else 2),
                    "transition": 5 * PS + point.slew / 3 + 3000 * point.load}
            for point in characterise.index_corners(slews, loads)}


def test_expectation_takes_each_corner_and_edge_apart():
    slews, loads = [10 * PS, 100 * PS, 1500 * PS], [0.5 * FF, 5 * FF, 50 * FF]
    expected = characterise.expectation(slews, loads, corner_figures(slews, loads))
    for point, figures in corner_figures(slews, loads).items():
        assert expected.at(point) == pytest.approx(figures, rel=1e-12, abs=0)


def test_expectation_without_a_corner_run_fails():
    slews, loads = [10 * PS, 1500 * PS], [0.5 * FF, 50 * FF]
    figures = corner_figures(slews, loads)
    del figures[Point(1500 * PS, 50 * FF, FALL)]
    with pytest.raises(VulpineError, match="no rough run at slew 1.5e-09 s, load 5e-14 F"):
        characterise.expectation(slews, loads, figures)


def test_expectation_of_a_one_point_index_fails():
    with pytest.raises(VulpineError, match="one slew or one load"):
        characterise.expectation([10 * PS, 10 * PS], [0.5 * FF, 50 * FF], {})
