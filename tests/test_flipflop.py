import re

import pytest

from spcorner.char import make_setup
from spcorner.flipflop import AsyncGroup, EdgeGroup
from spcorner.grid import CharError
from spcorner.groups import CapacitanceGroup, LeakageGroup, PassiveGroup, settled
from spcorner.sequential import FlipFlop
from spcorner.sim import MEASURED, NO_TRANSITION, Result


@pytest.fixture(scope="module")
def setup():
    return make_setup("sg13g2_dfrbp_2", "tt_1p20V_25C")


@pytest.fixture(scope="module")
def model(setup):
    return FlipFlop.from_cell(setup.cell)


class FakeRunner:
    """Returns prepared values in deck order."""

    def __init__(self, values, status=MEASURED):
        self.values = list(values)
        self.status = status

    def map(self, decks, progress=None):
        return [Result(deck.name, self.status, values) for deck, values in zip(decks, self.values)]


def test_every_deck_is_single_threaded_and_primed(setup, model):
    groups = [EdgeGroup(setup, model), AsyncGroup(setup, model, "RESET_B"), PassiveGroup(setup, model, "CLK"),
              CapacitanceGroup(setup, model), LeakageGroup(setup, model)]
    for group in groups:
        deck = group.build(group.variants[-1], (len(setup.slews) - 1, len(setup.loads) - 1))
        assert re.search(r"^\.control\n(.*\n)*set num_threads=1\n", deck.text, re.M)
        assert deck.prime, deck.name
        assert "FIND" in deck.text


def test_edge_deck_has_two_instances_on_their_own_supplies(setup, model):
    deck = EdgeGroup(setup, model).build((0, 0), (3, 5))
    assert "X1 q_x1 q_n_x1 clk d reset_b vdd1 vss" in deck.text
    assert "X2 q_x2 q_n_x2 clk d reset_b vdd2 vss" in deck.text
    assert re.search(r"^cq_n_x2 q_n_x2 0 1e-15$", deck.text, re.M)
    assert re.search(rf"^cq_n_x1 q_n_x1 0 {setup.loads[5] * 1e-12:.9g}$", deck.text, re.M)


def test_reset_has_four_side_states(setup, model):
    assert len(AsyncGroup(setup, model, "RESET_B").variants) == 4


def capacitance_values(group, rise_first, rise_second):
    values = []
    seen = {}
    for pin, others, q, edge in group.cases:
        count = seen.get((pin, edge), 0)
        seen[(pin, edge)] = count + 1
        farads = (rise_first if count == 0 else rise_second) if edge == "rise" else 2e-15
        sign = -1.0 if edge == "rise" else 1.0
        values.append({"charge": sign * farads * group.setup.corner.vdd, "prime_q_x1": 0.0, "prime_q_n_x1": 1.2,
                       "final_q_x1": 0.0, "final_q_n_x1": 1.2})
    return values


@pytest.mark.parametrize("first, second", [(3e-15, 4e-15), (4e-15, 3e-15)])
def test_capacitance_takes_the_largest_state_in_either_order(setup, model, first, second):
    group = CapacitanceGroup(setup, model)
    data = group.run(FakeRunner(capacitance_values(group, first, second)))
    clock = next(entry for entry in data["capacitance"] if entry["pin"] == "CLK")
    assert clock["rise_capacitance"] == pytest.approx(4e-3)
    assert clock["fall_capacitance"] == pytest.approx(2e-3)


def test_capacitance_run_that_did_not_settle_fails(setup, model):
    group = CapacitanceGroup(setup, model)
    with pytest.raises(CharError):
        group.run(FakeRunner(capacitance_values(group, 3e-15, 3e-15), status=NO_TRANSITION))


def test_leakage_drift_limit():
    assert settled(-1.01e-9, -1.0e-9, 0.01)
    assert not settled(-1.0101e-9, -1.0e-9, 0.01)
    assert not settled(-0.9899e-9, -1.0e-9, 0.01)


def test_leakage_that_still_drifts_fails(setup, model):
    group = LeakageGroup(setup, model)
    values = [{"current": -1e-9, "earlier": -1.2e-9} for _ in group.cases]
    with pytest.raises(CharError, match="did not settle"):
        group.run(FakeRunner(values))


def test_leakage_is_vdd_times_current(setup, model):
    group = LeakageGroup(setup, model)
    values = [{"current": -5e-10, "earlier": -5e-10} for _ in group.cases]
    data = group.run(FakeRunner(values))
    assert len(data["leakage"]) == 12
    assert all(entry["value"] == pytest.approx(600.0) for entry in data["leakage"])


def test_passive_energy_has_one_deck_per_state_of_the_other_pins(setup, model):
    whens = {pin: [model.when(others, q, skip=pin) for others, q, _ in PassiveGroup(setup, model, pin).cases]
             for pin in model.inputs}
    assert len(whens["CLK"]) == 6 and len(set(whens["CLK"])) == 6
    assert len(whens["D"]) == 6
    assert len(whens["RESET_B"]) == 4      # RESET_B moves Q whenever Q is 1


def test_power_whens_name_q_alone(setup, model):
    for pin in model.inputs:
        for others, q, _ in PassiveGroup(setup, model, pin).cases:
            when = model.when(others, q, skip=pin)
            assert when.endswith("Q") and "Q_N" not in when


# SCAN FLIP-FLOP WITH SET AND RESET

@pytest.fixture(scope="module")
def scan():
    setup = make_setup("sg13g2_sdfbbp_1", "tt_1p20V_25C")
    return setup, FlipFlop.from_cell(setup.cell)


