import re
from dataclasses import replace

import pytest
from waveforms import crossings

from spcorner.char import cell_groups, make_setup
from spcorner import constraints
from spcorner.table import interpolate
from spcorner.constraints import (BISECTIONS, PROBE_SHARE, PUSH_OUT, Bracket, BracketError, CheckGroup, LeastPulses, ProbeTimes, Table, Trial,
                                  bisect, committed_checks, plan, resolution, run_searches, verdict)
from spcorner.deck import Timeline
from spcorner.grid import CharError
from spcorner.testbench import Sequence
from spcorner.liberty import Templates
from spcorner.sequential import FlipFlop
from spcorner.sim import MEASURED, Result

VDD = 1.2
OUTPUTS_HIGH = {"Q": 1, "Q_N": 0}


@pytest.fixture(scope="module")
def setup():
    return make_setup("sg13g2_dfrbp_2", "tt_1p20V_25C")


@pytest.fixture(scope="module")
def checks(setup):
    return {group.name: group for group in cell_groups(setup) if isinstance(group, CheckGroup)}


def drive(search, threshold):
    """Run a bisection against a cell whose trials pass at and above threshold."""
    separations = next(search)
    count = len(separations)
    try:
        while True:
            separations = search.send([separation >= threshold for separation in separations])
            count += len(separations)
    except StopIteration as stop:
        return stop.value, count


# BISECTION

@pytest.mark.parametrize("threshold", [0.1234, -0.0567, 0.00021, 0.9])
def test_bisection_ends_on_the_passing_side_within_resolution(threshold):
    value, _ = drive(bisect(0.1), threshold)
    assert threshold <= value <= threshold + resolution(value)


def test_resolution_floor_and_share():
    assert resolution(0.01) == pytest.approx(0.0004)
    assert resolution(-0.2) == pytest.approx(0.0016)
    assert resolution(0.05) == pytest.approx(0.0004)
    assert resolution(0.051) == pytest.approx(0.000408)


def test_good_prior_needs_few_trials():
    _, near = drive(bisect(0.3), 0.2995)
    _, far = drive(bisect(0.3), 0.05)
    assert near <= 7
    assert far > near


def test_bracket_that_never_passes_raises():
    with pytest.raises(BracketError, match="no pass"):
        drive(bisect(0.1), 1e6)


def test_bracket_that_never_fails_raises():
    with pytest.raises(BracketError, match="no fail"):
        drive(bisect(0.1), -1e6)


def test_pass_below_fail_raises():
    search = bisect(0.1)
    next(search)
    with pytest.raises(BracketError, match="lies below"):
        search.send([True, False])


def test_pulse_bisection_never_tries_at_or_below_its_floor():
    search = bisect(0.001, floor=0.0)
    tried = list(next(search))
    try:
        while True:
            step = search.send([separation >= 0.0002 for separation in tried[-2:]] if len(tried) == 2 else
                               [tried[-1] >= 0.0002])
            tried += step
    except StopIteration:
        pass
    assert min(tried) > 0.0


# CRITERIA

def captured(delay_q, delay_q_n, final_q=VDD, final_q_n=0.0):
    return {"delay_q": delay_q, "delay_q_n": delay_q_n, "final_q": final_q, "final_q_n": final_q_n}


CAPTURE = Trial((("CLK", 0), ("D", 0), ("RESET_B", 1)), 0, "D", "CLK", False, 1, "capture")
KEEP = Trial((("CLK", 0), ("D", 0), ("RESET_B", 1)), 0, "D", "CLK", True, 0, "keep")
REFERENCE = {"Q": 0.3e-9, "Q_N": 0.35e-9}


def test_capture_at_exactly_the_push_out_limit_passes():
    values = captured(PUSH_OUT * 0.3e-9, PUSH_OUT * 0.35e-9)
    assert verdict(CAPTURE, values, OUTPUTS_HIGH, VDD, REFERENCE)


def test_capture_just_past_the_push_out_limit_fails_on_either_output():
    assert not verdict(CAPTURE, captured(1.1001 * 0.3e-9, 0.35e-9), OUTPUTS_HIGH, VDD, REFERENCE)
    assert not verdict(CAPTURE, captured(0.3e-9, 1.1001 * 0.35e-9), OUTPUTS_HIGH, VDD, REFERENCE)


def test_capture_that_never_crosses_or_ends_off_the_rail_fails():
    assert not verdict(CAPTURE, captured(None, 0.35e-9), OUTPUTS_HIGH, VDD, REFERENCE)
    assert not verdict(CAPTURE, captured(0.3e-9, 0.35e-9, final_q=0.89 * VDD), OUTPUTS_HIGH, VDD, REFERENCE)


def kept(high_q, low_q_n):
    return {"high_q": high_q, "low_q": 0.0, "high_q_n": VDD, "low_q_n": low_q_n}


def test_keep_at_exactly_ten_percent_passes_and_just_past_fails():
    outputs = {"Q": 0, "Q_N": 1}
    assert verdict(KEEP, kept(0.10 * VDD, 0.90 * VDD), outputs, VDD)
    assert not verdict(KEEP, kept(0.1001 * VDD, VDD), outputs, VDD)
    assert not verdict(KEEP, kept(0.0, 0.8999 * VDD), outputs, VDD)


def test_trial_with_a_missing_measurement_raises():
    with pytest.raises(RuntimeError, match="extremes"):
        verdict(KEEP, {"high_q": 0.0}, {"Q": 0}, VDD)
    with pytest.raises(RuntimeError, match="final level"):
        verdict(CAPTURE, {"delay_q": 0.3e-9}, {"Q": 1}, VDD, REFERENCE)


class Echo:
    """A runner whose result is the deck itself, counting what it ran."""

    def __init__(self):
        self.decks = []

    def map(self, decks, progress=None):
        self.decks += decks
        return decks


def search_all(thresholds, prior=0.03):
    """One search over trials that pass at and above their own thresholds."""
    runner = Echo()
    found = run_searches({"point": (None, len(thresholds))}, lambda key, found: prior,
                         lambda key, k, separation: (k, separation),
                         lambda key, k, deck, result: result[1] >= thresholds[k], runner)
    return found["point"], runner.decks


@pytest.mark.parametrize("thresholds", [(0.021, 0.034), (0.034, 0.021), (-0.05, -0.02), (-0.02, -0.05)])
def test_a_separation_passes_only_when_every_trial_passes_in_either_order(thresholds):
    value, _ = search_all(thresholds)
    assert max(thresholds) <= value <= max(thresholds) + resolution(value)


def requests(decks):
    by_trial = {}
    for k, separation in decks:
        by_trial.setdefault(k, []).append(separation)
    return by_trial


def test_one_trial_bisects_and_the_others_run_once_at_the_found_separation():
    value, decks = search_all((0.034, 0.021, 0.010, 0.015), prior=Bracket(0.033, 0.036))
    by_trial = requests(decks)
    assert 0.034 <= value <= 0.034 + resolution(value)
    assert len(by_trial[0]) >= 3 and all(len(by_trial[k]) == 1 for k in (1, 2, 3))
    assert by_trial[1] == by_trial[2] == by_trial[3] == [value]
    assert len(decks) <= len(by_trial[0]) + 3


