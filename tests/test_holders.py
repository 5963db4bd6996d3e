# ----------------------------------------------------------------------------
# test_holders.py  holder states, tables and their ngspice runs
# ----------------------------------------------------------------------------
import dataclasses
import json
import shutil

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine import kit as kits
from vulpine.drivers import holders, tables
from vulpine.sim import executor as executors
from vulpine.sim import ngspice

from conftest import CASES

INV   = "sky130_fd_sc_hd__inv_2"
NAND3 = "sky130_fd_sc_hd__nand3_1"
EBUFN = "sky130_fd_sc_hd__ebufn_4"
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
VDD   = 1.8
FF    = 1e-15
UA    = 1e-6

# Agreement of the DC table with an operating point of the same forcing
OPERATING_POINT = 1e-9

# Agreement of the decks with a resistor and plain capacitors
PLAIN = 1e-9


@pytest.fixture(scope="module")
def kit():
    return kits.load()


# ----------------------------------------------------------------------------
# States
# ----------------------------------------------------------------------------
def test_nand3_1_holds_high_in_seven_states_and_low_in_one(kit):
    found = holders.states(kit, NAND3)

    assert [state.name for state in found] == [f"A={a},B={b},C={c}" for a in (0, 1) for b in (0, 1) for c in (0, 1)]
    assert [state.level for state in found] == [1] * 7 + [0]
    assert all(state.driven for state in found)
    assert found[3].inputs == {"A": 0, "B": 1, "C": 1}


def test_ebufn_4_is_not_driven_with_te_b_high(kit):
    found = {state.name: state for state in holders.states(kit, EBUFN)}

    assert list(found) == ["A=0,TE_B=0", "A=0,TE_B=1", "A=1,TE_B=0", "A=1,TE_B=1"]
    assert [(state.level, state.driven) for state in found.values()] == [(0, True), (None, False), (1, True),
                                                                         (None, False)]


@pytest.mark.parametrize("cell, state, level, message", [
    (NAND3, "A=1,B=1,C=1", 1, "nand3_1 state A=1,B=1,C=1 drives Y low, so it does not hold Y high"),
    (NAND3, "A=0,B=1,C=1", 0, "nand3_1 state A=0,B=1,C=1 drives Y high, so it does not hold Y low"),
    (EBUFN, "A=1,TE_B=0", 0, "ebufn_4 state A=1,TE_B=0 drives Z high, so it does not hold Z low"),
    (NAND3, "A=0,B=1", 1, "nand3_1 has no static input state A=0,B=1"),
    (NAND3, {"A": 0, "C": 1}, 1, "nand3_1: state A=0,C=1 does not give a level to each of the inputs A, B, C"),
    (NAND3, "A=0,B=1,C=1", 2, "nand3_1 state A=0,B=1,C=1: level 2 is neither 0 nor 1"),
], ids=["low state asked high", "high state asked low", "three-state driven high asked low", "unknown state",
        "levels missing", "no such level"])
def test_a_state_that_does_not_hold_the_level_is_refused(kit, cell, state, level, message):
    with pytest.raises(VulpineError, match=message):
        holders.holder(kit, cell, state, level)


def test_a_holding_state_is_taken_by_name_levels_or_state(kit):
    by_name = holders.holder(kit, NAND3, "A=0,B=1,C=1", 1)
    by_levels = holders.holder(kit, NAND3, {"C": 1, "B": 1, "A": 0}, 1)
    by_state = holders.holder(kit, NAND3, holders.states(kit, NAND3)[3], 1)

    assert by_name == by_levels == by_state
    assert (by_name.cell, by_name.state.name, by_name.level, by_name.driven) == (NAND3, "A=0,B=1,C=1", 1, True)


@pytest.mark.parametrize("level", [0, 1], ids=["low", "high"])
def test_a_disabled_state_holds_either_starting_level(kit, level):
    found = holders.holder(kit, EBUFN, "A=1,TE_B=1", level)

    assert (found.level, found.driven, found.state.level) == (level, False, None)


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------
VOLTAGES = [0.0, 1.0, 3.0]
VALUES   = [2.0, 5.0, -1.0]


