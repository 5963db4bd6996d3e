# ----------------------------------------------------------------------------
# test_arc_kinds.py  three-state and non-unate arcs without ngspice
# ----------------------------------------------------------------------------
import copy
import dataclasses
import re
import types
from pathlib import Path

import numpy as np
import pytest

from vulpine import VulpineError, kit as kits
from vulpine.drivers import characterise, liberty
from vulpine.drivers.characterise import Work, midpoints
from vulpine.drivers.logic import Function
from vulpine.drivers import sweep as sweeps
from vulpine.drivers.sweep import Arc, Point, Setup
from vulpine.solver.measure import FALL, RISE, Thresholds

from conftest import pair, sta_slews

PS, FF = 1e-12, 1e-15

MUX   = "sky130_fd_sc_hd__mux2_1"
EBUF  = "sky130_fd_sc_hd__ebufn_4"
SLEWS = np.array([10, 40, 150]) * PS
LOADS = np.array([1, 4, 20]) * FF

# Side states of the mux select arc
A0_HIGH = (("A0", 1), ("A1", 0))
A1_HIGH = (("A0", 0), ("A1", 1))


@pytest.fixture(scope="module")
def kit():
    return kits.load()


@pytest.fixture(scope="module")
def mux(kit):
    cell = kit.cell(MUX)
    return work_of(kit, cell, characterise.arcs(kit, cell))


@pytest.fixture(scope="module")
def ebuf(kit):
    cell = kit.cell(EBUF)
    return work_of(kit, cell, characterise.arcs(kit, cell))


def work_of(kit, cell, arcs):
    # Only the input names of the setup are read without ngspice.
    return Work(cell, types.SimpleNamespace(inputs=cell.inputs(kit)), arcs, SLEWS, LOADS, None)


def figures(point, scale=1.0):
    """Delay and transition that bilinear interpolation reproduces exactly."""
    delay      = 5 * PS + 0.05 * point.slew + 400 * point.load + 2e13 * point.slew * point.load
    transition = 8 * PS + 0.02 * point.slew + 900 * point.load + 1e13 * point.slew * point.load
    return {"delay": scale * (delay + (1 * PS if point.sense == RISE else 0)), "transition": transition}


def results_of(arc, scale=1.0):
    """Figures of an arc at every grid point and cell centre, on the input edges that it runs."""
    points = (characterise.grid_points(SLEWS, LOADS, arc.inputs)
              + characterise.grid_points(midpoints(SLEWS), midpoints(LOADS), arc.inputs))
    return {arc: {point: figures(point, scale) for point in points}}


def finished(work, scale):
    """A copy of the work with fake results of each arc, scaled by the arc, and its checks."""
    work = dataclasses.replace(work, results={}, checks={})
    for arc in work.arcs:
        work.results |= results_of(arc, scale(arc))
    work.checks = {key: characterise.check_between(group, work.results,
                                                   characterise.tables_of(group, work.results, SLEWS, LOADS), SLEWS, LOADS)
                   for key, group in work.groups().items()}
    return work


def one(arcs, **fields):
    found = [arc for arc in arcs if all(getattr(arc, key) == value for key, value in fields.items())]
    assert len(found) == 1, found
    return found[0]


def made_up(functions, three_state=None, extra=()):
    """A cell outside the kit table, named nokit, on ports of its own."""
    outputs = tuple(functions)
    ports = ("A", *extra, "VGND", "VNB", "VPB", "VPWR", *outputs)
    return kits.Cell("nokit", ports, {pin: Function(text, f"nokit pin {pin}") for pin, text in functions.items()},
                     {pin: Function(text, f"nokit pin {pin}") for pin, text in (three_state or {}).items()})


# ----------------------------------------------------------------------------
# Mux side states
# ----------------------------------------------------------------------------
def senses(arcs, pin):
    return {arc.side: arc.sense for arc in arcs if arc.pin == pin}


def test_mux_data_arcs_are_positive_unate_over_two_side_states(mux):
    assert senses(mux.arcs, "A0") == {(("A1", 0), ("S", 0)): "positive_unate", (("A1", 1), ("S", 0)): "positive_unate"}
    assert senses(mux.arcs, "A1") == {(("A0", 0), ("S", 1)): "positive_unate", (("A0", 1), ("S", 1)): "positive_unate"}


