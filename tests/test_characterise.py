# ----------------------------------------------------------------------------
# test_characterise.py  bad inputs and partial runs keep earlier results
# ----------------------------------------------------------------------------
import json
import os
import sys

import numpy as np
import pytest

from vulpine import VulpineError, kit as kits
from vulpine.__main__ import main
from vulpine.drivers import characterise, liberty

from conftest import CASES, interrupted, ngspice_under

CELL = "sky130_fd_sc_hd__inv_2"
PS, FF = 1e-12, 1e-15


@pytest.fixture
def root(tmp_path, cases):
    library = tmp_path / "build" / "lib" / "tt" / "vulpine_hd.lib"
    library.parent.mkdir(parents=True)
    library.write_text("earlier library\n")
    netlist = kits.netlist_path("tt", CELL, tmp_path)
    netlist.parent.mkdir(parents=True)
    netlist.write_text((cases / "extracted_inv_2.spice").read_text())
    return tmp_path


def test_garbled_netlist_names_the_file_and_keeps_the_library(root):
    netlist = kits.netlist_path("tt", CELL, root)
    netlist.write_text(netlist.read_text().replace("w=0.65", "w=wide", 1))
    with pytest.raises(VulpineError, match=f"{netlist}.*'wide' is not a number"):
        characterise.characterise(kits.load(), "tt", [CELL], root)
    assert (root / "build" / "lib" / "tt" / "vulpine_hd.lib").read_text() == "earlier library\n"


def test_missing_netlist_names_the_file(root):
    kits.netlist_path("tt", CELL, root).unlink()
    with pytest.raises(VulpineError, match="extracted netlist not found"):
        characterise.characterise(kits.load(), "tt", [CELL], root)


def test_command_line_reports_an_unknown_cell(root, capsys):
    assert main(["--root", str(root), "characterise", "--corner", "tt", "nokit"]) == 1
    assert "kit.toml" in capsys.readouterr().err
    assert (root / "build" / "lib" / "tt" / "vulpine_hd.lib").read_text() == "earlier library\n"


def test_command_line_rejects_a_wrong_kit(root, capsys):
    assert main(["--kit", "nokit", "--root", str(root), "sample"]) == 1
    assert "nokit" in capsys.readouterr().err


# Largest and worst picks

@pytest.mark.parametrize("order", [1, -1])
def test_pin_figures_take_the_middle_slew_and_the_span_of_each_edge(order):
    by_slew = dict(list({10 * PS: (3.0 * FF, 4.5 * FF), 100 * PS: (4.0 * FF, 4.2 * FF),
                         1500 * PS: (4.4 * FF, 3.9 * FF)}.items())[::order])
    rise, fall, rise_range, fall_range = characterise.pin_figures(by_slew)
    assert (rise, fall) == (4.0 * FF, 4.2 * FF)
    assert (rise_range, fall_range) == ((3.0 * FF, 4.4 * FF), (3.9 * FF, 4.5 * FF))


def test_pin_figures_of_no_runs_fail():
    with pytest.raises(VulpineError, match="no pin runs"):
        characterise.pin_figures({})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_centre_is_the_largest_share_of_its_bound_in_either_order(order):
    checks = [{"error": 3e-12, "bound": 10e-12}, {"error": 1.5e-12, "bound": 2e-12}][::order]
    assert characterise.worst_centre(checks)["error"] == 1.5e-12


def test_worst_centre_of_nothing_fails():
    with pytest.raises(VulpineError):
        characterise.worst_centre([])


# ----------------------------------------------------------------------------
# Partial runs
# ----------------------------------------------------------------------------
BUF = "sky130_fd_sc_hd__buf_8"


def figures(point, offset=0.0):
    return {"delay": 10 * PS + 0.1 * point.slew + 2000 * point.load + offset,
            "transition": 8 * PS + 0.2 * point.slew + 5000 * point.load}


def fake_rounds(offset):
    """Sweeps replaced by bilinear figures, with the cell centres moved by the offset."""
    def rounds(works, run_all, title="round"):
        for work in works:
            for arc in work.arcs:
                slews, loads = work.index((arc.pin, arc.output))
                grid = characterise.grid_points(slews, loads)
                centres = characterise.grid_points(characterise.midpoints(slews), characterise.midpoints(loads))
                work.results[arc] = {point: figures(point) for point in grid} | {point: figures(point, offset) for point in centres}
            work.checks = characterise.checks_of(work)
            work.rounds = dict.fromkeys(work.keys(), 1)
            work.settled = set(work.keys())
    return rounds


def no_rough_runs(works, run_all, title="expected figures"):
    """The rough corner runs left out, since the fake sweeps need no step."""


def fake_capacitances(works, driver, run_all, folder, title="pin capacitance"):
    return {work.cell.name: {"A": {10 * PS: (3.0 * FF, 3.9 * FF), 100 * PS: (4.0 * FF, 4.2 * FF),
                                   1500 * PS: (4.4 * FF, 4.3 * FF)}} for work in works}


