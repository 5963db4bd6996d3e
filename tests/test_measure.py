# ----------------------------------------------------------------------------
# test_measure.py  crossings, delays, slews and glitches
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


# Departure
@pytest.mark.parametrize("sense_in, sense_out, volts_out, expected", [
    # Held at 1.70 V, falling 5 mV/ps from 100 ps: 0.18 V below at 136 ps
    (RISE, FALL, [(100 * PS, 1.70), (400 * PS, 0.20)], 136 * PS - 10 * PS),
    # Held at 0.06 V, rising 6 mV/ps from 150 ps: 0.18 V above at 180 ps
    (FALL, RISE, [(150 * PS, 0.06), (400 * PS, 1.56)], 180 * PS - 10 * PS),
], ids=["falling from a driven 1", "rising from a driven 0"])
def test_departure_from_a_level_held_off_the_rail(sense_in, sense_out, volts_out, expected):
    time      = run()
    volts_in  = piecewise(time, [(0, 0 if sense_in == RISE else VDD), (20 * PS, VDD if sense_in == RISE else 0)])
    volts_out = piecewise(time, volts_out)

    found = measure.departure(time, volts_in, volts_out, VDD, sense_in, sense_out, 0.1)

    assert found == pytest.approx(expected, rel=1e-9, abs=0)


def departing_through(crossing):
    """Input rising through 0.9 V at 10 ps, output leaving 1.70 V at 5 mV/ps to pass 1.52 V at the crossing."""
    time      = run()
    volts_in  = piecewise(time, [(0, 0), (20 * PS, VDD)])
    volts_out = piecewise(time, [(crossing - 36 * PS, 1.70), (crossing + 264 * PS, 0.20)])
    return time, volts_in, volts_out


def test_departure_rejects_a_crossing_just_past_the_usable_share_of_the_run():
    time, volts_in, volts_out = departing_through(801 * PS)

    with pytest.raises(MeasureError) as error:
        measure.departure(time, volts_in, volts_out, VDD, RISE, FALL, 0.1)

    assert error.value.late


def test_departure_accepts_a_crossing_just_inside_the_usable_share_of_the_run():
    time, volts_in, volts_out = departing_through(799 * PS)

    found = measure.departure(time, volts_in, volts_out, VDD, RISE, FALL, 0.1)

    assert found == pytest.approx(799 * PS - 10 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.1, 1.5])
def test_departure_share_outside_zero_to_one_fails(share):
    time, volts_in, volts_out = departing_through(300 * PS)

    with pytest.raises(MeasureError, match="not a share within"):
        measure.departure(time, volts_in, volts_out, VDD, RISE, FALL, share)


@pytest.mark.parametrize("garbled", ["input", "output"])
def test_departure_of_a_garbled_waveform_fails(garbled):
    time, volts_in, volts_out = departing_through(300 * PS)
    waves = {"input": volts_in, "output": volts_out}
    waves[garbled][50] = np.nan

    with pytest.raises(MeasureError, match=f"ramp {garbled}: the waveform holds a value that is not finite"):
        measure.departure(time, waves["input"], waves["output"], VDD, RISE, FALL, 0.1, what="ramp")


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


