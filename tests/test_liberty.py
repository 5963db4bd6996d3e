# ----------------------------------------------------------------------------
# test_liberty.py  Liberty writing, reading, units and indices
# ----------------------------------------------------------------------------
import types

import numpy as np
import pytest

from vulpine import VulpineError, kit
from vulpine.drivers import liberty
from vulpine.solver.measure import Thresholds

PS, FF = 1e-12, 1e-15

CORNER   = types.SimpleNamespace(name="tt", process="tt", vdd=1.8, temp=25, kit_corner="tt_025C_1v80")
SUPPLIES = {"VPWR": 1.8, "VGND": 0.0}
SLEWS    = np.array([10, 100, 1500]) * PS
LOADS    = np.array([0.5, 5, 50]) * FF
VALUES   = {"cell_rise":       np.array([[12, 30, 180], [20, 41, 190], [ 90, 110, 260]]) * PS,
            "rise_transition": np.array([[15, 60, 400], [25, 66, 410], [140, 150, 450]]) * PS,
            "cell_fall":       np.array([[ 9, 22, 140], [17, 33, 150], [ 70,  95, 220]]) * PS,
            "fall_transition": np.array([[11, 45, 300], [21, 50, 310], [110, 120, 340]]) * PS}


def one_cell():
    tables = {kind: liberty.Table(SLEWS, LOADS, values) for kind, values in VALUES.items()}
    output = liberty.OutputPin("Y", "!A", 50 * FF, [liberty.Timing("A", "negative_unate", tables)])
    pin = liberty.InputPin("A", 2.1 * FF, 2.3 * FF, 1500 * PS)
    return liberty.CellView("test_inv", 3.7536, [pin], [output])


@pytest.fixture
def written(tmp_path):
    return liberty.write(tmp_path / "lib" / "test.lib", "test_lib", CORNER, Thresholds(), SUPPLIES, [one_cell()])


@pytest.fixture(scope="module")
def kit_library():
    path = kit.load().liberty("tt")
    return liberty.read(path), path


def garbled(tmp_path, text):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    return path


# Writing and reading back
def test_write_leaves_one_whole_file(written, tmp_path):
    assert [path.relative_to(tmp_path).as_posix() for path in sorted(tmp_path.rglob("*"))] == ["lib", "lib/test.lib"]
    assert written.read_text().rstrip().endswith("}")


@pytest.mark.parametrize("kind", VALUES)
def test_tables_read_back_in_nanoseconds_and_picofarads(written, kind):
    timing = liberty.read(written).find("cell", "test_inv").find("pin", "Y").find("timing")
    table = timing.find(kind)

    assert table.numbers("index_1") == pytest.approx([0.01, 0.1, 1.5], rel=1e-6, abs=0)
    assert table.numbers("index_2") == pytest.approx([0.0005, 0.005, 0.05], rel=1e-6, abs=0)
    assert table.numbers("values") == pytest.approx((VALUES[kind] / 1e-9).ravel(), rel=1e-6, abs=0)


def test_cell_and_pins_read_back(written):
    cell = liberty.read(written).find("cell", "test_inv")
    pin_a, pin_y = cell.find("pin", "A"), cell.find("pin", "Y")
    timing = pin_y.find("timing")

    assert float(cell.attributes["area"])              == pytest.approx(3.7536, rel=1e-6, abs=0)
    assert float(pin_a.attributes["capacitance"])      == pytest.approx(0.0022, rel=1e-6, abs=0)
    assert float(pin_a.attributes["rise_capacitance"]) == pytest.approx(0.0021, rel=1e-6, abs=0)
    assert float(pin_a.attributes["fall_capacitance"]) == pytest.approx(0.0023, rel=1e-6, abs=0)
    assert float(pin_a.attributes["max_transition"])   == pytest.approx(1.5, rel=1e-6, abs=0)
    assert not [key for key in pin_a.complex if key.endswith("capacitance_range")]
    assert float(pin_y.attributes["max_capacitance"])  == pytest.approx(0.05, rel=1e-6, abs=0)
    assert pin_y.attributes["function"]                == "!A"
    assert timing.attributes["timing_sense"]           == "negative_unate"
    assert timing.attributes["related_pin"]            == "A"


