import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("corner_report", ROOT / "tools" / "corner_report.py")
corner_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(corner_report)


def rows(path: Path) -> dict[str, str]:
    return {line.split("|")[1].strip(" `"): line for line in path.read_text().splitlines() if line.startswith("| `")}


@pytest.mark.parametrize("name, models", [("tt_0p30V_m40C", "inside"), ("tt_0p30V_m41C", "extrapolated"),
                                          ("tt_0p30V_125C", "inside"), ("tt_0p30V_126C", "extrapolated")])
def test_row_just_past_each_end_of_the_model_range(tmp_path, name, models):
    corners = tmp_path / "corners.toml"
    corners.write_text(f'[[corner]]\nname = "{name}"\nscale = 2549\n')
    out = tmp_path / "corners.md"
    assert corner_report.main(["--corners", str(corners), "--out", str(out)]) == 0
    assert rows(out)[name].endswith(f"| {models} |")


def test_committed_report_matches_corners_toml(tmp_path):
    out = tmp_path / "corners.md"
    assert corner_report.main(["--corners", str(ROOT / "corners.toml"), "--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "reports" / "corners.md").read_text()


@pytest.mark.parametrize("text, message", [
    (None, "not found"),
    ('[[corner]]\nname = "tt_0p30V_25C"\nscale = \n', "Invalid value"),
    ('[[corner]]\nname = "tt_0p30V_25C"\n', "has no scale"),
], ids=["missing", "garbled", "no scale"])
def test_missing_or_garbled_corners_file_is_named(tmp_path, capsys, text, message):
    corners = tmp_path / "corners.toml"
    if text is not None:
        corners.write_text(text)
    out = tmp_path / "corners.md"
    assert corner_report.main(["--corners", str(corners), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert str(corners) in error and message in error
    assert not out.exists()
