# ----------------------------------------------------------------------------
# test_dcalc.py  OpenSTA delay calculation check, parser and points
# ----------------------------------------------------------------------------
import re
import string
import subprocess
import types
from pathlib import Path

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine.drivers import characterise, dcalc, liberty
from vulpine.drivers.sweep import Arc, Point
from vulpine.solver.measure import FALL, RISE, Thresholds

from conftest import pair, sta_slews

PS, FF = 1e-12, 1e-15

# Capture of sta/dcalc.tcl on the kit's tt Liberty; its first line names the run
CAPTURE = Path(__file__).with_name("fixtures") / "dcalc_ebufn_4_kit.txt"
CELL    = "sky130_fd_sc_hd__ebufn_4"
UNITS   = ("ns", "pF")

# Tiny three-state cell
CORNER   = types.SimpleNamespace(name="tt", process="tt", vdd=1.8, temp=25, kit_corner="tt_025C_1v80")
SUPPLIES = {"VPWR": 1.8, "VGND": 0.0}
SLEWS    = np.array([10, 100, 1000]) * PS
LOADS    = np.array([5, 20, 80]) * FF
RISE_PIN = 3 * FF
FALL_PIN = 5 * FF
VALUES   = {"cell_rise":       np.array([[20, 50, 170], [35, 66, 190], [120, 150, 280]]) * PS,
            "rise_transition": np.array([[15, 60, 400], [25, 66, 410], [140, 150, 450]]) * PS,
            "cell_fall":       np.array([[16, 40, 150], [30, 58, 170], [100, 130, 250]]) * PS,
            "fall_transition": np.array([[11, 45, 300], [21, 50, 310], [110, 120, 340]]) * PS}


def point(number, pin, kind, sense, edge, slew, external, total, cell=CELL):
    return dcalc.TimingPoint(number, cell, pin, "Z", kind, sense, None, edge, "grid", slew, external, total)


# The kit's Z adds 5.204 fF
A_RISE  = point(0, "A", "combinational", "positive_unate", RISE, 100 * PS, 10 * FF, 15.204 * FF)
A_FALL  = point(0, "A", "combinational", "positive_unate", FALL, 100 * PS, 10 * FF, 15.204 * FF)
TE_0Z   = point(1, "TE_B", "three_state_disable", "positive_unate", RISE, 200 * PS, 20 * FF, 25.204 * FF)
TE_Z0   = point(1, "TE_B", "three_state_enable", "negative_unate", FALL, 200 * PS, 20 * FF, 25.204 * FF)
CAPTURED = [A_RISE, A_FALL, TE_0Z, TE_Z0]


@pytest.fixture
def capture():
    return CAPTURE.read_text()


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------
def test_parser_reads_captured_report(capture):
    found = dcalc.readings(capture, CAPTURED, UNITS)

    assert [figures["delay"] / PS for figures in found]      == pytest.approx([177.297, 181.080, 95.898, 199.027], rel=1e-9, abs=0)
    assert [figures["transition"] / PS for figures in found] == pytest.approx([103.842, 46.910, 0.0, 64.542], rel=1e-9, abs=1e-9)


def cut_block(text, arc):
    return re.sub(rf"^{re.escape(arc)}\n.*?^\.+\n", "", text, count=1, flags=re.M | re.S)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Table value = 0.177297", "Table valeu = 0.177297"), "cannot read"),
    (lambda text: text.replace("PVT scale factor = 1.000000\nDelay = 0.177297\n", "PVT scale factor = 1.000000\n"),
     "no Delay line"),
    (lambda text: text.replace("Slew = 0.046910\n", ""), "no Slew line"),
    (lambda text: cut_block(text, "A v -> Z v"), "no combinational arcs 'A v -> Z v'"),
    (lambda text: text.replace("dcalc point 1\n", ""), "no marker of point 1"),
    (lambda text: text.replace("dcalc end\n", ""), "end marker"),
], ids=["garbled line", "missing Delay", "missing Slew", "missing arc", "missing marker", "no end"])
def test_parser_refuses_a_broken_report(capture, change, message):
    broken = change(capture)
    assert broken != capture

    with pytest.raises(VulpineError, match=re.escape(message)):
        dcalc.readings(broken, CAPTURED, UNITS)


@pytest.mark.parametrize("slew, refused", [("0.000000", False), ("0.000001", True), ("-0.000001", True)])
def test_disable_slew_other_than_zero_fails(capture, slew, refused):
    block = capture.index("TE_B ^ -> Z 0Z")
    stated = "Slew = 0.000000\n"
    at = capture.index(stated, block)
    changed = capture[:at] + f"Slew = {slew}\n" + capture[at + len(stated):]

    if refused:
        with pytest.raises(VulpineError, match="point 1, arc TE_B \\^ -> Z 0Z: OpenSTA gave a slew of .* where the "
                                               "disable group states zero"):
            dcalc.readings(changed, CAPTURED, UNITS)
    else:
        assert dcalc.readings(changed, CAPTURED, UNITS)[2]["transition"] == 0.0


