import copy
import tomllib

import pytest

from spcorner.char import ROOT, make_setup
from spcorner.clockgate import groups as clockgate_groups
from spcorner.grid import CharError, sample_points
from spcorner.groups import GridGroup
from spcorner.latch import Latch, OutputGroup, QuietGroup, groups, passive_cases, release_arcs
from spcorner.sim import MEASURED, Result


@pytest.fixture(scope="module")
def dlhrq():
    return make_setup("sg13g2_dlhrq_1", "tt_1p20V_25C")


@pytest.fixture(scope="module")
def dllrq():
    return make_setup("sg13g2_dllrq_1", "tt_1p20V_25C")


def model_of(setup) -> Latch:
    return Latch.from_cell(setup.cell)


# MODEL

def test_model_of_dlhrq(dlhrq):
    model = model_of(dlhrq)
    assert model.inputs == ["D", "GATE", "RESET_B"]
    assert model.clock == "GATE" and model.opens_on_rise()
    assert model.outputs == {"Q": True}
    assert model.preset is None


def test_dllrq_opens_on_the_falling_enable(dllrq):
    model = model_of(dllrq)
    assert model.clock == "GATE_N" and not model.opens_on_rise()
    assert model.transparent({"D": 0, "GATE_N": 0, "RESET_B": 1})
    assert not model.transparent({"D": 0, "GATE_N": 1, "RESET_B": 1})


def test_open_latch_follows_data(dlhrq):
    model = model_of(dlhrq)
    assert model.step({"D": 0, "GATE": 1, "RESET_B": 1}, 0, "D") == ({"D": 1, "GATE": 1, "RESET_B": 1}, 1)
    assert model.step({"D": 1, "GATE": 1, "RESET_B": 1}, 1, "D") == ({"D": 0, "GATE": 1, "RESET_B": 1}, 0)


def test_closed_latch_holds(dlhrq):
    model = model_of(dlhrq)
    assert model.step({"D": 0, "GATE": 0, "RESET_B": 1}, 1, "D") == ({"D": 1, "GATE": 0, "RESET_B": 1}, 1)
    assert model.step({"D": 1, "GATE": 1, "RESET_B": 1}, 1, "GATE") == ({"D": 1, "GATE": 0, "RESET_B": 1}, 1)


def test_opening_edge_loads_data(dlhrq, dllrq):
    assert model_of(dlhrq).step({"D": 1, "GATE": 0, "RESET_B": 1}, 0, "GATE")[1] == 1
    assert model_of(dllrq).step({"D": 0, "GATE_N": 1, "RESET_B": 1}, 1, "GATE_N")[1] == 0
    assert model_of(dllrq).step({"D": 0, "GATE_N": 0, "RESET_B": 1}, 0, "GATE_N")[1] == 0


def test_clear_forces_and_its_release_lets_data_through_an_open_latch(dlhrq):
    model = model_of(dlhrq)
    assert model.step({"D": 1, "GATE": 1, "RESET_B": 1}, 1, "RESET_B") == ({"D": 1, "GATE": 1, "RESET_B": 0}, 0)
    assert model.step({"D": 1, "GATE": 1, "RESET_B": 0}, 0, "RESET_B")[1] == 1
    assert model.step({"D": 1, "GATE": 0, "RESET_B": 0}, 0, "RESET_B")[1] == 0


def test_ten_reachable_states_as_the_kit_lists(dlhrq):
    model = model_of(dlhrq)
    whens = {model.when(levels, q) for levels, q in model.states()}
    assert len(whens) == 10
    assert "D&GATE&RESET_B&!Q" not in whens and "!D&GATE&RESET_B&!Q" in whens
    assert "D&GATE&!RESET_B&!Q" in whens and "D&GATE&!RESET_B&Q" not in whens


def test_start_asserts_clear_with_the_latch_closed(dlhrq, dllrq):
    assert model_of(dlhrq).start() == ({"D": 0, "GATE": 0, "RESET_B": 0}, 0)
    assert model_of(dllrq).start() == ({"D": 0, "GATE_N": 1, "RESET_B": 0}, 0)


# GROUPS

def test_groups_of_a_latch(dlhrq, dllrq):
    assert [group.name for group in groups(dlhrq)] == [
        "data_D", "enable_GATE", "async_RESET_B", "passive_D", "passive_GATE", "passive_RESET_B",
        "capacitance", "leakage"]
    assert [group.name for group in groups(dllrq)][:3] == ["data_D", "enable_GATE_N", "async_RESET_B"]


