# ----------------------------------------------------------------------------
# test_passivity.py  passivity check and enforcement of fitted models
# ----------------------------------------------------------------------------
import dataclasses
import inspect

import numpy as np
import pytest
import scipy.linalg

from vulpine import VulpineError
from vulpine.fit import model as models
from vulpine.fit import passivity, vectfit
from vulpine.sim.admittance import FREQUENCIES, Samples, held, unseen_frequencies

TOP    = 1e12
Z0     = 50.0
UNSEEN = unseen_frequencies()


def made(constant, poles, residues, e=None, net="case/tt"):
    """A model of proper constant term D and residues of R / (s - p), each pair by its upper member."""
    constant = np.atleast_2d(np.asarray(constant, dtype=float))
    count = len(constant)
    poles = np.array(poles, dtype=complex)
    residues = np.array(residues, dtype=complex).reshape(len(poles), count, count)
    dc = constant - vectfit.at_infinity(poles, residues)
    e = np.zeros((count, count)) if e is None else np.asarray(e, dtype=float)
    return models.Model(net, tuple(f"port{index + 1}" for index in range(count)), len(vectfit.expand(poles)[0]),
                        poles, residues, dc, e, 0, 0.0, 0.0)


def dip(frequency, depth, quality):
    """Pole and residue of -depth a s / (s^2 + a s + w0^2), a = w0 / quality, which is -depth and real at w0."""
    w0 = 2 * np.pi * frequency
    a = w0 / quality
    pole = complex(-a / 2, np.sqrt(w0 ** 2 - a ** 2 / 4))
    return pole, -depth * a * pole / (2j * pole.imag)


def below_zero(value):
    """g for which a 1-port's real Y of -g gives |S| = (1 + Z0 g) / (1 - Z0 g) = value."""
    return (value - 1) / (value + 1) / Z0


def samples_of(model, admittance=None):
    return Samples(model.net, model.ports, FREQUENCIES,
                   models.response(model, FREQUENCIES) if admittance is None else admittance, model.dc,
                   held(FREQUENCIES.size), "", UNSEEN, models.response(model, UNSEEN))


def two_lines(ohms=1000.0, ground=100e-15, coupling=20e-15):
    """Two floating lines of two sections, coupled at every node, as a 4-port model from the nodal matrices.

    Nodes: the four ends, which are the ports, then the two middles. With
    no capacitance between an end and a middle, Y = Gpp + s Cpp - sum of
    w w^T / (s + l), over the pencil (Gii, Cii) with w = Gpi v.
    """
    half = ohms / 2
    ends = np.array([[1, 0, -1, 0], [0, 1, 0, -1], [-1, 0, 1, 0], [0, -1, 0, 1]])
    between = np.zeros((4, 2))
    between[[0, 1], 0] = between[[2, 3], 1] = -1 / half
    middles = np.array([[1, -1], [-1, 1]])
    values, vectors = scipy.linalg.eigh(2 / half * np.eye(2), ground / 2 * np.eye(2) + coupling / 2 * middles)
    w = between @ vectors
    residues = np.stack([-np.outer(w[:, index], w[:, index]) for index in range(2)]).astype(complex)
    g = 1 / ohms
    dc = g * np.kron(np.eye(2), [[1, -1], [-1, 1]])
    return models.Model("pair/tt", ("line1_near", "line1_far", "line2_near", "line2_far"), 2,
                        -values.astype(complex), residues, dc, ground / 4 * np.eye(4) + coupling / 4 * ends, 0, 0.0,
                        0.0)


