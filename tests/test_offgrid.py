from pathlib import Path

import pytest

from spcorner.char import make_setup, read_cell, without_left_out
from spcorner.offgrid import CHECKS, GateError, check_group, of_corner, parse_check, read_points, window, within

POINTS = Path(__file__).parent / "cases" / "checks" / "offgrid.toml"
SETUP = """SPCORNER POINT setup D rise
  10.000000   10.000000   clock related (rise edge)
  -0.112640    9.887360   library setup time
               9.887360   data required time
"""
HOLD = """SPCORNER POINT hold D fall
   0.000000    0.000000 ^ dut/CLK (sg13g2_dfrbp_2)
  -0.035580   -0.035580   library hold time
"""
LATCH_SETUP = """SPCORNER POINT setup D rise
   0.000000    0.000000   time borrowed from endpoint
               0.000000   data required time
Time Borrowing Information
related pulse width                    50.000000
library setup time                     -0.110000
max time borrow                        49.889999
"""
PULSE = """SPCORNER POINT pulse CLK fall
Pin: dut/CLK
               0.131073   required pulse width (low)
               5.000000   actual pulse width
"""


def test_setup_and_recovery_change_sign_hold_and_removal_do_not():
    assert parse_check(SETUP, "setup", "rise") == pytest.approx(0.11264)
    assert parse_check(SETUP.replace("setup", "recovery"), "recovery", "rise") == pytest.approx(0.11264)
    assert parse_check(HOLD, "hold", "fall") == pytest.approx(-0.03558)
    assert parse_check(HOLD.replace("hold", "removal"), "removal", "rise") == pytest.approx(-0.03558)


def test_latch_setup_is_read_from_its_time_borrowing():
    assert parse_check(LATCH_SETUP, "setup", "rise") == pytest.approx(0.11)
    with pytest.raises(GateError, match="not hold"):
        parse_check(LATCH_SETUP, "hold", "rise")
    with pytest.raises(GateError, match="2 setup values"):
        parse_check(LATCH_SETUP + "library setup time   -0.2\n", "setup", "rise")


def test_pulse_of_the_level_asked_for():
    assert parse_check(PULSE, "pulse", "fall") == pytest.approx(0.131073)
    with pytest.raises(GateError, match="low pulse"):
        parse_check(PULSE, "pulse", "rise")


@pytest.mark.parametrize("text", [SETUP.replace("library setup time", "library setup"),
                                  SETUP.replace("-0.112640", "-0.11x640"),
                                  SETUP.replace("SPCORNER POINT", "POINT"),
                                  SETUP + SETUP.split("\n", 1)[1], ""])
def test_missing_garbled_or_doubled_report_lines_fail(text):
    with pytest.raises(GateError):
        parse_check(text, "setup", "rise")


def test_report_of_another_check_fails():
    with pytest.raises(GateError, match="not setup"):
        parse_check(HOLD, "setup", "rise")


def test_bound_is_five_percent_or_five_ps_whichever_is_larger():
    assert within(0.1049, 0.1)
    assert within(0.0951, 0.1)
    assert not within(0.10501, 0.1)
    assert not within(0.09499, 0.1)
    assert within(0.0249, 0.02)
    assert not within(0.02501, 0.02)
    assert not within(0.01499, 0.02)
    assert within(-0.0455, -0.05)
    assert not within(-0.0449, -0.05)


# a second point where a review found a miss
REVIEWED = {("sg13g2_sdfbbp_1", "SCD", "setup_rising", "fall_constraint")}


def test_fixed_points_cover_every_written_check_table():
    expected = {}
    for cell in ("sg13g2_dfrbp_2", "sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1", "sg13g2_slgcp_1"):
        for arc in without_left_out(read_cell(cell)).get("arc", []):
            if arc.get("timing_type") in CHECKS:
                expected.update({(cell, arc["pin"], arc["timing_type"], table): 0 for table in arc["tables"]})
    for point in read_points(POINTS):
        if "corner" not in point:
            expected[(point["cell"], point["pin"], point["timing_type"], point["table"])] += 1
    assert len(expected) == 35 + 21 and min(expected.values()) >= 1
    # every direct bisection costs CI time, so the cells other than the CI sample have one point a table
    assert all(count == 1 for (cell, *rest), count in expected.items()
               if cell != "sg13g2_dfrbp_2" and (cell, *rest) not in REVIEWED)
    assert all(expected[key] == 2 for key in REVIEWED)


