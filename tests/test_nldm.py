# ----------------------------------------------------------------------
# test_nldm.py    NLDM look-up, table building and index grids
# ----------------------------------------------------------------------

import math

import numpy as np
import pytest

from opal_ring.characterise.nldm import Table, geometric_index, interpolate_1d, table_from_points
from opal_ring.errors import OpalError

SLEWS = [1.0, 2.0, 5.0]
LOADS = [1.0, 3.0, 4.0, 8.0]


def surface(slew, load):
    return slew ** 2 + 3.0 * slew * load + load + 7.0


# Grid values of the surface, for the hand calculations below:
#   slew 1:  12  20  24  40
#   slew 2:  18  32  39  67
#   slew 5:  48  80  96 160
@pytest.fixture
def table():
    values = [[surface(slew, load) for load in LOADS] for slew in SLEWS]
    return Table(np.array(SLEWS), np.array(LOADS), np.array(values))


# ----------------------------------------------------------------------
# Bilinear look-up
# ----------------------------------------------------------------------

def test_grid_values_match_surface(table):
    assert table.values[1].tolist() == [18.0, 32.0, 39.0, 67.0]
    assert table.values[2].tolist() == [48.0, 80.0, 96.0, 160.0]


@pytest.mark.parametrize("slew, load, expected", [
    (1.0, 1.0, 12.0),
    (2.0, 3.0, 32.0),
    (5.0, 4.0, 96.0),
    (5.0, 8.0, 160.0),
])
def test_on_grid_points(table, slew, load, expected):
    assert table.lookup(slew, load) == (pytest.approx(expected, rel=1e-12), False)


def test_inside_cell_off_grid_in_both_axes(table):
    # slew 1.25 is a quarter of the way into [1, 2], load 3.75 three quarters into [3, 4]
    # 0.75*0.25*20 + 0.25*0.25*32 + 0.75*0.75*24 + 0.25*0.75*39 = 26.5625, the surface itself gives 26.375
    value, extrapolated = table.lookup(1.25, 3.75)
    assert value == pytest.approx(26.5625, rel=1e-12)
    assert not extrapolated


def test_axes_not_swapped(table):
    # 0.75*0.25*20 + 0.75*0.75*32 + 0.25*0.25*24 + 0.25*0.75*39 = 30.5625 with the fractions exchanged
    value, _ = table.lookup(1.75, 3.25)
    assert value == pytest.approx(30.5625, rel=1e-12)


def test_last_interval_of_both_axes(table):
    # slew 4 in [2, 5] at 2/3, load 7 in [4, 8] at 3/4
    # load 4: 39 + 2/3*57 = 77, load 8: 67 + 2/3*93 = 129, then 77 + 3/4*52 = 116
    assert table.lookup(4.0, 7.0) == (pytest.approx(116.0, rel=1e-12), False)


@pytest.mark.parametrize("slew, load, expected", [
    (0.0, 3.0, 8.0),       # below slew index: 20 - (32 - 20)
    (7.0, 4.0, 134.0),     # above slew index: 39 + 5/3*57
    (2.0, 0.0, 11.0),      # below load index: 18 - 0.5*(32 - 18)
    (1.0, 10.0, 48.0),     # above load index: 24 + 1.5*(40 - 24)
    (6.0, 10.0, 229.0),    # above both: 115 + 1.5*(191 - 115)
    (0.0, 3.5, 8.5),       # below slew, inside a load interval
])
def test_extrapolated_from_end_interval(table, slew, load, expected):
    assert table.lookup(slew, load) == (pytest.approx(expected, rel=1e-12), True)


def test_extrapolation_flag_just_past_each_end(table):
    step = 1e-9
    assert table.lookup(5.0, 4.0)[1] is False
    assert table.lookup(5.0 + step, 4.0)[1] is True
    assert table.lookup(1.0 - step, 4.0)[1] is True
    assert table.lookup(2.0, 8.0 + step)[1] is True
    assert table.lookup(2.0, 1.0 - step)[1] is True


@pytest.mark.parametrize("slew, load", [(math.nan, 3.0), (2.0, math.inf), (-math.inf, 1.0)])
def test_lookup_rejects_non_finite(table, slew, load):
    with pytest.raises(OpalError, match="not finite"):
        table.lookup(slew, load)


# ----------------------------------------------------------------------
# Table construction
# ----------------------------------------------------------------------

def full_points():
    return {(i, j): surface(slew, load) for i, slew in enumerate(SLEWS) for j, load in enumerate(LOADS)}


def test_table_from_points_matches_direct_table(table):
    built = table_from_points(SLEWS, LOADS, full_points())
    assert np.array_equal(built.values, table.values)
    assert built.lookup(1.25, 3.75)[0] == pytest.approx(26.5625)


def test_missing_point_is_named():
    points = full_points()
    del points[(1, 2)]
    with pytest.raises(OpalError, match=r"\(1, 2\).*missing"):
        table_from_points(SLEWS, LOADS, points)


def test_non_finite_point_is_named():
    points = full_points()
    points[(2, 0)] = math.nan
    with pytest.raises(OpalError, match=r"\(2, 0\).*not finite"):
        table_from_points(SLEWS, LOADS, points)


def test_point_outside_grid_fails():
    points = full_points()
    points[(3, 0)] = 1.0
    with pytest.raises(OpalError, match="outside"):
        table_from_points(SLEWS, LOADS, points)


