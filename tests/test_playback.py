# ----------------------------------------------------------------------------
# test_playback.py  driver model playback and validation verdicts
# ----------------------------------------------------------------------------
import hashlib
import json

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine import kit as kits
from vulpine.drivers import playback, validate
from vulpine.sim import ngspice
from vulpine.solver.measure import FALL, RISE, Thresholds

from conftest import CASES

VDD   = 1.8
CELL  = "sky130_fd_sc_hd__inv_2"
NAND3 = "sky130_fd_sc_hd__nand3_1"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
PS    = 1e-12


def axis(low=-1.5, high=VDD + 1.5, step=0.05):
    return np.round(np.arange(low, high + step / 2, step), 10)


def model_data(current=0.0, c_oo=0.0, c_oi=0.0, c_io=0.0, c_ii=0.0, voltages=None, capacitors=()):
    """A driver model of inv_2's ports whose tables are constants, or functions of (input, output) voltages."""
    voltages = axis() if voltages is None else np.asarray(voltages)
    inputs, outputs = np.meshgrid(voltages, voltages, indexing="ij")

    def table(value):
        found = value(inputs, outputs) if callable(value) else np.full(inputs.shape, float(value))
        return found.tolist()

    stage = {"input": "A", "output": "Y", "current": table(current), "c_oo": table(c_oo), "c_oi": table(c_oi),
             "c_io": table(c_io), "c_ii": table(c_ii)}
    return {"cell": CELL, "corner": "tt", "vdd": VDD, "temp": 25, "netlist": "inv_2.spice",
            "netlist_sha256": "0" * 64, "voltages": voltages.tolist(), "stages": [stage],
            "capacitors": [list(capacitor) for capacitor in capacitors], "ports": PORTS, "input": "A", "output": "Y"}


def written(folder, data):
    """The model read back from its JSON file and the path of its written subcircuit."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.json"
    path.write_text(json.dumps(data))
    model = playback.load(path)
    return model, playback.write(model, folder / "playback")


def bench_deck(subcircuit, lines, control):
    """A deck of the model between held rails, with the lines that drive A and Y and the control block."""
    return "\n".join([f"* {CELL} driver model", f'.include "{subcircuit}"',
                      f"vvpwr VPWR 0 {VDD}", f"vvpb VPB 0 {VDD}", "vvgnd VGND 0 0", "vvnb VNB 0 0", *lines,
                      f"xdut A VGND VNB VPB VPWR Y {playback.subcircuit_name(CELL)}",
                      ".control", *control, ".endc", ".end", ""])


def measured(log, name):
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise AssertionError(f"the ngspice log holds no value named {name}")


# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------
def test_table_file_by_hand():
    text = playback.table_text([0.0, 0.5, 1.8], [[1e-6, 2e-6, 3e-6], [4e-6, 5e-6, 6e-6], [7e-6, 8e-6, -9e-6]],
                               "three by three")

    assert text == ("* three by three\n"
                    "* output voltages, columns\n"
                    "3\n"
                    "* input voltages, rows\n"
                    "3\n"
                    "* output voltage of each column\n"
                    "0 0.5 1.8\n"
                    "* input voltage of each row\n"
                    "0 0.5 1.8\n"
                    "* values by input voltage, then output voltage\n"
                    "1e-06 2e-06 3e-06\n"
                    "4e-06 5e-06 6e-06\n"
                    "7e-06 8e-06 -9e-06\n")


def test_subcircuit_holds_every_table_and_capacitor(tmp_path):
    model, subcircuit = written(tmp_path, model_data(capacitors=[("A", "Y", 0.5e-15), ("Y", "VGND", 0.25e-15)]))
    text = subcircuit.read_text()

    assert f".subckt {CELL}_driver A VGND VNB VPB VPWR Y" in text
    for table in playback.TABLES:
        path = tmp_path / "playback" / f"{CELL}.stage1.{table}.table"
        assert path.is_file()
        assert f'file="{path.resolve()}"' in text
    assert "c_1 A Y 5.000000e-16" in text
    assert "c_2 Y VGND 2.500000e-16" in text
    assert text.count("verbose=1") == len(playback.TABLES)


def test_internal_node_gets_a_name_that_expressions_read(tmp_path):
    data = model_data()
    second = dict(data["stages"][0], input="a_27_47#", output="Y")
    data["stages"] = [dict(data["stages"][0], output="a_27_47#"), second]
    data["capacitors"] = [["a_27_47#", "VGND", 1e-15]]

    _, subcircuit = written(tmp_path, data)
    text = subcircuit.read_text()

    assert not any("#" in line for line in text.splitlines() if not line.startswith("*"))
    assert "c_1 n_a_27_47_ VGND 1.000000e-15" in text
    assert "%vd(n_a_27_47_ VGND) %vd(A VGND) %id(VGND n_a_27_47_) current_1" in text
    assert "%vd(Y VGND) %vd(n_a_27_47_ VGND) %id(VGND Y) current_2" in text


@pytest.mark.ngspice
def test_table_is_read_by_input_row_and_output_column(tmp_path):
    # 2 uA a volt of input and 1 uA a volt of output tell a transposed table
    _, subcircuit = written(tmp_path, model_data(current=lambda inputs, outputs: 1e-6 * (2 * inputs + outputs)))
    found = {}
    for number, (into, out) in enumerate([(0.5, 1.0), (1.0, 0.5), (-1.0, 2.5)]):
        deck = bench_deck(subcircuit, [f"va A 0 {into}", f"vy Y 0 {out}"], ["op", "print i(vy)"])
        log = playback.run(tmp_path / f"op{number}", deck)
        found[(into, out)] = measured(log, "i(vy)")

    assert found[(0.5, 1.0)]  == pytest.approx(2.0e-6, rel=1e-6)
    assert found[(1.0, 0.5)]  == pytest.approx(2.5e-6, rel=1e-6)
    assert found[(-1.0, 2.5)] == pytest.approx(0.5e-6, rel=1e-6)


# ----------------------------------------------------------------------------
# Playback against hand calculations
# ----------------------------------------------------------------------------
def charging(tmp_path, stop):
    """The model's 1 uA table into 1 pF from 0 V, run to the stop."""
    _, subcircuit = written(tmp_path, model_data(current=1e-6))
    deck = bench_deck(subcircuit, ["va A 0 0", "cload Y 0 1p", ".ic v(Y)=0"],
                      [f"tran 1n {stop:g} uic", "meas tran at1 find v(Y) at=1u", "meas tran at2 find v(Y) at=2u"])
    return playback.run(tmp_path / "charging", deck)