# ----------------------------------------------------------------------------
# Realisation
# ----------------------------------------------------------------------------
def test_realisation_and_its_scattering_form_match_the_response():
    pole, residue = -2e9 + 8e9j, np.array([[3e6 - 1e6j, -5e5 + 2e5j], [-5e5 + 2e5j, 4e6 + 3e5j]])
    model = made([[2e-2, -1e-3], [-1e-3, 1e-2]], [-1e9, pole], [[[1e6, -2e5], [-2e5, 5e5]], residue],
                 e=[[2e-15, -5e-16], [-5e-16, 1e-15]])
    frequencies = np.geomspace(1e6, 1e12, 25)
    s = 2j * np.pi * frequencies[:, None, None]

    a, b, c, d = passivity.realise(model)
    state = d + c @ np.linalg.solve(s * np.eye(len(a)) - a, b)
    assert np.abs(state - (models.response(model, frequencies) - s * model.proportional)).max() < 1e-17

    a, b, c, d = passivity.scattering(a, b, c, d)
    state = d + c @ np.linalg.solve(s * np.eye(len(a)) - a, b)
    assert state == pytest.approx(passivity.scattering_matrix(model, frequencies)[0], abs=1e-13)


# ----------------------------------------------------------------------------
# Bands
# ----------------------------------------------------------------------------
def test_band_edges_of_both_methods_meet_the_closed_form():
    # Re Y = d - k h, h = a^2 w^2 / ((w0^2 - w^2)^2 + a^2 w^2), is negative where
    # d x^2 - (2 d w0^2 + a^2 (k - d)) x + d w0^4 < 0, x = w^2. At w0, Y = d - k.
    d, k, f0 = 0.01, 0.012, 1e9
    w0 = a = 2 * np.pi * f0
    model = made(d, *zip(dip(f0, k, 1.0)))
    middle = 2 * d * w0 ** 2 + a ** 2 * (k - d)
    root = np.sqrt(middle ** 2 - 4 * d ** 2 * w0 ** 4)
    low, high = np.sqrt([(middle - root) / (2 * d), (middle + root) / (2 * d)]) / (2 * np.pi)

    found = passivity.check(model, TOP)
    assert found.agree and not found.passive
    for bands in (found.hamiltonian, found.sweep):
        (band,) = bands
        assert (band.low, band.high) == pytest.approx((low, high), rel=1e-12)
        assert band.peak == pytest.approx(f0, rel=1e-6)
        assert band.value == pytest.approx((1 + Z0 * (k - d)) / (1 - Z0 * (k - d)), rel=1e-12)


def test_crossings_lie_within_a_millionth_of_the_largest_eigenvalue_of_the_axis():
    found = passivity.crossings([0.9e6 + 2e9j, 0.9e6 - 2e9j, -1.1e6 + 3e9j, 1e12], 1e12)
    assert found == pytest.approx([2e9 / (2 * np.pi)], rel=1e-15)


def test_edges_agree_within_a_millionth_where_the_crossing_is_steep():
    model = made(0.01, *zip(dip(1e9, 0.012, 1.0)))
    (band,) = passivity.check(model, TOP).hamiltonian
    for share, agreed in ((0.9e-6, True), (1.1e-6, False)):
        moved = dataclasses.replace(band, high=band.high * (1 + share))
        assert passivity.agree(model, [band], [moved]) is agreed
        assert passivity.agree(model, [moved], [band]) is agreed
    assert not passivity.agree(model, [band], [dataclasses.replace(band, high=np.inf)])
    assert not passivity.agree(model, [band], [])