def test_mux_select_arc_changes_sense_with_its_side_state(mux):
    assert senses(mux.arcs, "S") == {A0_HIGH: "negative_unate", A1_HIGH: "positive_unate"}
    assert {arc.kind for arc in mux.arcs} == {"combinational"}


def test_mux_groups_split_the_select_pin_by_state(mux):
    groups = mux.groups()

    assert set(groups) == {("A0", "X", "combinational", None), ("A1", "X", "combinational", None),
                           ("S", "X", "combinational", A0_HIGH), ("S", "X", "combinational", A1_HIGH)}
    assert [arc.side for arc in groups[("A0", "X", "combinational", None)]] == [(("A1", 0), ("S", 0)), (("A1", 1), ("S", 0))]
    assert [arc.side for arc in groups[("S", "X", "combinational", A0_HIGH)]] == [A0_HIGH]
    assert [arc.side for arc in groups[("S", "X", "combinational", A1_HIGH)]] == [A1_HIGH]


@pytest.mark.parametrize("side, condition, sdf", [
    (A0_HIGH, "A0&!A1", "A0 == 1'b1 && A1 == 1'b0"),
    (A1_HIGH, "!A0&A1", "A0 == 1'b0 && A1 == 1'b1"),
])
def test_when_of_a_side_state(side, condition, sdf):
    assert characterise.when(side) == (condition, sdf)


# ----------------------------------------------------------------------------
# Non-unate arc written with both senses
# ----------------------------------------------------------------------------
@pytest.fixture
def mux_library(kit, mux, tmp_path):
    work = finished(mux, lambda arc: 1.5 if arc.side == A1_HIGH else 1.0)
    capacitances = {pin: {slew: (1.6 * FF, 1.7 * FF) for slew in SLEWS} for pin in ("A0", "A1", "S")}
    view, summary = characterise.view(kit, work, capacitances)
    corner = kit.corner("tt")
    path = liberty.write(tmp_path / "mux.lib", "test_lib", corner, Thresholds(),
                         {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}, [view])
    return liberty.cell_view(liberty.read(path), MUX, path), summary


def test_select_arc_is_written_as_one_timing_group_for_each_sense(mux_library):
    view, _ = mux_library
    timings = {timing.sense: timing for timing in view.outputs[0].timings if timing.related == "S"}

    assert len([timing for timing in view.outputs[0].timings if timing.related == "S"]) == 2
    assert (timings["negative_unate"].when, timings["negative_unate"].sdf_cond) == ("A0&!A1", "A0 == 1'b1 && A1 == 1'b0")
    assert (timings["positive_unate"].when, timings["positive_unate"].sdf_cond) == ("!A0&A1", "A0 == 1'b0 && A1 == 1'b1")
    assert {timing.kind for timing in timings.values()} == {"combinational"}


def test_select_timing_groups_hold_the_tables_of_their_own_state(mux_library):
    view, _ = mux_library
    timings = {timing.sense: timing for timing in view.outputs[0].timings if timing.related == "S"}
    falling = figures(Point(float(SLEWS[2]), float(LOADS[1]), FALL))["delay"]
    rising  = figures(Point(float(SLEWS[2]), float(LOADS[1]), RISE), 1.5)["delay"]

    # The negative-unate group's output rises on a falling select.
    assert timings["negative_unate"].tables["cell_rise"].values[2, 1] == pytest.approx(falling, rel=1e-6, abs=0)
    assert timings["positive_unate"].tables["cell_rise"].values[2, 1] == pytest.approx(rising, rel=1e-6, abs=0)
    assert set(timings["negative_unate"].tables) == set(liberty.TABLES)
    assert set(timings["positive_unate"].tables) == set(liberty.TABLES)


def test_data_arcs_keep_one_timing_group_without_a_condition(mux_library):
    view, summary = mux_library
    data = [timing for timing in view.outputs[0].timings if timing.related in ("A0", "A1")]

    assert [(timing.related, timing.sense, timing.when, timing.sdf_cond) for timing in data] == \
           [("A0", "positive_unate", None, None), ("A1", "positive_unate", None, None)]
    assert set(summary["side_states"]) == {"A0->X", "A1->X"}


