# ----------------------------------------------------------------------------
# test_holding.py  holder playback, its verdicts and the holder length fault
# ----------------------------------------------------------------------------
import hashlib
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine import kit as kits
from vulpine.drivers import holders, holding, playback, validate
from vulpine.sim import ngspice
from vulpine.solver.measure import FALL, RISE, Thresholds

from conftest import CASES, ROOT

CELL  = "sky130_fd_sc_hd__inv_2"
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
VDD   = 1.8
PS, MV, UA, NA = 1e-12, 1e-3, 1e-6, 1e-9
PATCH = ROOT / "tests" / "faults" / "holder_length_doubled.patch"


def axis(step=0.05):
    return np.round(np.arange(-1.5, VDD + 1.5 + step / 2, step), 10)


def table(name="A=1", level=0, current=0.0, c_oo=0.0, voltages=None):
    """A holder of inv_2 whose tables are constants, or functions of the output voltage."""
    voltages = axis() if voltages is None else np.asarray(voltages, float)

    def values(value):
        found = value(voltages) if callable(value) else np.broadcast_to(np.asarray(value, float), voltages.shape)
        return np.array(found, float)

    return holders.Table(name, {"A": int(name[-1])}, level, level is not None, voltages, VDD, values(current),
                         values(c_oo))


def held(path, *tables):
    return holding.Holders(path, CELL, "tt", VDD, 25.0, "0" * 64, tables[0].voltages, "Y", PORTS, tables)


def bench_deck(subcircuit, name, lines, control):
    """A deck of one holder between held rails, with the lines on Y and the control block."""
    return "\n".join([f"* {name}", f'.include "{subcircuit}"', f"vvpwr VPWR 0 {VDD}", f"vvpb VPB 0 {VDD}",
                      "vvgnd VGND 0 0", "vvnb VNB 0 0", "va A 0 1.8", *lines, f"xdut A VGND VNB VPB VPWR Y {name}",
                      ".control", *control, ".endc", ".end", ""])


