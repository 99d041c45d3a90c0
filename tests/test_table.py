# ---------------------------------------------------------------------------
# test_table.py: grids, interpolation, midpoint rule and refinement
# ---------------------------------------------------------------------------

import math

import numpy
import pytest

from gapin.table import (Table, geometric_axis, holdout_points, midpoint_errors,
                         midpoints, range_of, refine)


SLEWS  = [0.01, 0.04, 0.16]
LOADS  = [0.5, 2.0, 8.0]
VALUES = [[10.0, 14.0, 22.0],
          [20.0, 30.0, 50.0],
          [40.0, 65.0, 110.0]]


def bilinear(dx1, dx2, v00, v10, v01, v11):
    return ((1 - dx1) * (1 - dx2) * v00 + dx1 * (1 - dx2) * v10
            + dx1 * dx2 * v11 + (1 - dx1) * dx2 * v01)


# --- Axes ------------------------------------------------------------------

def test_geometric_axis():
    axis = geometric_axis(0.5, 64.0, 8)
    assert axis[0] == 0.5 and axis[-1] == 64.0 and axis.size == 8
    assert numpy.allclose(axis[1:] / axis[:-1], 2.0)
    assert numpy.allclose(midpoints([1.0, 4.0, 16.0]), [2.0, 8.0])


@pytest.mark.parametrize("first, last, count", [(0.0, 1.0, 8), (1.0, 1.0, 8), (1.0, 2.0, 1)])
def test_geometric_axis_refuses(first, last, count):
    with pytest.raises(ValueError):
        geometric_axis(first, last, count)


# --- Lookup ----------------------------------------------------------------

@pytest.mark.parametrize("x, y, expected", [
    (0.07,  6.5,  bilinear(0.25, 0.75, 30.0, 65.0, 50.0, 110.0)),    # last interval
    (0.004, 0.35, bilinear(-0.2, -0.1, 10.0, 20.0, 14.0, 30.0)),     # below the first
    (0.22,  9.2,  bilinear(1.5,  1.2,  30.0, 65.0, 50.0, 110.0)),    # past the last
])
def test_lookup(x, y, expected):
    assert Table(SLEWS, LOADS, VALUES).lookup(x, y) == pytest.approx(expected, rel=1e-12, abs=0)


def test_lookup_numbers():
    table = Table(SLEWS, LOADS, VALUES)
    assert table.lookup(0.07, 6.5) == pytest.approx(58.4375, rel=1e-12, abs=0)
    assert table.lookup(0.004, 0.35) == pytest.approx(7.72, rel=1e-12, abs=0)
    assert table.lookup(0.22, 9.2) == pytest.approx(151.5, rel=1e-12, abs=0)
    assert table.lookup(0.04, 2.0) == 30.0


def test_lookup_one_axis():
    table = Table([1.0, 2.0, 4.0], None, [3.0, 5.0, 13.0])
    assert table.lookup(3.0) == pytest.approx(9.0)
    assert table.lookup(0.5) == pytest.approx(2.0)
    assert table.lookup(5.0) == pytest.approx(17.0)
    with pytest.raises(ValueError):
        table.lookup(3.0, 1.0)


@pytest.mark.parametrize("index_1, index_2, values", [
    (SLEWS, LOADS, [row[:2] for row in VALUES]),
    ([0.01, 0.04, 0.04], LOADS, VALUES),
    ([0.01, 0.16, 0.04], LOADS, VALUES),
    (SLEWS, LOADS, [[10.0, 14.0, 22.0], [20.0, math.nan, 50.0], [40.0, 65.0, 110.0]]),
    (SLEWS, [0.5, math.nan, 8.0], VALUES),
    (SLEWS, None, VALUES),
])
def test_garbled_table(index_1, index_2, values):
    with pytest.raises(ValueError):
        Table(index_1, index_2, values)


# --- Midpoint rule ---------------------------------------------------------