def test_clock_arcs_pick_within_their_when(scan):
    setup, model = scan
    group = EdgeGroup(setup, model)
    assert group.whens == ["SCE", None] and group.power_whens == ["SCE", "!SCE"]
    picks = group.picks()
    for edge, states in (("rise", group.rise), ("fall", group.fall)):
        position = 0 if edge == "rise" else 1
        scan_pool = picks[(f"delay_Q_{edge}", "SCE")][1]
        data_pool = picks[(f"delay_Q_{edge}", "!SCE")][1]
        assert {states[v[position]]["SCE"] for v in scan_pool} == {1}
        assert {states[v[position]]["SCE"] for v in data_pool} == {0}
        assert sorted(scan_pool + data_pool) == sorted(group.variants)
        assert picks[f"delay_Q_{edge}"][1] is None


def test_clock_energy_is_written_per_when_and_follows_q(scan):
    setup, model = scan
    tables = EdgeGroup(setup, model).power_tables()
    assert {table.when for table in tables} == {"SCE", "!SCE"}
    q_n_rise = next(table for table in tables if (table.pin, table.table, table.when) == ("Q_N", "rise_power", "SCE"))
    assert q_n_rise.select == ("delay_Q_fall", "SCE")


def test_preset_side_states_leave_the_clear_released(scan):
    setup, model = scan
    preset = AsyncGroup(setup, model, "SET_B")
    clear = AsyncGroup(setup, model, "RESET_B")
    assert len(preset.variants) == 16
    assert all(q == 0 and levels["SET_B"] == 1 and levels["RESET_B"] == 1 for levels, q in preset.cases)
    assert len(clear.variants) == 16
    assert all(q == 1 and levels["SET_B"] == 1 for levels, q in clear.cases)


def test_passive_and_leakage_states_of_the_scan_flip_flop(scan):
    setup, model = scan
    assert len(LeakageGroup(setup, model).cases) == 80
    whens = [PassiveGroup(setup, model, "RESET_B").when(v) for v in PassiveGroup(setup, model, "RESET_B").variants]
    assert len(set(whens)) == len(whens) == 32
    assert not any("Q_N" in when for when in whens)


def test_partition_of_power_whens():
    from spcorner.flipflop import partition

    assert partition([None]) == [None]
    assert partition(["SCE", None]) == ["SCE", "!SCE"]
    assert partition(["A&B", None]) == ["A&B", "!((A&B))"]
    assert partition(["A", "!A"]) == ["A", "!A"]


class HoldRunner:
    """Leakage values by hold: each deck name ends in its hold multiple, and one state drifts at the shorter."""

    def __init__(self, drifting, settles_at):
        self.drifting, self.settles_at = drifting, settles_at

    def map(self, decks, progress=None):
        results = []
        for deck in decks:
            factor = int(deck.name.split("_hold")[1]) if "_hold" in deck.name else 1
            current = -1e-9 * (1 + factor / 100)
            steady = not deck.name.startswith(f"leakage/v{self.drifting}") or factor >= self.settles_at
            results.append(Result(deck.name, MEASURED, {"current": current, "earlier": current if steady else 1.05 * current}))
        return results


def test_a_drifting_state_is_held_longer(setup, model):
    group = LeakageGroup(setup, model)
    data = group.run(HoldRunner(drifting=3, settles_at=4))
    assert data["leakage"][3]["value"] == pytest.approx(1.2e12 * 1.04e-9)
    assert data["leakage"][2]["value"] == pytest.approx(1.2e12 * 1.01e-9)


def test_a_state_still_drifting_at_the_longest_hold_fails(setup, model):
    with pytest.raises(CharError, match="v3_hold20 did not settle"):
        LeakageGroup(setup, model).run(HoldRunner(drifting=3, settles_at=21))


class StateRunner:
    """Answers a reset deck by its side state, read from the deck name."""

    def __init__(self, delays: dict, slews: dict):
        self.delays, self.slews = delays, slews

    def map(self, decks, progress=None):
        results = []
        for deck in decks:
            variant = int(re.search(r"/v(\d+)_", deck.name).group(1))
            values = {name: 0.0 for name in deck.measures}
            for check in deck.prime + deck.final:
                values[check.measure] = deck.vdd if check.level == "high" else 0.0
            for out in ("q", "q_n"):
                values[f"delay_{out}"] = self.delays[variant] * 1e-9
                values[f"slew_{out}"] = self.slews[variant] * 1e-9
            results.append(Result(deck.name, MEASURED, values))
        return results


@pytest.mark.parametrize("slowest, steepest", [(0, 2), (2, 0)])
def test_reset_transition_takes_its_own_slowest_state_in_either_order(setup, model, slowest, steepest):
    # a reset of sg13g2_dfrbp_2 is slowest in delay with CLK low and slowest in slew with CLK high
    # over part of the grid, and a slew that followed the delay's state jumped by half between points
    from spcorner.grid import run_grid
    group = AsyncGroup(setup, model, "RESET_B")
    delays = {variant: 0.30 if variant == slowest else 0.20 for variant in group.variants}
    slews = {variant: 0.036 if variant == steepest else 0.024 for variant in group.variants}
    grid, chosen = run_grid(group, StateRunner(delays, slews), 7, 7)
    timing = {entry["pin"]: entry["tables"] for entry in group.assemble(grid, chosen)["timing"]}
    scale = setup.slew_scale()
    assert timing["Q_N"]["cell_rise"][2][2] == pytest.approx(0.30)
    assert timing["Q_N"]["rise_transition"][2][2] == pytest.approx(0.036 * scale)
    assert timing["Q"]["fall_transition"][6][0] == pytest.approx(0.036 * scale)