@pytest.mark.parametrize("thresholds", [(0.021, 0.034, 0.010), (0.010, 0.034, 0.021)])
def test_a_trial_that_fails_at_the_found_separation_takes_over_above_it(thresholds):
    value, decks = search_all(thresholds, prior=Bracket(0.018, 0.024) if thresholds[0] > 0.02 else Bracket(0.008, 0.012))
    by_trial = requests(decks)
    assert 0.034 <= value <= 0.034 + resolution(value)
    first = min(s for s in by_trial[0] if s >= thresholds[0])
    assert min(by_trial[1]) == first       # it was first run where trial 0 had found its value
    assert max(by_trial[2]) <= value


def test_a_trial_that_fails_only_at_the_found_separation_moves_the_value_less_than_its_bracket():
    # the second trial's threshold lies half a resolution above the first's value
    first, _ = search_all((0.030,), prior=Bracket(0.0295, 0.031))
    value, decks = search_all((0.030, first + 0.5 * resolution(first)), prior=Bracket(0.0295, 0.031))
    assert first < value <= first + 0.5 * resolution(first) + resolution(value)
    assert requests(decks)[1][0] == first


@pytest.mark.parametrize("prior", [Bracket(0.010, 0.011), Bracket(0.060, 0.062), 0.002, 0.2])
def test_a_value_outside_the_first_bracket_is_found_in_either_direction(prior):
    value, decks = search_all((0.034, 0.030), prior=prior)
    assert 0.034 <= value <= 0.034 + resolution(value)
    assert len(decks) <= BISECTIONS + 2


@pytest.mark.parametrize("thresholds", [(-10.0, 0.2), (0.2, -10.0)])
def test_a_value_below_the_first_bracket_is_found_by_the_trial_that_fails_first_as_the_low_end_widens(thresholds):
    # at tt_0p50V_25C a hold's keep trial passed down to -9 ns, 8 widenings of its 23 ps bracket, while the
    # capture trial bounded the entry at 0.2 ns, just below the bracket
    value, decks = search_all(thresholds, prior=Bracket(0.223, 0.246))
    assert 0.2 <= value <= 0.2 + resolution(value)
    assert min(separation for _, separation in decks) > 0.1
    assert len(decks) <= 2 * BISECTIONS


def test_a_bracket_that_cannot_close_within_its_count_fails_naming_the_entry():
    with pytest.raises(BracketError, match=r"hold of D at slews 0.0186 ns: no pass up to .* after 8 widenings"):
        run_searches({"point": (None, 1)}, lambda key, found: Bracket(0.01, 0.011), lambda key, k, s: (k, s),
                     lambda key, k, deck, result: False, Echo(), label=lambda key: "hold of D at slews 0.0186 ns")
    with pytest.raises(BracketError, match=r"entry 7: no fail down to"):
        run_searches({"point": (None, 1)}, lambda key, found: Bracket(0.01, 0.011), lambda key, k, s: (k, s),
                     lambda key, k, deck, result: True, Echo(), label=lambda key: "entry 7")


def test_a_bisection_longer_than_its_count_fails_naming_the_entry():
    # a resolution of 0.4 ps across a 1 s bracket takes more than BISECTIONS steps
    with pytest.raises(BracketError, match=r"far entry: not resolved within"):
        run_searches({"point": (None, 1)}, lambda key, found: Bracket(-5e8, 5e8), lambda key, k, s: (k, s),
                     lambda key, k, deck, result: result[1] >= 0.0123, Echo(), label=lambda key: "far entry")


def test_entries_of_one_table_start_with_the_trial_that_failed_last():
    runner = Echo()
    thresholds = (0.010, 0.034)
    prior_of = lambda key, found: Bracket(0.033, 0.036) if key == "a" or "a" in found else None
    run_searches({"a": (None, 2), "b": (None, 2)}, prior_of, lambda key, k, s: (key, k, s),
                 lambda key, k, deck, result: result[2] >= thresholds[k], runner, family=lambda key: "table")
    first_of_b = next(k for key, k, _ in runner.decks if key == "b")
    assert first_of_b == 1


def test_trials_of_separate_points_run_in_one_batch():
    batches = []

    class Recorder(Echo):
        def map(self, decks, progress=None):
            batches.append(len(decks))
            return super().map(decks, progress)

    run_searches({"a": (None, 2), "b": (None, 2)}, lambda key, found: 0.03, lambda key, k, s: (k, s),
                 lambda key, k, deck, result: result[1] >= 0.025, Recorder())
    assert batches[0] == 4


# TRIALS OF THE FLIP-FLOP

def test_hold_is_tried_keeping_and_capturing(setup):
    model = FlipFlop.from_cell(setup.cell)
    arc = next(arc for arc in setup.cell["arc"] if arc["timing_type"] == "hold_rising")
    trials = plan(model, arc, "rise_constraint")
    assert [(trial.rule, trial.q, trial.expect) for trial in trials] == [("keep", 0, 0), ("capture", 1, 0)]
    assert all(trial.start["D"] == 0 and trial.after for trial in trials)


def test_setup_recovery_and_removal_trials(setup):
    model = FlipFlop.from_cell(setup.cell)
    arcs = {arc["timing_type"]: arc for arc in setup.cell["arc"] if arc["pin"] in ("D", "RESET_B")}
    setup_fall = plan(model, arcs["setup_rising"], "fall_constraint")
    assert [(trial.start["D"], trial.q, trial.expect, trial.after) for trial in setup_fall] == [(1, 1, 0, False)]
    recovery = plan(model, arcs["recovery_rising"], "rise_constraint")
    assert [(trial.start, trial.q, trial.expect, trial.rule, trial.toggled) for trial in recovery] == \
        [({"CLK": 0, "D": 1, "RESET_B": 0}, 0, 1, "capture", toggled) for toggled in (False, True)]
    removal = plan(model, arcs["removal_rising"], "rise_constraint")
    assert [(trial.q, trial.expect, trial.rule, trial.after, trial.toggled) for trial in removal] == \
        [(0, 0, "keep", True, False), (0, 0, "settle", True, True)]


def test_pulse_trials_cover_both_stored_values_and_every_reset_state(checks):
    clock = checks["pulse_CLK"].tables
    assert [(table.table, len(table.trials)) for table in clock] == [("rise_constraint", 2), ("fall_constraint", 2)]
    assert all(trial.timed_second for trial in clock[1].trials)
    reset = checks["pulse_RESET_B"].tables[0].trials
    assert len(reset) == 4 and all((trial.q, trial.expect) == (1, 0) for trial in reset)


@pytest.mark.parametrize("separation", [0.15, -0.04])
def test_setup_deck_puts_data_the_separation_before_the_clock(checks, separation):
    group = checks["setup_D"]
    deck = group.build(group.tables[0].trials[0], (0.51636, 1.263), separation, "test")
    clock = crossings(deck.text, "clk", 0.6)[-1]
    data = crossings(deck.text, "d", 0.6)[-1]
    assert clock - data == pytest.approx(separation * 1e-9, abs=1e-15)
    assert "set num_threads=1" in deck.text and deck.prime


def test_hold_deck_puts_data_the_separation_after_the_clock(checks):
    group = checks["hold_D"]
    deck = group.build(group.tables[1].trials[1], (0.0186, 2.5074), 0.07, "test")
    assert crossings(deck.text, "d", 0.6)[-1] - crossings(deck.text, "clk", 0.6)[-1] == \
        pytest.approx(0.07e-9, abs=1e-15)


