# ----------------------------------------------------------------------------
# test_admittance.py  port admittance sweeps and Touchstone files
# ----------------------------------------------------------------------------
import concurrent.futures
import dataclasses
import io
import types

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine.extract import ladder as ladders, subcircuit
from vulpine.extract.lines import Figures, LineSet
from vulpine.sim import admittance, ngspice
from vulpine.write import touchstone

FF = 1e-15

THREE = LineSet("met1_3x1000_s1", "met1", 3, 1000.0, 0.14, 0.14, 1)
TWO   = LineSet("met1_2x100_s1", "met1", 2, 100.0, 0.14, 0.14, 1)


def three_lines():
    lines = THREE.lines
    return Figures(THREE, "tt", "nominal", dict.fromkeys(lines, 893.0), dict.fromkeys(lines, 893.0),
                   {"line1": 46 * FF, "line2": 7.3 * FF, "line3": 46 * FF},
                   {("line1", "line2"): 112.8 * FF, ("line2", "line3"): 112.8 * FF})


def two_lines():
    # Unequal lines, so that a swapped line or end shows
    return Figures(TWO, "tt", "nominal", {"line1": 100.0, "line2": 200.0}, {"line1": 100.0, "line2": 200.0},
                   {"line1": 20 * FF, "line2": 10 * FF}, {("line1", "line2"): 8 * FF})


def samples(count, points=7, seed=1):
    """Samples of count ports whose Y is not symmetric, so that a transposed entry shows."""
    generator = np.random.default_rng(seed)
    frequencies = np.sort(generator.uniform(1e6, 1e12, points))
    values = generator.normal(size=(points, count, count)) + 1j * generator.normal(size=(points, count, count))
    ports = tuple(f"line{index // 2 + 1}_{('near', 'far')[index % 2]}" for index in range(count))
    return admittance.Samples("met1_2x100_s1/tt", ports, frequencies, 1e-2 * values,
                              np.zeros((count, count)), admittance.held(points))


def sweep_samples(count):
    """Symmetric samples of count ports on the sweep's own grid and unseen set, as a sweep writes them."""
    generator = np.random.default_rng(3)

    def symmetric_values(points):
        values = generator.normal(size=(points, count, count)) + 1j * generator.normal(size=(points, count, count))
        return 1e-2 * (values + np.swapaxes(values, -1, -2))

    points = admittance.FREQUENCIES.size
    values = symmetric_values(points)
    conductance = generator.normal(size=(count, count))
    ports = tuple(f"line{index // 2 + 1}_{('near', 'far')[index % 2]}" for index in range(count))
    return admittance.Samples("met1_2x100_s1/tt", ports, admittance.FREQUENCIES, values,
                              conductance + conductance.T, admittance.held(points), "ab" * 32,
                              admittance.unseen_frequencies(), symmetric_values(40))


def column_error(found, expected):
    """Largest |found - expected| relative to each column's largest |expected| at each point."""
    peak = np.abs(expected).max(axis=-2, keepdims=True)
    return float(np.max(np.abs(found - expected) / peak))


# ----------------------------------------------------------------------------
# Frequencies and held-back points
# ----------------------------------------------------------------------------
def test_frequencies_run_from_1_mhz_to_1_thz_at_20_a_decade():
    assert admittance.FREQUENCIES.size == 121
    assert admittance.FREQUENCIES[0] == pytest.approx(1e6, rel=1e-15)
    assert admittance.FREQUENCIES[20] == pytest.approx(1e7, rel=1e-15)
    assert admittance.FREQUENCIES[-1] == pytest.approx(1e12, rel=1e-15)


def test_held_points_keep_both_band_edges():
    mask = admittance.held(121)

    assert mask.sum() == 30
    assert not mask[0] and not mask[120]
    assert list(np.flatnonzero(mask)[:3]) == [2, 6, 10]


