import pytest

from spcorner.char import cell_groups, make_setup
from spcorner.constraints import PROBE_SHARE, CheckGroup, Table, Trial, committed_checks, resolution
from spcorner.sim import Runner
from spcorner.testbench import Measures, Sequence, render


@pytest.fixture(scope="module")
def scan(tmp_path_factory):
    setup = make_setup("sg13g2_sdfbbp_1", "tt_1p20V_25C", with_left_out=True)
    groups = {group.name: group for group in cell_groups(setup) if isinstance(group, CheckGroup)}
    return setup, groups, Runner(setup.kit, tmp_path_factory.mktemp("build"), 2)


def committed_entry(setup, pin, timing_type, table, point=(0, 0)):
    _, values = committed_checks(setup.committed, setup.name)[(pin, "CLK", timing_type, table)]
    return values[point[0]][point[1]] if timing_type != "min_pulse_width" else values[0][point[0]]


def release(setup, group, start, separation_ns, fall):
    """SET_B released, RESET_B separation_ns later, both at the smallest slew, as the group places them,
    and CLK falling with its crossing offset ns from RESET_B's at slew ns, where fall is (offset, slew)."""
    trial = next(trial for trial in group.tables[0].trials if trial.rule == "settle")
    trial = Trial(tuple(sorted(start.items())), trial.q, trial.pin, trial.related, trial.after, trial.expect, trial.rule)
    sequence = Sequence(setup, group.model, setup.slews[0], setup.loads[0])
    sequence.reach(start, group.model.both)
    sequence.wait(setup.unit)
    slews = (setup.slews[0], setup.slews[0])
    _, reset_start, end = group.place(sequence, trial, slews, separation_ns)
    offset, slew = fall
    ramp = setup.ramp(slew)
    start = reset_start + group.crossing(0, group.ramps(slews)[1]) + offset * 1e-9 - group.crossing(1, ramp)
    sequence.timeline.ramp("CLK", start, ramp, 0)
    sequence.time = max(end, start + ramp) + 2 * setup.settle(setup.loads[0])
    return sequence


def final_levels(setup, runner, sequence, measures, name):
    group = next(group for group in cell_groups(setup) if isinstance(group, CheckGroup))
    for out in ("q", "q_n"):
        measures.find(f"final_{out}", f"{out}_x1", sequence.time)
    deck = render(setup, sequence, name=name, title=f"{setup.name} {name}", measures=measures,
                  instances=group.instances(), stop=sequence.time + setup.unit / 4, max_step=setup.max_step(group.name))
    (result,) = runner.map([deck])
    assert result.measured, result.reason
    return result.values


# DESIGN REVIEW N3 AND E2: A STORAGE NODE NEAR MID-RAIL SHOWS IN THE NEXT CLOCK EDGE

def test_a_release_at_120_ps_makes_the_probe_edge_short_of_its_settled_delay(scan):
    setup, groups, runner = scan
    group = groups["nonseq_setup_SET_B"]
    times = group.probe_times
    times.found.update({("SET_B", 0.0186): committed_entry(setup, "SET_B", "recovery_rising", "rise_constraint"),
                        ("RESET_B", 0.0186): committed_entry(setup, "RESET_B", "recovery_rising", "rise_constraint")})
    table = group.tables[0]
    trial = next(trial for trial in table.trials if trial.rule == "probe" and trial.start["CLK"] == 0)
    slews = (0.0186, 0.0186)
    one = type(group)(setup, group.model, group.name, [Table(table.arc, table.table, [trial])], {}, times)
    reference = one.references({"p": (0, slews)}, runner)[("p", 0)]
    deck = one.build(trial, slews, 0.120, "e2")
    (result,) = runner.map([deck])
    assert result.measured
    shares = {out: result.values[f"delay_{out}".lower()] / reference[out][0] for out in ("Q", "Q_N")}
    assert min(shares.values()) < 1 - PROBE_SHARE
    assert not one.judge(trial, result.values, reference)


# DESIGN REVIEW E1: A CLOCK FALL NEAR THE LATER RELEASE

RELEASE_ENTRY_NS = 0.13125      # the release trials' entry at the smallest slews in the last fragment that held it


def seed_probe_times(setup, group):
    times = group.probe_times
    times.found.update({(pin, 0.0186): committed_entry(setup, pin, "recovery_rising", "rise_constraint")
                        for pin in ("SET_B", "RESET_B")})
    times.found[("CLK", None)] = committed_entry(setup, "CLK", "min_pulse_width", "fall_constraint")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="design review E1, signoff/pending arcs:sg13g2_sdfbbp_1/*/non_seq_setup/RESET_B-SET_B/rise")
def test_a_slow_clock_fall_before_the_later_release_leaves_the_clear_in_place(scan):
    setup, groups, runner = scan
    group = groups["nonseq_setup_SET_B"]
    seed_probe_times(setup, group)
    # The table is left out of the library, so the entry is bisected with the group's own trials
    # here; once they hold the clock fall, the entry covers it and this case passes.
    entry = group.direct(0, (0.0186, 0.0186), RELEASE_ENTRY_NS, runner)
    start = {"CLK": 1, "D": 1, "SCD": 0, "SCE": 0, "RESET_B": 0, "SET_B": 0}
    sequence = release(setup, group, start, entry, (-0.15, 2.5074))
    values = final_levels(setup, runner, sequence, Measures(setup), "e1")
    assert values["final_q"] < 0.1 * setup.corner.vdd and values["final_q_n"] > 0.9 * setup.corner.vdd


# DESIGN REVIEW E3: A RESET ENTERED SHORTLY BEFORE ITS REMOVAL

def test_a_reset_held_one_nanosecond_keeps_q_at_the_removal_of_both_histories(scan):
    setup, groups, runner = scan
    group = groups["removal_RESET_B"]
    start = {"CLK": 0, "D": 1, "SCD": 0, "SCE": 0, "RESET_B": 1, "SET_B": 1}
    table = group.tables[0]
    trials = [trial for trial in table.trials if trial.start == dict(start, RESET_B=0)]
    assert [trial.toggled for trial in trials] == [False, True]
    one = type(group)(setup, group.model, group.name, [Table(table.arc, table.table, trials)], group.committed,
                      pulses=group.pulses)
    written = committed_entry(setup, "RESET_B", "removal_rising", "rise_constraint")
    removal = one.direct(0, (setup.slews[0], setup.slews[0]), written, runner)
    # the fragment is written with both histories since its rebuild (before, it was 3.4 ps optimistic)
    assert abs(removal - written) <= resolution(written)

    sequence = Sequence(setup, group.model, setup.slews[0], setup.loads[0])
    sequence.reach(start, 1)
    sequence.toggle("RESET_B", gap=1e-9)
    ramp = setup.ramp(setup.slews[0])
    clock = sequence.time
    sequence.timeline.ramp("CLK", clock, ramp, 1)
    sequence.timeline.ramp("RESET_B", clock + removal * 1e-9, ramp, 1)
    sequence.time = clock + ramp + max(removal, 0) * 1e-9 + 2 * setup.settle(setup.loads[0])
    values = final_levels(setup, runner, sequence, Measures(setup), "e3")
    assert values["final_q"] < 0.1 * setup.corner.vdd
