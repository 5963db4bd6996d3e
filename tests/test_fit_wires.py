# ----------------------------------------------------------------------------
# test_fit_wires.py  fitted line sets, their reports and listed misses
# ----------------------------------------------------------------------------
import dataclasses
import json
import shutil

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine.extract import ladder as ladders
from vulpine.extract import subcircuit
from vulpine.extract.lines import Figures, LineSet
from vulpine.fit import model as models
from vulpine.fit import passivity
from vulpine.fit import wires
from vulpine.report import fits as tables
from vulpine.sim import admittance

from conftest import ROOT, serial

FF = 1e-15
PAIR = LineSet("met1_2x300_s1", "met1", 2, 300.0, 0.14, 0.14, 1)


def pair_ladder(corner="tt", ohms=38.0):
    figures = Figures(PAIR, corner, "nominal", {"line1": ohms, "line2": ohms}, {"line1": ohms, "line2": ohms},
                      {"line1": 14 * FF, "line2": 14 * FF}, {("line1", "line2"): 34 * FF})
    return ladders.build(figures, 8)


def pair_samples(corner="tt", source=""):
    ladder = pair_ladder(corner)
    unseen = admittance.unseen_frequencies()
    return admittance.Samples(admittance.net(PAIR.name, corner), ("line1_near", "line1_far", "line2_near",
                              "line2_far"), admittance.FREQUENCIES, admittance.nodal(ladder, admittance.FREQUENCIES),
                              admittance.dc(ladder), admittance.held(admittance.FREQUENCIES.size), source,
                              unseen, admittance.nodal(ladder, unseen))


def swept(root, corner="tt"):
    """The pair's subcircuit and its samples in a project folder, as make lines and make sweep leave them."""
    spice = admittance.source_path(corner, PAIR.name, root)
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(subcircuit.text(pair_ladder(corner), corner, "nominal"))
    admittance.folder(corner, root).mkdir(parents=True, exist_ok=True)
    admittance.write(pair_samples(corner, admittance.fingerprint(spice)),
                     admittance.folder(corner, root) / f"{PAIR.name}.npz")
    return spice


def project(tmp_path, rows=""):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(rows)
    return tmp_path


def entry(net, verdict, unseen, held_back=1e-4, fitted=1e-4):
    return {"net": net, "verdict": verdict, "max": held_back, "fitted_max": fitted, "unseen_max": unseen,
            "error": unseen, "order": 6, "element": "line1_near/line2_far", "unseen_frequency": 817.066994e9}


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
def test_listed_rows_read_their_net_and_error(tmp_path):
    root = project(tmp_path, "coupler:fit:met1_2x300_s1/ss  misses the fit target; best order 24, "
                             "largest error 0.137% on line1_near/line2_far, held-out 0.1% and at the fitted points "
                             "0.137%\n"
                             "coupler:fit:met1_2x300_s1/ff  misses the fit target, since it converged at no order\n"
                             "coupler:corners:ss  open\n")
    assert wires.listed(root) == {"met1_2x300_s1/ss": 0.137, "met1_2x300_s1/ff": None}


@pytest.mark.parametrize("row", ["coupler:fit:met1_2x300_s1  largest error 0.2%",
                                 "coupler:fit:met1_2x300_s1/tt  misses by a lot",
                                 "coupler:fit:met1_2x300_s1/tt/x  largest error 0.2%",
                                 "coupler:fit:met1_2x300_s1/tt  largest error 0.2%, converged at no order"])
def test_garbled_row_fails(tmp_path, row):
    with pytest.raises(VulpineError, match="names no net"):
        wires.listed(project(tmp_path, row + "\n"))


def test_miss_not_listed_fails():
    problems = wires.judge({"a/tt": entry("a/tt", "misses", 2.5e-3)}, {})
    assert problems == ["a/tt misses the fit target with an error of 0.25% and is not listed"]


def test_unseen_error_is_the_listed_error():
    problems = wires.judge({"a/tt": entry("a/tt", "misses", 1.6e-3, held_back=0.4e-3, fitted=2e-3)}, {})
    assert problems == ["a/tt misses the fit target with an error of 0.16% and is not listed"]