@pytest.mark.parametrize("shift, passes", [(0.9e-9, True), (1.1e-9, False)], ids=["within 1e-9", "past 1e-9"])
def test_frequency_match_limit(shift, passes):
    values = admittance.FREQUENCIES.copy()
    values[40] *= 1 + shift
    if passes:
        admittance.check_frequencies(values, "met1_2x100_s1/tt")
    else:
        with pytest.raises(VulpineError, match="met1_2x100_s1/tt: .* Hz as point 40, where the sweep has"):
            admittance.check_frequencies(values, "met1_2x100_s1/tt")


@pytest.mark.parametrize("values", [admittance.FREQUENCIES[:-1], np.append(admittance.FREQUENCIES, 1.122e12)],
                         ids=["point dropped", "point added"])
def test_frequency_vector_of_wrong_length_fails(values):
    with pytest.raises(VulpineError, match=r"met1_2x100_s1/tt: 12[02] frequencies where the sweep "
                                           r"has 121"):
        admittance.check_frequencies(values, "met1_2x100_s1/tt")


@pytest.mark.parametrize("first, second, worst", [(1e-6, 1e-7, 10), (1e-7, 1e-6, 90)],
                         ids=["first worse", "second worse"])
def test_frequency_check_names_the_worst_point(first, second, worst):
    values = admittance.FREQUENCIES.copy()
    values[10] *= 1 + first
    values[90] *= 1 + second
    with pytest.raises(VulpineError, match=f"as point {worst},"):
        admittance.check_frequencies(values, "met1_2x100_s1/tt")


# ----------------------------------------------------------------------------
# Unseen set
# ----------------------------------------------------------------------------
def test_unseen_set_is_40_points_in_the_band_off_the_grid():
    found = admittance.unseen_frequencies()

    assert found.shape == (40,)
    assert np.all(np.diff(found) > 0)
    assert found[0] >= 1e6 and found[-1] <= 1e12
    assert np.isclose(found, 817.066994e9, rtol=1e-9).any()
    nearest = np.abs(found[:, None] - admittance.FREQUENCIES[None, :]).min(axis=1) / found
    assert nearest.min() > 1e-3


def test_unseen_set_is_the_same_on_every_call():
    assert np.array_equal(admittance.unseen_frequencies(), admittance.unseen_frequencies())


@pytest.mark.parametrize("shift, passes", [(-1.1e-3, True), (-0.9e-3, False), (0.9e-3, False), (1.1e-3, True)],
                         ids=["below past 0.1%", "below within 0.1%", "above within 0.1%", "above past 0.1%"])
def test_separation_limit(shift, passes):
    values = admittance.unseen_frequencies().copy()
    values[12] = admittance.FREQUENCIES[50] * (1 + shift)
    if passes:
        admittance.check_separation(values, "made-up set")
    else:
        with pytest.raises(VulpineError, match=r"made-up set: .* Hz as point 12 lies 0\.0\d\d% from the grid point "
                                               r"316227766\.\d+ Hz, within 0\.1%"):
            admittance.check_separation(values, "made-up set")


@pytest.mark.parametrize("first, second, worst", [(1e-4, 1e-5, 30), (1e-5, 1e-4, 5)],
                         ids=["first closer", "second closer"])
def test_separation_check_names_the_closest_point(first, second, worst):
    values = admittance.unseen_frequencies().copy()
    values[5] = admittance.FREQUENCIES[10] * (1 + first)
    values[30] = admittance.FREQUENCIES[90] * (1 + second)
    with pytest.raises(VulpineError, match=f"as point {worst} lies"):
        admittance.check_separation(values, "made-up set")


@pytest.mark.parametrize("values", [np.array([]), np.array([np.nan])], ids=["empty", "not a number"])
def test_separation_of_missing_or_garbled_set_fails(values):
    with pytest.raises(VulpineError, match="made-up set: "):
        admittance.check_separation(values, "made-up set")


@pytest.mark.parametrize("shift, passes", [(0.9e-9, True), (1.1e-9, False)], ids=["within 1e-9", "past 1e-9"])
def test_unseen_frequency_match_limit(shift, passes):
    values = admittance.unseen_frequencies().copy()
    values[7] *= 1 + shift
    if passes:
        admittance.check_unseen(values, "met1_2x100_s1/tt")
    else:
        with pytest.raises(VulpineError, match="met1_2x100_s1/tt: .* Hz as point 7, where the unseen set has"):
            admittance.check_unseen(values, "met1_2x100_s1/tt")


