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


# SCAN FLIP-FLOP WITH SET AND RESET

@pytest.fixture(scope="module")
def sdfbbp() -> FlipFlop:
    return FlipFlop.from_cell(tomllib.loads((CELLS / "sg13g2_sdfbbp_1.toml").read_text()))


def walk(model, start, toggles):
    """Every state a path passes through, the start included."""
    states = [start]
    for pin in toggles:
        states.append(model.step(*states[-1], pin))
    return states


def test_scan_data_is_stored_through_the_mux(sdfbbp):
    target = ({"CLK": 0, "D": 0, "RESET_B": 1, "SCD": 1, "SCE": 1, "SET_B": 1}, 1)
    states = walk(sdfbbp, sdfbbp.start(), sdfbbp.path(sdfbbp.start(), target))
    assert states[-1] == target
    edges = [(before, after) for before, after in zip(states, states[1:])
             if before[0]["CLK"] == 0 and after[0]["CLK"] == 1 and after[1] == 1]
    assert edges and all(before[0]["SCE"] == 1 and before[0]["SCD"] == 1 for before, _ in edges)


def test_mux_selects_data_or_scan_data(sdfbbp):
    released = {"CLK": 0, "RESET_B": 1, "SET_B": 1}
    assert sdfbbp.step(dict(released, D=1, SCD=0, SCE=0), 0, "CLK")[1] == 1
    assert sdfbbp.step(dict(released, D=1, SCD=0, SCE=1), 1, "CLK")[1] == 0
    assert sdfbbp.step(dict(released, D=0, SCD=1, SCE=1), 0, "CLK")[1] == 1


def test_both_asserted_hold_the_preset_value_and_count_as_states(sdfbbp):
    assert sdfbbp.both == 1
    both = [(levels, q) for levels, q in sdfbbp.states() if sdfbbp.asserts_both(levels)]
    assert len(both) == 16 and all(q == 1 for _, q in both)
    assert len(sdfbbp.states()) == 80


def test_priming_asserts_both_only_where_the_deck_measures_that_state(sdfbbp):
    start = sdfbbp.start()
    assert not sdfbbp.asserts_both(start[0])
    for target in sdfbbp.states():
        states = walk(sdfbbp, start, sdfbbp.path(start, target))
        assert not any(sdfbbp.asserts_both(levels) for levels, _ in states[:-1]), target


@pytest.mark.parametrize("pair, stored", [(("H", "L"), 1), (("L", "H"), 0)])
def test_clear_preset_vars_in_either_order(pair, stored):
    cell = tomllib.loads((CELLS / "sg13g2_sdfbbp_1.toml").read_text())
    cell["ff"]["clear_preset_var1"], cell["ff"]["clear_preset_var2"] = pair
    model = FlipFlop.from_cell(cell)
    assert model.forced({"CLK": 0, "D": 0, "RESET_B": 0, "SCD": 0, "SCE": 0, "SET_B": 0}) == stored


@pytest.mark.parametrize("pair", [("N", "N"), ("H", "H"), ("L", None), ("X", "L")])
def test_unsupported_or_garbled_clear_preset_vars_fail(pair):
    cell = tomllib.loads((CELLS / "sg13g2_sdfbbp_1.toml").read_text())
    cell["ff"]["clear_preset_var1"] = pair[0]
    if pair[1] is None:
        del cell["ff"]["clear_preset_var2"]
    else:
        cell["ff"]["clear_preset_var2"] = pair[1]
    with pytest.raises(ValueError, match="clear_preset_var"):
        FlipFlop.from_cell(cell)
