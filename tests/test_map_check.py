import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from spcorner import char, map_check
from spcorner.char import LeftOutCell, merge_corner
from spcorner.map_check import (MapCheckError, check_types, fanout, instances, pulse_width_pins, without_cells,
                                yosys_library_warnings)
from spcorner.merge import MergeError

CASES = Path(__file__).parent / "cases" / "describe"
TINY = CASES / "tiny.lib"


# KIT LOGIC

def test_named_cells_are_taken_out_and_the_rest_kept():
    text = TINY.read_text()
    logic, sequential = without_cells(text, ["tiny_dfr"], TINY)
    library = parse_liberty(logic)
    assert [str(cell.args[0]) for cell in library.get_groups("cell")] == ["tiny_icg"]
    assert sequential == ["tiny_icg"]
    assert logic.startswith(text[:text.index("  cell (tiny_dfr)")])


def test_cell_to_take_out_that_is_missing_is_named(tmp_path):
    with pytest.raises(MapCheckError, match=re.escape(f"{TINY}: no cell sg13g2_nocell_1 to take out")):
        without_cells(TINY.read_text(), ["tiny_dfr", "sg13g2_nocell_1"], TINY)


@pytest.mark.parametrize("cut, message", [(lambda text: text[:text.rindex("}", 0, text.rindex("}"))], "is not closed"),
                                          (lambda text: text.replace("area : 12.5;", 'area : "12.5;'), "unterminated string"),
                                          (lambda text: text.replace("area : 12.5;", "/* area"), "unterminated comment")],
                         ids=["unclosed", "string", "comment"])
def test_garbled_kit_liberty_is_named(tmp_path, cut, message):
    path = tmp_path / "garbled.lib"
    path.write_text(cut(TINY.read_text()))
    with pytest.raises(MapCheckError, match=f"{path}: .*{message}"):
        without_cells(path.read_text(), ["tiny_dfr"], path)


def test_braces_in_comments_and_strings_do_not_end_a_cell():
    text = TINY.read_text().replace("area : 12.5;", 'area : 12.5; /* } */ comment : "}";', 1)
    logic, _ = without_cells(text, ["tiny_dfr"], TINY)
    assert [str(cell.args[0]) for cell in parse_liberty(logic).get_groups("cell")] == ["tiny_icg"]


# YOSYS LOG

YOSYS_LOG = """\
1. Executing Liberty frontend: ours.lib
{liberty}
4. Executing SYNTH pass.
4.24. Executing ABC pass (technology mapping using ABC).
Warning: Latch inferred for signal `\\map_check.\\status_lo'
5. Executing DFFLIBMAP pass (mapping DFF/DLATCH cells to sequential cells from liberty file).
6. Executing ABC pass (technology mapping using ABC).
ABC: + read_scl merged.scl
{abc_read}
ABC: + scorr
ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").
7. Executing HILOMAP pass (mapping to constant drivers).
"""


def test_warnings_outside_the_library_reads_are_not_library_warnings():
    log = YOSYS_LOG.format(liberty="", abc_read="")
    assert yosys_library_warnings(log) == []
    assert map_check.yosys_other_warnings(log) == ["Warning: Latch inferred for signal `\\map_check.\\status_lo'"]


@pytest.mark.parametrize("liberty, abc_read", [("Warning: Cell type sg13g2_x has no area", ""),
                                               ("", "ABC: Warning: Detected 2 multi-output gates")])
def test_warning_while_reading_a_library_is_found(liberty, abc_read):
    assert yosys_library_warnings(YOSYS_LOG.format(liberty=liberty, abc_read=abc_read)) == [liberty or abc_read]


def test_error_anywhere_is_found():
    log = YOSYS_LOG.format(liberty="", abc_read="") + "ERROR: Module `\\sg13g2_x' referenced is not part of the design.\n"
    assert yosys_library_warnings(log) == ["ERROR: Module `\\sg13g2_x' referenced is not part of the design."]


# OPENSTA REPORT

NETLIST = """\
  sg13g2_dfrbp_2 _73_ (.CLK(clk), .D(_01_), .Q(count[0]), .Q_N(_02_), .RESET_B(rst_n));
  sg13g2_dlhrq_1 _88_ (.D(wake), .GATE(clk), .Q(status_hi), .RESET_B(rst_n));
  sg13g2_slgcp_1 gate (.CLK(clk), .GATE(run), .GCLK(gclk), .SCE(_00_));
  sg13g2_nand2_1 _40_ (.A(a), .B(b), .Y(c));
"""