def test_total_load_other_than_the_index_point_fails_with_both(capture):
    ranged = point(0, "A", "combinational", "positive_unate", RISE, 100 * PS, 10 * FF, 19.98 * FF)

    with pytest.raises(VulpineError, match=r"0\.015204 pF.*0\.019980 pF"):
        dcalc.readings(capture, [ranged], UNITS)


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("stated, measured, good", [
    (104.99, 100, True), (105.01, 100, False), (95.01, 100, True), (94.99, 100, False),
    (21.99, 20, True), (22.01, 20, False), (18.01, 20, True), (17.99, 20, False),
])
def test_bound_is_5_percent_or_2_ps(stated, measured, good):
    error, bound, meets = dcalc.meets(stated * PS, measured * PS)

    assert bound == pytest.approx(max(0.05 * measured, 2) * PS, rel=1e-12, abs=0)
    assert meets is good


def test_exit_status_is_1_on_any_miss(capsys):
    row = {"cell": CELL, "output": "Z", "related_pin": "A", "timing_type": "combinational", "when": None,
           "edge": "rise", "point": "grid", "figure": "delay", "slew": 100 * PS, "external_load": 10 * FF,
           "total_load": 18 * FF, "opensta": 101 * PS, "ngspice": 100 * PS, "error": 1 * PS, "bound": 5 * PS,
           "meets_bound": True}
    report = {"corner": "tt", "report": "build/lib/tt/dcalc.json", "rows": [row, row | {"meets_bound": False}]}

    assert dcalc.print_report(report | {"rows": [row]}) == 0
    assert dcalc.print_report(report) == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("delay calculation at tt: 1 of 2 figures miss")


# ----------------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------------
def test_points_lie_on_grid_between_and_in_last_interval():
    slews, loads = np.array([10, 25, 70, 200, 900]) * PS, np.array([4, 9, 17, 40, 130]) * FF
    found = {place: (slew, load) for place, slew, load in dcalc.places(slews, loads)}

    assert found["grid"] == (slews[2], loads[2])
    for axis, value in zip((slews, loads), found["between"]):
        assert axis[0] < value < axis[-1]
        assert not np.isclose(axis, value, rtol=1e-6, atol=0).any()
        low = np.searchsorted(axis, value) - 1
        assert not np.isclose(value, (axis[low] + axis[low + 1]) / 2, rtol=1e-6, atol=0)
    for axis, value in zip((slews, loads), found["last"]):
        assert axis[-2] < value < axis[-1]


@pytest.mark.parametrize("total", [5 * FF, 4 * FF])
def test_index_point_at_or_below_pin_capacitance_refused(total):
    with pytest.raises(VulpineError, match="test_ebuf pin Z: the rise index point"):
        dcalc.external_load(total, 5 * FF, "test_ebuf", "Z", RISE)


def test_ngspice_runs_at_external_load_and_takes_largest_side_state(tmp_path):
    arcs = [Arc("test_nand", "A", "Y", (("B", 1),), "negative_unate"),
            Arc("test_nand", "A", "Y", (("B", 1), ("C", 1)), "negative_unate")]
    work = characterise.Work(None, None, arcs, SLEWS, LOADS, tmp_path)
    wanted = dcalc.TimingPoint(0, "test_nand", "A", "Y", "combinational", "negative_unate", None, FALL, "grid",
                               100 * PS, 12 * FF, 15 * FF)
    requests = dcalc.requests(work, [wanted])
    run = Point(100 * PS, 12 * FF, RISE)
    results = {arcs[0]: {run: {"delay": 40 * PS, "transition": 90 * PS}},
               arcs[1]: {run: {"delay": 55 * PS, "transition": 70 * PS}}}

    assert [request.points for request in requests] == [[run], [run]]
    assert {request.share for request in requests} == {dcalc.SHARE}
    assert dcalc.measured(work, [wanted], results) == [{"delay": 55 * PS, "transition": 90 * PS}]


# ----------------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------------
def tiny_cell():
    tables = {kind: liberty.Table(SLEWS, LOADS, values) for kind, values in VALUES.items()}
    output = liberty.OutputPin("Z", "A", 80 * FF, [liberty.Timing("A", "positive_unate", tables)],
                               "TE_B", RISE_PIN, FALL_PIN)
    inputs = [liberty.InputPin(pin, 2 * FF, 2 * FF, 1000 * PS) for pin in ("A", "TE_B")]
    return liberty.CellView("test_ebuf", 10.0, inputs, [output])


