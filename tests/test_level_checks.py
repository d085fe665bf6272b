import re

import pytest
from waveforms import crossings

from spcorner.char import cell_groups, make_setup
from spcorner.clockgate import State
from spcorner.constraints import resolution
from spcorner.grid import CharError
from spcorner.level_checks import LevelCheckGroup, LevelTrial, gate_plan, latch_plan, verdict
from spcorner.sim import MEASURED, Result

VDD = 1.2
REFERENCE = {"delay_q": 0.2e-9, "delay_gclk": 0.07e-9, "width_gclk": 2.0e-9}


@pytest.fixture(scope="module")
def checks():
    found = {}
    for cell in ("sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"):
        setup = make_setup(cell, "tt_1p20V_25C")
        for group in cell_groups(setup):
            if isinstance(group, LevelCheckGroup):
                found[(cell, group.name)] = group
    return found


def summary(trials) -> list:
    return [(trial.start, trial.q, trial.expect, trial.rule, trial.timed, trial.after) for trial in trials]


def table(checks, cell, group, name):
    return next(item for item in checks[(cell, group)].tables if item.table == name)


# LATCH CRITERIA

SETUP = LevelTrial((("D", 0), ("GATE", 1), ("RESET_B", 1)), 0, "D", "GATE", False, 1, "capture", timed="constrained")
HOLD = LevelTrial((("D", 0), ("GATE", 1), ("RESET_B", 1)), 0, "D", "GATE", True, 0, "keep")


def test_latch_setup_at_exactly_the_push_out_limit_passes_and_just_past_fails():
    assert verdict(SETUP, {"delay_q": 1.10 * 0.2e-9, "final_q": VDD}, {"Q": 1}, VDD, REFERENCE)
    assert not verdict(SETUP, {"delay_q": 1.1001 * 0.2e-9, "final_q": VDD}, {"Q": 1}, VDD, REFERENCE)


def test_latch_setup_fails_when_the_new_value_is_lost_after_closing():
    assert not verdict(SETUP, {"delay_q": 0.2e-9, "final_q": 0.8999 * VDD}, {"Q": 1}, VDD, REFERENCE)
    assert not verdict(SETUP, {"delay_q": None, "final_q": VDD}, {"Q": 1}, VDD, REFERENCE)


def test_latch_hold_at_exactly_ten_percent_passes_and_just_past_fails():
    assert verdict(HOLD, {"high_q": 0.10 * VDD, "low_q": 0.0}, {"Q": 0}, VDD)
    assert not verdict(HOLD, {"high_q": 0.1001 * VDD, "low_q": 0.0}, {"Q": 0}, VDD)
    assert verdict(HOLD, {"high_q": VDD, "low_q": 0.90 * VDD}, {"Q": 1}, VDD)
    assert not verdict(HOLD, {"high_q": VDD, "low_q": 0.8999 * VDD}, {"Q": 1}, VDD)


TOGGLED_REMOVAL = LevelTrial((("D", 1), ("GATE", 1), ("RESET_B", 0)), 0, "RESET_B", "GATE", True, 0, "settle",
                             toggled=True)


def test_toggled_removal_settles_within_ten_percent_and_never_moves_back():
    assert verdict(TOGGLED_REMOVAL, {"final_q": 0.10 * VDD, "back_q": None, "again_q": None}, {"Q": 0}, VDD)
    assert not verdict(TOGGLED_REMOVAL, {"final_q": 0.1001 * VDD, "back_q": None, "again_q": None}, {"Q": 0}, VDD)
    assert not verdict(TOGGLED_REMOVAL, {"final_q": 0.0, "back_q": 9.41e-9, "again_q": None}, {"Q": 0}, VDD)
    assert not verdict(TOGGLED_REMOVAL, {"final_q": 0.0, "back_q": None, "again_q": 9.32e-9}, {"Q": 0}, VDD)
    with pytest.raises(CharError, match="back_q"):
        verdict(TOGGLED_REMOVAL, {"final_q": 0.0, "again_q": None}, {"Q": 0}, VDD)


def test_trial_with_a_missing_measurement_raises():
    with pytest.raises(CharError, match="high_q"):
        verdict(HOLD, {"low_q": 0.0}, {"Q": 0}, VDD)
    with pytest.raises(CharError, match="final_q"):
        verdict(SETUP, {"delay_q": 0.2e-9}, {"Q": 1}, VDD, REFERENCE)


# PULSE CRITERIA

