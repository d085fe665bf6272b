import importlib.util
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from spcorner.char import make_setup
from spcorner.flipflop import EdgeGroup
from spcorner.sequential import FlipFlop

TOOL = Path(__file__).resolve().parent.parent / "tools" / "other_output_load.py"
spec = importlib.util.spec_from_file_location("other_output_load", TOOL)
study = importlib.util.module_from_spec(spec)
sys.modules["other_output_load"] = study
spec.loader.exec_module(study)

LIB = """library (x) {
  lu_table_template (d) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.1");
  }
  cell (sg13g2_dfrbp_2) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (d) { values ("1, 2", "3, 4"); }
        cell_fall (d) { values ("5, 6", "7, 8"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (d) { values ("9, 10", "11, 12"); }
      }
    }
  }
}
"""
CLK_Q_RISE = study.Arc("delay_Q_rise", "Q", "CLK", "rising_edge", "rise")


def point(written, light, load=0.1):
    return study.Point(0.1, load, written, light)


# WORST
def test_worst_takes_the_largest_size_in_either_order():
    small, large = point(1.0, 1.002), point(1.0, 1.010)
    assert study.worst([small, large]) == (large, large)
    assert study.worst([large, small]) == (large, large)


def test_worst_keeps_a_larger_negative_difference():
    slower, faster = point(1.0, 1.004), point(1.0, 0.990)
    assert study.worst([slower, faster]) == (faster, faster)
    assert study.worst([faster, slower]) == (faster, faster)


def test_worst_in_ps_and_in_share_can_differ():
    long_arc, short_arc = point(2.0, 2.020), point(0.2, 0.210)
    by_ps, by_share = study.worst([long_arc, short_arc])
    assert by_ps == long_arc and by_share == short_arc
    assert study.worst([short_arc, long_arc]) == (long_arc, short_arc)


def test_worst_ties_go_to_the_first():
    first, second = point(1.0, 1.01), point(1.0, 1.01)
    assert study.worst([first, second])[0] is first


# SAME CIRCUIT AT THE SMALLEST LOAD
def test_arc_that_differs_at_the_smallest_load_is_refused():
    study.check_same_load("c", CLK_Q_RISE, [point(1.0, 1.0 + 0.009e-3, load=0.01), point(1.0, 1.1)], 0.01)
    with pytest.raises(study.StudyError, match="not the one the table holds"):
        study.check_same_load("c", CLK_Q_RISE, [point(1.0, 1.0 - 0.011e-3, load=0.01)], 0.01)


# WRITTEN TABLES
def test_written_table_is_read_by_arc():
    library = parse_liberty(LIB)
    assert study.written_table(library, "sg13g2_dfrbp_2", CLK_Q_RISE, [0.1, 0.3], [0.01, 0.1]) == [[1, 2], [3, 4]]
    clear = study.Arc("delay_Q", "Q", "RESET_B", "clear", "fall")
    assert study.written_table(library, "sg13g2_dfrbp_2", clear, [0.1, 0.3], [0.01, 0.1]) == [[9, 10], [11, 12]]


@pytest.mark.parametrize("arc, slews, message", [
    (study.Arc("delay_Q", "Q", "RESET_B", "clear", "rise"), [0.1, 0.3], "found 0"),
    (study.Arc("delay_Q_N_rise", "Q_N", "CLK", "rising_edge", "rise"), [0.1, 0.3], "found 0"),
    (CLK_Q_RISE, [0.1, 0.4], "not the characterisation grid"),
])
def test_written_table_mismatch_is_refused(arc, slews, message):
    with pytest.raises(study.StudyError, match=message):
        study.written_table(parse_liberty(LIB), "sg13g2_dfrbp_2", arc, slews, [0.01, 0.1])


# DECKS
def test_each_output_is_loaded_alone_on_its_own_instance():
    setup = make_setup("sg13g2_dfrbp_2", "tt_1p20V_25C")
    model = FlipFlop.from_cell(setup.cell)
    group = study.lighter(EdgeGroup)(setup, model)
    first, second = group.instances(0.3)
    assert first.loads == {"Q": pytest.approx(0.3e-12), "Q_N": pytest.approx(setup.loads[0] * 1e-12)}
    assert second.loads == {"Q": pytest.approx(setup.loads[0] * 1e-12), "Q_N": pytest.approx(0.3e-12)}
    deck = group.build(group.variants[0], (6, 6))
    assert "TARG v(q_x1)" in deck.text and "TARG v(q_n_x2)" in deck.text
    assert "TARG v(q_n_x1)" not in deck.text and "TARG v(q_x2)" not in deck.text
    assert "set num_threads=1" in deck.text


def test_report_signs_and_refuses_an_empty_study():
    rows = [point(0.5, 0.5 - 1e-7), point(0.5, 0.52)]
    text = study.report([("c", "tt_1p20V_25C", Path("lib/tt_1p20V_25C/c.lib"), [(CLK_Q_RISE, rows)])], "45", 2)
    assert "-0.00" not in text and "| CLK to Q rise | +20.00 |" in text
    with pytest.raises(study.StudyError, match="no characterised cell"):
        study.report([("c", "tt_1p20V_25C", Path("c.lib"), [])], "45", 0)
