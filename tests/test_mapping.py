# ----------------------------------------------------------------------------
# test_mapping.py  Yosys mapping and OpenSTA arcs of a Liberty
# ----------------------------------------------------------------------------
import json
import os
import shutil
import types

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine.drivers import liberty, mapping
from vulpine.solver.measure import Thresholds

PS, FF = 1e-12, 1e-15

# Made-up library
CORNER   = types.SimpleNamespace(name="tt", process="tt", vdd=1.8, temp=25, kit_corner="tt_025C_1v80")
KIT      = types.SimpleNamespace(corner=lambda name: CORNER)
SUPPLIES = {"VPWR": 1.8, "VGND": 0.0}
SLEWS    = np.array([20, 150, 900]) * PS
LOADS    = np.array([4, 25, 90]) * FF
RAMP     = np.array([[0, 28, 135], [12, 41, 151], [87, 118, 236]]) * PS
KINDS    = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CELLS    = [("test_inv",   "Y", "!A",             {"A": "negative_unate"}),
            ("test_buf",   "X", "A",              {"A": "positive_unate"}),
            ("test_nand2", "Y", "!(A&B)",         {"A": "negative_unate", "B": "negative_unate"}),
            ("test_a21oi", "Y", "!((A1&A2)|B1)",  {"A1": "negative_unate", "A2": "negative_unate",
                                                   "B1": "negative_unate"}),
            ("test_mux2",  "X", "(A0&!S)|(A1&S)", {"A0": "positive_unate", "A1": "positive_unate", "S": "non_unate"})]

# Logs
STA_LOG = """map instance _0_ test_nand2
map input _0_ A
map arcs _0_ A Y 1
map input _0_ B
map arcs _0_ B Y 1
map end
"""
NETLIST = """module map_check(a, b, c, y, z);
  input a;
  wire a;
  output y;
  wire y;
  test_nand2 _0_ (
    .A(a),
    .B(b),
    .Y(y)
  );
  test_inv _1_ (
    .A(c),
    .Y(_2_)
  );
  test_nand2 _3_ (
    .A(_2_),
    .B(a),
    .Y(z)
  );
endmodule
"""


def write_library(root, without=()):
    """The made-up library at build/lib/tt/vulpine_hd.lib, less the (cell, pin) timing groups named."""
    cells, offset = [], 0
    for name, output, function, senses in CELLS:
        timings = []
        for pin, sense in senses.items():
            tables = {kind: liberty.Table(SLEWS, LOADS, RAMP + (offset + 9 * number) * PS)
                      for number, kind in enumerate(KINDS)}
            offset += 5
            if (name, pin) not in without:
                timings.append(liberty.Timing(pin, sense, tables))
        inputs = [liberty.InputPin(pin, 2 * FF, 2.3 * FF, 1000 * PS) for pin in senses]
        cells.append(liberty.CellView(name, 3.75 * len(senses), inputs,
                                      [liberty.OutputPin(output, function, 90 * FF, timings)]))
    return liberty.write(root / "build" / "lib" / "tt" / "vulpine_hd.lib", "tiny", CORNER, Thresholds(), SUPPLIES,
                         cells)


# ----------------------------------------------------------------------------
# Mapping runs
# ----------------------------------------------------------------------------
def test_made_up_library_maps_with_an_arc_on_every_pin(tmp_path):
    write_library(tmp_path)
    report = mapping.check(KIT, "tt", tmp_path)

    assert report["verdict"] == "pass"
    assert (report["library_cells"], report["passed_over"]) == (5, {})
    assert report["cells"] == {"test_a21oi": 1, "test_mux2": 1, "test_nand2": 1}
    assert len(report["pins"]) == 8 and all(pin["arcs"] >= 1 for pin in report["pins"])
    assert mapping.yosys_messages((tmp_path / "build/lib/tt/map/yosys.log").read_text()) == []
    assert json.loads((tmp_path / "build/lib/tt/mapping.json").read_text()) == report


def test_library_without_a_two_input_gate_fails(tmp_path, cases):
    (tmp_path / "build/lib/tt").mkdir(parents=True)
    shutil.copy(cases / "no_two_input_gate.lib", tmp_path / "build/lib/tt/vulpine_hd.lib")

    with pytest.raises(VulpineError, match=r"vulpine_hd\.lib: Yosys cannot map .*Nf_ManCutMatch"):
        mapping.check(KIT, "tt", tmp_path)
    assert not (tmp_path / "build/lib/tt/mapping.json").exists()


def test_missing_timing_group_fails_naming_instance_cell_and_pin(tmp_path):
    write_library(tmp_path, without={("test_nand2", "B")})

    with pytest.raises(VulpineError, match=r"no timing arc to an output: instance _\d+_ \(test_nand2\) pin B; see"):
        mapping.check(KIT, "tt", tmp_path)
    assert json.loads((tmp_path / "build/lib/tt/mapping.json").read_text())["verdict"] == "fail"


def test_library_rewritten_at_the_same_path_maps_with_its_new_cells(tmp_path, cases):
    library = tmp_path / "build/lib/tt/vulpine_hd.lib"
    library.parent.mkdir(parents=True)
    shutil.copy(cases / "no_two_input_gate.lib", library)
    with pytest.raises(VulpineError, match="Nf_ManCutMatch"):
        mapping.check(KIT, "tt", tmp_path)

    # The same time stamp, as a file rewritten within one second has
    stamp = library.stat().st_mtime
    write_library(tmp_path)
    os.utime(library, (stamp, stamp))
    assert mapping.check(KIT, "tt", tmp_path)["verdict"] == "pass"


