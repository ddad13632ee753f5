import math

import pytest

from etalonlib.interp import OutOfIndex, lookup, lookup_1d

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0]
VALUES = [[1.0, 2.0, 3.0],
          [4.0, 6.0, 9.0],
          [8.0, 13.0, 21.0]]


# TWO AXES

def test_off_grid_in_last_interval():
    # Corners 6, 9, 13, 21 at dx1 = 0.25 and dx2 = 0.75:
    # 0.75*0.25*6 + 0.25*0.25*13 + 0.25*0.75*21 + 0.75*0.75*9 = 10.9375
    assert lookup(SLEWS, LOADS, VALUES, 2.5, 35.0) == pytest.approx(10.9375, rel=1e-12)


def test_off_grid_in_first_interval():
    # Corners 1, 2, 4, 6 at dx1 = 0.5 and dx2 = 0.25:
    # 0.5*0.75*1 + 0.5*0.75*4 + 0.5*0.25*6 + 0.5*0.25*2 = 2.875
    assert lookup(SLEWS, LOADS, VALUES, 1.5, 12.5) == pytest.approx(2.875, rel=1e-12)


def test_off_grid_in_one_axis():
    assert lookup(SLEWS, LOADS, VALUES, 3.0, 20.0) == pytest.approx(9.5)
    assert lookup(SLEWS, LOADS, VALUES, 2.0, 30.0) == pytest.approx(7.5)


def test_on_every_grid_point():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert lookup(SLEWS, LOADS, VALUES, slew, load) == VALUES[i][j]


def test_on_last_index_value():
    assert lookup(SLEWS, LOADS, VALUES, 4.0, 40.0) == 21.0
    assert lookup(SLEWS, LOADS, VALUES, 4.0 * (1 + 5e-10), 40.0 * (1 + 5e-10)) == pytest.approx(21.0)


@pytest.mark.parametrize("slew, load", [
    (0.999, 20.0), (4.001, 20.0), (2.0, 9.99), (2.0, 40.01),
    (4.0 * (1 + 2e-9), 20.0), (2.0, 10.0 * (1 - 2e-9)),
])
def test_outside_is_an_error(slew, load):
    with pytest.raises(OutOfIndex):
        lookup(SLEWS, LOADS, VALUES, slew, load)


def test_one_row_table():
    assert lookup([2.0], LOADS, [VALUES[1]], 2.0, 30.0) == pytest.approx(7.5)
    with pytest.raises(OutOfIndex):
        lookup([2.0], LOADS, [VALUES[1]], 2.1, 30.0)
    with pytest.raises(OutOfIndex):
        lookup(SLEWS, [20.0], [[2.0], [6.0], [13.0]], 3.0, 19.0)


@pytest.mark.parametrize("index_1, index_2, values", [
    (SLEWS, LOADS, [row[:2] for row in VALUES]),
    ([1.0, 2.0], LOADS, VALUES),
    ([1.0, 1.0, 4.0], LOADS, VALUES),
    (SLEWS, [10.0, 40.0, 20.0], VALUES),
    (SLEWS, LOADS, [[1.0, 2.0, 3.0], [4.0, math.nan, 9.0], [8.0, 13.0, 21.0]]),
    ([1.0, math.nan, 4.0], LOADS, VALUES),
])
def test_malformed_table(index_1, index_2, values):
    with pytest.raises(ValueError):
        lookup(index_1, index_2, values, 2.0, 20.0)


def test_query_not_finite():
    with pytest.raises(ValueError):
        lookup(SLEWS, LOADS, VALUES, math.nan, 20.0)


# ONE AXIS

def test_1d_lookup():
    index = [1.0, 2.0, 4.0]
    values = [5.0, 7.0, 15.0]
    assert lookup_1d(index, values, 3.0) == pytest.approx(11.0)
    assert lookup_1d(index, values, 1.25) == pytest.approx(5.5)
    assert lookup_1d(index, values, 4.0) == 15.0
    assert lookup_1d(index, values, 2.0) == 7.0
    for x in (0.5, 4.5):
        with pytest.raises(OutOfIndex):
            lookup_1d(index, values, x)
    with pytest.raises(ValueError):
        lookup_1d(index, values[:2], 2.0)
    assert lookup_1d([3.0], [8.0], 3.0) == 8.0
    with pytest.raises(OutOfIndex):
        lookup_1d([3.0], [8.0], 3.5)
