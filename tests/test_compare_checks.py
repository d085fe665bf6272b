import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import compare_checks  # noqa: E402
from spcorner.constraints import resolution  # noqa: E402

INDEX = "0.0186, 0.51636"


def fragment(folder: Path, values: list[list[float]], related: str = INDEX) -> Path:
    folder.mkdir(exist_ok=True)
    rows = ", ".join(f'"{", ".join(f"{value:.9g}" for value in row)}"' for row in values)
    path = folder / "c.lib"
    path.write_text(f"""library (t) {{
  lu_table_template (k) {{ variable_1 : constrained_pin_transition; variable_2 : related_pin_transition;
    index_1 ("{INDEX}"); index_2 ("{related}"); }}
  cell (c) {{ pin (D) {{ direction : input;
    timing () {{ related_pin : "CLK"; timing_type : setup_rising; rise_constraint (k) {{ values ({rows}); }} }} }} }}
}}
""")
    return path


COMMITTED = [[0.1, 0.2], [0.3, -0.01]]


def run(tmp_path, fresh_values, related=INDEX):
    fragment(tmp_path / "old", COMMITTED)
    fragment(tmp_path / "new", fresh_values, related)
    out = tmp_path / "report.md"
    code = compare_checks.main(["--fresh", str(tmp_path / "new"), "--committed", str(tmp_path / "old"),
                                "--cells", "c", "--out", str(out)])
    return code, out.read_text() if out.is_file() else ""


@pytest.mark.parametrize("sign", [1, -1])
def test_an_entry_just_past_one_resolution_is_listed_in_either_direction(tmp_path, sign):
    moved = [row[:] for row in COMMITTED]
    moved[1][1] += sign * 1.01 * resolution(COMMITTED[1][1])
    moved[0][0] += sign * 0.99 * resolution(COMMITTED[0][0])
    code, text = run(tmp_path, moved)
    assert code == 0
    assert "| c | 4 | 0 | 1 |" in text
    assert f"{sign * 1.01:+.2f}" in text and "| 300.00 |" not in text


def test_a_new_slew_is_counted_and_not_compared(tmp_path):
    code, text = run(tmp_path, [[0.1, 0.2], [0.3, 9.0]], related="0.0186, 1.8852")
    assert code == 0 and "| c | 2 | 2 | 0 |" in text


def test_a_missing_or_garbled_fragment_fails_naming_it(tmp_path, capsys):
    fragment(tmp_path / "old", COMMITTED)
    (tmp_path / "new").mkdir()
    assert compare_checks.main(["--fresh", str(tmp_path / "new"), "--committed", str(tmp_path / "old"), "--cells", "c"]) == 1
    assert "new/c.lib not found" in capsys.readouterr().err
    (tmp_path / "new" / "c.lib").write_text("library (t) { cell (c) { pin (D) {")
    assert compare_checks.main(["--fresh", str(tmp_path / "new"), "--committed", str(tmp_path / "old"), "--cells", "c"]) == 1
    assert "new/c.lib" in capsys.readouterr().err
