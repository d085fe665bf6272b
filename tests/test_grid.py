import pytest

from spcorner.grid import close_to_worst, sample_points, worst


# SAMPLE POINTS

def test_sample_points_of_7x7():
    assert sample_points(7, 7) == [(0, 0), (0, 6), (6, 0), (6, 6), (3, 3)]


def test_sample_points_of_single_point():
    assert sample_points(1, 1) == [(0, 0)]


# CLOSE TO WORST

@pytest.mark.parametrize("values, kept", [
    ({"worst": 50.0, "edge": 49.0}, {"worst", "edge"}),
    ({"edge": 49.0, "worst": 50.0}, {"worst", "edge"}),
    ({"worst": 50.0, "past": 48.99}, {"worst"}),
    ({"past": 48.99, "worst": 50.0}, {"worst"}),
    ({"worst": -50.0, "edge": -51.0}, {"worst", "edge"}),
    ({"past": -51.01, "worst": -50.0}, {"worst"}),
])
def test_close_to_worst_limit(values, kept):
    assert close_to_worst(values) == kept


def test_close_to_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        close_to_worst({})


# WORST

@pytest.mark.parametrize("values, expected", [
    ({"a": 1.0, "b": 2.0}, "b"),
    ({"b": 2.0, "a": 1.0}, "b"),
    ({"a": -0.3, "b": -0.1}, "b"),
    ({"b": -0.1, "a": -0.3}, "b"),
    ({"a": 1.0, "b": 1.0}, "a"),
])
def test_worst_picks_greatest(values, expected):
    assert worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst({})