SET_BY_FIRST = LevelTrial((("D", 0), ("GATE", 0), ("RESET_B", 1)), 1, "RESET_B", None, False, 0, "capture",
                          timed="first", settles=True)


def test_output_moving_back_after_the_pulse_fails_just_past_ten_percent():
    base = {"delay_q": 0.2e-9, "final_q": 0.0, "end_q": 0.3}
    assert verdict(SET_BY_FIRST, dict(base, back_q=0.3 + 0.10 * VDD), {"Q": 0}, VDD, REFERENCE)
    assert not verdict(SET_BY_FIRST, dict(base, back_q=0.3 + 0.1001 * VDD), {"Q": 0}, VDD, REFERENCE)


def test_coupling_beyond_the_old_rail_is_not_a_move_back():
    values = {"delay_q": 0.2e-9, "final_q": 0.0, "end_q": 1.19, "back_q": 1.35}
    assert verdict(SET_BY_FIRST, values, {"Q": 0}, VDD, REFERENCE)


GCLK_PULSE = LevelTrial((("CLK", 0), ("GATE", 0), ("SCE", 0)), State((0,), (0,)), "GATE", "CLK", False,
                        State((1,), (0,)), "pulse", width=True)


def pulse(delay=0.07e-9, peak=VDD, width=2.0e-9):
    return {"delay_gclk": delay, "peak_gclk": peak, "width_gclk": width}


def test_gclk_pulse_late_just_past_the_push_out_limit_fails():
    assert verdict(GCLK_PULSE, pulse(delay=1.10 * 0.07e-9), {"GCLK": 0}, VDD, REFERENCE)
    assert not verdict(GCLK_PULSE, pulse(delay=1.1001 * 0.07e-9), {"GCLK": 0}, VDD, REFERENCE)


def test_gclk_pulse_losing_just_past_ten_percent_of_its_width_fails():
    assert verdict(GCLK_PULSE, pulse(width=0.90 * 2.0e-9), {"GCLK": 0}, VDD, REFERENCE)
    assert not verdict(GCLK_PULSE, pulse(width=0.8999 * 2.0e-9), {"GCLK": 0}, VDD, REFERENCE)


def test_gclk_pulse_short_of_the_rail_fails():
    assert verdict(GCLK_PULSE, pulse(peak=0.90 * VDD), {"GCLK": 0}, VDD, REFERENCE)
    assert not verdict(GCLK_PULSE, pulse(peak=0.8999 * VDD), {"GCLK": 0}, VDD, REFERENCE)
    assert not verdict(GCLK_PULSE, pulse(delay=None, width=None, peak=0.3), {"GCLK": 0}, VDD, REFERENCE)


# LATCH TRIALS

@pytest.mark.parametrize("cell, enable, opened", [("sg13g2_dlhrq_1", "GATE", 1), ("sg13g2_dllrq_1", "GATE_N", 0)])
def test_latch_setup_and_hold_start_open_and_keep_or_capture(checks, cell, enable, opened):
    setup = checks[(cell, "setup_D")].tables
    hold = checks[(cell, "hold_D")].tables
    start = {"D": 0, enable: opened, "RESET_B": 1}
    assert [summary(item.trials) for item in setup] == [
        [(start, 0, 1, "capture", "constrained", False)], [(dict(start, D=1), 1, 0, "capture", "constrained", False)]]
    assert [summary(item.trials) for item in hold] == [
        [(start, 0, 0, "keep", "related", True)], [(dict(start, D=1), 1, 1, "keep", "related", True)]]


@pytest.mark.parametrize("cell, enable, opened", [("sg13g2_dlhrq_1", "GATE", 1), ("sg13g2_dllrq_1", "GATE_N", 0)])
def test_latch_recovery_and_removal_release_the_clear_on_an_open_latch_with_d_high(checks, cell, enable, opened):
    start = {"D": 1, enable: opened, "RESET_B": 0}
    recovery, removal = (checks[(cell, f"{kind}_RESET_B")].tables[0].trials for kind in ("recovery", "removal"))
    assert summary(recovery) == [(start, 0, 1, "capture", "constrained", False)] * 2
    assert summary(removal) == [(start, 0, 0, rule, "related", True) for rule in ("keep", "settle")]
    assert [trial.toggled for trial in recovery + removal] == [False, True] * 2