def test_unseen_set_of_wrong_length_fails():
    with pytest.raises(VulpineError, match="met1_2x100_s1/tt: 39 frequencies where the unseen set has 40"):
        admittance.check_unseen(admittance.unseen_frequencies()[1:], "met1_2x100_s1/tt")


# ----------------------------------------------------------------------------
# Nodal analysis
# ----------------------------------------------------------------------------
def test_one_section_admittance_by_hand():
    # w = 2 pi 1 GHz; each end carries half of Cg and half of Cc
    # line1 near: 1/100 S + jw (10 fF + 4 fF) = 0.01 + j8.796459e-5 S
    # line2 near: 1/200 S + jw (5 fF + 4 fF)  = 0.005 + j5.654867e-5 S
    # near to near and far to far: -jw 4 fF = -j2.513274e-5 S
    y = admittance.nodal(ladders.build(two_lines(), 1), [1e9])[0]

    assert y[0, 0] == pytest.approx(0.01 + 8.796459e-5j, rel=1e-6)
    assert y[1, 1] == pytest.approx(0.01 + 8.796459e-5j, rel=1e-6)
    assert y[2, 2] == pytest.approx(0.005 + 5.654867e-5j, rel=1e-6)
    assert y[3, 3] == pytest.approx(0.005 + 5.654867e-5j, rel=1e-6)
    assert y[0, 1] == pytest.approx(-0.01, rel=1e-12)
    assert y[2, 3] == pytest.approx(-0.005, rel=1e-12)
    assert y[0, 2] == pytest.approx(-2.513274e-5j, rel=1e-6)
    assert y[1, 3] == pytest.approx(-2.513274e-5j, rel=1e-6)
    assert y[0, 3] == 0 and y[1, 2] == 0


def test_dc_of_three_sections_is_one_over_line_resistance():
    found = admittance.dc(ladders.build(three_lines(), 3))

    line = np.array([[1, -1], [-1, 1]]) / 893.0
    expected = np.kron(np.eye(3), line)
    assert found.dtype == float
    assert found == pytest.approx(expected, rel=1e-12, abs=1e-18)


def test_dc_is_nodal_at_zero_frequency():
    ladder = ladders.build(three_lines(), 4)

    assert admittance.nodal(ladder, [0.0])[0].real == pytest.approx(admittance.dc(ladder), rel=1e-12, abs=1e-18)


# ----------------------------------------------------------------------------
# Value checks
# ----------------------------------------------------------------------------
def symmetric(points=5, size=4):
    generator = np.random.default_rng(3)
    values = generator.normal(size=(points, size, size)) + 1j * generator.normal(size=(points, size, size))
    return values + np.swapaxes(values, -1, -2)


@pytest.mark.parametrize("share, passes", [(0.9e-6, True), (1.1e-6, False)], ids=["within 1e-6", "past 1e-6"])
def test_reciprocity_limit(share, passes):
    values = symmetric()
    values[2, 0, 3] += share * np.abs(values[2]).max()
    if passes:
        admittance.check_reciprocity(values, "met1_2x100_s1/tt")
    else:
        with pytest.raises(VulpineError, match=r"met1_2x100_s1/tt: Y is not reciprocal at point 2: \|Y\[1,4\]"):
            admittance.check_reciprocity(values, "met1_2x100_s1/tt")


@pytest.mark.parametrize("first, second, worst", [(1e-2, 1e-3, 1), (1e-3, 1e-2, 3)],
                         ids=["first worse", "second worse"])
def test_reciprocity_names_the_worst_point(first, second, worst):
    values = symmetric()
    values[1, 1, 2] += first * np.abs(values[1]).max()
    values[3, 2, 1] += second * np.abs(values[3]).max()
    with pytest.raises(VulpineError, match=f"at point {worst}:"):
        admittance.check_reciprocity(values, "met1_2x100_s1/tt")


