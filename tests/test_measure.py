# ----------------------------------------------------------------------------
# test_measure.py  crossings, delays and slews
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from vulpine import VulpineError
from vulpine.solver import measure
from vulpine.solver.measure import FALL, RISE, MeasureError, Thresholds

PS  = 1e-12
VDD = 1.8


def piecewise(time, corners):
    """Straight segments through (time, volts) corners, flat beyond the ends."""
    times, volts = zip(*corners)
    return np.interp(time, times, volts)


def run(stop=1000 * PS, step=1 * PS):
    return np.arange(0, stop + step / 2, step)


# Crossings
def test_crossings_interpolate_between_coarse_samples():
    time = np.arange(0, 101, 10) * PS
    volts = piecewise(time, [(0, 0), (100 * PS, VDD)])

    times, senses = measure.crossings(time, volts, 0.45)

    assert times           == pytest.approx([25 * PS], rel=1e-12, abs=0)
    assert senses.tolist() == [RISE]


def test_crossings_report_both_senses():
    time = run(400 * PS)
    volts = piecewise(time, [(0, 0), (100 * PS, VDD), (200 * PS, VDD), (300 * PS, 0)])

    times, senses = measure.crossings(time, volts, 0.9)

    assert times           == pytest.approx([50 * PS, 250 * PS], rel=1e-9, abs=0)
    assert senses.tolist() == [RISE, FALL]


# Delay
def test_delay_uses_the_last_crossing_in_the_final_direction():
    # 1 mV/ps through 0.9 V at 100 ps, pushed back below, through again at 350 ps
    time      = run()
    volts_in  = piecewise(time, [(0, 0), (20 * PS, VDD)])
    volts_out = piecewise(time, [(0, 0.8), (200 * PS, 1.0), (250 * PS, 0.8), (450 * PS, 1.0), (460 * PS, VDD)])

    times, senses = measure.crossings(time, volts_out, 0.9)
    found         = measure.delay(time, volts_in, volts_out, VDD, RISE, RISE)

    assert senses.tolist() == [RISE, FALL, RISE]
    assert found           == pytest.approx(350 * PS - 10 * PS, rel=1e-9, abs=0)


def falling_through(crossing):
    time      = run()
    volts_in  = piecewise(time, [(0, 0), (20 * PS, VDD)])
    volts_out = piecewise(time, [(crossing - 50 * PS, VDD), (crossing + 50 * PS, 0)])
    return time, volts_in, volts_out


def test_delay_rejects_a_crossing_just_past_the_usable_share_of_the_run():
    time, volts_in, volts_out = falling_through(801 * PS)

    with pytest.raises(MeasureError) as error:
        measure.delay(time, volts_in, volts_out, VDD, RISE, FALL)

    assert error.value.late


def test_delay_accepts_a_crossing_just_inside_the_usable_share_of_the_run():
    time, volts_in, volts_out = falling_through(799 * PS)

    assert measure.delay(time, volts_in, volts_out, VDD, RISE, FALL) == pytest.approx(799 * PS - 10 * PS, rel=1e-9, abs=0)


def test_an_output_ending_on_the_wrong_side_is_not_late():
    time   = run()
    glitch = piecewise(time, [(100 * PS, 0), (150 * PS, VDD), (200 * PS, 0)])

    with pytest.raises(MeasureError) as error:
        measure.last_crossing(time, glitch, 0.9, RISE)

    assert not error.value.late


def test_an_output_still_on_its_way_is_late():
    time = run()
    slow = piecewise(time, [(100 * PS, 0), (2000 * PS, VDD)])

    with pytest.raises(MeasureError) as error:
        measure.last_crossing(time, slow, 0.9, RISE)

    assert error.value.late


# Garbled waveforms
@pytest.mark.parametrize("time, volts", [
    ([0, 1, 2],      [0, np.nan, 1]),
    ([0, np.inf, 2], [0, 1, 1]),
    ([0, 1, 1],      [0, 1, 1]),
    ([0, 2, 1],      [0, 1, 1]),
    ([0, 1, 2],      [0, 1]),
    ([0],            [0]),
    ([[0, 1]],       [[0, 1]]),
], ids=["nan", "infinite time", "time repeats", "time falls", "unequal lengths", "one sample", "not a vector"])
def test_garbled_waveforms_raise(time, volts):
    with pytest.raises(MeasureError, match="ramp"):
        measure.crossings(time, volts, 0.5, what="ramp")