# Axes [1, 9] put the midpoint at a quarter of each interval, so the lookup
# of a constant table is exact and the bounds are met to the last bit.
@pytest.mark.parametrize("table_value, simulated, missed", [
    (410.0,       400.0, False),    # 2.5 % bound holds
    (410.0078125, 400.0, True),
    (389.9921875, 400.0, True),
    (405.0,       400.0, False),    # 1.25 %, though 5 ps off
    (21.0,        20.0,  False),    # 1 ps bound holds
    (21.0078125,  20.0,  True),
    (18.9921875,  20.0,  True),
    (20.75,       20.0,  False),    # 0.75 ps, though 3.75 % off
])
def test_midpoint_rule(table_value, simulated, missed):
    table = Table([1.0, 9.0], [1.0, 9.0], numpy.full((2, 2), table_value))
    errors, misses = midpoint_errors(table, [[simulated]], 2.5, 1.0)
    assert misses[0, 0] == missed
    assert errors[0, 0] == pytest.approx(100.0 * (table_value - simulated) / simulated)


def test_midpoint_rule_refuses():
    table = Table([1.0, 9.0], [1.0, 9.0], numpy.full((2, 2), 400.0))
    with pytest.raises(ValueError):
        midpoint_errors(table, [[math.nan]], 2.5, 1.0)
    with pytest.raises(ValueError):
        midpoint_errors(table, [[400.0, 400.0]], 2.5, 1.0)


# --- Refinement ------------------------------------------------------------

def test_refine_limit():
    axis = 2.0 ** numpy.arange(8)
    missed = numpy.zeros((7, 7), dtype=bool)
    for row, column in [(0, 1), (2, 1), (2, 2), (2, 4), (3, 4), (5, 1), (5, 4), (6, 1)]:
        missed[row, column] = True

    new_1, new_2, inserted_1, inserted_2 = refine(axis, axis, missed, limit=12)

    # rows 2 and 5 hold most misses, then the tie of rows 0, 3 and 6 goes to 0 and 3
    assert new_1.size == 12
    assert numpy.allclose(inserted_1, numpy.sqrt(axis[[0, 2, 3, 5]] * axis[[1, 3, 4, 6]]))
    assert numpy.allclose(inserted_2, numpy.sqrt(axis[[1, 2, 4]] * axis[[2, 3, 5]]))
    assert new_2.size == 11
    assert numpy.all(numpy.diff(new_1) > 0) and numpy.all(numpy.diff(new_2) > 0)


def test_refine_full_axis():
    axis = 2.0 ** numpy.arange(16)
    new_1, _, inserted_1, _ = refine(axis, axis[:8], numpy.ones((15, 7), dtype=bool))
    assert inserted_1.size == 0 and numpy.array_equal(new_1, axis)
    with pytest.raises(ValueError):
        refine(2.0 ** numpy.arange(17), axis[:8], numpy.ones((16, 7), dtype=bool))
    with pytest.raises(ValueError):
        refine(axis, axis[:8], numpy.ones((7, 7), dtype=bool))


# --- Hold-out points -------------------------------------------------------

def test_holdout_points():
    index_1 = geometric_axis(0.01, 1.5, 8)
    index_2 = geometric_axis(0.5, 40.0, 8)
    points = holdout_points(index_1, index_2, 20)
    assert points == holdout_points(index_1, index_2, 20)
    assert points != holdout_points(index_1, index_2, 20, seed=1)

    x, y = points[0]
    assert index_1[-2] < x < index_1[-1] and index_2[-2] < y < index_2[-1]
    for x, y in points:
        for axis, value in ((index_1, x), (index_2, y)):
            low = numpy.searchsorted(axis, value) - 1
            fraction = math.log(value / axis[low]) / math.log(axis[low + 1] / axis[low])
            assert 0.2 <= fraction <= 0.8


# --- Ranges ----------------------------------------------------------------

def test_range_of():
    assert range_of([2.5, 1.25, 4.0]) == (1.25, 4.0)
    assert range_of([4.0, 1.25, 2.5]) == (1.25, 4.0)
    with pytest.raises(ValueError):
        range_of([])
    with pytest.raises(ValueError):
        range_of([1.0, math.nan])
