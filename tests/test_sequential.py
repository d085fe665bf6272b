import tomllib
from pathlib import Path

import pytest

from spcorner.sequential import FlipFlop, PrimingError

CELLS = Path(__file__).resolve().parent.parent / "cells"


@pytest.fixture(scope="module")
def dfrbp() -> FlipFlop:
    return FlipFlop.from_cell(tomllib.loads((CELLS / "sg13g2_dfrbp_2.toml").read_text()))


def test_model_of_dfrbp(dfrbp):
    assert dfrbp.inputs == ["CLK", "D", "RESET_B"]
    assert dfrbp.clock == "CLK"
    assert dfrbp.outputs == {"Q": True, "Q_N": False}
    assert dfrbp.preset is None


def test_twelve_reachable_states(dfrbp):
    states = dfrbp.states()
    assert len(states) == 12
    assert all(q == 0 for levels, q in states if levels["RESET_B"] == 0)


def test_start_asserts_clear(dfrbp):
    levels, q = dfrbp.start()
    assert levels["RESET_B"] == 0
    assert levels["CLK"] == 0
    assert q == 0
    assert dfrbp.forced(levels) == 0


def test_path_stores_one_through_clock_edge(dfrbp):
    start = dfrbp.start()
    target = ({"CLK": 0, "D": 1, "RESET_B": 1}, 1)
    toggles = dfrbp.path(start, target)
    assert len(toggles) == 4

    levels, q = start
    stored = False
    for pin in toggles:
        after, q_after = dfrbp.step(levels, q, pin)
        if pin == "CLK" and after["CLK"] == 1 and levels["D"] == 1 and (q, q_after) == (0, 1):
            stored = True
        levels, q = after, q_after
    assert (levels, q) == target
    assert stored


def test_clock_fall_and_reset_release_keep_state(dfrbp):
    assert dfrbp.step({"CLK": 1, "D": 0, "RESET_B": 1}, 1, "CLK") == ({"CLK": 0, "D": 0, "RESET_B": 1}, 1)
    assert dfrbp.step({"CLK": 0, "D": 1, "RESET_B": 0}, 0, "RESET_B") == ({"CLK": 0, "D": 1, "RESET_B": 1}, 0)
    assert dfrbp.step({"CLK": 0, "D": 1, "RESET_B": 1}, 1, "RESET_B") == ({"CLK": 0, "D": 1, "RESET_B": 0}, 0)


def test_unreachable_target_fails(dfrbp):
    with pytest.raises(PrimingError, match="cannot be reached"):
        dfrbp.path(dfrbp.start(), ({"CLK": 0, "D": 0, "RESET_B": 0}, 1))


def test_start_never_asserts_clear_and_preset_together():
    cell = {"name": "set_reset_ff",
            "ff": {"variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D",
                   "clear": "!RESET_B", "preset": "!SET_B"},
            "pin": [{"name": "CLK", "direction": "input"}, {"name": "D", "direction": "input"},
                    {"name": "RESET_B", "direction": "input"}, {"name": "SET_B", "direction": "input"},
                    {"name": "Q", "direction": "output", "function": "IQ"},
                    {"name": "Q_N", "direction": "output", "function": "IQN"}]}
    model = FlipFlop.from_cell(cell)
    levels, q = model.start()
    assert (levels["RESET_B"], levels["SET_B"]) in ((0, 1), (1, 0))
    assert q == (0 if levels["RESET_B"] == 0 else 1)
    assert all(model.forced(state) != -1 for state, _ in model.states())


def test_when_names_q_and_never_q_n(dfrbp):
    assert dfrbp.named_output == "Q"
    assert dfrbp.when({"CLK": 0, "D": 1, "RESET_B": 1}, 1) == "!CLK&D&RESET_B&Q"
    assert dfrbp.when({"CLK": 1, "D": 0, "RESET_B": 0}, 0, skip="CLK") == "!D&!RESET_B&!Q"


def test_leakage_whens_stay_distinct(dfrbp):
    whens = [dfrbp.when(levels, q) for levels, q in dfrbp.states()]
    assert len(set(whens)) == len(whens) == 12
    assert not any("Q_N" in when for when in whens)


def test_when_of_an_inverted_output_alone_names_it():
    cell = {"name": "inverted_ff", "ff": {"variables": ["IQ", "IQN"], "clocked_on": "CLK", "next_state": "D",
                                          "clear": "!RESET_B"},
            "pin": [{"name": "CLK", "direction": "input"}, {"name": "D", "direction": "input"},
                    {"name": "RESET_B", "direction": "input"},
                    {"name": "Q_N", "direction": "output", "function": "IQN"}]}
    model = FlipFlop.from_cell(cell)
    assert model.when({"CLK": 0, "D": 0, "RESET_B": 1}, 1) == "!CLK&!D&RESET_B&!Q_N"
