# ----------------------------------------------------------------------------
# test_sweep.py  sweep decks against closed forms in ngspice
# ----------------------------------------------------------------------------
import math

import pytest
from scipy.optimize import brentq

from vulpine import VulpineError
from vulpine.drivers import sweep as sweeps
from vulpine.drivers.sweep import Arc, Batch, Expected, Point, Request, Setup, chunk_size, sweep
from vulpine.sim import ngspice
from vulpine.solver.measure import FALL, RISE, Thresholds

from conftest import CASES, serial

RESISTANCE = 10e3
LOAD       = 20e-15
VDD        = 1.8

pytestmark = pytest.mark.ngspice


def setup(cell="rc_cell", settle=2e5):
    return Setup(cell, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), ("VPWR", "VPB"), ("VGND", "VNB"),
                 "tt", "tt", VDD, 25.0, str(CASES / "no_models.lib"), str(CASES / "rc_cell.spice"), Thresholds(), settle)


def ramp_into_rc(ramp, tau, share):
    """Time after the ramp's start at which an RC node reaches the share of the swing."""
    def level(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        at_end = (ramp - tau * (1 - math.exp(-ramp / tau))) / ramp
        return 1 - (1 - at_end) * math.exp(-(time - ramp) / tau)
    return brentq(lambda time: level(time) - share, 0, ramp + 50 * tau)


# Closed form
@pytest.mark.parametrize("sense", [RISE, FALL])
def test_ramp_into_rc_matches_closed_form(tmp_path, sense):
    arc = Arc("rc_cell", "A", "Y", (), "positive_unate")
    point = Point(100e-12, LOAD, sense)
    found = sweep([Request(setup(), arc, [point], tmp_path)], serial)[0][point]

    ramp, tau = Thresholds().ramp(100e-12), RESISTANCE * LOAD
    delay = ramp_into_rc(ramp, tau, 0.5) - ramp / 2
    slew = ramp_into_rc(ramp, tau, 0.8) - ramp_into_rc(ramp, tau, 0.2)
    assert found["output_sense"] == sense
    assert found["delay"] == pytest.approx(delay, rel=0.01, abs=0)
    assert found["transition"] == pytest.approx(slew, rel=0.01, abs=0)


def test_wrong_sense_fails(tmp_path):
    arc = Arc("rc_cell", "A", "Y", (), "negative_unate")
    with pytest.raises(VulpineError, match="does not end"):
        sweep([Request(setup(), arc, [Point(100e-12, LOAD, RISE)], tmp_path)], serial)


# Run length
def test_short_runs_are_rerun_longer(tmp_path):
    arc = Arc("rc_cell", "A", "Y", (), "positive_unate")
    point = Point(10e-12, 50e-15, RISE)
    found = sweep([Request(setup(settle=0.0), arc, [point], tmp_path)], serial)[0]
    assert found[point]["delay"] == pytest.approx(math.log(2) * RESISTANCE * 50e-15, rel=0.03, abs=0)
    assert len(list(tmp_path.glob("delay-a*"))) > 1


def test_runs_that_never_settle_fail_by_count(tmp_path):
    arc = Arc("rc_cell", "A", "Y", (), "positive_unate")
    point = Point(10e-12, 100e-12, RISE)
    with pytest.raises(VulpineError, match="had not settled"):
        sweep([Request(setup(settle=0.0), arc, [point], tmp_path)], serial)


# Broken runs
def test_missing_netlist_names_the_run_folder(tmp_path):
    broken = setup()
    broken = Setup(**{**broken.__dict__, "netlist": str(tmp_path / "absent.spice")})
    arc = Arc("rc_cell", "A", "Y", (), "positive_unate")
    with pytest.raises(ngspice.SimulationError, match=str(tmp_path)):
        sweep([Request(broken, arc, [Point(100e-12, LOAD, RISE)], tmp_path)], serial)


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "p0000.raw"
    raw.write_text("Title: not a raw file\nNo. Variables: x\n")
    with pytest.raises(ngspice.SimulationError, match="p0000.raw"):
        ngspice.waveforms(raw, ["v(a)"])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.waveforms(tmp_path / "absent.raw", ["v(a)"])


# Expected output slews
PS, FF = 1e-12, 1e-15
SLEWS   = {RISE: ((20 * PS, 120 * PS), (220 * PS, 420 * PS)), FALL: ((10 * PS, 60 * PS), (110 * PS, 210 * PS))}
DELAYS  = {RISE: ((15 * PS, 95 * PS), (305 * PS, 500 * PS)), FALL: ((12 * PS, 70 * PS), (290 * PS, 480 * PS))}
CORNERS = Expected((10 * PS, 1000 * PS), (1 * FF, 101 * FF), {"delay": DELAYS, "transition": SLEWS})


@pytest.mark.parametrize("slew, load, sense, value", [
    (10,     1,   RISE, 20),
    (1000,   101, RISE, 420),
    (10,     101, FALL, 60),
    (257.5,  26,  RISE, 0.75 * (0.75 * 20 + 0.25 * 120) + 0.25 * (0.75 * 220 + 0.25 * 420)),
    (752.5,  76,  FALL, 0.25 * (0.25 * 10 + 0.75 * 60) + 0.75 * (0.25 * 110 + 0.75 * 210)),
    (2000,   0.5, RISE, 220),
], ids=["first corner", "last corner", "fall corner", "off the grid", "off the grid near the last corner", "beyond the corners"])
def test_expected_slew_is_bilinear_between_the_corners(slew, load, sense, value):
    assert CORNERS.at(Point(slew * PS, load * FF, sense))["transition"] == pytest.approx(value * PS, rel=1e-12, abs=0)


def test_expected_delay_comes_from_the_delay_corners():
    assert CORNERS.at(Point(1000 * PS, 1 * FF, FALL))["delay"] == pytest.approx(290 * PS, rel=1e-12, abs=0)


def test_expected_slew_of_an_unknown_sense_fails():
    with pytest.raises(VulpineError, match="expected delay for input sense 0"):
        CORNERS.at(Point(10 * PS, 1 * FF, 0))


# Step rule
def edge_of(slew):
    return {"delay": 50 * PS, "transition": slew}


@pytest.mark.parametrize("figures, step", [
    (None,                                              1e-9 / sweeps.ROUGH_STEPS),
    (edge_of(0.6 * 0.99 * sweeps.EDGE_STEPS * 0.1 * PS), sweeps.SHORTEST_STEP),
    (edge_of(0.6 * 1.01 * sweeps.EDGE_STEPS * 0.1 * PS), 1.01 * sweeps.SHORTEST_STEP),
    (edge_of(0.6 * 0.99 * sweeps.EDGE_STEPS * 10 * PS),  0.99 * sweeps.LONGEST_STEP),
    (edge_of(0.6 * 1.01 * sweeps.EDGE_STEPS * 10 * PS),  sweeps.LONGEST_STEP),
], ids=["rough run", "past the shortest", "above the shortest", "below the longest", "past the longest"])
def test_step_is_a_share_of_the_expected_edge_within_its_limits(figures, step):
    assert setup().step(Point(100 * PS, 1 * FF, RISE), 1e-9, figures) == pytest.approx(step, rel=1e-12, abs=0)


BUFFER = Arc("rc_cell", "A", "Y", (), "positive_unate")


@pytest.mark.parametrize("kind, span", [
    ("three_state_disable", sweeps.DEPARTURE),
    ("three_state_enable",  1.0),
    ("combinational",       1.0),
])
def test_disable_step_spans_the_departure_share_of_the_edge(kind, span):
    arc = Arc("rc_cell", "A", "Y", (), "positive_unate", kind, 1)
    point = Point(1000 * PS, 101 * FF, RISE)
    batch = Batch(setup(), arc, None, [point], [2e-9], CORNERS)

    # 420 ps expected slew: a 700 ps edge, 8.75 ps a step, or 0.875 ps over the departure
    assert arc.span == span
    assert batch.steps() == pytest.approx([span * 420 * PS / 0.6 / sweeps.EDGE_STEPS], rel=1e-12, abs=0)


def test_halved_batch_halves_every_step():
    points = [Point(10 * PS, 1 * FF, RISE), Point(1000 * PS, 101 * FF, FALL)]
    whole = Batch(setup(), BUFFER, None, points, [1e-9, 2e-9], CORNERS)
    halved = Batch(setup(), BUFFER, None, points, [1e-9, 2e-9], CORNERS, 0.5)
    assert halved.steps() == pytest.approx([step / 2 for step in whole.steps()], rel=1e-12, abs=0)
    assert whole.steps() == pytest.approx([20 * PS / 0.6 / sweeps.EDGE_STEPS, 210 * PS / 0.6 / sweeps.EDGE_STEPS],
                                          rel=1e-12, abs=0)


def test_batch_cost_counts_the_steps_of_its_runs():
    points = [Point(10 * PS, 1 * FF, RISE), Point(1000 * PS, 101 * FF, FALL)]
    batch = Batch(setup(), BUFFER, None, points, [1e-9, 2e-9], CORNERS)
    steps = [20 * PS / 0.6 / sweeps.EDGE_STEPS, 210 * PS / 0.6 / sweeps.EDGE_STEPS]
    assert batch.cost() == pytest.approx(1e-9 / steps[0] + 2e-9 / steps[1], rel=1e-12, abs=0)


def test_longest_batches_go_first_and_results_keep_their_requests(tmp_path):
    arc = Arc("rc_cell", "A", "Y", (), "positive_unate")
    slow, fast = Point(1000 * PS, 1 * FF, RISE), Point(10 * PS, 1 * FF, RISE)
    requests = [Request(setup(), arc, [slow], tmp_path / "slow", CORNERS),
                Request(setup(), arc, [fast], tmp_path / "fast", CORNERS)]
    first_calls = []

    def recording(function, batches, **_):
        first_calls.append([(batch.points[0], batch.cost()) for batch in batches])
        return serial(function, batches)

    slow_figures, fast_figures = sweep(requests, recording)
    (first, most), (second, least) = first_calls[0]
    assert (first, second) == (fast, slow) and most > least
    assert slow_figures[slow]["transition"] > 5 * fast_figures[fast]["transition"]


@pytest.mark.parametrize("delay, last", [
    (150 * PS, sweeps.DELAY + 0.5 * 1000 * PS + 150 * PS),
    (-40 * PS, sweeps.DELAY + 0.5 * 1000 * PS),
], ids=["delay run", "negative delay"])
def test_run_ends_past_its_last_crossing_and_twice_the_edge(delay, last):
    point, edge = Point(600 * PS, 1 * FF, RISE), 300 * PS / 0.6
    for attempt in (0, 2):
        stop = setup().stop(point, attempt, {"delay": delay, "transition": 300 * PS})
        assert stop == pytest.approx(last / 0.8 + 2 ** attempt * (0.2e-9 + 2 * edge), rel=1e-12, abs=0)


def test_rough_run_holds_the_whole_ramp():
    ramp = 1000 * PS
    stop = setup(settle=1e5).stop(Point(600 * PS, 10 * FF, RISE), 1)
    assert stop == pytest.approx(sweeps.DELAY + ramp + 2 * (0.2e-9 + ramp + 1e5 * 10 * FF), rel=1e-12, abs=0)


# Batch size
@pytest.mark.parametrize("total, workers, size", [(10, 2, 20), (80, 2, 20), (81, 2, 21), (400, 2, 100), (400, 0, 200)])
def test_batches_hold_at_least_twenty_points_and_two_batches_a_worker(total, workers, size):
    assert chunk_size(total, workers) == size
