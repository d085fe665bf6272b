from pathlib import Path

import pytest

from spcorner.offgrid_delay import GateError, PointError, parse_dcalc, read_points, sta_value, within

CASES = Path(__file__).parent / "cases" / "delay"

POINT = """
[[point]]
cell = "sg13g2_dfrbp_2"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
table = "cell_rise"
slew = 0.05
load = 0.01
"""


def write(tmp_path, text):
    path = tmp_path / "points.toml"
    path.write_text(text)
    return path


# POINT LISTS
def test_committed_point_lists_read():
    for path in sorted(CASES.glob("*.toml")):
        assert read_points(path)


def test_missing_point_list_fails_naming_it(tmp_path):
    with pytest.raises(GateError, match="nothere.toml not found"):
        read_points(tmp_path / "nothere.toml")


def test_garbled_point_list_fails_naming_it(tmp_path):
    path = write(tmp_path, POINT + "slew = = 3\n")
    with pytest.raises(GateError, match="points.toml"):
        read_points(path)


@pytest.mark.parametrize("old, new, message", [
    ('table = "cell_rise"', 'table = "rise_power"', "names table rise_power"),
    ("slew = 0.05", "slew = 0", "positive slew"),
    ("load = 0.01", "load = -0.01", "positive load"),
    ('timing_type = "rising_edge"', 'timing_type = ""', "empty or non-text timing_type"),
    ('pin = "Q"', 'pin = "Q"\nwhen = ""', "empty or non-text when"),
    ('pin = "Q"', 'pin = "Q"\nweight = 2', "unknown keys weight"),
])
def test_bad_point_fails(tmp_path, old, new, message):
    with pytest.raises(GateError, match=message):
        read_points(write(tmp_path, POINT.replace(old, new)))


# BOUND
def test_bound_is_five_percent_above_forty_picoseconds():
    assert within(0.1 * 1.0499, 0.1)
    assert not within(0.1 * 1.0501, 0.1)
    assert not within(0.1 * 0.9499, 0.1)


def test_bound_is_two_picoseconds_below_forty():
    assert within(0.020 + 0.001999, 0.020)
    assert not within(0.020 + 0.002001, 0.020)
    assert not within(0.020 - 0.002001, 0.020)


# OPENSTA'S REPORT
def test_report_of_two_whens_parses_both_arc_sets():
    arcs = parse_dcalc((CASES / "dcalc_two_whens.txt").read_text())["p7"]
    assert [arc["edge"] for arc in arcs] == ["rise", "fall", "rise", "fall"]
    assert [arc["slew"] for arc in arcs if arc["edge"] == "fall"] == [0.041029, 0.041093]
    assert arcs[1]["tables"][1][(0.0186, 0.001)] == 0.030462


@pytest.mark.parametrize("first, second", [(0.030462, 0.030342), (0.030342, 0.030462)])
def test_arc_is_the_one_whose_printed_entries_are_the_table(first, second):
    arcs = parse_dcalc((CASES / "dcalc_two_whens.txt").read_text())["p7"]
    point = {"cell": "c", "pin": "Q_N", "related_pin": "CLK", "timing_type": "rising_edge", "table": "fall_transition"}
    table = {(0.0186, 0.001): first, (0.0186, 0.0234): 0.096613, (0.0966, 0.001): 0.030385, (0.0966, 0.0234): 0.096497}
    other = {(0.0186, 0.001): 0.030342, (0.0186, 0.0234): 0.096513, (0.0966, 0.001): 0.030477, (0.0966, 0.0234): 0.096523}
    wanted = table if first == 0.030462 else other
    expected = 0.041029 if first == 0.030462 else 0.041093
    assert sta_value(arcs, point, wanted) == expected


def test_no_arc_holding_the_table_fails():
    arcs = parse_dcalc((CASES / "dcalc_two_whens.txt").read_text())["p7"]
    point = {"cell": "c", "pin": "Q_N", "related_pin": "CLK", "timing_type": "rising_edge", "table": "fall_transition"}
    with pytest.raises(PointError, match="no arcs"):
        sta_value(arcs, point, {(0.0186, 0.001): 0.5})


