import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "histograms"
CORNER = "tt_1p20V_25C"

spec = importlib.util.spec_from_file_location("kit_histograms", ROOT / "tools" / "kit_histograms.py")
histograms = importlib.util.module_from_spec(spec)
spec.loader.exec_module(histograms)


@pytest.fixture
def run_folder(tmp_path):
    """A copy of the cases laid out as signoff's output folder."""
    (tmp_path / "models").mkdir()
    shutil.copy(CASES / "reference.csv", tmp_path / "models" / f"reference.{CORNER}.csv")
    shutil.copy(CASES / "report.json", tmp_path / "report.json")
    return tmp_path


def run(folder: Path, tmp_path: Path) -> int:
    return histograms.main(["--signoff", str(folder), "--corner", CORNER, "--out", str(tmp_path / "out.md"),
                            "--png", str(tmp_path / "out.png")])


# FIGURES

def test_errors_against_the_kit_by_hand():
    found = histograms.read_reference(CASES / "reference.csv")["classes"]
    assert sorted(found) == ["delay", "setup_rising", "slew"]
    delay = histograms.summary(found["delay"])      # +10 %, -2 %, +4 %
    assert delay["median_abs"] == pytest.approx(4.0) and delay["worst"] == pytest.approx(10.0)
    assert histograms.summary(found["slew"])["median"] == pytest.approx(-5.0)
    assert found["setup_rising"] == [pytest.approx(-20.0)]


def test_errors_against_ngspice_by_hand():
    found = histograms.read_report(CASES / "report.json", CORNER)
    classes = found["classes"]
    assert classes["delay"] == [pytest.approx(1.0), 0.0]            # 95 ps lies inside 90 to 100 ps
    assert classes["slew"] == [pytest.approx(-5.0)]
    assert classes["energy"] == [pytest.approx(10.0)]
    assert classes["capacitance"] == [0.0, pytest.approx(10.0)]
    assert classes["leakage"] == [pytest.approx(-10.0)]             # 0.27 nW against 300 pW
    assert found["pending"] == ["cell_a/tt_1p20V_25C/energy/Q_N"]
    assert found["judged"] == 1


@pytest.mark.parametrize("ours, expected", [(89.0, -100 / 90), (101.0, 1.0), (90.0, 0.0), (100.0, 0.0)])
def test_error_to_the_nearest_end_of_a_range(ours, expected):
    assert histograms.error_to_range(ours, 90.0, 100.0, "test") == pytest.approx(expected)


def test_histogram_edges_count_from_their_lower_edge():
    counts = histograms.histogram([-0.5, 0.0, 0.99, 1.0, -50.0, -50.01, 50.0])
    labels = histograms.bin_labels()
    assert dict(zip(labels, counts)) == {**{label: 0 for label in labels}, "< -50": 1, "-50 to -25": 1,
                                               "-1 to 0": 1, "0 to 1": 2, "1 to 2": 1, ">= 50": 1}


def test_report_and_figure_are_written(run_folder, tmp_path):
    assert run(run_folder, tmp_path) == 0
    text = (tmp_path / "out.md").read_text()
    assert "| delay | 3 | 4.00 % | +4.00 % | +10.00 % |" in text
    assert "Check tables: setup_rising." in text
    assert "signoff test" in text and "gave 4.00 %" in text
    assert "`cell_a/tt_1p20V_25C/energy/Q_N`" in text
    assert (tmp_path / "out.png").stat().st_size > 0


# BAD INPUT

@pytest.mark.parametrize("name", [f"models/reference.{CORNER}.csv", "report.json"])
def test_missing_input_is_named(run_folder, tmp_path, capsys, name):
    (run_folder / name).unlink()
    assert run(run_folder, tmp_path) == 1
    assert f"{run_folder / name}: not found" in capsys.readouterr().err
    assert not (tmp_path / "out.md").exists()


@pytest.mark.parametrize("old, new, message", [
    ("cell,arc,timing_type", "cell,arc,type", "header"),
    ("110,100", "110,x", ":2: own_ps or kit_ps is not a number"),
    ("cell_b,D-Q,combinational,cell_rise,0 0,52,50", "cell_b,D-Q,combinational,cell_rise,0 0,52", ":4: 6 fields"),
    ("rise_transition", "rise_slope", ":5: table 'rise_slope'"),
    ("19,20", "19,0", ":5: the reference value is zero"),
])
def test_garbled_reference_is_named(run_folder, tmp_path, capsys, old, new, message):
    path = run_folder / "models" / f"reference.{CORNER}.csv"
    path.write_text(path.read_text().replace(old, new, 1))
    assert run(run_folder, tmp_path) == 1
    error = capsys.readouterr().err
    assert str(path) in error and message in error


def test_report_that_is_not_json_is_named(run_folder, tmp_path, capsys):
    path = run_folder / "report.json"
    path.write_text(path.read_text()[:200])
    assert run(run_folder, tmp_path) == 1
    assert f"{path}: not JSON" in capsys.readouterr().err


def test_report_without_arcs_is_named(run_folder, tmp_path, capsys):
    path = run_folder / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["arcs"]
    path.write_text(json.dumps(report))
    assert run(run_folder, tmp_path) == 1
    assert f"{path}: no 'arcs'" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    ("charge over swing in ngspice is 3 fF", "charge over swing in ngspice is three fF"),
    ('"table_ps": 101.0, "ngspice_ps": [100.0, 100.0]', '"table_ps": 101.0'),
    ("the supplies give 20 fJ", "the supplies give 20 fC"),
])
def test_unparsed_item_is_named(run_folder, tmp_path, capsys, old, new):
    path = run_folder / "report.json"
    path.write_text(path.read_text().replace(old, new, 1))
    assert run(run_folder, tmp_path) == 1
    error = capsys.readouterr().err
    assert str(path) in error and "item cell_a/tt_1p20V_25C/" in error