def test_sweep_runs_from_dc_to_a_thousand_times_the_top_at_two_hundred_points_a_decade():
    frequencies = passivity.sweep_frequencies(1e12)
    assert frequencies[0] == 0.0 and len(frequencies) == 1 + 12 * 200 + 1
    assert (frequencies[1], frequencies[-1]) == pytest.approx((1e3, 1e15), rel=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_a_millionth_above_one_is_a_band_and_a_millionth_below_is_not(sign):
    d = 2e-5
    model = made(d, *zip(dip(1e9, d + below_zero(1 + sign * 1e-6), 0.55)))
    found = passivity.check(model, TOP)

    assert found.agree
    assert found.largest == pytest.approx(1 + sign * 1e-6, abs=1e-13)
    assert found.frequency == pytest.approx(1e9, rel=1e-6)
    assert len(found.hamiltonian) == len(found.sweep) == (1 if sign > 0 else 0)


@pytest.mark.parametrize("excess, bands", [(1.1e-12, 1), (0.9e-12, 0)])
def test_exceeding_one_by_rounding_is_no_band_and_a_band_from_dc_starts_at_zero(excess, bands):
    # Y = d - k a / (s + a) has Re Y(0) = d - k and crosses zero at a sqrt((k - d) / d).
    d, a = 2e-5, 2 * np.pi * 1e11
    k = d + below_zero(1 + excess)
    found = passivity.check(made(d, [-a], [-k * a]), TOP)

    assert found.agree
    assert found.touching.at_dc == pytest.approx(1 + excess, abs=1e-15)
    assert len(found.hamiltonian) == len(found.sweep) == bands
    for band in found.hamiltonian + found.sweep:
        assert band.low == 0.0 and band.peak == 0.0
        assert band.high == pytest.approx(a * np.sqrt((k - d) / d) / (2 * np.pi), rel=1e-3)


@pytest.mark.parametrize("depths", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_worst_band_is_the_higher_peak_in_either_order(depths):
    d, frequencies = 0.01, (1e8, 1e10)
    terms = [dip(frequency, d + depth, 10.0) for frequency, depth in zip(frequencies, depths)]
    found = passivity.check(made(d, *zip(*terms)), TOP)

    deeper = int(np.argmax(depths))
    assert found.agree and len(found.hamiltonian) == len(found.sweep) == 2
    assert found.worst.peak == pytest.approx(frequencies[deeper], rel=1e-3)
    assert found.worst.value == pytest.approx((1 + Z0 * depths[deeper]) / (1 - Z0 * depths[deeper]), rel=1e-5)
    assert found.largest == found.worst.value


@pytest.mark.parametrize("values", [(1.2, 1.5), (1.5, 1.2)])
def test_bands_split_at_a_crossing_that_is_none_join_with_the_higher_peak(values):
    bands = [passivity.Band(1e8, 2e8, 1.5e8, values[0]), passivity.Band(2e8, 3e8, 2.5e8, values[1]),
             passivity.Band(5e8, 6e8, 5.5e8, 1.1)]
    first, second = passivity.joined(bands)

    assert (first.low, first.high, first.value) == (1e8, 3e8, 1.5)
    assert first.peak == (1.5e8 if values[0] > values[1] else 2.5e8)
    assert second == bands[2]


# ----------------------------------------------------------------------------
# DC cluster
# ----------------------------------------------------------------------------
def test_floating_lines_touch_one_at_dc_and_open_no_band():
    found = passivity.check(two_lines(), TOP)

    assert found.passive and not found.sweep
    assert found.touching.modes == 2 and len(found.touching.deflated) == 4
    assert found.touching.share < 1e-5
    assert found.touching.at_dc == pytest.approx(1.0, abs=1e-15)
    assert found.largest <= 1 + 1e-12


def test_common_mode_is_an_eigenvalue_of_y0_within_a_million_millionth_of_the_largest():
    for share, modes in ((0.9e-12, 1), (1.1e-12, 0)):
        model = made([[1e-3, 0], [0, share * 1e-3]], [], [])
        assert passivity.common_modes(model) == modes


def test_dc_cluster_holds_within_a_hundred_thousandth_of_the_largest_eigenvalue():
    rest = [1e9j, -1e9j, -1e12]
    for order in (1, -1):
        deflated, others, scale = passivity.deflate(([0.9e7, -0.9e7j] + rest)[::order], 1, "pair/tt")
        assert sorted(np.abs(deflated)) == [0.9e7, 0.9e7] and scale == 1e12 and len(others) == 3

    with pytest.raises(VulpineError, match="pair/tt: the DC cluster of 1 common modes"):
        passivity.deflate([1.1e7, -0.9e7] + rest, 1, "pair/tt")
    with pytest.raises(VulpineError, match="pair/tt: a Hamiltonian eigenvalue beyond the 2"):
        passivity.deflate([0.5e7, -0.5e7, 0.9e7] + rest, 1, "pair/tt")


# ----------------------------------------------------------------------------
# Inputs that fail
# ----------------------------------------------------------------------------
def test_unstable_pole_real_pole_with_complex_residue_and_negative_e_fail_naming_the_net():
    with pytest.raises(VulpineError, match=r"one/tt: pole 0\+1e\+09j is not in the left half plane"):
        passivity.check(made(0.01, [1e9j], [1e6], net="one/tt"), TOP)
    with pytest.raises(VulpineError, match="one/tt: pole 1e"):
        passivity.check(made(0.01, [1e9 + 2e9j], [1e6], net="one/tt"), TOP)
    with pytest.raises(VulpineError, match="one/tt: a real pole's residue"):
        passivity.check(made(0.01, [-1e9], [-1e6 + 2e-6j], net="one/tt"), TOP)
    with pytest.raises(VulpineError, match="one/tt: e has a negative eigenvalue"):
        passivity.check(made([[0.01, 0], [0, 0.01]], [], [], e=[[1e-15, 0], [0, -2e-27]], net="one/tt"), TOP)


def test_limits_of_rounding_on_a_real_residue_and_on_e():
    assert passivity.check(made(0.01, [-1e9], [-1e6 + 0.5e-6j]), TOP).conjugacy == pytest.approx(0.5e-12)
    assert passivity.check(made([[0.01, 0], [0, 0.01]], [], [], e=[[1e-15, 0], [0, -0.5e-27]]), TOP).passive


def test_garbled_model_top_and_samples_fail():
    model = made(0.01, [-1e9], [-1e6])
    with pytest.raises(VulpineError, match="case/tt: residues hold a value that is not finite"):
        passivity.check(dataclasses.replace(model, residues=np.full((1, 1, 1), np.nan + 0j)), TOP)
    with pytest.raises(VulpineError, match="case/tt: residues .* do not fit"):
        passivity.check(dataclasses.replace(model, residues=np.zeros((2, 1, 1), dtype=complex)), TOP)
    with pytest.raises(VulpineError, match="case/tt: D \\+ D\\^T has the eigenvalue"):
        passivity.check(made(-0.01, [-1e9], [-1e6]), TOP)
    for top in (0.0, np.nan):
        with pytest.raises(VulpineError, match="case/tt: top fitted frequency"):
            passivity.check(model, top)

    with pytest.raises(VulpineError, match="case/tt: samples of other/tt"):
        passivity.enforce(model, dataclasses.replace(samples_of(model), net="other/tt"))
    with pytest.raises(VulpineError, match="case/tt: no unseen samples"):
        passivity.enforce(model, dataclasses.replace(samples_of(model), unseen_admittance=None))
    twice = made(0.01, [-1e9, -1e9], [-1e6, -1e6])
    with pytest.raises(VulpineError, match="case/tt: the fitted points do not determine every residue"):
        passivity.enforce(twice, samples_of(twice))


# ----------------------------------------------------------------------------
# Enforcement
# ----------------------------------------------------------------------------
def band_case():
    """The closed-form band, with two real poles of no residue on either side that enforcement may use."""
    pole, residue = dip(1e9, 0.012, 1.0)
    return made(0.01, [-2 * np.pi * 1e8, -2 * np.pi * 1e10, pole], [0.0, 0.0, residue])


def test_enforcement_removes_the_band_to_the_margin_and_reports_the_added_error():
    model = band_case()
    samples = samples_of(model)
    enforced, report = passivity.enforce(model, samples)

    assert report.before.hamiltonian and report.after.passive and not report.after.sweep
    assert 1 - 1.1e-5 < report.largest < 1 - 0.9e-5
    assert np.array_equal(enforced.poles, model.poles) and np.array_equal(enforced.dc, model.dc)
    assert np.array_equal(enforced.proportional, model.proportional)

    # Added error by hand at the held-back points
    back = samples.held
    weight = models.weights(samples.admittance)[back]
    change = np.abs(models.response(enforced, FREQUENCIES[back]) - samples.admittance[back]) * weight
    assert report.added_held == pytest.approx(change.max(), rel=1e-12)

    # One round short
    with pytest.raises(passivity.NotPassive, match=f"case/tt: not passive after {report.rounds - 1} rounds"):
        passivity.enforce(model, samples, rounds=report.rounds - 1)


def test_enforcement_gives_up_after_twenty_rounds():
    assert inspect.signature(passivity.enforce).parameters["rounds"].default == 20


@pytest.mark.parametrize("weighted", ["low", "high"])
def test_enforcement_moves_the_response_least_where_the_samples_weigh_most(weighted):
    # Samples ten times larger weigh a tenth as much.
    model = band_case()
    moved = {}
    for side in ("low", "high"):
        larger = np.where(FREQUENCIES < 1e9, 1.0, 10.0) if side == "low" else np.where(FREQUENCIES < 1e9, 10.0, 1.0)
        enforced, _ = passivity.enforce(model, samples_of(model, models.response(model, FREQUENCIES) *
                                                          larger[:, None, None]))
        moved[side] = np.abs(models.response(enforced, [1e7, 1e11]) - models.response(model, [1e7, 1e11]))[:, 0, 0]

    other = "high" if weighted == "low" else "low"
    at = 0 if weighted == "low" else 1
    assert moved[weighted][at] < 0.9 * moved[other][at]


def broken_lines():
    """The two lines with a residue change that cancels at infinity and lowers the real part along line 1's
    difference mode.

    At its deepest the change is 2.5 times that mode's DC conductance of 2 mS.
    """
    model = two_lines()
    difference = np.outer([1, -1, 0, 0], [1, -1, 0, 0]) / 2
    first, second = -model.poles.real
    w = 2 * np.pi * np.geomspace(1e8, 1e12, 400)
    shape = w ** 2 / first * (1 / (w ** 2 + first ** 2) - 1 / (w ** 2 + second ** 2))
    delta = 2.5 * 2e-3 / shape.max()
    return dataclasses.replace(model, residues=model.residues + np.stack([delta * difference,
                                                                         -delta * second / first * difference]))


def test_sensitivity_of_the_peak_meets_a_finite_difference():
    model = broken_lines()
    peak = passivity.check(model, TOP).worst.peak
    sigma, gradient = passivity.sensitivity(model, peak)
    assert sigma == pytest.approx(passivity.largest_singular_value(model, [peak])[0], rel=1e-15)

    step = np.random.default_rng(7).standard_normal(gradient.shape) * np.abs(model.residues).max() * 1e-6
    changed = passivity.largest_singular_value(passivity.moved(model, step), [peak])[0] - sigma
    assert np.sum(gradient * step) == pytest.approx(changed, rel=1e-3)


def test_enforcement_of_floating_lines_keeps_dc_to_the_last_bit():
    broken = broken_lines()
    assert passivity.check(broken, TOP).hamiltonian

    enforced, report = passivity.enforce(broken, samples_of(two_lines()))
    assert report.after.passive and not report.after.sweep
    assert report.after.touching.modes == 2
    assert np.array_equal(enforced.dc, broken.dc)
    assert np.array_equal(models.response(enforced, [0.0])[0].real, broken.dc)
    assert report.common_mode == models.common_mode(enforced) < 1e-14
    assert np.array_equal(enforced.residues, np.swapaxes(enforced.residues, 1, 2))
    assert not np.any(enforced.residues.imag)