def test_value_that_is_not_finite_fails():
    values = symmetric()
    values[4, 1, 0] = complex(np.nan, 0)
    with pytest.raises(VulpineError, match=r"met1_2x100_s1/tt: Y\[2,1\] at point 4 is not finite"):
        admittance.check_finite(values, "met1_2x100_s1/tt")


def test_missing_or_garbled_raw_file_fails(tmp_path):
    ports = ["line1_near", "line1_far", "line2_near", "line2_far"]
    with pytest.raises(VulpineError, match="column1.raw: raw file missing or empty"):
        admittance._column(tmp_path / "column1.raw", ports, "met1_2x100_s1/tt")
    (tmp_path / "column1.raw").write_text("Title: not a raw file\n")
    with pytest.raises(VulpineError, match="column1.raw: no trace frequency"):
        admittance._column(tmp_path / "column1.raw", ports, "met1_2x100_s1/tt")


def test_missing_or_garbled_unseen_raw_file_fails(tmp_path):
    ports = ["line1_near", "line1_far", "line2_near", "line2_far"]
    with pytest.raises(VulpineError, match="column1_point1.raw: raw file missing or empty"):
        admittance._point(tmp_path / "column1_point1.raw", ports, 1.3e6, "met1_2x100_s1/tt")
    (tmp_path / "column1_point1.raw").write_text("Title: not a raw file\n")
    with pytest.raises(VulpineError, match="column1_point1.raw: no trace frequency"):
        admittance._point(tmp_path / "column1_point1.raw", ports, 1.3e6, "met1_2x100_s1/tt")


@pytest.mark.ngspice
def test_unseen_raw_file_holds_the_frequency_asked_for(tmp_path):
    # One run at exactly 1 MHz and one of three points
    text = subcircuit.text(ladders.build(two_lines(), 1), "tt", "nominal")
    ports = ["line1_near", "line1_far", "line2_near", "line2_far"]
    deck = admittance.unseen_deck_text(text, TWO.name, ports, "met1_2x100_s1/tt", [1e6])
    deck = deck.replace("write column2_point1.raw", "ac lin 3 1e6 3e6\nwrite column2_point1.raw")
    ngspice.run(tmp_path, deck)

    admittance._point(tmp_path / "column1_point1.raw", ports, 1e6 * (1 + 0.9e-9), "met1_2x100_s1/tt")
    with pytest.raises(VulpineError, match=r"met1_2x100_s1/tt \(column1_point1.raw\): 1000000 Hz, where the "
                                           r"unseen set has 1000000.0011\d* Hz"):
        admittance._point(tmp_path / "column1_point1.raw", ports, 1e6 * (1 + 1.1e-9), "met1_2x100_s1/tt")
    with pytest.raises(VulpineError, match=r"\(column2_point1.raw\): 3 frequencies where an unseen run has 1"):
        admittance._point(tmp_path / "column2_point1.raw", ports, 1e6, "met1_2x100_s1/tt")


# ----------------------------------------------------------------------------
# ngspice against nodal analysis
# ----------------------------------------------------------------------------
@pytest.mark.ngspice
@pytest.mark.parametrize("figures, sections", [(three_lines(), 3), (two_lines(), 1)], ids=["three lines", "two lines"])
def test_ngspice_sweep_is_nodal_analysis(tmp_path, figures, sections):
    ladder = ladders.build(figures, sections)
    found = admittance.sweep(ladder, "tt", tmp_path, "nominal")

    assert found.net == f"{figures.line_set.name}/tt"
    assert found.ports == tuple(subcircuit.ports(ladder))
    assert found.frequencies == pytest.approx(admittance.FREQUENCIES, rel=1e-9)
    assert found.admittance.shape == (121, 2 * figures.line_set.count, 2 * figures.line_set.count)
    assert column_error(found.admittance, admittance.nodal(ladder, found.frequencies)) < 1e-6
    assert list(found.held) == list(admittance.held(121))
    assert found.dc == pytest.approx(admittance.dc(ladder), rel=1e-12, abs=1e-18)


