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
# Weights
# ----------------------------------------------------------------------------
def test_weight_floor_is_a_thousandth_of_the_peak():
    # Peak 2 S, floor 2 mS: 2.1 mS lies above it, 1.9 mS below
    weight = bench.weights(np.array([[2.0, 0.0021j, -0.0019]]))
    assert weight[0] == pytest.approx([0.5, 1 / 0.0021, 500.0], rel=1e-12, abs=0)


def test_an_element_zero_everywhere_fails():
    with pytest.raises(VulpineError, match="bench: element 2 of the admittance is zero at every frequency"):
        bench.weights(np.array([[1.0, 2.0], [0.0, 0.0]]))


def test_norm_weight_is_the_root_of_the_element_norm_on_every_point():
    # Norms 5 S and 0.25 S
    weight = bench.norm_weights(np.array([[3.0, 4.0j, 0.0], [0.0, -0.15, 0.2j]]))

    assert weight.shape == (2, 3)
    assert weight[0] == pytest.approx([np.sqrt(5)] * 3, rel=1e-12, abs=0)
    assert weight[1] == pytest.approx([0.5] * 3, rel=1e-12, abs=0)


def test_norm_weighting_solves_the_residues_unweighted():
    data = np.array([[3.0, 4.0j, 1.0], [0.0, -0.15, 0.2j]])
    fitted = np.array([True, True, False])
    relocation, residues = bench.weighing(data, fitted, "norm")(data[:, fitted])

    assert relocation[:, 0] == pytest.approx([5 ** 0.5, 0.15 ** 0.5], rel=1e-12, abs=0)
    assert residues.tolist() == [[1.0, 1.0], [1.0, 1.0]]


def test_magnitude_weighting_takes_the_fit_weights_in_both_solves():
    data = np.array([[2.0, 0.5j, 0.0021]])
    relocation, residues = bench.weighing(data, np.array([False, True, True]), "magnitude")(None)

    assert relocation[0] == pytest.approx([2.0, 1 / 0.0021], rel=1e-12, abs=0)
    assert residues is relocation


def test_an_unknown_weighting_fails():
    with pytest.raises(VulpineError, match="no weighting 'flat'"):
        bench.weighing(np.ones((1, 2)), np.array([True, True]), "flat")


@pytest.mark.parametrize("responses", [np.array([[1.0, np.nan]]), np.array([[1.0, np.inf * 1j]]), np.ones(3),
                                       np.ones((1, 2, 2))])
def test_garbled_responses_have_no_norm_weight(responses):
    with pytest.raises(VulpineError, match="not one finite row an element"):
        bench.norm_weights(responses)


# ----------------------------------------------------------------------------
# Error measure
# ----------------------------------------------------------------------------
def test_peak_is_the_largest_magnitude_of_each_element():
    assert bench.peaks(np.array([[3.0, 4.0j, -1.0], [0.1, -0.2, 0.0]])).tolist() == [4.0, 0.2]


@pytest.mark.parametrize("order", [1, -1])
def test_held_error_is_relative_to_each_element_peak_in_either_order(order):
    # Peaks 10 and 0.5 over the sweep, held-out errors 3 and 0.2: the small element is worst
    sweep = np.array([[10.0, 1.0, 1.0, 1.0], [0.5j, 0.1, 0.1, 0.1]])[::order]
    data = sweep[:, 1:]
    model = data + np.array([[3.0, 0.0, 0.0], [0.0, -0.2j, 0.1]])[::order]

    worst, rms = bench.held_error(model, data, bench.peaks(sweep))

    # Relative errors 0.3, 0, 0 and 0, 0.4, 0.2
    assert worst == pytest.approx(0.4, rel=1e-12, abs=0)
    assert rms == pytest.approx(np.sqrt((0.09 + 0.16 + 0.04) / 6), rel=1e-12, abs=0)


def test_an_element_without_a_peak_fails():
    with pytest.raises(VulpineError, match="element 2 is zero at every frequency"):
        bench.peaks(np.array([[1.0, 2.0], [0.0, 0.0]]))


@pytest.mark.parametrize("responses", [np.array([[1.0, np.nan]]), np.ones(3)])
def test_garbled_responses_have_no_peak(responses):
    with pytest.raises(VulpineError, match="not one finite row an element"):
        bench.peaks(responses)


@pytest.mark.parametrize("model, peak", [(np.ones((2, 2)), np.ones(2)), (np.ones((2, 3)), np.ones(3)),
                                         (np.ones((2, 3)), np.ones((2, 3)))])