def measured(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise AssertionError(f"the ngspice log holds no value named {name}")


# ----------------------------------------------------------------------------
# Subcircuit files
# ----------------------------------------------------------------------------
def test_holder_files_by_hand(tmp_path):
    found = table(current=[4e-3, 0.0, -5e-4, -2e-3], c_oo=[1e-15, 2e-15, 2.5e-15, 1e-15],
                  voltages=[-1.5, 0.0, 1.8, 3.3])
    name = f"{CELL}_hold_A_1"

    subcircuit = holding.write(held(tmp_path / f"{CELL}.holders.json", found), found, tmp_path / "holding")

    current = tmp_path / "holding" / f"{name}.current.table"
    c_oo = tmp_path / "holding" / f"{name}.c_oo.table"
    assert subcircuit == tmp_path.resolve() / "holding" / f"{name}.spice"
    assert current.read_text() == ("* sky130_fd_sc_hd__inv_2 at tt, holder A=1, current in A\n"
                                   "* output voltages, columns\n"
                                   "4\n"
                                   "* dummy axis, rows\n"
                                   "2\n"
                                   "* output voltage of each column\n"
                                   "-1.5 0 1.8 3.3\n"
                                   "* dummy axis value of each row\n"
                                   "-1 1\n"
                                   "* values by dummy axis, then output voltage\n"
                                   "0.004 0 -0.0005 -0.002\n"
                                   "0.004 0 -0.0005 -0.002\n")
    assert c_oo.read_text().splitlines()[-2:] == ["1e-15 2e-15 2.5e-15 1e-15"] * 2

    text = subcircuit.read_text()
    assert f".subckt {name} A VGND VNB VPB VPWR Y\n" in text
    assert "a_hold_current %vd(Y VGND) %vd(VGND VGND) %id(VGND Y) hold_current\n" in text
    assert f'.model hold_current table2d (order=2 verbose=1 file="{current.resolve()}")\n' in text
    assert "a_hold_c_oo %vd(Y VGND) %vd(VGND VGND) %v(hold_c_oo) hold_c_oo\n" in text
    assert f'.model hold_c_oo table2d (order=2 verbose=1 gain=1e+15 file="{c_oo.resolve()}")\n' in text
    assert "b_hold_output Y VGND i = v(hold_c_oo)*i(v_hold_rate)\n" in text
    assert "output held low" in text


@pytest.mark.parametrize("name, safe", [("A=1", "A_1"), ("A0=1,A1=0,S=1", "A0_1_A1_0_S_1"),
                                        ("A=0,TE_B=1", "A_0_TE_B_1")])
def test_state_names_are_made_safe_for_ngspice(name, safe):
    assert holding.safe_name(name) == safe


# ----------------------------------------------------------------------------
# Playback against hand calculations
# ----------------------------------------------------------------------------
def charging(tmp_path, stop, c_oo=0.0):
    """A 1 uA holder of c_oo into 1 pF from 0 V, run to the stop."""
    found = table(current=1e-6, c_oo=c_oo)
    subcircuit = holding.write(held(tmp_path / f"{CELL}.holders.json", found), found, tmp_path / "holding")
    deck = bench_deck(subcircuit, holding.subcircuit_name(CELL, found), ["cload Y 0 1p", ".ic v(Y)=0"],
                      [f"tran 1n {stop:g} uic", "meas tran at1 find v(Y) at=1u", "meas tran at2 find v(Y) at=2u"])
    return playback.run(tmp_path / "charging", deck)


@pytest.mark.ngspice
def test_constant_current_holder_charges_a_capacitor_by_hand(tmp_path):
    # 1 uA into 1 pF rises 1 V a microsecond, and ends at 3.2 V inside the table
    log = charging(tmp_path, 3.2e-6)

    assert measured(log, "at1") == pytest.approx(1.0, rel=1e-3)
    assert measured(log, "at2") == pytest.approx(2.0, rel=1e-3)


@pytest.mark.ngspice
def test_output_capacitance_of_a_holder_by_hand(tmp_path):
    # 1 uA into 1 pF beside the holder's own 1 pF rises 0.5 V a microsecond
    log = charging(tmp_path, 3.2e-6, c_oo=1e-12)

    assert measured(log, "at1") == pytest.approx(0.5, rel=1e-3)
    assert measured(log, "at2") == pytest.approx(1.0, rel=1e-3)


@pytest.mark.ngspice
def test_a_run_that_leaves_the_holder_table_fails(tmp_path):
    # The table ends at vdd + 1.5 V = 3.3 V, which Y passes at 3.3 us.
    with pytest.raises(ngspice.SimulationError, match=r"left a driver model's table.*x value 3\.3\d* exceeds"):
        charging(tmp_path, 3.4e-6)


def plain_bench():
    neighbour = validate.Neighbour("neighbour.spice", PORTS, "A", "Y")
    return holding.Bench(CELL, PORTS, "Y", ("VPWR", "VPB"), ("VGND", "VNB"), "tt", "tt", VDD, 25.0,
                         str(kits.load().models), "cell.spice", Thresholds(), neighbour, "lines.spice")


@pytest.mark.ngspice
def test_dc_current_of_a_holder_by_hand(tmp_path):
    # 2 uA a volt out of the cell: -0.8, 0.05, 0.9, 1.75 and 2.6 V give
    # +1.6, -0.1, -1.8, -3.5 and -5.2 uA into the output.
    found = table(current=lambda volts: -2e-6 * volts)
    subcircuit = holding.write(held(tmp_path / f"{CELL}.holders.json", found), found, tmp_path / "holding")
    batch = holding.Batch(plain_bench(), found, "model", "dc", tmp_path / "dc-model", str(subcircuit))

    currents, _ = holding.run_batch(batch)

    assert list(currents) == pytest.approx([-0.8, 0.05, 0.9, 1.75, 2.6], abs=1e-12)
    assert list(currents.values()) == pytest.approx([1.6e-6, -0.1e-6, -1.8e-6, -3.5e-6, -5.2e-6], rel=1e-6)


# ----------------------------------------------------------------------------
# Holder files
# ----------------------------------------------------------------------------
def holder_data(sha256="0" * 64):
    voltages = axis()
    return {"cell": CELL, "corner": "tt", "vdd": VDD, "temp": 25.0,
            "netlist": f"build/extracted/tt/{CELL}.spice", "netlist_sha256": sha256, "voltages": voltages.tolist(),
            "output": "Y", "ports": list(PORTS),
            "holders": [{"state": {"A": level}, "name": f"A={level}", "level": 1 - level, "driven": True,
                         "current": (1e-4 * (1 - 2 * level) * np.ones_like(voltages)).tolist(),
                         "c_oo": (2e-15 * np.ones_like(voltages)).tolist()} for level in (0, 1)]}


def test_missing_holders_file_fails_naming_it(tmp_path):
    path = tmp_path / f"{CELL}.holders.json"
    with pytest.raises(VulpineError, match=f"^{path}: holder tables not found"):
        holding.load(path)


@pytest.mark.parametrize("how", ["cut short", "a table a value short", "a value not a number", "no holders"])
def test_garbled_holders_file_fails_naming_it(tmp_path, how):
    data = holder_data()
    if how == "a table a value short":
        data["holders"][1]["current"] = data["holders"][1]["current"][:-1]
    elif how == "a value not a number":
        data["holders"][0]["c_oo"][7] = "NaN"
    elif how == "no holders":
        del data["holders"]
    path = tmp_path / f"{CELL}.holders.json"
    path.write_text(json.dumps(data)[:-40] if how == "cut short" else json.dumps(data))

    with pytest.raises(VulpineError, match=f"^{path}: "):
        holding.load(path)


@pytest.fixture
def root(tmp_path):
    netlist = kits.netlist_path("tt", CELL, tmp_path)
    netlist.parent.mkdir(parents=True)
    netlist.write_text((CASES / "extracted_inv_2.spice").read_text())
    return tmp_path


def placed(root, data):
    path = holders.path("tt", CELL, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def test_holders_of_another_netlist_fail_naming_them(root):
    path = placed(root, holder_data())
    kit = kits.load()

    with pytest.raises(VulpineError, match=f"^{path}: built from a netlist of sha256 0+, not from"):
        holding.prepare(kit, kit.corner("tt"), CELL, root, Thresholds())


def test_holder_whose_level_is_not_the_cells_fails(root):
    data = holder_data(hashlib.sha256(kits.netlist_path("tt", CELL, root).read_bytes()).hexdigest())
    data["holders"][1]["level"] = 1
    path = placed(root, data)
    kit = kits.load()

    with pytest.raises(VulpineError, match=f"^{path}: holder A=1 gives level 1, where the cell's function gives 0"):
        holding.prepare(kit, kit.corner("tt"), CELL, root, Thresholds())


def test_unknown_state_fails_naming_the_file(root):
    path = placed(root, holder_data(hashlib.sha256(kits.netlist_path("tt", CELL, root).read_bytes()).hexdigest()))
    kit = kits.load()

    with pytest.raises(VulpineError, match=f"^{path}: no holder named A=2"):
        holding.prepare(kit, kit.corner("tt"), CELL, root, Thresholds(), ["A=2"])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_transistor_glitch_deck_holds_the_victim_on_the_line(tmp_path):
    batch = holding.Batch(plain_bench(), table(), "transistor", "glitch", tmp_path, "holder.spice")

    deck = holding.deck(batch)

    assert all(f'.include "{path}"' in deck for path in ("neighbour.spice", "lines.spice", "cell.spice"))
    assert "holder.spice" not in deck and "models_fet" in deck
    assert "vheld_A held_A 0 {vdd}" in deck
    assert f"xvictim held_A VGND VNB VPB VPWR near {CELL}\n" in deck
    assert f"xlines near far aggressor_near aggressor_far {holding.LINES}" in deck
    assert f"xreceiver far VGND VNB VPB VPWR receiver {CELL}" in deck
    assert f"xaggressor aggressor VGND VNB VPB VPWR aggressor_near {CELL}" in deck
    assert f"xaggressor_receiver aggressor_far VGND VNB VPB VPWR aggressor_receiver {CELL}" in deck
    assert ".ic" not in deck
    assert deck.count("tran ") == 2 and deck.count("alter @vaggressor[pwl]") == 1


def test_model_decks_load_the_holder(tmp_path):
    glitch = holding.deck(holding.Batch(plain_bench(), table(), "model", "glitch", tmp_path, "holder.spice"))
    dc = holding.deck(holding.Batch(plain_bench(), table(), "model", "dc", tmp_path, "holder.spice"))

    assert f"xvictim held_A VGND VNB VPB VPWR near {CELL}_hold_A_1\n" in glitch
    assert '.include "holder.spice"' in glitch and "cell.spice" not in glitch
    assert f"xvictim held_A VGND VNB VPB VPWR victim {CELL}_hold_A_1\n" in dc
    assert "models_fet" not in dc and "neighbour.spice" not in dc
    assert "dc vforce -0.8 2.6 0.85" in dc


@pytest.mark.parametrize("edge, start, finish", [(RISE, VDD, 0.0), (FALL, 0.0, VDD)])
def test_aggressor_input_falls_to_raise_its_line(edge, start, finish):
    words = holding.aggressor_ramp(plain_bench(), edge).split()

    assert (float(words[1]), float(words[-1])) == (start, finish)
    # 100 ps of 20% to 80% is 166.7 ps rail to rail, after 10 ps
    assert float(words[-2]) == pytest.approx(10 * PS + 100 * PS / 0.6, rel=1e-9)


def test_disabled_victim_starts_from_either_rail(tmp_path):
    disabled = table(name="A=1", level=None)
    bench = plain_bench()

    decks = [holding.deck(holding.Batch(bench, disabled, kind, "glitch", tmp_path, "holder.spice", start))
             for start in holding.starts(bench, disabled) for kind in holding.KINDS]

    assert holding.starts(bench, disabled) == (0.0, VDD)
    assert holding.starts(bench, table()) == (None,)
    assert [deck.count(".ic v(near)=0 v(far)=0\n") for deck in decks] == [1, 1, 0, 0]
    assert [deck.count(".ic v(near)=1.8 v(far)=1.8\n") for deck in decks] == [0, 0, 1, 1]


def test_window_runs_from_the_ramp_to_4_ns_after_it():
    # Documented: 10 ps lead, a 166.7 ps ramp, then 4 ns
    assert holding.window(plain_bench()) == pytest.approx((10 * PS, 10 * PS + 100 * PS / 0.6 + 4e-9), rel=1e-12)


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------
def glitch(peak=0.2, width=100 * PS, restored=True, level=0.0):
    return {"peak": peak, "time": 500 * PS, "width": width, "restored": restored, "level": level, "rest": 0.0}


@pytest.mark.parametrize("error, misses", [(14.99 * MV, []), (15.01 * MV, ["peak"]), (-15.01 * MV, ["peak"])])
def test_peak_bound_is_15_mv(error, misses):
    _, found = holding.judge_glitch(glitch(), glitch(peak=0.2 + error))
    assert found == misses


@pytest.mark.parametrize("reference, error, misses", [
    (100 * PS, 4.99 * PS, []),
    (100 * PS, -5.01 * PS, ["width"]),
    (20 * PS, 1.99 * PS, []),
    (20 * PS, 2.01 * PS, ["width"]),
    (40 * PS, -2.01 * PS, ["width"]),
])
def test_width_bound_is_the_larger_of_5_percent_and_2_ps(reference, error, misses):
    _, found = holding.judge_glitch(glitch(width=reference), glitch(width=reference + error))
    assert found == misses


@pytest.mark.parametrize("reference, error, misses", [
    (1e-3, 0.99 * UA, []),
    (-1e-3, 1.01 * UA, ["current"]),
    (100 * NA, 0.99 * NA, []),
    (100 * NA, -1.01 * NA, ["current"]),
])
def test_current_bound_is_the_larger_of_a_thousandth_and_1_na(reference, error, misses):
    _, found = holding.judge_dc(reference, reference + error)
    assert found == misses


def test_level_is_judged_where_a_victim_is_not_back():
    back, _ = holding.judge_glitch(glitch(level=0.0), glitch(level=0.01))
    both, misses = holding.judge_glitch(glitch(restored=False, level=0.5), glitch(restored=False, level=0.516))

    assert "level" not in back
    assert both["level"] == pytest.approx((0.016, 15 * MV), rel=1e-9) and misses == ["level"]


def test_a_victim_back_in_one_run_alone_misses():
    _, misses = holding.judge_glitch(glitch(restored=True, level=0.019), glitch(restored=False, level=0.021))
    assert misses == ["restored"]


def dc_entry(error):
    return holding.entry("dc", "A=1", 0.9, -500 * UA, -500 * UA + error)


def glitch_entry(peak_error=0.0, width_error=0.0):
    return holding.entry("glitch", "A=1", (None, "rise", "far"), glitch(),
                         glitch(peak=0.2 + peak_error, width=100 * PS + width_error))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_share_of_the_bound(order):
    # 12 mV of 15 mV outranks 3.9 ps of 5 ps and 0.3 uA of 0.5 uA
    peak, width, current = glitch_entry(peak_error=12 * MV), glitch_entry(width_error=3.9 * PS), dc_entry(0.3 * UA)

    item, figure = holding.worst([width, peak, current][::order])

    assert (item is peak, figure) == (True, "peak")


def test_worst_of_no_cases_fails():
    with pytest.raises(VulpineError, match="no case"):
        holding.worst([])


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------
def report(entries):
    return {"corner": "tt", "path": "holding.json", "last_run": [CELL],
            "cells": {CELL: {"holders": {"A=1": {"cases": entries, "seconds": {"transistor": 1.0, "model": 1.0}}}}}}


def pending_root(tmp_path, rows=""):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "pending").write_text(rows)
    return tmp_path


@pytest.mark.parametrize("error, code", [(14 * MV, 0), (16 * MV, 1)])
def test_command_exits_1_when_a_case_misses_until_it_is_listed(tmp_path, monkeypatch, capsys, error, code):
    entries = [dc_entry(0.0), glitch_entry(peak_error=error)]
    monkeypatch.setattr(holding, "validate_holders", lambda *arguments, **options: report(entries))
    root = str(pending_root(tmp_path))

    assert holding.main(["--root", root, "--corner", "tt", "--rows", CELL]) == code
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.endswith("meets") or " misses on " in line for line in lines) == 2
    assert any(f"{CELL} A=1 glitch peak misses" in line for line in lines) is bool(code)
    printed = [line for line in lines if line.startswith(holding.PREFIX)]
    assert len(printed) == code

    # The printed row, once listed, holds the miss
    pending_root(tmp_path, "\n".join(printed) + "\n")
    assert holding.main(["--root", root, "--corner", "tt", CELL]) == 0


