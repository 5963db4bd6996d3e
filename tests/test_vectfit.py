# ----------------------------------------------------------------------------
# test_vectfit.py  relaxed fast Vector Fitting and the fitted models
# ----------------------------------------------------------------------------
import json

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine.fit import model as models
from vulpine.fit import vectfit
from vulpine.sim.admittance import FREQUENCIES, Samples, held, unseen_frequencies

S      = 2j * np.pi * FREQUENCIES
UNSEEN = unseen_frequencies()


def samples(admittance, dc, net="case/tt", ports=("a_near", "a_far"), unseen=None):
    """Samples on the sweep's grid, with the admittance at the unseen frequencies when given."""
    return Samples(net, tuple(ports), FREQUENCIES, np.asarray(admittance), np.asarray(dc, dtype=float),
                   held(FREQUENCIES.size), "", None if unseen is None else UNSEEN,
                   None if unseen is None else np.asarray(unseen))


def rc_line(ohms=1e3, farads=1e-12, s=S):
    """A line of R with C at its far end, as a 1-port: Y = s C / (1 + s R C)."""
    return (s * farads / (1 + s * ohms * farads))[:, None, None]


# ----------------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------------
def test_single_pole_rc_recovers_its_pole_and_residue():
    # R = 1 kohm, C = 1 pF: p = -1/RC = -1e9 /s. Y = (1/R) s / (s - p), which is
    # R_k s / (p (s - p)) with R_k = p / R = -1e6 S/s, and Y(0) = 0.
    model = models.fit(samples(rc_line(), [[0.0]], ports=("p",)), 1, proportional=False)

    assert model.poles == pytest.approx([-1e9], rel=1e-9)
    assert model.residues[:, 0, 0] == pytest.approx([-1e6], rel=1e-9)
    assert model.constant[0, 0] == pytest.approx(1e-3, rel=1e-9)


def test_two_section_line_holds_its_dc_conductance_and_port_capacitance():
    # Two sections of 400 ohm and 30 fF: each port carries half a section,
    # 15 fF, and the middle node 30 fF, so one pole at -(2 / 400) / 30 fF.
    y = ladder_samples(sections=2, ohms=800.0, farads=60e-15)
    model = models.fit(y, 1)

    assert model.poles == pytest.approx([-2 / 400 / 30e-15], rel=1e-9)
    assert model.proportional == pytest.approx(np.diag([15e-15, 15e-15]), rel=1e-9, abs=1e-27)
    assert models.response(model, [0.0])[0].real == pytest.approx(np.array(y.dc), rel=0, abs=1e-18)
    assert models.errors(model, y).worst[0] < 1e-9


def test_fast_and_plain_pole_identification_agree():
    p1, p2 = -2e9, -3e10 + 8e10j
    responses = np.stack([1e6 / (S - p1) + 2e7 / (S - p2) + 2e7 / (S - np.conj(p2)) + 1e-3,
                          -4e5 / (S - p1) + 3e6 / (S - p2) + 3e6 / (S - np.conj(p2)) + 2e-3])
    weights = 1 / np.abs(responses)

    fast = vectfit.vector_fit(FREQUENCIES, responses, weights, 3, proportional=False)
    plain = vectfit.vector_fit(FREQUENCIES, responses, weights, 3, proportional=False, formulation="plain")

    assert np.sort_complex(fast.poles) == pytest.approx(np.sort_complex(plain.poles), rel=1e-8)
    assert np.sort_complex(fast.poles) == pytest.approx(np.sort_complex([p1, p2]), rel=1e-8)