def test_opensta_reads_table_at_load_plus_pin_capacitance(tmp_path):
    path = liberty.write(tmp_path / "tiny.lib", "tiny", CORNER, Thresholds(), SUPPLIES, [tiny_cell()])
    points = [point(0, "A", "combinational", "positive_unate", RISE, 40 * PS, 9 * FF, 12 * FF, "test_ebuf"),
              point(1, "A", "combinational", "positive_unate", FALL, 40 * PS, 9 * FF, 14 * FF, "test_ebuf")]
    log = dcalc.run_sta(tmp_path / "sta", path, tiny_cell(), points, UNITS)
    rise, fall = (figures["delay"] for figures in dcalc.readings(log, points, UNITS))

    # 40 ps lies a third of the way from 10 to 100 ps. The rise total
    # 9 + 3 fF lies 7/15 of the way from 5 to 20 fF, the fall total 9 + 5 fF
    # 9/15 of the way.
    hand_rise = (2 / 3) * ((8 / 15) * 20 + (7 / 15) * 50) + (1 / 3) * ((8 / 15) * 35 + (7 / 15) * 66)
    hand_fall = (2 / 3) * ((6 / 15) * 16 + (9 / 15) * 40) + (1 / 3) * ((6 / 15) * 30 + (9 / 15) * 58)
    assert rise / PS == pytest.approx(hand_rise, rel=0, abs=1e-3)
    assert fall / PS == pytest.approx(hand_fall, rel=0, abs=1e-3)


# ----------------------------------------------------------------------------
# Three-state outputs in a path
# ----------------------------------------------------------------------------
PAIR = pair("test_ebuf")

BUS = """\
module bus (A1, E1, A2, E2, Y);
  input A1, E1, A2, E2;
  output Y;
  wire z;
  test_ebuf one (.A(A1), .TE_B(E1), .Z(z));
  test_ebuf two (.A(A2), .TE_B(E2), .Z(z));
  test_inv next (.A(z), .Y(Y));
endmodule
"""

# Enable tables, away from the data arc's in either order
ENABLE = {"cell_rise":       np.array([[30, 70, 200], [44, 80, 215], [130, 170, 300]]) * PS,
          "rise_transition": np.array([[22, 80, 430], [30, 85, 440], [150, 165, 470]]) * PS,
          "cell_fall":       np.array([[25, 55, 180], [38, 70, 195], [110, 150, 270]]) * PS,
          "fall_transition": np.array([[ 8, 33, 260], [15, 38, 270], [ 90, 100, 300]]) * PS}


def paired_cells(enable=None):
    """The tiny three-state cell with its disable group, and an inverter that it drives."""
    ebuf = tiny_cell()
    ebuf.outputs[0].timings.append(liberty.Timing("TE_B", "positive_unate",
                                                  {kind: liberty.Table(SLEWS, LOADS, VALUES[kind])
                                                   for kind in ("cell_rise", "cell_fall")}, "three_state_disable"))
    if enable:
        ebuf.outputs[0].timings.append(liberty.Timing("TE_B", "negative_unate", {
            kind: liberty.Table(SLEWS, LOADS, values) for kind, values in enable.items()}, "three_state_enable"))
    inverter = liberty.OutputPin("Y", "!A", 80 * FF, [liberty.Timing("A", "negative_unate", {
        kind: liberty.Table(SLEWS, LOADS, values) for kind, values in VALUES.items()})])
    return [ebuf, liberty.CellView("test_inv", 5.0, [liberty.InputPin("A", 2 * FF, 2 * FF, 1000 * PS)], [inverter])]


def pair_slews(tmp_path, disable=True):
    path = liberty.write(tmp_path / "pair.lib", "tiny", CORNER, Thresholds(), SUPPLIES, paired_cells())
    return sta_slews(tmp_path / "sta", path, PAIR, "pair", "next/A", disable)


# The data arc's rising slew at 40 ps and 9 + 3 + 2 fF (the set load, Z's
# rise capacitance and the inverter's A)
DATA_RISE = (2 / 3) * ((6 / 15) * 15 + (9 / 15) * 60) + (1 / 3) * ((6 / 15) * 25 + (9 / 15) * 66)


def test_disable_edges_are_taken_out_of_the_path(tmp_path):
    assert pair_slews(tmp_path)[1] == 1


def test_min_analysis_of_a_path_carries_the_data_arc_slew(tmp_path):
    assert pair_slews(tmp_path)[0]["rise"][0] / PS == pytest.approx(DATA_RISE, rel=0, abs=1e-3)


def test_max_analysis_of_a_path_carries_the_data_arc_slew(tmp_path):
    rise_max = pair_slews(tmp_path)[0]["rise"][1]
    print(f"rising slew at next/A in max analysis {rise_max / PS:.3f} ps, data arc {DATA_RISE:.3f} ps")
    assert rise_max / PS == pytest.approx(DATA_RISE, rel=0, abs=1e-3)