@pytest.mark.ngspice
def test_constant_current_table_charges_a_capacitor_by_hand(tmp_path):
    # The run ends at 3.2 V, inside the table, without a range warning.
    log = charging(tmp_path, 3.2e-6)

    # 1 uA into 1 pF rises 1 V a microsecond
    assert measured(log, "at1") == pytest.approx(1.0, rel=1e-3)
    assert measured(log, "at2") == pytest.approx(2.0, rel=1e-3)


@pytest.mark.ngspice
def test_a_run_that_leaves_a_table_fails(tmp_path):
    # The table ends at vdd + 1.5 V = 3.3 V, which the output passes at 3.3 us,
    # and the output voltage is each table's first controlling voltage, x.
    with pytest.raises(ngspice.SimulationError, match=r"left a driver model's table.*x value 3\.3\d* exceeds table limits"):
        charging(tmp_path, 3.4e-6)


@pytest.mark.ngspice
def test_capacitance_tables_draw_their_currents_by_hand(tmp_path):
    farads = {"c_oo": 2e-15, "c_oi": 3e-15, "c_io": 5e-15, "c_ii": 7e-15}
    _, subcircuit = written(tmp_path, model_data(**farads))

    # A rises 1.8 V in 1 ns, then Y rises 0.9 V in 1 ns
    lines = ["va A 0 pwl(0 0 1n 0 2n 1.8)", "vy Y 0 pwl(0 0 3n 0 4n 0.9)"]
    control = ["tran 1p 5n", *(f"meas tran {source}{window} find i({source}) at={at}"
                                for source in ("va", "vy") for window, at in (("a", "1.5n"), ("y", "3.5n")))]
    log = playback.run(tmp_path / "ramps", bench_deck(subcircuit, lines, control))

    # Each source feeds what the model takes in, c dV/dt
    assert -measured(log, "vaa") == pytest.approx(7e-15 * 1.8e9, rel=1e-3)
    assert -measured(log, "vya") == pytest.approx(3e-15 * 1.8e9, rel=1e-3)
    assert -measured(log, "vay") == pytest.approx(5e-15 * 0.9e9, rel=1e-3)
    assert -measured(log, "vyy") == pytest.approx(2e-15 * 0.9e9, rel=1e-3)