@pytest.mark.ngspice
@pytest.mark.parametrize("figures, sections", [(three_lines(), 3), (two_lines(), 1)], ids=["three lines", "two lines"])
def test_ngspice_unseen_sweep_is_nodal_analysis(tmp_path, figures, sections):
    ladder = ladders.build(figures, sections)
    found = admittance.sweep(ladder, "tt", tmp_path, "nominal")

    count = 2 * figures.line_set.count
    assert np.array_equal(found.unseen_frequencies, admittance.unseen_frequencies())
    assert found.unseen_admittance.shape == (40, count, count)
    assert column_error(found.unseen_admittance, admittance.nodal(ladder, found.unseen_frequencies)) < 1e-6
    assert (tmp_path / "unseen" / f"column{count}_point40.raw").is_file()


@pytest.mark.ngspice
def test_ngspice_one_section_admittance_by_hand(tmp_path):
    # The hand figures of test_one_section_admittance_by_hand, at 1 GHz, point 60
    found = admittance.sweep(ladders.build(two_lines(), 1), "tt", tmp_path, "nominal").admittance[60]

    assert found[0, 0] == pytest.approx(0.01 + 8.796459e-5j, rel=1e-6)
    assert found[2, 2] == pytest.approx(0.005 + 5.654867e-5j, rel=1e-6)
    assert found[0, 2] == pytest.approx(-2.513274e-5j, rel=1e-6)


@pytest.mark.ngspice
def test_worker_failure_ends_as_one_error_that_names_the_net_and_the_step(tmp_path, monkeypatch):
    ladder = ladders.build(two_lines(), 2)
    source = admittance.source_path("tt", TWO.name, tmp_path)
    source.parent.mkdir(parents=True)
    source.write_text(subcircuit.text(ladder, "tt", "nominal"))
    kit = types.SimpleNamespace(corner=lambda name: types.SimpleNamespace(rc_style="nominal"))

    def broken(*_, **__):
        raise IndexError("index 3 is out of bounds for axis 0 with size 3")
    monkeypatch.setattr(admittance, "sweep", broken)
    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        with pytest.raises(VulpineError) as caught:
            admittance.run(kit, ["tt"], [TWO], tmp_path, pool)
    assert str(caught.value) == ("met1_2x100_s1/tt: admittance sweep failed (IndexError: index 3 is out of bounds "
                                 "for axis 0 with size 3)")


def test_run_writes_samples_and_touchstone(tmp_path):
    ladder = ladders.build(two_lines(), 2)
    source = admittance.source_path("tt", TWO.name, tmp_path)
    source.parent.mkdir(parents=True)
    source.write_text(subcircuit.text(ladder, "tt", "nominal"))
    kit = types.SimpleNamespace(corner=lambda name: types.SimpleNamespace(rc_style="nominal"))

    with concurrent.futures.ThreadPoolExecutor(1) as pool:
        found = admittance.run(kit, ["tt"], [TWO], tmp_path, pool)

    swept = found["met1_2x100_s1/tt"]
    stored = admittance.read(tmp_path / "build" / "yparams" / "tt" / "met1_2x100_s1.npz")
    count, frequencies, values = touchstone.load(tmp_path / "build" / "yparams" / "tt" / "met1_2x100_s1.y4p")
    runs = tmp_path / "build" / "yparams" / "tt" / "runs" / "met1_2x100_s1"
    assert (runs / "column4.raw").is_file()
    assert (runs / "unseen" / "column4_point40.raw").is_file()
    assert stored.net == swept.net and stored.ports == swept.ports
    assert np.array_equal(stored.admittance, swept.admittance)
    assert np.array_equal(stored.unseen_frequencies, admittance.unseen_frequencies())
    assert np.array_equal(stored.unseen_admittance, swept.unseen_admittance)
    assert count == 4 and np.array_equal(frequencies, swept.frequencies)
    assert np.array_equal(values, swept.admittance)


def test_run_without_subcircuit_fails(tmp_path):
    kit = types.SimpleNamespace(corner=lambda name: types.SimpleNamespace(rc_style="nominal"))
    with pytest.raises(VulpineError, match=r"tt/met1_2x100_s1.spice: no subcircuit of met1_2x100_s1 at tt; "
                                           r"`make lines` writes it"):
        admittance.run(kit, ["tt"], [TWO], tmp_path)


