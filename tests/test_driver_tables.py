# ----------------------------------------------------------------------------
# test_driver_tables.py  stages, tables and their ngspice runs
# ----------------------------------------------------------------------------
import dataclasses
import json
import shutil

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine import kit as kits
from vulpine.drivers import stages, tables
from vulpine.drivers.stages import BETWEEN, INNER, RAIL, WITHIN
from vulpine.sim import executor as executors
from vulpine.sim import ngspice

from conftest import CASES

INV   = "sky130_fd_sc_hd__inv_2"
BUF   = "sky130_fd_sc_hd__buf_8"
NAND3 = "sky130_fd_sc_hd__nand3_1"
RAILS = ("VPWR", "VPB", "VGND", "VNB")
FF    = 1e-15

# Agreement of the DC table with an operating point of the same forcing
OPERATING_POINT = 1e-9

# Move of a capacitance from 1 MHz to ten times that frequency
FREQUENCY_MOVE = 1e-6

# Agreement of the AC deck with plain capacitors
PLAIN = 1e-6


# ----------------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------------
def test_chain_runs_from_its_input_to_its_output():
    chain = stages.find(CASES / "stages" / "chain.spice", "inverter_chain", RAILS)

    assert (chain.input, chain.output) == ("A", "Y")
    assert chain.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert [(stage.input, stage.output) for stage in chain.stages] == [("A", "n1"), ("n1", "n2"), ("n2", "Y")]
    assert [[transistor.name for transistor in stage.transistors] for stage in chain.stages] == \
        [["X0", "X1"], ["X2", "X3", "X4"], ["X5", "X6", "X7"]]
    assert chain.stages[1].lines[0] == "X2 VPWR n1 n2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"


def test_chain_capacitors_are_classified():
    chain = stages.find(CASES / "stages" / "chain.spice", "inverter_chain", RAILS)

    assert [(capacitor.name, capacitor.kind, capacitor.stage) for capacitor in chain.capacitors] == [
        ("C0", WITHIN, 0), ("C1", WITHIN, 1), ("C2", WITHIN, 2), ("C3", RAIL, None), ("C4", RAIL, None),
        ("C5", BETWEEN, None), ("C6", BETWEEN, None), ("C7", RAIL, None)]
    assert chain.capacitors[6].farads == pytest.approx(0.7 * FF, rel=1e-12, abs=0)


def test_extracted_buf_8_has_two_stages():
    chain = stages.find(CASES / "extracted_buf_8.spice", BUF, RAILS)

    assert [(stage.input, stage.output, len(stage.transistors)) for stage in chain.stages] == \
        [("A", "a_27_47#", 6), ("a_27_47#", "X", 16)]
    assert [(capacitor.first, capacitor.second) for capacitor in chain.of_kind(BETWEEN)] == [("A", "X")]
    assert {(capacitor.first, capacitor.second, capacitor.stage) for capacitor in chain.of_kind(WITHIN)} == \
        {("A", "a_27_47#", 0), ("X", "a_27_47#", 1)}
    assert len(chain.capacitors) == 21


def test_nand3_is_one_stage_of_three_inputs_with_its_stack_inside():
    chain = stages.find(CASES / "stages" / "nand3.spice", "nand3", RAILS)

    (stage,) = chain.stages
    assert (chain.inputs, chain.output) == (("A", "B", "C"), "Y")
    assert (stage.inputs, stage.output, stage.inner) == (("A", "B", "C"), "Y", ("m2", "m1"))
    assert [transistor.name for transistor in stage.transistors] == ["X0", "X1", "X2", "X3", "X4", "X5"]
    assert [(capacitor.name, capacitor.kind) for capacitor in chain.capacitors] == [
        ("C0", INNER), ("C1", INNER), ("C2", INNER), ("C3", WITHIN), ("C4", INNER), ("C5", RAIL)]
    assert [capacitor.name for capacitor in chain.played] == ["C3", "C5"]

    # The zero capacitor C2 is left out of the stage's lines
    assert stage.lines[6:] == ("C0 VGND m1 1.000000e-15", "C1 Y m2 2.000000e-15", "C4 m2 B 4.000000e-15")


