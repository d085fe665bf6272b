import bisect
import importlib.util
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from spcorner import offgrid_energy
from spcorner.char import cell_groups, make_setup
from spcorner.groups import At, GridGroup
from spcorner.offgrid_energy import GateError, Plan, PointError, read_library, read_points, table_value, within
from spcorner.sim import MEASURED, NO_TRANSITION, Result, RunFailed

ROOT = Path(__file__).resolve().parent.parent
POINTS = ROOT / "tests" / "cases" / "energy" / "offgrid.toml"
CORNER = "tt_1p20V_25C"
SLEWS = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
LOADS = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]

# a plane plus a cross term, so every corner differs and bilinear lookup is exact
INDEX_1 = [0.1, 0.2, 0.4]
INDEX_2 = [0.01, 0.02, 0.05, 0.1]


def plane(slew, load):
    return 1 + 10 * slew + 100 * load + 1000 * slew * load


def row(values):
    return '"' + ", ".join(f"{value:.9g}" for value in values) + '"'


def library_text(swapped=False, values=None, passive=None, template="p2", when='"!D&RESET_B"'):
    rows = values or [row([plane(s, c) for c in INDEX_2]) for s in INDEX_1]
    if swapped:
        rows = [row([plane(s, c) for s in INDEX_1]) for c in INDEX_2]
    variables = ("total_output_net_capacitance", "input_transition_time") if swapped else \
        ("input_transition_time", "total_output_net_capacitance")
    index = (INDEX_2, INDEX_1) if swapped else (INDEX_1, INDEX_2)
    passive = passive or row([1 + 10 * s for s in INDEX_1])
    return f"""library (x) {{
  power_lut_template (p2) {{
    variable_1 : {variables[0]};
    variable_2 : {variables[1]};
    index_1 ({row(index[0])});
    index_2 ({row(index[1])});
  }}
  power_lut_template (p1) {{
    variable_1 : input_transition_time;
    index_1 ({row(INDEX_1)});
  }}
  cell (c) {{
    pin (Q) {{
      internal_power () {{
        related_pin : "CLK";
        rise_power ({template}) {{
          values ({", ".join(rows)});
        }}
      }}
    }}
    pin (CLK) {{
      internal_power () {{
        when : {when};
        fall_power (p1) {{
          values ({passive});
        }}
      }}
    }}
  }}
}}
"""


ACTIVE = {"cell": "c", "pin": "Q", "related_pin": "CLK", "table": "rise_power"}
PASSIVE = {"cell": "c", "pin": "CLK", "when": "!D&RESET_B", "table": "fall_power"}


def parsed(text):
    return parse_liberty(text)


# INTERPOLATION OF THE LIBRARY'S TABLES

@pytest.mark.parametrize("slew, load", [(0.15, 0.015), (0.3, 0.07), (0.35, 0.09), (0.12, 0.08)])
def test_table_read_off_the_grid_in_both_axes_and_last_interval(slew, load):
    library = parsed(library_text())
    assert table_value(library, ACTIVE, slew, load) == pytest.approx(plane(slew, load))


def test_template_with_the_axes_swapped_is_read_by_its_variables():
    library = parsed(library_text(swapped=True))
    assert table_value(library, ACTIVE, 0.3, 0.07) == pytest.approx(plane(0.3, 0.07))


@pytest.mark.parametrize("slew", [0.15, 0.35])
def test_passive_table_off_the_grid_and_in_the_last_interval(slew):
    library = parsed(library_text())
    assert table_value(library, PASSIVE, slew, None) == pytest.approx(1 + 10 * slew)


@pytest.mark.parametrize("point, message", [
    (dict(ACTIVE, cell="other"), "cell other"),
    (dict(ACTIVE, pin="Q_N"), "pin Q_N"),
    (dict(ACTIVE, related_pin="D"), "internal_power"),
    (dict(ACTIVE, table="fall_power"), "table"),
    (dict(PASSIVE, when="D&RESET_B"), "internal_power"),
    ({key: value for key, value in PASSIVE.items() if key != "when"}, "internal_power"),
])
def test_missing_cell_pin_table_or_when_fails(point, message):
    library = parsed(library_text())
    with pytest.raises(PointError, match=message):
        table_value(library, point, 0.15, 0.015 if "related_pin" in point else None)


def test_unparsed_value_fails():
    bad = [row([plane(s, c) for c in INDEX_2]) for s in INDEX_1]
    bad[1] = bad[1].replace(",", ", 0.1x,", 1)
    with pytest.raises(PointError, match="unparsed"):
        table_value(parsed(library_text(values=bad)), ACTIVE, 0.15, 0.015)
    with pytest.raises(PointError, match="unparsed"):
        table_value(parsed(library_text(passive='"1, 2, z"')), PASSIVE, 0.15, None)