def test_library_attributes_read_back(written):
    library = liberty.read(written)

    assert library.name                                               == "test_lib"
    assert library.find("operating_conditions").name                  == "tt_025C_1v80"
    assert float(library.attributes["nom_voltage"])                   == pytest.approx(1.8, rel=1e-6, abs=0)
    assert float(library.attributes["slew_upper_threshold_pct_rise"]) == pytest.approx(80, rel=1e-6, abs=0)


def test_index_points_of_the_written_library_come_back_in_seconds_and_farads(written):
    slews, loads = liberty.index_points(liberty.read(written), "test_inv", written)

    assert slews == pytest.approx(SLEWS, rel=1e-6, abs=0)
    assert loads == pytest.approx(LOADS, rel=1e-6, abs=0)



def test_each_table_names_a_template_of_its_own_size(tmp_path):
    wide = np.array([10, 40, 100, 400, 1500]) * PS
    tables = {kind: liberty.Table(SLEWS, LOADS, values) for kind, values in VALUES.items()}
    refined = {kind: liberty.Table(wide, LOADS[:2], np.add.outer(wide, 1000 * LOADS[:2]) + (number + 1) * PS)
               for number, kind in enumerate(VALUES)}
    output = liberty.OutputPin("Y", "!(A&B)", 50 * FF, [liberty.Timing("A", "negative_unate", tables),
                                                        liberty.Timing("B", "negative_unate", refined)])
    pins = [liberty.InputPin(name, 2.1 * FF, 2.3 * FF, 1500 * PS) for name in ("A", "B")]
    path = liberty.write(tmp_path / "sizes.lib", "test_lib", CORNER, Thresholds(), SUPPLIES,
                         [liberty.CellView("test_nand2", 3.75, pins, [output])])
    library = liberty.read(path)

    templates = {group.name: (len(group.numbers("index_1")), len(group.numbers("index_2")))
                 for group in library.all("lu_table_template")}
    assert templates == {"delay_3x3": (3, 3), "delay_5x2": (5, 2)}
    for timing in library.find("cell", "test_nand2").find("pin", "Y").all("timing"):
        for table in timing.groups:
            size = (len(table.numbers("index_1")), len(table.numbers("index_2")))
            assert templates[table.name] == size


def test_index_points_follow_a_load_by_slew_template(written):
    text = written.read_text().replace("variable_1 : input_net_transition;", "variable_1 : SWAP;")
    text = text.replace("variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;")
    written.write_text(text.replace("variable_1 : SWAP;", "variable_1 : total_output_net_capacitance;"))
    slews, loads = liberty.index_points(liberty.read(written), "test_inv", written)

    # The swapped template makes index_2 (picofarads) the slew axis in nanoseconds.
    assert slews * 1e-3 == pytest.approx(LOADS, rel=1e-6, abs=0)
    assert loads * 1e3  == pytest.approx(SLEWS, rel=1e-6, abs=0)


def test_index_points_of_an_unknown_template_raise(written):
    written.write_text(written.read_text().replace("variable_1 : input_net_transition;", "variable_1 : related_pin_transition;"))
    with pytest.raises(VulpineError, match="not slew by load"):
        liberty.index_points(liberty.read(written), "test_inv", written)


# Units
def test_units_of_the_written_library(written):
    assert liberty.units(liberty.read(written), written) == pytest.approx((1e-9, 1e-12), rel=1e-6, abs=0)