# ----------------------------------------------------------------------------
# Sample files
# ----------------------------------------------------------------------------
def test_samples_read_back(tmp_path):
    written = sweep_samples(6)
    found = admittance.read(admittance.write(written, tmp_path / "set.npz"))

    assert found.net == written.net and found.ports == written.ports and found.source == written.source
    for name in ("frequencies", "admittance", "dc", "held", "unseen_frequencies", "unseen_admittance"):
        assert np.array_equal(getattr(found, name), getattr(written, name))


def test_samples_without_unseen_set_are_not_written(tmp_path):
    written = sweep_samples(4)
    for name in ("unseen_frequencies", "unseen_admittance"):
        with pytest.raises(VulpineError, match="set.npz: met1_2x100_s1/tt has no unseen samples to write"):
            admittance.write(dataclasses.replace(written, **{name: None}), tmp_path / "set.npz")
    assert not (tmp_path / "set.npz").exists()


def test_seven_fields_leave_the_unseen_set_empty():
    written = sweep_samples(4)
    found = admittance.Samples(*[getattr(written, field.name) for field in dataclasses.fields(written)][:7])

    assert found.unseen_frequencies is None and found.unseen_admittance is None


def npz(tmp_path, **changes):
    written = sweep_samples(4)
    arrays = dict(net=np.array(written.net), ports=np.array(written.ports), frequencies=written.frequencies,
                  admittance=written.admittance, dc=written.dc, held=written.held, source=np.array(written.source),
                  unseen_frequencies=written.unseen_frequencies, unseen_admittance=written.unseen_admittance)
    arrays.update(changes)
    arrays = {name: value for name, value in arrays.items() if value is not None}
    path = tmp_path / "set.npz"
    buffer = io.BytesIO()
    np.savez(buffer, **arrays)
    path.write_bytes(buffer.getvalue())
    return path


@pytest.mark.parametrize("changes, message", [
    (dict(held=None), "no array held"),
    (dict(admittance=np.zeros((121, 4, 5), dtype=complex)), "admittance has shape"),
    (dict(dc=np.full((4, 4), np.inf)), "dc holds a value that is not finite"),
    (dict(frequencies=np.arange(121.0, 0.0, -1.0)), "frequencies are not positive and rising"),
    (dict(frequencies=admittance.FREQUENCIES / 1e9), "0.0012589254117941662 Hz as point 2, where the sweep has 1258925.4117941661 Hz"),
    (dict(held=np.roll(admittance.held(121), 1)), "held-back points are not every 4th from the third"),
    (dict(admittance=sweep_samples(4).admittance * np.array([1, 1, 1, -1])), "not reciprocal"),
    (dict(dc=np.triu(np.ones((4, 4)))), "DC admittance is not symmetric"),
    (dict(source=None), "no array source"),
    (dict(unseen_frequencies=None, unseen_admittance=None), "set.npz: no unseen samples; `make sweep` sweeps it again"),
    (dict(unseen_frequencies=None), "set.npz: no unseen samples; `make sweep` sweeps it again"),
    (dict(unseen_admittance=None), "set.npz: no unseen samples; `make sweep` sweeps it again"),
    (dict(unseen_admittance=sweep_samples(4).unseen_admittance[1:]),
     r"set.npz: unseen_admittance has shape \(39, 4, 4\) .* where 40 frequencies and 4 ports need \(40, 4, 4\)"),
    (dict(unseen_admittance=sweep_samples(4).unseen_admittance.real), "unseen_admittance has shape .* type float64"),
    (dict(unseen_frequencies=admittance.unseen_frequencies()[:-1]), r"unseen_frequencies has shape \(39,\)"),
    (dict(unseen_admittance=np.where(np.arange(40)[:, None, None] == 9, np.nan, sweep_samples(4).unseen_admittance)),
     "set.npz: unseen_admittance holds a value that is not finite"),
    (dict(unseen_frequencies=np.full(40, np.inf)), "set.npz: unseen_frequencies holds a value that is not finite"),
    (dict(unseen_frequencies=admittance.FREQUENCIES[1::3][:40]),
     r"set.npz \(unseen set\): 6309573444.8019428 Hz as point 25, where the unseen set has 31302856971.48\d* Hz"),
    (dict(unseen_frequencies=admittance.unseen_frequencies() * (1 + 1.1e-9)),
     r"set.npz \(unseen set\): .* Hz as point \d+, where the unseen set has"),
    (dict(unseen_admittance=sweep_samples(4).unseen_admittance * np.array([1, 1, 1, -1])),
     r"set.npz \(unseen set\): Y is not reciprocal"),
], ids=["missing array", "wrong shape", "not finite", "falling frequencies", "scaled frequencies", "shifted mask",
        "not reciprocal", "dc not symmetric", "no source", "no unseen set", "no unseen frequencies",
        "no unseen admittance", "unseen point dropped", "unseen admittance real", "unseen frequency dropped",
        "unseen not finite", "unseen frequencies not finite", "unseen on the grid", "unseen shifted past 1e-9",
        "unseen not reciprocal"])