# PULSES

@pytest.mark.parametrize("level, width, ramp", [(0, 0.5e-9, 0.2e-9), (0, 0.1e-9, 0.4e-9), (1, 0.3e-9, 0.8e-9)])
def test_pulse_width_at_the_threshold(level, width, ramp):
    timeline = Timeline(1.2, {"CLK": level})
    end = timeline.pulse("CLK", 1e-9, ramp, width, 0.5)
    points = timeline.points["CLK"]
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - 0.6) * (v1 - 0.6) < 0:
            times.append(t0 + (0.6 - v0) / (v1 - v0) * (t1 - t0))
    assert times[1] - times[0] == pytest.approx(width, abs=1e-18)
    assert points[-1] == (end, level * 1.2)
    assert timeline.levels["CLK"] == level


def test_pulse_too_narrow_to_cross_is_refused():
    with pytest.raises(ValueError, match="width"):
        Timeline(1.2, {"CLK": 0}).pulse("CLK", 1e-9, 0.2e-9, 0.0, 0.5)


# PRIORS

def test_committed_tables_seed_the_bisection(checks, tmp_path):
    group = checks["setup_D"]
    index_1 = ", ".join(f"{value:g}" for value in group.index[0])
    index_2 = ", ".join(f"{value:g}" for value in group.index[1])
    rows = ", ".join(f'"{", ".join(str(0.1 * i + 0.01 * j) for j in range(7))}"' for i in range(7))
    library = tmp_path / "cell.lib"
    library.write_text(f"""library (test) {{
  lu_table_template (c) {{ variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("{index_1}"); index_2 ("{index_2}"); }}
  cell (sg13g2_dfrbp_2) {{
    pin (D) {{ direction : input;
      timing () {{ related_pin : "CLK"; timing_type : setup_rising;
        rise_constraint (c) {{ values ({rows}); }} }} }} }} }}
""")
    found = committed_checks(library, "sg13g2_dfrbp_2")
    assert found[("D", "CLK", "setup_rising", "rise_constraint")][1][2][3] == pytest.approx(0.23)
    seeded = CheckGroup(group.setup, group.model, group.name, group.tables, found)
    # the committed value passed the same criterion: the bracket is one resolution below it
    assert seeded.prior((0, (2, 3)), {}) == Bracket(0.23 - resolution(0.23), 0.23)
    assert seeded.prior((1, (2, 3)), {}) is None


def test_without_a_committed_table_each_point_waits_for_its_neighbour(checks):
    seeded = checks["setup_D"]
    group = CheckGroup(seeded.setup, seeded.model, seeded.name, seeded.tables, {})
    assert group.prior((0, (0, 0)), {}) == pytest.approx(0.1)
    assert group.prior((0, (0, 1)), {}) is None
    assert group.prior((0, (0, 1)), {(0, (0, 0)): 0.12}) == 0.12
    assert group.prior((0, (2, 1)), {(0, (1, 1)): 0.3, (0, (2, 0)): 0.5}) == 0.3


NOMINAL_INDEX = [0.0186, 0.51636, 1.263, 2.5074]
NOMINAL_VALUES = [[0.10, 0.13, 0.17, 0.23], [0.11, 0.15, 0.20, 0.27], [0.13, 0.18, 0.24, 0.31], [0.16, 0.22, 0.29, 0.38]]


@pytest.fixture
def nominal(checks, monkeypatch):
    """setup_D without committed tables, a delay ratio of 3 and a nominal table whose corners all differ."""
    seeded = checks["setup_D"]
    group = CheckGroup(seeded.setup, seeded.model, seeded.name, seeded.tables, {})
    group.ratio = 3.0
    tables = {("D", "CLK", "setup_rising", table.table): ([NOMINAL_INDEX, NOMINAL_INDEX], NOMINAL_VALUES)
              for table in group.tables}
    monkeypatch.setattr(constraints, "nominal_tables", lambda path, cell, checks=True: tables)
    return group


def test_a_table_with_nothing_solved_starts_from_the_scaled_nominal_table_at_its_first_point(nominal):
    # slews 0.0186 and 0.0186 ns are the nominal table's first corner
    assert nominal.prior((0, (0, 0)), {}) == pytest.approx(3.0 * 0.10)
    assert nominal.prior((0, (1, 0)), {}) is None
    assert nominal.nominal_value(0, (6, 6)) == pytest.approx(3.0 * 0.38)


def test_an_adjacent_solved_entry_moves_by_the_scaled_nominal_step_in_either_axis(nominal):
    # off the nominal grid in both axes and in its last interval: (4, 5) is 0.6408 by 1.263 ns
    here = interpolate(NOMINAL_INDEX, NOMINAL_INDEX, NOMINAL_VALUES, nominal.slews((4, 5))[0], nominal.slews((4, 5))[1])
    for neighbour in ((3, 5), (4, 4), (5, 5), (4, 6)):
        there = interpolate(NOMINAL_INDEX, NOMINAL_INDEX, NOMINAL_VALUES, *nominal.slews(neighbour))
        moved = 0.5 + 3.0 * (here - there)
        found = nominal.prior((0, (4, 5)), {(0, neighbour): 0.5})
        expected = Bracket.around(moved, 3)
        assert (found.low, found.high) == (pytest.approx(expected.low), pytest.approx(expected.high))
        assert abs(here - there) > 0.001
    assert nominal.nominal_value(0, (6, 5)) != nominal.nominal_value(0, (5, 6))


def test_two_solved_entries_in_a_line_move_by_the_corners_own_step(nominal):
    # the solved entries step by 0.2 where the scaled nominal steps otherwise, so the next step is scaled alike
    n = [interpolate(NOMINAL_INDEX, NOMINAL_INDEX, NOMINAL_VALUES, *nominal.slews((i, 5))) for i in (2, 3, 4)]
    found = {(0, (2, 5)): 0.3, (0, (3, 5)): 0.5}
    expected = 0.5 + (n[2] - n[1]) * 0.2 / (n[1] - n[0])     # the delay ratio cancels
    bracket = nominal.prior((0, (4, 5)), found)
    assert (bracket.low + bracket.high) / 2 == pytest.approx(expected)
    # in the other order along the line: (6, 5) and (5, 5) solved
    n = [interpolate(NOMINAL_INDEX, NOMINAL_INDEX, NOMINAL_VALUES, *nominal.slews((i, 5))) for i in (6, 5, 4)]
    found = {(0, (6, 5)): 0.9, (0, (5, 5)): 0.6}
    expected = 0.6 + (n[2] - n[1]) * (0.6 - 0.9) / (n[1] - n[0])
    bracket = nominal.prior((0, (4, 5)), found)
    assert (bracket.low + bracket.high) / 2 == pytest.approx(expected)


def test_without_a_delay_ratio_a_neighbour_is_taken_as_it_is(nominal):
    nominal.ratio = None
    assert nominal.prior((0, (4, 5)), {(0, (3, 5)): 0.5}) == 0.5
    assert nominal.prior((0, (0, 0)), {}) == pytest.approx(0.1)     # the group's guess


