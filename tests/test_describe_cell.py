import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases" / "describe"
TOOL = REPO / "tools" / "describe_cell.py"
CELLS = ("sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")

spec = importlib.util.spec_from_file_location("describe_cell", TOOL)
describe_cell = importlib.util.module_from_spec(spec)
sys.modules["describe_cell"] = describe_cell
spec.loader.exec_module(describe_cell)


def tiny_options(liberty="tiny.lib", lef="tiny.lef", spice="tiny.spice"):
    return ["--liberty", str(CASES / liberty), "--lef", str(CASES / lef), "--spice", str(CASES / spice)]


def error_of(capsys, argv) -> str:
    assert describe_cell.main(argv) == 1
    return capsys.readouterr().err


# KIT CELLS

@pytest.fixture(scope="module")
def kit():
    paths = {kind: describe_cell.kit_path(kind) for kind in describe_cell.KIT_FILES}
    texts = {kind: describe_cell.read_text(paths[kind], kind) for kind in ("lef", "spice")}
    return paths, texts, describe_cell.load_liberty(paths["liberty"])


def kit_toml(kit, cell: str) -> str:
    paths, texts, library = kit
    description = describe_cell.describe(library, cell, texts["lef"], texts["spice"], paths)
    return describe_cell.render(description, paths)


def test_dfrbp_2_round_trips_through_tomllib(kit):
    cell = tomllib.loads(kit_toml(kit, "sg13g2_dfrbp_2"))
    assert cell["name"] == "sg13g2_dfrbp_2"
    assert cell["kind"] == "flip_flop"
    assert cell["ports"] == ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cell["pg_pin"] == [{"name": "VDD", "pg_type": "primary_power"},
                              {"name": "VSS", "pg_type": "primary_ground"}]
    assert [pin["name"] for pin in cell["pin"]] == ["Q", "Q_N", "CLK", "D", "RESET_B"]
    assert cell["ff"] == {"variables": ["IQ", "IQN"], "clear": "!RESET_B", "clocked_on": "CLK", "next_state": "D"}
    clear = [arc for arc in cell["arc"] if arc["timing_type"] == "clear"]
    assert clear == [{"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear",
                      "timing_sense": "positive_unate", "sdf_edges": "start_edge",
                      "tables": ["cell_fall", "fall_transition"]}]
    assert len(cell["leakage_power"]) == 12
    mixed = [entry for entry in cell["leakage_power"] if entry["when"] == "!CLK&!D&RESET_B&!Q*Q_N"]
    assert mixed[0]["state"] == {"CLK": 0, "D": 0, "RESET_B": 1, "Q": 0, "Q_N": 1}


@pytest.mark.parametrize("cell", CELLS)
def test_committed_cell_file_is_regenerated_exactly(kit, cell):
    assert (REPO / "cells" / f"{cell}.toml").read_text() == kit_toml(kit, cell)


# ERRORS

@pytest.mark.parametrize("missing", ["liberty", "lef", "spice"])
def test_missing_kit_file_is_named(capsys, monkeypatch, tmp_path, missing):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    given = {"liberty": "tiny.lib", "lef": "tiny.lef", "spice": "tiny.spice"}
    options = [item for kind, name in given.items() if kind != missing for item in (f"--{kind}", str(CASES / name))]
    error = error_of(capsys, ["tiny_dfr", "--out", str(tmp_path / "cells"), *options])
    relative = describe_cell.KIT_FILES[missing][1]
    assert f"not found: {tmp_path / 'nokit' / relative}" in error
    assert not (tmp_path / "cells").exists()