def test_values_that_do_not_fit_the_index_fail():
    short = [row([plane(s, c) for c in INDEX_2[:3]]) for s in INDEX_1]
    with pytest.raises(PointError, match="do not fit"):
        table_value(parsed(library_text(values=short)), ACTIVE, 0.15, 0.015)
    with pytest.raises(PointError, match="do not fit"):
        table_value(parsed(library_text(passive='"1, 2"')), PASSIVE, 0.15, None)


def test_index_that_does_not_increase_fails():
    text = library_text().replace(f"index_1 ({row(INDEX_1)});", f"index_1 ({row([0.1, 0.4, 0.2])});", 1)
    with pytest.raises(PointError, match="not increasing"):
        table_value(parsed(text), ACTIVE, 0.15, 0.015)


def test_undefined_template_or_template_variable_fails():
    with pytest.raises(PointError, match="template"):
        table_value(parsed(library_text(template="p9")), ACTIVE, 0.15, 0.015)
    no_variable = library_text().replace("variable_1 : input_transition_time;\n    variable_2", "variable_2", 1)
    with pytest.raises(PointError, match="no variable_1"):
        table_value(parsed(no_variable), ACTIVE, 0.15, 0.015)
    other = library_text().replace("total_output_net_capacitance", "related_pin_transition", 1)
    with pytest.raises(PointError, match="template variables"):
        table_value(parsed(other), ACTIVE, 0.15, 0.015)


def test_index_in_the_table_group_overrides_the_template():
    text = library_text().replace("rise_power (p2) {", f"rise_power (p2) {{\n          index_1 ({row([0.1, 0.3, 0.5])});", 1)
    values = [[plane(s, c) for c in INDEX_2] for s in INDEX_1]
    # the table's own slews 0.1, 0.3 and 0.5 put 0.2 half way between its first two rows
    expected = 0.5 * (values[0][1] + values[1][1])
    assert table_value(parsed(text), ACTIVE, 0.2, 0.02) == pytest.approx(expected)