def test_known_complex_pair_is_recovered_with_its_conjugate_residue():
    pole, residue = -1e9 + 2 * np.pi * 5e9j, 3e8 - 1e8j
    response = residue / (S - pole) + np.conj(residue) / (S - np.conj(pole)) + 5e-4
    fit = vectfit.vector_fit(FREQUENCIES, response[None], 1 / np.abs(response)[None], 2, proportional=False)

    assert fit.poles == pytest.approx([pole], rel=1e-9)
    assert fit.residues[:, 0] == pytest.approx([residue], rel=1e-8)
    assert vectfit.response(fit, FREQUENCIES)[0] == pytest.approx(response, rel=1e-9)


# ----------------------------------------------------------------------------
# Poles
# ----------------------------------------------------------------------------
def test_starting_poles_are_complex_pairs_over_the_band():
    poles = vectfit.starting_poles(6, FREQUENCIES)

    assert len(poles) == 3
    assert poles.imag == pytest.approx(2 * np.pi * np.array([1e6, 1e9, 1e12]), rel=1e-12)
    assert poles.real == pytest.approx(-poles.imag / 100, rel=1e-12)


def test_starting_pole_in_the_right_half_plane_ends_stable():
    response = rc_line()[:, 0, 0]
    fit = vectfit.vector_fit(FREQUENCIES, response[None], 1 / np.abs(response)[None], 1, proportional=False,
                             poles=[complex(+5e8, 0)])

    assert np.all(fit.poles.real < 0)
    assert fit.poles == pytest.approx([-1e9], rel=1e-9)


def test_unstable_zero_of_sigma_is_flipped():
    # sigma's zeros are the eigenvalues of A - b c / d: with A = -1, b = 1,
    # c = -3 and d = 1 the zero is +2, which must come back as -2.
    s = S / (2 * np.pi * 1e9)
    poles = np.array([-1.0 + 0j])
    state, entry = vectfit.realisation(poles)
    zero = np.linalg.eigvals(state - np.outer(entry, [-3.0]) / 1.0)
    assert zero == pytest.approx([2.0])

    # Through relocate: data whose sigma zero lands at +2 from the pole at -1
    response = (s + 1) / (s - 2)
    moved = vectfit.relocate(s, poles, response[None], np.ones((1, s.size)), constant=True, proportional=False)
    assert moved.real == pytest.approx([-2.0], rel=1e-9)


def test_over_ordered_fit_that_meets_its_target_returns_its_model_and_surplus_poles():
    # Four poles for data of one pole: three of them hold nothing, and the one
    # that remains is the line's pole at -1/RC.
    response = rc_line()[:, 0, 0]
    fit = vectfit.vector_fit(FREQUENCIES, response[None], 1 / np.abs(response)[None], 4, proportional=False,
                             net="met9_2x5_s1/tt", target=1e-3)
    kept = [index for index in range(len(fit.poles)) if index not in fit.surplus]

    assert not fit.settled
    assert fit.error <= 1e-3
    assert len(fit.surplus) == 3
    assert fit.poles[kept] == pytest.approx([-1e9], rel=1e-6)


def test_over_ordered_fit_without_a_target_is_not_converged_with_its_net_name():
    response = rc_line()[:, 0, 0]
    with pytest.raises(vectfit.NotConverged, match=r"met9_2x5_s1/tt: the poles still moved .* at order 4"):
        vectfit.vector_fit(FREQUENCIES, response[None], 1 / np.abs(response)[None], 4, proportional=False,
                           net="met9_2x5_s1/tt")


# Made-up two-port of two real poles and four complex pairs, order 10
MADE_POLES    = (-3e7, -4e9, -1e8 + 2e9j, -5e8 + 3e10j, -2e9 + 9e10j, -1e10 + 4e11j)
MADE_RESIDUES = (2e4, 3e6, 1e5 + 2e5j, 4e6 - 1e6j, 2e7 + 5e6j, -3e8 + 1e8j)
MADE_SHAPES   = (np.array([[1.0, -0.5], [-0.5, 1.0]]), np.array([[1.0, 0.3], [0.3, 2.0]]))