def test_faulty_samples_fail(tmp_path, changes, message):
    with pytest.raises(VulpineError, match=message):
        admittance.read(npz(tmp_path, **changes))


def test_missing_or_garbled_samples_fail(tmp_path):
    with pytest.raises(VulpineError, match="set.npz: admittance samples not found"):
        admittance.read(tmp_path / "set.npz")
    (tmp_path / "set.npz").write_bytes(npz(tmp_path).read_bytes()[:200])
    with pytest.raises(VulpineError, match="set.npz: not a numpy archive"):
        admittance.read(tmp_path / "set.npz")


# ----------------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("count", [1, 2, 3, 4, 5, 6, 9])
def test_touchstone_round_trip(count):
    written = samples(count)
    found, frequencies, values = touchstone.read(touchstone.write(written), "set.yNp", count)

    assert found == count
    assert frequencies == pytest.approx(written.frequencies, rel=1e-15, abs=0)
    assert column_error(values, written.admittance) <= 1e-15


def test_touchstone_layout_of_four_and_two_ports():
    four = touchstone.write(samples(4, points=1)).splitlines()
    two = touchstone.write(samples(2, points=1)).splitlines()
    y = samples(2, points=1).admittance[0]

    assert "# HZ Y RI R 1" in four and "# HZ Y RI R 1" in two
    assert len(four) - four.index("# HZ Y RI R 1") - 1 == 4
    assert [len(line.split()) for line in four[-4:]] == [9, 8, 8, 8]
    assert [float(word) for word in two[-1].split()[1:]] == pytest.approx(
        [y[0, 0].real, y[0, 0].imag, y[1, 0].real, y[1, 0].imag, y[0, 1].real, y[0, 1].imag, y[1, 1].real,
         y[1, 1].imag], rel=1e-15)


def test_touchstone_six_ports_continue_after_four_values():
    lines = touchstone.write(samples(6, points=1)).splitlines()

    assert [len(line.split()) for line in lines[-12:]] == [9, 4] + [8, 4] * 5


def test_touchstone_names_net_and_ports():
    text = touchstone.write(samples(4))

    assert "! met1_2x100_s1/tt port admittance, written by vulpine-coupler" in text
    assert "! Port 3 line2_near" in text


def test_touchstone_reference_resistance_scales_values():
    # Touchstone 1 states Y times R: 0.02 at R 2 is 0.01 S
    text = "# MHZ Y RI R 2\n1.5 0.02 -0.04\n"

    count, frequencies, values = touchstone.read(text, "set.y1p", 1)
    assert frequencies == pytest.approx([1.5e6], rel=1e-15)
    assert values[0, 0, 0] == pytest.approx(0.01 - 0.02j, rel=1e-15)