# By hand: 0.4 lies 0.4 into the first interval, 2 + 0.4 (5 - 2) = 3.2, and
# 2.5 lies 0.75 into the last, 5 + 0.75 (-1 - 5) = 0.5.
@pytest.mark.parametrize("voltage, value", [(0.4, 3.2), (2.5, 0.5), (3.0, -1.0), (1.0, 5.0)],
                         ids=["first interval", "last interval", "last point", "on the grid"])
def test_linear_value_by_hand(voltage, value):
    assert holders.lookup(VALUES, VOLTAGES, voltage) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("voltage, which", [(-1e-9, "-1e-09"), (3.0 + 1e-9, "3.000000001"), (float("nan"), "nan")],
                         ids=["below the axis", "above the axis", "not a number"])
def test_a_point_just_outside_the_table_fails(voltage, which):
    with pytest.raises(VulpineError, match=f"output voltage {which} V lies outside the table's 0 to 3 V"):
        holders.lookup(VALUES, VOLTAGES, voltage)


# ----------------------------------------------------------------------------
# Weakest holder
# ----------------------------------------------------------------------------
AXIS = np.array(tables.axis(VDD))


def table(name, level, knots, currents):
    """A holder whose current runs straight between the knots."""
    current = np.interp(AXIS, knots, currents)
    return holders.Table(name, {}, level, level is not None, AXIS, VDD, current, np.full(AXIS.size, FF))


# Low holders: at 0.4 V the first sinks less (200 uA against 300 uA), and at
# the probe of 0.8 V the second does (390 uA against 400 uA).
STRONG_LOW = table("A=0", 0, [-1.5, 0.0, 0.8, 3.3], [1.5e-3, 0.0, -400 * UA, -500 * UA])
WEAK_LOW   = table("A=1", 0, [-1.5, 0.0, 0.4, 0.8, 3.3], [1e-3, 0.0, -300 * UA, -390 * UA, -900 * UA])

# High holders: at 1.4 V the first sources less, and at the probe of 1.0 V the
# second does (150 uA against 160 uA).
STRONG_HIGH = table("B=0", 1, [-1.5, 1.0, 1.4, 1.8, 3.3], [1e-3, 160 * UA, 50 * UA, 0.0, -1e-3])
WEAK_HIGH   = table("B=1", 1, [-1.5, 1.0, 1.4, 1.8, 3.3], [1e-3, 150 * UA, 80 * UA, 0.0, -1e-3])


def test_probes_lie_eight_tenths_of_a_volt_from_the_held_rail():
    assert holders.probe(0, VDD) == pytest.approx(0.8, rel=0, abs=1e-12)
    assert holders.probe(1, VDD) == pytest.approx(1.0, rel=0, abs=1e-12)
    assert holders.restoring(WEAK_LOW, 0) == pytest.approx(390 * UA, rel=1e-9)
    assert holders.restoring(WEAK_HIGH, 1) == pytest.approx(150 * UA, rel=1e-9)


@pytest.mark.parametrize("level, pair, expected", [
    (0, [STRONG_LOW, WEAK_LOW], "A=1"), (0, [WEAK_LOW, STRONG_LOW], "A=1"),
    (1, [STRONG_HIGH, WEAK_HIGH], "B=1"), (1, [WEAK_HIGH, STRONG_HIGH], "B=1"),
], ids=["low, weak last", "low, weak first", "high, weak last", "high, weak first"])
def test_the_weakest_of_two_states_is_picked_in_either_order(level, pair, expected):
    assert holders.weakest(pair, level).name == expected


def test_weakest_passes_over_disabled_states_and_the_other_level():
    disabled = table("C=1", None, [-1.5, 0.0, 3.3], [1e-3, 0.0, -1e-3])
    found = [disabled, STRONG_HIGH, WEAK_LOW, disabled, STRONG_LOW]

    assert holders.weakest(found, 0) is WEAK_LOW
    assert holders.weakest(found, 1) is STRONG_HIGH
    with pytest.raises(VulpineError, match="no driven state among C=1, A=0 holds the output high"):
        holders.weakest([disabled, STRONG_LOW], 1)