def test_transition_from_a_start_level():
    # A 1.7 V swing over 170 ps passes 20% and 80% of it 102 ps apart, and
    # 20% and 80% of the supply 108 ps apart.
    time = run()
    fall = piecewise(time, [(100 * PS, 1.70), (270 * PS, 0)])
    rise = piecewise(time, [(100 * PS, 0.10), (270 * PS, VDD)])

    assert measure.transition(time, fall, VDD, FALL, start=1.70) == pytest.approx(102 * PS, rel=1e-9, abs=0)
    assert measure.transition(time, rise, VDD, RISE, start=0.10) == pytest.approx(102 * PS, rel=1e-9, abs=0)
    assert measure.transition(time, fall, VDD, FALL)             == pytest.approx(108 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("start, sense", [(VDD, RISE), (VDD + 0.01, RISE), (0.0, FALL), (-0.01, FALL)],
                         ids=["no swing up", "down from above the supply", "no swing down", "up from below ground"])
def test_transition_from_a_start_that_runs_the_wrong_way_fails(start, sense):
    time  = run()
    volts = piecewise(time, [(100 * PS, 0), (270 * PS, VDD)])

    with pytest.raises(MeasureError, match="does not run"):
        measure.transition(time, volts, VDD, sense, start=start)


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


# Glitches
WINDOW = (0, 1000 * PS)


def test_triangle_glitch_by_hand():
    # 200 mV above a 100 mV rest at 300 ps, from 200 ps back to rest at 500 ps:
    # half the peak is passed at 250 ps and 400 ps. The 4 ps samples miss both.
    time  = run(step=4 * PS)
    volts = piecewise(time, [(200 * PS, 0.1), (300 * PS, 0.3), (500 * PS, 0.1)])

    found = measure.glitch(time, volts, 0.1, WINDOW)

    assert found.peak     == pytest.approx(0.2, rel=1e-12, abs=0)
    assert found.time     == pytest.approx(300 * PS, rel=1e-12, abs=0)
    assert found.width    == pytest.approx(150 * PS, rel=1e-9, abs=0)
    assert found.restored
    assert found.level    == pytest.approx(0.1, rel=1e-12, abs=0)


@pytest.mark.parametrize("rest, sign", [(0.0, 1), (0.0, -1), (VDD, 1), (VDD, -1)])
def test_glitch_of_either_sign_from_either_rail(rest, sign):
    time  = run()
    volts = piecewise(time, [(100 * PS, rest), (150 * PS, rest + sign * 0.08), (350 * PS, rest)])

    found = measure.glitch(time, volts, rest, WINDOW)

    # Half of 80 mV at 125 ps and 250 ps
    assert found.peak  == pytest.approx(sign * 0.08, rel=1e-9, abs=0)
    assert found.width == pytest.approx(125 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_larger_of_two_bumps_is_the_peak(order):
    # 60 mV wide 100 ps at half and 150 mV wide 50 ps at half, in either order
    small = [(0, 0.0), (50 * PS, 0.06), (100 * PS, 0.0)]
    large = [(0, 0.0), (50 * PS, 0.15), (100 * PS, 0.0)]
    first, second = [small, large][::order]
    corners = [(100 * PS + at, volts) for at, volts in first] + [(500 * PS + at, volts) for at, volts in second]
    time  = run()
    volts = piecewise(time, corners)

    found = measure.glitch(time, volts, 0.0, WINDOW)

    assert found.peak  == pytest.approx(0.15, rel=1e-9, abs=0)
    assert found.time  == pytest.approx((150 if order == -1 else 550) * PS, rel=1e-9, abs=0)
    assert found.width == pytest.approx(50 * PS, rel=1e-9, abs=0)


def test_larger_of_two_bumps_of_opposite_sign_is_the_peak():
    time  = run()
    volts = piecewise(time, [(100 * PS, 0.0), (150 * PS, 0.07), (200 * PS, 0.0), (500 * PS, 0.0),
                             (550 * PS, -0.09), (600 * PS, 0.0)])

    assert measure.glitch(time, volts, 0.0, WINDOW).peak == pytest.approx(-0.09, rel=1e-9, abs=0)


def test_glitch_not_back_by_the_window_end_is_not_restored():
    # Up 120 mV by 200 ps, down to 80 mV by 600 ps and held there
    time  = run()
    volts = piecewise(time, [(100 * PS, 0.0), (200 * PS, 0.12), (600 * PS, 0.08)])

    found = measure.glitch(time, volts, 0.0, (0, 800 * PS))

    # Half the peak at 150 ps, and beyond it to the window's end
    assert not found.restored
    assert found.level == pytest.approx(0.08, rel=1e-9, abs=0)
    assert found.width == pytest.approx(650 * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("left, restored", [(0.099, True), (0.101, False)])
def test_victim_is_restored_within_a_tenth_of_its_peak(left, restored):
    # Documented: back within 10% of the peak at the window's end
    time  = run()
    volts = piecewise(time, [(100 * PS, 0.0), (200 * PS, 0.2), (400 * PS, 0.2 * left)])

    assert measure.glitch(time, volts, 0.0, WINDOW).restored is restored


def test_glitch_only_counts_inside_the_window():
    # A larger bump before the window is passed over
    time  = run()
    volts = piecewise(time, [(50 * PS, 0.0), (100 * PS, 0.3), (150 * PS, 0.0), (400 * PS, 0.0), (450 * PS, 0.1),
                             (500 * PS, 0.0)])

    found = measure.glitch(time, volts, 0.0, (200 * PS, 900 * PS))

    assert found.peak == pytest.approx(0.1, rel=1e-9, abs=0)


@pytest.mark.parametrize("time, volts, rest, window, message", [
    ([0, 1, 2],      [0, 1],             0.0,    (0, 2),      "not two equal vectors"),
    ([0, 1, 2],      [0, np.nan, 0],     0.0,    (0, 2),      "not finite"),
    ([0, 1, 2],      [0, np.inf, 0],     0.0,    (0, 2),      "not finite"),
    ([0, 1, 2],      [0, 1, 0],          np.nan, (0, 2),      "not finite"),
    ([0, 1, 2],      [0, 1, 0],          0.0,    (0, np.inf), "not finite"),
    ([0, 1, 2],      [0, 1, 0],          0.0,    (1, 3),      "does not lie within the run"),
    ([0, 1, 2],      [0, 1, 0],          0.0,    (2, 1),      "does not lie within the run"),
    ([0, 1, 2],      [0, 1, 0],          0.0,    (0,),        "not two times"),
    ([0, 1, 2],      [0.5, 0.5, 0.5],    0.5,    (0, 2),      "never leaves its rest level"),
    ([0, 1, 2, 3],   [0.8, 1, 0, 0],     0.0,    (0, 3),      "began before the window"),
], ids=["unequal lengths", "nan", "infinite", "rest nan", "window infinite", "window past the run",
        "window backwards", "window one time", "flat", "already beyond half"])
def test_garbled_glitch_input_fails(time, volts, rest, window, message):
    with pytest.raises(MeasureError, match=f"victim near: .*{message}"):
        measure.glitch(time, volts, rest, window, what="victim near")
