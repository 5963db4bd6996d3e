# ----------------------------------------------------------------------------
# test_characterise.py  bad inputs leave earlier results intact
# ----------------------------------------------------------------------------
import pytest

from vulpine import VulpineError, kit as kits
from vulpine.__main__ import main
from vulpine.drivers import characterise
from vulpine.drivers.sweep import Point
from vulpine.solver.measure import FALL, RISE

CELL = "sky130_fd_sc_hd__inv_2"


@pytest.fixture
def root(tmp_path, cases):
    library = tmp_path / "build" / "lib" / "tt" / "vulpine_hd.lib"
    library.parent.mkdir(parents=True)
    library.write_text("earlier library\n")
    netlist = kits.netlist_path("tt", CELL, tmp_path)
    netlist.parent.mkdir(parents=True)
    netlist.write_text((cases / "extracted_inv_2.spice").read_text())
    return tmp_path


def test_garbled_netlist_names_the_file_and_keeps_the_library(root):
    netlist = kits.netlist_path("tt", CELL, root)
    netlist.write_text(netlist.read_text().replace("w=0.65", "w=wide", 1))
    with pytest.raises(VulpineError, match=f"{netlist}.*'wide' is not a number"):
        characterise.characterise(kits.load(), "tt", [CELL], root)
    assert (root / "build" / "lib" / "tt" / "vulpine_hd.lib").read_text() == "earlier library\n"


def test_missing_netlist_names_the_file(root):
    kits.netlist_path("tt", CELL, root).unlink()
    with pytest.raises(VulpineError, match="extracted netlist not found"):
        characterise.characterise(kits.load(), "tt", [CELL], root)


def test_command_line_reports_an_unknown_cell(root, capsys):
    assert main(["--root", str(root), "characterise", "--corner", "tt", "sky130_fd_sc_hd__inv_99"]) == 1
    assert "kit.toml" in capsys.readouterr().err
    assert (root / "build" / "lib" / "tt" / "vulpine_hd.lib").read_text() == "earlier library\n"


def test_command_line_rejects_a_wrong_kit(root, capsys):
    assert main(["--kit", "nokit", "--root", str(root), "sample"]) == 1
    assert "nokit" in capsys.readouterr().err


# Largest and worst picks
def charges(rise, fall):
    return {Point(1e-11, 1e-15, RISE): {"capacitance": rise}, Point(1e-11, 1e-15, FALL): {"capacitance": fall}}


@pytest.mark.parametrize("first, second", [((4e-15, 3e-15), (5e-15, 2e-15)), ((5e-15, 2e-15), (4e-15, 3e-15))])
def test_pin_capacitance_takes_the_larger_of_each_edge_in_either_order(first, second):
    pair = characterise.largest(characterise.largest(None, charges(*first)), charges(*second))
    assert pair == (5e-15, 3e-15)


def test_pin_capacitance_without_a_falling_run_fails():
    with pytest.raises(VulpineError, match="falling"):
        characterise.largest(None, {Point(1e-11, 1e-15, RISE): {"capacitance": 1e-15}})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_centre_is_the_largest_share_of_its_bound_in_either_order(order):
    checks = [{"error": 3e-12, "bound": 10e-12}, {"error": 1.5e-12, "bound": 2e-12}][::order]
    assert characterise.worst_centre(checks)["error"] == 1.5e-12


def test_worst_centre_of_nothing_fails():
    with pytest.raises(VulpineError):
        characterise.worst_centre([])