def earlier_view(cell, function, scale):
    slews, loads = np.array([10, 100, 1500]) * PS, np.array([0.5, 5, 50]) * FF
    values = scale * (np.add.outer(slews, 1000 * loads) + 5 * PS)
    tables = {kind: liberty.Table(slews, loads, values) for kind in liberty.TABLES}
    output = liberty.OutputPin(function[0], function[1], 50 * FF, [liberty.Timing("A", function[2], tables)])
    return liberty.CellView(cell, 5.0, [liberty.InputPin("A", 3 * FF, 3.5 * FF, 1.5e-9)], [output])


@pytest.fixture
def earlier(tmp_path, cases, monkeypatch):
    kit = kits.load()
    corner = kit.corner("tt")
    views = [earlier_view(CELL, ("Y", "!A", "negative_unate"), 1.0), earlier_view(BUF, ("X", "A", "positive_unate"), 2.0)]
    path = tmp_path / "build" / "lib" / "tt" / "vulpine_hd.lib"
    liberty.write(path, f"vulpine_hd_{corner.kit_corner}", corner, characterise.Thresholds(),
                  {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}, views)
    netlist = kits.netlist_path("tt", CELL, tmp_path)
    netlist.parent.mkdir(parents=True)
    netlist.write_text((cases / "extracted_inv_2.spice").read_text())
    monkeypatch.setattr(characterise, "expect_figures", no_rough_runs)
    monkeypatch.setattr(characterise, "pin_capacitances", fake_capacitances)
    return tmp_path, path


def same_view(first, second):
    tables = lambda view: [table for pin in view.outputs for timing in pin.timings for table in timing.tables.values()]
    assert (first.name, first.area, first.inputs) == (second.name, second.area, second.inputs)
    assert [(pin.name, pin.function, pin.max_capacitance) for pin in first.outputs] == \
           [(pin.name, pin.function, pin.max_capacitance) for pin in second.outputs]
    for one, other in zip(tables(first), tables(second), strict=True):
        for axis in ("slews", "loads", "values"):
            assert getattr(one, axis) == pytest.approx(getattr(other, axis), rel=1e-12, abs=0)


def cells_of(path):
    return [group.name for group in liberty.read(path).all("cell")]


def test_partial_run_keeps_the_other_cells_of_the_library(earlier, monkeypatch):
    root, path = earlier
    before = liberty.cell_view(liberty.read(path), BUF, path)
    monkeypatch.setattr(characterise, "run_rounds", fake_rounds(0.0))

    report = characterise.characterise(kits.load(), "tt", [CELL], root)

    assert cells_of(path) == [CELL, BUF]
    assert report["rebuilt"] == [CELL]
    assert report["kept"] == {BUF: "netlist missing"}
    same_view(liberty.cell_view(liberty.read(path), BUF, path), before)
    inverter = liberty.cell_view(liberty.read(path), CELL, path)
    assert inverter.inputs[0].rise == pytest.approx(4.0 * FF, rel=1e-6, abs=0)


def test_partial_run_says_what_it_kept(earlier, monkeypatch, capsys):
    root, _ = earlier
    monkeypatch.setattr(characterise, "run_rounds", fake_rounds(0.0))

    assert main(["--root", str(root), "characterise", "--corner", "tt", CELL]) == 0

    printed = capsys.readouterr().out
    assert f"{BUF} at tt: kept from the earlier library (netlist missing)" in printed
    assert "build/lib/tt/vulpine_hd.lib with 2 cells, 1 run now and 1 kept" in printed


def test_rebuilt_cell_that_misses_the_bound_leaves_the_library(earlier, monkeypatch):
    root, path = earlier
    monkeypatch.setattr(characterise, "run_rounds", fake_rounds(40 * PS))

    report = characterise.characterise(kits.load(), "tt", [CELL], root)

    assert cells_of(path) == [BUF]
    assert list(report["left_out"]) == [CELL]


def test_kept_summaries_stay_in_the_report(earlier, monkeypatch):
    root, path = earlier
    (path.parent / "characterisation.json").write_text(json.dumps({"cells": {BUF: {"meets_bound": True, "rounds": 3}}}))
    monkeypatch.setattr(characterise, "run_rounds", fake_rounds(0.0))

    report = characterise.characterise(kits.load(), "tt", [CELL], root)

    assert report["cells"][BUF] == {"meets_bound": True, "rounds": 3}
    assert report["cells"][CELL]["netlist_sha256"] == characterise.digest(kits.netlist_path("tt", CELL, root))


# Inputs checked before the run folder goes
def run_folder(root, cell=CELL):
    folder = root / "build" / "runs" / "tt" / cell
    folder.mkdir(parents=True)
    (folder / "ngspice.log").write_text("last good run\n")
    return folder


def never(*arguments, **keywords):
    raise AssertionError("the sweeps started")


def write_library(text):
    return lambda root, path, monkeypatch: path.write_text(text)


def write_report(text):
    return lambda root, path, monkeypatch: (path.parent / "characterisation.json").write_text(text)


def buffer_without_driver(root, path, monkeypatch):
    kits.netlist_path("tt", BUF, root).write_text((CASES / "extracted_buf_8.spice").read_text())
    kits.netlist_path("tt", CELL, root).unlink()