@pytest.mark.parametrize("cell, enable, closed", [("sg13g2_dlhrq_1", "GATE", 0), ("sg13g2_dllrq_1", "GATE_N", 1)])
def test_latch_pulses_load_either_value_or_clear_a_stored_one(checks, cell, enable, closed):
    opening = checks[(cell, f"pulse_{enable}")].tables[0].trials
    assert [(trial.start["D"], trial.q, trial.expect, trial.timed, trial.settles) for trial in opening] == \
        [(0, 1, 0, "first", True), (1, 0, 1, "first", True)]
    clear = checks[(cell, "pulse_RESET_B")].tables[0].trials
    # an open latch loads D again once the clear ends, so only closed states are tried
    assert [(trial.start[enable], trial.start["D"], trial.q, trial.expect) for trial in clear] == \
        [(closed, 0, 1, 0), (closed, 1, 1, 0)]


def test_latch_check_against_the_opening_edge_is_refused(checks):
    group = checks[("sg13g2_dlhrq_1", "setup_D")]
    arc = dict(group.tables[0].arc, timing_type="setup_rising")
    with pytest.raises(CharError, match="closing edge of GATE"):
        latch_plan(group.model, arc, "rise_constraint")


def test_latch_table_that_no_state_shows_is_refused(checks):
    group = checks[("sg13g2_dlhrq_1", "recovery_RESET_B")]
    with pytest.raises(CharError, match="no state shows"):
        latch_plan(group.model, group.tables[0].arc, "fall_constraint")


# CLOCK-GATE TRIALS

def gclk(trials) -> list:
    return [(trial.rule, trial.after, trial.width) for trial in trials]


@pytest.mark.parametrize("pin, side", [("GATE", "SCE"), ("SCE", "GATE")])
def test_clock_gate_expects_gclk_per_enable_edge(checks, pin, side):
    cell = "sg13g2_slgcp_1"
    setup = {item.table: item.trials for item in checks[(cell, f"setup_{pin}")].tables}
    hold = {item.table: item.trials for item in checks[(cell, f"hold_{pin}")].tables}
    # rising enable: a pulse at setup, GCLK low at hold; falling enable: the reverse
    assert gclk(setup["rise_constraint"]) == [("pulse", False, True)]
    assert gclk(hold["rise_constraint"]) == [("keep", True, False)]
    assert gclk(setup["fall_constraint"]) == [("keep", False, False)]
    assert gclk(hold["fall_constraint"]) == [("pulse", True, True)]
    for trials in (*setup.values(), *hold.values()):
        assert trials[0].start[side] == 0 and trials[0].start["CLK"] == 0


def test_clock_pulse_trials(checks):
    high, low = (item.trials for item in checks[("sg13g2_slgcp_1", "pulse_CLK")].tables)
    # a high pulse never stores anything, so GCLK must follow it in every enabled state
    assert [(trial.rule, trial.q.internal) for trial in high] == [("pulse", (1,))] * 3
    # a low pulse loads the enable: clearing it is timed from the fall, setting it from the rise
    assert [(trial.rule, trial.timed, trial.q.internal, trial.expect.outputs) for trial in low] == \
        [("capture", "first", (1,), (0,))] + [("capture", "second", (0,), (1,))] * 3


def test_clock_gate_check_against_clk_falling_is_refused(checks):
    group = checks[("sg13g2_slgcp_1", "setup_GATE")]
    with pytest.raises(CharError, match="CLK rising"):
        gate_plan(group.model, dict(group.tables[0].arc, timing_type="setup_falling"), "rise_constraint")


# DECKS

@pytest.mark.parametrize("separation", [0.12, -0.03])
def test_latch_setup_deck_times_q_from_d(checks, separation):
    group = checks[("sg13g2_dlhrq_1", "setup_D")]
    deck = group.build(group.tables[0].trials[0], (0.174, 0.6408), separation, "test")
    assert crossings(deck.text, "gate", 0.6)[-1] - crossings(deck.text, "d", 0.6)[-1] == \
        pytest.approx(separation * 1e-9, abs=1e-15)
    assert re.search(r"meas tran delay_q TRIG v\(d\) VAL=0\.6 .* RISE=1 TARG v\(q_x1\)", deck.text)
    assert deck.measures == ["prime_q_x1", "delay_q", "final_q"]


def test_latch_hold_deck_moves_d_after_the_closing_edge(checks):
    group = checks[("sg13g2_dllrq_1", "hold_D")]
    deck = group.build(group.tables[1].trials[0], (1.263, 0.0186), 0.05, "test")
    assert crossings(deck.text, "d", 0.6)[-1] - crossings(deck.text, "gate_n", 0.6)[-1] == \
        pytest.approx(0.05e-9, abs=1e-15)
    assert deck.measures == ["prime_q_x1", "high_q", "low_q"]