def test_maps_without_term_under_a_long_temporary_folder(tmp_path, monkeypatch):
    long = tmp_path / ("t" * 40)
    long.mkdir()
    monkeypatch.delenv("TERM", raising=False)
    monkeypatch.setenv("TMPDIR", str(long))
    monkeypatch.setattr(mapping, "TIMEOUT", 60)
    write_library(tmp_path)

    assert mapping.check(KIT, "tt", tmp_path)["verdict"] == "pass"


def test_cell_that_abc_passes_over_fails(tmp_path):
    path = write_library(tmp_path)
    text = path.read_text()
    assert text.count('function : "(A0&!S)|(A1&S)";') == 1
    path.write_text(text.replace('function : "(A0&!S)|(A1&S)";', ""))

    with pytest.raises(VulpineError, match=r"ABC passed over cells of the library that it should map \(1 without a function\)"):
        mapping.check(KIT, "tt", tmp_path)


def library_line(skipped=0, seq=0, tri=0, func=0):
    return (f'ABC: Library "tiny" from "/x/vulpine_hd.lib" has 6 cells ({skipped} skipped: {seq} seq; {tri} tri-state; '
            f'{func} no func; 0 dont_use; 0 with 2 outputs; 0 with 3+ outputs).  Time =     0.01 sec\n')


@pytest.mark.parametrize("line, found", [
    (library_line(), (6, {})),
    (library_line(1, tri=1), (6, {"three-state": 1})),
], ids=["none passed over", "a three-state cell"])
def test_library_count_of_abc_is_read(line, found):
    assert mapping.library_cells("ABC: + strash\n" + line) == found


@pytest.mark.parametrize("text, message", [
    (library_line(1, seq=1), r"should map \(1 sequential\)"),
    (library_line(2, tri=1, func=1), r"should map \(1 without a function\)"),
    (library_line(2, tri=1), "skipped 2 cells but gives reasons for 1"),
    ("ABC: + strash\n", "no counts of the library's cells"),
    (library_line() * 2, "2 counts of the library's cells"),
], ids=["a sequential cell", "a cell without a function", "counts that disagree", "no count", "two counts"])
def test_library_count_of_abc_refused(text, message):
    with pytest.raises(VulpineError, match=message):
        mapping.library_cells(text)


def test_design_that_maps_to_no_cell_fails(tmp_path, monkeypatch):
    write_library(tmp_path)
    design = tmp_path / "wire.v"
    design.write_text("module map_check (a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n")
    monkeypatch.setattr(mapping, "DESIGN", design)

    with pytest.raises(VulpineError, match="holds no cell instances"):
        mapping.check(KIT, "tt", tmp_path)


# ----------------------------------------------------------------------------
# Inputs, tools and limits
# ----------------------------------------------------------------------------
def test_missing_liberty_fails_and_sets_the_exit_status(tmp_path, capsys):
    with pytest.raises(VulpineError, match=r"vulpine_hd\.lib: Liberty not found"):
        mapping.check(KIT, "tt", tmp_path)

    assert mapping.main(KIT, ["tt"], tmp_path) == 1
    assert capsys.readouterr().out.startswith("mapping at tt: fails:")


@pytest.mark.parametrize("tool", ["yosys", "sta"])
def test_tool_not_on_path_fails(tmp_path, monkeypatch, tool):
    write_library(tmp_path)
    which = shutil.which
    monkeypatch.setattr(mapping.shutil, "which", lambda name: None if name == tool else which(name))

    with pytest.raises(VulpineError, match=rf"{tool}.* is not on PATH"):
        mapping.check(KIT, "tt", tmp_path)


def test_run_past_the_time_limit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "TIMEOUT", 0.2)

    with pytest.raises(VulpineError, match=r"sleep did not finish within 0\.2 s"):
        mapping.run(["sleep", "5"], tmp_path, "sleep.log", "sleep")


# ----------------------------------------------------------------------------
# Logs and netlist
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("line", ["Warning: Replacing memory \\x with list of registers.",
                                  "ABC: Warning: The network is combinational.",
                                  "ABC: Error: The network has no latches.",
                                  "ERROR: ABC failed with status 6"])
def test_yosys_log_with_a_warning_or_error_line_fails(line):
    mapping.check_yosys_log("3.25. Printing statistics.\nEnd of script.\n")

    with pytest.raises(VulpineError, match="line 2: Yosys reports"):
        mapping.check_yosys_log(f"3.25. Printing statistics.\n{line}\nEnd of script.\n")


def test_opensta_log_is_read_per_pin():
    instances, pins = mapping.parse_arcs(STA_LOG)

    assert instances == {"_0_": "test_nand2"}
    assert [(pin["pin"], pin["arcs"], pin["outputs"]) for pin in pins] == [("A", 1, {"Y": 1}), ("B", 1, {"Y": 1})]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("map arcs _0_ B Y 1", "map arc _0_ B Y 1"), "line 5: cannot read"),
    (lambda text: text.replace("map end\n", ""), "end marker"),
    (lambda text: "Warning: vulpine_hd.lib line 12, library tiny already exists.\n" + text, "OpenSTA reports"),
], ids=["unparsed line", "no end", "warning"])
def test_opensta_log_refused(change, message):
    with pytest.raises(VulpineError, match=message):
        mapping.parse_arcs(change(STA_LOG))


def test_cell_counts_of_a_mapped_netlist():
    assert mapping.cells_used(NETLIST) == {"test_inv": 1, "test_nand2": 2}