def empty_path(root, path, monkeypatch):
    monkeypatch.setenv("PATH", str(root / "empty"))


@pytest.mark.parametrize("spoil, names, message", [
    (write_library("earlier library\n"),
     [CELL], "vulpine_hd.lib: expected '\\(' but found 'library', so its cells cannot be kept"),
    (write_library("library (vulpine_hd_ss_100C_1v60) {\n}\n"),
     [CELL], "is not vulpine_hd_tt_025C_1v80, so its cells cannot be kept"),
    (write_report("{\"cells\": [1, 2"),
     [CELL], "not a characterisation report"),
    (lambda root, path, monkeypatch: None,
     [CELL, BUF], f"{BUF}.spice: extracted netlist not found"),
    (buffer_without_driver,
     [BUF], f"{CELL}.spice: extracted netlist not found; extract {CELL} at tt first, since it drives every pin"),
    (empty_path,
     [CELL], "ngspice is not on PATH"),
], ids=["garbled library", "library of another corner", "garbled report", "second netlist missing",
        "pin driver missing", "no ngspice"])
def test_bad_input_fails_before_the_run_folder_goes(earlier, monkeypatch, spoil, names, message):
    root, path = earlier
    spoil(root, path, monkeypatch)
    before = path.read_text()
    folder = run_folder(root)
    monkeypatch.setattr(characterise, "pin_capacitances", never)
    monkeypatch.setattr(characterise, "expect_figures", never)
    monkeypatch.setattr(characterise, "run_rounds", never)

    with pytest.raises(VulpineError, match=message):
        characterise.characterise(kits.load(), "tt", names, root)
    assert (folder / "ngspice.log").read_text() == "last good run\n"
    assert path.read_text() == before


def test_run_folder_is_replaced_when_the_run_starts(earlier, monkeypatch):
    root, _ = earlier
    folder = run_folder(root)
    monkeypatch.setattr(characterise, "run_rounds", fake_rounds(0.0))

    characterise.characterise(kits.load(), "tt", [CELL], root)
    assert not (folder / "ngspice.log").exists()


# Kept netlists
@pytest.mark.parametrize("recorded, written, state", [
    (None,      "netlist\n", "netlist not recorded"),
    ("same",    None,        "netlist missing"),
    ("same",    "netlist\n", "same netlist"),
    ("same",    "changed\n", "netlist changed since"),
])
def test_kept_state_compares_the_netlist(tmp_path, recorded, written, state):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("netlist\n")
    summary = {} if recorded is None else {"netlist_sha256": characterise.digest(netlist)}
    if written is None:
        netlist.unlink()
    else:
        netlist.write_text(written)
    assert characterise.kept_state(summary, netlist) == state


# ----------------------------------------------------------------------------
# Interrupt
# ----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_interrupt_stops_ngspice_and_keeps_the_library(earlier):
    root, path = earlier
    before = path.read_text()
    command = [sys.executable, "-m", "vulpine", "--root", str(root), "characterise", "--corner", "tt", CELL]

    code, output, error = interrupted(command, root, bool, dict(os.environ, VULPINE_JOBS="2"))

    assert code == 130
    lines = error.strip().splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("vulpine: interrupted: characterisation at tt left unfinished (tt pin capacitance: 0 of ")
    assert lines[0].endswith(f"{path} and its report are unchanged")
    assert "Traceback" not in output
    assert ngspice_under(root) == []
    assert path.read_text() == before


# Order of the sweeps
def test_pin_runs_come_first_on_the_driver_index_before_it_is_refined(earlier, monkeypatch):
    root, _ = earlier
    seen = []

    def pins(works, driver, run_all, folder, title=None):
        seen.append(("pin", driver.setup.cell, len(driver.slews), folder.relative_to(root).as_posix()))
        return fake_capacitances(works, driver, run_all, folder, title)

    def recorded(step, function):
        def run(works, run_all, title=None):
            seen.append((step, [len(work.slews) for work in works]))
            return function(works, run_all, title)
        return run

    def refining(works, run_all, title=None):
        for work in works:
            for key in work.keys():
                slews, loads = work.index(key)
                work.indexes[key] = (np.sort(np.concatenate([slews, characterise.midpoints(slews)])), loads)
        fake_rounds(0.0)(works, run_all, title)

    monkeypatch.setattr(characterise, "pin_capacitances", pins)
    monkeypatch.setattr(characterise, "expect_figures", recorded("expected", no_rough_runs))
    monkeypatch.setattr(characterise, "run_rounds", recorded("rounds", refining))

    report = characterise.characterise(kits.load(), "tt", [CELL], root)
    assert seen == [("pin", CELL, 7, "build/runs/tt/pins"), ("expected", [7]), ("rounds", [7])]
    assert report["cells"][CELL]["indexes"] == {"A->Y": {"slews": 13, "loads": 7, "rounds": 1}}
    assert report["pin_driver"] == {"cell": CELL, "middle_slew_ps": pytest.approx(122.474, rel=1e-9, abs=0)}
