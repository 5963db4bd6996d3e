# ----------------------------------------------------------------------------
# test_reach.py  near-end reach runs, their figures and verdicts
# ----------------------------------------------------------------------------
import pytest

from vulpine import VulpineError
from vulpine import kit as kits
from vulpine.drivers import reach
from vulpine.sim import ngspice
from vulpine.solver.measure import FALL, RISE

PS, MV = 1e-12, 1e-3
PORTS  = ("A", "VGND", "VNB", "VPB", "VPWR")
THREE  = ("line1_near", "line1_far", "line2_near", "line2_far", "line3_near", "line3_far")


def bench(vdd=1.8):
    kit = kits.load()
    victims = {reach.HELD: reach.Port("inv_2.spice", (*PORTS, "Y"), "Y"),
               reach.DISABLED: reach.Port("ebufn_4.spice", ("A", "TE_B", *PORTS[1:], "Z"), "Z")}
    return reach.Bench("tt", "tt", vdd, 25.0, str(kit.models), kit.power, kit.ground, 10 * PS, 10 * PS / 0.6,
                       reach.Port("buf_8.spice", (*PORTS, "X"), "X", "A", True),
                       reach.Port("inv_2.spice", (*PORTS, "Y"), "Y", "A"), victims)


def layout():
    return reach.Layout("met1_3x1000_s1", "lines.spice", THREE, "line2", ("line1", "line3"))


def case(edge=RISE, start=None):
    if start is None:
        return reach.Case("met1_3x1000_s1", reach.HELD, (("A", 0),), 1, None, edge)
    return reach.Case("met1_3x1000_s1", reach.DISABLED, (("A", 0), ("TE_B", 1)), None, start, edge)


def figures(lowest=0.0, highest=1.8, late=0.0):
    return {"lowest": lowest, "highest": highest, "at": {"lowest": 50 * PS, "highest": 200 * PS}, "late": late,
            "far": {"lowest": lowest, "highest": highest}}


def judged(lowest=0.0, highest=1.8, vdd=1.8, moved=0.0, late=0.0):
    return reach.judge({"step": figures(lowest, highest, late), "halved": figures(lowest, highest + moved)}, vdd)