def test_the_delay_ratio_is_the_median_over_the_clock_tables(tmp_path):
    library = tmp_path / "nominal.lib"
    library.write_text("""library (n) {
  lu_table_template (d) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); }
  cell (c) { pin (Q) { direction : output;
    timing () { related_pin : "CLK"; timing_type : rising_edge;
      cell_rise (d) { values ("1.0, 2.0", "3.0, 4.0"); }
      cell_fall (d) { values ("1.0, 1.0", "1.0, 1.0"); } } } }
}
""")
    # at a delay scale of 10 the measured slews are ten times the nominal ones
    data = {"group": "clk", "timing": [{"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge",
                                        "index_1": [1.0, 2.0], "index_2": [0.01, 0.02],
                                        "tables": {"cell_rise": [[10.0, 30.0], [60.0, 80.0]],
                                                   "cell_fall": [[20.0, 20.0], [20.0, 20.0]]}}]}
    # ratios 10, 15, 20, 20 and 20, 20, 20, 20: the median is 20
    assert constraints.delay_ratio(data, library, "c", 10.0) == pytest.approx(20.0)
    with pytest.raises(CharError, match="no delay table"):
        constraints.delay_ratio(dict(data, timing=[dict(data["timing"][0], pin="Q_N")]), library, "c", 10.0)
    with pytest.raises(CharError, match="nowhere.lib not found"):
        constraints.nominal_tables(tmp_path / "nowhere.lib", "c")
    (tmp_path / "garbled.lib").write_text("library (n) { cell (c) { pin (Q) { timing ( { } } }")
    with pytest.raises(CharError, match="garbled.lib"):
        constraints.nominal_tables(tmp_path / "garbled.lib", "c")


def test_a_new_related_slew_keeps_the_committed_entries_it_shares(checks):
    group = checks["setup_D"]
    seven = list(group.index[1])
    committed = {("D", "CLK", "setup_rising", "rise_constraint"):
                 ([list(group.index[0]), seven], [[0.1 * i + 0.01 * j for j in range(7)] for i in range(7)])}
    widened = CheckGroup(group.setup, group.model, group.name, group.tables, committed)
    widened.index = [widened.index[0], sorted(seven + [1.8852])]
    widened.points = [(i, j) for i in range(7) for j in range(8)]
    assert widened.prior((0, (2, 5)), {}) == Bracket.below(0.25)
    assert widened.prior((0, (2, 7)), {}) == Bracket.below(0.26)
    # the new column has no committed entry: it starts from the committed table read there, in the window
    # of the off-grid bound (0.25 + 0.01 * 0.5, the new slew in the middle of its interval)
    from spcorner.constraints import window
    assert widened.prior((0, (2, 6)), {}) == Bracket(*window(0.255))
    assert Bracket(*window(0.255)).low == pytest.approx(0.255 / 1.05)
    # beyond the committed index it waits for an adjacent neighbour
    beyond = CheckGroup(group.setup, group.model, group.name, group.tables, committed)
    beyond.index = [beyond.index[0], seven + [3.0]]
    beyond.points = [(i, j) for i in range(7) for j in range(8)]
    assert beyond.prior((0, (2, 7)), {}) is None
    assert beyond.prior((0, (2, 7)), {(0, (0, 7)): 0.31}) is None
    assert beyond.prior((0, (2, 7)), {(0, (1, 7)): 0.31}) == 0.31


def test_the_scan_setup_group_takes_a_related_slew_inside_the_last_interval():
    setup = make_setup("sg13g2_sdfbbp_1", "tt_1p20V_25C")
    groups = {group.name: group for group in cell_groups(setup) if isinstance(group, CheckGroup)}
    assert groups["setup_SCD"].index[1] == setup.slews[:6] + [1.8852, 2.5074]
    assert groups["setup_SCD"].index[0] == setup.slews and len(groups["setup_SCD"].points) == 56
    assert all(group.index[1] == setup.slews for name, group in groups.items()
               if name != "setup_SCD" and not group.pulse)


def test_the_new_related_slew_gets_its_own_template():
    seven = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    eight = seven[:6] + [1.8852, 2.5074]
    templates = Templates()
    texts = [[f"{value:g}" for value in index] for index in (seven, eight)]
    names = {templates.name("constraint", [texts[0], texts[0]]), templates.name("constraint", [texts[0], texts[1]])}
    assert len(names) == 2 and any(name.startswith("constraint_7x8_") for name in names)


def test_garbled_committed_fragment_fails(tmp_path):
    library = tmp_path / "cell.lib"
    library.write_text("library (test) { cell (x) { pin (D) { \n")
    with pytest.raises(RuntimeError, match="cell.lib"):
        committed_checks(library, "x")


# DELAY SCALE

def test_slews_steps_and_windows_scale_with_the_corner_but_resolution_does_not(setup, checks, tmp_path, monkeypatch):
    from dataclasses import replace

    from spcorner import constraints
    from spcorner.corners import parse_name

    monkeypatch.setattr(constraints, "CHECK_INDEX_FILE", tmp_path / "none.toml")    # no studied index

    slow = replace(setup, corner=parse_name("tt_0p30V_25C", scale=40.0), slews=[40 * slew for slew in setup.slews])
    nominal = checks["setup_D"]
    scaled = CheckGroup(slow, nominal.model, nominal.name, nominal.tables, {})
    assert scaled.index[0] == pytest.approx([40 * slew for slew in nominal.index[0]])
    assert scaled.index[1] == pytest.approx([40 * slew for slew in nominal.index[1]])
    assert scaled.guess(scaled.slews((0, 0))) == pytest.approx(40 * nominal.guess(nominal.slews((0, 0))))
    step = lambda deck: float(re.search(r"^tran \S+ \S+ 0 (\S+)$", deck.text, re.M).group(1))
    trial = nominal.tables[0].trials[0]
    assert step(scaled.build(trial, (1.0, 1.0), 0.1, "t")) == pytest.approx(40 * step(nominal.build(trial, (1.0, 1.0), 0.1, "t")))
    assert resolution(40 * 0.01) == pytest.approx(0.0032)


# SCAN FLIP-FLOP WITH SET AND RESET

@pytest.fixture(scope="module")
def scan():
    setup = make_setup("sg13g2_sdfbbp_1", "tt_1p20V_25C", with_left_out=True)
    return setup, FlipFlop.from_cell(setup.cell)


def scan_arc(setup, pin, timing_type):
    return next(arc for arc in setup.cell["arc"] if arc["pin"] == pin and arc["timing_type"] == timing_type)


def test_data_and_scan_data_are_tried_where_the_mux_selects_them(scan):
    setup, model = scan
    for pin, select in (("D", 0), ("SCD", 1)):
        for timing_type in ("setup_rising", "hold_rising"):
            for table in ("rise_constraint", "fall_constraint"):
                trials = plan(model, scan_arc(setup, pin, timing_type), table)
                assert {trial.start["SCE"] for trial in trials} == {select}


def test_scan_enable_is_tried_in_both_directions_of_the_mux(scan):
    setup, model = scan
    for table, expected in (("rise_constraint", [(0, 1, 1), (1, 0, 0)]), ("fall_constraint", [(0, 1, 0), (1, 0, 1)])):
        trials = plan(model, scan_arc(setup, "SCE", "setup_rising"), table)
        assert sorted((trial.start["D"], trial.start["SCD"], trial.expect) for trial in trials) == expected
    hold = plan(model, scan_arc(setup, "SCE", "hold_rising"), "rise_constraint")
    assert sorted((trial.rule, trial.q, trial.expect) for trial in hold) == \
        [("capture", 0, 1), ("capture", 1, 0), ("keep", 0, 0), ("keep", 1, 1)]