@pytest.mark.parametrize("time_unit, load_unit, expected", [
    ('"1ps"',   '(1, ff)',       (1e-12, 1e-15)),
    ('"100ps"', '(1000, "fF")',  (1e-10, 1e-12)),
    ('"1ns"',   '(0.001, pf)',   (1e-9,  1e-15)),
])
def test_units_of_other_libraries(tmp_path, time_unit, load_unit, expected):
    path = garbled(tmp_path, f"library (other) {{\n  time_unit : {time_unit};\n  capacitive_load_unit {load_unit};\n}}\n")

    assert liberty.units(liberty.read(path), path) == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("text", [
    'library (other) {\n  time_unit : "1us";\n  capacitive_load_unit (1, pf);\n}\n',
    'library (other) {\n  time_unit : "1ns";\n  capacitive_load_unit (1, nf);\n}\n',
    'library (other) {\n  capacitive_load_unit (1, pf);\n}\n',
    'library (other) {\n  time_unit : "1ns";\n}\n',
], ids=["microseconds", "nanofarads", "no time unit", "no load unit"])
def test_units_not_understood_raise(tmp_path, text):
    path = garbled(tmp_path, text)

    with pytest.raises(VulpineError, match="unit"):
        liberty.units(liberty.read(path), path)


# Kit library
def test_index_points_of_the_kit_inv_2(kit_library):
    library, path = kit_library
    slews, loads = liberty.index_points(library, "sky130_fd_sc_hd__inv_2", path)

    assert len(slews) == 7 and len(loads) == 7
    assert slews[0]   == pytest.approx(10 * PS, rel=1e-6, abs=0)
    assert slews[-1]  == pytest.approx(1500 * PS, rel=1e-6, abs=0)
    assert loads[0]   == pytest.approx(0.5 * FF, rel=1e-6, abs=0)
    assert np.all(np.diff(slews) > 0) and np.all(np.diff(loads) > 0)


def test_index_points_of_the_kit_ebufn_4_take_off_z_capacitance(kit_library):
    library, path = kit_library
    _, loads = liberty.index_points(library, "sky130_fd_sc_hd__ebufn_4", path)

    # The kit's index runs from 5.7039 fF to 224.94 fF, Z's 5.204 fF above
    # its external loads.
    assert loads[0]  == pytest.approx(0.4999 * FF, rel=1e-6, abs=0)
    assert loads[-1] == pytest.approx(219.736 * FF, rel=1e-6, abs=0)


def test_index_points_not_above_the_pin_capacitance_raise(kit_library, tmp_path):
    _, path = kit_library
    text = path.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__ebufn_4")')
    at = text.index("capacitance : 0.0052040000;", text.index('pin ("Z")', start))
    garbled = tmp_path / "kit.lib"
    garbled.write_text(text[:at] + "capacitance : 0.0057039000;" + text[at + len("capacitance : 0.0052040000;"):])

    with pytest.raises(VulpineError, match="sky130_fd_sc_hd__ebufn_4 pin Z has a load index from 0.0057039"):
        liberty.index_points(liberty.read(garbled), "sky130_fd_sc_hd__ebufn_4", garbled)


def test_index_points_of_a_missing_cell_raise(kit_library):
    library, path = kit_library

    with pytest.raises(VulpineError, match="no cell sky130_fd_sc_hd__nocell"):
        liberty.index_points(library, "sky130_fd_sc_hd__nocell", path)


def test_an_unknown_kit_raises():
    with pytest.raises(VulpineError, match="nokit"):
        kit.load("nokit")


# Garbled files
@pytest.mark.parametrize("text, message", [
    ('library (x) {\n  cell (a) {\n    area : 1;\n  }\n',           "ends inside a group"),
    ('library (x) {\n  cell (a) {\n    area : 1;\n',                "ends inside a group"),
    ('library (x) {\n  cell (a) {\n    area : 1;\n  }\n}\n}\n',     "not one library group"),
    ('library (x) {\n  area 1;\n}\n',                               "expected '\\('"),
    ('library (x) {\n  cell (a) { area : 1; } stray\n}\n',          "expected '\\('"),
    ('library (x) {\n  function : "!A;\n}\n',                       "cannot read Liberty"),
    ('cell (a) {\n  area : 1;\n}\n',                                "not one library group"),
    ('',                                                            "ends inside a group"),
], ids=["missing brace", "two missing braces", "extra brace", "stray word", "stray token", "open string",
        "no library", "empty"])