# ----------------------------------------------------------------------------
# Axis and margin
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vdd, bottom, top", [(1.8, -1.5, 3.3), (1.95, -1.5, 3.45), (1.6, -1.5, 3.1)])
def test_axis_limits_at_the_corners_supply_by_hand(vdd, bottom, top):
    assert reach.limits(vdd) == pytest.approx((bottom, top), rel=0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_pick_the_lowest_and_highest_in_both_orders(order):
    volts = [1.8, 3.01, 1.2, 0.4, 1.8][::order]
    time_ = [0.0, 1.0, 2.0, 3.0, 4.0]

    lowest, highest, at_lowest, at_highest = reach.extremes(time_, volts)

    assert (lowest, highest) == (0.4, 3.01)
    assert (at_lowest, at_highest) == ((3.0, 1.0) if order == 1 else (1.0, 3.0))


@pytest.mark.parametrize("lowest, highest, side, least", [(-1.2, 2.0, "below", 0.3), (0.0, 3.05, "above", 0.25)])
def test_margin_is_the_nearer_end_of_the_axis(lowest, highest, side, least):
    item = judged(lowest, highest)

    assert (item["side"], item["least"]) == (side, pytest.approx(least, rel=0, abs=1e-12))
    assert item["margin"] == pytest.approx({"below": lowest + 1.5, "above": 3.3 - highest}, rel=0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_of_the_cases_in_both_orders(order):
    near_top, near_bottom, clear = judged(0.0, 2.9), judged(-1.05, 1.8), judged(-0.5, 2.5)

    assert reach.least_of([clear, near_top, near_bottom][::order]) is near_top


def test_least_of_no_cases_fails():
    with pytest.raises(VulpineError, match="no case"):
        reach.least_of([])


# At 1.95 V the axis runs from -1.5 V to 3.45 V and the margin is 0.2 V
@pytest.mark.parametrize("lowest, highest, problem", [
    (-1.299, 1.95, None),
    (-1.301, 1.95, "comes within 0.1990 V of the axis below it, inside the 0.2 V margin"),
    (0.0, 3.249, None),
    (0.0, 3.251, "comes within 0.1990 V of the axis above it, inside the 0.2 V margin"),
    (0.0, 3.46, "leaves the axis by 0.0100 V above it"),
    (-1.51, 1.95, "leaves the axis by 0.0100 V below it"),
])
def test_case_just_inside_and_just_past_the_margin(lowest, highest, problem):
    item = judged(lowest, highest, vdd=1.95)

    assert item["problems"] == ([] if problem is None else [problem])
    assert item["verdict"] == ("clear" if problem is None else "fails")


@pytest.mark.parametrize("moved, fails", [(0.99 * MV, False), (1.01 * MV, True), (-1.01 * MV, True)])
def test_halving_the_step_may_move_an_extreme_by_under_1_mv(moved, fails):
    item = judged(0.0, 1.8, moved=moved)

    assert item["moved"] == pytest.approx(abs(moved), rel=1e-9, abs=0)
    assert item["problems"] == ([f"halving the step moved an extreme by {abs(moved) / MV:.3f} mV"] if fails else [])


@pytest.mark.parametrize("late, fails", [(0.99 * MV, False), (1.01 * MV, True)])
def test_run_whose_last_fifth_extends_an_extreme_by_1_mv_has_not_settled(late, fails):
    item = judged(0.0, 1.8, late=late)

    assert item["problems"] == ([f"the run at the step step had not settled, its last fifth took an extreme "
                                 f"{late / MV:.3f} mV further"] if fails else [])


@pytest.mark.parametrize("volts, late", [([0.0, 1.0, 0.2, 0.1, 0.0, -0.003], 0.003),
                                         ([0.0, -1.0, 1.0, 0.1, 0.0, 1.004], 0.004),
                                         ([0.0, 1.0, -0.5, 0.1, 0.0, 0.9], 0.0)])
def test_late_reach_is_how_far_the_last_fifth_goes_past_the_rest(volts, late):
    # Samples at 0 to 5 ns of a 5 ns run: the last fifth holds the last one alone
    time_ = [0.0, 1e-9, 2e-9, 3e-9, 3.9e-9, 5e-9]

    assert reach.late_reach(time_, volts, 5e-9, "run") == pytest.approx(late, rel=0, abs=1e-12)


def test_stop_is_4_ns_after_the_aggressor_ramp():
    # Documented: a 10 ps lead, 10 ps of 20% to 80% is 16.67 ps rail to rail, then 4 ns
    assert reach.stop(bench()) == pytest.approx(10 * PS + 10 * PS / 0.6 + 4e-9, rel=1e-12, abs=0)
    assert (reach.LONGEST_STEP, reach.MARGIN, reach.HALVING, reach.SETTLED) == (0.25e-12, 0.2, 1e-3, 1e-3)


# ----------------------------------------------------------------------------
# Cases and decks
# ----------------------------------------------------------------------------
def test_cases_drive_each_victim_past_its_rail_first():
    found = reach.cases_of(kits.load(), layout(), bench())

    assert [(item.victim, dict(item.state), item.level, item.start, item.edge) for item in found] == [
        (reach.HELD, {"A": 0}, 1, None, RISE), (reach.HELD, {"A": 0}, 1, None, FALL),
        (reach.HELD, {"A": 1}, 0, None, FALL), (reach.HELD, {"A": 1}, 0, None, RISE),
        *[(reach.DISABLED, {"A": level, "TE_B": 1}, None, start, edge) for level in (0, 1)
          for start, edge in ((0.0, FALL), (0.0, RISE), (1.8, RISE), (1.8, FALL))]]
    assert len({item.folder for item in found}) == 12


def test_deck_puts_the_victim_on_the_middle_line_between_two_aggressors(tmp_path):
    run = reach.Run(bench(), layout(), case(RISE), "halved", tmp_path)

    deck = reach.deck(run)

    assert "xvictim held_A VGND VNB VPB VPWR near sky130_fd_sc_hd__inv_2\n" in deck
    assert "vheld_A held_A 0 0\n" in deck
    assert "xlines line1_near line1_far near far line3_near line3_far met1_3x1000_s1\n" in deck
    assert "xaggressor_line1 aggressor VGND VNB VPB VPWR line1_near sky130_fd_sc_hd__buf_8\n" in deck
    assert "xaggressor_line3 aggressor VGND VNB VPB VPWR line3_near sky130_fd_sc_hd__buf_8\n" in deck
    for far, line in (("far", "line2"), ("line1_far", "line1"), ("line3_far", "line3")):
        assert f"xreceiver_{line} {far} VGND VNB VPB VPWR receiver_{line} sky130_fd_sc_hd__inv_2\n" in deck
    assert "tran 1.2500e-13 4.026666666667e-09 0 1.2500e-13\n" in deck
    assert ".ic" not in deck and "models_fet" in deck


@pytest.mark.parametrize("edge, start, finish", [(RISE, 0.0, 1.8), (FALL, 1.8, 0.0)])
def test_buffer_aggressors_take_their_input_the_way_of_their_lines(edge, start, finish):
    words = reach.aggressor_ramp(bench(), edge).split()

    assert (float(words[1]), float(words[-1])) == (start, finish)
    assert float(words[-2]) == pytest.approx(10 * PS + 10 * PS / 0.6, rel=1e-9, abs=0)


@pytest.mark.parametrize("start", [0.0, 1.8])
def test_disabled_victim_starts_from_a_rail(tmp_path, start):
    deck = reach.deck(reach.Run(bench(), layout(), case(FALL, start), "step", tmp_path))

    assert "xvictim held_A held_TE_B VGND VNB VPB VPWR near sky130_fd_sc_hd__ebufn_4\n" in deck
    assert "vheld_TE_B held_TE_B 0 {vdd}\n" in deck
    assert f".ic v(near)={start:g} v(far)={start:g}\n" in deck


def lines_root(tmp_path, ports):
    path = kits.netlist_path("tt", "met1_3x1000_s1", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(f".subckt met1_3x1000_s1 {' '.join(ports)}\nr1 line1_near line1_far 1\n.ends\n")
    return tmp_path, path


def test_line_set_ports_are_checked(tmp_path):
    root, path = lines_root(tmp_path, THREE[:4] + THREE[5:3:-1])

    with pytest.raises(VulpineError, match=f"^{path}: met1_3x1000_s1 has not the ports {' '.join(THREE)}$"):
        reach.layout_of(kits.load().corner("tt"), "met1_3x1000_s1", root)


def test_unknown_line_set_fails(tmp_path):
    with pytest.raises(VulpineError, match="no line set named met1_3x9_s1"):
        reach.layout_of(kits.load().corner("tt"), "met1_3x9_s1", tmp_path)


# ----------------------------------------------------------------------------
# Raw output
# ----------------------------------------------------------------------------
RAW_DECK = """\
* near end of a known shape
vnear near 0 pwl(0 1.8 100p 1.8 200p 3.0 1n 1.9 2n 1.8)
vfar far 0 pwl(0 1.8 200p 3.2 2n 1.8)
vline1 line1_near 0 pwl(0 0 100p $line1)
vline3 line3_near 0 pwl(0 0 100p 1.8)
rnear near 0 1k
rfar far 0 1k
rline1 line1_near 0 1k
rline3 line3_near 0 1k
.control
set filetype=binary
tran 1p $stop 0 1p
write reach.raw v(near) v(far) v(line1_near) v(line3_near)
.endc
.end
"""


def raw_run(folder, stop=None, line1=1.8):
    run = reach.Run(bench(), layout(), case(RISE), "step", folder)
    deck = RAW_DECK.replace("$stop", f"{stop or reach.stop(run.bench):.12e}").replace("$line1", f"{line1:g}")
    ngspice.run(folder, deck)
    return run


@pytest.mark.ngspice
def test_raw_output_of_a_known_near_end_by_hand(tmp_path):
    found = reach.read(raw_run(tmp_path))

    assert (found["lowest"], found["highest"]) == pytest.approx((1.8, 3.0), rel=0, abs=1e-9)
    assert found["at"]["highest"] == pytest.approx(200 * PS, rel=0, abs=1e-15)
    assert found["far"] == pytest.approx({"lowest": 1.8, "highest": 3.2}, rel=0, abs=1e-9)
    assert found["late"] == 0.0


def test_missing_raw_output_fails_naming_the_run_folder(tmp_path):
    run = reach.Run(bench(), layout(), case(RISE), "step", tmp_path / "run")

    with pytest.raises(VulpineError, match=f"^{tmp_path / 'run'}: met1_3x1000_s1 inv_2 A=0 held high, aggressors "
                                           f"rise: .*raw file missing or empty"):
        reach.read(run)


@pytest.mark.parametrize("text", [b"", b"Title: garbled\nNo. Variables: 9\n\x00\x01binary"])
def test_garbled_raw_output_fails_naming_the_run_folder(tmp_path, text):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "reach.raw").write_bytes(text)

    with pytest.raises(VulpineError, match=f"^{folder}: met1_3x1000_s1 inv_2 A=0 held high"):
        reach.read(reach.Run(bench(), layout(), case(RISE), "step", folder))


@pytest.mark.ngspice
def test_raw_output_cut_short_fails(tmp_path):
    with pytest.raises(VulpineError, match=f"^{tmp_path}: .*the run ends at 3.000000e-09 s, not at 4.026667e-09 s"):
        reach.read(raw_run(tmp_path, stop=3e-9))


@pytest.mark.ngspice
def test_aggressor_that_did_not_switch_fails(tmp_path):
    with pytest.raises(VulpineError, match=f"^{tmp_path}: .*line1_near ends at 0.8000 V, so its aggressor did "
                                           f"not rise"):
        reach.read(raw_run(tmp_path, line1=0.8))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
def report(items):
    entries = [item | {"label": f"case {number}", "seconds": {"step": 1.0, "halved": 2.0}}
               for number, item in enumerate(items)]
    least = reach.least_of(entries)
    return {"corner": "ff", "vdd": 1.95, "temp": -40.0, "axis": [-1.5, 3.45], "slew": 10 * PS, "stop": 4e-9,
            "step": reach.LONGEST_STEP, "cases": entries, "path": "reach.json", "seconds": 3.0,
            "least": {"label": least["label"], "least": least["least"], "side": least["side"]}}


@pytest.mark.parametrize("highest, code", [(3.249, 0), (3.251, 1)])
def test_command_exits_1_when_a_case_comes_within_the_margin(monkeypatch, capsys, highest, code):
    items = [judged(-0.8, 1.95, vdd=1.95), judged(1.95, highest, vdd=1.95)]
    monkeypatch.setattr(reach, "reach", lambda *arguments, **options: report(items))

    assert reach.main(["--corner", "ff"]) == code
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("case ") for line in lines) == 2
    assert f"least margin {3.45 - highest:.4f} V above the axis, case 1" in lines


def test_command_fails_on_a_failed_run(monkeypatch, capsys):
    def fails(*arguments, **options):
        raise ngspice.SimulationError("run folder: ngspice exited with code 1")
    monkeypatch.setattr(reach, "reach", fails)

    assert reach.main(["--corner", "ff"]) == 1
    assert "ngspice exited with code 1" in capsys.readouterr().err


def test_line_set_named_twice_fails():
    with pytest.raises(VulpineError, match="line set met1_3x1000_s1 named twice"):
        reach.reach(kits.load(), "tt", ("met1_3x1000_s1", "met1_3x1000_s1"), run_all=None)