def test_miss_listed_with_another_error_fails():
    problems = wires.judge({"a/tt": entry("a/tt", "misses", 2.5e-3)}, {"a/tt": 0.24})
    assert problems == ["a/tt misses the fit target with an error of 0.25% where the list says an error of 0.24%"]


def test_listed_net_that_meets_fails():
    problems = wires.judge({"a/tt": entry("a/tt", "meets", 0.9e-3)}, {"a/tt": 0.25})
    assert problems == ["a/tt is listed with an error of 0.25% but meets the fit target"]


def test_net_that_converged_at_no_order_must_be_listed_so():
    lost = {"net": "a/tt", "verdict": "misses", "error": None, "max": None, "fitted_max": None, "order": None,
            "tried": [{"order": 2, "max": None, "note": "a/tt: the poles still moved"},
                      {"order": 24, "max": None, "note": "a/tt: the poles still moved"}]}
    assert wires.judge({"a/tt": lost}, {}) == ["a/tt misses the fit target with converged at no order and is not listed"]
    assert wires.judge({"a/tt": lost}, {"a/tt": 0.25}) == [
        "a/tt misses the fit target with converged at no order where the list says an error of 0.25%"]
    assert wires.row(lost).endswith("since it converged at no order of 2 to 24")


@pytest.mark.parametrize("held_back, fitted", [(4e-4, 1e-4), (1e-4, 4e-4)])
def test_listed_miss_with_its_error_passes_and_its_row_reads_back(tmp_path, held_back, fitted):
    miss = entry("a/tt", "misses", 2.5e-3, held_back, fitted)
    root = project(tmp_path, wires.row(miss) + "\n")

    assert wires.listed(root) == {"a/tt": 0.25}
    assert wires.judge({"a/tt": miss}, wires.listed(root)) == []
    assert "largest unseen error 0.25% on line1_near/line2_far at 817.1 GHz" in wires.row(miss)


# ----------------------------------------------------------------------------
# Tables and histograms
# ----------------------------------------------------------------------------
def test_histogram_bins_by_decade_closed_at_the_upper_edge():
    counts = dict(zip(tables.labels(), tables.histogram([1e-13, 1e-12, 5e-4, 1e-3, 1.001e-3, 0.999, 1.0, 7.0])))

    assert counts["up to 1e-12"] == 2
    assert counts["1e-04 to 1e-03"] == 2
    assert counts["1e-03 to 1e-02"] == 1
    assert counts["1e-01 to 1e+00"] == 2
    assert counts["above 1e+00"] == 1
    assert sum(counts.values()) == 8


@pytest.mark.parametrize("values", [[], [1e-3, np.nan]])
def test_histogram_of_no_or_unknown_errors_fails(values):
    with pytest.raises(ValueError):
        tables.histogram(values)


def test_net_table_and_picture():
    selection = models.select(pair_samples())
    text = tables.table(selection, models.TARGET)
    picture = tables.picture(selection, models.TARGET)

    assert text.startswith(f"met1_2x300_s1/tt  order {selection.model.order}, meets the fit target of 0.1% on the "
                           f"unseen frequencies")
    assert "line1_near/line2_far" in text
    assert "held-back points 30, unseen points 40, elements 10" in text
    assert sum(int(line.split()[-1]) for line in text.split("weighted error, unseen")[1].splitlines()[1:]) == 400
    assert picture.startswith(b"\x89PNG")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def test_run_writes_models_and_keeps_earlier_nets(tmp_path, monkeypatch):
    monkeypatch.setattr(wires.executors, "run_all", serial)
    root = project(tmp_path)
    for corner in ("tt", "ss"):
        swept(root, corner)

    reports, problems, listing = wires.run(["tt"], [PAIR], root)
    assert problems == [] and listing == []
    assert (wires.folder("tt", root) / f"{PAIR.name}.json").is_file()
    assert (wires.folder("tt", root) / "histograms" / f"{PAIR.name}.png").is_file()

    # An earlier net of another run stays in the report
    report = json.loads((wires.folder("tt", root) / "fits.json").read_text())
    report["nets"].append(dict(report["nets"][0], net="met2_2x100_s1/tt"))
    (wires.folder("tt", root) / "fits.json").write_text(json.dumps(report))
    wires.run(["tt"], [PAIR], root)
    nets = [entry["net"] for entry in json.loads((wires.folder("tt", root) / "fits.json").read_text())["nets"]]
    assert nets == [f"{PAIR.name}/tt", "met2_2x100_s1/tt"]