def made_up(s):
    """Y(s) = Y(0) + sum R_k s / (p_k (s - p_k)) + s E of the made-up two-port, at each s."""
    y = np.zeros((len(s), 2, 2), dtype=complex) + np.array([[1e-3, -1e-3], [-1e-3, 1e-3]])
    for number, (pole, residue) in enumerate(zip(MADE_POLES, MADE_RESIDUES)):
        term = residue * s / (pole * (s - pole))
        if pole.imag:
            term = term + np.conj(residue) * s / (np.conj(pole) * (s - np.conj(pole)))
        y += term[:, None, None] * MADE_SHAPES[number % 2]
    return y + s[:, None, None] * np.diag([2e-15, 3e-15])


def made_up_samples():
    return samples(made_up(S), [[1e-3, -1e-3], [-1e-3, 1e-3]], net="made/tt", unseen=made_up(2j * np.pi * UNSEEN))


def test_made_up_response_at_twice_its_order_returns_a_model_within_the_target():
    y = made_up_samples()
    model = models.fit(y, 20)
    found = models.errors(model, y)

    assert max(found.worst[0], found.worst_fitted[0], found.worst_unseen[0]) <= models.TARGET
    assert model.surplus
    assert model.projected == 0.0
    assert np.linalg.eigvalsh(model.proportional) == pytest.approx([2e-15, 3e-15], rel=1e-6)
    models.check(model, "made/tt")


def test_made_up_response_at_its_own_order_recovers_its_poles():
    model = models.fit(made_up_samples(), 10)
    expected = sorted(MADE_POLES, key=lambda pole: (pole.imag, pole.real))

    assert model.settled
    assert sorted(model.poles, key=lambda pole: (pole.imag, pole.real)) == pytest.approx(expected, rel=1e-9)


def test_too_few_poles_that_miss_the_target_are_not_converged_with_the_net_name():
    with pytest.raises(vectfit.NotConverged, match="made/tt: .* at order 4, .* misses the target of 0.001"):
        models.fit(made_up_samples(), 4)


@pytest.mark.parametrize("history, stopped", [
    ([1.0, 0.999, 0.999, 0.999], True),
    ([1.0, 0.9989, 0.999, 0.999], False),
    ([1.0, 0.999, 0.999], False),
    ([0.5, 2.0, 1.0, 0.9995, 0.4996], True),
    ([0.5, 2.0, 1.0, 0.4994, 0.6], False),
], ids=["flat at the limit", "just past the limit", "too few", "rise and fall", "last fall counts"])
def test_error_stops_falling_after_three_relocations_within_a_thousandth(history, stopped):
    assert vectfit.stalled(history) is stopped


def test_movement_of_no_poles_is_none():
    assert vectfit.movement(np.array([], dtype=complex), np.array([], dtype=complex)) == 0.0


def test_pole_movement_matches_each_pole_to_its_nearest():
    old = np.array([-1.0 + 0j, -10.0 + 0j])
    assert vectfit.movement(old, np.array([-10.0 + 0j, -1.0 + 0j])) == 0.0
    assert vectfit.movement(old, np.array([-1.0 + 0j, -10.00001 + 0j])) == pytest.approx(1e-6, rel=1e-6)
    assert vectfit.movement(np.array([-10.00001 + 0j, -1.0 + 0j]), old) == pytest.approx(1e-6, rel=1e-4)


def test_expand_puts_each_conjugate_after_its_pole():
    every, owner, part = vectfit.expand(np.array([-1.0 + 0j, -2.0 + 3.0j]))

    assert every == pytest.approx([-1.0, -2.0 + 3.0j, -2.0 - 3.0j])
    assert list(owner) == [0, 1, 1]
    assert list(part) == [0, 1, 2]


def test_poles_not_closed_under_conjugation_fail():
    with pytest.raises(vectfit.FitError, match="not closed under conjugation"):
        vectfit.compact([-1.0 + 2.0j, -1.0 - 2.5j, -3.0 - 1.0j])