# ----------------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------------
def test_missing_model_fails_naming_the_file(tmp_path):
    path = tmp_path / f"{CELL}.json"
    with pytest.raises(VulpineError, match=f"{path}: driver model not found"):
        playback.load(path)


def garbled(data, how):
    if how == "cut short":
        return json.dumps(data)[:-40]
    if how == "no capacitors":
        del data["capacitors"]
    elif how == "a table a row short":
        data["stages"][0]["c_io"] = data["stages"][0]["c_io"][:-1]
    elif how == "a value not a number":
        data["stages"][0]["current"][3][5] = "NaN"
    elif how == "stages that do not reach the output":
        data["stages"][0]["output"] = "X"
    elif how == "a capacitor on an unknown node":
        data["capacitors"] = [["A", "floating", 1e-15]]
    return json.dumps(data)


@pytest.mark.parametrize("how", ["cut short", "no capacitors", "a table a row short", "a value not a number",
                                 "stages that do not reach the output", "a capacitor on an unknown node"])
def test_garbled_model_fails_naming_the_file(tmp_path, how):
    path = tmp_path / f"{CELL}.json"
    path.write_text(garbled(model_data(), how))

    with pytest.raises(VulpineError, match=f"^{path}: "):
        playback.load(path)


@pytest.mark.parametrize("voltages, reads", [
    (axis(), True),
    (axis(low=-1.45), False),
    (axis(high=VDD + 1.45), False),
    (axis(step=0.025), True),
    (np.linspace(-1.5, VDD + 1.5, 96), False),
])
def test_axis_spans_the_rails_and_more_at_a_fine_enough_step(tmp_path, voltages, reads):
    # Documented: -1.5 V to vdd + 1.5 V, at 0.05 V or finer; 96 points step by 0.0505 V.
    path = tmp_path / f"{CELL}.json"
    path.write_text(json.dumps(model_data(voltages=voltages)))
    if reads:
        assert len(playback.load(path).voltages) == len(voltages)
    else:
        with pytest.raises(VulpineError, match=f"^{path}: voltages"):
            playback.load(path)


@pytest.mark.ngspice
def test_missing_table_file_fails_naming_it(tmp_path):
    _, subcircuit = written(tmp_path, model_data(current=1e-6))
    table = tmp_path / "playback" / f"{CELL}.stage1.c_oi.table"
    table.unlink()

    deck = bench_deck(subcircuit, ["va A 0 0", "vy Y 0 0"], ["op"])
    with pytest.raises(ngspice.SimulationError, match=f"cannot open file {table.resolve()}"):
        playback.run(tmp_path / "missing", deck)


# ----------------------------------------------------------------------------
# Models of several inputs
# ----------------------------------------------------------------------------
NAND3_ARCS = [("A", {"B": 1, "C": 1}), ("B", {"A": 1, "C": 1}), ("C", {"A": 1, "B": 1})]


def nand3_data(arcs=NAND3_ARCS, sha256="0" * 64):
    """A NAND3 model whose arc tables hold constant currents of 1, 2 and 3 uA."""
    stage = model_data()["stages"][0]
    tables = [{"input": pin, "side": side, **{table: stage[table] for table in playback.TABLES}} for pin, side in arcs]
    for number, table in enumerate(tables, 1):
        table["current"] = np.full(np.shape(stage["current"]), number * 1e-6).tolist()
    data = model_data() | {"cell": NAND3, "netlist_sha256": sha256, "inputs": ["A", "B", "C"],
                           "ports": ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"],
                           "stages": [{"inputs": ["A", "B", "C"], "output": "Y", "tables": tables}],
                           "capacitors": [["B", "Y", 0.5e-15]]}
    del data["input"]
    return data