def test_clear_and_preset_are_told_apart_by_edge():
    arcs = parse_dcalc((CASES / "dcalc_clear_preset.txt").read_text())["p11"]
    rises = [arc for arc in arcs if arc["edge"] == "rise"]
    falls = [arc for arc in arcs if arc["edge"] == "fall"]
    assert len(rises) == 1 and len(falls) == 1
    point = {"cell": "c", "pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "table": "cell_fall"}
    assert sta_value(arcs, point, falls[0]["tables"][0]) == falls[0]["delay"]


@pytest.mark.parametrize("cut, message", [
    (lambda text: text.replace("SPCORNER END p7\n", ""), "ends before the point does"),
    (lambda text: text.replace("Slew = 0.041029", "Slew = 0.04x"), "unparsed line"),
    (lambda text: text.replace("0.018600 | 0.230041     0.312970", "0.018600 | 0.230041"), "fits no index"),
    (lambda text: "SPCORNER UNREAD p1 CLK\n" + text, "could not read"),
])
def test_garbled_report_fails(cut, message):
    with pytest.raises(GateError, match=message):
        parse_dcalc(cut((CASES / "dcalc_two_whens.txt").read_text()))


def test_point_without_timing_type_is_combinational(tmp_path):
    (point,) = read_points(write(tmp_path, POINT.replace('timing_type = "rising_edge"\n', "")))
    assert point["timing_type"] == "combinational"


def test_a_delay_deck_of_one_instance_gives_the_values_of_the_deck_of_two(tmp_path):
    # The gate's decks hold X1 alone; at a grid point they agree with the characterisation's deck of two
    # instances within 0.5 % (the two share time steps, which moves a slew by up to 0.4 %)
    import copy

    from spcorner.char import cell_groups, make_setup
    from spcorner.groups import GridGroup
    from spcorner.sim import Runner

    setup = make_setup("sg13g2_dfrbp_2", "tt_1p20V_25C")
    group = next(g.group for g in cell_groups(setup) if isinstance(g, GridGroup) and g.name == "clk")
    single = copy.copy(group)
    single.delay_only = True
    both, alone = group.build(group.variants[0], (3, 4)), single.build(group.variants[0], (3, 4))
    assert both.text.count(" sg13g2_dfrbp_2\n") == 2 and alone.text.count(" sg13g2_dfrbp_2\n") == 1
    two, one = Runner(setup.kit, tmp_path).map([both, alone])
    expected, found = group.evaluate(both, two.values), single.evaluate(alone, one.values)
    assert set(found) == {key for key in expected if not key.startswith("energy_")}
    for key, value in found.items():
        assert value == pytest.approx(expected[key], rel=0.005), key


def test_printed_entries_of_a_slow_corner_match_in_single_precision():
    from spcorner.offgrid_delay import close, entry_at
    entries = {(47.4114, 0.108): 916.07, (246.233, 0.108): 1039.45}
    # OpenSTA printed 246.232986 and 916.070007 for the library's 246.233 and 916.07
    assert entry_at(entries, (246.232986, 0.108)) == 1039.45
    assert close(916.070007, 916.07) and not close(0.0310311, 0.0310288)
    # a value off in its fifth digit is another entry
    assert not close(916.08, 916.07)
    assert entry_at(entries, (246.3, 0.108)) != entry_at(entries, (246.3, 0.108))   # NaN


def test_a_point_of_a_delay_arc_left_out_at_its_corner_is_set_aside(monkeypatch):
    from spcorner import char
    from spcorner.offgrid_delay import arc_left_out
    entry = char.LeftOut("sg13g2_dllrq_1", "Q", "RESET_B", "preset", "arcs:sg13g2_dllrq_1/tt_0p30V_25C/slew/RESET_B-Q/rise",
                         "misses", corner="tt_0p30V_25C")
    monkeypatch.setattr(char, "LEFT_OUT", (entry,))
    point = {"cell": "sg13g2_dllrq_1", "pin": "Q", "related_pin": "RESET_B", "timing_type": "preset",
             "table": "rise_transition", "slew": 1.922, "load": 0.002818}
    lines = []
    assert arc_left_out(point, "tt_0p30V_25C", lines.append) and len(lines) == 1
    assert lines[0].startswith("left out: sg13g2_dllrq_1 RESET_B to Q preset rise_transition, not in the tt_0p30V_25C")
    assert not arc_left_out(point, "tt_0p50V_25C", lines.append) and len(lines) == 1