def test_a_tie_takes_the_first_state():
    twin = dataclasses.replace(WEAK_LOW, name="A=2")

    assert holders.weakest([WEAK_LOW, twin], 0) is WEAK_LOW
    assert holders.weakest([twin, WEAK_LOW], 0) is twin


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("share, weaker", [(0.99e-6, "less capacitance"), (1.01e-6, "less current")],
                         ids=["within a millionth", "just past it"])
def test_currents_within_a_millionth_are_one_pull_and_the_least_capacitance_is_weaker(order, share, weaker):
    # The second state restores a share more current but carries half the
    # output capacitance at the probe.
    lighter = dataclasses.replace(WEAK_LOW, name="A=2", current=WEAK_LOW.current * (1 + share),
                                  c_oo=WEAK_LOW.c_oo / 2)
    pair = [WEAK_LOW, lighter][::order]

    found = holders.weakest(pair, 0)
    assert found is (lighter if weaker == "less capacitance" else WEAK_LOW)


# ----------------------------------------------------------------------------
# Holder files
# ----------------------------------------------------------------------------
def holder_data(voltages=None):
    """Holders of a two-input three-state cell, A=0 low, A=1 high and B=1 off, differing at every point."""
    voltages = list(tables.axis(VDD) if voltages is None else voltages)
    values = np.asarray(voltages)
    entries = []
    for number, (a, b) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1)), 1):
        level = None if b else a
        entries.append({"state": {"A": a, "B": b}, "name": f"A={a},B={b}", "level": level, "driven": level is not None,
                        "current": (number * 1e-4 * (VDD * (level or 0) - values)).tolist(),
                        "c_oo": (number * FF * (1 + 0.1 * values)).tolist()})
    return {"cell": "three_state", "corner": "tt", "vdd": VDD, "temp": 25,
            "netlist": "build/extracted/tt/three_state.spice", "netlist_sha256": "ab" * 32, "voltages": voltages,
            "output": "Z", "ports": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Z"], "holders": entries}


def test_holders_read_back(tmp_path):
    path = tmp_path / "cell.holders.json"
    path.write_text(json.dumps(holder_data()))

    found = holders.read(path)

    assert found["voltages"].shape == (97,)
    assert [(table.name, table.level, table.driven) for table in found["holders"]] == [
        ("A=0,B=0", 0, True), ("A=0,B=1", None, False), ("A=1,B=0", 1, True), ("A=1,B=1", None, False)]
    assert found["holders"][2].current_at(0.8) == pytest.approx(3e-4 * (VDD - 0.8), rel=1e-12)
    assert found["holders"][3].c_oo_at(-1.5) == pytest.approx(4 * FF * 0.85, rel=1e-12)


def _moved(number, by):
    voltages = list(tables.axis(VDD))
    voltages[number] += by
    return voltages


def _garbled(change):
    data = holder_data()
    change(data)
    return data


def _holder(number, key, value):
    return _garbled(lambda data: data["holders"][number].__setitem__(key, value))


@pytest.mark.parametrize("data, message", [
    (_garbled(lambda data: data.pop("temp")), "keys differ \\(missing temp, extra none\\)"),
    (_garbled(lambda data: data.update(stages=[])), "keys differ \\(missing none, extra stages\\)"),
    (holder_data(tables.axis(VDD)[1:]), "the axis runs from -1.45 to 3.3 V"),
    (holder_data(_moved(0, 2e-9)), "the axis runs from -1.499999998 to 3.3 V"),
    (holder_data(_moved(-1, -2e-9)), "the axis runs from -1.5 to 3.299999998 V"),
    (holder_data(_moved(40, 2e-9)), "does not rise by 50 mV or less"),
    (_garbled(lambda data: data["holders"][1]["current"].pop()), "holder 2 current has shape \\(96,\\)"),
    (_garbled(lambda data: data["holders"][2]["c_oo"].__setitem__(7, float("nan"))), "holder 3 c_oo holds a value"),
    (_garbled(lambda data: data["holders"][0].pop("c_oo")), "holder 1 does not hold exactly"),
    (_holder(0, "level", None), "holder 1: level None does not fit driven true"),
    (_holder(1, "level", 1), "holder 2: level 1 does not fit driven false"),
    (_holder(0, "level", 0.0), "holder 1: level 0.0 does not fit driven true"),
    (_holder(0, "name", "A=0"), "holder 1: name 'A=0' is not that of its state, A=0,B=0"),
    (_holder(0, "state", {"A": 0, "B": 2}), "holder 1: state is not a map of input pins to 0 or 1"),
    (_holder(0, "state", {"B": 0, "A": 0}), "holder 1: state pins B, A are not input ports in the port order"),
    (_garbled(lambda data: data["holders"].pop(1)), "missing A=0,B=1, 3 holders of 4 states"),
    (_garbled(lambda data: data["holders"].__setitem__(1, data["holders"][0])), "missing A=0,B=1, 4 holders"),
    (_garbled(lambda data: data.update(output="Q")), "output Q is not a port"),
    (_garbled(lambda data: data.update(netlist_sha256="ab")), "netlist_sha256 is not a SHA-256"),
], ids=["missing key", "extra key", "short of ground", "just short of ground", "just short of the supply",
        "step just past", "short table", "not finite", "missing table", "driven without a level",
        "disabled with a level", "level not whole", "wrong name", "garbled level", "pins out of order",
        "missing state", "state twice", "output not a port", "garbled digest"])
def test_garbled_holders_fail(tmp_path, data, message):
    path = tmp_path / "cell.holders.json"
    path.write_text(json.dumps(data))

    with pytest.raises(VulpineError, match=message):
        holders.read(path)


def test_an_axis_within_a_nanovolt_reads(tmp_path):
    path = tmp_path / "cell.holders.json"
    path.write_text(json.dumps(holder_data(_moved(-1, -0.5e-9))))

    assert holders.read(path)["voltages"].size == 97


def test_holders_that_are_not_json_or_missing_fail(tmp_path):
    path = tmp_path / "cell.holders.json"
    path.write_text('{"cell": ')

    with pytest.raises(VulpineError, match="holder tables do not read"):
        holders.read(path)
    with pytest.raises(VulpineError, match="holder tables not found"):
        holders.read(tmp_path / "none.json")


# ----------------------------------------------------------------------------
# Subcircuit text
# ----------------------------------------------------------------------------
def test_the_subcircuit_is_copied_from_its_header_to_its_end():
    ports, text = holders.subcircuit(CASES / "rc_cell.spice", "cap_cell")

    assert ports == tuple(PORTS)
    assert text.splitlines() == [".subckt cap_cell A VGND VNB VPB VPWR Y", "c1 A VGND 5f", "r1 Y VGND 1k", ".ends"]


@pytest.mark.parametrize("text, message", [
    (".subckt cell A Y\nr1 A Y 1k\n", "subcircuit cell has no .ends"),
    (".subckt cell A Y\n.ends\n.subckt cell A Y\n.ends\n", "two subcircuits named cell"),
    (".subckt cell A Y\n.subckt inner B\n.ends\n.ends\n", "cell.spice:2: subcircuit inside cell"),
    (".subckt other A Y\n.ends\n", "no subcircuit cell"),
], ids=["no end", "twice", "nested", "none"])
def test_a_garbled_subcircuit_fails(tmp_path, text, message):
    path = tmp_path / "cell.spice"
    path.write_text(text)

    with pytest.raises(VulpineError, match=message):
        holders.subcircuit(path, "cell")


# ----------------------------------------------------------------------------
# Decks on a resistor and plain capacitors
# ----------------------------------------------------------------------------
def resistor_run(kit, kind, folder):
    """A run of the resistor cell with A high, Y held by 1 kohm to VGND."""
    corner = kit.corner("tt")
    ports, text = holders.subcircuit(CASES / "hold_resistor.spice", "hold_resistor")
    setup = holders.Setup("hold_resistor", "tt", corner.vdd, corner.temp,
                          kits.device_models(kit.models, corner.process), tuple(kit.power), tuple(kit.ground),
                          tables.axis(corner.vdd), ports, "Y", "hold_resistor.spice", text)
    return holders.Run(setup, kind, holders.State((("A", 1),), 0), folder)


@pytest.mark.ngspice
def test_dc_current_of_a_resistor_by_hand(kit, tmp_path):
    run, current, _ = holders.run_batch(resistor_run(kit, "dc", tmp_path / "dc"))

    # 1 V across 1 kohm, which the cell sinks from its output
    assert holders.lookup(current, run.setup.voltages, 1.0) == pytest.approx(-1e-3, rel=PLAIN, abs=0)
    assert current == pytest.approx(-np.asarray(run.setup.voltages) / 1e3, rel=PLAIN, abs=1e-15)


@pytest.mark.ngspice
def test_ac_output_capacitance_of_plain_capacitors_by_hand(kit, tmp_path):
    run, c_oo, _ = holders.run_batch(resistor_run(kit, "ac", tmp_path / "ac"))

    # c1 2 fF to VGND, and c2 3 fF to A, which the deck grounds for small signals
    assert c_oo.shape == (97,)
    assert c_oo == pytest.approx(np.full(97, 5 * FF), rel=1e-6, abs=0)


@pytest.mark.ngspice
def test_a_garbled_or_missing_sweep_output_fails_naming_its_folder(kit, tmp_path):
    for kind, reader in (("dc", holders.read_dc), ("ac", holders.read_ac)):
        run, _, _ = holders.run_batch(resistor_run(kit, kind, tmp_path / kind))

        # Another grid
        other = dataclasses.replace(run, setup=dataclasses.replace(run.setup, voltages=tables.axis(1.6)))
        with pytest.raises(VulpineError, match=f"{run.folder}: 97 values of the .* where the run has 93"):
            reader(other)

        # Another input level
        if kind == "dc":
            low = dataclasses.replace(run, state=holders.State((("A", 0),), 1))
            with pytest.raises(VulpineError, match=f"{run.folder}: input A is 1.8 at point 0, where the run asked for 0"):
                reader(low)

        # Cut short
        data = run.raw.read_bytes()
        run.raw.write_bytes(data[: len(data) // 2])
        with pytest.raises(VulpineError, match=str(run.folder)):
            reader(run)

        # Garbled
        run.raw.write_bytes(b"Title: nothing\nPlotname: nothing\n" + bytes(200))
        with pytest.raises(VulpineError, match=str(run.folder)):
            reader(run)

        # Missing
        run.raw.unlink()
        with pytest.raises(VulpineError, match=f"{run.folder}/{kind}.raw: raw file missing or empty"):
            reader(run)


@pytest.mark.ngspice
def test_a_cell_that_ngspice_cannot_run_fails_naming_its_folder(kit, tmp_path):
    run = resistor_run(kit, "dc", tmp_path / "dc")
    run = dataclasses.replace(run, setup=dataclasses.replace(
        run.setup, subcircuit=run.setup.subcircuit.replace("r1 Y VGND 1k", "X0 Y A VGND VNB no_such_model w=1 l=0.15")))

    with pytest.raises(VulpineError, match=f"{run.folder}: ngspice"):
        holders.run_batch(run)


# ----------------------------------------------------------------------------
# inv_2 holders
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def inv_2(tmp_path_factory, kit):
    """(root, work, holders) of inv_2 at tt, built as the command builds them on two workers."""
    root = tmp_path_factory.mktemp("holders")
    netlist = kits.netlist_path("tt", INV, root)
    netlist.parent.mkdir(parents=True)
    shutil.copy(CASES / "extracted_inv_2.spice", netlist)
    with executors.Pool(2) as pool:
        ((work, path, seconds),) = holders.build(kit, "tt", [INV], root, executor=pool)
    return root, work, holders.read(path)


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
def test_inv_2_held_low_matches_an_operating_point(inv_2, tmp_path):
    root, work, found = inv_2
    setup = work.setup
    vout = 0.8
    ngspice.run(tmp_path, OPERATING_DECK.format(vin=setup.vdd, vout=vout, models=setup.models,
                                                netlist=work.netlist.resolve(), temp=setup.temp, vdd=setup.vdd,
                                                cell=INV))
    operating = ngspice.traces(tmp_path / "op.raw", [], scale="i(vy)")["i(vy)"].real

    (low,) = [table for table in found["holders"] if table.level == 0]
    assert low.name == "A=1"
    assert operating.shape == (1,)
    assert low.current_at(vout) < 0
    assert low.current_at(vout) == pytest.approx(operating[0], rel=OPERATING_POINT, abs=0)


@pytest.mark.ngspice
def test_inv_2_holders_are_written_whole(inv_2):
    root, work, found = inv_2
    data = json.loads(holders.path("tt", INV, root).read_text())

    assert list(data) == list(holders.KEYS)
    assert [list(entry) for entry in data["holders"]] == [list(holders.HOLDER_KEYS)] * 2
    assert data["netlist"] == "build/extracted/tt/sky130_fd_sc_hd__inv_2.spice"
    assert (data["output"], data["ports"], data["vdd"], data["temp"]) == ("Y", PORTS, 1.8, 25)
    assert [(entry["state"], entry["name"], entry["level"], entry["driven"]) for entry in data["holders"]] == \
        [({"A": 0}, "A=0", 1, True), ({"A": 1}, "A=1", 0, True)]
    for table in found["holders"]:
        assert np.all(table.c_oo > 0)
    assert holders.weakest(found["holders"], 1).name == "A=0"


@pytest.mark.ngspice
def test_the_deck_holds_the_cell_itself(inv_2):
    root, work, _ = inv_2
    deck = (work.folder / "A1" / "dc" / "deck.sp").read_text()

    assert "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8" in deck
    assert "C3 A Y 0.08939f" in deck
    assert "extracted_inv_2" not in deck and f".include \"{work.netlist}" not in deck
    assert "vin_a A 0 dc 1.8 ac 0" in deck


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_the_command_prints_each_state_and_the_weakest(tmp_path, capsys, monkeypatch):
    netlist = kits.netlist_path("tt", INV, tmp_path)
    netlist.parent.mkdir(parents=True)
    shutil.copy(CASES / "extracted_inv_2.spice", netlist)
    monkeypatch.setenv("VULPINE_JOBS", "2")

    assert holders.main(["--root", str(tmp_path), "--corner", "tt", INV]) == 0

    printed = [line for line in capsys.readouterr().out.splitlines() if "batches done" not in line]
    assert printed[0].startswith(f"{INV} A=0: holds Y high, +")
    assert " uA at 1 V, " in printed[0] and printed[0].endswith(" s in ngspice")
    assert printed[1].startswith(f"{INV} A=1: holds Y low, -")
    assert printed[2].startswith(f"{INV} weakest low: A=1, +")
    assert printed[3].startswith(f"{INV} weakest high: A=0, +")
    assert printed[4] == f"wrote {holders.path('tt', INV, tmp_path)}"


@pytest.mark.parametrize("cells, message", [
    (["sky130_fd_sc_hd__nand9_1"], "no cell named 'sky130_fd_sc_hd__nand9_1'"),
    ([INV], "sky130_fd_sc_hd__inv_2.spice: extracted netlist not found"),
    ([INV, INV], "cell sky130_fd_sc_hd__inv_2 named twice"),
], ids=["unknown cell", "no netlist", "named twice"])
def test_a_failed_command_ends_in_one_line(tmp_path, capsys, cells, message):
    assert holders.main(["--root", str(tmp_path), "--corner", "tt", *cells]) == 1

    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 1
    assert errors[0].startswith("holders: error: ")
    assert message in errors[0]