def test_garbled_liberty_raises_naming_the_file(tmp_path, text, message):
    path = garbled(tmp_path, text)

    with pytest.raises(VulpineError, match=message) as error:
        liberty.read(path)

    assert str(path) in str(error.value)


def test_a_missing_liberty_file_raises(tmp_path):
    with pytest.raises(VulpineError, match="not found"):
        liberty.read(tmp_path / "absent.lib")


# Views read back
def test_view_read_back_writes_the_same_text(written, tmp_path):
    again = liberty.write(tmp_path / "again.lib", "test_lib", CORNER, Thresholds(), SUPPLIES,
                          [liberty.cell_view(liberty.read(written), "test_inv", written)])
    assert again.read_text() == written.read_text()


@pytest.mark.parametrize("rise, fall", [(7.343158e-15, 7.343195e-15), (4.700854e-15, 4.700896e-15)])
def test_view_read_back_keeps_the_pin_capacitances_to_the_digit(tmp_path, rise, fall):
    cell = one_cell()
    cell.inputs[0] = liberty.InputPin("A", rise, fall, 1500 * PS)
    first = liberty.write(tmp_path / "first.lib", "test_lib", CORNER, Thresholds(), SUPPLIES, [cell])
    again = liberty.write(tmp_path / "again.lib", "test_lib", CORNER, Thresholds(), SUPPLIES,
                          [liberty.cell_view(liberty.read(first), "test_inv", first)])
    assert again.read_text() == first.read_text()


def test_view_read_back_is_in_seconds_and_farads(written):
    view = liberty.cell_view(liberty.read(written), "test_inv", written)
    table = view.outputs[0].timings[0].tables["cell_fall"]
    assert (view.inputs[0].rise, view.inputs[0].fall) == pytest.approx((2.1 * FF, 2.3 * FF), rel=1e-6, abs=0)
    assert table.slews == pytest.approx(SLEWS, rel=1e-6, abs=0)
    assert table.loads == pytest.approx(LOADS, rel=1e-6, abs=0)
    assert table.values == pytest.approx(VALUES["cell_fall"], rel=1e-6, abs=0)
    assert view.outputs[0].timings[0].sense == "negative_unate"


@pytest.mark.parametrize("old, new, message", [
    ("      rise_capacitance : 0.0021;\n", "", "pin \\(A\\) has no rise_capacitance"),
    ("area : 3.7536", "area : wide", "area 'wide' is not a number"),
    ("direction : input", "direction : inout", "direction 'inout'"),
    ('"0.009, 0.022, 0.14"', '"0.009, 0.022"', "cell_fall holds 8 values for a 3 by 3 index"),
    ("      fall_capacitance : 0.0023;\n", "      fall_capacitance : 0.0023;\n      fall_capacitance_range (0.0019, 0.0025);\n",
     "pin \\(A\\) states a fall_capacitance_range, which this writer never writes"),
])
def test_garbled_view_fails_naming_the_file(written, old, new, message):
    text = written.read_text()
    assert old in text
    written.write_text(text.replace(old, new, 1))
    with pytest.raises(VulpineError, match=f"test.lib: .*{message}"):
        liberty.cell_view(liberty.read(written), "test_inv", written)


def test_view_of_an_absent_cell_fails(written):
    with pytest.raises(VulpineError, match="no cell test_buf"):
        liberty.cell_view(liberty.read(written), "test_buf", written)


# Three-state outputs and conditions
DELAYS = ("cell_rise", "cell_fall")


def three_state_cell(enable=tuple(VALUES), disable=DELAYS):
    tables = {kind: liberty.Table(SLEWS, LOADS, values) for kind, values in VALUES.items()}
    timings = [liberty.Timing("A", "positive_unate", tables),
               liberty.Timing("TE_B", "negative_unate", {kind: tables[kind] for kind in enable}, "three_state_enable"),
               liberty.Timing("TE_B", "positive_unate", {kind: tables[kind] for kind in disable}, "three_state_disable")]
    output = liberty.OutputPin("Z", "A", 50 * FF, timings, "TE_B", 4.1 * FF, 4.4 * FF)
    pins = [liberty.InputPin("A", 2.1 * FF, 2.3 * FF, 1500 * PS), liberty.InputPin("TE_B", 3.1 * FF, 3.2 * FF, 1500 * PS)]
    return liberty.CellView("test_ebufn", 16.2656, pins, [output])