def test_arc_subcircuit_takes_its_own_tables_and_keeps_every_port(tmp_path):
    path = tmp_path / f"{NAND3}.json"
    path.write_text(json.dumps(nand3_data()))
    model = playback.load(path)

    subcircuit = playback.write(model, tmp_path / "playback", "B", (("A", 1), ("C", 1)))
    text = subcircuit.read_text()

    assert model.arcs == [("A", (("B", 1), ("C", 1))), ("B", (("A", 1), ("C", 1))), ("C", (("A", 1), ("B", 1)))]
    assert subcircuit.name == f"{NAND3}.B_A1_C1.spice"
    assert f".subckt {NAND3}_driver_B_A1_C1 A B C VGND VNB VPB VPWR Y" in text
    assert "%vd(Y VGND) %vd(B VGND) %id(VGND Y) current_1" in text
    assert "c_1 B Y 5.000000e-16" in text
    current = (tmp_path / "playback" / f"{NAND3}.B_A1_C1.stage1.current.table").read_text().splitlines()
    assert current[-1].split()[0] == "2e-06"


@pytest.mark.parametrize("pin, side", [("B", (("A", 0), ("C", 1))), ("D", (("A", 1), ("B", 1)))],
                         ids=["side state of no table", "input of no table"])
def test_arc_without_a_table_fails_naming_the_model(tmp_path, pin, side):
    path = tmp_path / f"{NAND3}.json"
    path.write_text(json.dumps(nand3_data()))

    with pytest.raises(VulpineError, match=f"^{path}: {NAND3} has no arc from {pin}"):
        playback.write(playback.load(path), tmp_path / "playback", pin, side)


@pytest.mark.parametrize("how, message", [
    ("no table from C", "has no arc from C"),
    ("a side level missing", "stage 1 table 1 side does not hold a level"),
    ("a repeated arc", "stage 1 table 3 repeats the arc"),
])
def test_garbled_model_of_arcs_fails_naming_the_file(tmp_path, how, message):
    arcs = {"no table from C": NAND3_ARCS[:2], "a side level missing": [("A", {"B": 1}), *NAND3_ARCS[1:]],
            "a repeated arc": [*NAND3_ARCS[:2], NAND3_ARCS[1]]}[how]
    path = tmp_path / f"{NAND3}.json"
    path.write_text(json.dumps(nand3_data(arcs)))

    with pytest.raises(VulpineError, match=f"^{path}: .*{message}"):
        playback.write(playback.load(path), tmp_path / "playback", "C", (("A", 1), ("B", 1)))


# ----------------------------------------------------------------------------
# Validation verdicts
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("reference, error, meets", [
    (100 * PS, 4.99 * PS, True),
    (100 * PS, 5.01 * PS, False),
    (100 * PS, -5.01 * PS, False),
    (20 * PS, 1.99 * PS, True),
    (20 * PS, -2.01 * PS, False),
    (40 * PS, 2.01 * PS, False),
])
def test_bound_is_the_larger_of_5_percent_and_2_ps(reference, error, meets):
    transistor = {"delay": reference, "transition": 50 * PS}
    model = {"delay": reference + error, "transition": 50 * PS}

    _, found = validate.judge(transistor, model)

    assert found is meets


def case_entry(delay_error, transition_error):
    case = validate.Case(CELL, 100 * PS, RISE, load=10e-15)
    return validate.entry(case, {"delay": 100 * PS, "transition": 60 * PS},
                          {"delay": 100 * PS + delay_error, "transition": 60 * PS + transition_error})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_share_of_the_bound(order):
    # 4 ps of a 5 ps bound outranks 2.1 ps of a 3 ps one
    delay = case_entry(4 * PS, 0)
    transition = case_entry(0, -2.1 * PS)

    item, figure = validate.worst([delay, transition][::order])

    assert (item is delay, figure) == (True, "delay")


def test_worst_of_no_cases_fails():
    with pytest.raises(VulpineError, match="no case"):
        validate.worst([])


def report(entries):
    return {"corner": "tt", "path": "validation.json", "last_run": [CELL],
            "cells": {CELL: {"cases": entries, "seconds": {"transistor": 1.0, "model": 1.0}}}}


def pending_root(tmp_path, rows=""):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "pending").write_text(rows)
    return tmp_path