# Transition
def test_transition_of_a_straight_ramp():
    # 20% at 30 ps and 80% at 90 ps
    time = run()
    rise = piecewise(time, [(10 * PS, 0), (110 * PS, VDD)])
    fall = piecewise(time, [(10 * PS, VDD), (110 * PS, 0)])

    assert measure.transition(time, rise, VDD, RISE) == pytest.approx(60 * PS, rel=1e-9, abs=0)
    assert measure.transition(time, fall, VDD, FALL) == pytest.approx(60 * PS, rel=1e-9, abs=0)


def test_transition_honours_derate():
    time = run()
    rise = piecewise(time, [(10 * PS, 0), (110 * PS, VDD)])

    assert measure.transition(time, rise, VDD, RISE, Thresholds(derate=0.5)) == pytest.approx(120 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("thresholds", [Thresholds(), Thresholds(lower=0.1, upper=0.9, derate=0.5)])
def test_transition_of_a_ramp_built_for_a_table_slew_returns_that_slew(thresholds):
    time = run()
    slew = 75 * PS
    rise = piecewise(time, [(10 * PS, 0), (10 * PS + thresholds.ramp(slew), VDD)])

    assert measure.transition(time, rise, VDD, RISE, thresholds) == pytest.approx(slew, rel=1e-9, abs=0)


# Thresholds
@pytest.mark.parametrize("thresholds, slew, ramp", [
    (Thresholds(),                                  60 * PS, 100 * PS),
    (Thresholds(lower=0.1, upper=0.9),              80 * PS, 100 * PS),
    (Thresholds(lower=0.1, upper=0.9, derate=0.5),  80 * PS,  50 * PS),
    (Thresholds(lower=0.3, upper=0.7, derate=2.0),  10 * PS,  50 * PS),
])
def test_ramp_is_slew_times_derate_over_the_threshold_span(thresholds, slew, ramp):
    assert thresholds.ramp(slew) == pytest.approx(ramp, rel=1e-12, abs=0)


@pytest.mark.parametrize("fields", [
    dict(lower=0.8, upper=0.2),
    dict(lower=0.5, upper=0.5),
    dict(lower=0.0),
    dict(upper=1.0),
    dict(input=0.0),
    dict(output=1.0),
    dict(derate=0.0),
    dict(derate=-1.0),
    dict(lower=float("nan")),
])
def test_bad_thresholds_raise(fields):
    with pytest.raises(VulpineError):
        Thresholds(**fields)


# Charge
def test_charge_of_a_current_pulse():
    time    = run(300 * PS)
    current = piecewise(time, [(50 * PS, 0), (60 * PS, 1e-3), (160 * PS, 1e-3), (170 * PS, 0)])

    assert measure.charge(time, current) == pytest.approx(1e-3 * 110 * PS, rel=1e-9, abs=0)


def test_charge_of_a_garbled_current_raises():
    with pytest.raises(MeasureError, match="supply"):
        measure.charge([0, 1], [0, np.nan], what="supply")


def test_charge_between_times_off_the_samples():
    # 0.5 mA to 1 mA from 55 ps to 60 ps, then 1 mA to 100.5 ps
    time    = run(300 * PS, 10 * PS)
    current = piecewise(time, [(50 * PS, 0), (60 * PS, 1e-3), (160 * PS, 1e-3), (170 * PS, 0)])

    found = measure.charge(time, current, start=55 * PS, end=100.5 * PS)

    assert found == pytest.approx(0.75e-3 * 5 * PS + 1e-3 * 40.5 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, end", [(-1 * PS, 100 * PS), (100 * PS, 301 * PS), (100 * PS, 100 * PS), (200 * PS, 100 * PS)],
                         ids=["before the run", "past the run", "empty span", "reversed span"])
def test_charge_over_a_span_outside_the_run_raises(start, end):
    time = run(300 * PS)
    with pytest.raises(MeasureError, match="does not lie within the run"):
        measure.charge(time, np.ones_like(time), start=start, end=end)