@pytest.mark.parametrize("count", [0, -2, 2.0, True])
def test_order_that_is_not_a_whole_number_of_one_or_more_fails(count):
    with pytest.raises(vectfit.FitError, match="whole number of poles"):
        vectfit.starting_poles(count, FREQUENCIES)


def test_responses_that_are_not_finite_fail():
    response = rc_line()[:, 0, 0].copy()
    response[7] = np.nan
    with pytest.raises(vectfit.FitError, match="case/tt: a response, weight or frequency is not finite"):
        vectfit.vector_fit(FREQUENCIES, response[None], np.ones((1, response.size)), 1, net="case/tt")


# ----------------------------------------------------------------------------
# Residues, d and e
# ----------------------------------------------------------------------------
def test_dc_basis_holds_dc_exactly_and_vanishes_there():
    s = np.array([0.0 + 0j, 1j])
    terms = vectfit.basis(s, np.array([-1.0 + 0j, -0.5 + 2j]), dc=True)

    assert np.all(terms[0] == 0)
    assert terms.shape == (2, 3)


def test_without_d_the_response_at_infinity_is_zero():
    # Y = 1 mS s / (s - p) tends to 1 mS; fitted with d off it must tend to 0.
    response = rc_line()[:, 0, 0]
    fit = vectfit.vector_fit(FREQUENCIES, response[None], 1 / np.abs(response)[None], 1, dc=[0.0],
                             constant=False, proportional=False)

    assert fit.constant == pytest.approx([0.0], abs=1e-18)
    assert abs(vectfit.response(fit, [1e18])[0, 0]) < 1e-6 * 1e-3


def test_negative_eigenvalue_of_e_is_cut_to_zero():
    # The two-section line's 15 fF at each port plus this term makes
    # e = [[1, 2], [2, 1]] fF, whose eigenvalues are 3 and -1 fF.
    line = ladder_samples(sections=2)
    extra = np.array([[-14.0, 2.0], [2.0, -14.0]]) * 1e-15
    y = samples(line.admittance + S[:, None, None] * extra, line.dc)
    model = models.fit(y, 1)

    assert model.projected == pytest.approx(-1e-15, rel=1e-6)
    assert np.linalg.eigvalsh(model.proportional) == pytest.approx([0.0, 3e-15], abs=1e-21)
    assert model.proportional == pytest.approx(model.proportional.T, abs=0)


def test_common_mode_at_dc_is_the_current_out_of_a_line_at_one_volt():
    # Ports near, far of one line: 1 mS between them, and 3 nS to ground
    # planted at the far end, which is what a floating line must not have.
    line = ladder_samples(sections=2, ohms=1000.0)
    model = models.fit(line, 1)
    assert models.common_mode(model) < 1e-17

    model.dc = model.dc + np.array([[0.0, 0.0], [0.0, 3e-9]])
    assert models.common_mode(model) == pytest.approx(3e-9, rel=1e-9)


def test_positive_semidefinite_e_is_left_alone():
    line = ladder_samples(sections=2)
    model = models.fit(line, 1)

    assert model.projected == 0.0
    assert np.linalg.eigvalsh(model.proportional) == pytest.approx([15e-15, 15e-15], rel=1e-9)


# ----------------------------------------------------------------------------
# Held-out error and order
# ----------------------------------------------------------------------------
def test_fit_target_is_a_tenth_of_a_percent():
    assert models.meets(1e-3)
    assert not models.meets(1.0001e-3)
    assert models.meets(0.9999e-3)


def test_held_out_error_that_is_not_a_number_fails():
    with pytest.raises(VulpineError, match="not a number"):
        models.meets(float("nan"))


def test_weights_are_floored_at_a_thousandth_of_the_peak():
    admittance = np.array([[[2.0]], [[1e-9]], [[0.5]]])
    assert models.weights(admittance)[:, 0, 0] == pytest.approx([0.5, 500.0, 2.0])