# ----------------------------------------------------------------------------
# Three-state buffer arcs
# ----------------------------------------------------------------------------
def test_ebufn_data_arc_runs_with_the_output_enabled(ebuf):
    combinational = [arc for arc in ebuf.arcs if arc.kind == "combinational"]

    assert [(arc.pin, arc.output, arc.side, arc.sense) for arc in combinational] == \
           [("A", "Z", (("TE_B", 0),), "positive_unate")]


def test_ebufn_enable_and_disable_arcs_for_each_driven_level(ebuf):
    found = {(arc.kind, arc.side, arc.level): arc.sense for arc in ebuf.arcs if arc.pin == "TE_B"}

    assert found == {("three_state_enable",  (("A", 0),), 0): "negative_unate",
                     ("three_state_enable",  (("A", 1),), 1): "negative_unate",
                     ("three_state_disable", (("A", 0),), 0): "positive_unate",
                     ("three_state_disable", (("A", 1),), 1): "positive_unate"}
    assert {arc.output for arc in ebuf.arcs} == {"Z"}


@pytest.mark.parametrize("level", [0, 1])
def test_ebufn_enable_starts_from_the_other_data_level(ebuf, level):
    enable = one(ebuf.arcs, kind="three_state_enable", level=level)
    disable = one(ebuf.arcs, kind="three_state_disable", level=level)

    assert enable.before == (("A", 1 - level),)
    assert disable.before == ()
    assert enable.lead == pytest.approx(sweeps.DELAY + sweeps.HANDOFF, rel=1e-12, abs=0)
    assert disable.lead == sweeps.DELAY


def ebufn_deck(ebuf, kind, level, load=5 * FF, own=None):
    setup = Setup(EBUF, ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), ("A", "TE_B"), ("Z",), ("VPWR", "VPB"),
                  ("VGND", "VNB"), "tt", "tt", 1.8, 25.0, str(kits.load().models), "netlist.spice", Thresholds(), 1e5)
    arc = one(ebuf.arcs, kind=kind, level=level)
    batch = sweeps.Batch(setup, arc, None, [Point(100 * PS, load, arc.inputs[0])], [3e-9], own=own)
    return sweeps.deck(batch)


def run_load(text):
    (found,) = re.findall(r"^cload Z 0 (\S+)$", text, re.M)
    return found


def test_a_pin_capacitance_of_8_ff_takes_exactly_8_ff_off_the_run_load(ebuf):
    plain = run_load(ebufn_deck(ebuf, "combinational", None, 20 * FF))
    held = run_load(ebufn_deck(ebuf, "combinational", None, 20 * FF, {RISE: 8 * FF, FALL: 8 * FF}))

    assert (plain, held) == ("2.000000e-14", "1.200000e-14")


@pytest.mark.parametrize("kind, level, load", [
    ("three_state_enable",  1, "1.200000e-14"),
    ("three_state_enable",  0, "1.100000e-14"),
    ("three_state_disable", 0, "1.200000e-14"),
    ("three_state_disable", 1, "1.100000e-14"),
])
def test_each_output_edge_takes_off_its_own_capacitance(ebuf, kind, level, load):
    assert run_load(ebufn_deck(ebuf, kind, level, 20 * FF, {RISE: 8 * FF, FALL: 9 * FF})) == load


@pytest.mark.parametrize("load, refused", [(7.999 * FF, True), (8 * FF, True), (8.001 * FF, False)])
def test_a_table_load_not_above_the_pin_capacitance_is_refused_naming_the_pin(ebuf, load, refused):
    own = {RISE: 8 * FF, FALL: 8 * FF}
    if refused:
        with pytest.raises(VulpineError, match="pin Z: a table load of .* does not lie above the pin's own capacitance"):
            ebufn_deck(ebuf, "combinational", None, load, own)
    else:
        assert run_load(ebufn_deck(ebuf, "combinational", None, load, own)) == "1.000000e-18"


def test_enable_deck_holds_the_output_at_the_other_rail_until_just_before_the_edge(ebuf):
    text = ebufn_deck(ebuf, "three_state_enable", 1)

    # A moves from 0 to its level within the first 10 ps; the hold lets go at
    # 0.91 ns, and TE_B starts to fall at 1.01 ns.
    assert "va A 0 pwl(0 0 1e-11 {vdd})" in text
    assert ".ic v(Z)=0" in text
    assert "vpull pull 0 0" in text
    assert "vhold hold 0 pwl(0 1 9.1e-10 1 9.2e-10 0)" in text
    assert "vin TE_B 0 pwl(0.000000000e+00 1.8 1.010000000e-09 1.8 1.020416667e-09 1.6875 " in text