def test_point_of_the_wrong_dimension_fails():
    library = parsed(library_text())
    with pytest.raises(PointError, match="no load"):
        table_value(library, ACTIVE, 0.15, None)
    with pytest.raises(PointError, match="a load"):
        table_value(library, PASSIVE, 0.15, 0.015)


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(GateError, match="not found"):
        read_library(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(library_text().replace("cell (c) {", "cell (c) {{", 1))
    with pytest.raises(GateError, match="garbled.lib"):
        read_library(garbled)


def test_gate_with_a_missing_library_or_point_list_fails(tmp_path, capsys):
    arguments = ["--corner", CORNER, "--build", str(tmp_path / "build")]
    assert offgrid_energy.main(arguments + ["--lib", str(tmp_path / "none.lib"), "--points", str(POINTS)]) == 1
    assert "none.lib" in capsys.readouterr().err
    library = tmp_path / "x.lib"
    library.write_text(library_text())
    assert offgrid_energy.main(arguments + ["--lib", str(library), "--points", str(tmp_path / "none.toml")]) == 1
    assert "none.toml" in capsys.readouterr().err


# BOUND

@pytest.mark.parametrize("direct, inside, past", [
    (0.020, (0.02199, 0.01801), (0.02201, 0.01799)),        # 10 % of 20 fJ is 2 fJ
    (0.005, (0.00599, 0.00401), (0.00601, 0.00399)),        # the 1 fJ floor is larger than 10 % of 5 fJ
    (-0.004, (-0.00301, -0.00499), (-0.00299, -0.00501)),   # a negative Q_N share
])
def test_bound_just_inside_and_just_past_above_and_below(direct, inside, past):
    assert all(within(table, direct) for table in inside)
    assert not any(within(table, direct) for table in past)


def test_bound_is_taken_from_the_direct_run_in_either_order():
    assert not within(0.02211, 0.020)       # 2.11 fJ against 10 % of 20 fJ
    assert within(0.020, 0.02211)           # 2.11 fJ against 10 % of 22.11 fJ


def test_factor_of_two_fails():
    assert not within(2 * 0.0317, 0.0317)
    assert not within(0.0317, 2 * 0.0317)


# POINT LIST

def written_tables():
    """Every internal-power table that the groups of the cells in lib/<corner>/ write."""
    found = []
    for path in sorted((ROOT / "lib" / CORNER).glob("*.lib")):
        for group in cell_groups(make_setup(path.stem, CORNER)):
            inner = getattr(group, "group", group)
            found += [(path.stem, table.pin, table.related_pin, table.when, table.table)
                      for table in getattr(inner, "power_tables", list)()]
    return found


# issue 28's points between entries of different side states, after the drawn ones
STAYING = [("sg13g2_slgcp_1", "GCLK", "CLK", None, "fall_power", 0.05, 0.031),
           ("sg13g2_dlhrq_1", "Q", "RESET_B", None, "fall_power", 0.05, 0.0025),
           ("sg13g2_dllrq_1", "Q", "RESET_B", None, "fall_power", 0.05, 0.0025),
           ("sg13g2_dfrbp_2", "Q", "RESET_B", None, "fall_power", 0.25, 0.015),
           ("sg13g2_dfrbp_2", "Q_N", "RESET_B", None, "rise_power", 0.25, 0.015)]


def test_points_name_every_internal_power_table_once_and_the_staying_points_follow():
    points = read_points(POINTS)
    named = [(point["cell"], point["pin"], point.get("related_pin"), point.get("when"), point["table"])
             for point in points[:-len(STAYING)]]
    assert [(p["cell"], p["pin"], p.get("related_pin"), p.get("when"), p["table"], p["slew"], p.get("load"))
            for p in points[-len(STAYING):]] == STAYING
    tables = written_tables()
    assert len(named) == len(set(named))
    assert sorted(named) == sorted(tables)
    assert {cell for cell, *_ in named} == {"sg13g2_dfrbp_2", "sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1",
                                            "sg13g2_slgcp_1"}


def test_points_lie_off_the_grid_and_reach_every_interval_of_both_axes():
    points = read_points(POINTS)
    for index, values in ((SLEWS, [point["slew"] for point in points]),
                          (LOADS, [point["load"] for point in points if "load" in point])):
        assert not set(values) & set(index)
        assert all(index[0] < value < index[-1] for value in values)
        assert {bisect.bisect(index, value) - 1 for value in values} == set(range(len(index) - 1))
    active = [point for point in points if "load" in point]
    assert any(point["slew"] > SLEWS[-2] for point in active)
    assert any(point["load"] > LOADS[-2] for point in active)


def test_point_list_is_what_its_generator_writes():
    spec = importlib.util.spec_from_file_location("energy_points", ROOT / "tools" / "energy_points.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert generator.toml_text(generator.draw(generator.tables(CORNER)), CORNER) == POINTS.read_text()


def test_missing_or_garbled_point_list_fails(tmp_path):
    with pytest.raises(GateError, match="not found"):
        read_points(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[point]\ncell = 1\n")
    with pytest.raises(GateError, match="garbled.toml"):
        read_points(garbled)
    cases = {
        "lacks": 'cell = "c"\npin = "Q"\nrelated_pin = "CLK"\ntable = "rise_power"\nslew = 0.2\n',
        "neither": 'cell = "c"\npin = "Q"\ntable = "rise_power"\nslew = 0.2\nload = 0.01\n',
        "not rise_power": 'cell = "c"\npin = "Q"\nrelated_pin = "CLK"\ntable = "cell_rise"\nslew = 0.2\nload = 0.01\n',
        "passive": 'cell = "c"\npin = "CLK"\nwhen = "D"\ntable = "rise_power"\nslew = 0.2\nload = 0.01\n',
        "positive slew": 'cell = "c"\npin = "CLK"\nwhen = "D"\ntable = "rise_power"\nslew = "0.2"\n',
    }
    for message, body in cases.items():
        path = tmp_path / "point.toml"
        path.write_text("[[point]]\n" + body)
        with pytest.raises(GateError, match=message):
            read_points(path)
    empty = tmp_path / "empty.toml"
    empty.write_text("# no points\n")
    with pytest.raises(GateError, match="no"):
        read_points(empty)


# DIRECT RUNS

@pytest.fixture(scope="module")
def groups():
    return {cell: cell_groups(make_setup(cell, CORNER))
            for cell in ("sg13g2_dfrbp_2", "sg13g2_dlhrq_1", "sg13g2_slgcp_1")}


def inner(groups, cell, name):
    group = next(group for group in groups[cell] if group.name == name)
    return group.group if isinstance(group, GridGroup) else group


@pytest.mark.parametrize("cell, name", [("sg13g2_dfrbp_2", "clk"), ("sg13g2_dfrbp_2", "async_RESET_B"),
                                        ("sg13g2_dfrbp_2", "passive_CLK"), ("sg13g2_dlhrq_1", "data_D"),
                                        ("sg13g2_dlhrq_1", "async_RESET_B"), ("sg13g2_dlhrq_1", "passive_GATE"),
                                        ("sg13g2_slgcp_1", "clk"), ("sg13g2_slgcp_1", "passive_CLK")])
def test_deck_at_a_grid_point_given_by_value_is_the_grid_deck(groups, cell, name):
    group = inner(groups, cell, name)
    setup = group.setup
    for i, j in ((0, 0), (3, 5), (6, 6)):
        point = (i, 0) if name.startswith("passive") else (i, j)
        at = At(setup.slews[i], setup.loads[point[1]])
        for variant in group.variants:
            assert group.build(variant, at).text == group.build(variant, point).text


def test_off_grid_deck_carries_its_slew_and_load(groups):
    group = inner(groups, "sg13g2_dlhrq_1", "data_D")
    deck = group.build(group.variants[0], At(0.2703, 0.05735))
    assert "slew 0.2703 ns load 0.05735 pF" in deck.text
    assert "cq_x1 q_x1 0 5.735e-14" in deck.text
    assert deck.info["window"] == pytest.approx(group.setup.ramp(0.2703) + group.setup.settle(0.05735))


def fake_results(plan, values_of):
    """Results for a plan's decks from values_of(variant, deck), with every level check met."""
    outcomes = {}
    for variant, deck in zip(plan.variants, plan.decks):
        values = {name: 0.0 for name in deck.measures}
        for check in deck.prime + deck.final:
            values[check.measure] = deck.vdd if check.level == "high" else 0.0
        values.update(values_of(variant, deck))
        outcomes[deck.text] = Result(deck.name, MEASURED, values)
    return outcomes


def q_n_point(slew=0.4118, load=0.08566):
    return {"cell": "sg13g2_dfrbp_2", "pin": "Q_N", "related_pin": "CLK", "table": "fall_power",
            "slew": slew, "load": load}


def test_q_n_direct_energy_is_the_whole_cell_less_x2(groups):
    setup = make_setup("sg13g2_dfrbp_2", CORNER)
    plan = Plan(q_n_point(), setup, groups["sg13g2_dfrbp_2"])
    window = plan.decks[0].info["window"]
    vdd = setup.corner.vdd

    def values(variant, deck):
        # Q rises at edge 1: X1 draws 50 fJ of supply energy, X2 30 fJ, with no leakage
        return {"q1_x1": -50e-15 / vdd, "q1_x2": -30e-15 / vdd, "delay_q_n_fall": 0.1e-9}

    energy, _ = plan.value(fake_results(plan, values))
    # both instances charge Q at the table load on this edge, so the load energy cancels in X1 less X2
    assert energy == pytest.approx(0.020)
    assert window > 0


@pytest.mark.parametrize("order", [(40, 50), (50, 40)])
def test_direct_takes_the_state_of_the_most_edge_energy_in_either_order_not_the_slowest(groups, order):
    setup = make_setup("sg13g2_dfrbp_2", CORNER)
    point = {"cell": "sg13g2_dfrbp_2", "pin": "Q", "related_pin": "RESET_B", "table": "fall_power",
             "slew": 0.2703, "load": 0.05735}
    plan = Plan(point, setup, groups["sg13g2_dfrbp_2"])
    assert len(plan.variants) == 4
    vdd = setup.corner.vdd
    whole = {0: 30, 1: order[0], 2: order[1], 3: 35}     # the cell's energy of the edge, fJ
    delays = {0: 0.1, 1: 0.1, 2: 0.1, 3: 0.3}            # the state slowest in delay draws little

    def values(variant, deck):
        return {"delay_q": delays[variant] * 1e-9, "q1_x1": -whole[variant] * 1e-15 / vdd,
                "q1_x2": -(10 + variant) * 1e-15 / vdd}

    energy, chosen = plan.value(fake_results(plan, values))
    most = 1 if order[0] > order[1] else 2
    assert chosen == most
    # X2 charges its Q_N, at the smallest load, as Q falls
    assert energy == pytest.approx((10 + most) * 1e-3 - setup.loads[0] * vdd ** 2)


def test_run_that_did_not_switch_or_failed_fails_the_point(groups):
    setup = make_setup("sg13g2_dfrbp_2", CORNER)
    plan = Plan(q_n_point(), setup, groups["sg13g2_dfrbp_2"])
    deck = plan.decks[0]
    with pytest.raises(PointError, match="did not switch"):
        plan.value({deck.text: Result(deck.name, NO_TRANSITION, {}, "settled1_q_x1 = 0.6 is not high")})
    with pytest.raises(PointError, match="run failed"):
        plan.value({deck.text: RunFailed(Path("deck.sp"), "timestep too small")})


def test_table_the_groups_do_not_write_fails(groups):
    setup = make_setup("sg13g2_dfrbp_2", CORNER)
    with pytest.raises(PointError, match="not a table"):
        Plan(dict(q_n_point(), related_pin="D"), setup, groups["sg13g2_dfrbp_2"])
    passive = {"cell": "sg13g2_dfrbp_2", "pin": "CLK", "when": "!D&RESET_B&!Q&Q_N", "table": "rise_power",
               "slew": 0.2}
    with pytest.raises(PointError, match="not a table"):
        Plan(passive, setup, groups["sg13g2_dfrbp_2"])