def test_clock_gate_pulse_deck_drops_clk_after_a_fixed_high_time(checks):
    group = checks[("sg13g2_slgcp_1", "setup_GATE")]
    deck = group.build(table(checks, "sg13g2_slgcp_1", "setup_GATE", "rise_constraint").trials[0],
                       (0.0186, 0.0966), 0.08, "test")
    clock = crossings(deck.text, "clk", 0.6)
    assert clock[-1] - clock[-2] == pytest.approx(group.setup.ramp(0.0966) + group.setup.settle(group.load), abs=1e-15)
    assert clock[-2] - crossings(deck.text, "gate", 0.6)[-1] == pytest.approx(0.08e-9, abs=1e-15)
    assert deck.measures == ["prime_gclk_x1", "delay_gclk", "peak_gclk", "width_gclk"]


def test_pulse_deck_judges_the_output_after_the_second_crossing(checks):
    group = checks[("sg13g2_dlhrq_1", "pulse_RESET_B")]
    deck = group.build(group.tables[0].trials[0], (0.3294, None), 0.2, "test")
    first, second = crossings(deck.text, "reset_b", 0.6)[-2:]
    assert second - first == pytest.approx(0.2e-9, abs=1e-15)
    assert re.search(rf"meas tran back_q MAX v\(q_x1\) FROM={second:.9g} ", deck.text)


# WORST TRIAL

class Thresholds:
    """A cell whose trial k passes from thresholds[k] up, and at every relaxed separation."""

    def __init__(self, thresholds):
        self.thresholds = thresholds

    def map(self, decks, progress=None):
        results = []
        for deck in decks:
            k = int(re.search(r"/(?:rise|fall)(\d+)_", deck.name).group(1))
            passes = "_relaxed_" in deck.name or deck.info["separation"] >= self.thresholds[k]
            level = next(iter(deck.info["expect"].values())) * deck.vdd
            values = {}
            for name in deck.measures:
                prefix = name.split("_")[0]
                values[name] = {"delay": 0.1e-9 if passes else None, "width": 2e-9 if passes else None,
                                "peak": deck.vdd - level if passes else level,
                                "high": 0.0 if passes else deck.vdd,
                                "low": deck.vdd if passes else 0.0}.get(prefix, level if passes else deck.vdd - level)
                if name.startswith(("back_", "again_")) and "WHEN" in next(line for line in deck.text.splitlines()
                                                                            if f"meas tran {name} " in line):
                    values[name] = None if passes else 1e-9     # crossing times of a settle trial
            results.append(Result(deck.name, MEASURED, values))
        return results


@pytest.mark.parametrize("cell, group, table_number, thresholds", [
    ("sg13g2_slgcp_1", "pulse_CLK", 1, (0.05, 0.12, 0.08, 0.1)),
    ("sg13g2_slgcp_1", "pulse_CLK", 1, (0.1, 0.08, 0.12, 0.05)),
    ("sg13g2_dlhrq_1", "pulse_RESET_B", 0, (0.07, 0.09)),
    ("sg13g2_dlhrq_1", "pulse_RESET_B", 0, (0.09, 0.07)),
    ("sg13g2_dlhrq_1", "removal_RESET_B", 0, (0.054, 0.061)),
    ("sg13g2_dlhrq_1", "removal_RESET_B", 0, (0.061, 0.054)),
    ("sg13g2_dllrq_1", "recovery_RESET_B", 0, (-0.01, 0.004)),
    ("sg13g2_dllrq_1", "recovery_RESET_B", 0, (0.004, -0.01)),
])
def test_the_written_check_is_that_of_the_worst_trial_in_either_order(checks, cell, group, table_number, thresholds):
    check = checks[(cell, group)]
    assert len(check.tables[table_number].trials) == len(thresholds)
    value = check.direct(table_number, (0.1, None), 0.1, Thresholds(thresholds))
    assert max(thresholds) <= value <= max(thresholds) + resolution(value)


# DESIGN REVIEW E3: THE TOGGLED-IN RESET ENDS BEFORE THE EARLIER CHECKED EDGE