@pytest.mark.parametrize("case, cell, inputs, inner", [
    ("two_inputs.spice", "two_inputs", ("A", "B"), ()),
    ("stack.spice", "stack", ("A",), ("m",)),
], ids=["two inputs", "series stack"])
def test_parallel_and_stacked_channels_make_one_stage(case, cell, inputs, inner):
    (stage,) = stages.find(CASES / "stages" / case, cell, RAILS).stages

    assert (stage.inputs, stage.output, stage.inner) == (inputs, "Y", inner)


def test_extracted_nand3_1_is_one_stage_with_two_inner_nodes():
    chain = stages.find(CASES / "extracted_nand3_1.spice", NAND3, RAILS)

    (stage,) = chain.stages
    assert (stage.inputs, stage.output, stage.inner) == (("A", "B", "C"), "Y", ("a_193_47#", "a_109_47#"))
    assert len(chain.capacitors) == 35 and len(chain.played) == 27


@pytest.mark.parametrize("case, cell, message", [
    ("reconvergent.spice", "reconvergent", "reconvergent input S reaches the stage driving Y through S and SN"),
    ("fed_stage.spice", "fed_stage", "fed_stage stage driving Y has inputs B, n1, where a stage of several inputs "
                                     "takes the cell's inputs alone"),
    ("two_outputs.spice", "two_outputs", "two_outputs stage of X0, X1, X2, X3 drives Y and n1"),
    ("undriven.spice", "undriven", "undriven node n9 at the gates of the stage driving Y is driven by no stage"),
    ("cycle.spice", "cycle", "cycle stages driving r1, r2, r3 close a cycle"),
    ("branch.spice", "branch", "branch stage of X4, X5 drives no node outside it"),
    ("tail.spice", "tail", "tail stage of X2, X3 drives no node outside it"),
    ("garbled.spice", "garbled", "garbled.spice:6: transistor X1 needs drain, gate, source, body and a model"),
    ("missing.spice", "missing", "missing.spice: netlist of missing not found"),
    ("chain.spice", "no_such_cell", "no subcircuit no_such_cell"),
], ids=["reconvergent", "stage of several inputs fed by a stage", "two outputs", "undriven node", "cycle", "branch",
        "tail", "garbled", "missing", "no such cell"])
def test_a_structure_the_model_cannot_hold_fails_naming_the_cell(case, cell, message):
    with pytest.raises(VulpineError, match=message):
        stages.find(CASES / "stages" / case, cell, RAILS)


def test_a_rail_the_netlist_lacks_fails():
    with pytest.raises(VulpineError, match="inverter_chain has no rail port VDDIO"):
        stages.find(CASES / "stages" / "chain.spice", "inverter_chain", (*RAILS, "VDDIO"))


# ----------------------------------------------------------------------------
# Axis
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vdd, count, step", [(1.8, 97, 0.05), (1.6, 93, 0.05), (1.95, 100, 0.05),
                                              (1.83, 98, 4.83 / 97)], ids=["tt", "ss", "ff", "uneven"])
def test_axis_spans_one_and_a_half_volts_past_each_rail(vdd, count, step):
    voltages = np.array(tables.axis(vdd))

    assert voltages.size == count
    assert (voltages[0], voltages[-1]) == pytest.approx((-1.5, vdd + 1.5), rel=0, abs=1e-12)
    assert np.diff(voltages) == pytest.approx(step, rel=0, abs=1e-12)
    assert step <= 0.05


# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------
# Rows are input voltages and columns output voltages, every corner different
CORNERS = [0.0, 1.0, 3.0]
TABLE   = [[1.0, 2.0, 4.0], [3.0, 7.0, 5.0], [6.0, 11.0, 13.0]]


