# ----------------------------------------------------------------------------
# test_vectfit.py  relaxed fast Vector Fitting and the fitted models
# ----------------------------------------------------------------------------
import json

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine.fit import model as models
from vulpine.fit import vectfit
from vulpine.sim.admittance import FREQUENCIES, Samples, held

S = 2j * np.pi * FREQUENCIES


def samples(admittance, dc, net="case/tt", ports=("a_near", "a_far")):
    return Samples(net, tuple(ports), FREQUENCIES, np.asarray(admittance), np.asarray(dc, dtype=float),
                   held(FREQUENCIES.size))


def rc_line(ohms=1e3, farads=1e-12):
    """A line of R with C at its far end, as a 1-port: Y = s C / (1 + s R C)."""
    return (S * farads / (1 + S * ohms * farads))[:, None, None]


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


def test_non_converging_case_fails_with_its_net_name():
    # Two poles for data of one pole leave one pole free to wander.
    response = rc_line()[:, 0, 0]
    with pytest.raises(vectfit.NotConverged, match=r"met9_2x5_s1/tt: the poles still moved .* after 30 relocations"):
        vectfit.vector_fit(FREQUENCIES, response[None], 1 / np.abs(response)[None], 4, proportional=False,
                           net="met9_2x5_s1/tt")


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
    errors = models.Errors(np.zeros((1, 2, 2)), np.zeros((2, 2)), np.array(largest), np.array(largest) / 2)
    assert errors.worst[1] == expected
    assert errors.worst_fitted[1] == expected


def test_order_is_the_smallest_that_meets_the_target():
    # A line of four sections needs more than two poles at the target.
    y = ladder_samples(sections=4)
    selection = models.select(y, orders=(2, 4, 6))

    assert selection.meets
    assert [order for order, *_ in selection.tried] == [2, 4][:len(selection.tried)]
    assert selection.model.order == selection.tried[-1][0]
    assert selection.tried[0][1] > models.TARGET or selection.model.order == 2


def test_no_order_meets_keeps_the_best_and_marks_the_miss():
    y = ladder_samples(sections=4)
    selection = models.select(y, orders=(2, 1), target=1e-15)
    by_order = {order: error for order, error, _ in selection.tried}

    assert not selection.meets
    assert selection.model.order == min(by_order, key=by_order.get)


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
    y = np.empty((FREQUENCIES.size, 2, 2), dtype=complex)
    for number, s in enumerate(S):
        a = g + s * np.diag(c)
        y[number] = a[np.ix_(ports, ports)] - a[np.ix_(ports, inner)] @ np.linalg.solve(a[np.ix_(inner, inner)],
                                                                                      a[np.ix_(inner, ports)])
    return samples(y, [[1 / ohms, -1 / ohms], [-1 / ohms, 1 / ohms]])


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
def series_rlc(ohms=50.0, henries=2e-9, farads=0.5e-12):
    """A port into R, L and C in series: Y = s C / (1 + s R C + s^2 L C), zero at DC and at infinity."""
    return (S * farads / (1 + S * ohms * farads + S ** 2 * henries * farads))[:, None, None]


def test_complex_pair_of_a_series_rlc_in_the_dc_basis():
    # Poles of s^2 L C + s R C + 1: -R/2L +- j sqrt(1/LC - (R/2L)^2), -1.25e10 +- j3.137e10 /s
    model = models.fit(samples(series_rlc(), [[0.0]], ports=("p",)), 2, proportional=False)
    root = np.sqrt(1 / (2e-9 * 0.5e-12) - (50.0 / 4e-9) ** 2)

    assert model.poles == pytest.approx([-1.25e10 + 1j * root], rel=1e-9)
    assert models.errors(model, samples(series_rlc(), [[0.0]], ports=("p",))).worst[0] < 1e-9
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