def test_asynchronous_pulses_leave_out_the_other_pin_asserted(scan):
    setup, model = scan
    for pin, other in (("SET_B", "RESET_B"), ("RESET_B", "SET_B")):
        trials = plan(model, scan_arc(setup, pin, "min_pulse_width"), "fall_constraint")
        assert len(trials) == 16 and all(trial.start[other] == 1 for trial in trials)


def test_non_sequential_trials_release_both_at_either_clock_level(scan):
    setup, model = scan
    setup_trials = plan(model, scan_arc(setup, "SET_B", "non_seq_setup_rising"), "rise_constraint")
    hold_trials = plan(model, scan_arc(setup, "SET_B", "non_seq_hold_rising"), "rise_constraint")
    for trials, after, expect, rule in ((setup_trials, False, 0, "settle"), (hold_trials, True, 1, "keep")):
        releases = [trial for trial in trials if trial.rule != "probe"]
        assert sorted((trial.start["CLK"], int(model.next_state(trial.start))) for trial in releases) == \
            [(0, 0), (0, 1), (1, 0), (1, 1)]
        assert all(trial.start["SET_B"] == trial.start["RESET_B"] == 0 and trial.q == 1 for trial in trials)
        assert all((trial.related, trial.after, trial.expect, trial.rule) == ("RESET_B", after, expect, rule)
                   for trial in releases)
        # design review N3: where the data differs from the released value, a probe edge takes it
        probes = [trial for trial in trials if trial.rule == "probe"]
        assert sorted((trial.start["CLK"], int(model.next_state(trial.start)), trial.probe) for trial in probes) == \
            [(0, 1 - expect, 1 - expect), (1, 1 - expect, 1 - expect)]


def test_non_sequential_check_needs_the_both_asserted_value(scan):
    setup, model = scan
    from dataclasses import replace

    with pytest.raises(RuntimeError, match="clear_preset_var1"):
        plan(replace(model, both=None), scan_arc(setup, "SET_B", "non_seq_setup_rising"), "rise_constraint")


SETTLE = Trial((("RESET_B", 0), ("SET_B", 0)), 1, "SET_B", "RESET_B", False, 0, "settle")
OUTPUTS_LOW = {"Q": 0, "Q_N": 1}


def settled_values(final_q=0.0, final_q_n=VDD, back_q=None, again_q_n=None):
    return {"final_q": final_q, "back_q": back_q, "again_q": None,
            "final_q_n": final_q_n, "back_q_n": None, "again_q_n": again_q_n}


def test_settle_at_exactly_ten_percent_passes_and_just_past_fails():
    assert verdict(SETTLE, settled_values(final_q=0.10 * VDD, final_q_n=0.90 * VDD), OUTPUTS_LOW, VDD)
    assert not verdict(SETTLE, settled_values(final_q=0.1001 * VDD), OUTPUTS_LOW, VDD)
    assert not verdict(SETTLE, settled_values(final_q_n=0.8999 * VDD), OUTPUTS_LOW, VDD)


def test_settle_with_a_glitch_or_a_second_crossing_fails():
    assert not verdict(SETTLE, settled_values(back_q=5.4e-9), OUTPUTS_LOW, VDD)
    assert not verdict(SETTLE, settled_values(again_q_n=5.5e-9), OUTPUTS_LOW, VDD)


def test_settle_with_a_missing_measurement_raises():
    values = settled_values()
    del values["back_q_n"]
    with pytest.raises(RuntimeError, match="back_q_n"):
        verdict(SETTLE, values, OUTPUTS_LOW, VDD)
    with pytest.raises(RuntimeError, match="final level"):
        verdict(SETTLE, {"back_q": None, "again_q": None}, OUTPUTS_LOW, VDD)


def test_non_sequential_deck_releases_set_the_separation_before_reset(scan):
    setup, model = scan
    group = next(group for group in cell_groups(setup) if getattr(group, "name", "") == "nonseq_setup_SET_B")
    deck = group.build(group.tables[0].trials[0], (0.0186, 0.0186), 0.1, "test")
    assert crossings(deck.text, "reset_b", 0.6)[-1] - crossings(deck.text, "set_b", 0.6)[-1] == \
        pytest.approx(0.1e-9, abs=1e-15)
    assert "back_q WHEN v(q_x1)=0.12 RISE=1" in deck.text and "again_q_n WHEN v(q_n_x1)=0.6 CROSS=2" in deck.text


# SIDE STATES OF A CHECK

@pytest.mark.parametrize("slow", [0, 15])
def test_a_table_of_many_trials_searches_every_trial_at_every_entry_and_writes_the_largest(scan, monkeypatch, slow):
    setup, _ = scan
    group = next(group for group in cell_groups(setup) if getattr(group, "name", "") == "pulse_SET_B")
    trials = group.tables[0].trials
    assert len(trials) == 16
    check = {trial: 0.100 if k == slow else 0.080 + 0.0001 * k for k, trial in enumerate(trials)}
    searched = []

    def search(self, cases, prior_of, runner, progress=None):
        searched.append((len(cases), [len(self.tables[t].trials) for t, _ in cases.values()]))
        return {key: max(check[trial] for trial in self.tables[t].trials) for key, (t, _) in cases.items()}

    monkeypatch.setattr(CheckGroup, "search", search)
    table = group.run(None)["min_pulse_width"][0]["tables"]["fall_constraint"]
    assert all(value == pytest.approx(0.100) for value in table)
    assert searched == [(7, [16] * 7)]


def test_settle_and_keep_trials_need_no_relaxed_reference(scan):
    setup, _ = scan
    groups = {group.name: group for group in cell_groups(setup) if isinstance(group, CheckGroup)}

    class Refusing:
        def map(self, decks, progress=None):
            assert not decks
            return []

    for name in ("nonseq_setup_SET_B", "nonseq_hold_SET_B"):
        group = groups[name]
        releases = [trial for trial in group.tables[0].trials if trial.rule != "probe"]
        group = CheckGroup(setup, group.model, name, [Table(group.tables[0].arc, "rise_constraint", releases)], {})
        assert group.references({(0, (0, 0)): (0, group.slews((0, 0)))}, Refusing()) == {}


def test_non_sequential_decks_start_from_both_asserted_in_dc(scan):
    setup, _ = scan
    group = next(group for group in cell_groups(setup) if getattr(group, "name", "") == "nonseq_setup_SET_B")
    for trial in (trial for trial in group.tables[0].trials if trial.rule != "probe"):
        text = group.build(trial, (0.0186, 0.0186), 0.1, "t").text
        for pin in ("set_b", "reset_b"):
            points = [word for word in re.search(rf"^v{pin} {pin} 0 pwl\((.*?)\+ \)", text, re.M | re.S).group(1).split()
                      if word != "+"]
            assert points[:2] == ["0", "0"] and len(points) == 6      # low from DC, then one release
        for pin in ("clk", "d", "scd", "sce"):
            points = [word for word in re.search(rf"^v{pin} {pin} 0 pwl\((.*?)\+ \)", text, re.M | re.S).group(1).split()
                      if word != "+"]
            assert len(points) == 2 and float(points[1]) == trial.start[pin.upper()] * setup.corner.vdd