REPORT = """\
Startpoint: run (input port clocked by clk)
Endpoint: gate (rising clock gating-check end-point clocked by clk)
Path Group: clk
Path Type: {gate}

Startpoint: rst_n (input port clocked by clk)
Endpoint: _73_ (recovery check against rising-edge clock clk)
Path Group: asynchronous
Path Type: max

Endpoint: _73_ (rising edge-triggered flip-flop clocked by clk)
Path Type: min

Endpoint: _88_ (positive level-sensitive latch clocked by clk)
Path Type: max

Endpoint: wake (output port clocked by clk)
Path Type: max

                                     Required  Actual
Pin                                    Width   Width   Slack
------------------------------------------------------------
flag/CLK (low)                          0.18    5.00    4.82 (MET)

max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
{fanout}
rst_n loads 15
"""


def test_instances_are_read_from_the_netlist():
    assert instances(NETLIST) == {"_73_": "sg13g2_dfrbp_2", "_88_": "sg13g2_dlhrq_1", "gate": "sg13g2_slgcp_1",
                                  "_40_": "sg13g2_nand2_1"}


@pytest.mark.parametrize("gate", ["max", "min"])
def test_check_types_follow_the_endpoint_and_path_type(gate):
    found = check_types(REPORT.format(gate=gate, fanout=""), instances(NETLIST))
    assert found == {"sg13g2_slgcp_1": {"clock gating setup" if gate == "max" else "clock gating hold"},
                     "sg13g2_dfrbp_2": {"recovery", "hold"}, "sg13g2_dlhrq_1": {"latch setup"}}


def test_endpoint_missing_from_the_netlist_fails():
    with pytest.raises(MapCheckError, match="endpoint gate, which is not in the mapped netlist"):
        check_types(REPORT.format(gate="max", fanout=""), {"_73_": "sg13g2_dfrbp_2"})


def test_pulse_width_pins_are_read():
    assert pulse_width_pins(REPORT.format(gate="max", fanout="")) == ["flag/CLK"]


@pytest.mark.parametrize("row, counted", [("", 0), ("rst_n                                     0     15    -15 (VIOLATED)", 15),
                                          ("rst_n                                     0      1        (VIOLATED)", 1)],
                         ids=["none counted", "every pin", "one pin, slack left blank"])
def test_fanout_is_read_from_the_violators(row, counted):
    assert fanout(REPORT.format(gate="max", fanout=row), "rst_n") == (counted, 15)


def test_report_without_the_load_count_fails():
    with pytest.raises(MapCheckError, match="no load count of rst_n"):
        fanout("max fanout\n", "rst_n")


# WHOLE RUN

def test_missing_tool_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert map_check.main(["--lib", str(tmp_path / "none.lib"), "--build", str(tmp_path)]) == 1
    assert "yosys is not on PATH" in capsys.readouterr().err


def test_missing_library_is_named(tmp_path, capsys):
    missing = tmp_path / "none.lib"
    assert map_check.main(["--lib", str(missing), "--build", str(tmp_path)]) == 1
    assert f"{missing} does not exist" in capsys.readouterr().err