@pytest.mark.parametrize("slews, loads", [
    ([1.0, 2.0, 2.0], LOADS),
    ([1.0, 5.0, 2.0], LOADS),
    (SLEWS, [1.0, 3.0, 3.0, 8.0]),
    (SLEWS, [8.0, 4.0, 3.0, 1.0]),
])
def test_non_increasing_index_fails(slews, loads):
    points = {(i, j): 1.0 for i in range(len(slews)) for j in range(len(loads))}
    with pytest.raises(OpalError, match="not strictly increasing"):
        table_from_points(slews, loads, points)


def test_single_point_index_fails():
    with pytest.raises(OpalError, match="at least 2"):
        Table(np.array([1.0]), np.array(LOADS), np.ones((1, 4)))


def test_value_shape_must_match_indexes():
    with pytest.raises(OpalError, match="shape"):
        Table(np.array(SLEWS), np.array(LOADS), np.ones((4, 3)))


# ----------------------------------------------------------------------
# One-dimensional look-up
# ----------------------------------------------------------------------

X = np.array([1.0, 2.0, 5.0])
Y = np.array([3.0, 7.0, 4.0])


@pytest.mark.parametrize("at, expected, extrapolated", [
    (1.0, 3.0, False),
    (1.5, 5.0, False),
    (4.0, 5.0, False),     # last interval: 7 + 2/3*(4 - 7)
    (5.0, 4.0, False),
    (0.0, -1.0, True),     # 3 - (7 - 3)
    (6.0, 3.0, True),      # 7 + 4/3*(4 - 7)
])
def test_interpolate_1d(at, expected, extrapolated):
    assert interpolate_1d(X, Y, at) == (pytest.approx(expected, rel=1e-12), extrapolated)


def test_interpolate_1d_rejects_bad_input():
    with pytest.raises(OpalError, match="not strictly increasing"):
        interpolate_1d(np.array([1.0, 1.0, 5.0]), Y, 2.0)
    with pytest.raises(OpalError, match="positions"):
        interpolate_1d(X, Y[:2], 2.0)
    with pytest.raises(OpalError, match="not finite"):
        interpolate_1d(X, Y, math.nan)
    with pytest.raises(OpalError, match="non-finite"):
        interpolate_1d(X, np.array([3.0, math.inf, 4.0]), 2.0)


# ----------------------------------------------------------------------
# Geometric index
# ----------------------------------------------------------------------

def test_geometric_index_ends_exact_and_ratio_constant():
    index = geometric_index(5e-12, 1.5e-9, 7)
    assert index[0] == 5e-12 and index[-1] == 1.5e-9
    ratios = index[1:] / index[:-1]
    assert np.allclose(ratios, (1.5e-9 / 5e-12) ** (1 / 6), rtol=1e-12)


def test_geometric_index_two_points():
    assert geometric_index(1e-15, 2e-15, 2).tolist() == [1e-15, 2e-15]


@pytest.mark.parametrize("first, last, count", [
    (5e-12, 1.5e-9, 1),
    (5e-12, 5e-12, 4),
    (1.5e-9, 5e-12, 4),
    (0.0, 1e-9, 4),
    (5e-12, math.inf, 4),
])
def test_geometric_index_rejects_bad_range(first, last, count):
    with pytest.raises(OpalError):
        geometric_index(first, last, count)


# ----------------------------------------------------------------------
# Capacitance curves against log slew
# ----------------------------------------------------------------------

from opal_ring.characterise.nldm import smooth_in_log


def test_smooth_in_log_hits_points_and_bends_with_the_data():
    x = np.array([5e-12, 20e-12, 80e-12, 320e-12, 1280e-12])
    y = np.array([2.0, 2.1, 3.0, 4.2, 4.3]) * 1e-15
    for position, value in zip(x, y):
        assert smooth_in_log(x, y, position)[0] == pytest.approx(value, rel=1e-12, abs=0)
    inside, outside = smooth_in_log(x, y, 160e-12)
    assert not outside and 3.0e-15 < inside < 4.2e-15
    assert inside > np.interp(np.log(160e-12), np.log(x), y)      # above the chord on the shoulder


def test_smooth_in_log_last_interval_and_beyond():
    x = np.array([1.0, 2.0, 4.0, 8.0])
    y = np.array([1.0, 3.0, 4.0, 4.5])
    value, outside = smooth_in_log(x, y, 6.0)
    assert not outside and 4.0 < value < 4.5
    value, outside = smooth_in_log(x, y, 16.0)
    assert outside and value == pytest.approx(5.0, rel=1e-12, abs=0)   # one more log step of 0.5


def test_smooth_in_log_stays_monotone():
    x = np.geomspace(1.0, 100.0, 6)
    y = np.array([1.0, 1.0, 1.0, 5.0, 5.0, 5.0])
    values = [smooth_in_log(x, y, at)[0] for at in np.geomspace(1.0, 100.0, 200)]
    assert np.all(np.diff(values) >= -1e-12) and max(values) <= 5.0 + 1e-12


@pytest.mark.parametrize("at", [0.0, -1.0, float("nan")])
def test_smooth_in_log_refuses_bad_points(at):
    with pytest.raises(OpalError):
        smooth_in_log(np.array([1.0, 2.0, 4.0]), np.array([1.0, 2.0, 3.0]), at)


def test_smooth_in_log_refuses_garbled_values():
    with pytest.raises(OpalError):
        smooth_in_log(np.array([1.0, 2.0, 4.0]), np.array([1.0, np.nan, 3.0]), 1.5)