def test_listed_cell_that_meets_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(holding, "validate_holders", lambda *arguments, **options: report([glitch_entry()]))
    root = pending_root(tmp_path, f"{holding.PREFIX}{CELL}/tt  the holders miss the bound in 1 of 9 cases; worst "
                                  f"peak error +16.00 mV of 15.00 mV allowed, A=1 glitch at the far end, line2 rise\n")

    assert holding.main(["--root", str(root), "--corner", "tt", CELL]) == 1
    assert "is listed as missing the bound but meets it in every case" in capsys.readouterr().err


@pytest.mark.parametrize("listed, problem", [
    (("peak", 16.01), "where the list says peak +16.01"),
    (("width", 16.0), "where the list says width +16.00"),
    (None, "and is not listed"),
])
def test_miss_listed_with_another_error_or_not_at_all_fails(listed, problem):
    found = report([dc_entry(0.0), glitch_entry(peak_error=16 * MV)])
    rows = {} if listed is None else {CELL: listed}

    assert holding.problems(found, rows) == [f"{CELL} misses the bound with a worst peak error of +16.00 mV {problem}"]


@pytest.mark.parametrize("row", [f"coupler:holders:{CELL}/tt  worst peak error 16 mV",
                                 f"coupler:holders:{CELL}/tt/x  worst peak error +16.00 mV",
                                 f"coupler:holders:{CELL}  worst peak error +16.00 mV",
                                 f"coupler:holders:{CELL}/tt  misses badly"])