def test_clear_group_has_three_states_for_the_fall_and_one_for_the_rise(dlhrq):
    group = OutputGroup(dlhrq, model_of(dlhrq), "async_RESET_B", "RESET_B", "Q", {"rise": "preset", "fall": "clear"})
    assert len(group.cases["fall"]) == 3 and len(group.cases["rise"]) == 1
    assert group.rising == {"rise": True, "fall": False}
    levels, q = group.cases["rise"][0]
    assert levels == {"D": 1, "GATE": 1, "RESET_B": 0} and q == 0


def test_passive_edges_move_no_output(dlhrq):
    model = model_of(dlhrq)
    for pin in model.inputs:
        for others, q, edges in passive_cases(model, pin):
            levels = dict(others, **{pin: 0 if "rise" in edges else 1})
            for edge in edges:
                after, q_after = model.step(levels, q, pin)
                assert q_after == q
                levels, q = after, q_after


def test_every_deck_is_primed_and_single_threaded(dlhrq):
    for group in groups(dlhrq):
        inner = getattr(group, "group", group)
        deck = inner.build(inner.variants[-1], (6, 6))
        assert deck.prime, deck.name
        assert "set num_threads=1" in deck.text


# WORST SIDE STATE

class FakeRunner:
    """Answers every deck from a function of its variant and grid point, and counts the decks."""

    def __init__(self, delays, slews=None):
        self.delays = delays
        self.slews = slews or (lambda edge, variant, point: delays(edge, variant, point) / 4)
        self.decks = []

    def map(self, decks, progress=None):
        results = []
        for deck in decks:
            self.decks.append(deck)
            variant, point = deck.info["variant"], deck.info["point"]
            values = {name: 0.0 for name in deck.measures}
            for check in deck.prime + deck.final:
                values[check.measure] = deck.vdd if check.level == "high" else 0.0
            for edge in ("rise", "fall"):
                values[f"delay_{edge}"] = self.delays(edge, variant, point) * 1e-9
                values[f"slew_{edge}"] = self.slews(edge, variant, point) * 1e-9
            for tag in ("1", "2"):
                values[f"q{tag}_x1"] = -1e-14 * (1 + variant[1])
                values[f"ib{tag}_x1"] = values[f"ia{tag}_x1"] = 0.0
            results.append(Result(deck.name, MEASURED, values))
        return results


def delay_group(name: str):
    setup = make_setup(name, "tt_1p20V_25C")
    if name == "sg13g2_slgcp_1":
        return next(group.group for group in clockgate_groups(setup) if group.name == "clk")
    return OutputGroup(setup, model_of(setup), "async_RESET_B", "RESET_B", "Q", {"rise": "preset", "fall": "clear"})


@pytest.mark.parametrize("name, slowest, middle", [
    ("sg13g2_dlhrq_1", 1, 2), ("sg13g2_dlhrq_1", 2, 1),
    ("sg13g2_slgcp_1", 2, 3), ("sg13g2_slgcp_1", 3, 2)])
def test_fall_takes_the_slowest_state_in_either_order(name, slowest, middle):
    group = delay_group(name)
    fall = {index: 0.10 for index in range(len(group.cases["fall"]))}
    fall.update({slowest: 0.20, middle: 0.197})       # middle lies within 2 % of the slowest

    def delays(edge, variant, point):
        if edge == "rise":
            return 0.3 if variant[1] == slowest else 0.25
        return fall[variant[1]] + 0.001 * point[0]

    runner = FakeRunner(delays)
    data = GridGroup(group).run(runner)
    (timing,) = [entry for entry in data["timing"] if "cell_fall" in entry["tables"]]
    assert timing["tables"]["cell_fall"][6][-1] == pytest.approx(0.206)
    assert timing["tables"]["cell_fall"][0][0] == pytest.approx(0.200)
    # the energy table holds, of the two states run on the whole grid, the one drawing more (the fake
    # energy grows with the state's number), whichever is slowest
    power = data["internal_power"][0]["tables"]["fall_power"][0][0]
    assert power == pytest.approx(1e-2 * (1 + max(slowest, middle)) * 1.2)
    close = {variant for variant in group.variants if variant[1] in (slowest, middle)}
    full = {deck.info["variant"] for deck in runner.decks if deck.info["point"] == (1, 2)}
    assert full == close and len(close) == 2
    rows, columns = len(group.setup.slews), len(group.setup.loads)
    assert len(runner.decks) == len(group.variants) * len(sample_points(rows, columns)) + 2 * (rows * columns - 5)


