import pytest

from spcorner.grid import CharError, close_to_worst, run_grid, sample_points, worst
from spcorner.sim import MEASURED, Result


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


# PICKS NARROWED BY WHEN

class FakeGroup:
    cell, name = "cell", "edge"

    def __init__(self, delays):
        self.delays = delays
        self.variants = list(delays)

    def picks(self):
        return {"delay": ("delay", None), ("delay", "SCE"): ("delay", ["a", "b"])}

    def build(self, variant, point):
        return variant

    def evaluate(self, deck, values):
        return {"delay": self.delays[deck]}


class EchoRunner:
    def map(self, decks, progress=None):
        return [Result(deck, MEASURED, {}) for deck in decks]


@pytest.mark.parametrize("delays, in_when", [({"a": 1.0, "b": 1.5, "c": 2.0}, "b"),
                                             ({"b": 1.0, "a": 1.5, "c": 2.0}, "a")])
def test_a_when_takes_its_own_slowest_state_in_either_order(delays, in_when):
    _, chosen = run_grid(FakeGroup(delays), EchoRunner(), 2, 2)
    assert chosen[((1, 1), "delay")] == "c"
    assert chosen[((1, 1), ("delay", "SCE"))] == in_when


def test_a_when_that_no_state_allows_fails():
    group = FakeGroup({"a": 1.0, "c": 2.0})
    group.picks = lambda: {("delay", "SCE"): ("delay", ["b"])}
    with pytest.raises(CharError, match="no side state"):
        run_grid(group, EchoRunner(), 2, 2)


def test_band_floor_keeps_states_near_zero():
    values = {"worst": 0.0010, "near": 0.0003, "far": 0.0001}
    assert close_to_worst(values) == {"worst"}
    assert close_to_worst(values, floor=0.0008) == {"worst", "near"}
    assert close_to_worst({"worst": -0.0200, "near": -0.0207, "far": -0.0209}, floor=0.0008) == {"worst", "near"}