def conditional_cell():
    tables = {kind: liberty.Table(SLEWS, LOADS, values) for kind, values in VALUES.items()}
    later = {kind: liberty.Table(SLEWS, LOADS, 1.5 * values) for kind, values in VALUES.items()}
    timings = [liberty.Timing("S", "negative_unate", tables, "combinational", "A0&!A1", "A0 == 1'b1 && A1 == 1'b0"),
               liberty.Timing("S", "positive_unate", later, "combinational", "!A0&A1", "A0 == 1'b0 && A1 == 1'b1")]
    output = liberty.OutputPin("X", "(A0 & !S) | (A1 & S)", 50 * FF, timings)
    pins = [liberty.InputPin(name, 2.1 * FF, 2.3 * FF, 1500 * PS) for name in ("A0", "A1", "S")]
    return liberty.CellView("test_mux", 11.2608, pins, [output])


@pytest.fixture
def kinds(tmp_path):
    return liberty.write(tmp_path / "kinds.lib", "test_lib", CORNER, Thresholds(), SUPPLIES,
                         [three_state_cell(), conditional_cell()])


def test_three_state_output_reads_back(kinds):
    pin = liberty.read(kinds).find("cell", "test_ebufn").find("pin", "Z")
    output = liberty.cell_view(liberty.read(kinds), "test_ebufn", kinds).outputs[0]

    assert pin.attributes["three_state"]                 == "TE_B"
    assert float(pin.attributes["capacitance"])          == pytest.approx(0.00425, rel=1e-6, abs=0)
    assert output.three_state                            == "TE_B"
    assert (output.rise, output.fall)                    == pytest.approx((4.1 * FF, 4.4 * FF), rel=1e-6, abs=0)
    assert output.max_capacitance                        == pytest.approx(50 * FF, rel=1e-6, abs=0)


def test_three_state_timings_read_back_with_their_kinds(kinds):
    timings = liberty.cell_view(liberty.read(kinds), "test_ebufn", kinds).outputs[0].timings

    assert [(timing.related, timing.sense, timing.kind) for timing in timings] == [
        ("A",    "positive_unate", "combinational"),
        ("TE_B", "negative_unate", "three_state_enable"),
        ("TE_B", "positive_unate", "three_state_disable")]
    assert set(timings[1].tables) == set(VALUES)
    assert set(timings[2].tables) == set(DELAYS)
    assert timings[2].tables["cell_fall"].values == pytest.approx(VALUES["cell_fall"], rel=1e-6, abs=0)
    assert all(timing.when is None and timing.sdf_cond is None for timing in timings)


def test_disable_timing_states_its_delays_and_scalar_zero_transitions(kinds):
    timing = liberty.read(kinds).find("cell", "test_ebufn").find("pin", "Z").all("timing")[2]

    assert timing.attributes["timing_type"] == "three_state_disable"
    assert [table.kind for table in timing.groups] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    for kind in ("rise_transition", "fall_transition"):
        assert timing.find(kind).name == "scalar"
        assert "index_1" not in timing.find(kind).complex
        assert list(timing.find(kind).numbers("values")) == [0.0]
    assert timing.find("cell_fall").numbers("values") == pytest.approx((VALUES["cell_fall"] / 1e-9).ravel(), rel=1e-6, abs=0)


def test_when_and_sdf_cond_read_back(kinds):
    timings = liberty.cell_view(liberty.read(kinds), "test_mux", kinds).outputs[0].timings

    assert [(timing.sense, timing.when, timing.sdf_cond) for timing in timings] == [
        ("negative_unate", "A0&!A1", "A0 == 1'b1 && A1 == 1'b0"),
        ("positive_unate", "!A0&A1", "A0 == 1'b0 && A1 == 1'b1")]
    assert timings[1].tables["cell_rise"].values == pytest.approx(1.5 * VALUES["cell_rise"], rel=1e-6, abs=0)


