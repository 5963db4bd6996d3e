# ----------------------------------------------------------------------------
# test_fit_case.py  RLC case and the dropped conjugate pair fault
# ----------------------------------------------------------------------------
import importlib.util
import shutil
import subprocess
import sys

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine.fit import case
from vulpine.fit import model as models
from vulpine.fit import vectfit
from vulpine.sim import admittance

from conftest import CASES, ROOT

RLC   = CASES / "rlc_ladder.spice"
PATCH = ROOT / "tests" / "faults" / "conjugate_pair_dropped.patch"

# Element values of tests/cases/rlc_ladder.spice
R1, L1, C1, R2, R3, C2 = 20.0, 10e-9, 2e-12, 200.0, 1e3, 1e-12


def hand_pair():
    # Ports at 0 V: l1 di/dt = -r1 i - v and c1 dv/dt = i - v/r2, so
    # s^2 + (r1/l1 + 1/(r2 c1)) s + (1 + r1/r2)/(l1 c1) = 0
    # s^2 + 4.5e9 s + 5.5e19 = 0, s = -2.25e9 +- j7.066647e9 rad/s
    half = (R1 / L1 + 1 / (R2 * C1)) / 2
    product = (1 + R1 / R2) / (L1 * C1)
    return complex(-half, np.sqrt(product - half ** 2))


def hand_real():
    # The shunt r3-c2 at the far port, whose other end is held at 0 V
    return -1 / (R3 * C2)


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    return case.sweep(case.read(RLC), tmp_path_factory.mktemp("rlc_ladder"))


def patched_vectfit(tmp_path):
    """vectfit.py with the fault's patch applied, imported as a module of vulpine.fit."""
    copy = tmp_path / "vulpine" / "fit" / "vectfit.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "vulpine" / "fit" / "vectfit.py", copy)
    done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    specification = importlib.util.spec_from_file_location("vulpine.fit.vectfit_pair_dropped", copy)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def tree(tmp_path, patched):
    """A copy of the package, decks and case, with the fault's patch applied when patched."""
    shutil.copytree(ROOT / "vulpine", tmp_path / "vulpine", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "decks", tmp_path / "decks")
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(RLC, tmp_path / "tests" / "cases")
    if patched:
        done = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path


def command(root, *arguments):
    return subprocess.run([sys.executable, "-m", "vulpine.fit.case", *arguments], cwd=root, capture_output=True,
                          text=True, timeout=120)


# ----------------------------------------------------------------------------
# Case file
# ----------------------------------------------------------------------------
def test_case_file_names_its_subcircuit_and_ports():
    found = case.read(RLC)

    assert found.name == "rlc_ladder"
    assert found.ports == ("near", "far")


def test_continuation_line_adds_ports(tmp_path):
    path = tmp_path / "joined.spice"
    path.write_text("* joined\n.subckt Joined a\n+ b c\nr1 a b 1\nr2 b c 1\n.ends\n")

    found = case.read(path)
    assert found.name == "joined" and found.ports == ("a", "b", "c")


