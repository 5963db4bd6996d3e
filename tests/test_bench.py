# ----------------------------------------------------------------------------
# test_bench.py  step rule benchmark picks and counts
# ----------------------------------------------------------------------------
import importlib.util

import pytest

from vulpine.drivers.sweep import Point, Setup
from vulpine.solver.measure import FALL, RISE, Thresholds

from conftest import ROOT

specification = importlib.util.spec_from_file_location("step_rule", ROOT / "bench" / "step_rule.py")
step_rule = importlib.util.module_from_spec(specification)
specification.loader.exec_module(step_rule)

PS, FF = 1e-12, 1e-15
FAST, SLOW = Point(10 * PS, 1 * FF, RISE), Point(1000 * PS, 50 * FF, FALL)


# Largest difference
@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_share_of_the_limit_in_either_order(order):
    reference = dict(list({("a", FAST): {"delay": 100 * PS, "transition": 50 * PS},
                           ("b", SLOW): {"delay": 2000 * PS, "transition": 1000 * PS}}.items())[::order])
    results = {("a", FAST): {"delay": 100.03 * PS, "transition": 50.05 * PS},
               ("b", SLOW): {"delay": 2000.5 * PS, "transition": 1000.9 * PS}}

    share, figure, cell, point, moved = step_rule.worst(results, reference)

    assert (figure, cell, point) == ("transition", "b", SLOW)
    assert share == pytest.approx(0.9, rel=1e-9, abs=0)
    assert moved == pytest.approx(0.9 * PS, rel=1e-6, abs=0)


def test_worst_just_past_the_limit_is_above_one():
    reference = {("a", FAST): {"delay": 100 * PS, "transition": 50 * PS}}
    results = {("a", FAST): {"delay": 100.101 * PS, "transition": 50 * PS}}
    assert step_rule.worst(results, reference)[0] == pytest.approx(1.01, rel=1e-6, abs=0)


def test_worst_of_a_disable_run_takes_its_delay_alone():
    reference = {("a", FAST): {"delay": 100 * PS}, ("b", SLOW): {"delay": 2000 * PS, "transition": 1000 * PS}}
    results = {("a", FAST): {"delay": 100.08 * PS}, ("b", SLOW): {"delay": 2000.5 * PS, "transition": 1000.1 * PS}}
    assert step_rule.worst(results, reference)[1:3] == ("delay", "a")


def test_worst_without_a_run_fails():
    with pytest.raises(KeyError):
        step_rule.worst({}, {("a", FAST): {"delay": 100 * PS, "transition": 50 * PS}})


# Rules
def batch(rule, stops):
    setup = Setup("cell", (), (), (), (), (), "tt", "tt", 1.8, 25.0, "", "", Thresholds(), 1e5)
    return step_rule.RuleBatch(setup, None, None, [Point(1 * PS, 1 * FF, RISE), FAST, SLOW], stops, rule=rule)


def test_fixed_rule_is_a_fortieth_of_the_ramp_within_its_limits():
    assert batch("fixed 2 ps", [1e-9] * 3).steps() == pytest.approx([0.1 * PS, 10 * PS / 0.6 / 40, 2 * PS], rel=1e-12, abs=0)


def test_ngspice_rule_is_a_share_of_the_run():
    assert batch("own/2000", [1e-9, 2e-9, 4e-9]).steps() == pytest.approx([0.5 * PS, 1 * PS, 2 * PS], rel=1e-12, abs=0)


# Time points
def test_time_points_come_one_count_a_run(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("No. of Data Rows : 120\nnoise\nNo. of Data Rows : 4501\n")
    assert step_rule.rows_of(log, 2) == [120, 4501]


@pytest.mark.parametrize("text", ["No. of Data Rows : 120\n", "", "No. of Data Rows : many\nNo. of Data Rows : 7\n"],
                         ids=["a count missing", "empty log", "garbled count"])
def test_a_log_without_a_count_for_each_run_fails(tmp_path, text):
    log = tmp_path / "ngspice.log"
    log.write_text(text)
    with pytest.raises(SystemExit, match="counts of time points for 2 runs"):
        step_rule.rows_of(log, 2)