def test_element_that_is_zero_everywhere_fails():
    with pytest.raises(VulpineError, match="zero at every frequency"):
        models.weights(np.zeros((3, 1, 1)))


@pytest.mark.parametrize("largest, expected", [([[1e-4, 3e-3], [3.1e-3, 2e-4]], (0, 1)),
                                               ([[4e-3, 3e-3], [3e-3, 2e-4]], (0, 0)),
                                               ([[1e-4, 3e-3], [3e-3, 5e-3]], (1, 1))])
def test_worst_element_is_the_largest_in_any_place(largest, expected):
    errors = models.Errors(np.zeros((1, 2, 2)), np.zeros((2, 2)), np.array(largest), np.array(largest) / 2,
                           np.array([np.array(largest) / 4, np.array(largest) * 3]))
    assert errors.worst[1] == expected
    assert errors.worst_fitted[1] == expected
    assert errors.worst_unseen[1] == expected
    assert errors.worst_unseen_frequency == 1


@pytest.mark.parametrize("first, second, point", [(2e-3, 1e-3, 0), (1e-3, 2e-3, 1)])
def test_worst_unseen_point_in_either_order(first, second, point):
    unseen = np.zeros((2, 2, 2))
    unseen[0, 0, 1], unseen[1, 0, 1] = first, second
    errors = models.Errors(np.zeros((1, 2, 2)), np.zeros((2, 2)), np.zeros((2, 2)), np.zeros((2, 2)), unseen)
    assert errors.worst_unseen == (max(first, second), (0, 1))
    assert errors.worst_unseen_frequency == point
    assert errors.unseen_rms[0, 1] == pytest.approx(np.sqrt((first ** 2 + second ** 2) / 2))


def test_order_is_the_smallest_within_half_the_target_and_judged_unseen():
    # A line of four sections needs more than two poles at the target.
    y = ladder_samples(sections=4)
    selection = models.select(y, orders=(2, 4, 6))
    found = models.errors(selection.model, y)

    assert selection.meets
    assert max(found.worst[0], found.worst_fitted[0]) <= 0.5e-3
    assert all(error is None or error > 0.5e-3 for _, error, _ in selection.tried[:-1])
    assert selection.model.order == selection.tried[-1][0]


def staged(monkeypatch, figures):
    """select() over fits whose (held-back, fitted, unseen) errors are given by order, None for one that does not converge."""
    def fit(samples, order, target=None):
        if figures[order] is None:
            raise vectfit.NotConverged(f"{samples.net}: order {order} did not converge")
        return models.Model(samples.net, ("p",), order, np.array([-1e9 + 0j]), np.zeros((1, 1, 1), complex),
                            np.zeros((1, 1)), np.zeros((1, 1)), 1, 0.0, 0.0)

    def errors(model, samples):
        held, fitted, unseen = (np.array([[value]]) for value in figures[model.order])
        return models.Errors(held[None], held, held, fitted, unseen[None])
    monkeypatch.setattr(models, "fit", fit)
    monkeypatch.setattr(models, "errors", errors)
    return models.select(ladder_samples(sections=2), orders=tuple(figures))


@pytest.mark.parametrize("figures, order, meets", [
    ({2: (5.0001e-4, 1e-5, 1e-5), 4: (4.9999e-4, 1e-5, 9.9999e-4)}, 4, True),
    ({2: (1e-5, 5.0001e-4, 1e-5), 4: (1e-5, 4.9999e-4, 1.0001e-3)}, 4, False),
    ({2: None, 4: (1e-5, 1e-5, 1e-3)}, 4, True),
], ids=["held-back just past half", "fitted just past half and unseen just past the target", "first not converged"])
def test_order_choice_at_half_the_target_and_verdict_at_the_target(monkeypatch, figures, order, meets):
    selection = staged(monkeypatch, figures)
    assert selection.model.order == order
    assert selection.meets is meets
    assert selection.chosen == "the smallest order within 0.5 of the target"