def test_garbled_row_of_a_cell_fails(tmp_path, row):
    with pytest.raises(VulpineError, match="names no cell as CELL/CORNER, or gives not one worst"):
        holding.listed(pending_root(tmp_path, row + "\n"), "tt")


def test_rows_of_other_corners_are_passed_over(tmp_path):
    root = pending_root(tmp_path, "coupler:drivers:holders  not built yet\n"
                                  f"coupler:holders:{CELL}/ss  worst width error -2.50 ps of 2.00 ps allowed\n")
    assert holding.listed(root, "tt") == {}
    assert holding.listed(root, "ss") == {CELL: ("width", -2.5)}


def test_states_of_two_cells_at_once_fail(capsys):
    assert holding.main(["--corner", "tt", "--state", "A=1", CELL, "sky130_fd_sc_hd__nand3_1"]) == 1
    assert "--state names holders of one cell" in capsys.readouterr().err


def test_command_fails_on_a_failed_run(monkeypatch, capsys):
    def fails(*arguments, **options):
        raise ngspice.SimulationError("run folder: ngspice exited with code 1")
    monkeypatch.setattr(holding, "validate_holders", fails)

    assert holding.main(["--corner", "tt", CELL]) == 1
    assert "ngspice exited with code 1" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{", '{"cells": []}', '{"cells": {"x": {}}}'])
def test_earlier_report_that_does_not_read_stops_the_run(tmp_path, text):
    path = tmp_path / "holding.json"
    path.write_text(text)

    with pytest.raises(VulpineError, match=f"^{path}: earlier holder validation report does not read"):
        holding.earlier(path)


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------
def built(tmp_path, patched):
    """The root of a copy of the package and decks with inv_2's netlist, its holders built, patched when asked."""
    shutil.copytree(ROOT / "vulpine", tmp_path / "vulpine", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "decks", tmp_path / "decks")
    netlist = kits.netlist_path("tt", CELL, tmp_path)
    netlist.parent.mkdir(parents=True)
    netlist.write_text((CASES / "extracted_inv_2.spice").read_text())
    if patched:
        done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=tmp_path,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run([sys.executable, "-m", "vulpine.drivers.holders", "--corner", "tt", CELL], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300, env=dict(os.environ, VULPINE_JOBS="2"))
    assert done.returncode == 0, done.stdout + done.stderr
    return tmp_path


def test_fault_patch_says_it_is_a_deliberate_test_bug():
    assert "Deliberate test bug" in PATCH.read_text().splitlines()[0]


def nfet_lengths(deck):
    return sorted(line.split()[-1] for line in deck.splitlines() if "nfet" in line and line.startswith("X"))


@pytest.mark.ngspice
def test_fault_lengthens_the_held_low_nfets_and_leaves_the_netlist(tmp_path):
    netlist = CASES / "extracted_inv_2.spice"
    clean, patched = built(tmp_path / "clean", False), built(tmp_path / "patched", True)
    runs = kits.netlist_path("tt", CELL, patched).parents[2] / "runs" / "tt" / "holders" / CELL

    # The reference netlist, byte for byte
    assert kits.netlist_path("tt", CELL, patched).read_bytes() == netlist.read_bytes()

    # Both nfets on Y lengthened in the decks of A=1 alone
    for kind in ("dc", "ac"):
        assert nfet_lengths((runs / "A1" / kind / "deck.sp").read_text()) == ["l=0.3", "l=0.3"]
        assert nfet_lengths((runs / "A0" / kind / "deck.sp").read_text()) == ["l=0.15", "l=0.15"]

    # A weaker pull-down in the A=1 table, and A=0 as it was
    before = {table.name: table for table in holders.read(holders.path("tt", CELL, clean))["holders"]}
    after = {table.name: table for table in holders.read(holders.path("tt", CELL, patched))["holders"]}
    assert abs(after["A=1"].current_at(0.9)) < 0.9 * abs(before["A=1"].current_at(0.9))
    assert np.array_equal(after["A=0"].current, before["A=0"].current)