@pytest.mark.parametrize("errors, code", [((1 * PS, 1 * PS), 0), ((1 * PS, 3.1 * PS), 1)])
def test_command_exits_1_when_a_case_misses_until_it_is_listed(tmp_path, monkeypatch, capsys, errors, code):
    entries = [case_entry(0, 0), case_entry(*errors)]
    monkeypatch.setattr(validate, "validate", lambda *arguments, **options: report(entries))
    root = str(pending_root(tmp_path))

    assert validate.main(["--root", root, "--corner", "tt", "--rows", CELL]) == code
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith(CELL + " ") for line in lines) == 2
    printed = [line for line in lines if line.startswith(validate.PREFIX)]
    assert lines[-1 - len(printed)].startswith(f"wrote validation.json, {code} cases miss the bound")

    # The printed row, once listed, holds the miss
    pending_root(tmp_path, "\n".join(printed) + "\n")
    assert validate.main(["--root", root, "--corner", "tt", CELL]) == 0


def test_listed_cell_that_meets_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(validate, "validate", lambda *arguments, **options: report([case_entry(0, 0)]))
    root = pending_root(tmp_path, f"{validate.PREFIX}{CELL}/tt  the driver model misses the bound in 1 of 12 cases; "
                                  f"worst slew error +3.10 ps of 2.00 ps allowed, 10 fF, slew 30 ps, input rise\n")

    assert validate.main(["--root", str(root), "--corner", "tt", CELL]) == 1
    assert "is listed as missing the bound but meets it in every case" in capsys.readouterr().err


@pytest.mark.parametrize("listed, problem", [(3.11, "where the list says +3.11 ps"), (None, "and is not listed")])
def test_miss_listed_with_another_error_or_not_at_all_fails(listed, problem):
    found = report([case_entry(0, 0), case_entry(1 * PS, 3.1 * PS)])
    rows = {} if listed is None else {CELL: listed}
    assert validate.problems(found, rows) == [f"{CELL} misses the bound with a worst error of +3.10 ps {problem}"]


@pytest.mark.parametrize("row", [f"coupler:drivers:{CELL}/tt  worst slew error 3.1 ps",
                                 f"coupler:drivers:{CELL}/tt/x  worst slew error +3.10 ps",
                                 f"coupler:drivers:{CELL}/tt  misses badly"])
def test_garbled_row_of_a_cell_fails(tmp_path, row):
    with pytest.raises(VulpineError, match="names no cell as CELL/CORNER, or gives not one worst"):
        validate.listed(pending_root(tmp_path, row + "\n"), "tt")


def test_rows_without_a_cell_and_of_other_corners_are_passed_over(tmp_path):
    root = pending_root(tmp_path, "coupler:drivers:thevenin  not built yet\n"
                                  f"coupler:drivers:{CELL}/ss  worst delay error -2.50 ps of 2.00 ps allowed\n")
    assert validate.listed(root, "tt") == {}
    assert validate.listed(root, "ss") == {CELL: -2.5}


def test_ci_scenario_is_one_coupled_case_a_cell():
    assert validate.coupled_cases(CELL, sample=True) == [validate.Case(CELL, 100e-12, validate.RISE,
                                                                       aggressor="opposite")]
    assert len(validate.coupled_cases(CELL)) == 18


def test_command_fails_on_a_failed_run(monkeypatch, capsys):
    def fails(*arguments, **options):
        raise ngspice.SimulationError("run folder: ngspice exited with code 1")
    monkeypatch.setattr(validate, "validate", fails)

    assert validate.main(["--corner", "tt", CELL]) == 1
    assert "ngspice exited with code 1" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{", '{"cells": []}', '{"corner": "tt"}'])
def test_earlier_report_that_does_not_read_stops_the_run(tmp_path, text):
    path = tmp_path / "validation.json"
    path.write_text(text)

    with pytest.raises(VulpineError, match=f"^{path}: earlier validation report does not read"):
        validate.earlier(path)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
@pytest.fixture
def root(tmp_path):
    netlist = kits.netlist_path("tt", CELL, tmp_path)
    netlist.parent.mkdir(parents=True)
    netlist.write_text((CASES / "extracted_inv_2.spice").read_text())
    return tmp_path


def placed(root, **changes):
    data = model_data() | changes
    path = validate.model_path("tt", CELL, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))
    return path


