# ----------------------------------------------------------------------------
# test_pin_capacitance.py  capacitor search and driver decks
# ----------------------------------------------------------------------------
import re

import numpy as np
import pytest

from vulpine import VulpineError, kit as kits
from vulpine.drivers import pin_capacitance
from vulpine.drivers.pin_capacitance import CAPACITORS, Driver, Load, equivalent, largest
from vulpine.drivers.sweep import Setup
from vulpine.solver.measure import FALL, RISE, Thresholds

from conftest import CASES, serial

PS, FF = 1e-12, 1e-15

# Agreement of the search with a plain capacitor
SEARCH_SHARE = 0.001


def curve(capacitance):
    """A driver delay that grows faster than the capacitor, as a real driver's does."""
    return 20 * PS + 4000 * capacitance + 3e16 * capacitance ** 2


PLAIN = [curve(capacitance) for capacitance in CAPACITORS]


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("capacitance", [CAPACITORS[0], CAPACITORS[5], 3.3 * FF, 27.7 * FF, CAPACITORS[-1]],
                         ids=["first", "on the grid", "between", "last interval", "last"])
def test_search_finds_the_capacitor_of_a_delay(capacitance):
    found = equivalent(CAPACITORS, PLAIN, curve(capacitance))
    assert found == pytest.approx(capacitance, rel=SEARCH_SHARE, abs=0)


def test_capacitors_run_span_a_half_to_thirty_two_femtofarads():
    assert (CAPACITORS[0], CAPACITORS[-1]) == pytest.approx((0.5 * FF, 32 * FF), rel=1e-12, abs=0)
    assert np.diff(np.log2(CAPACITORS)) == pytest.approx(0.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("target", [curve(CAPACITORS[0]) - 0.01 * PS, curve(CAPACITORS[-1]) + 0.01 * PS],
                         ids=["below", "above"])
def test_a_delay_the_capacitors_cannot_bracket_fails(target):
    with pytest.raises(VulpineError, match="so the search cannot bracket it"):
        equivalent(CAPACITORS, PLAIN, target, "nokit:A")


def test_a_delay_that_falls_with_the_capacitor_fails():
    delays = list(PLAIN)
    delays[5], delays[6] = delays[6], delays[5]
    with pytest.raises(VulpineError, match="does not grow with the capacitor"):
        equivalent(CAPACITORS, delays, PLAIN[10])


@pytest.mark.parametrize("capacitors, delays, target", [
    (CAPACITORS[:-1], PLAIN, PLAIN[3]),
    (CAPACITORS, PLAIN[:-1] + [float("nan")], PLAIN[3]),
    (CAPACITORS, PLAIN, float("nan")),
    (CAPACITORS[:1], PLAIN[:1], PLAIN[0]),
], ids=["unequal lists", "delay not a number", "target not a number", "one capacitor"])
def test_a_garbled_search_fails(capacitors, delays, target):
    with pytest.raises(VulpineError):
        equivalent(capacitors, delays, target)


# ----------------------------------------------------------------------------
# Largest over side states
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [1, -1])
def test_largest_takes_each_edge_from_its_own_state_in_either_order(order):
    states = [{10 * PS: (4.0 * FF, 3.0 * FF), 100 * PS: (4.4 * FF, 3.1 * FF)},
              {10 * PS: (3.5 * FF, 3.6 * FF), 100 * PS: (4.5 * FF, 2.9 * FF)}][::order]
    assert largest(states) == {10 * PS: (4.0 * FF, 3.6 * FF), 100 * PS: (4.5 * FF, 3.1 * FF)}


def test_largest_of_no_states_fails():
    with pytest.raises(VulpineError, match="no pin runs"):
        largest([])


def test_states_run_at_different_slews_fail():
    with pytest.raises(VulpineError, match="different slews"):
        largest([{10 * PS: (4.0 * FF, 3.0 * FF)}, {20 * PS: (4.0 * FF, 3.0 * FF)}])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def setup(cell, ports, inputs, outputs, netlist):
    return Setup(cell, ports, inputs, outputs, ("VPWR", "VPB"), ("VGND", "VNB"), "tt", "tt", 1.8, 25.0,
                 str(kits.load().models), str(netlist), Thresholds(), 0.0)