def test_disable_deck_pulls_a_driven_low_output_towards_the_supply(ebuf):
    text = ebufn_deck(ebuf, "three_state_disable", 0)

    assert "va A 0 0" in text
    assert "rpull Z pull 10000" in text
    assert "vpull pull 0 {vdd}" in text
    assert ".ic" not in text
    assert "vin TE_B 0 pwl(0.000000000e+00 0 1.000000000e-11 0 2.041666667e-11 0.1125 " in text


@pytest.mark.parametrize("kind, level, edges", [
    ("three_state_enable",  1, ((FALL, RISE),)),
    ("three_state_enable",  0, ((FALL, FALL),)),
    ("three_state_disable", 0, ((RISE, RISE),)),
    ("three_state_disable", 1, ((RISE, FALL),)),
])
def test_ebufn_three_state_arc_runs_one_edge(ebuf, kind, level, edges):
    arc = one(ebuf.arcs, kind=kind, level=level)

    assert arc.edges == edges
    assert arc.inputs == (edges[0][0],)
    assert arc.output_sense(edges[0][0]) == edges[0][1]


def test_ebufn_groups_are_one_for_each_kind(ebuf):
    assert {key: len(group) for key, group in ebuf.groups().items()} == {
        ("A",    "Z", "combinational",       None): 1,
        ("TE_B", "Z", "three_state_enable",  None): 2,
        ("TE_B", "Z", "three_state_disable", None): 2}


def test_ebufn_output_is_off_whenever_te_b_is_high(kit, ebuf):
    assert characterise.off_states(ebuf.cell, "Z", ebuf.setup.inputs) == [(("A", 0), ("TE_B", 1)), (("A", 1), ("TE_B", 1))]


def test_output_never_turned_off_fails_naming_the_cell(kit):
    cell = made_up({"Z": "A"}, {"Z": "B & !B"}, extra=("B",))

    with pytest.raises(VulpineError, match="nokit: no input levels turn Z off"):
        characterise.off_states(cell, "Z", cell.inputs(kit))


# ----------------------------------------------------------------------------
# Cells that cannot be characterised
# ----------------------------------------------------------------------------
def test_function_reading_a_pin_the_subcircuit_lacks_fails_naming_the_cell(kit):
    table = copy.deepcopy(kit.table)
    table["cell"]["sky130_fd_sc_hd__inv_2"]["function"] = {"Y": "!Q"}
    spoiled = dataclasses.replace(kit, table=table)

    with pytest.raises(VulpineError, match="sky130_fd_sc_hd__inv_2 pin Y reads Q, which are not inputs"):
        spoiled.cell("sky130_fd_sc_hd__inv_2")


def test_output_that_ignores_its_input_fails_naming_the_cell(kit):
    with pytest.raises(VulpineError, match=re.escape("nokit: Y = A | !A does not depend on A")):
        characterise.arcs(kit, made_up({"Y": "A | !A"}))


def test_three_state_output_enabled_only_while_its_input_is_low_fails_naming_the_cell(kit):
    with pytest.raises(VulpineError, match="nokit: no levels of the other inputs keep Z enabled while A switches it"):
        characterise.arcs(kit, made_up({"Z": "A"}, {"Z": "A"}))


def test_three_state_output_that_another_input_keeps_enabled_is_characterised(kit):
    arcs = characterise.arcs(kit, made_up({"Z": "A"}, {"Z": "A & B"}, extra=("B",)))

    # A both drives Z and, while B is high, turns it off from a driven 0.
    assert [(arc.pin, arc.kind, arc.side, arc.sense, arc.level) for arc in arcs] == [
        ("A", "combinational",       (("B", 0),), "positive_unate", None),
        ("A", "three_state_enable",  (("B", 1),), "negative_unate", 0),
        ("A", "three_state_disable", (("B", 1),), "positive_unate", 0),
        ("B", "three_state_enable",  (("A", 1),), "negative_unate", 1),
        ("B", "three_state_disable", (("A", 1),), "positive_unate", 1)]


