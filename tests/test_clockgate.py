import copy

import pytest

from spcorner.char import make_setup, read_cell
from spcorner.clockgate import ClockGate, State, Statetable, StatetableError, groups
from spcorner.grid import CharError
from spcorner.latch import passive_cases


@pytest.fixture(scope="module")
def cell():
    return read_cell("sg13g2_slgcp_1")


@pytest.fixture(scope="module")
def model(cell):
    return ClockGate.from_cell(cell)


def levels(clk, gate, sce):
    return {"CLK": clk, "GATE": gate, "SCE": sce}


# STATETABLE LOGIC

def test_model_of_slgcp(model):
    assert model.inputs == ["CLK", "GATE", "SCE"]
    assert model.clock == "CLK"
    assert list(model.outputs) == ["GCLK"]
    assert model.table.internals == ["int_GATE"]


@pytest.mark.parametrize("gate, sce, enabled", [(0, 0, 0), (0, 1, 1), (1, 0, 1), (1, 1, 1)])
def test_enable_follows_gate_or_test_while_clock_is_low(model, gate, sce, enabled):
    for start in (0, 1):
        assert model.table.next(levels(0, gate, sce), (start,)) == (enabled,)


@pytest.mark.parametrize("gate, sce", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_enable_holds_while_clock_is_high(model, gate, sce):
    for held in (0, 1):
        assert model.table.next(levels(1, gate, sce), (held,)) == (held,)


def test_gclk_is_clock_and_latched_enable(model):
    after, q = model.step(levels(0, 1, 0), State((1,), (0,)), "CLK")
    assert q == State((1,), (1,))
    after, q = model.step(after, q, "GATE")             # enable drops while the clock is high
    assert q == State((1,), (1,))
    after, q = model.step(after, q, "CLK")
    assert q == State((0,), (0,))
    after, q = model.step(levels(0, 0, 0), State((0,), (0,)), "CLK")
    assert q == State((0,), (0,))


def test_twelve_reachable_states(model):
    states = model.states()
    assert len(states) == 12
    assert len({model.when(levels_, q) for levels_, q in states}) == 12
    assert all(q.outputs == (0,) for levels_, q in states if levels_["CLK"] == 0)


def test_start_sets_the_enable_low_whatever_the_dc_state(model):
    assert model.start() == (levels(0, 0, 0), State((0,), (0,)))


def test_clock_passive_edges_include_the_fall_that_opens_a_disabled_latch(model):
    cases = {model.when(others, q, skip="CLK"): edges for others, q, edges in passive_cases(model, "CLK")}
    assert cases == {"!GATE&!SCE&!GCLK": {"rise": True, "fall": True}, "!GATE&SCE&!GCLK": {"fall": True},
                     "GATE&!SCE&!GCLK": {"fall": True}, "GATE&SCE&!GCLK": {"fall": True}}


def test_clock_group_holds_every_side_state(model):
    setup = make_setup("sg13g2_slgcp_1", "tt_1p20V_25C")
    group = groups(setup)[0].group
    assert group.name == "clk"
    assert len(group.cases["rise"]) == 3 and len(group.cases["fall"]) == 4
    assert group.rising == {"rise": True, "fall": False}


# GARBLED TABLES

@pytest.mark.parametrize("index, row, message", [
    (0, "L L : - : L", "does not fit nodes CLK GATE SCE"),
    (0, "L L L - : L", "is not 'inputs : current : next'"),
    (0, "L Q L : - : L", "holds Q"),
    (0, "R L L : - : L", "holds R"),
    (0, "L L L : - : X", "holds X"),
    (1, "L L - : - : H", "rows disagree"),
])
def test_garbled_row_fails(cell, index, row, message):
    broken = copy.deepcopy(cell)
    broken["statetable"]["table"][index] = row
    with pytest.raises(StatetableError, match=message):
        Statetable.from_cell(broken)


def test_missing_row_fails(cell):
    broken = copy.deepcopy(cell)
    del broken["statetable"]["table"][-1]
    with pytest.raises(StatetableError, match="no row matches"):
        Statetable.from_cell(broken)


def test_missing_table_fails(cell):
    broken = copy.deepcopy(cell)
    del broken["statetable"]["table"]
    with pytest.raises(StatetableError, match="table is missing"):
        Statetable.from_cell(broken)


def test_state_function_naming_an_unknown_node_fails(cell):
    broken = copy.deepcopy(cell)
    next(pin for pin in broken["pin"] if pin["name"] == "GCLK")["state_function"] = "CLK * int_GATEX"
    with pytest.raises(StatetableError, match="names int_GATEX"):
        ClockGate.from_cell(broken)


def test_garbled_row_stops_characterisation():
    setup = make_setup("sg13g2_slgcp_1", "tt_1p20V_25C")
    broken = copy.deepcopy(setup)
    broken.cell = copy.deepcopy(setup.cell)
    broken.cell["statetable"]["table"][2] = "L H : - : H"
    with pytest.raises(CharError, match="sg13g2_slgcp_1 statetable: row 'L H : - : H'"):
        groups(broken)
