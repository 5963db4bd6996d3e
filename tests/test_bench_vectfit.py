# ----------------------------------------------------------------------------
# test_bench_vectfit.py  Vector Fitting benchmark helpers
# ----------------------------------------------------------------------------
import importlib.util

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine.extract import subcircuit
from vulpine.extract.lines import Figures, LineSet
from vulpine.sim import admittance as admittances

from conftest import ROOT

specification = importlib.util.spec_from_file_location("vectfit_speed", ROOT / "bench" / "vectfit_speed.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

FF = 1e-15

FREQUENCIES = admittances.FREQUENCIES


# ----------------------------------------------------------------------------
# Error measure
# ----------------------------------------------------------------------------
def test_weight_floor_is_a_thousandth_of_the_peak():
    # Peak 2 S, floor 2 mS: 2.1 mS lies above it, 1.9 mS below
    weight = bench.weights(np.array([[2.0, 0.0021j, -0.0019]]))
    assert weight[0] == pytest.approx([0.5, 1 / 0.0021, 500.0], rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_held_error_is_the_largest_and_rms_over_points_and_elements_in_either_order(order):
    data = np.array([[2.0, 1.0, 0.001j], [10.0, 10.0, 10.0]])[::order]
    model = data + np.array([[0.2, -0.1j, 0.0005], [0.0, 0.0, 3.0]])[::order]

    # Weights 1/2, 1, 1/0.002 and 1/10: errors 0.1, 0.1, 0.25 and 0, 0, 0.3
    worst, rms = bench.held_error(model, data, bench.weights(data))

    assert worst == pytest.approx(0.3, rel=1e-12, abs=0)
    assert rms == pytest.approx(np.sqrt((0.01 + 0.01 + 0.0625 + 0.09) / 6), rel=1e-12, abs=0)


def test_an_element_zero_everywhere_fails():
    with pytest.raises(VulpineError, match="bench: element 2 of the admittance is zero at every frequency"):
        bench.weights(np.array([[1.0, 2.0], [0.0, 0.0]]))


def test_a_model_of_another_shape_fails():
    data = np.ones((2, 3), dtype=complex)
    with pytest.raises(VulpineError, match="do not agree"):
        bench.held_error(np.ones((2, 2)), data, np.ones((2, 3)))


def test_a_model_that_is_not_finite_fails():
    data = np.ones((1, 2), dtype=complex)
    with pytest.raises(VulpineError, match="not finite"):
        bench.held_error(np.array([[1.0, np.nan]]), data, np.ones((1, 2)))


# ----------------------------------------------------------------------------
# Points and elements
# ----------------------------------------------------------------------------
def test_bus_fit_takes_21_of_121_points_three_tenths_of_a_decade_apart():
    fitted = bench.fit_points(FREQUENCIES.size, 6)
    picked = FREQUENCIES[fitted]

    assert np.flatnonzero(fitted).tolist() == list(range(0, 121, 6))
    assert picked.size == 21 and np.count_nonzero(~fitted) == 100
    assert picked[[0, -1]] == pytest.approx([1e6, 1e12], rel=1e-12, abs=0)
    assert np.log10(picked[1] / picked[0]) == pytest.approx(0.3, rel=1e-12, abs=0)


def test_a_stride_that_misses_the_last_point_fails():
    with pytest.raises(VulpineError, match="every 7th of 121 points"):
        bench.fit_points(121, 7)


def test_elements_are_the_upper_triangle_or_every_element_in_row_order():
    admittance = (np.arange(9).reshape(1, 3, 3) + 10 * np.arange(2)[:, None, None]).astype(complex)

    upper = bench.elements(admittance, upper=True)
    every = bench.elements(admittance, upper=False)

    assert upper[:, 0].real.tolist() == [0, 1, 2, 4, 5, 8]
    assert every[:, 1].real.tolist() == [10, 11, 12, 13, 14, 15, 16, 17, 18]


# ----------------------------------------------------------------------------
# Bus ladder
# ----------------------------------------------------------------------------
def three_lines():
    line_set = LineSet("met1_3x1000_s1", "met1", 3, 1000.0, 0.14, 0.14, 1)
    lines = line_set.lines
    return Figures(line_set, "tt", "nominal", dict.fromkeys(lines, 893.0), dict.fromkeys(lines, 892.7),
                   {"line1": 46 * FF, "line2": 7.3 * FF, "line3": 46 * FF},
                   {("line1", "line2"): 112.8 * FF, ("line2", "line3"): 112.8 * FF})


def test_bus_takes_the_middle_line_inside_and_the_edge_ground_outside():
    ladder = bench.bus_ladder(three_lines(), 12, 4)

    assert ladder.name == "met1_12x1000_s1" and len(ladder.lines) == 12
    assert [ladder.total_ground(line) for line in ("line1", "line2", "line11", "line12")] == \
        pytest.approx([46 * FF, 7.3 * FF, 7.3 * FF, 46 * FF], rel=1e-12, abs=0)
    assert ladder.total_coupling("line9", "line10") == pytest.approx(112.8 * FF, rel=1e-12, abs=0)
    assert ladder.total_coupling("line1", "line3") == 0
    assert subcircuit.series(ladder, "line10") == pytest.approx(893.0, rel=1e-12, abs=0)

    # Ends carry half a section of coupling, 112.8 fF / 4 / 2
    ends = [farads for first, at, _, _, farads in ladder.couplings if (first, at) == ("line9", "line9_near")]
    assert ends == pytest.approx([14.1 * FF], rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
def rows(fast_seconds, other, other_seconds, fast_worst=1.0, other_worst=1.0):
    return [bench.Row("case", "fast", 6, seconds=fast_seconds, worst=fast_worst, rms=0.1),
            bench.Row("case", other, 6, seconds=other_seconds, worst=other_worst, rms=0.1)]


@pytest.mark.parametrize("other, seconds, met", [("plain", 0.601, True), ("plain", 0.599, False),
                                                 ("scikit-rf", 0.0301, True), ("scikit-rf", 0.0299, False)])
def test_targets_are_60_times_plain_and_3_times_scikit_rf(other, seconds, met):
    ((text, found),) = bench.verdicts(rows(0.01, other, seconds))
    assert found is met
    assert f"{seconds / 0.01:.1f}x as fast as {other}" in text


@pytest.mark.parametrize("fast, other, equal", [(1.0000009, 1.0, True), (1.0000011, 1.0, False),
                                                (0.5, 0.7, True), (0.7, 0.5, False)])
def test_held_out_error_equal_within_a_millionth_or_better(fast, other, equal):
    ((text, met),) = bench.verdicts(rows(0.01, "plain", 1.0, fast, other))
    assert met is equal
    assert ("equal or better" if equal else "worse") in text


@pytest.mark.parametrize("failed", ["fast", "plain"])
def test_a_target_whose_fit_failed_is_not_met(failed):
    found = rows(0.01, "plain", 1.0)
    found[["fast", "plain"].index(failed)].failure = "FitError: no fit"
    ((text, met),) = bench.verdicts(found)
    assert met is False and "not measured" in text


def test_a_method_without_a_fast_fit_of_its_elements_fails():
    with pytest.raises(VulpineError, match="no fast fit of 9 elements"):
        bench.verdicts([bench.Row("case", "fast", 6, seconds=1.0), bench.Row("case", "scikit-rf", 9, seconds=1.0)])


# ----------------------------------------------------------------------------
# Memory of the plain fit
# ----------------------------------------------------------------------------
def test_plain_matrix_size_by_hand():
    # 2 elements, 3 samples, order 2: 2 * 2 * 3 + 1 rows, 2 * 3 + 3 + 1 columns
    assert bench.plain_bytes(2, 3, 2) == 13 * 10 * 8
    assert bench.plain_bytes(1176, 21, 8) == 49393 * 10594 * 8


def test_plain_fit_needs_three_copies_of_its_matrix():
    bench.room_for_plain(2, 3, 2, 3 * 1040)
    with pytest.raises(VulpineError, match="needs about"):
        bench.room_for_plain(2, 3, 2, 3 * 1040 - 1)


def test_available_memory_from_meminfo(tmp_path):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text("MemTotal:       24000000 kB\nMemAvailable:   2000 kB\n")
    assert bench.available_bytes(meminfo) == 2000 * 1024


@pytest.mark.parametrize("text", ["MemTotal:       24000000 kB\n", "MemAvailable:   many kB\n"])
def test_meminfo_without_a_readable_available_line_fails(tmp_path, text):
    meminfo = tmp_path / "meminfo"
    meminfo.write_text(text)
    with pytest.raises(VulpineError, match="no MemAvailable line"):
        bench.available_bytes(meminfo)


# ----------------------------------------------------------------------------
# Three methods on three ports
# ----------------------------------------------------------------------------
def three_ports():
    """Y of one complex pole pair at 1 GHz and a constant, symmetric over three ports."""
    s = 2j * np.pi * FREQUENCIES[:, None, None]
    pole = 2 * np.pi * 1e9 * (-0.2 + 1j)
    residue = 2 * np.pi * 1e6 * np.array([[3.0, -1.0, 0.5], [-1.0, 2.0, -0.7], [0.5, -0.7, 4.0]]) * (1 + 0.3j)
    constant = np.array([[2.0, -0.5, 0.1], [-0.5, 1.5, -0.4], [0.1, -0.4, 3.0]]) * 1e-3
    return residue / (s - pole) + np.conj(residue) / (s - np.conj(pole)) + constant


def test_three_ports_two_poles_through_all_three_methods():
    held = admittances.held(FREQUENCIES.size)
    found = bench.compare("3-port", FREQUENCIES, three_ports(), ~held, held, 2, 6, repeats=1)

    assert [(row.method, row.elements) for row in found] == [("fast", 6), ("plain", 6), ("fast", 9), ("scikit-rf", 9)]
    for row in found:
        assert row.failure == ""
        assert (row.poles, row.relocations) == (2, 6)
        assert row.worst < 1e-8 and row.seconds > 0


def test_a_fit_that_errors_out_is_a_failed_row():
    held = admittances.held(FREQUENCIES.size)
    found = bench.compare("3-port", FREQUENCIES, three_ports(), ~held, held, 0, 2, repeats=1, plain=False)

    assert [row.method for row in found] == ["fast", "fast", "scikit-rf"]
    assert all("whole number of poles of 1 or more" in row.failure for row in found)