@pytest.mark.parametrize("count", [2, 4, 6])
def test_scikit_rf_reads_our_touchstone(tmp_path, count):
    import skrf

    written = samples(count)
    path = tmp_path / f"set.y{count}p"
    path.write_text(touchstone.write(written))

    network = skrf.Network(str(path))
    assert network.f == pytest.approx(written.frequencies, rel=1e-15)
    assert column_error(network.y, written.admittance) <= 1e-9


def test_scikit_rf_reads_ladder_touchstone(tmp_path):
    import skrf

    ladder = ladders.build(three_lines(), 3)
    nodal = admittance.nodal(ladder, admittance.FREQUENCIES)
    written = admittance.Samples("met1_3x1000_s1/tt", tuple(subcircuit.ports(ladder)), admittance.FREQUENCIES, nodal,
                                 admittance.dc(ladder), admittance.held(121))
    path = tmp_path / "set.y6p"
    path.write_text(touchstone.write(written))

    assert column_error(skrf.Network(str(path)).y, nodal) <= 1e-9


def garble(text, old, new, count=1):
    assert old in text
    return text.replace(old, new, count)


FOUR = touchstone.write(samples(4, points=3))


@pytest.mark.parametrize("text, message", [
    ("", r"set.y4p: empty file"),
    ("! comments alone\n", r"set.y4p: no option line"),
    (garble(FOUR, "# HZ Y RI R 1\n", ""), r"set.y4p line 7: data before the option line"),
    (garble(FOUR, "# HZ Y RI R 1", "# HZ S RI R 1"), r"set.y4p line 7: parameter S, where only Y is read"),
    (garble(FOUR, "# HZ Y RI R 1", "# THZ Y RI R 1"), r"set.y4p line 7: option 'THZ' is not known"),
    (garble(FOUR, "# HZ Y RI R 1", "# HZ Y MA R 1"), r"set.y4p line 7: format MA, where only RI is read"),
    (garble(FOUR, "e-0", "x-0"), r"set.y4p line 8: '\S+x-0\d' is not a number"),
    ("\n".join(FOUR.splitlines()[:7] + [" ".join(FOUR.splitlines()[7].split()[:-1])] + FOUR.splitlines()[8:]),
     r"set.y4p line 8: 8 values on a frequency line of a 4-port point, which holds 9"),
    ("\n".join(FOUR.splitlines()[:-1]), r"set.y4p line 18: the last frequency point stops after 3 of its 4 lines"),
], ids=["empty", "comments alone", "no option line", "parameter S", "unknown unit", "format MA",
        "not a number", "too few values", "point cut short"])
def test_garbled_touchstone_fails(text, message):
    with pytest.raises(VulpineError, match=message):
        touchstone.read(text, "set.y4p", 4)


def test_falling_frequencies_fail():
    lines = FOUR.splitlines()
    first, second = lines[7].split(maxsplit=1), lines[11].split(maxsplit=1)
    lines[7], lines[11] = f"{second[0]} {first[1]}", f"{first[0]} {second[1]}"
    with pytest.raises(VulpineError, match="set.y4p line 12: frequency .* does not rise"):
        touchstone.read("\n".join(lines), "set.y4p", 4)


def test_wrong_port_count_fails():
    with pytest.raises(VulpineError, match=r"set.y4p line 9: 8 values on a continuation line 1 of a 6-port point, "
                                           r"which holds 4"):
        touchstone.read(FOUR, "set.y4p", 6)


def test_missing_touchstone_file_fails(tmp_path):
    with pytest.raises(VulpineError, match="set.y4p: Touchstone file not found"):
        touchstone.load(tmp_path / "set.y4p")
    with pytest.raises(VulpineError, match="set.s4p: not a .yNp file"):
        touchstone.load(tmp_path / "set.s4p")


@pytest.mark.parametrize("frequency, shown", [("0", "0"), ("-1.0e6", r"-1e\+06")])
def test_frequency_that_is_not_above_zero_fails(frequency, shown):
    lines = FOUR.splitlines()
    lines[7] = f"{frequency} {lines[7].split(maxsplit=1)[1]}"
    with pytest.raises(VulpineError, match=f"set.y4p line 8: frequency {shown} is not above zero"):
        touchstone.read("\n".join(lines), "set.y4p", 4)