@pytest.mark.parametrize("text, message", [
    ("* comments alone\nr1 a b 1\n", r"case.spice: no \.subckt line"),
    (".subckt one a b\n.ends\n.subckt two a b\n.ends\n", r"case.spice lines 1, 3: 2 \.subckt lines"),
    ("* banner\n.subckt lone\n.ends\n", r"case.spice line 2: \.subckt without ports"),
    (".subckt bad a 0\n.ends\n", r"case.spice line 1: '0' is not a name that ngspice takes"),
    (".subckt bad a b r=1\n.ends\n", r"case.spice line 1: 'r=1' is not a name"),
    (".subckt twice a a\n.ends\n", r"case.spice line 1: a port is named twice"),
    (".subckt open a b\nr1 a b 1\n", r"case.spice line 1: no \.ends after the \.subckt of open"),
], ids=["no subckt", "two subckts", "no ports", "ground port", "parameter", "port twice", "no ends"])
def test_garbled_case_file_fails(tmp_path, text, message):
    path = tmp_path / "case.spice"
    path.write_text(text)
    with pytest.raises(VulpineError, match=message):
        case.read(path)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(VulpineError, match="none.spice: case file not found"):
        case.read(tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Held-out error
# ----------------------------------------------------------------------------
def flat_samples(changes=()):
    """Two ports whose Y is the same at every point, with the changes (point, row, column, step) added."""
    values = np.array([[2e-3, -1e-3], [-1e-3, 3e-3]], dtype=complex)
    admittance_values = np.broadcast_to(values, (121, 2, 2)).copy()
    for point, row, column, step in changes:
        admittance_values[point, row, column] += step
    return admittance.Samples("flat", ("near", "far"), admittance.FREQUENCIES, admittance_values, None,
                              admittance.held(121))


def flat_fit():
    # No poles: the model is d alone, the unchanged Y
    return vectfit.Fit(np.zeros(0, dtype=complex), np.zeros((0, 3), dtype=complex), np.array([2e-3, -1e-3, 3e-3]),
                       np.zeros(3), None, 1, 0.0)


def test_held_out_error_by_hand():
    # Y11 at held point 2 is 2.002e-3 S, also its peak, so its weight is
    # 1/2.002e-3 and the error 2e-6/2.002e-3 = 9.99001e-4
    found = case.held_out(flat_fit(), flat_samples([(2, 0, 0, 2e-6)]))

    assert found == pytest.approx(9.99001e-4, rel=1e-6)


def test_step_at_a_point_that_is_not_held_is_no_held_out_error():
    assert case.held_out(flat_fit(), flat_samples([(3, 0, 0, 2e-6)])) == 0


@pytest.mark.parametrize("first, second, expected", [
    (2e-6, 1e-6, 2e-6 / 2.002e-3),
    (1e-6, 9e-6, 9e-6 / 3.009e-3),
], ids=["first worse", "second worse"])
def test_held_out_error_is_the_worst_element_and_point(first, second, expected):
    # Y11 at held point 2 and Y22 at held point 6
    found = case.held_out(flat_fit(), flat_samples([(2, 0, 0, first), (6, 1, 1, second)]))

    assert found == pytest.approx(expected, rel=1e-9)


def test_samples_without_held_points_fail():
    samples = flat_samples()
    samples = admittance.Samples(samples.net, samples.ports, samples.frequencies, samples.admittance, None,
                                 np.zeros(121, dtype=bool))
    with pytest.raises(VulpineError, match="flat: no frequency is held back"):
        case.held_out(flat_fit(), samples)


@pytest.mark.parametrize("error, verdict", [(0.99e-3, "meets"), (1.01e-3, "misses")], ids=["within", "past"])
def test_verdict_at_the_fit_target(error, verdict):
    meets = models.meets(error)

    assert case.line("rlc_ladder", 3, error, meets) == (f"rlc_ladder: order 3 {verdict} the fit target of 0.1% "
                                                         f"with a held-out error of {error:.2e}")


# ----------------------------------------------------------------------------
# ngspice and the fit
# ----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_swept_admittance_by_hand(swept):
    # w = 2 pi 1 GHz, point 60; z_l = 20 + j62.83185, z_m = 1/(1/200 + jw 2p) = 27.3353 - j68.7008
    # Y11 = 1/(z_l + z_m) = 1/(47.3353 - j5.8690) = 0.0208060 + j0.00257980 S
    # Y21 = -z_m/((z_l + z_m) 200) = -0.00372987 + j0.00679438 S
    # Y22 = 1/(200 + z_l || 1/(jw 2p)) + jw 1p/(1 + jw 1k 1p) = 0.00346779 - j0.000337111 S
    found = swept.admittance[60]

    assert swept.frequencies[60] == pytest.approx(1e9, rel=1e-9)
    assert found[0, 0] == pytest.approx(0.0208060 + 0.00257980j, rel=1e-5)
    assert found[1, 0] == pytest.approx(-0.00372987 + 0.00679438j, rel=1e-5)
    assert found[0, 1] == pytest.approx(found[1, 0], rel=1e-9)
    assert found[1, 1] == pytest.approx(0.00346779 - 0.000337111j, rel=1e-5)
    assert swept.dc is None


@pytest.mark.ngspice
def test_case_meets_the_target_at_its_order(swept):
    error, fit = case.fit(swept, 3)

    assert error < 1e-10
    assert len(fit.poles) == 2


@pytest.mark.ngspice
def test_fitted_poles_are_the_hand_poles(swept):
    _, fit = case.fit(swept, 3)
    real = fit.poles[fit.poles.imag == 0]
    pair = fit.poles[fit.poles.imag > 0]

    assert hand_pair() == pytest.approx(-2.25e9 + 7.066647e9j, rel=1e-7)
    assert len(pair) == 1 and len(real) == 1
    assert abs(pair[0] - hand_pair()) <= 1e-6 * abs(hand_pair())
    assert abs(real[0] - hand_real()) <= 1e-6 * abs(hand_real())


@pytest.mark.ngspice
def test_dropped_pair_misses_the_target(swept, tmp_path, monkeypatch):
    monkeypatch.setattr(case, "vectfit", patched_vectfit(tmp_path))

    error, fit = case.fit(swept, 3)
    assert error > 1e-3
    assert not np.any(fit.poles.imag != 0)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_command_meets_on_a_clean_tree(tmp_path):
    done = command(tree(tmp_path, patched=False), "tests/cases/rlc_ladder.spice", "--order", "3")

    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("rlc_ladder: order 3 meets the fit target of 0.1% with a held-out error of ")
    assert len(done.stdout.splitlines()) == 1
    assert (tmp_path / "build" / "cases" / "rlc_ladder" / "column2.raw").is_file()


@pytest.mark.ngspice
def test_command_misses_with_the_pair_dropped(tmp_path):
    done = command(tree(tmp_path, patched=True), "tests/cases/rlc_ladder.spice", "--order", "3")

    assert done.returncode == 1, done.stderr
    assert done.stdout.startswith("rlc_ladder: order 3 misses the fit target of 0.1% with a held-out error of ")


def test_command_on_a_missing_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)

    assert case.main(["none.spice", "--order", "3"]) == 1
    found = capsys.readouterr()
    assert found.out == ""
    assert found.err == "case: error: none.spice: case file not found\n"