def test_run_without_samples_names_the_sweep(tmp_path):
    with pytest.raises(VulpineError, match="no admittance samples of met1_2x300_s1 at tt; `make sweep` writes them"):
        wires.run(["tt"], [PAIR], project(tmp_path))


@pytest.mark.parametrize("text", ["{", '{"nets": [{"net": "met1_2x100_s1/tt", "verdict": "meets"}]}',
                                  '{"nets": [{"net": 3, "verdict": "meets"}]}'],
                         ids=["cut", "entry without figures", "entry without a name"])
def test_garbled_earlier_report_fails_before_any_fit(tmp_path, text):
    root = project(tmp_path)
    wires.folder("tt", root).mkdir(parents=True)
    (wires.folder("tt", root) / "fits.json").write_text(text)
    with pytest.raises(VulpineError, match="earlier report does not read"):
        wires.run(["tt"], [PAIR], root)


def test_interrupt_keeps_the_earlier_report(tmp_path, monkeypatch):
    monkeypatch.setattr(wires.executors, "run_all", serial)
    root = project(tmp_path)
    swept(root)
    wires.run(["tt"], [PAIR], root)
    before = (wires.folder("tt", root) / "fits.json").read_text()

    def interrupted(samples, **_):
        raise KeyboardInterrupt
    monkeypatch.setattr(wires.models, "select", interrupted)
    with pytest.raises(KeyboardInterrupt):
        wires.run(["tt"], [PAIR], root)
    assert (wires.folder("tt", root) / "fits.json").read_text() == before


def test_command_fails_on_a_miss_until_it_is_listed(tmp_path, monkeypatch, capsys):
    from vulpine.__main__ import main

    monkeypatch.setattr(wires.executors, "run_all", serial)
    monkeypatch.setattr(models, "TARGET", 1e-15)
    root = project(tmp_path)
    shutil.copytree(ROOT / "layouts", root / "layouts")
    monkeypatch.chdir(root)
    swept(root)

    assert main(["fit", "--corner", "tt", "--rows", PAIR.name]) == 1
    output = capsys.readouterr()
    assert "met1_2x300_s1/tt misses the fit target" in output.err
    assert not (wires.folder("tt") / f"{PAIR.name}.json").exists()

    listing = [line for line in output.out.splitlines() if line.startswith("coupler:fit:")]
    (root / "signoff" / "pending").write_text("\n".join(listing) + "\n")
    assert main(["fit", "--corner", "tt", PAIR.name]) == 0


def test_stale_or_foreign_samples_fail_before_any_fit(tmp_path):
    root = project(tmp_path)
    spice = swept(root)

    # Subcircuit changed since the sweep
    spice.write_text(subcircuit.text(pair_ladder(ohms=76.0), "tt", "nominal"))
    with pytest.raises(VulpineError, match="swept from another .* than the one there now; `make sweep`"):
        wires.run(["tt"], [PAIR], root)

    # Samples of another corner under this one's name
    swept(root, "ss")
    (admittance.folder("ss", root) / f"{PAIR.name}.npz").replace(admittance.folder("tt", root) / f"{PAIR.name}.npz")
    with pytest.raises(VulpineError, match="samples of met1_2x300_s1/ss, where met1_2x300_s1/tt is expected"):
        wires.run(["tt"], [PAIR], root)