@pytest.mark.parametrize("separation", [0.311, -0.311])
def test_a_toggled_reset_is_over_before_the_earlier_edge_when_the_removal_exceeds_the_least_pulse(checks, separation):
    group = checks[("sg13g2_dlhrq_1", "removal_RESET_B")]
    trial = group.tables[0].trials[1]
    group.pulses.need({"RESET_B"}, None)
    least = group.pulses.width("RESET_B") * 1e-9
    assert trial.toggled and least == pytest.approx(0.0773719e-9) and abs(separation) * 1e-9 > least
    deck = group.build(trial, (0.0186, 0.0186), separation, "test")
    released, asserted, checked = crossings(deck.text, "reset_b", 0.6)
    closing = crossings(deck.text, "gate", 0.6)[-1]
    assert checked - closing == pytest.approx(separation * 1e-9, abs=1e-15)
    earlier = min(checked, closing)
    settle = group.setup.settle(group.load)
    assert earlier - asserted == pytest.approx(least + settle, abs=1e-15)
    assert released < asserted < earlier
    ramp = group.setup.ramp(0.0186)
    assert asserted + ramp < earlier - 0.5 * ramp


@pytest.mark.parametrize("cell, group, shared", [("sg13g2_dlhrq_1", "setup_D", False), ("sg13g2_slgcp_1", "setup_GATE", True)])
def test_relaxed_references_are_shared_only_where_the_related_edge_is_timed(checks, cell, group, shared):
    # a latch's setup times Q from D, whose slew its reference must keep; the clock gate times GCLK from CLK
    found = checks[(cell, group)]
    trials = found.tables[0].trials
    assert any(trial.timed == ("related" if shared else "constrained") for trial in trials)
    for trial in trials:
        one = found.reference_slews(trial, (1.263, 0.174))
        assert one == ((found.index[0][0], 0.174) if trial.timed == "related" else (1.263, 0.174))


# THE CLOCK GATE'S HOLD WITH CLK HELD HIGH LONG (DESIGN REVIEW W3)

def test_the_written_clock_gate_hold_keeps_gclk_low_with_clk_held_high_for_20_units(tmp_path):
    """The rise_constraint entry of the GATE hold at tt_0p50V_25C at slews 0.174 and 0.79635 ns times k, where
    the hold lies near zero: with CLK held high 20 time units, over twice the keep window, GCLK stays low at
    the written value, and a GATE rise two resolutions earlier lets a GCLK pulse through."""
    from spcorner.sim import Runner

    setup = make_setup("sg13g2_slgcp_1", "tt_0p50V_25C")
    group = next(group for group in cell_groups(setup) if group.name == "hold_GATE")
    group.keep_units = 20.0
    t = next(t for t, table in enumerate(group.tables) if table.table == "rise_constraint")
    point = (group.index[0].index(round(0.174 * setup.corner.scale, 6)),
             group.index[1].index(round(0.79635 * setup.corner.scale, 6)))
    written = group.committed_value(t, point)
    assert written is not None and abs(written) < 1.0
    (trial,) = group.tables[t].trials
    assert trial.rule == "keep"
    runner = Runner(setup.kit, tmp_path)
    verdicts = []
    for separation in (written, written - 2 * resolution(written)):
        result = runner.run(group.build(trial, group.slews(point), separation, "long"))
        verdicts.append(group.judge(trial, result.values, None))
    assert verdicts == [True, False]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="a listed miss (signoff/pending unbuilt:R7/time-step): at tt_0p50V_25C the GATE hold rise at "
                          "0.174 and 0.79635 ns times k is -75.9 ps at 0.02 time units, -81.1 ps at 0.01 and -85.6 ps "
                          "at 0.005, each halving moving it beyond one resolution; the low corners' steps are not "
                          "studied")
def test_the_clock_gate_hold_near_zero_stays_within_a_resolution_when_the_step_halves(tmp_path):
    import dataclasses

    from spcorner.constraints import Bracket
    from spcorner.sim import Runner

    found = []
    for units in (None, 0.01):
        setup = make_setup("sg13g2_slgcp_1", "tt_0p50V_25C")
        if units:
            setup = dataclasses.replace(setup, steps=setup.steps.replaced("hold_GATE", units))
        group = next(group for group in cell_groups(setup) if group.name == "hold_GATE")
        t = next(t for t, table in enumerate(group.tables) if table.table == "rise_constraint")
        point = (group.index[0].index(round(0.174 * setup.corner.scale, 6)),
                 group.index[1].index(round(0.79635 * setup.corner.scale, 6)))
        written = group.committed_value(t, point)
        found.append(group.direct(t, group.slews(point), Bracket(written - 0.015, written + 0.005),
                                  Runner(setup.kit, tmp_path)))
    assert abs(found[1] - found[0]) <= resolution(max(map(abs, found)))
