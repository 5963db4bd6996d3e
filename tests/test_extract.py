# ----------------------------------------------------------------------------
# test_extract.py  Magic extraction of kit cells
# ----------------------------------------------------------------------------
import dataclasses

import pytest

from vulpine import VulpineError, kit as kits
from vulpine.extract import cells, netlist

pytestmark = pytest.mark.magic

CELL = "sky130_fd_sc_hd__inv_2"


@pytest.fixture(scope="module")
def kit():
    return kits.load()


def test_extraction_keeps_ports_and_transistors(kit, tmp_path):
    path = cells.extract(kit, "tt", CELL, tmp_path)
    assert path == kits.netlist_path("tt", CELL, tmp_path)
    extracted = netlist.read(path, CELL)
    assert extracted.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert sum(extracted.sizes().values()) == 4
    assert sum(value for _, _, value in extracted.capacitors) > 1e-15


def test_missing_gds_names_the_file_and_keeps_the_earlier_netlist(kit, tmp_path):
    earlier = kits.netlist_path("tt", CELL, tmp_path)
    earlier.parent.mkdir(parents=True)
    earlier.write_text("earlier result\n")
    broken = dataclasses.replace(kit, table=dict(kit.table, gds="libs.ref/absent/absent.gds"))
    with pytest.raises(VulpineError, match="absent.gds"):
        cells.extract(broken, "tt", CELL, tmp_path)
    assert earlier.read_text() == "earlier result\n"


def test_unknown_cell_fails_before_magic(kit, tmp_path):
    with pytest.raises(VulpineError, match="nokit"):
        cells.extract(kit, "tt", "nokit", tmp_path)
    assert not (tmp_path / "build").exists()


def test_wrong_port_order_fails(kit, tmp_path, cases):
    cell = kit.cell(CELL)
    swapped = tmp_path / "swapped.spice"
    swapped.write_text((cases / "extracted_inv_2.spice").read_text()
                       .replace(".subckt sky130_fd_sc_hd__inv_2 A VGND", ".subckt sky130_fd_sc_hd__inv_2 VGND A"))
    with pytest.raises(VulpineError, match="ports VGND A"):
        cells.check(swapped, kit, cell)


def test_missing_transistor_fails(kit, tmp_path, cases):
    cell = kit.cell(CELL)
    short = tmp_path / "short.spice"
    lines = (cases / "extracted_inv_2.spice").read_text().splitlines()
    short.write_text("\n".join(line for line in lines if not line.startswith("X0 ")) + "\n")
    with pytest.raises(VulpineError, match="transistors differ"):
        cells.check(short, kit, cell)