def test_set_named_twice_fails(tmp_path, monkeypatch):
    from vulpine.__main__ import main

    shutil.copytree(ROOT / "layouts", tmp_path / "layouts")
    monkeypatch.chdir(tmp_path)
    assert main(["fit", "--corner", "tt", PAIR.name, PAIR.name]) == 1


def test_net_that_converges_at_no_order_is_a_listed_miss_without_a_model(tmp_path, monkeypatch):
    monkeypatch.setattr(wires.executors, "run_all", serial)
    root = project(tmp_path)
    swept(root)
    wires.run(["tt"], [PAIR], root)
    assert (wires.folder("tt", root) / f"{PAIR.name}.json").is_file()

    def stuck(samples, order, **_):
        raise models.vectfit.NotConverged(f"{samples.net}: the poles still moved at order {order}")
    monkeypatch.setattr(models, "fit", stuck)
    reports, problems, listing = wires.run(["tt"], [PAIR], root)

    assert problems == ["met1_2x300_s1/tt misses the fit target with converged at no order and is not listed"]
    assert listing == [wires.row(reports["tt"]["nets"][0])]
    assert not (wires.folder("tt", root) / f"{PAIR.name}.json").exists()
    assert "converged at no order" in (wires.folder("tt", root) / "fits.txt").read_text()


@pytest.mark.parametrize("share, written", [(1.0001e-3, False), (0.9999e-3, True)],
                         ids=["just past the target", "just inside"])
def test_net_just_past_the_target_on_the_unseen_set_is_listed_without_a_model(tmp_path, share, written):
    # One unseen point of line1_near's own admittance is moved so that the
    # model's weighted error there is the share: |Y - Y / (1 - x)| over
    # |Y / (1 - x)| is x. Every other point keeps an error near 1e-13.
    clean = pair_samples()
    model = models.select(clean).model
    unseen = models.response(model, clean.unseen_frequencies)
    unseen[5, 0, 0] = unseen[5, 0, 0] / (1 - share)
    samples = dataclasses.replace(clean, unseen_admittance=unseen)
    root = project(tmp_path)
    (wires.folder("tt", root) / "histograms").mkdir(parents=True)

    found = wires._fit((samples, str(root)))

    assert found["error"] == pytest.approx(share, rel=1e-9)
    assert found["element"] == "line1_near/line1_near"
    assert found["unseen_frequency"] == clean.unseen_frequencies[5]
    assert found["verdict"] == ("meets" if written else "misses")
    assert (wires.folder("tt", root) / f"{PAIR.name}.json").is_file() is written
    assert wires.judge({found["net"]: found}, {}) == ([] if written else [
        "met1_2x300_s1/tt misses the fit target with an error of 0.1% and is not listed"])


def test_worker_failure_ends_as_one_line_that_names_the_net_and_the_step(tmp_path, monkeypatch, capsys):
    from vulpine.__main__ import main

    def broken(samples, **_):
        raise ValueError("max() arg is an empty sequence")
    monkeypatch.setattr(wires.executors, "run_all", serial)
    monkeypatch.setattr(wires.models, "select", broken)
    root = project(tmp_path)
    shutil.copytree(ROOT / "layouts", root / "layouts")
    monkeypatch.chdir(root)
    swept(root)

    assert main(["fit", "--corner", "tt", PAIR.name]) == 1
    error = capsys.readouterr().err
    assert error == ("vulpine: error: met1_2x300_s1/tt: vector fitting failed (ValueError: max() arg is an empty "
                     "sequence)\n")


# ----------------------------------------------------------------------------
# Passivity
# ----------------------------------------------------------------------------
def test_passivity_rows_read_their_net_and_singular_value(tmp_path):
    root = project(tmp_path, "coupler:passivity:met1_2x300_s1/ss  not passive after 20 rounds of enforcement; largest "
                             "singular value 1.000012345 at 3.1e+09 Hz, common-mode conductance at DC 3e-18 S\n"
                             "coupler:fit:met1_2x300_s1/ff  misses the fit target, since it converged at no order\n")
    assert wires.listed_passivity(root) == {"met1_2x300_s1/ss": 1.000012345}