def test_a_deck_entering_both_asserted_after_a_toggle_is_primed_by_toggles(scan):
    from spcorner.testbench import Sequence

    setup, model = scan
    sequence = Sequence(setup, model, setup.slews[0])
    sequence.toggle("D")
    target = dict(sequence.levels, RESET_B=0, SET_B=0)
    sequence.reach(target, 1)
    assert sequence.timeline.levels["SET_B"] == 0 and len(sequence.timeline.points["SET_B"]) > 1


# PROBE EDGE AFTER THE RELEASES (design review N3)

PROBE = Trial((("CLK", 0), ("RESET_B", 0), ("SET_B", 0)), 1, "SET_B", "RESET_B", False, 0, "probe", probe=1)


PROBE_REFERENCE = {"Q": (0.3e-9, 0.32e-9), "Q_N": (0.35e-9, 0.37e-9)}    # settled, relaxed separation


def test_probe_from_ninety_percent_of_settled_to_the_push_out_of_relaxed_passes():
    for q, q_n in ((0.9 * 0.3e-9, 0.9 * 0.35e-9), (PUSH_OUT * 0.32e-9, PUSH_OUT * 0.37e-9)):
        assert verdict(PROBE, captured(q, q_n), OUTPUTS_HIGH, VDD, PROBE_REFERENCE)
    short = 1 - 1.0001 * PROBE_SHARE
    assert not verdict(PROBE, captured(short * 0.3e-9, 0.35e-9), OUTPUTS_HIGH, VDD, PROBE_REFERENCE)
    assert not verdict(PROBE, captured(0.3e-9, short * 0.35e-9), OUTPUTS_HIGH, VDD, PROBE_REFERENCE)
    assert not verdict(PROBE, captured(1.1001 * 0.32e-9, 0.35e-9), OUTPUTS_HIGH, VDD, PROBE_REFERENCE)
    assert not verdict(PROBE, captured(0.3e-9, 1.1001 * 0.37e-9), OUTPUTS_HIGH, VDD, PROBE_REFERENCE)


def test_probe_that_never_takes_the_data_fails_and_a_missing_level_raises():
    assert not verdict(PROBE, captured(None, 0.35e-9), OUTPUTS_HIGH, VDD, PROBE_REFERENCE)
    assert not verdict(PROBE, captured(0.3e-9, 0.35e-9, final_q_n=0.11 * VDD), OUTPUTS_HIGH, VDD, PROBE_REFERENCE)
    with pytest.raises(RuntimeError, match="final level"):
        verdict(PROBE, {"delay_q": 0.3e-9}, {"Q": 1}, VDD, PROBE_REFERENCE)


def probe_group(scan, name, times):
    setup, _ = scan
    group = next(group for group in cell_groups(setup) if getattr(group, "name", "") == name)
    group.probe_times.found = dict(times)
    return group


def probe_deck(group, clock, slews, separation):
    trial = next(trial for trial in group.tables[0].trials if trial.rule == "probe" and trial.start["CLK"] == clock)
    return group.build(trial, slews, separation, "t").text


@pytest.mark.parametrize("reset, set_, later", [(0.075, 0.030, "reset_b"), (0.010, 0.200, "set_b")])
def test_the_probe_rise_follows_each_release_by_its_recovery_time(scan, reset, set_, later):
    # hold at -0.05 ns: SET_B crosses before RESET_B, so which release the probe follows depends on the times
    group = probe_group(scan, "nonseq_hold_SET_B", {("SET_B", 0.0186): set_, ("RESET_B", 0.0966): reset})
    text = probe_deck(group, 0, (0.0186, 0.0966), -0.05)
    release = {pin: crossings(text, pin, 0.6)[-1] for pin in ("set_b", "reset_b")}
    assert release["reset_b"] - release["set_b"] == pytest.approx(0.05e-9, abs=1e-15)
    (rise,) = crossings(text, "clk", 0.6)
    assert rise - release[later] == pytest.approx({"reset_b": reset, "set_b": set_}[later] * 1e-9, abs=1e-15)
    assert "delay_q TRIG v(clk) VAL=0.6" in text and "TARG v(q_x1) VAL=0.6" in text


@pytest.mark.parametrize("low, recovery, gap", [(0.18, 0.075, 0.18), (0.05, 0.075, 0.075)])
def test_a_probe_from_clock_high_falls_at_the_later_release_and_stays_low_its_least_pulse(scan, low, recovery, gap):
    group = probe_group(scan, "nonseq_setup_SET_B",
                        {("SET_B", 0.0186): 0.03, ("RESET_B", 0.0186): recovery, ("CLK", None): low})
    text = probe_deck(group, 1, (0.0186, 0.0186), 0.12)
    fall, rise = crossings(text, "clk", 0.6)
    assert fall == pytest.approx(crossings(text, "reset_b", 0.6)[-1], abs=1e-15)
    assert rise - fall == pytest.approx(gap * 1e-9, abs=1e-15)
    assert "delay_q TRIG v(clk) VAL=0.6" in text and "TARG v(q_x1) VAL=0.6" in text


def test_probe_times_are_bisected_once_for_what_the_trials_need(scan, monkeypatch):
    setup, _ = scan
    group = next(group for group in cell_groups(setup) if getattr(group, "name", "") == "nonseq_setup_SET_B")
    asked = []

    def search(self, cases, prior_of, runner, progress=None):
        keys = sorted(cases, key=str)
        asked.append((self.name, keys, [prior_of(key, {}) for key in keys]))
        return {key: 0.1 for key in cases}

    monkeypatch.setattr(CheckGroup, "search", search)
    trials = {trial.start["CLK"]: trial for trial in group.tables[0].trials if trial.rule == "probe"}
    group.probe_times.need([(trials[0], (0.0186, 0.3)), (trials[0], (0.0186, 0.0966))], None)
    group.probe_times.need([(trials[0], (0.0186, 0.3))], None)
    group.probe_times.need([(trials[1], (0.0186, 0.3))], None)
    assert [(name, keys) for name, keys, _ in asked] == [
        ("recovery_SET_B", [("SET_B", 0.0186)]),
        ("recovery_RESET_B", [("RESET_B", 0.0966), ("RESET_B", 0.3)]),
        ("pulse_CLK", [("CLK", None)]),
    ]
    # a grid slew takes the committed table's value as its prior, an off-grid one the group's guess
    committed = committed_checks(setup.committed, setup.name)
    recovery = committed[("RESET_B", "CLK", "recovery_rising", "rise_constraint")][1]
    assert asked[1][2] == [Bracket.below(recovery[1][0]), pytest.approx(0.1)]


def test_a_probe_without_the_recovery_table_fails_naming_it(scan):
    setup, model = scan
    made = {group.name: group for group in cell_groups(setup) if isinstance(group, CheckGroup)}
    del made["recovery_RESET_B"]
    with pytest.raises(RuntimeError, match="rise_constraint table of recovery_RESET_B"):
        ProbeTimes.of(made, model, made["nonseq_setup_SET_B"])