def test_unset_pdk_root_is_reported(capsys, monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    error = error_of(capsys, ["sg13g2_dfrbp_2", "--out", str(tmp_path)])
    liberty = describe_cell.KIT_FILES["liberty"][1]
    assert f"PDK_ROOT is not set, so the kit Liberty ($PDK_ROOT/{liberty}) cannot be found" in error


def test_unknown_cell_names_cell_and_file(capsys, tmp_path):
    error = error_of(capsys, ["tiny_dfr", "tiny_nocell", "--out", str(tmp_path), *tiny_options()])
    assert f"cell tiny_nocell is not in {CASES / 'tiny.lib'}" in error
    assert list(tmp_path.iterdir()) == []  # tiny_dfr was fine, but nothing is written


def test_garbled_liberty_names_file(capsys, tmp_path):
    error = error_of(capsys, ["tiny_dfr", "--out", str(tmp_path), *tiny_options(liberty="garbled.lib")])
    assert f"{CASES / 'garbled.lib'}: Liberty parse error near line 8" in error


def test_truncated_liberty_names_file(capsys, tmp_path):
    truncated = tmp_path / "truncated.lib"
    truncated.write_text((CASES / "tiny.lib").read_text()[:2000])
    options = ["--liberty", str(truncated), *tiny_options()[2:]]
    error = error_of(capsys, ["tiny_dfr", "--out", str(tmp_path / "cells"), *options])
    assert f"{truncated}: Liberty parse error" in error


@pytest.mark.parametrize("case, message", [
    ("statetable_long_row.lib", "statetable row 2 'L H H : - : H' has 3 input entries, expected 2"),
    ("statetable_bad_symbol.lib", "statetable row 3 'H - : - : Q' has illegal next state symbol 'Q'"),
])
def test_garbled_statetable_row_names_file(capsys, tmp_path, case, message):
    error = error_of(capsys, ["tiny_icg", "--out", str(tmp_path), *tiny_options(liberty=case)])
    assert f"{CASES / case}: cell tiny_icg: {message}" in error


@pytest.mark.parametrize("kind, cut, message", [
    ("lef", ("MACRO tiny_icg", "END LIBRARY"), "cell tiny_icg has no MACRO in"),
    ("spice", (".subckt tiny_icg", None), "cell tiny_icg has no .subckt line in"),
])
def test_cell_missing_from_lef_or_spice_names_file(capsys, tmp_path, kind, cut, message):
    source = (CASES / f"tiny.{kind}").read_text()
    start = source.index(cut[0])
    end = source.index(cut[1]) if cut[1] else len(source)
    edited = tmp_path / f"edited.{kind}"
    edited.write_text(source[:start] + source[end:])
    options = tiny_options()
    options[options.index(f"--{kind}") + 1] = str(edited)
    error = error_of(capsys, ["tiny_icg", "--out", str(tmp_path / "cells"), *options])
    assert f"{message} {edited}" in error


def test_port_missing_from_liberty_is_reported(capsys, tmp_path):
    spice = tmp_path / "extra.spice"
    spice.write_text((CASES / "tiny.spice").read_text().replace("tiny_dfr Q CLK", "tiny_dfr Q Q_N CLK"))
    options = tiny_options()
    options[options.index("--spice") + 1] = str(spice)
    error = error_of(capsys, ["tiny_dfr", "--out", str(tmp_path / "cells"), *options])
    assert f".subckt port Q_N in {spice} is neither a pin in {CASES / 'tiny.lib'}" in error


def test_command_line_exits_non_zero_on_error(tmp_path):
    result = subprocess.run([sys.executable, str(TOOL), "tiny_nocell", "--out", str(tmp_path), *tiny_options()],
                            capture_output=True, text=True, env=dict(os.environ), timeout=120)
    assert result.returncode == 1
    assert result.stderr.startswith("describe_cell: error: cell tiny_nocell is not in")


# SMALL CASES

def test_tiny_trio_gives_expected_toml(tmp_path):
    assert describe_cell.main(["tiny_dfr", "tiny_icg", "--out", str(tmp_path), *tiny_options()]) == 0
    for cell in ("tiny_dfr", "tiny_icg"):
        assert (tmp_path / f"{cell}.toml").read_text() == (CASES / f"{cell}.toml").read_text()

    flop = tomllib.loads((tmp_path / "tiny_dfr.toml").read_text())
    assert "area" not in flop and all("capacitance" not in pin for pin in flop["pin"])
    assert flop["internal_power"][0]["scalar_tables"] == ["rise_power"]

    gate = tomllib.loads((tmp_path / "tiny_icg.toml").read_text())
    assert gate["kind"] == "clock_gate"
    assert gate["pg_pin"] == [{"name": "VPWR", "pg_type": "primary_power"},
                              {"name": "VGND", "pg_type": "primary_ground"}]
    assert gate["statetable"]["table"] == ["L L : - : L", "L H : - : H", "H - : - : N"]
    assert gate["pin"][3] == {"name": "GATE", "direction": "input", "clock_gate_enable_pin": True}
    assert gate["leakage_power"][1] == {"when": "(CLK & GATE) | GCLK"}


def test_strings_survive_toml_escaping():
    text = 'quote " backslash \\ tab \t newline \n bell \x07 delete \x7f unicode \u00b5'
    assert tomllib.loads(f"key = {describe_cell.toml_string(text)}")["key"] == text
    assert tomllib.loads(f"{describe_cell.toml_key('a b.c')} = 1") == {"a b.c": 1}