def test_enable_whose_edge_turns_with_a_side_state_fails_naming_the_cell(kit):
    with pytest.raises(VulpineError, match="nokit: TE_B enables Z on a rising edge under some side states"):
        characterise.arcs(kit, made_up({"Z": "A"}, {"Z": "TE_B ^ C"}, extra=("TE_B", "C")))


def test_cell_missing_from_the_kit_table_fails(kit):
    with pytest.raises(VulpineError, match="no cell named 'nokit'"):
        kit.cell("nokit")


# ----------------------------------------------------------------------------
# Slowest state over an enable group
# ----------------------------------------------------------------------------
def enable_group(ebuf):
    return ebuf.groups()[("TE_B", "Z", "three_state_enable", None)]


@pytest.mark.parametrize("order", [1, -1])
def test_enable_tables_take_each_edge_from_the_arc_that_drives_it(ebuf, order):
    group = enable_group(ebuf)[::order]
    results = {}
    for arc in group:
        results |= results_of(arc, 2.0 if arc.level else 1.0)

    tables = characterise.tables_of(group, results, SLEWS, LOADS)
    rising = characterise.entry(group, results, SLEWS[1], LOADS[2], RISE)
    falling = characterise.entry(group, results, SLEWS[1], LOADS[2], FALL)

    assert rising == ((("A", 1),), figures(Point(float(SLEWS[1]), float(LOADS[2]), FALL), 2.0))
    assert falling == ((("A", 0),), figures(Point(float(SLEWS[1]), float(LOADS[2]), FALL), 1.0))
    assert tables["cell_rise"].values[1, 2] == pytest.approx(rising[1]["delay"], rel=1e-12, abs=0)
    assert tables["cell_fall"].values[1, 2] == pytest.approx(falling[1]["delay"], rel=1e-12, abs=0)


# Two made-up enable arcs that both drive the output high
RISING_ENABLES = [Arc("nokit", "TE_B", "Z", (("A", 1), ("C", level)), "negative_unate", "three_state_enable", 1)
                  for level in (0, 1)]


@pytest.mark.parametrize("order", [1, -1])
def test_entry_picks_the_slower_of_two_states_that_drive_one_edge_in_either_order(order):
    group = RISING_ENABLES[::order]
    results = results_of(RISING_ENABLES[0], 1.0) | results_of(RISING_ENABLES[1], 1.3)

    state, found = characterise.entry(group, results, SLEWS[0], LOADS[0], RISE)

    assert state == (("A", 1), ("C", 1))
    assert found == figures(Point(float(SLEWS[0]), float(LOADS[0]), FALL), 1.3)


def test_entry_without_a_state_that_drives_the_edge_fails():
    with pytest.raises(VulpineError, match="no side state drives a falling output"):
        characterise.entry(RISING_ENABLES, results_of(RISING_ENABLES[0]), SLEWS[0], LOADS[0], FALL)


def test_entry_without_a_run_at_the_point_fails():
    results = results_of(RISING_ENABLES[0]) | {RISING_ENABLES[1]: {}}

    with pytest.raises(VulpineError, match=re.escape("nokit:TE_B->Z three_state_enable[A=1,C=1]: no run at slew")):
        characterise.entry(RISING_ENABLES, results, SLEWS[0], LOADS[0], RISE)


def crossing_delay(arc, point):
    """State C=0 grows faster with slew and load, so each state is slowest somewhere on the grid."""
    slew_ps, load_ff = point.slew / PS, point.load / FF
    if dict(arc.side)["C"] == 0:
        return (20 + 0.1 * slew_ps + load_ff) * PS
    return (26.2 + 0.5 * load_ff) * PS