def test_the_settled_reference_probe_rises_two_settling_times_after_the_releases(scan):
    setup, _ = scan
    group = probe_group(scan, "nonseq_setup_SET_B",
                        {("SET_B", 0.0186): 0.03, ("RESET_B", 0.0186): 0.075, ("CLK", None): 0.18})
    trial = next(trial for trial in group.tables[0].trials if trial.rule == "probe" and trial.start["CLK"] == 0)
    text = group.build(trial, (0.0186, 0.0186), 0.12, "t", settled=True).text
    (rise,) = crossings(text, "clk", 0.6)
    release = crossings(text, "reset_b", 0.6)[-1]
    ramp = setup.ramp(0.0186)
    assert rise - release == pytest.approx(0.5 * ramp + 2 * setup.settle(setup.loads[0]) + 0.5 * ramp, abs=1e-15)


def test_a_probe_reference_pairs_the_settled_delay_with_the_relaxed_one(scan):
    setup, _ = scan
    group = probe_group(scan, "nonseq_setup_SET_B",
                        {("SET_B", 0.0186): 0.03, ("RESET_B", 0.0186): 0.075, ("CLK", None): 0.18})
    table = group.tables[0]
    trial = next(trial for trial in table.trials if trial.rule == "probe" and trial.start["CLK"] == 0)
    one = CheckGroup(setup, group.model, group.name, [Table(table.arc, table.table, [trial])], {}, group.probe_times)

    class Result:
        measured, reason = True, ""

        def __init__(self, deck):
            slow = "_relaxed_" in deck.name
            self.values = {"delay_q": 0.33e-9 if slow else 0.30e-9, "delay_q_n": 0.37e-9 if slow else 0.35e-9,
                           "final_q": VDD, "final_q_n": 0.0}

    class Fake:
        def map(self, decks, progress=None):
            assert [deck.name.split("/")[1].split("_")[1] for deck in decks] == ["relaxed", "settled"]
            return [Result(deck) for deck in decks]

    reference = one.references({"p": (0, (0.0186, 0.0186))}, Fake())
    assert reference == {("p", 0): {"Q": (0.30e-9, 0.33e-9), "Q_N": (0.35e-9, 0.37e-9)}}


# DESIGN REVIEW E3: RECOVERY AND REMOVAL FROM A TOGGLED-IN RESET

def test_only_recovery_and_removal_get_a_toggled_history(checks):
    for name, group in checks.items():
        toggled = [trial.toggled for table in group.tables for trial in table.trials]
        if name.startswith(("recovery_", "removal_")):
            half = len(toggled) // 2
            assert toggled == [False] * half + [True] * half
        else:
            assert not any(toggled)


class Separations:
    """A flip-flop whose trial k passes from thresholds[k] up; a keep trial's outputs stay put."""

    def __init__(self, thresholds):
        self.thresholds = thresholds

    def map(self, decks, progress=None):
        results = []
        for deck in decks:
            k, separation = re.search(r"/(?:rise|fall)(\d+)_.*_([-+][\d.]+)$", deck.name).groups()
            passes = float(separation) >= self.thresholds[int(k)]
            held = {"q": 0.0, "q_n": deck.vdd} if passes else {"q": deck.vdd, "q_n": 0.0}
            values = {name: None if name.startswith(("back_", "again_")) else
                      held[name.split("_", 1)[1]] if name.startswith(("final_", "high_", "low_")) else 0.0
                      for name in deck.measures}
            results.append(Result(deck.name, MEASURED, values))
        return results


@pytest.mark.parametrize("thresholds", [(-0.101, -0.094), (-0.094, -0.101)])
def test_a_removal_entry_is_the_worse_of_the_dc_start_and_the_toggled_history(checks, thresholds):
    group = checks["removal_RESET_B"]
    assert [trial.toggled for trial in group.tables[0].trials] == [False, True]
    value = group.direct(0, (0.0186, 0.0186), -0.1, Separations(thresholds))
    assert max(thresholds) <= value <= max(thresholds) + resolution(value)


def test_a_toggled_assertion_is_held_one_committed_least_pulse(checks, setup):
    group = checks["removal_RESET_B"]
    tables = committed_checks(setup.committed, setup.name)
    _, values = tables[("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint")]
    group.pulses.need({"RESET_B"}, None)
    assert group.pulses.width("RESET_B") == values[0][0]


def test_a_toggle_before_the_priming_fails_naming_the_pin(checks, setup):
    group = checks["removal_RESET_B"]
    group.pulses.need({"RESET_B"}, None)
    trial = group.tables[0].trials[1]
    sequence = Sequence(setup, group.model, setup.slews[0], group.load)
    sequence.reach(trial.start, trial.q)
    with pytest.raises(CharError, match="toggle of RESET_B .* overlap the priming"):
        group.place(sequence, trial, (0.0186, 0.0186), 0.05)


def test_a_toggled_history_without_a_pulse_table_fails_naming_it(checks):
    with pytest.raises(CharError, match="fall_constraint table of pulse_RESET_B"):
        LeastPulses.attach({"removal_RESET_B": checks["removal_RESET_B"]})
    group = checks["removal_RESET_B"]
    bare = CheckGroup(group.setup, group.model, group.name, group.tables, {})
    with pytest.raises(CharError, match="least pulses of RESET_B"):
        bare.direct(0, (0.0186, 0.0186), -0.1, Separations((0.0, 0.0)))


@pytest.mark.parametrize("worst", [1, 6])
def test_a_removal_table_of_eight_trials_writes_the_worse_history(scan, monkeypatch, worst):
    setup, _ = scan
    group = next(group for group in cell_groups(setup) if getattr(group, "name", "") == "removal_RESET_B")
    trials = group.tables[0].trials
    assert [trial.toggled for trial in trials] == [False] * 4 + [True] * 4
    check = {trial: -0.027 if k == worst else -0.040 + 0.0001 * k for k, trial in enumerate(trials)}

    def search(self, cases, prior_of, runner, progress=None):
        return {key: max(check[trial] for trial in self.tables[t].trials) for key, (t, _) in cases.items()}

    monkeypatch.setattr(CheckGroup, "search", search)
    table = group.run(None)["constraints"][0]["tables"]["rise_constraint"]
    assert all(value == pytest.approx(-0.027) for row in table for value in row)


def test_a_toggled_recovery_trial_takes_its_originals_relaxed_reference(checks):
    # relaxed, the toggled assertion lies one least pulse before the release and gives a short delay
    # that a toggled trial near the closing edge, held longer, would be judged against
    group = checks["recovery_RESET_B"]
    trials = group.tables[0].trials
    originals = [k for k, trial in enumerate(trials) if not trial.toggled]

    class Result:
        measured, reason = True, ""

        def __init__(self, deck):
            k = int(re.search(r"/(?:rise|fall)(\d+)_relaxed", deck.name).group(1))
            self.values = {"delay_q": (0.30 + 0.01 * k) * 1e-9, "delay_q_n": (0.35 + 0.01 * k) * 1e-9,
                           "final_q": VDD, "final_q_n": 0.0}

    class Fake:
        def map(self, decks, progress=None):
            assert sorted(int(re.search(r"/(?:rise|fall)(\d+)_", deck.name).group(1)) for deck in decks) == originals
            return [Result(deck) for deck in decks]

    found = group.references({"p": (0, (0.0186, 0.0186))}, Fake())
    for k, trial in enumerate(trials):
        original = trials.index(replace(trial, toggled=False))
        assert found[("p", k)] == found[("p", original)]
    assert len({tuple(found[("p", k)].values()) for k in originals}) == len(originals)


