# ----------------------------------------------------------------------------
# test_ladder.py  line ladders, their subcircuits and K study
# ----------------------------------------------------------------------------
import re

import pytest

from vulpine import VulpineError
from vulpine.extract import convergence, ladder as ladders, subcircuit
from vulpine.extract.lines import Figures, LineSet
from vulpine.sim import ngspice

from conftest import HALVING_PS, HALVING_SHARE

PS, FF = 1e-12, 1e-15

THREE = LineSet("met1_3x1000_s1", "met1", 3, 1000.0, 0.14, 0.14, 1)
TWO   = LineSet("met1_2x300_s2", "met1", 2, 300.0, 0.14, 0.28, 2)


def three_lines(resistance=893.0, coupling=112.8 * FF, style="nominal"):
    lines = THREE.lines
    return Figures(THREE, "tt", style, dict.fromkeys(lines, resistance), dict.fromkeys(lines, resistance),
                   {"line1": 46 * FF, "line2": 7.3 * FF, "line3": 46 * FF},
                   {("line1", "line2"): coupling, ("line2", "line3"): coupling})


def two_lines(resistance=(268.1, 271.9), ground=(21.4 * FF, 19.6 * FF), coupling=24.3 * FF):
    return Figures(TWO, "ff", "hrhc", dict(zip(TWO.lines, resistance)), dict(zip(TWO.lines, resistance)),
                   dict(zip(TWO.lines, ground)), {("line1", "line2"): coupling})