@pytest.mark.parametrize("figures, order", [
    ({2: (7e-4, 1e-5, 2e-4), 4: (6e-4, 1e-5, 2e-4)}, 4),
    ({2: (6e-4, 1e-5, 2e-4), 4: (7e-4, 1e-5, 2e-4)}, 2),
    ({2: (1e-5, 7e-4, 2e-4), 4: (6e-4, 1e-5, 2e-4)}, 4),
], ids=["later least", "first least", "fitted counts"])
def test_no_order_within_half_the_target_takes_the_least_error_and_is_still_judged_unseen(monkeypatch, figures, order):
    selection = staged(monkeypatch, figures)
    assert selection.model.order == order
    assert selection.meets
    assert selection.chosen.startswith("no order within 0.5 of the target")


def test_no_order_converged_holds_no_model(monkeypatch):
    selection = staged(monkeypatch, {2: None, 4: None})
    assert selection.model is None and not selection.meets
    assert [note for _, _, note in selection.tried] == ["case/tt: order 2 did not converge",
                                                      "case/tt: order 4 did not converge"]


def test_unseen_error_takes_the_floored_weight_of_the_sweep_peak():
    # A model of 1 S everywhere against 1 S on the grid, and against 1e-5 S
    # and 2 S at two unseen points. The first is weighted by 1 / (1e-3 of the
    # 1 S peak), not by 1 / 1e-5 S, and the second by its own 1 / 2 S.
    one = models.Model("case/tt", ("p",), 0, np.zeros(0, complex), np.zeros((0, 1, 1), complex), np.ones((1, 1)),
                       np.zeros((1, 1)), 0, 0.0, 0.0)
    unseen = np.ones((UNSEEN.size, 1, 1), complex)
    unseen[0], unseen[1] = 1e-5, 2.0
    found = models.errors(one, samples(np.ones((FREQUENCIES.size, 1, 1)), [[1.0]], ports=("p",), unseen=unseen))

    assert found.unseen[:3, 0, 0] == pytest.approx([(1 - 1e-5) / 1e-3, 0.5, 0.0], rel=1e-12)
    assert found.worst_unseen == (pytest.approx((1 - 1e-5) / 1e-3, rel=1e-12), (0, 0))


def test_samples_without_unseen_frequencies_have_no_verdict():
    y = ladder_samples(sections=2)
    bare = samples(y.admittance, y.dc)
    with pytest.raises(VulpineError, match="case/tt: no unseen samples"):
        models.errors(models.fit(y, 1), bare)


def ladder_samples(sections, ohms=800.0, farads=60e-15):
    """A single line of equal sections, near and far ports, by nodal analysis."""
    nodes = sections + 1
    g = np.zeros((nodes, nodes))
    c = np.zeros(nodes)
    for index in range(sections):
        conductance = sections / ohms
        g[index, index] += conductance
        g[index + 1, index + 1] += conductance
        g[index, index + 1] -= conductance
        g[index + 1, index] -= conductance
        c[index] += farads / sections / 2
        c[index + 1] += farads / sections / 2
    ports, inner = [0, nodes - 1], list(range(1, nodes - 1))

    def at(frequencies):
        y = np.empty((len(frequencies), 2, 2), dtype=complex)
        for number, s in enumerate(2j * np.pi * frequencies):
            a = g + s * np.diag(c)
            y[number] = a[np.ix_(ports, ports)] - a[np.ix_(ports, inner)] @ np.linalg.solve(
                a[np.ix_(inner, inner)], a[np.ix_(inner, ports)])
        return y
    return samples(at(FREQUENCIES), [[1 / ohms, -1 / ohms], [-1 / ohms, 1 / ohms]], unseen=at(UNSEEN))