def test_a_point_on_a_table_left_out_fails_naming_it():
    point = {"cell": "sg13g2_sdfbbp_1", "pin": "SET_B", "related_pin": "RESET_B",
             "timing_type": "non_seq_setup_rising", "table": "rise_constraint"}
    with pytest.raises(GateError, match="left out of the library"):
        check_group(make_setup("sg13g2_sdfbbp_1", "tt_1p20V_25C"), point)


def test_fixed_points_lie_off_the_grid_and_reach_the_last_interval():
    index = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    points = read_points(POINTS)
    constrained = [point["constrained_slew"] for point in points]
    related = [point["related_slew"] for point in points if "related_slew" in point]
    for point in points:
        assert point["constrained_slew"] not in index or point.get("related_slew") not in index + [None]
    for slews in (constrained, related):
        assert all(index[0] <= slew < index[-1] for slew in slews)
        assert any(slew > index[-2] for slew in slews)
        assert any(index[0] < slew < index[1] for slew in slews)


def test_missing_or_garbled_points_file_fails(tmp_path):
    with pytest.raises(GateError, match="not found"):
        read_points(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[point]\ncell = 1\n")
    with pytest.raises(GateError, match="garbled.toml"):
        read_points(garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text('[[point]]\ncell = "sg13g2_dfrbp_2"\npin = "D"\n')
    with pytest.raises(GateError, match="lacks"):
        read_points(partial)


def test_opensta_reads_a_grid_point_as_its_table_entry():
    from liberty.parser import parse_liberty

    from spcorner.offgrid import ROOT, sta_check

    library = ROOT / "lib" / "tt_1p20V_25C" / "sg13g2_dfrbp_2.lib"
    cell = parse_liberty(library.read_text()).get_groups("cell")[0]
    timing = next(group for group in cell.get_group("pin", "D").get_groups("timing")
                  if str(group["timing_type"]) == "hold_rising")
    table = [list(row) for row in timing.get_group("fall_constraint").get_array("values")]
    point = {"pin": "D", "related_pin": "CLK", "timing_type": "hold_rising", "table": "fall_constraint",
             "constrained_slew": 0.3294, "related_slew": 1.263}
    assert sta_check(library, "sg13g2_dfrbp_2", point, 1.0) == pytest.approx(table[3][5], abs=1e-6)


NON_SEQUENTIAL = """SPCORNER POINT setup SET_B rise
               0.000000 ^ dut/RESET_B (sg13g2_sdfbbp_1)
  -0.133281   -0.133281   library non-sequential setup time
              -0.133281   data required time
"""


def test_non_sequential_checks_are_read_by_their_own_name():
    assert parse_check(NON_SEQUENTIAL, "non-sequential setup", "rise") == pytest.approx(0.133281)
    hold = NON_SEQUENTIAL.replace("setup", "hold")
    assert parse_check(hold, "non-sequential hold", "rise") == pytest.approx(-0.133281)
    with pytest.raises(GateError, match="non-sequential setup time, not setup"):
        parse_check(NON_SEQUENTIAL, "setup", "rise")
    with pytest.raises(GateError, match="setup time, not non-sequential setup"):
        parse_check(SETUP, "non-sequential setup", "rise")


@pytest.mark.parametrize("cell, timing_type", [("sg13g2_sdfbbp_1", "removal_rising"),
                                               ("sg13g2_dlhrq_1", "recovery_falling")])
def test_recovery_and_removal_points_are_searched_in_both_histories(cell, timing_type):
    point = {"cell": cell, "pin": "RESET_B", "related_pin": "CLK" if cell.startswith("sg13g2_sdf") else "GATE",
             "timing_type": timing_type, "table": "rise_constraint"}
    group, number = check_group(make_setup(cell, "tt_1p20V_25C"), point)
    trials = group.tables[number].trials
    assert [trial.toggled for trial in trials] == [False] * (len(trials) // 2) + [True] * (len(trials) // 2)
    assert group.pulses is not None


@pytest.mark.parametrize("table", [0.5, 0.02, 0.003, -0.003, -0.02, -0.5])
def test_the_window_holds_exactly_the_direct_values_that_pass(table):
    low, high = window(table)
    assert low < table < high
    assert within(table, low + 1e-9) and within(table, high - 1e-9)
    assert not within(table, low - 1e-6) and not within(table, high + 1e-6)


def test_the_window_is_set_on_the_direct_value():
    # 5 % of the direct value: v / 1.05 to v / 0.95, not v times 0.95 to 1.05
    assert window(0.5) == (pytest.approx(0.5 / 1.05), pytest.approx(0.5 / 0.95))
    assert window(-0.5) == (pytest.approx(-0.5 / 0.95), pytest.approx(-0.5 / 1.05))
    # below 100 ps the 5 ps floor is the looser
    assert window(0.02) == (pytest.approx(0.015), pytest.approx(0.025))


def test_opensta_times_a_pulse_on_a_clock_scaled_with_the_corner(tmp_path):
    # The CLK pulse table times the delay scale of tt_0p30V_25C: its widths (390 ns to 1.6 us) are past a
    # fixed 100 ns clock's 10 ns, and the high pulse's slack would then be the least one.
    from spcorner.offgrid import ROOT, sta_check
    from spcorner.table import linear

    scale = 2549.0
    text = (ROOT / "lib" / "tt_1p20V_25C" / "sg13g2_dfrbp_2.lib").read_text()
    index = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    rise = [0.142462, 0.157599, 0.187149, 0.246803, 0.339354, 0.470853, 0.641538]
    fall = [0.152288, 0.151336, 0.175501, 0.22157, 0.281117, 0.356668, 0.443606]
    row = lambda values: ", ".join(f"{value * scale:.6g}" for value in values)
    for values in (index, rise, fall):
        written = ", ".join(f"{value:g}" for value in values)
        assert text.count(f'("{written}")') >= 1
        text = text.replace(f'("{written}")', f'("{row(values)}")')
    library = tmp_path / "scaled.lib"
    library.write_text(text)
    for table, values in (("fall_constraint", fall), ("rise_constraint", rise)):
        point = {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "table": table,
                 "constrained_slew": 0.5}
        expected = linear([x * scale for x in index], [y * scale for y in values], 0.5 * scale)
        assert sta_check(library, "sg13g2_dfrbp_2", point, scale) == pytest.approx(expected, rel=1e-5)


# The points of the check tables that bent between grid points at the low supplies (issue 27's table), and
# the clock gate's grid entry whose hold a brief keep window made optimistic (design review W3)
BENT = {
    "tt_0p50V_25C": [("sg13g2_dfrbp_2", "D", "hold_rising", "rise_constraint", c, 0.9) for c in (0.25, 0.174, 0.3294)]
    + [("sg13g2_slgcp_1", "GATE", "hold_rising", "rise_constraint", c, 0.9) for c in (0.174, 0.25)]
    + [("sg13g2_slgcp_1", "GATE", "hold_rising", "rise_constraint", 0.174, 0.79635)],
    "tt_0p30V_25C": [("sg13g2_dlhrq_1", "D", "setup_falling", "fall_constraint", c, r)
                     for c, r in ((0.25, 0.9), (0.3294, 0.9), (0.174, 0.9), (0.25, 0.6408), (0.25, 1.263))]
    + [("sg13g2_dlhrq_1", "RESET_B", "recovery_falling", "rise_constraint", c, 0.9) for c in (0.25, 0.3294)],
}


@pytest.mark.parametrize("corner", sorted(BENT))
def test_the_bent_points_are_judged_at_their_corner_only(corner):
    lines = []
    kept = of_corner(read_points(POINTS), corner, log=lines.append)
    named = [(p["cell"], p["pin"], p["timing_type"], p["table"], p["constrained_slew"], p["related_slew"])
             for p in kept if "corner" in p]
    assert named == BENT[corner]
    other = sum(len(points) for name, points in BENT.items() if name != corner)
    assert lines == [f"{other} points belong to other corners"]
    assert not [p for p in of_corner(read_points(POINTS), "tt_1p20V_25C", log=lambda _: None) if "corner" in p]


def test_a_point_whose_corner_is_not_a_string_fails(tmp_path):
    path = tmp_path / "points.toml"
    path.write_text('[[point]]\ncorner = 3\ncell = "sg13g2_dlhrq_1"\npin = "GATE"\nrelated_pin = "GATE"\n'
                    'timing_type = "min_pulse_width"\ntable = "rise_constraint"\nconstrained_slew = 0.3\n')
    with pytest.raises(GateError, match="point 1 names its corner"):
        read_points(path)