def inverter(netlist=CASES / "extracted_inv_2.spice", slews=(122.474 * PS,)):
    return Driver(setup("sky130_fd_sc_hd__inv_2", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), netlist),
                  slews, invert=True)


def test_inverting_driver_falls_into_a_rising_pin():
    assert (inverter().input_sense(RISE), inverter().input_sense(FALL)) == (FALL, RISE)
    assert inverter(slews=(10 * PS, 50 * PS, 200 * PS)).middle == 50 * PS


def test_driver_of_two_inputs_is_refused():
    wide = setup("nokit", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",), "nokit.spice")
    with pytest.raises(VulpineError, match="one input and one output"):
        Driver(wide, (10 * PS,), invert=True)


def test_deck_holds_the_side_inputs_and_loads_the_other_outputs():
    mux = setup("sky130_fd_sc_hd__mux2_1", ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"),
                ("A0", "A1", "S"), ("X",), "mux.spice")
    loads = [Load(capacitance=2 * FF), Load(setup=mux, pin="S", side=(("A0", 1), ("A1", 0)), least=0.5 * FF)]

    text = pin_capacitance.deck(inverter(), loads, [(122.474 * PS, RISE)])

    assert "xdrive0 drive VGND VNB VPB VPWR n0 sky130_fd_sc_hd__inv_2\nc0 n0 0 2.000000e-15" in text
    assert "xdrive1 drive VGND VNB VPB VPWR n1 sky130_fd_sc_hd__inv_2" in text
    assert "vn1_A0 n1_A0 0 {vdd}" in text and "vn1_A1 n1_A1 0 0" in text
    assert "cn1_X n1_X 0 5.000000e-16" in text
    assert "xcell1 n1_A0 n1_A1 n1 VGND VNB VPB VPWR n1_X sky130_fd_sc_hd__mux2_1" in text
    assert "vin drive 0 pwl(0.000000000e+00 1.8 1.000000000e-11 1.8 " in text
    assert "write p0000.raw v(drive) v(n0) v(n1)" in text
    assert [line for line in text.splitlines() if line.startswith(".include") and "libs.tech" not in line] == [
        f'.include "{CASES / "extracted_inv_2.spice"}"', '.include "mux.spice"']


def test_a_pin_without_the_level_of_an_input_is_refused():
    mux = setup("sky130_fd_sc_hd__mux2_1", ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X"),
                ("A0", "A1", "S"), ("X",), "mux.spice")
    with pytest.raises(VulpineError, match="no level for input A1"):
        pin_capacitance.deck(inverter(), [Load(setup=mux, pin="S", side=(("A0", 1),))], [(10 * PS, RISE)])


def test_a_driver_that_is_also_the_cell_is_included_once():
    pin = Load(setup=inverter().setup, pin="A", least=0.5 * FF)
    text = pin_capacitance.deck(inverter(), [pin], [(10 * PS, FALL)])
    assert text.count("extracted_inv_2.spice") == 1


@pytest.mark.parametrize("slew, step", [(10 * PS, 0.5 * PS), (120 * PS, 2 * PS), (45 * PS, 1.5 * PS)])
def test_step_follows_the_ramp_within_its_limits(slew, step):
    assert pin_capacitance.step(inverter(), slew) == pytest.approx(step, rel=1e-12, abs=0)


# ----------------------------------------------------------------------------
# Plain capacitor in ngspice
# ----------------------------------------------------------------------------
@pytest.mark.ngspice
def test_search_on_a_plain_capacitor_pin_returns_that_capacitor(tmp_path):
    plain = setup("cap_cell", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), CASES / "rc_cell.spice")
    load = Load(setup=plain, pin="A", least=0.5 * FF)

    found = pin_capacitance.capacitances(inverter(), [load], tmp_path, serial)

    (rise, fall), = found[load].values()
    print(f"cap_cell A, 5 fF: rise {rise * 1e15:.5f} fF, fall {fall * 1e15:.5f} fF")
    assert (rise, fall) == pytest.approx((5 * FF, 5 * FF), rel=SEARCH_SHARE, abs=0)