def test_a_model_or_peaks_of_another_shape_fail(model, peak):
    with pytest.raises(VulpineError, match="do not agree"):
        bench.held_error(model, np.ones((2, 3), dtype=complex), peak)


def test_a_model_that_is_not_finite_fails():
    data = np.ones((1, 2), dtype=complex)
    with pytest.raises(VulpineError, match="not finite"):
        bench.held_error(np.array([[1.0, np.nan]]), data, np.ones(1))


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
def rows(fast_seconds, other, other_seconds, fast_worst=1.0, other_worst=1.0, fast_rms=0.1, other_rms=0.1):
    weighting = "magnitude" if other == "plain" else "norm"
    return [bench.Row("case", "fast", 6, weighting, seconds=fast_seconds, worst=fast_worst, rms=fast_rms),
            bench.Row("case", other, 6, weighting, seconds=other_seconds, worst=other_worst, rms=other_rms)]


@pytest.mark.parametrize("other, seconds, met", [("plain", 0.601, True), ("plain", 0.599, False),
                                                 ("scikit-rf", 0.0301, True), ("scikit-rf", 0.0299, False)])
def test_targets_are_60_times_plain_and_3_times_scikit_rf(other, seconds, met):
    ((text, found),) = bench.verdicts(rows(0.01, other, seconds))
    assert found is met
    assert f"{seconds / 0.01:.1f}x as fast as {other}" in text


@pytest.mark.parametrize("other, weighting", [("plain", "magnitude"), ("scikit-rf", "norm")])
def test_verdict_names_the_weighting_and_the_measure(other, weighting):
    ((text, _),) = bench.verdicts(rows(0.01, other, 1.0, 2e-3, 3e-3))
    assert f"both in {weighting} weighting" in text
    assert "largest held-out error over peak 2.000e-03 against 3.000e-03" in text


@pytest.mark.parametrize("fast, other, equal", [(1.0000009, 1.0, True), (1.0000011, 1.0, False),
                                                (0.5, 0.7, True), (0.7, 0.5, False)])
def test_held_out_error_equal_within_a_millionth_or_better(fast, other, equal):
    ((text, met),) = bench.verdicts(rows(0.01, "plain", 1.0, fast, other))
    assert met is equal
    assert ("equal or better" if equal else "worse") in text


@pytest.mark.parametrize("fast_rms, other_rms", [(0.2, 0.1), (0.1, 0.2)])
def test_largest_error_alone_decides_in_either_order_of_rms(fast_rms, other_rms):
    ((text, met),) = bench.verdicts(rows(0.01, "scikit-rf", 1.0, 0.5, 0.5, fast_rms, other_rms))
    assert met is True and "equal or better" in text


@pytest.mark.parametrize("failed", ["fast", "plain"])
def test_a_target_whose_fit_failed_is_not_met(failed):
    found = rows(0.01, "plain", 1.0)
    found[["fast", "plain"].index(failed)].failure = "FitError: no fit"
    ((text, met),) = bench.verdicts(found)
    assert met is False and "not measured" in text


def test_a_method_without_a_fast_fit_of_its_elements_fails():
    with pytest.raises(VulpineError, match="no fast fit of 9 elements"):
        bench.verdicts([bench.Row("case", "fast", 6, seconds=1.0), bench.Row("case", "scikit-rf", 9, seconds=1.0)])


def test_a_method_without_a_fast_fit_in_its_weighting_fails():
    with pytest.raises(VulpineError, match="no fast fit of 9 elements in norm weighting"):
        bench.verdicts([bench.Row("case", "fast", 9, "magnitude", seconds=1.0),
                        bench.Row("case", "scikit-rf", 9, "norm", seconds=1.0)])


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

    assert [(row.method, row.elements, row.weighting) for row in found] == \
        [("fast", 6, "magnitude"), ("plain", 6, "magnitude"), ("fast", 9, "norm"), ("scikit-rf", 9, "norm")]
    for row in found:
        assert row.failure == ""
        assert (row.poles, row.relocations) == (2, 6)
        assert row.worst < 1e-8 and row.seconds > 0


def test_a_fit_that_errors_out_is_a_failed_row():
    held = admittances.held(FREQUENCIES.size)
    found = bench.compare("3-port", FREQUENCIES, three_ports(), ~held, held, 0, 2, repeats=1, plain=False)

    assert [row.method for row in found] == ["fast", "fast", "scikit-rf"]
    assert all("whole number of poles of 1 or more" in row.failure for row in found)