def test_model_of_another_netlist_fails_naming_it(root):
    path = placed(root)
    kit = kits.load()

    with pytest.raises(VulpineError, match=f"^{path}: built from a netlist of sha256 0+, not from"):
        validate.prepare(kit, kit.corner("tt"), CELL, root, Thresholds(), coupled=False)


def test_missing_model_stops_the_bench(root):
    kit = kits.load()
    with pytest.raises(VulpineError, match="driver model not found"):
        validate.prepare(kit, kit.corner("tt"), CELL, root, Thresholds(), coupled=False)


def test_bench_writes_the_playback_beside_the_models(root):
    netlist = kits.netlist_path("tt", CELL, root)
    placed(root, netlist_sha256=hashlib.sha256(netlist.read_bytes()).hexdigest())
    kit = kits.load()

    bench, _ = validate.prepare(kit, kit.corner("tt"), CELL, root, Thresholds(), coupled=False)

    assert (bench.pin, bench.output, bench.positive) == ("A", "Y", False)
    assert bench.subcircuit == str((root / "build" / "drivers" / "tt" / "playback" / f"{CELL}.spice").resolve())


@pytest.mark.parametrize("sense, aggressor, start, finish", [
    (RISE, "same", 0.0, VDD),
    (RISE, "opposite", VDD, 0.0),
    (FALL, "same", VDD, 0.0),
    (FALL, "opposite", 0.0, VDD),
    (RISE, "quiet", 0.0, 0.0),
])
def test_aggressor_moves_its_line_the_victims_way_or_the_other(sense, aggressor, start, finish):
    # An inverting victim's line falls on a rising input, and so does the
    # line of an inverting aggressor whose input rises.
    bench = validate.Bench(CELL, tuple(PORTS), "A", "Y", False, ("VPWR", "VPB"), ("VGND", "VNB"), "tt", "tt", VDD,
                           25.0, "", "", "", Thresholds())
    case = validate.Case(CELL, 100 * PS, sense, aggressor=aggressor)

    words = validate._aggressor_ramp(bench, case).split()

    assert (float(words[1]), float(words[-1])) == (start, finish)


def deck_bench(kind_of_load):
    neighbour = validate.Neighbour("neighbour.spice", tuple(PORTS), "A", "Y")
    return validate.Bench(CELL, tuple(PORTS), "A", "Y", False, ("VPWR", "VPB"), ("VGND", "VNB"), "tt", "tt", VDD, 25.0,
                          str(kits.load().models), "cell.spice", "driver.spice", Thresholds(),
                          neighbour if kind_of_load == "coupled" else None,
                          "lines.spice" if kind_of_load == "coupled" else None)


def test_plain_model_deck_loads_the_model_alone(tmp_path):
    cases = validate.plain_cases(CELL)[:2]
    deck = validate.deck(validate.Batch(deck_bench("plain"), "model", cases, tmp_path))

    assert '.include "driver.spice"' in deck
    assert "cell.spice" not in deck and "models_fet" not in deck
    assert f"xdut A VGND VNB VPB VPWR Y {CELL}_driver" in deck
    assert "cload Y 0 1.000000e-14" in deck
    assert deck.count("tran ") == 2 and "alter cload = 1.000000e-14" in deck


def test_coupled_transistor_deck_drives_the_line_between_neighbours(tmp_path):
    cases = validate.coupled_cases(CELL)
    deck = validate.deck(validate.Batch(deck_bench("coupled"), "transistor", cases, tmp_path))

    assert all(f'.include "{path}"' in deck for path in ("neighbour.spice", "lines.spice", "cell.spice"))
    assert "models_fet" in deck
    assert f"xdut A VGND VNB VPB VPWR near {CELL}\n" in deck
    assert f"xlines near far aggressor_near aggressor_far {validate.LINES}" in deck
    assert f"xreceiver far VGND VNB VPB VPWR receiver {CELL}" in deck
    assert f"xaggressor aggressor VGND VNB VPB VPWR aggressor_near {CELL}" in deck
    assert f"xaggressor_receiver aggressor_far VGND VNB VPB VPWR aggressor_receiver {CELL}" in deck
    assert deck.count("alter @vaggressor[pwl]") == len(cases) - 1
    assert deck.count("write ") == len(cases) and "v(A) v(far)" in deck