@pytest.mark.parametrize("order, rows", [
    ( 1, {"cell_rise": ["332", "332", "222"], "cell_fall": ["110", "110", "000"],
          "rise_transition": ["222"] * 3, "fall_transition": ["000"] * 3}),
    (-1, {"cell_rise": ["001", "001", "111"], "cell_fall": ["223", "223", "333"],
          "rise_transition": ["000"] * 3, "fall_transition": ["222"] * 3}),
], ids=["states in order", "states reversed"])
def test_slowest_states_name_the_slower_state_at_each_entry(order, rows):
    group = [Arc("nokit", "TE_B", "Z", (("A", level), ("C", side)), "negative_unate", "three_state_enable", level)
             for level in (0, 1) for side in (0, 1)][::order]
    results = {}
    for arc in group:
        points = characterise.grid_points(SLEWS, LOADS, arc.inputs)
        results[arc] = {point: {"delay": crossing_delay(arc, point), "transition": 10 * PS} for point in points}

    # C=0 against C=1 in ps: 22/26.7, 25/28.2, 41/36.2 at 10 ps; 25/26.7, 28/28.2, 44/36.2 at 40 ps;
    # 36/26.7, 39/28.2, 55/36.2 at 150 ps.
    assert characterise.slowest_states(group, results, SLEWS, LOADS) == rows


def test_slowest_states_of_the_ebufn_enable_group(ebuf):
    group = enable_group(ebuf)
    results = {}
    for arc in group:
        results |= results_of(arc)

    assert characterise.slowest_states(group, results, SLEWS, LOADS) == {
        "cell_rise": ["111"] * 3, "cell_fall": ["000"] * 3, "rise_transition": ["111"] * 3, "fall_transition": ["000"] * 3}


# ----------------------------------------------------------------------------
# Disable groups state delays only
# ----------------------------------------------------------------------------
def disable_group(ebuf):
    return ebuf.groups()[("TE_B", "Z", "three_state_disable", None)]


def test_disable_tables_take_each_table_from_its_driven_level(ebuf):
    group = disable_group(ebuf)
    results = {}
    for arc in group:
        results |= results_of(arc, 3.0 if arc.level else 1.0)

    tables = characterise.tables_of(group, results, SLEWS, LOADS)
    checks = characterise.check_between(group, results, tables, SLEWS, LOADS)
    corner = Point(float(SLEWS[2]), float(LOADS[0]), RISE)

    assert set(tables) == {"cell_rise", "cell_fall"}
    assert tables["cell_rise"].values[2, 0] == pytest.approx(figures(corner, 1.0)["delay"], rel=1e-12, abs=0)
    assert tables["cell_fall"].values[2, 0] == pytest.approx(figures(corner, 3.0)["delay"], rel=1e-12, abs=0)
    assert sorted({check["table"] for check in checks}) == ["cell_fall", "cell_rise"]
    assert len(checks) == 2 * 2 * 2
    assert [check["stated"] for check in checks] == pytest.approx([check["measured"] for check in checks], rel=1e-9, abs=0)


# ----------------------------------------------------------------------------
# An index for each input pin and output
# ----------------------------------------------------------------------------
def bent(point):
    """Figures whose delay grows with the square of the slew, so that bilinear tables miss between points."""
    return figures(point) | {"delay": figures(point)["delay"] + point.slew ** 2 / (20 * PS)}


def swept_by(shapes):
    def sweep(requests, run_all, workers=1, title=None):
        return [{point: shapes[request.arc.pin](point) for point in request.points} for request in requests]
    return sweep


@pytest.mark.parametrize("shapes", [{"A": figures, "B": bent}, {"A": bent, "B": figures}], ids=["B bent", "A bent"])
def test_each_input_pin_is_refined_on_its_own_index(kit, monkeypatch, shapes):
    cell = kit.cell("sky130_fd_sc_hd__nand2_1")
    work = dataclasses.replace(work_of(kit, cell, characterise.arcs(kit, cell)), folder=Path("unused"))
    work.expected = dict.fromkeys(work.arcs)
    monkeypatch.setattr(characterise, "sweep", swept_by(shapes))

    characterise.run_rounds([work], None)

    straight, curved = sorted(("A", "B"), key=lambda pin: shapes[pin] is bent)
    assert work.done
    assert work.index((straight, "Y"))[0] == pytest.approx(SLEWS, rel=1e-12, abs=0)
    assert work.index((straight, "Y"))[1] == pytest.approx(LOADS, rel=1e-12, abs=0)
    assert len(work.index((curved, "Y"))[0]) > len(SLEWS)
    assert work.rounds[(straight, "Y")] == 1 and work.rounds[(curved, "Y")] > 1


def test_when_groups_of_one_pin_share_its_index(mux):
    groups = [key for key in mux.groups() if key[0] == "S"]

    assert len(groups) == 2
    assert {key[:2] for key in groups} == {("S", "X")}
    assert mux.keys() == [("A0", "X"), ("S", "X"), ("A1", "X")]


