import re

import pytest

from spcorner.char import cell_groups, make_setup
from spcorner.constraints import PROBE_SHARE, CheckGroup, Table, committed_checks
from spcorner.setup import Measures, Sequence, render
from spcorner.sim import Runner


@pytest.fixture(scope="module")
def scan(tmp_path_factory):
    setup = make_setup("sg13g2_sdfbbp_1", "tt_1p20V_25C")
    groups = {group.name: group for group in cell_groups(setup) if isinstance(group, CheckGroup)}
    return setup, groups, Runner(setup.kit, tmp_path_factory.mktemp("build"), 2)


def committed_entry(setup, pin, timing_type, table, point=(0, 0)):
    _, values = committed_checks(setup.committed, setup.name)[(pin, "CLK", timing_type, table)]
    return values[point[0]][point[1]] if timing_type != "min_pulse_width" else values[0][point[0]]


def committed_non_sequential(setup, timing_type):
    """Entry at the smallest slews of a committed non-sequential table, which committed_checks leaves out."""
    text = setup.committed.read_text()
    block = re.search(rf'timing_type : "?{timing_type}"?.*?values \(\s*\\?\s*"([^"]+)"', text, re.S)
    return float(block.group(1).split(",")[0])


def release(setup, model, start, separation_ns, clock=None):
    """SET_B released, then RESET_B separation_ns later at the smallest slew, and a clock edge after it.

    clock is (offset from the RESET_B crossing in ns, slew in ns) of a CLK fall. Returns the sequence,
    its measures and the RESET_B crossing.
    """
    sequence = Sequence(setup, model, setup.slews[0], setup.loads[0])
    sequence.reach(start, model.both)
    sequence.wait(setup.unit)
    ramp = setup.ramp(setup.slews[0])
    set_start = sequence.time
    reset_start = set_start + separation_ns * 1e-9
    sequence.timeline.ramp("SET_B", set_start, ramp, 1)
    sequence.timeline.ramp("RESET_B", reset_start, ramp, 1)
    crossing = reset_start + 0.5 * ramp
    end = reset_start + ramp
    if clock:
        offset, slew = clock
        clock_ramp = setup.ramp(slew)
        fall = crossing + offset * 1e-9 - 0.5 * clock_ramp
        sequence.timeline.ramp("CLK", fall, clock_ramp, 0)
        end = max(end, fall + clock_ramp)
    sequence.time = end + 2 * setup.settle(setup.loads[0])
    return sequence, Measures(setup), crossing


def final_levels(setup, runner, sequence, measures, name):
    group = next(group for group in cell_groups(setup) if isinstance(group, CheckGroup))
    for out in ("q", "q_n"):
        measures.find(f"final_{out}", f"{out}_x1", sequence.time)
    deck = render(setup, sequence, name=name, title=f"{setup.name} {name}", measures=measures,
                  instances=group.instances(), stop=sequence.time + setup.unit / 4)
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

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="design review E1, signoff/pending unbuilt:R7/non-seq-clock-fall")
def test_a_slow_clock_fall_before_the_later_release_leaves_the_clear_in_place(scan):
    setup, groups, runner = scan
    model = groups["nonseq_setup_SET_B"].model
    start = {"CLK": 1, "D": 1, "SCD": 0, "SCE": 0, "RESET_B": 0, "SET_B": 0}
    written = committed_non_sequential(setup, "non_seq_setup_rising")
    sequence, measures, _ = release(setup, model, start, written, clock=(-0.15, 2.5074))
    values = final_levels(setup, runner, sequence, measures, "e1")
    assert values["final_q"] < 0.1 * setup.corner.vdd and values["final_q_n"] > 0.9 * setup.corner.vdd


# DESIGN REVIEW E3: A RESET ENTERED SHORTLY BEFORE ITS REMOVAL

@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="design review E3, signoff/pending unbuilt:R7/reset-history")
def test_a_reset_held_one_nanosecond_keeps_q_at_the_written_removal(scan):
    setup, groups, runner = scan
    model = groups["removal_RESET_B"].model
    removal = committed_entry(setup, "RESET_B", "removal_rising", "rise_constraint")
    sequence = Sequence(setup, model, setup.slews[0], setup.loads[0])
    sequence.reach({"CLK": 0, "D": 1, "SCD": 0, "SCE": 0, "RESET_B": 1, "SET_B": 1}, 1)
    sequence.toggle("RESET_B", gap=1e-9)
    ramp = setup.ramp(setup.slews[0])
    clock = sequence.time
    sequence.timeline.ramp("CLK", clock, ramp, 1)
    sequence.timeline.ramp("RESET_B", clock + removal * 1e-9, ramp, 1)
    sequence.time = clock + ramp + max(removal, 0) * 1e-9 + 2 * setup.settle(setup.loads[0])
    values = final_levels(setup, runner, sequence, Measures(setup), "e3")
    assert values["final_q"] < 0.1 * setup.corner.vdd
