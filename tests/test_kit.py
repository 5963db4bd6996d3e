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


# Device models
def test_device_models_keep_the_section_parameters_and_its_fet_files(kit):
    lines = kits.device_models(kit.models, "ss").splitlines()
    includes = [Path(line.split('"')[1]).relative_to(kit.models.parent).as_posix() for line in lines
                if line.startswith(".include")]

    assert ".param corner_factor=1" in lines
    assert includes == ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_nom.spice",
                        "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                        "continuous/models_fet.spice"]


def test_device_models_of_a_missing_section_or_file_fail(kit, tmp_path):
    with pytest.raises(VulpineError, match="no section .lib nokit"):
        kits.device_models(kit.models, "nokit")
    library = tmp_path / "models.lib"
    library.write_text(".lib tt\n.param corner_factor=1\n.include continuous/models_fet.spice\n.endl tt\n")
    with pytest.raises(VulpineError, match="models_fet.spice: model file of section .lib tt not found"):
        kits.device_models(library, "tt")
    with pytest.raises(VulpineError, match="model library not found"):
        kits.device_models(tmp_path / "absent.lib", "tt")