def test_three_state_view_read_back_writes_the_same_text(kinds, tmp_path):
    library = liberty.read(kinds)
    views = [liberty.cell_view(library, name, kinds) for name in ("test_ebufn", "test_mux")]
    again = liberty.write(tmp_path / "again.lib", "test_lib", CORNER, Thresholds(), SUPPLIES, views)

    assert again.read_text() == kinds.read_text()


def without_table(text, kind, table):
    """The Liberty text with one table taken out of the first timing group of that kind."""
    group = text.index(f"timing_type : {kind};")
    start = text.index(f"        {table} (", group)
    end = text.index("        }\n", start) + len("        }\n")
    return text[:start] + text[end:]


@pytest.mark.parametrize("kind, table, message", [
    ("three_state_disable", "cell_rise",       "test_ebufn pin Z has a three_state_disable timing group without cell_rise"),
    ("three_state_disable", "fall_transition", "test_ebufn pin Z has a three_state_disable timing group without fall_transition"),
    ("three_state_enable",  "rise_transition", "test_ebufn pin Z has a three_state_enable timing group without rise_transition"),
], ids=["disable without cell_rise", "disable without fall_transition", "enable without rise_transition"])
def test_three_state_timing_without_a_table_it_needs_fails_naming_the_file(tmp_path, kind, table, message):
    path = liberty.write(tmp_path / "short.lib", "test_lib", CORNER, Thresholds(), SUPPLIES, [three_state_cell()])
    path.write_text(without_table(path.read_text(), kind, table))

    with pytest.raises(VulpineError, match=f"short.lib: {message}"):
        liberty.cell_view(liberty.read(path), "test_ebufn", path)


@pytest.mark.parametrize("old, new", [
    ('rise_transition (scalar) {\n          values ("0");', 'rise_transition (scalar) {\n          values ("0.001");'),
    ('fall_transition (scalar) {\n          values ("0");', 'fall_transition (scalar) {\n          values ("-0.001");'),
    ('rise_transition (scalar) {\n          values ("0");', 'rise_transition (scalar) {\n          values ("0, 0");'),
    ('fall_transition (scalar) {', 'fall_transition (delay_3x3) {'),
], ids=["rise above zero", "fall below zero", "two values", "a template of its own"])
def test_disable_transition_other_than_a_scalar_zero_fails(tmp_path, old, new):
    path = liberty.write(tmp_path / "released.lib", "test_lib", CORNER, Thresholds(), SUPPLIES, [three_state_cell()])
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(VulpineError, match="released.lib: test_ebufn pin Z has a three_state_disable timing group whose "
                                           "(rise|fall)_transition is not a scalar zero"):
        liberty.cell_view(liberty.read(path), "test_ebufn", path)


@pytest.mark.parametrize("enable, disable, message", [
    (tuple(VALUES), ("cell_fall",),
     "test_ebufn pin Z: a three_state_disable timing group from TE_B has no cell_rise"),
    (("cell_rise", "cell_fall", "fall_transition"), DELAYS,
     "test_ebufn pin Z: a three_state_enable timing group from TE_B has no rise_transition"),
    (tuple(VALUES), (*DELAYS, "fall_transition"),
     "test_ebufn pin Z: a three_state_disable timing group from TE_B states no fall_transition, because a released "
     "output drives no edge"),
], ids=["disable without cell_rise", "enable without rise_transition", "disable with a transition"])
def test_writer_refuses_a_three_state_timing_without_a_table_it_needs(tmp_path, enable, disable, message):
    with pytest.raises(VulpineError, match=message):
        liberty.write(tmp_path / "short.lib", "test_lib", CORNER, Thresholds(), SUPPLIES, [three_state_cell(enable, disable)])
    assert not (tmp_path / "short.lib").exists()