# ----------------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------------
def test_model_file_reads_back(tmp_path):
    model = models.fit(ladder_samples(sections=3), 2)
    models.write(model, tmp_path / "model.json")
    back = models.read(tmp_path / "model.json")

    assert back.poles == pytest.approx(model.poles, rel=0)
    assert models.response(back, FREQUENCIES) == pytest.approx(models.response(model, FREQUENCIES), rel=1e-15)


def test_missing_or_garbled_model_file_fails(tmp_path):
    with pytest.raises(VulpineError, match="model file not found"):
        models.read(tmp_path / "none.json")
    (tmp_path / "cut.json").write_text('{"net": "a/tt", "ports": ["a"]')
    with pytest.raises(VulpineError, match="model does not read"):
        models.read(tmp_path / "cut.json")


# ----------------------------------------------------------------------------
# Complex pairs and the fixed weighting constant
# ----------------------------------------------------------------------------
def series_rlc(ohms=50.0, henries=2e-9, farads=0.5e-12, s=S):
    """A port into R, L and C in series: Y = s C / (1 + s R C + s^2 L C), zero at DC and at infinity."""
    return (s * farads / (1 + s * ohms * farads + s ** 2 * henries * farads))[:, None, None]


def test_complex_pair_of_a_series_rlc_in_the_dc_basis():
    # Poles of s^2 L C + s R C + 1: -R/2L +- j sqrt(1/LC - (R/2L)^2), -1.25e10 +- j3.137e10 /s
    model = models.fit(samples(series_rlc(), [[0.0]], ports=("p",)), 2, proportional=False)
    root = np.sqrt(1 / (2e-9 * 0.5e-12) - (50.0 / 4e-9) ** 2)

    assert model.poles == pytest.approx([-1.25e10 + 1j * root], rel=1e-9)
    unseen = series_rlc(s=2j * np.pi * UNSEEN)
    assert models.errors(model, samples(series_rlc(), [[0.0]], ports=("p",), unseen=unseen)).worst[0] < 1e-9
    assert model.constant == pytest.approx(np.zeros((1, 1)), abs=1e-15)


def test_without_d_a_complex_pair_cancels_dc_at_infinity():
    # Y = Y0 + R s/(p(s-p)) + conj: at infinity Y0 + 2 Re(R/p), which is zero for this Y0.
    pole, residue = -2e9 + 9e9j, 3e6 + 4e6j
    dc = -2 * (residue / pole).real
    response = dc + residue * S / (pole * (S - pole)) + np.conj(residue) * S / (np.conj(pole) * (S - np.conj(pole)))
    fit = vectfit.vector_fit(FREQUENCIES, response[None], 1 / np.abs(response)[None], 2, dc=[dc], constant=False,
                             proportional=False)

    assert fit.residues[:, 0] == pytest.approx([residue], rel=1e-8)
    assert fit.constant == pytest.approx([0.0], abs=1e-15)


@pytest.mark.parametrize("formulation", ["fast", "plain"])
def test_weighting_constant_held_at_its_bound_still_finds_the_pole(monkeypatch, formulation):
    # A bound above the relaxed constant forces the step without relaxation.
    monkeypatch.setattr(vectfit, "SIGMA_LOW", 1e6)
    response = rc_line()[:, 0, 0]
    fit = vectfit.vector_fit(FREQUENCIES, response[None], 1 / np.abs(response)[None], 1, proportional=False,
                             formulation=formulation)

    assert fit.poles == pytest.approx([-1e9], rel=1e-9)


@pytest.mark.parametrize("poles", [[0j], [complex(np.nan, 1.0)], [-1e9 - 2e9j]])
def test_starting_poles_that_are_zero_not_finite_or_lower_members_fail(poles):
    response = rc_line()[:, 0, 0]
    with pytest.raises(vectfit.FitError, match="starting poles must be finite and non-zero"):
        vectfit.vector_fit(FREQUENCIES, response[None], np.ones((1, response.size)), 1, poles=poles, net="case/tt")