def assert_totals(ladder, figures):
    for line in figures.line_set.lines:
        assert subcircuit.series(ladder, line) == pytest.approx(figures.resistance[line], rel=1e-12, abs=0)
        assert ladder.total_ground(line)       == pytest.approx(figures.ground[line], rel=1e-12, abs=0)
    for (first, second), farads in figures.coupling.items():
        assert ladder.total_coupling(first, second) == pytest.approx(farads, rel=1e-12, abs=0)
        assert ladder.total_coupling(second, first) == pytest.approx(farads, rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Ladder totals
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("figures", [three_lines(), two_lines()], ids=["three lines", "two lines"])
@pytest.mark.parametrize("sections", [1, 3, 50])
def test_ladder_totals_are_the_figures(figures, sections):
    ladder = ladders.build(figures, sections)

    assert_totals(ladder, figures)
    assert len(ladder.resistors) == sections * figures.line_set.count


def test_three_sections_split_line_evenly():
    # 893 / 3 ohm a section; 46 fF / 3 a section, half of that at each end
    ladder = subcircuit.read(subcircuit.text(ladders.build(three_lines(), 3), "tt", "nominal"))
    line1 = [ohms for owner, _, _, ohms in ladder.resistors if owner == "line1"]
    grounds = {at: farads for owner, at, farads in ladder.grounds if owner == "line1"}

    assert line1 == pytest.approx([297.6667] * 3, rel=1e-6, abs=0)
    assert [grounds[at] for at in ("line1_near", "line1_1", "line1_2", "line1_far")] == pytest.approx(
        [7.6667 * FF, 15.3333 * FF, 15.3333 * FF, 7.6667 * FF], rel=1e-5, abs=0)


@pytest.mark.parametrize("sections", [0, -1, 2.5])
def test_bad_section_count_fails(sections):
    with pytest.raises(VulpineError, match="met1_3x1000_s1: a ladder needs a whole number of sections"):
        ladders.build(three_lines(), sections)


# ----------------------------------------------------------------------------
# Subcircuit text
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("figures", [three_lines(), two_lines()], ids=["three lines", "two lines"])
@pytest.mark.parametrize("sections", [1, 3, 50])
def test_subcircuit_reads_back_to_the_figures(figures, sections):
    built = ladders.build(figures, sections)
    read = subcircuit.read(subcircuit.text(built, figures.corner, figures.style))

    assert read.name == figures.line_set.name
    assert read.lines == figures.line_set.lines
    assert read.sections == sections
    assert (read.resistors, read.grounds, read.couplings) == (built.resistors, built.grounds, built.couplings)
    assert_totals(read, figures)


def test_subcircuit_names_its_ports_set_and_run():
    text = subcircuit.text(ladders.build(three_lines(), 4), "tt", "nominal")
    header, opening = text.splitlines()[:2]

    assert header == "* met1_3x1000_s1 at corner tt, extraction style nominal, K = 4"
    assert opening == ".subckt met1_3x1000_s1 line1_near line1_far line2_near line2_far line3_near line3_far"
    assert text.splitlines()[-1] == ".ends met1_3x1000_s1"


def test_subcircuit_element_names_are_unique_and_plain():
    text = subcircuit.text(ladders.build(three_lines(), 50), "tt", "nominal")
    names = [row.split()[0] for row in text.splitlines() if row and row[0] not in "*."]

    assert len(names) == 3 * 50 + 3 * 51 + 2 * 51
    assert len({name.lower() for name in names}) == len(names)
    assert all(re.fullmatch(r"[rc][a-z0-9_]*", name) for name in names)


def test_subcircuit_takes_another_name():
    text = subcircuit.text(ladders.build(two_lines(), 2), "ff", "hrhc", "met1_2x300_s2_k2")
    assert ".subckt met1_2x300_s2_k2 line1_near line1_far line2_near line2_far" in text


@pytest.mark.parametrize("name", ["nokit set", "2x300", "met1-2x300"])
def test_a_name_ngspice_would_misread_fails(name):
    with pytest.raises(VulpineError, match="is not a name that ngspice takes"):
        subcircuit.text(ladders.build(two_lines(), 2), "ff", "hrhc", name)


# Broken subcircuit text
def garble(old, new, count=1):
    text = subcircuit.text(ladders.build(three_lines(), 3), "tt", "nominal")
    assert old in text
    return text.replace(old, new, count)


@pytest.mark.parametrize("text, message", [
    (garble("r_line1_2 line1_1 line1_2 297.66666666666669", "r_line1_2 line1_1 line1_2 297.6x"), "is not a number"),
    (garble(".ends met1_3x1000_s1", ""), "no complete .subckt"),
    (garble("r_line2_2 line2_1 line2_2", "r_line2_2 line2_1 line2_near"), "do not form one chain"),
    (garble("r_line2_3 line2_2 line2_far 297.66666666666669\n", ""), "different numbers of resistors"),
    (garble("r_line1_1 line1_near line1_1", "r_line1_1 line1_near line2_1"), "joins two lines"),
    (garble("cg_line3_0 line3_near 0", "cg_line3_0 line3_near line2_near"), "does not end at node 0"),
    (garble("cg_line3_0 line3_near 0", "lg_line3_0 line3_near 0"), "neither a resistor nor a capacitor"),
    (garble("line3_near line3_far\n", "line3_near\n"), "ports are not the near and far end"),
    ("", "no complete .subckt"),
], ids=["value", "no ends", "broken chain", "missing resistor", "across lines", "ground", "kind", "ports", "empty"])
def test_garbled_subcircuit_fails(text, message):
    with pytest.raises(VulpineError, match=message):
        subcircuit.read(text, "ladder.sp")


# ----------------------------------------------------------------------------
# Choice of K
# ----------------------------------------------------------------------------
def table(changes, base=100 * PS):
    """{K: {case: delay}} from K 2 on, each case's delay moving by its share at each doubling."""
    delays, current = {}, dict.fromkeys(changes, base)
    for count in (2, 4, 8):
        delays[count] = dict(current)
        current = {case: current[case] * (1 + changes[case].get(count, 0.0)) for case in changes}
    return delays


@pytest.mark.parametrize("change, chosen", [(0.00499, 2), (0.00501, 4)], ids=["below", "above"])
def test_choice_turns_on_half_a_percent(change, chosen):
    found, changes = convergence.choose(table({"quiet": {2: change, 4: 0.001}}), "met1_3x1000_s1")
    assert found == chosen
    assert changes[2]["quiet"] == pytest.approx(change, rel=1e-9, abs=0)


def test_a_falling_delay_counts_its_size():
    found, changes = convergence.choose(table({"opposite": {2: -0.00501, 4: -0.00499}}), "met1_3x1000_s1")
    assert (found, changes[2]["opposite"]) == (4, pytest.approx(0.00501, rel=1e-9, abs=0))


@pytest.mark.parametrize("changes", [
    {"quiet": {2: 0.02, 4: 0.001}, "same": {2: 0.001, 4: 0.001}},
    {"quiet": {2: 0.001, 4: 0.001}, "same": {2: 0.02, 4: 0.001}},
], ids=["quiet worst", "same worst"])
def test_worst_case_sets_the_choice(changes):
    assert convergence.choose(table(changes), "met1_3x1000_s1")[0] == 4


def test_no_converged_k_names_the_set():
    with pytest.raises(VulpineError, match=r"met1_3x1000_s1: no K up to 4 .* 0.7.*in case same"):
        convergence.choose(table({"quiet": {2: 0.001, 4: 0.004}, "same": {2: 0.02, 4: 0.007}}), "met1_3x1000_s1")


@pytest.mark.parametrize("sections, message", [
    ((2, 4, 6), "do not run up by doubling"),
    ((4, 2), "do not run up by doubling"),
    ((4,), "two or more K values"),
    ((0, 0), "not a whole number of 1 or more"),
    ((2.0, 4.0), "not a whole number of 1 or more"),
])
def test_bad_k_list_fails(sections, message):
    with pytest.raises(VulpineError, match=message):
        convergence.doubling(sections, "met1_3x1000_s1")


@pytest.mark.parametrize("delay", [0.0, -1 * PS, float("nan")])
def test_delay_that_is_not_positive_fails(delay):
    delays = table({"quiet": {2: 0.001, 4: 0.001}})
    delays[4]["quiet"] = delay
    with pytest.raises(VulpineError, match="is not a positive number"):
        convergence.choose(delays, "met1_3x1000_s1")


def test_case_missing_at_one_k_fails():
    delays = table({"quiet": {}, "same": {}})
    del delays[8]["same"]
    with pytest.raises(VulpineError, match="K 8 holds cases"):
        convergence.choose(delays, "met1_3x1000_s1")


# ----------------------------------------------------------------------------
# Study deck
# ----------------------------------------------------------------------------
def test_deck_runs_every_k_and_case_in_one_transient():
    deck = convergence.deck(three_lines(), (2, 4))

    assert deck.count("\ntran ") == 1
    assert re.findall(r"^\.subckt (\S+)", deck, re.M) == ["met1_3x1000_s1_k2", "met1_3x1000_s1_k4"]
    assert "xk4_opposite fall k4_opposite_line1_far rise k4_opposite_line2_far fall k4_opposite_line3_far " \
           "met1_3x1000_s1_k4" in deck
    assert "xk2_quiet quiet k2_quiet_line1_far rise k2_quiet_line2_far quiet k2_quiet_line3_far" in deck
    assert "write ladder.raw v(rise) v(k2_quiet_line2_far) v(k2_same_line2_far)" in deck
    assert "$" not in deck


def test_run_lasts_three_victim_time_constants():
    # line2: 893 ohm * (7.3 fF + 2 * 225.6 fF) = 409.4405 ps
    assert convergence.stop(three_lines()) == pytest.approx(11 * PS + 3 * 409.4405 * PS, rel=1e-6, abs=0)
    assert convergence.step() == pytest.approx(0.05 * PS, rel=1e-12, abs=0)


def test_garbled_raw_output_fails(tmp_path):
    (tmp_path / "ladder.raw").write_text("Title: not a raw file\nNo. Variables: x\n")
    with pytest.raises(ngspice.SimulationError, match="ladder.raw"):
        convergence.read_delays(tmp_path, three_lines(), (2, 4))


def test_missing_raw_output_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        convergence.read_delays(tmp_path, three_lines(), (2, 4))


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_one_section_matches_hand_rc(tmp_path):
    # Far end of 893 ohm into 23 fF: tau 20.539 ps, and after a 1 ps ramp the
    # 50% point trails the source's by ln2 tau + ramp^2 / (24 tau) = 14.2386 ps.
    figures = two_lines(resistance=(893.0, 893.0), ground=(46 * FF, 46 * FF), coupling=0.0)
    found = convergence.delays(figures, (1,), tmp_path)

    for case in ("quiet", "same", "opposite"):
        assert found[1][case] == pytest.approx(14.2386 * PS, rel=1e-4, abs=0)


@pytest.mark.ngspice
def test_output_without_a_k_fails(tmp_path):
    convergence.delays(three_lines(), (1, 2), tmp_path)
    with pytest.raises(ngspice.SimulationError, match="no trace v\\(k4_quiet_line2_far\\)"):
        convergence.read_delays(tmp_path, three_lines(), (1, 2, 4))


@pytest.mark.ngspice
def test_crossing_late_in_the_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(convergence, "SPAN", 0.12)
    with pytest.raises(VulpineError, match="met1_3x1000_s1 K 1, neighbours .* lies beyond 80%"):
        convergence.delays(three_lines(), (1, 2), tmp_path)


@pytest.mark.ngspice
def test_halving_the_step_leaves_the_delays(tmp_path):
    whole = convergence.delays(three_lines(), (4, 8), tmp_path / "whole")
    halved = convergence.delays(three_lines(), (4, 8), tmp_path / "halved", share=0.5)

    for count, by_case in whole.items():
        for case, delay in by_case.items():
            limit = max(HALVING_PS * PS, HALVING_SHARE * halved[count][case])
            assert abs(delay - halved[count][case]) < limit, (count, case)


@pytest.mark.ngspice
def test_study_of_a_long_line_set(tmp_path):
    found = convergence.study(three_lines(), (2, 4, 8, 16), tmp_path)

    assert found.chosen == 8
    assert [row[:2] for row in found.rows()[:3]] == [(2, "quiet"), (2, "same"), (2, "opposite")]
    assert found.rows()[-1][3] is None
    for count in (2, 4, 8):
        for case in ("quiet", "same", "opposite"):
            change = abs(found.delays[2 * count][case] - found.delays[count][case]) / found.delays[count][case]
            assert found.changes[count][case] == pytest.approx(change, rel=1e-12, abs=0)
    assert max(found.changes[4].values()) >= 0.005 > max(found.changes[8].values())
    assert found.to_json()["chosen"] == 8


def test_pairs_past_line9_are_coupled():
    # Names compare as text, so line10 sorts before line9; the pair must still be taken.
    bus = LineSet("met1_11x100_s1", "met1", 11, 100.0, 0.14, 0.14, 1)
    lines = bus.lines
    figures = Figures(bus, "tt", "nominal", dict.fromkeys(lines, 89.0), dict.fromkeys(lines, 89.0),
                      dict.fromkeys(lines, 4 * FF), dict.fromkeys(bus.pairs, 11 * FF))
    ladder = ladders.build(figures, 2)

    assert ladder.total_coupling("line9", "line10") == pytest.approx(11 * FF, rel=1e-12)
    assert ladder.total_coupling("line10", "line11") == pytest.approx(11 * FF, rel=1e-12)
