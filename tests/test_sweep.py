# ----------------------------------------------------------------------------
# test_sweep.py  sweep decks against closed forms in ngspice
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from vulpine import VulpineError
from vulpine.drivers.sweep import Arc, Point, Request, Setup, chunk_size, sweep
from vulpine.sim import ngspice
from vulpine.solver.measure import FALL, RISE, Thresholds

from conftest import CASES, serial

RESISTANCE = 10e3
LOAD       = 20e-15
VDD        = 1.8

pytestmark = pytest.mark.ngspice


def setup(cell="rc_cell", settle=2e5):
    return Setup(cell, ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), ("VPWR", "VPB"), ("VGND", "VNB"),
                 "tt", "tt", VDD, 25.0, str(CASES / "no_models.lib"), str(CASES / "rc_cell.spice"), Thresholds(), settle)


def ramp_into_rc(ramp, tau, share):
    """Time after the ramp's start at which an RC node reaches the share of the swing."""
    def level(time):
        if time <= ramp:
            return (time - tau * (1 - math.exp(-time / tau))) / ramp
        at_end = (ramp - tau * (1 - math.exp(-ramp / tau))) / ramp
        return 1 - (1 - at_end) * math.exp(-(time - ramp) / tau)
    return brentq(lambda time: level(time) - share, 0, ramp + 50 * tau)


# Closed form
@pytest.mark.parametrize("sense", [RISE, FALL])
def test_ramp_into_rc_matches_closed_form(tmp_path, sense):
    arc = Arc("rc_cell", "A", "Y", (), "positive_unate")
    point = Point(100e-12, LOAD, sense)
    found = sweep([Request("delay", setup(), arc, [point], tmp_path)], serial)[0][point]

    ramp, tau = Thresholds().ramp(100e-12), RESISTANCE * LOAD
    delay = ramp_into_rc(ramp, tau, 0.5) - ramp / 2
    slew = ramp_into_rc(ramp, tau, 0.8) - ramp_into_rc(ramp, tau, 0.2)
    assert found["output_sense"] == sense
    assert found["delay"] == pytest.approx(delay, rel=0.01)
    assert found["transition"] == pytest.approx(slew, rel=0.01)


def test_wrong_sense_fails(tmp_path):
    arc = Arc("rc_cell", "A", "Y", (), "negative_unate")
    with pytest.raises(VulpineError, match="does not end"):
        sweep([Request("delay", setup(), arc, [Point(100e-12, LOAD, RISE)], tmp_path)], serial)


# Pin charge
def test_pin_charge_over_swing_is_the_capacitor(tmp_path):
    arc = Arc("cap_cell", "A", "Y", (), "positive_unate")
    points = [Point(50e-12, 1e-15, RISE), Point(50e-12, 1e-15, FALL)]
    found = sweep([Request("charge", setup("cap_cell"), arc, points, tmp_path)], serial)[0]
    for point in points:
        assert found[point]["capacitance"] == pytest.approx(5e-15, rel=0.01)


# Run length
def test_short_runs_are_rerun_longer(tmp_path):
    arc = Arc("rc_cell", "A", "Y", (), "positive_unate")
    point = Point(10e-12, 50e-15, RISE)
    found = sweep([Request("delay", setup(settle=0.0), arc, [point], tmp_path)], serial)[0]
    assert found[point]["delay"] == pytest.approx(math.log(2) * RESISTANCE * 50e-15, rel=0.03)
    assert len(list(tmp_path.glob("delay-a*"))) > 1


def test_runs_that_never_settle_fail_by_count(tmp_path):
    arc = Arc("rc_cell", "A", "Y", (), "positive_unate")
    point = Point(10e-12, 100e-12, RISE)
    with pytest.raises(VulpineError, match="had not settled"):
        sweep([Request("delay", setup(settle=0.0), arc, [point], tmp_path)], serial)


# Broken runs
def test_missing_netlist_names_the_run_folder(tmp_path):
    broken = setup()
    broken = Setup(**{**broken.__dict__, "netlist": str(tmp_path / "absent.spice")})
    arc = Arc("rc_cell", "A", "Y", (), "positive_unate")
    with pytest.raises(ngspice.SimulationError, match=str(tmp_path)):
        sweep([Request("delay", broken, arc, [Point(100e-12, LOAD, RISE)], tmp_path)], serial)


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "p0000.raw"
    raw.write_text("Title: not a raw file\nNo. Variables: x\n")
    with pytest.raises(ngspice.SimulationError, match="p0000.raw"):
        ngspice.waveforms(raw, ["v(a)"])


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        ngspice.waveforms(tmp_path / "absent.raw", ["v(a)"])


# Batch size
@pytest.mark.parametrize("total, workers, size", [(10, 2, 20), (80, 2, 20), (81, 2, 21), (400, 2, 100), (400, 0, 200)])
def test_batches_hold_at_least_twenty_points_and_two_batches_a_worker(total, workers, size):
    assert chunk_size(total, workers) == size