@pytest.mark.parametrize("row", ["coupler:passivity:met1_2x300_s1  largest singular value 1.000012345",
                                 "coupler:passivity:met1_2x300_s1/tt  largest singular value 1.00001",
                                 "coupler:passivity:enforcement  not built yet"])
def test_garbled_passivity_row_fails(tmp_path, row):
    with pytest.raises(VulpineError, match="names no net as SET/CORNER, or gives not one largest singular value"):
        wires.listed_passivity(project(tmp_path, row + "\n"))


def passivity_entry(net, passive, largest=1.000012345):
    found = {"passive": passive, "failure": None if passive else "not passive after 20 rounds of enforcement",
             "largest": largest, "frequency": 3.1e9, "common_mode": 3e-18}
    return {"net": net, "verdict": "meets" if passive else "not passive", "passivity": found}


def test_net_not_passive_must_be_listed_with_its_singular_value():
    failed = {"a/tt": passivity_entry("a/tt", False)}
    assert wires.judge_passivity(failed, {}) == [
        "a/tt is not passive after enforcement, largest singular value 1.000012345, and is not listed"]
    assert wires.judge_passivity(failed, {"a/tt": 1.000012346}) == [
        "a/tt is not passive after enforcement with a largest singular value of 1.000012345 where the list says "
        "1.000012346"]
    assert wires.judge_passivity(failed, {"a/tt": 1.000012345}) == []
    assert wires.judge_passivity({"a/tt": passivity_entry("a/tt", True)}, {"a/tt": 1.000012345}) == [
        "a/tt is listed as not passive but is passive after enforcement"]


def broken_pair(depth):
    """The pair's model with a residue change along line 1's difference mode that cancels at DC and at infinity,
    depth times the least change that makes the real part of Y lose its semidefiniteness."""
    model = models.select(pair_samples()).model
    mode = np.array([1.0, -1.0, 0.0, 0.0]) / np.sqrt(2)
    first, second = sorted(-model.poles.real)[:2]
    index = [int(np.argmin(np.abs(model.poles + value))) for value in (first, second)]
    frequencies = np.geomspace(1e6, 1e13, 2000)
    w = 2 * np.pi * frequencies
    shape = w ** 2 / first * (1 / (w ** 2 + first ** 2) - 1 / (w ** 2 + second ** 2))
    # Re Y less x v v^T first loses its semidefiniteness at x = 1 / (v^T (Re Y)^-1 v).
    inverse = np.linalg.inv(models.response(model, frequencies).real)
    delta = depth * (1 / (shape * np.einsum("i,kij,j->k", mode, inverse, mode))).min()
    residues = model.residues.copy()
    residues[index[0]] += delta * np.outer(mode, mode)
    residues[index[1]] -= delta * second / first * np.outer(mode, mode)
    return dataclasses.replace(model, residues=residues)


def broken_samples(model):
    clean = pair_samples()
    return dataclasses.replace(clean, admittance=models.response(model, clean.frequencies),
                               unseen_admittance=models.response(model, clean.unseen_frequencies))


def fitted_as(monkeypatch, model):
    def select(samples, **_):
        errors = models.errors(model, samples)
        return models.Selection(samples.net, model, errors, [(model.order, errors.worst[0], "meets")],
                                models.meets(errors.worst_unseen[0]), "the smallest order within 0.5 of the target")
    monkeypatch.setattr(wires.models, "select", select)


def test_model_that_is_not_passive_is_enforced_and_written_passive(tmp_path, monkeypatch):
    broken = broken_pair(1.0001)
    samples = broken_samples(broken)
    fitted_as(monkeypatch, broken)
    root = project(tmp_path)
    (wires.folder("tt", root) / "histograms").mkdir(parents=True)

    found = wires._fit((samples, str(root)))
    written = models.read(wires.folder("tt", root) / f"{PAIR.name}.json")
    check = passivity.check(written, 1e12)

    assert found["verdict"] == "meets"
    assert found["passivity"]["bands_before"] and not found["passivity"]["bands_after"]
    assert found["passivity"]["rounds"] >= 1
    assert 0 < found["passivity"]["added_held"] < models.TARGET
    assert check.passive and np.array_equal(written.dc, broken.dc)
    assert found["passivity"]["common_mode"] == models.common_mode(written) < 1e-14
    text = (wires.folder("tt", root) / "histograms" / f"{PAIR.name}.txt").read_text()
    assert "bands before enforcement: 1" in text and "added by enforcement, held" in text
    assert (wires.folder("tt", root) / "histograms" / f"{PAIR.name}.added.png").read_bytes().startswith(b"\x89PNG")