def test_relaxed_references_are_shared_by_entries_with_the_same_related_slew(checks):
    group = checks["setup_D"]
    ran = []

    class Result:
        measured, reason = True, ""

        def __init__(self, deck):
            self.values = {"delay_q": 0.3e-9, "delay_q_n": 0.35e-9, "final_q": VDD, "final_q_n": 0.0}

    class Fake:
        def map(self, decks, progress=None):
            ran.extend(decks)
            return [Result(deck) for deck in decks]

    cases = {"a": (0, (0.0186, 0.174)), "b": (0, (1.263, 0.174)), "c": (0, (1.263, 0.3294))}
    found = group.references(cases, Fake())
    assert len(ran) == 2 * len(group.tables[0].trials)
    assert all("_0.0186_" in deck.name for deck in ran)
    assert found[("a", 0)] == found[("b", 0)]


def test_after_a_change_of_lead_every_trial_runs_at_the_reported_value():
    value, decks = search_all((0.021, 0.034, 0.010), prior=Bracket(0.018, 0.024))
    assert all((k, value) in decks for k in range(3))


def test_a_trial_that_passes_below_a_separation_where_it_fails_stops_the_entry():
    # trial 0 passes only inside a window; trial 1 takes the lead above it and finds 34 ps, where trial 0 fails
    def verdict_of(key, k, deck, result):
        separation = result[1]
        return 0.020 <= separation <= 0.030 if k == 0 else separation >= 0.034

    with pytest.raises(BracketError, match=r"point: trial 0 passes at 0.02\d* ns and fails at 0.034\d* ns above it"):
        run_searches({"point": (None, 2)}, lambda key, found: Bracket(0.019, 0.021), lambda key, k, s: (k, s),
                     verdict_of, Echo(), label=lambda key: "point")


def test_a_committed_bracket_runs_every_trial_at_its_high_end_in_the_first_round():
    batches = []

    class Recorder(Echo):
        def map(self, decks, progress=None):
            batches.append(list(decks))
            return super().map(decks, progress)

    thresholds = (0.010, 0.0299, 0.020)
    found = run_searches({"p": (None, 3)}, lambda key, found: Bracket.below(0.030), lambda key, k, s: (k, s),
                         lambda key, k, deck, result: result[1] >= thresholds[k], Recorder())
    low = 0.030 - resolution(0.030)
    assert batches[0] == [(0, low), (0, 0.030), (1, 0.030), (2, 0.030)]
    # trial 0 passes at the low end, so the others run there, and trial 1 fails: the value is the committed one
    assert batches[1] == [(1, low), (2, low)] and found["p"] == 0.030 and len(batches) == 2


def test_a_value_near_zero_far_below_a_slow_corners_bracket_is_reached_by_widening_from_the_least_width():
    # at a delay scale of 2549 a value 50 ns below a prior near zero: 8 doublings from 2.5 ns reach 650 ns,
    # from the bracket's own 14 ps only 3.7 ns
    def search(least):
        return run_searches({"p": (None, 1)}, lambda key, found: Bracket.around(0.3, 3), lambda key, k, s: (k, s),
                            lambda key, k, deck, result: result[1] >= -50.0, Echo(), least=least)
    assert search(2.549)["p"] == pytest.approx(-50.0, abs=resolution(-50.0))
    with pytest.raises(BracketError, match="no fail down to"):
        search(0.0)


def test_a_value_on_the_top_of_its_bracket_is_checked_just_beyond_it():
    # the threshold lies just below the top of a wide first bracket, so the bisection ends on the top
    value, decks = search_all((0.0399,), prior=Bracket(0.020, 0.040))
    assert value == 0.040
    assert decks[-1] == (0, 0.040 + resolution(0.040))
    # inside the bracket nothing more is run
    inside, decks = search_all((0.031,), prior=Bracket(0.020, 0.040))
    assert max(separation for _, separation in decks) == 0.040 and inside < 0.040


def test_a_fail_just_beyond_the_top_of_the_bracket_stops_the_entry():
    top = 0.040
    def verdict_of(key, k, deck, result):
        return 0.0399 <= result[1] <= top        # passes in a window that ends at the bracket's top
    with pytest.raises(BracketError, match=r"pulse entry: trial 0 passes at 0.04 ns and fails at 0.0404 ns above it"):
        run_searches({"p": (None, 1)}, lambda key, found: Bracket(0.020, top), lambda key, k, s: (k, s),
                     verdict_of, Echo(), label=lambda key: "pulse entry")


def test_a_committed_value_on_the_top_of_its_narrow_bracket_is_not_run_again():
    value, decks = search_all((0.0299,), prior=Bracket.below(0.030))
    assert value == 0.030 and max(separation for _, separation in decks) == 0.030


# THE KEEP WINDOW

def window_ends(text: str) -> tuple[float, dict]:
    """The end of a deck's last source edge and, by measurement, the time its window closes."""
    ends = [float(points.split()[-2]) for points in re.findall(r"pwl\((.*?)\+ \)", text.replace("\n", " "))]
    closes = {}
    for name, time in re.findall(r"^meas tran (\w+) .*?(?:TO|AT)=([-+0-9.eE]+)", text, re.M):
        closes[name] = float(time)
    return max(ends), closes


@pytest.mark.parametrize("cell, name", [("sg13g2_dfrbp_2", "hold_D"), ("sg13g2_dfrbp_2", "removal_RESET_B"),
                                        ("sg13g2_slgcp_1", "hold_GATE"), ("sg13g2_slgcp_1", "setup_GATE"),
                                        ("sg13g2_dllrq_1", "removal_RESET_B")])
def test_kept_and_settling_outputs_are_watched_for_the_keep_window_and_the_others_for_a_settling_time(cell, name):
    setup = make_setup(cell, "tt_1p20V_25C")
    group = next(group for group in cell_groups(setup) if group.name == name)
    if group.pulses is not None:
        group.pulses.found.update({pin: 0.2 for pin in group.pulses.tables})     # a toggle's least pulse (ns)
    rules = set()
    for table in group.tables:
        for k, trial in enumerate(table.trials):
            deck = group.build(trial, (group.index[0][1], group.index[1][2]), 0.05, f"t{k}")
            end, closes = window_ends(deck.text)
            prefix = {"keep": "high_", "settle": "final_"}.get(trial.rule, "final_" if trial.rule == "capture" else "peak_")
            watched = [time for measure, time in closes.items() if measure.startswith(prefix)]
            assert watched, f"{trial.rule} trial {k} has no {prefix} measurement"
            span = constraints.KEEP_UNITS * setup.unit if trial.rule in constraints.UNTIMED else setup.settle(group.load)
            assert all(time - end == pytest.approx(span, rel=1e-6) for time in watched), (trial.rule, end, watched)
            rules.add(trial.rule)
    assert rules & set(constraints.UNTIMED)


def test_the_keep_window_is_8_units_and_outlasts_a_settling_time():
    setup = make_setup("sg13g2_dfrbp_2", "tt_0p50V_25C")
    group = next(group for group in cell_groups(setup) if group.name == "hold_D")
    assert constraints.KEEP_UNITS == 8.0
    assert group.keep_window() == pytest.approx(8 * setup.unit) and group.keep_window() > 3 * setup.settle(group.load)