def test_zero_element_is_named():
    admittance = np.ones((3, 2, 2))
    admittance[:, 0, 1] = admittance[:, 1, 0] = 0
    with pytest.raises(VulpineError, match="met1_3x100_s1/tt: element a/b of the admittance is zero"):
        models.weights(admittance, "met1_3x100_s1/tt", ("a", "b"))


# ----------------------------------------------------------------------------
# Model checks
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("change, message", [
    (lambda model: setattr(model, "poles", -model.poles), "not in the left half plane"),
    (lambda model: setattr(model, "order", 4), "2 poles with their conjugates, where the order is 4"),
    (lambda model: model.residues.__setitem__((0, 0, 1), model.residues[0, 0, 1] * 2), "residues are not symmetric"),
    (lambda model: setattr(model, "proportional", -model.proportional), "e has a negative eigenvalue"),
    (lambda model: setattr(model, "ports", ("a_near", "a_far", "b_near")), "model does not read .*reshape"),
], ids=["unstable", "order", "residues", "negative e", "ports"])
def test_model_that_the_flow_cannot_use_fails_to_read(tmp_path, change, message):
    model = models.fit(ladder_samples(sections=3), 2)
    change(model)
    models.write(model, tmp_path / "model.json")
    with pytest.raises(VulpineError, match=message):
        models.read(tmp_path / "model.json")


def test_ports_that_are_not_a_list_fail_to_read(tmp_path):
    models.write(models.fit(ladder_samples(sections=3), 2), tmp_path / "model.json")
    data = json.loads((tmp_path / "model.json").read_text())
    data["ports"] = "ab"
    (tmp_path / "model.json").write_text(json.dumps(data))
    with pytest.raises(VulpineError, match="model does not read"):
        models.read(tmp_path / "model.json")


@pytest.mark.parametrize("key, value, message", [
    ("order", 6.7, "order 6.7 is not a whole number"),
    ("order", 2.0, "order 2.0 is not a whole number"),
    ("order", True, "order True is not a whole number"),
    ("iterations", "3", "iterations '3' is not a whole number"),
    ("settled", 1, "settled 1 is not true or false"),
    ("surplus", [0.5], r"surplus \[0.5\] is not a list of pole numbers"),
    ("surplus", [2], "a surplus pole number lies beyond its 2 poles"),
], ids=["fraction", "float", "bool", "text", "settled", "surplus fraction", "surplus beyond"])
def test_model_file_with_a_garbled_count_fails_and_names_the_file(tmp_path, key, value, message):
    path = tmp_path / "met1_2x300_s1.json"
    models.write(models.fit(ladder_samples(sections=3), 2), path)
    data = json.loads(path.read_text())
    data[key] = value
    path.write_text(json.dumps(data))
    with pytest.raises(VulpineError, match=f"{path}: .*{message}"):
        models.read(path)


@pytest.mark.parametrize("factor, reads", [(1000.0, False), (1 + 2e-9, False), (1 + 1e-12, True)],
                         ids=["a thousand times", "just past rounding", "within rounding"])
def test_stored_constant_must_be_the_one_that_the_terms_give(tmp_path, factor, reads):
    # The DC-exact basis gives d = Y(0) + sum R/p, here -1.25e-3 S on the
    # diagonal of the three-section line; the check allows 1e-9 of its
    # largest term.
    path = tmp_path / "met1_2x300_s1.json"
    model = models.fit(ladder_samples(sections=3), 2)
    models.write(model, path)
    data = json.loads(path.read_text())
    data["constant"] = (np.array(data["constant"]) * factor).tolist()
    path.write_text(json.dumps(data))
    if reads:
        assert models.read(path).constant == pytest.approx(model.constant, rel=1e-15)
    else:
        with pytest.raises(VulpineError, match=f"{path}: the stored constant differs"):
            models.read(path)