def settling(late_attempts):
    """run_all that reports a case as too short until the attempt given, then figures."""
    def run_all(function, batches, title=None):
        return [([(case, None if batch.attempt < late_attempts else {"delay": 1e-11, "transition": 2e-11})
                  for case in batch.cases], 1.0) for batch in batches]
    return run_all


@pytest.mark.parametrize("late_attempts", [0, 3])
def test_runs_that_end_too_early_are_rerun_longer(tmp_path, late_attempts):
    bench = deck_bench("plain")
    batch = validate.Batch(bench, "model", validate.plain_cases(CELL)[:2], tmp_path / "plain-model-a0")

    figures, seconds = validate.run_cases([batch], settling(late_attempts), "test")

    assert len(figures[(CELL, "model")]) == 2
    assert seconds[(CELL, "model")] == late_attempts + 1


def test_runs_that_never_settle_fail(tmp_path):
    bench = deck_bench("plain")
    batch = validate.Batch(bench, "model", validate.plain_cases(CELL)[:2], tmp_path / "plain-model-a0")

    with pytest.raises(VulpineError, match="2 runs had not settled after 4 ever longer runs"):
        validate.run_cases([batch], settling(4), "test")


def test_longer_runs_double_their_settling_time():
    bench, case = deck_bench("plain"), validate.plain_cases(CELL)[0]
    ramp = 30 * PS / 0.6

    assert [validate.stop(bench, case, attempt) for attempt in (0, 1)] == \
        pytest.approx([10 * PS + ramp + 1e-9 + ramp, 10 * PS + ramp + 2 * (1e-9 + ramp)], rel=1e-12)


# ----------------------------------------------------------------------------
# Arcs of a cell of several inputs
# ----------------------------------------------------------------------------
@pytest.fixture
def nand3_root(tmp_path):
    netlist = kits.netlist_path("tt", NAND3, tmp_path)
    netlist.parent.mkdir(parents=True)
    netlist.write_text((CASES / "extracted_nand3_1.spice").read_text())
    path = validate.model_path("tt", NAND3, tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(nand3_data(sha256=hashlib.sha256(netlist.read_bytes()).hexdigest())))
    return tmp_path


def test_every_arc_of_nand3_1_gets_a_bench(nand3_root):
    kit = kits.load()
    arcs = validate.arcs_of(kit, NAND3)

    benches = [validate.prepare(kit, kit.corner("tt"), NAND3, nand3_root, Thresholds(), False, arc)[0] for arc in arcs]

    assert [bench.label for bench in benches] == [f"{NAND3}:A:B=1,C=1", f"{NAND3}:B:A=1,C=1", f"{NAND3}:C:A=1,B=1"]
    assert [(bench.pin, bench.positive, bench.driver) for bench in benches][1] == \
        ("B", False, f"{NAND3}_driver_B_A1_C1")
    assert validate.arcs_of(kit, CELL) == [None]


def test_arc_deck_holds_the_side_inputs(nand3_root, tmp_path):
    kit = kits.load()
    arc = validate.arcs_of(kit, NAND3)[2]
    bench, _ = validate.prepare(kit, kit.corner("tt"), NAND3, nand3_root, Thresholds(), False, arc)

    deck = validate.deck(validate.Batch(bench, "model", validate.plain_cases(bench.label)[:1], tmp_path))

    assert "vside_a A 0 1.8\nvside_b B 0 1.8\n" in deck
    assert "vin C 0 pwl(" in deck
    assert f"xdut A B C VGND VNB VPB VPWR Y {NAND3}_driver_C_A1_B1" in deck


@pytest.mark.ngspice
def test_one_arc_of_nand3_1_switches_its_transistor_cell(nand3_root, tmp_path):
    # A held side input at 0 would hold Y high and no delay would be found.
    kit = kits.load()
    arc = validate.arcs_of(kit, NAND3)[0]
    bench, _ = validate.prepare(kit, kit.corner("tt"), NAND3, nand3_root, Thresholds(), False, arc)
    cases = validate.plain_cases(bench.label)[:2]

    outcomes, _ = validate.run_batch(validate.Batch(bench, "transistor", cases, tmp_path / "plain-transistor-a0"))

    assert [case.sense for case, _ in outcomes] == [RISE, FALL]
    for case, figures in outcomes:
        assert 0 < figures["delay"] < 500 * PS
        assert 0 < figures["transition"] < 500 * PS
