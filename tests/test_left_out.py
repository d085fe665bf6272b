import re
import sys

from spcorner.char import (LEFT_OUT, LEFT_OUT_CELLS, ROOT, UNBUILT_CELLS, cell_groups, left_out_cell, make_setup, read_cell,
                           set_aside)

sys.path.insert(0, str(ROOT / "tools"))
from pending import read_rows  # noqa: E402


def pending() -> dict:
    return dict(read_rows(ROOT / "signoff" / "pending"))


def test_every_table_left_out_stands_on_the_pending_list_under_its_key():
    rows = pending()
    for entry in LEFT_OUT:
        assert entry.key in rows, f"{entry.key} is left out of the library but not listed in signoff/pending"
        # a check is keyed by its type, a delay arc as signoff keys its delay or slew item
        assert entry.cell in entry.key and (entry.timing_type.rsplit("_", 1)[0] in entry.key
                                            or any(part in entry.key for part in ("/delay/", "/slew/")))


def test_every_left_out_row_of_the_pending_list_is_left_out_of_the_library():
    # rows keyed like signoff's arc items without the configuration's name are tables left out
    listed = {key for key in pending() if key.startswith("arcs:")}
    assert listed == {entry.key for entry in LEFT_OUT}


def test_left_out_arcs_are_in_the_descriptions():
    for entry in LEFT_OUT:
        arcs = read_cell(entry.cell).get("arc", [])
        assert any(entry.matches(entry.cell, arc, entry.corner) for arc in arcs), f"{entry} names no arc of {entry.cell}"


def test_scan_flip_flop_runs_the_non_sequential_hold_alone():
    names = [group.name for group in cell_groups(make_setup("sg13g2_sdfbbp_1", "tt_1p20V_25C"))]
    assert "nonseq_hold_SET_B" in names and "nonseq_setup_SET_B" not in names
    studied = [group.name for group in cell_groups(make_setup("sg13g2_sdfbbp_1", "tt_1p20V_25C", with_left_out=True))]
    assert "nonseq_setup_SET_B" in studied



def test_each_left_out_table_has_a_header_line_a_fragment_can_hold():
    from spcorner.corners import parse_name
    from spcorner.liberty import comment_lines

    lines = [entry.comment() for entry in LEFT_OUT]
    assert comment_lines(parse_name("tt_1p20V_25C"), lines) == lines
    assert all(line.startswith(f"Left out: {entry.timing_type} of {entry.pin} against {entry.related_pin}")
               for line, entry in zip(lines, LEFT_OUT))


# CELLS LEFT OUT

CELL_ROW = re.compile(r"^spcorner:liberty:([^/]+)/([^/]+)/present$")


def test_every_cell_left_out_stands_on_the_pending_list_with_its_measured_error():
    rows = pending()
    for entry in LEFT_OUT_CELLS:
        assert entry.key == f"spcorner:liberty:{entry.cell}/{entry.corner}/present"
        assert entry.key in rows, f"{entry.cell} is left out at {entry.corner} but {entry.key} is not in signoff/pending"
        assert rows[entry.key].startswith(entry.reason), f"the row of {entry.key} does not begin with what is measured"
        assert f"stays in lib/{entry.corner} as the prior" in rows[entry.key]


def test_every_cell_row_of_the_pending_list_is_a_cell_left_out_or_not_built():
    listed = {CELL_ROW.match(key).groups() for key in pending() if CELL_ROW.match(key)}
    assert listed == {(entry.cell, entry.corner) for entry in LEFT_OUT_CELLS + UNBUILT_CELLS}


def test_every_cell_not_built_at_a_corner_stands_on_the_pending_list_and_has_no_fragment_there():
    rows = pending()
    for entry in UNBUILT_CELLS:
        assert entry.key == f"spcorner:liberty:{entry.cell}/{entry.corner}/present"
        assert rows[entry.key].startswith(entry.reason)
        assert not (ROOT / "lib" / entry.corner / f"{entry.cell}.lib").is_file()
    lines = []
    assert set_aside([{"cell": "sg13g2_sdfbbp_1"}], "tt_0p30V_25C", lines.append) == []
    assert lines == ["left out: 1 point of sg13g2_sdfbbp_1, not characterised at tt_0p30V_25C yet "
                     "(signoff/pending: spcorner:liberty:sg13g2_sdfbbp_1/tt_0p30V_25C/present)"]


