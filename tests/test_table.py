# ----------------------------------------------------------------------------
# test_table.py  bilinear lookup in NLDM tables
# ----------------------------------------------------------------------------
import itertools

import numpy as np
import pytest

from vulpine import VulpineError
from vulpine.drivers.liberty import NS, PF, Table

SLEWS = np.array([0.01, 0.05, 0.2, 0.6, 1.5]) * NS
LOADS = np.array([0.0005, 0.002, 0.01, 0.08]) * PF


def bilinear(slew, load):
    x, y = slew / NS, load / PF
    return 1 + 2 * x + 5 * y + 7 * x * y


@pytest.fixture
def table():
    return Table(SLEWS, LOADS, bilinear(SLEWS[:, None], LOADS[None, :]))


# Bilinear function
@pytest.mark.parametrize("slew, load", [
    (0.13 * NS, 0.005  * PF),
    (0.03 * NS, 0.001  * PF),
    (1.2  * NS, 0.05   * PF),
    (0.03 * NS, 0.05   * PF),
    (1.2  * NS, 0.001  * PF),
], ids=["inside", "first intervals", "last intervals", "first slew last load", "last slew first load"])
def test_off_the_grid_in_both_axes(table, slew, load):
    assert table.at(slew, load) == pytest.approx(bilinear(slew, load), rel=1e-12, abs=0)


def test_on_every_grid_point(table):
    for row, column in itertools.product(range(len(SLEWS)), range(len(LOADS))):
        assert table.at(SLEWS[row], LOADS[column]) == pytest.approx(table.values[row, column], rel=1e-12, abs=0)


@pytest.mark.parametrize("slew, load", [(SLEWS[2], 0.03 * PF), (0.4 * NS, LOADS[1])], ids=["on a slew", "on a load"])
def test_on_a_grid_line(table, slew, load):
    assert table.at(slew, load) == pytest.approx(bilinear(slew, load), rel=1e-12, abs=0)


# Hand calculations
def test_two_by_two_by_hand():
    # x = 0.25 and y = 0.75, so a swap of the axes gives 52.5.
    table = Table([1, 3], [2, 6], [[10, 30], [50, 110]])

    assert table.at(1.5, 5) == pytest.approx(42.5, rel=1e-12, abs=0)


@pytest.mark.parametrize("slew, load, value", [
    (0.5, 1.0,  2.5),
    (2.0, 3.5, 19.5),
], ids=["first cell", "last cell"])
def test_cell_centres_of_a_curved_table_by_hand(slew, load, value):
    # A table that is not bilinear overall shows a lookup in the wrong cell.
    slews, loads = np.array([0.0, 1.0, 3.0]), np.array([0.0, 2.0, 5.0])
    table = Table(slews, loads, slews[:, None] ** 2 + loads[None, :] ** 2)

    assert table.at(slew, load) == pytest.approx(value, rel=1e-12, abs=0)


# Refusals
@pytest.mark.parametrize("slew, load", [
    (0.009 * NS, 0.005  * PF),
    (1.6   * NS, 0.005  * PF),
    (0.13  * NS, 0.0004 * PF),
    (0.13  * NS, 0.09   * PF),
    (np.nan,     0.005  * PF),
], ids=["slew below", "slew above", "load below", "load above", "nan"])
def test_a_point_outside_the_index_raises(table, slew, load):
    with pytest.raises(VulpineError, match="outside the table"):
        table.at(slew, load)


@pytest.mark.parametrize("slews, loads, values", [
    ([1, 1, 2], [1, 2],    np.zeros((3, 2))),
    ([1, 3, 2], [1, 2],    np.zeros((3, 2))),
    ([1, 2],    [2, 1],    np.zeros((2, 2))),
    ([1],       [1, 2],    np.zeros((1, 2))),
    ([1, 2],    [1, 2, 3], np.zeros((2, 2))),
    ([1, 2],    [1, 2, 3], np.zeros((3, 2))),
], ids=["repeated slew", "falling slew", "falling load", "one slew", "too few columns", "transposed"])
def test_a_bad_index_or_shape_raises(slews, loads, values):
    with pytest.raises(VulpineError):
        Table(slews, loads, values)


def test_an_index_holding_nan_raises():
    with pytest.raises(VulpineError):
        Table([1, np.nan, 3], [1, 2], np.zeros((3, 2)))