# By hand, with a the share across the input interval and d down the output
# interval: (1 - a)((1 - d) t[r][c] + d t[r][c+1]) + a((1 - d) t[r+1][c] + d t[r+1][c+1])
#   0.6, 2.2: a 0.6, d 0.6, 0.4 (0.4 2 + 0.6 4) + 0.6 (0.4 7 + 0.6 5) = 4.76
#   2.5, 0.4: a 0.75, d 0.4, 0.25 (0.6 3 + 0.4 7) + 0.75 (0.6 6 + 0.4 11) = 7.15
#   1.5, 2.8: a 0.25, d 0.9, 0.75 (0.1 7 + 0.9 5) + 0.25 (0.1 11 + 0.9 13) = 7.1
@pytest.mark.parametrize("vin, vout, value", [(0.6, 2.2, 4.76), (2.5, 0.4, 7.15), (1.5, 2.8, 7.1), (3.0, 3.0, 13.0),
                                              (0.0, 1.0, 2.0)],
                         ids=["first input interval", "last input interval", "last interval of both", "last corner",
                              "on the grid"])
def test_bilinear_value_by_hand(vin, vout, value):
    assert tables.evaluate(TABLE, CORNERS, vin, vout) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("vin, vout, which", [
    (-1e-9, 1.0, "input voltage -1e-09 V"), (3.0 + 1e-9, 1.0, "input voltage 3.000000001 V"),
    (1.0, -1e-9, "output voltage -1e-09 V"), (1.0, 3.0 + 1e-9, "output voltage 3.000000001 V"),
    (float("nan"), 1.0, "input voltage nan V"),
], ids=["below the input axis", "above the input axis", "below the output axis", "above the output axis",
        "not a number"])
def test_a_point_just_outside_the_table_fails(vin, vout, which):
    with pytest.raises(VulpineError, match=f"{which} lies outside the table's 0 to 3 V"):
        tables.evaluate(TABLE, CORNERS, vin, vout)


def test_the_common_axis_is_just_past_each_rail():
    voltages = tables.axis(1.8)
    table = np.arange(len(voltages) ** 2, dtype=float).reshape(len(voltages), len(voltages))

    assert tables.evaluate(table, voltages, -1.5, 3.3) == table[0, -1]
    for vin, vout in ((-1.5 - 1e-6, 0.0), (3.3 + 1e-6, 0.0), (0.0, -1.5 - 1e-6), (0.0, 3.3 + 1e-6)):
        with pytest.raises(VulpineError, match="lies outside the table's -1.5 to 3.3 V"):
            tables.evaluate(table, voltages, vin, vout)


# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------
def table_data(voltages=None):
    """Tables of one stage A to Y whose values differ at every point."""
    voltages = list(tables.axis(1.8) if voltages is None else voltages)
    inputs, outputs = np.meshgrid(voltages, voltages, indexing="ij")
    stage = {"input": "A", "output": "Y", "current": (1e-4 * inputs - 2e-4 * outputs).tolist()}
    for number, table in enumerate(("c_oo", "c_oi", "c_io", "c_ii"), 1):
        stage[table] = (number * FF * (1 + 0.1 * inputs + 0.01 * outputs)).tolist()
    return {"cell": INV, "corner": "tt", "vdd": 1.8, "temp": 25, "netlist": "build/extracted/tt/inv.spice",
            "netlist_sha256": "ab" * 32, "voltages": voltages, "stages": [stage],
            "capacitors": [["A", "Y", 0.089e-15], ["VPWR", "Y", 0.21e-15]],
            "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "input": "A", "output": "Y"}


def test_tables_read_back(tmp_path):
    path = tmp_path / "inv.json"
    path.write_text(json.dumps(table_data()))

    found = tables.read(path)

    assert found["voltages"].shape == (97,)
    assert found["stages"][0]["c_oi"].shape == (97, 97)
    assert found["stages"][0]["c_oi"][3, 5] == pytest.approx(2 * FF * (1 + 0.1 * -1.35 + 0.01 * -1.25), rel=1e-12)


def _moved(number, by):
    voltages = list(tables.axis(1.8))
    voltages[number] += by
    return voltages


def _garbled(change):
    data = table_data()
    change(data)
    return data


@pytest.mark.parametrize("data, message", [
    (_garbled(lambda data: data.pop("temp")), "keys differ \\(missing temp, extra none\\)"),
    (_garbled(lambda data: data.update(slews=[])), "keys differ \\(missing none, extra slews\\)"),
    (table_data(tables.axis(1.8)[1:]), "the axis runs from -1.45 to 3.3 V"),
    (table_data(tables.axis(1.8)[:-1]), "the axis runs from -1.5 to 3.25 V"),
    (table_data(tables.axis(1.8)[:40] + tables.axis(1.8)[41:]), "does not rise by 50 mV or less"),
    (table_data(_moved(40, 2e-9)), "does not rise by 50 mV or less"),
    (table_data(_moved(0, 2e-9)), "the axis runs from -1.499999998 to 3.3 V"),
    (table_data(_moved(-1, -2e-9)), "the axis runs from -1.5 to 3.299999998 V"),
    (_garbled(lambda data: data["stages"][0]["c_ii"][4].__setitem__(7, float("nan"))), "stage 1 c_ii holds a value"),
    (_garbled(lambda data: data["stages"][0]["current"].pop()), "stage 1 current has shape \\(96, 97\\)"),
    (_garbled(lambda data: data["stages"][0].pop("c_oo")), "stage 1 does not hold exactly"),
    (_garbled(lambda data: data["stages"][0].update(input="B")), "stage 1 starts at B"),
    (_garbled(lambda data: data.update(output="VPWR")), "the stages end at Y"),
    (_garbled(lambda data: data["capacitors"].append(["A", "Y"])), "capacitor 3 is not"),
    (_garbled(lambda data: data.update(netlist_sha256="ab")), "netlist_sha256 is not a SHA-256"),
], ids=["missing key", "extra key", "short of ground", "short of the supply", "coarse step", "step just past",
        "just short of ground", "just short of the supply", "not finite",
        "short table", "missing table", "broken chain", "wrong output", "garbled capacitor", "garbled digest"])
def test_garbled_tables_fail(tmp_path, data, message):
    path = tmp_path / "inv.json"
    path.write_text(json.dumps(data))

    with pytest.raises(VulpineError, match=message):
        tables.read(path)


@pytest.mark.parametrize("voltages", [_moved(40, 0.5e-9), _moved(0, 0.5e-9), _moved(-1, -0.5e-9)],
                         ids=["step", "ground", "supply"])
def test_an_axis_within_a_nanovolt_reads(tmp_path, voltages):
    path = tmp_path / "inv.json"
    path.write_text(json.dumps(table_data(voltages)))

    assert tables.read(path)["voltages"].size == 97


def test_tables_that_are_not_json_or_missing_fail(tmp_path):
    path = tmp_path / "inv.json"
    path.write_text('{"cell": ')

    with pytest.raises(VulpineError, match="driver tables do not read"):
        tables.read(path)
    with pytest.raises(VulpineError, match="driver tables not found"):
        tables.read(tmp_path / "none.json")


def multi_data():
    """Tables of NAND3's one stage, one for each arc, whose values differ from arc to arc."""
    data, stage = table_data(), table_data()["stages"][0]
    arcs = [("A", {"B": 1, "C": 1}), ("B", {"A": 1, "C": 1}), ("C", {"A": 1, "B": 1})]
    data["stages"] = [{"inputs": ["A", "B", "C"], "output": "Y",
                       "tables": [{"input": pin, "side": side,
                                   **{table: (np.asarray(stage[table]) * number).tolist() for table in tables.TABLES}}
                                  for number, (pin, side) in enumerate(arcs, 1)]}]
    del data["input"]
    return data | {"cell": NAND3, "inputs": ["A", "B", "C"], "ports": ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def test_tables_of_each_arc_read_back(tmp_path):
    path = tmp_path / "nand3.json"
    path.write_text(json.dumps(multi_data()))

    (stage,) = tables.read(path)["stages"]

    assert [(table["input"], table["side"]) for table in stage["tables"]] == [
        ("A", {"B": 1, "C": 1}), ("B", {"A": 1, "C": 1}), ("C", {"A": 1, "B": 1})]
    assert stage["tables"][2]["c_oi"][3, 5] == pytest.approx(3 * 2 * FF * (1 + 0.1 * -1.35 + 0.01 * -1.25), rel=1e-12)


def _multi_garbled(change):
    data = multi_data()
    change(data, data["stages"][0]["tables"])
    return data


@pytest.mark.parametrize("data, message", [
    (_multi_garbled(lambda data, found: found[0]["side"].pop("C")), "stage 1 table 1 side does not hold a level"),
    (_multi_garbled(lambda data, found: found[1]["side"].update(A=2)), "stage 1 table 2 side does not hold a level"),
    (_multi_garbled(lambda data, found: found[1]["side"].update(A=True)), "stage 1 table 2 side does not hold a level"),
    (_multi_garbled(lambda data, found: found[2].update(input="D")), "stage 1 table 3 switches D"),
    (_multi_garbled(lambda data, found: found[2].update(found[1])), "stage 1 table 3 repeats the arc"),
    (_multi_garbled(lambda data, found: found.pop()), "stage 1 has no table switched from C"),
    (_multi_garbled(lambda data, found: found[0].pop("c_io")), "stage 1 table 1 does not hold exactly"),
    (_multi_garbled(lambda data, found: found[1]["current"].pop()), "stage 1 table 2 current has shape \\(96, 97\\)"),
    (_multi_garbled(lambda data, found: data.update(inputs=["A"])), "inputs are not a list of two or more names"),
    (_multi_garbled(lambda data, found: data.update(input="A")), "keys differ \\(missing none, extra input\\)"),
    (_multi_garbled(lambda data, found: data["stages"][0].update(inputs=["A", "B", "Y"])),
     "stage 1 inputs are not two or more of the cell's inputs"),
], ids=["side level missing", "side level 2", "side level true", "unknown input", "repeated arc", "input unswitched",
        "missing table", "short table", "one input named as several", "input and inputs", "stage input not a cell input"])
def test_garbled_tables_of_arcs_fail_naming_the_file(tmp_path, data, message):
    path = tmp_path / "nand3.json"
    path.write_text(json.dumps(data))

    with pytest.raises(VulpineError, match=f"^{path}: .*{message}"):
        tables.read(path)


def test_nand3_1_takes_a_table_for_each_arc(tmp_path):
    kit = kits.load()
    chain = stages.find(CASES / "extracted_nand3_1.spice", NAND3, RAILS)
    switched = tables.switching(kit, kit.cell(NAND3), chain)
    setup = tables.Setup(NAND3, "tt", 1.8, 25.0, "", ("VPWR", "VPB"), ("VGND", "VNB"), tables.axis(1.8))

    runs = tables.plan(setup, chain, tmp_path, switched=switched)

    assert switched == [[("A", (("B", 1), ("C", 1))), ("B", (("A", 1), ("C", 1))), ("C", (("A", 1), ("B", 1)))]]
    assert len(runs) == 3 * (1 + 13)
    deck = tables.dc_deck(runs[0])
    assert ".subckt stage A B C Y VPWR VPB VGND VNB" in deck
    assert "xstage in side1 side2 out VPWR VPB VGND VNB stage" in deck
    assert "vside1 side1 0 1.8\nvside2 side2 0 1.8" in deck
    assert "C7 Y a_193_47# 1.172000e-17" in deck
    assert runs[0].folder == tmp_path / "stage1" / "table1" / "dc"


# ----------------------------------------------------------------------------
# AC deck on plain capacitors
# ----------------------------------------------------------------------------
def capacitor_run(folder, rows=(0, 48, 96)):
    """An AC run of the capacitor stage between A and Y at some rows of the tt grid."""
    kit = kits.load()
    corner = kit.corner("tt")
    setup = tables.Setup("capacitor_stage", "tt", corner.vdd, corner.temp,
                         kits.device_models(kit.models, corner.process), tuple(kit.power), tuple(kit.ground),
                         tables.axis(corner.vdd))
    lines = tuple(line for line in (CASES / "stages" / "capacitor_stage.spice").read_text().splitlines()
                  if line.startswith("C"))
    return tables.Run(setup, "ac", 0, "A", "Y", lines, folder, rows)


@pytest.mark.ngspice
def test_ac_deck_gives_plain_capacitances_by_hand(tmp_path):
    run, found, _ = tables.run_batch(capacitor_run(tmp_path / "ac"))

    # C0 3 fF between A and Y, C2 2 fF from A to VPWR, C1 5 fF and C3 1.5 fF from Y to rails
    by_hand = {"c_ii": (3 + 2) * FF, "c_oo": (3 + 5 + 1.5) * FF, "c_io": -3 * FF, "c_oi": -3 * FF}
    for table, value in by_hand.items():
        assert found[table].shape == (3, 97)
        assert found[table] == pytest.approx(np.full((3, 97), value), rel=PLAIN, abs=0)


@pytest.mark.ngspice
def test_a_garbled_or_missing_ac_output_fails_naming_its_folder(tmp_path):
    run, _, _ = tables.run_batch(capacitor_run(tmp_path / "ac"))

    # Another run's rows
    other = dataclasses.replace(run, rows=(0, 47, 96))
    with pytest.raises(VulpineError, match=f"{run.folder}: the input bias is 0.9 at point 97"):
        tables.read_ac(other)

    # Cut short
    data = run.raw.read_bytes()
    run.raw.write_bytes(data[: len(data) // 2])
    with pytest.raises(VulpineError, match=str(run.folder)):
        tables.read_ac(run)

    # Missing
    run.raw.unlink()
    with pytest.raises(VulpineError, match=f"{run.folder}/ac.raw: raw file missing or empty"):
        tables.read_ac(run)


@pytest.mark.ngspice
def test_a_stage_that_ngspice_cannot_run_fails_naming_its_folder(tmp_path):
    run = capacitor_run(tmp_path / "ac", rows=(0,))
    run = dataclasses.replace(run, lines=("X0 Y A VGND VNB no_such_model w=1 l=0.15",))

    with pytest.raises(VulpineError, match=f"{run.folder}: ngspice"):
        tables.run_batch(run)


# ----------------------------------------------------------------------------
# inv_2 tables
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def inv_2(tmp_path_factory):
    """(root, work, tables) of inv_2 at tt, built as the command builds them on two workers."""
    root = tmp_path_factory.mktemp("drivers")
    netlist = kits.netlist_path("tt", INV, root)
    netlist.parent.mkdir(parents=True)
    shutil.copy(CASES / "extracted_inv_2.spice", netlist)
    kit = kits.load()
    with executors.Pool(2) as pool:
        ((work, path, seconds),) = tables.build(kit, "tt", [INV], root, executor=pool)
    return root, work, tables.read(path)


OPERATING_DECK = """\
* inv_2 operating point, A at {vin} V and Y at {vout} V
{models}
.include "{netlist}"
.temp {temp}
vvpwr VPWR 0 {vdd}
vvpb VPB 0 {vdd}
vvgnd VGND 0 0
vvnb VNB 0 0
va A 0 {vin}
vy Y 0 {vout}
xcell A VGND VNB VPB VPWR Y {cell}
.control
set filetype=binary
op
write op.raw i(vy)
.endc
.end
"""


@pytest.mark.ngspice
def test_inv_2_current_matches_an_operating_point(inv_2, tmp_path):
    root, work, found = inv_2
    setup = work.setup
    vin, vout = 0.0, setup.vdd / 2
    ngspice.run(tmp_path, OPERATING_DECK.format(vin=vin, vout=vout, models=setup.models, netlist=work.netlist.resolve(),
                                                temp=setup.temp, vdd=setup.vdd, cell=INV))
    operating = ngspice.traces(tmp_path / "op.raw", [], scale="i(vy)")["i(vy)"].real

    current = tables.evaluate(found["stages"][0]["current"], found["voltages"], vin, vout)
    assert operating.shape == (1,)
    assert current > 0
    assert current == pytest.approx(operating[0], rel=OPERATING_POINT, abs=0)


@pytest.mark.ngspice
def test_inv_2_tables_are_written_whole(inv_2):
    root, work, found = inv_2
    data = json.loads(tables.path("tt", INV, root).read_text())

    assert list(data) == list(tables.KEYS)
    assert data["netlist"] == "build/extracted/tt/sky130_fd_sc_hd__inv_2.spice"
    assert (data["input"], data["output"], data["vdd"], data["temp"]) == ("A", "Y", 1.8, 25)
    assert ["A", "Y", pytest.approx(0.08939 * FF, rel=1e-12)] in data["capacitors"]
    assert len(data["capacitors"]) == 15
    stage = found["stages"][0]
    assert (stage["input"], stage["output"]) == ("A", "Y")
    assert np.all(stage["c_ii"] > 0) and np.all(stage["c_oo"] > 0)
    assert np.all(stage["c_oi"] < 0) and np.all(stage["c_io"] < 0)


@pytest.mark.ngspice
def test_capacitances_stand_still_from_one_to_ten_megahertz(inv_2, tmp_path, monkeypatch):
    root, work, _ = inv_2
    (run,) = [run for run in tables.plan(work.setup, work.chain, tmp_path) if run.kind == "ac" and run.rows[0] == 0]
    run = dataclasses.replace(run, rows=(30, 48, 66))
    _, low, _ = tables.run_batch(dataclasses.replace(run, folder=tmp_path / "low"))
    monkeypatch.setattr(tables, "FREQUENCY", 10 * tables.FREQUENCY)
    _, high, _ = tables.run_batch(dataclasses.replace(run, folder=tmp_path / "high"))

    for table in low:
        assert high[table] == pytest.approx(low[table], rel=FREQUENCY_MOVE, abs=0)


@pytest.mark.ngspice
def test_a_garbled_or_missing_dc_output_fails_naming_its_folder(inv_2, tmp_path):
    root, work, _ = inv_2
    (planned,) = [run for run in tables.plan(work.setup, work.chain, work.folder) if run.kind == "dc"]
    run = dataclasses.replace(planned, folder=tmp_path / "dc")
    shutil.copytree(planned.folder, run.folder)
    assert tables.read_dc(run)["current"].shape == (97, 97)

    # Another grid
    other = dataclasses.replace(run, setup=dataclasses.replace(run.setup, voltages=tables.axis(1.6)))
    with pytest.raises(VulpineError, match=f"{run.folder}: 9409 values of the input voltage where the run has 8649"):
        tables.read_dc(other)

    # Garbled
    run.raw.write_bytes(b"Title: nothing\nPlotname: DC transfer characteristic\n" + bytes(200))
    with pytest.raises(VulpineError, match=str(run.folder)):
        tables.read_dc(run)

    # Missing
    run.raw.unlink()
    with pytest.raises(VulpineError, match=f"{run.folder}/dc.raw: raw file missing or empty"):
        tables.read_dc(run)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cells, message", [
    (["sky130_fd_sc_hd__nand9_1"], "no cell named 'sky130_fd_sc_hd__nand9_1'"),
    ([INV], "sky130_fd_sc_hd__inv_2.spice: extracted netlist not found"),
    ([INV, INV], "cell sky130_fd_sc_hd__inv_2 named twice"),
], ids=["unknown cell", "no netlist", "named twice"])
def test_a_failed_command_ends_in_one_line(tmp_path, capsys, cells, message):
    assert tables.main(["--root", str(tmp_path), "--corner", "tt", *cells]) == 1

    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 1
    assert errors[0].startswith("tables: error: ")
    assert message in errors[0]