def test_a_cell_left_out_keeps_its_committed_fragment():
    for entry in LEFT_OUT_CELLS:
        assert read_cell(entry.cell)["name"] == entry.cell
        assert (ROOT / "lib" / entry.corner / f"{entry.cell}.lib").is_file()


def test_no_cell_is_left_out_once_the_scan_flip_flop_is_characterised_again():
    # sg13g2_sdfbbp_1 stood out of tt_1p20V_25C until its rebuild; the mechanism stays for the next miss
    assert left_out_cell("sg13g2_sdfbbp_1", "tt_1p20V_25C") is None
    assert left_out_cell("sg13g2_dfrbp_2", "tt_1p20V_25C") is None


def test_points_of_a_cell_left_out_are_set_aside_with_one_line(monkeypatch):
    from spcorner import char
    monkeypatch.setattr(char, "LEFT_OUT_CELLS", (char.LeftOutCell(
        "sg13g2_sdfbbp_1", "tt_1p20V_25C", "spcorner:liberty:sg13g2_sdfbbp_1/tt_1p20V_25C/present", "misses"),))
    points = [{"cell": "sg13g2_sdfbbp_1"}, {"cell": "sg13g2_dfrbp_2"}, {"cell": "sg13g2_sdfbbp_1"}]
    lines = []
    assert set_aside(points, "tt_1p20V_25C", lines.append) == [{"cell": "sg13g2_dfrbp_2"}]
    assert lines == ["left out: 2 points of sg13g2_sdfbbp_1, not in the library "
                     "(signoff/pending: spcorner:liberty:sg13g2_sdfbbp_1/tt_1p20V_25C/present)"]
    assert set_aside(points, "tt_0p30V_25C", lines.append) == [{"cell": "sg13g2_dfrbp_2"}] and len(lines) == 2


def test_an_arc_left_out_at_one_corner_stays_at_the_others(monkeypatch):
    from spcorner import char
    entry = char.LeftOut("sg13g2_dlhrq_1", "D", "GATE", "hold_falling", "arcs:sg13g2_dlhrq_1/tt_0p30V_25C/hold/GATE-D",
                         "misses", corner="tt_0p30V_25C")
    monkeypatch.setattr(char, "LEFT_OUT", (entry,))
    # it is characterised at its corner as at the others, and only the writer leaves it out there
    slow = [group.name for group in cell_groups(make_setup("sg13g2_dlhrq_1", "tt_0p30V_25C"))]
    assert "hold_D" in slow
    assert char.left_out(read_cell("sg13g2_dlhrq_1"), "tt_0p30V_25C") == [entry]
    assert char.left_out(read_cell("sg13g2_dlhrq_1"), "tt_0p50V_25C") == []


def test_the_check_gate_sets_a_point_of_an_arc_left_out_at_its_corner_aside(monkeypatch):
    from spcorner import char, offgrid
    entry = char.LeftOut("sg13g2_dlhrq_1", "D", "GATE", "hold_falling", "arcs:sg13g2_dlhrq_1/tt_0p30V_25C/hold/GATE-D",
                         "misses", corner="tt_0p30V_25C")
    monkeypatch.setattr(char, "LEFT_OUT", (entry,))
    point = {"cell": "sg13g2_dlhrq_1", "pin": "D", "related_pin": "GATE", "timing_type": "hold_falling",
             "table": "fall_constraint", "constrained_slew": 0.13, "related_slew": 0.9}
    lines = []
    assert offgrid.arc_left_out(point, "tt_0p30V_25C", lines.append)
    assert lines == ["left out: sg13g2_dlhrq_1 hold_falling fall_constraint of D against GATE, not in the tt_0p30V_25C "
                     "library (signoff/pending: arcs:sg13g2_dlhrq_1/tt_0p30V_25C/hold/GATE-D)"]
    assert not offgrid.arc_left_out(point, "tt_0p50V_25C", lines.append) and len(lines) == 1