def test_model_left_not_passive_is_listed_without_a_model(tmp_path, monkeypatch):
    broken = broken_pair(1.0001)
    fitted_as(monkeypatch, broken)
    enforce = passivity.enforce
    monkeypatch.setattr(wires.passivity, "enforce", lambda model, samples: enforce(model, samples, rounds=0))
    root = project(tmp_path)
    (wires.folder("tt", root) / "histograms").mkdir(parents=True)

    found = wires._fit((broken_samples(broken), str(root)))

    assert found["verdict"] == "not passive"
    assert found["passivity"]["failure"] == "not passive after 20 rounds of enforcement"
    assert found["passivity"]["largest"] > 1
    assert not (wires.folder("tt", root) / f"{PAIR.name}.json").exists()
    row = wires.passivity_row(found)
    assert row.startswith(f"coupler:passivity:{PAIR.name}/tt  not passive after 20 rounds of enforcement; largest "
                          f"singular value 1.")
    (tmp_path / "listed").mkdir()
    listed = project(tmp_path / "listed", row + "\n")
    assert wires.judge_passivity({found["net"]: found}, wires.listed_passivity(listed)) == []


@pytest.mark.parametrize("conductance, verdict", [(1.0001e-14, "not passive"), (0.9999e-14, "meets")],
                         ids=["just past 1e-14 S", "just inside"])
def test_common_mode_conductance_after_enforcement_at_its_limit(tmp_path, monkeypatch, conductance, verdict):
    monkeypatch.setattr(passivity.models, "common_mode", lambda model: conductance)
    root = project(tmp_path)
    (wires.folder("tt", root) / "histograms").mkdir(parents=True)

    found = wires._fit((pair_samples(), str(root)))
    assert found["verdict"] == verdict
    assert (wires.folder("tt", root) / f"{PAIR.name}.json").is_file() is (verdict == "meets")


def test_passivity_command_checks_every_written_model_again(tmp_path, monkeypatch, capsys):
    from vulpine.__main__ import main

    monkeypatch.setattr(wires.executors, "run_all", serial)
    root = project(tmp_path)
    shutil.copytree(ROOT / "layouts", root / "layouts")
    monkeypatch.chdir(root)
    swept(root)
    wires.run(["tt"], [PAIR], root)

    assert main(["passivity", "--corner", "tt", PAIR.name]) == 0
    output = capsys.readouterr().out.splitlines()
    assert output[0].startswith(f"{PAIR.name}/tt{'':<6} passive, largest singular value 1 ")
    assert output[1:3] == ["nets = 1", "sigma_max = 1.000000000000"]
    assert output[3].startswith("common_mode = ") and float(output[3].split()[-1]) < 10

    # A model file that is missing must be listed, and one that is garbled fails
    (wires.folder("tt") / f"{PAIR.name}.json").write_text("{")
    assert main(["passivity", "--corner", "tt", PAIR.name]) == 1
    assert "model does not read" in capsys.readouterr().err
    (wires.folder("tt") / f"{PAIR.name}.json").unlink()
    assert main(["passivity", "--corner", "tt", PAIR.name]) == 1
    assert "signoff/pending lists no miss of it" in capsys.readouterr().err
    (root / "signoff" / "pending").write_text(f"coupler:fit:{PAIR.name}/tt  misses the fit target, since it "
                                              f"converged at no order\n")
    assert main(["passivity", "--corner", "tt", PAIR.name]) == 1
    assert "vulpine: error: no written model to check" in capsys.readouterr().err