@pytest.mark.parametrize("left_out", [True, False], ids=["scan flip-flop left out", "nothing left out"])
def test_committed_fragments_map_and_time(tmp_path, monkeypatch, capsys, left_out):
    key = "spcorner:liberty:sg13g2_sdfbbp_1/tt_1p20V_25C/present"
    monkeypatch.setattr(char, "LEFT_OUT_CELLS",
                        (LeftOutCell("sg13g2_sdfbbp_1", "tt_1p20V_25C", key, "misses"),) if left_out else ())
    library = merge_corner("tt_1p20V_25C", tmp_path)
    status = map_check.main(["--lib", str(library), "--build", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    verdicts = [line for line in lines if line.startswith(("map_check: pass", "map_check: FAIL"))]
    assert len(verdicts) == (9 if left_out else 10)
    scan = [line for line in verdicts if "sg13g2_sdfbbp_1" in line]
    if left_out:
        assert f"map_check: left out: 1 point of sg13g2_sdfbbp_1, not in the library (signoff/pending: {key})" in lines
        assert len(scan) == 1 and "1 sg13g2_sdfbbp_1 of the kit's Liberty" in scan[0]
        pulse = next(line for line in verdicts if "minimum pulse width" in line)
        assert "sg13g2_sdfbbp_1" not in pulse
    else:
        assert not any("left out" in line for line in lines)
        assert any(line.startswith("map_check: pass: sg13g2_sdfbbp_1 timed at 100 MHz") for line in scan)
    fanout_line = next(line for line in verdicts if "fanout on rst_n" in line)
    has_fanout_load = "default_fanout_load" in library.read_text()
    assert fanout_line.startswith("map_check: pass" if has_fanout_load else "map_check: FAIL")
    assert all(line.startswith("map_check: pass") for line in verdicts if line != fanout_line), verdicts
    assert status == (0 if has_fanout_load else 1)


def test_design_whose_every_cell_is_left_out_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(char, "LEFT_OUT_CELLS", tuple(LeftOutCell(cell, "tt_1p20V_25C", f"key of {cell}", "misses")
                                                      for cell in map_check.EXPECTED))
    library = tmp_path / "merged.lib"
    library.write_text("library (x) { }\n")
    assert map_check.main(["--lib", str(library), "--build", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out.count("map_check: left out: 1 point of ") == len(map_check.EXPECTED)
    assert "every cell of the design is left out of the tt_1p20V_25C library" in captured.err
    assert not (tmp_path / "map").exists()


# A CORNER BELOW THE KIT'S: THE DESIGN WITH NO LOGIC, OUR LIBRARY ALONE

def test_the_design_without_logic_maps_and_times_with_our_library_alone(tmp_path, capsys):
    # the committed tt 1.2 V fragments stand in for a low corner's library; the clock scales with its k
    library = merge_corner("tt_1p20V_25C", tmp_path)
    assert map_check.main(["--corner", "tt_0p30V_25C", "--lib", str(library), "--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "mapped to 2 sg13g2_dfrbp_2, 1 sg13g2_dlhrq_1, 1 sg13g2_dllrq_1, 1 sg13g2_slgcp_1" in out
    assert "sg13g2_slgcp_1 timed on a clock of 25490 ns with clock gating hold, clock gating setup" in out
    assert "tt_0p30V_25C: 9 passed, 0 failed" in out


def test_a_library_without_a_cell_of_the_design_fails_to_map(tmp_path, capsys):
    library = merge_corner("tt_1p20V_25C", tmp_path)
    text, _ = map_check.without_cells(library.read_text(), ["sg13g2_dllrq_1"], library)
    cut = tmp_path / "cut.lib"
    cut.write_text(text)
    assert map_check.main(["--corner", "tt_0p30V_25C", "--lib", str(cut), "--build", str(tmp_path)]) == 1
    assert "FAIL" in capsys.readouterr().out + ""


def test_a_missing_low_corner_library_is_named(tmp_path, capsys):
    missing = tmp_path / "none.lib"
    assert map_check.main(["--corner", "tt_0p50V_25C", "--lib", str(missing), "--build", str(tmp_path)]) == 1
    assert f"{missing} does not exist" in capsys.readouterr().err


def test_checks_of_arcs_left_out_at_a_corner_are_not_expected_unless_on_a_tied_pin(monkeypatch):
    entries = (LeftOut := char.LeftOut)("sg13g2_slgcp_1", "GATE", "CLK", "setup_rising", "key of GATE", "misses",
                                        corner="tt_0p50V_25C"), \
        LeftOut("sg13g2_slgcp_1", "SCE", "CLK", "hold_rising", "key of SCE", "misses", corner="tt_0p50V_25C")
    monkeypatch.setattr(char, "LEFT_OUT", entries)
    lines = []
    found = map_check.expected_at(["sg13g2_slgcp_1", "sg13g2_dlhrq_1"], "tt_0p50V_25C", lines.append)
    # GATE's setup goes; SCE's hold does not, because the design ties SCE low and GATE's hold stays
    assert found == {"sg13g2_slgcp_1": ("clock gating hold",), "sg13g2_dlhrq_1": map_check.EXPECTED["sg13g2_dlhrq_1"]}
    assert lines == ["not expected: clock gating setup on sg13g2_slgcp_1, its setup_rising of GATE being left out of "
                     "the tt_0p50V_25C library (signoff/pending: key of GATE)"]
    assert map_check.expected_at(["sg13g2_slgcp_1"], "tt_0p30V_25C", lines.append)["sg13g2_slgcp_1"] == \
        map_check.EXPECTED["sg13g2_slgcp_1"]