@pytest.mark.parametrize("name, slowest, steepest", [
    ("sg13g2_dlhrq_1", 1, 2), ("sg13g2_dlhrq_1", 2, 1),
    ("sg13g2_slgcp_1", 2, 3), ("sg13g2_slgcp_1", 3, 2)])
def test_transition_takes_its_own_slowest_state_in_either_order(name, slowest, steepest):
    group = delay_group(name)

    def delays(edge, variant, point):
        return 0.20 if variant[1] == slowest else 0.10

    def slews(edge, variant, point):
        return 0.08 if variant[1] == steepest else 0.04

    data = GridGroup(group).run(FakeRunner(delays, slews))
    (timing,) = [entry for entry in data["timing"] if "cell_fall" in entry["tables"]]
    scale = group.setup.slew_scale()
    assert timing["tables"]["cell_fall"][3][3] == pytest.approx(0.20)
    assert timing["tables"]["fall_transition"][3][3] == pytest.approx(0.08 * scale)
    # the slowest and the steepest states run the whole grid; the energy table holds the one drawing more
    power = data["internal_power"][0]["tables"]["fall_power"][3][3]
    assert power == pytest.approx(1e-2 * (1 + max(slowest, steepest)) * 1.2)


def raw_description(name: str) -> dict:
    return tomllib.loads((ROOT / "cells" / f"{name}.toml").read_text())


def test_both_latches_write_the_release_arc(dlhrq, dllrq):
    def delays(edge, variant, point):
        return 0.2

    written = {}
    for setup in (dlhrq, dllrq):
        group = OutputGroup(setup, model_of(setup), "async_RESET_B", "RESET_B", "Q", {"rise": "preset", "fall": "clear"})
        data = GridGroup(group).run(FakeRunner(delays))
        written[setup.name] = sorted((entry["timing_type"], entry["timing_sense"]) for entry in data["timing"])
        assert set(data["internal_power"][0]["tables"]) == {"rise_power", "fall_power"}
    assert written["sg13g2_dlhrq_1"] == written["sg13g2_dllrq_1"] == [("clear", "positive_unate"),
                                                                       ("preset", "positive_unate")]


def test_release_arc_is_ours_on_the_high_enable_latch_and_the_kits_on_the_low():
    added = release_arcs(raw_description("sg13g2_dlhrq_1"))
    kit = [arc for arc in raw_description("sg13g2_dllrq_1")["arc"] if arc["timing_type"] == "preset"]
    assert added == [{"pin": "Q", "related_pin": "RESET_B", "timing_type": "preset", "timing_sense": "positive_unate",
                      "sdf_edges": "start_edge", "tables": ["cell_rise", "rise_transition"]}]
    assert added == kit
    assert release_arcs(raw_description("sg13g2_dllrq_1")) == []


def test_latch_that_is_never_transparent_gets_no_release_arc():
    cell = raw_description("sg13g2_dlhrq_1")
    cell["latch"]["enable"] = "(GATE * !GATE)"
    assert release_arcs(cell) == []


def test_description_without_the_release_arc_writes_only_the_clear(dlhrq):
    def delays(edge, variant, point):
        return 0.2

    bare = copy.copy(dlhrq)
    bare.cell = raw_description("sg13g2_dlhrq_1")
    group = OutputGroup(bare, model_of(bare), "async_RESET_B", "RESET_B", "Q", {"rise": "preset", "fall": "clear"})
    data = GridGroup(group).run(FakeRunner(delays))
    assert [entry["timing_type"] for entry in data["timing"]] == ["clear"]


def test_passive_when_collision_is_refused(dlhrq, monkeypatch):
    import spcorner.latch as latch
    model = model_of(dlhrq)
    monkeypatch.setattr(latch, "passive_cases", lambda model, pin: [({"GATE": 0, "RESET_B": 1}, 0, {"rise": True}),
                                                                     ({"GATE": 0, "RESET_B": 1}, 0, {"fall": True})])
    with pytest.raises(Exception, match="share one when"):
        QuietGroup(dlhrq, model, "D")


def test_enable_on_two_pins_stops_characterisation(dlhrq):
    broken = copy.copy(dlhrq)
    broken.cell = copy.deepcopy(dlhrq.cell)
    broken.cell["latch"]["enable"] = "GATE & D"
    with pytest.raises(CharError, match="sg13g2_dlhrq_1: the latch group cannot be read"):
        groups(broken)
