# ----------------------------------------------------------------------------
# test_netlist.py  extracted subcircuits, sizes and SPICE numbers
# ----------------------------------------------------------------------------
import re

import pytest

from vulpine import VulpineError, kit
from vulpine.extract import netlist

INV_2 = "sky130_fd_sc_hd__inv_2"
NFET  = "sky130_fd_pr__nfet_01v8"
PFET  = "sky130_fd_pr__pfet_01v8_hvt"


@pytest.fixture
def netlists(cases):
    return cases / "netlists"


def rounded(devices):
    return [(model, round(width, 9), round(length, 9)) for model, width, length in devices]


def line_of(path, text):
    return next(number for number, line in enumerate(path.read_text().splitlines(), 1) if text in line)


# Good netlists
def test_magic_inv_2_reads_whole(netlists):
    cell = netlist.read(netlists / "inv_2_magic.spice", INV_2)

    assert cell.name             == INV_2
    assert cell.ports            == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert rounded(cell.devices) == [(PFET, 1.0, 0.15), (NFET, 0.65, 0.15), (NFET, 0.65, 0.15), (PFET, 1.0, 0.15)]
    assert len(cell.capacitors)  == 7
    assert cell.capacitors[3]    == ("A", "Y", pytest.approx(0.08939e-15, rel=1e-12, abs=0))



def test_subcircuit_names_match_in_any_case(netlists):
    cell = netlist.read(netlists / "inv_2_magic.spice", INV_2.upper())

    assert cell.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")

def test_kit_style_reads_with_continued_lines(netlists):
    cell = netlist.read(netlists / "inv_2_kit.spice", INV_2)

    assert rounded(cell.devices) == [(NFET, 0.65, 0.15), (PFET, 1.0, 0.15), (NFET, 0.65, 0.15), (PFET, 1.0, 0.15)]
    assert cell.capacitors       == []


def test_kit_and_magic_sizes_compare_equal(netlists):
    magic = netlist.read(netlists / "inv_2_magic.spice", INV_2)
    style = netlist.read(netlists / "inv_2_kit.spice", INV_2)
    real  = netlist.read(kit.load().spice, INV_2)

    assert magic.sizes() == style.sizes() == real.sizes()
    assert magic.sizes() == {(NFET, 0.65, 0.15): 2, (PFET, 1.0, 0.15): 2}


def test_sizes_tell_different_cells_apart(netlists):
    magic = netlist.read(netlists / "inv_2_magic.spice", INV_2)
    other = netlist.read(kit.load().spice, "sky130_fd_sc_hd__inv_4")

    assert magic.sizes() != other.sizes()


# Garbled netlists
@pytest.mark.parametrize("name, bad_line, message", [
    ("capacitor_word.spice", "C1 A Y small", "'small' is not a number"),
    ("no_width.spice",       "pd=1.82 l=",   "w and l"),
], ids=["capacitor word", "no width"])
def test_garbled_lines_raise_naming_file_and_line(netlists, name, bad_line, message):
    path = netlists / name

    with pytest.raises(VulpineError, match=message) as error:
        netlist.read(path, INV_2)

    assert f"{path}:{line_of(path, bad_line)}:" in str(error.value)


@pytest.mark.parametrize("name, message", [
    ("no_ends.spice", "has no .ends"),
    ("twice.spice",   f"two subcircuits named {INV_2}"),
])
def test_garbled_files_raise_naming_the_file(netlists, name, message):
    path = netlists / name

    with pytest.raises(VulpineError, match=re.escape(message)) as error:
        netlist.read(path, INV_2)

    assert str(path) in str(error.value)


def test_an_element_other_than_transistor_or_capacitor_raises(cases):
    path = cases / "rc_cell.spice"

    with pytest.raises(VulpineError, match="r1 is neither"):
        netlist.read(path, "rc_cell")


def test_a_missing_subcircuit_raises(netlists):
    with pytest.raises(VulpineError, match="no subcircuit sky130_fd_sc_hd__nand2_1"):
        netlist.read(netlists / "inv_2_magic.spice", "sky130_fd_sc_hd__nand2_1")


def test_a_missing_file_raises(netlists):
    with pytest.raises(VulpineError, match="not found"):
        netlist.read(netlists / "absent.spice", INV_2)


# Numbers
@pytest.mark.parametrize("text, value", [
    ("650000u",  0.65),
    ("150000u",  0.15),
    ("1e+06u",   1.0),
    ("0.08939f", 0.08939e-15),
    ("1meg",     1e6),
    ("1MEG",     1e6),
    ("1M",       1e-3),
    ("10k",      1e4),
    ("2.5n",     2.5e-9),
    ("5fF",      5e-15),
    (".5p",      0.5e-12),
    ("-3",       -3.0),
    ("0.65",     0.65),
])
def test_number_reads_spice_suffixes(text, value):
    assert netlist.number(text, "here") == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["small", "", "1.2.3", "u5", "1e+06 u"])
def test_a_word_that_is_not_a_number_raises(text):
    with pytest.raises(VulpineError, match="here"):
        netlist.number(text, "here")