def test_command_on_a_file_without_subckt_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "plain.spice").write_text("* no subcircuit\nr1 a b 1\n")

    assert case.main(["plain.spice", "--order", "3"]) == 1
    found = capsys.readouterr()
    assert found.out == ""
    assert found.err == "case: error: plain.spice: no .subckt line\n"
    assert not (tmp_path / "build").exists()


@pytest.mark.ngspice
def test_command_one_pole_past_the_case_meets_with_a_surplus_pole(tmp_path, capsys, monkeypatch):
    # Order 4 is one pole past the case's three, and its spare pole wanders
    # with a residue near zero.
    monkeypatch.chdir(tmp_path)

    assert case.main([str(RLC), "--order", "4"]) == 0
    found = capsys.readouterr()
    assert found.err == ""
    assert found.out.startswith("rlc_ladder: order 4 meets the fit target of 0.1% with a held-out error of ")
    assert found.out.endswith(", its poles not settled, 1 surplus pole\n")


@pytest.mark.ngspice
def test_fit_that_neither_settles_nor_meets_has_the_held_out_error_of_its_least_error(swept, tmp_path, monkeypatch):
    monkeypatch.setattr(case, "vectfit", patched_vectfit(tmp_path))

    error, fit = case.fit(swept, 3)
    assert not fit.settled
    assert error == pytest.approx(case.held_out(fit, swept), rel=0)
    assert case.line("rlc_ladder", 3, error, False, fit).startswith("rlc_ladder: order 3 misses the fit target of 0.1%")


@pytest.mark.ngspice
def test_command_on_a_failed_ngspice_run_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "broken.spice").write_text(".subckt broken a b\nxmissing a b nosuchcell\n.ends\n")

    assert case.main(["broken.spice", "--order", "3"]) == 1
    found = capsys.readouterr()
    assert found.out == ""
    assert found.err.startswith("case: error: build/cases/broken: ngspice")
    assert len(found.err.splitlines()) == 1
