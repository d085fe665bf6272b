import pytest

from spcorner.table import interpolate, linear

SLEWS = [0.1, 0.2, 0.4]
LOADS = [0.01, 0.02, 0.05, 0.1]
# a plane plus a cross term, so every corner differs and bilinear lookup is exact
VALUES = [[1 + 10 * s + 100 * c + 1000 * s * c for c in LOADS] for s in SLEWS]


def plane(s, c):
    return 1 + 10 * s + 100 * c + 1000 * s * c


def test_grid_points_are_exact():
    for i, s in enumerate(SLEWS):
        for j, c in enumerate(LOADS):
            assert interpolate(SLEWS, LOADS, VALUES, s, c) == pytest.approx(VALUES[i][j])


@pytest.mark.parametrize("slew, load", [(0.15, 0.015), (0.3, 0.07), (0.35, 0.09), (0.12, 0.08)])
def test_off_grid_in_both_axes_and_last_interval(slew, load):
    assert interpolate(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(plane(slew, load))


def test_axes_are_not_swapped():
    square = [[1, 2], [3, 4]]
    assert interpolate([0, 1], [0, 1], square, 1, 0) == 3
    assert interpolate([0, 1], [0, 1], square, 0, 1) == 2


def test_single_point_index_fails():
    with pytest.raises(ValueError):
        interpolate([0.1], LOADS, [VALUES[0]], 0.1, 0.02)


# ONE-DIMENSIONAL TABLES
PASSIVE = [0.5, 0.2, 0.9]       # every value differs and the slope changes sign


@pytest.mark.parametrize("slew, expected", [(0.1, 0.5), (0.15, 0.35), (0.2, 0.2), (0.35, 0.725), (0.4, 0.9)])
def test_linear_on_and_off_the_grid_and_in_the_last_interval(slew, expected):
    assert linear(SLEWS, PASSIVE, slew) == pytest.approx(expected)


def test_linear_single_point_index_fails():
    with pytest.raises(ValueError):
        linear([0.1], [0.5], 0.1)
