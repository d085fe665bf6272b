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


# THE SIDE STATE OF AN INTERNAL-POWER TABLE

class PowerGroup:
    """Two outputs' shares of one edge, as a flip-flop's Q and Q_N, and one more edge of its own."""

    def __init__(self, variants, allowed=None):
        self.variants = variants
        self.allowed = allowed

    def picks(self):
        return {"delay_q": ("delay_q", None), "delay_qn": ("delay_qn", self.allowed)}

    def power_tables(self):
        from spcorner.groups import PowerTable
        return [PowerTable("Q", "R", None, "fall_power", "energy_q", "delay_q"),
                PowerTable("Q_N", "R", None, "rise_power", "energy_qn", "delay_q"),
                PowerTable("Q_N", "R", None, "fall_power", "energy_other", "delay_qn")]


def power_grid(energies, points):
    """Each state's shares at each point: energies maps a state to (Q share, Q_N share, other) by point."""
    from spcorner.grid import Grid
    grid = Grid()
    for state, by_point in energies.items():
        for point, (q, qn, other) in zip(points, by_point):
            grid.values[(state, point)] = {"energy_q": q, "energy_qn": qn, "energy_other": other}
    return grid


POINTS = [(0, 0), (0, 1), (1, 0), (1, 1)]


@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_an_edge_holds_the_state_of_the_most_energy_summed_over_the_grid_in_either_order(first, second):
    from spcorner.groups import table_states
    # first draws the most at three points by the edge's two shares together, second at one, by more;
    # second's Q share alone is the larger everywhere, so a rule by one share would pick it
    energies = {first: [(1, 9, 0), (1, 9, 0), (1, 9, 0), (1, 9, 0)],
                second: [(2, 7, 0), (2, 7, 0), (2, 7, 0), (2, 10.5, 0)]}
    states = table_states(PowerGroup([second, first]), power_grid(energies, POINTS), POINTS)
    assert states["delay_q"] == first       # 40 against 39.5 summed over the grid


def test_a_state_not_run_on_every_point_or_not_allowed_is_not_taken_and_ties_go_to_the_first():
    from spcorner.groups import table_states
    energies = {"a": [(1, 1, 5)] * 4, "b": [(1, 1, 5)] * 4, "c": [(9, 9, 9)] * 4}
    grid = power_grid(energies, POINTS)
    del grid.values[("c", (1, 1))]
    states = table_states(PowerGroup(["a", "b", "c"]), grid, POINTS)
    assert states == {"delay_q": "a", "delay_qn": "a"}
    energies["b"] = [(1, 1, 6)] * 4
    states = table_states(PowerGroup(["a", "b", "c"], allowed=["a"]), power_grid(energies, POINTS), POINTS)
    assert states == {"delay_q": "c", "delay_qn": "a"}