def test_disable_edges_left_in_give_min_analysis_the_zero_slew(tmp_path):
    assert pair_slews(tmp_path, disable=False)[0]["rise"][0] == 0.0


@pytest.mark.parametrize("scale", [0.5, 1.0, 1.5], ids=["enable faster", "enable as given", "enable slower"])
def test_bus_net_slews_are_those_of_its_enabling_arcs(tmp_path, scale):
    enable = {kind: scale * values for kind, values in ENABLE.items()}
    path = liberty.write(tmp_path / "bus.lib", "tiny", CORNER, Thresholds(), SUPPLIES, paired_cells(enable))
    found, disabled = sta_slews(tmp_path / "sta", path, BUS, "bus", "next/A")

    # Each driver carries the set load, both Z pins and the inverter's A.
    data = {kind: liberty.Table(SLEWS, LOADS, values) for kind, values in VALUES.items()}
    enabling = {kind: liberty.Table(SLEWS, LOADS, values) for kind, values in enable.items()}
    for edge, kind, total in (("rise", "rise_transition", 9 + 2 * 3 + 2), ("fall", "fall_transition", 9 + 2 * 5 + 2)):
        slews = [tables[kind].at(40 * PS, total * FF) for tables in (data, enabling)]
        print(f"{edge}: OpenSTA {found[edge][0] / PS:.3f} to {found[edge][1] / PS:.3f} ps, data {slews[0] / PS:.3f} ps, "
              f"enable {slews[1] / PS:.3f} ps")
        assert found[edge] == pytest.approx((min(slews), max(slews)), rel=0, abs=1e-3 * PS)
    assert disabled == 2


# ----------------------------------------------------------------------------
# Input pin ranges in a driver's load
# ----------------------------------------------------------------------------
CHAIN_DECK = """\
read_liberty {$liberty}
read_verilog {$netlist}
link_design chain
set_input_transition 0.04 [all_inputs]
report_dcalc -from driver/A -to driver/Y $analysis -digits 6
"""

CHAIN = """\
module chain (A, Y);
  input A;
  output Y;
  wire n;
  test_inv driver (.A(A), .Y(n));
  test_inv next (.A(n), .Y(Y));
endmodule
"""


def driver_loads(tmp_path, analysis, span=None):
    """OpenSTA's total loads in fF on a test_inv that drives another, whose A states 2 fF.

    A span (least, largest) in fF is written into the file beside the stated
    figure as both edges' capacitance range, which the writer never does.
    """
    tables = {kind: liberty.Table(SLEWS, LOADS, values) for kind, values in VALUES.items()}
    output = liberty.OutputPin("Y", "!A", 80 * FF, [liberty.Timing("A", "negative_unate", tables)])
    pin = liberty.InputPin("A", 2 * FF, 2 * FF, 1000 * PS)
    path = liberty.write(tmp_path / "chain.lib", "tiny", CORNER, Thresholds(), SUPPLIES,
                         [liberty.CellView("test_inv", 5.0, [pin], [output])])
    if span:
        stated = "      fall_capacitance : 0.002;\n"
        ranges = "".join(f"      {edge}_capacitance_range ({span[0] / 1e3:g}, {span[1] / 1e3:g});\n" for edge in ("rise", "fall"))
        assert path.read_text().count(stated) == 1
        path.write_text(path.read_text().replace(stated, stated + ranges))
    (tmp_path / "chain.v").write_text(CHAIN)
    (tmp_path / "chain.tcl").write_text(string.Template(CHAIN_DECK).substitute(
        liberty=path, netlist=tmp_path / "chain.v", analysis=analysis))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "chain.tcl"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    found = re.findall(r"total_output_net_capacitance = (\S+)", done.stdout)
    if done.returncode != 0 or not found:
        raise VulpineError(f"sta gave no loads on driver/Y: {done.stdout}{done.stderr}")
    return sorted({round(float(value) * 1e3, 6) for value in found})


@pytest.mark.parametrize("analysis", ["-max", "-min"])
def test_a_driver_is_loaded_with_the_stated_pin_capacitance(tmp_path, analysis):
    found = driver_loads(tmp_path, analysis)
    print(f"OpenSTA's loads on the driver in {analysis[1:]} analysis {found} fF, stated 2 fF")
    assert found == [2.0]


@pytest.mark.parametrize("analysis, end", [("-max", 3.0), ("-min", 1.5)])
def test_a_range_would_load_the_driver_with_its_end(tmp_path, analysis, end):
    assert driver_loads(tmp_path, analysis, (1.5, 3.0)) == [end]