def test_enable_and_disable_groups_share_their_pin_index(ebuf):
    assert {key[:2] for key in ebuf.groups() if key[0] == "TE_B"} == {("TE_B", "Z")}
    assert ebuf.keys() == [("A", "Z"), ("TE_B", "Z")]


# ----------------------------------------------------------------------------
# Expected figures
# ----------------------------------------------------------------------------
def corner_figures(senses, offset, slews=SLEWS, loads=LOADS):
    return {point: {"delay": offset + point.slew / 2 + 1000 * point.load * (1 if point.sense == RISE else 2),
                    "transition": 5 * PS + point.slew / 3 + 3000 * point.load}
            for point in characterise.index_corners(slews, loads, senses)}


def test_expectation_of_one_sense_has_no_other():
    enable = characterise.expectation(SLEWS, LOADS, corner_figures((FALL,), 10 * PS), (FALL,))

    with pytest.raises(VulpineError, match="no expected delay for input sense 1"):
        enable.at(Point(float(SLEWS[0]), float(LOADS[0]), RISE))


# ----------------------------------------------------------------------------
# Pin capacitance runs
# ----------------------------------------------------------------------------
def test_pin_states_of_ebufn(ebuf):
    assert characterise.pin_states(ebuf) == [
        ("A",    (("TE_B", 0),)),
        ("TE_B", (("A", 0),)),
        ("TE_B", (("A", 1),)),
        ("Z",    (("A", 0), ("TE_B", 1))),
        ("Z",    (("A", 1), ("TE_B", 1)))]


def test_pin_states_of_the_mux_name_each_side_state_once(mux):
    assert characterise.pin_states(mux) == [
        ("A0", (("A1", 0), ("S", 0))), ("A0", (("A1", 1), ("S", 0))),
        ("S", A1_HIGH), ("S", A0_HIGH),
        ("A1", (("A0", 0), ("S", 1))), ("A1", (("A0", 1), ("S", 1)))]


def test_own_capacitance_moves_the_load_index_by_the_larger_edge(ebuf):
    work = dataclasses.replace(ebuf, own={}, loads=LOADS)
    characterise.hold_own_capacitance(work, {"Z": {SLEWS[0]: (9.0 * FF, 9.5 * FF), SLEWS[1]: (9.6 * FF, 10.4 * FF),
                                                   SLEWS[2]: (9.9 * FF, 10.8 * FF)}})

    assert work.own == {"Z": {RISE: 9.6 * FF, FALL: 10.4 * FF}}
    assert work.loads == pytest.approx(np.asarray(LOADS) + 10.4 * FF, rel=1e-12, abs=0)


def test_cell_without_a_three_state_output_keeps_its_loads(mux):
    work = dataclasses.replace(mux, own={}, loads=LOADS)
    characterise.hold_own_capacitance(work, {})

    assert work.own == {}
    assert work.loads == pytest.approx(LOADS, rel=1e-12, abs=0)


def test_ebufn_view_states_its_three_state_output(kit, ebuf, tmp_path):
    work = finished(ebuf, lambda arc: 2.0 if arc.level else 1.0)
    capacitances = {"A":    {slew: (1.6 * FF, 1.7 * FF) for slew in SLEWS},
                    "TE_B": {slew: (2.6 * FF, 2.7 * FF) for slew in SLEWS},
                    "Z":    {SLEWS[0]: (4.0 * FF, 4.5 * FF), SLEWS[1]: (4.1 * FF, 4.4 * FF), SLEWS[2]: (4.3 * FF, 4.2 * FF)}}
    work.own = {"Z": {RISE: 4.1 * FF, FALL: 4.4 * FF}}

    view, summary = characterise.view(kit, work, capacitances)
    path = liberty.write(tmp_path / "ebufn.lib", "test_lib", kit.corner("tt"), Thresholds(),
                         {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}, [view])
    output = liberty.cell_view(liberty.read(path), EBUF, path).outputs[0]

    assert output.three_state == "TE_B"
    assert (output.rise, output.fall) == pytest.approx((4.1 * FF, 4.4 * FF), rel=1e-6, abs=0)
    assert [(timing.related, timing.kind, timing.sense, sorted(timing.tables)) for timing in output.timings] == [
        ("A",    "combinational",       "positive_unate", sorted(liberty.TABLES)),
        ("TE_B", "three_state_enable",  "negative_unate", sorted(liberty.TABLES)),
        ("TE_B", "three_state_disable", "positive_unate", ["cell_fall", "cell_rise"])]
    assert summary["side_states"] == {
        "TE_B->Z three_state_enable":  {"states": ["A=0", "A=1"], "slowest": {"cell_rise": ["111"] * 3, "cell_fall": ["000"] * 3,
                                                                            "rise_transition": ["111"] * 3,
                                                                            "fall_transition": ["000"] * 3}},
        "TE_B->Z three_state_disable": {"states": ["A=0", "A=1"], "slowest": {"cell_rise": ["000"] * 3,
                                                                            "cell_fall": ["111"] * 3}}}
    assert set(summary["pin_capacitance_pf"]) == {"A", "TE_B", "Z"}
    assert summary["load_index_holds_pf"] == {"Z": pytest.approx([0.0041, 0.0044], rel=1e-12, abs=0)}
    assert summary["meets_bound"]


