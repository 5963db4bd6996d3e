# ----------------------------------------------------------------------------
# test_kit.py  kit table, corners, cells and netlist paths
# ----------------------------------------------------------------------------
import tomllib
from pathlib import Path

import pytest

from vulpine import VulpineError, kit as kits

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def kit():
    return kits.load()


# Netlist template
def test_signoff_netlist_template_resolves_for_every_corner_and_cell(kit):
    configuration = tomllib.loads((ROOT / "signoff" / "vulpine.toml").read_text())
    template = configuration["library"]["netlist"]
    assert template == kits.NETLIST_TEMPLATE
    assert set(kit.corners) == {"tt", "ss", "ff"}
    for corner in kit.corners:
        for cell in kit.table["cell"]:
            resolved = Path(template.format(corner=corner, cell=cell))
            assert resolved == kits.netlist_path(corner, cell)
            assert resolved.parts[:3] == ("build", "extracted", corner)


def test_signoff_judges_the_sample_cells(kit):
    configuration = tomllib.loads((ROOT / "signoff" / "vulpine.toml").read_text())
    assert configuration["library"]["cells"] == kit.sample["cells"]
    assert "sky130_fd_sc_hd__nand2_1" in kit.sample["cells"]


def test_signoff_corners_are_the_kit_table_corners(kit):
    configuration = tomllib.loads((ROOT / "signoff" / "vulpine.toml").read_text())
    for entry in configuration["corner"]:
        corner = kit.corner(entry["name"])
        assert (entry["process"], entry["vdd"], entry["temp"]) == (corner.process, corner.vdd, corner.temp)


# Names
def test_unknown_kit_fails():
    with pytest.raises(VulpineError, match="nokit"):
        kits.load("nokit")


def test_unknown_cell_names_the_table(kit):
    with pytest.raises(VulpineError, match="kit.toml.*nokit"):
        kit.cell("nokit")


def test_unknown_corner_fails(kit):
    with pytest.raises(VulpineError, match="'sf'"):
        kit.corner("sf")


def test_missing_kit_folder_fails(tmp_path):
    with pytest.raises(VulpineError, match="does not exist"):
        kits.load("sky130A", tmp_path)


# Cells
def test_cells_keep_the_kit_port_order(kit):
    cell = kit.cell("sky130_fd_sc_hd__ebufn_4")
    assert cell.ports == ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z")
    assert cell.inputs(kit) == ("A", "TE_B")
    assert cell.outputs == ("Z",)


def test_area_comes_from_the_lef(kit):
    assert kit.area("sky130_fd_sc_hd__inv_2") == pytest.approx(1.38 * 2.72, rel=1e-6, abs=0)


def test_missing_subcircuit_names_the_file(tmp_path):
    spice = tmp_path / "cells.spice"
    spice.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(VulpineError, match="cells.spice: no subcircuit inv"):
        kits.subcircuit_ports(spice, "inv")