PAIR = pair("sky130_fd_sc_hd__ebufn_4")


def test_path_through_the_written_ebufn_carries_its_data_arc_slew(kit, ebuf, tmp_path):
    work = finished(ebuf, lambda arc: 2.0 if arc.level else 1.0)
    capacitances = {pin: {slew: (2.0 * FF, 2.0 * FF) for slew in SLEWS} for pin in ("A", "TE_B", "Z")}
    work.own = {"Z": {RISE: 4.1 * FF, FALL: 4.4 * FF}}
    view, _ = characterise.view(kit, work, capacitances)
    data = view.outputs[0].timings[0]
    inverter = liberty.CellView("test_inv", 5.0, [liberty.InputPin("A", 1.6 * FF, 1.7 * FF, float(SLEWS[-1]))],
                                [liberty.OutputPin("Y", "!A", float(LOADS[-1]), [dataclasses.replace(data, sense="negative_unate")])])
    path = liberty.write(tmp_path / "pair.lib", "test_lib", kit.corner("tt"), Thresholds(),
                         {"VPWR": 1.8, "VPB": 1.8, "VGND": 0.0, "VNB": 0.0}, [view, inverter])

    found, disabled = sta_slews(tmp_path / "sta", path, PAIR, "pair", "next/A")

    # 9 fF set on the net, Z's own 4.1 fF rising and the inverter's 1.6 fF
    expected = figures(Point(40 * PS, (9 + 4.1 + 1.6) * FF, RISE))["transition"]
    print(f"rising slew at next/A {found['rise'][0] / PS:.3f} to {found['rise'][1] / PS:.3f} ps, data arc {expected / PS:.3f} ps")
    assert disabled == 1
    assert found["rise"] == pytest.approx((expected, expected), rel=0, abs=1e-3 * PS)


# ----------------------------------------------------------------------------
# Bad arcs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("arc, message", [
    (Arc("nokit", "TE_B", "Z", (), "negative_unate", "three_state_hold", 1),    "arc kind 'three_state_hold' is not known"),
    (Arc("nokit", "TE_B", "Z", (), "negative_unate", "three_state_enable"),     "needs the level that its output drives"),
    (Arc("nokit", "TE_B", "Z", (), "positive_unate", "three_state_disable", 2), "needs the level that its output drives"),
    (Arc("nokit", "S",    "X", (), "non_unate"),                                "positive or negative unate, not non_unate"),
    (Arc("nokit", "A", "Y", (), "positive_unate", "sequential"),                "arc kind 'sequential' is not known"),
], ids=["unknown kind", "enable without level", "disable at level 2", "non-unate", "unknown kind without level"])
def test_edges_of_a_bad_arc_fail(arc, message):
    with pytest.raises(VulpineError, match=message):
        arc.edges


def test_output_sense_of_an_edge_the_arc_does_not_run_fails():
    arc = Arc("nokit", "TE_B", "Z", (("A", 1),), "negative_unate", "three_state_enable", 1)

    with pytest.raises(VulpineError, match=re.escape("nokit:TE_B->Z three_state_enable[A=1]: runs no rising input edge")):
        arc.output_sense(RISE)
