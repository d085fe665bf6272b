import importlib.util
import sys
from pathlib import Path

import pytest

from spcorner.kit import KitError

TOOL = Path(__file__).resolve().parent.parent / "tools" / "clock_fall_study.py"
spec = importlib.util.spec_from_file_location("clock_fall_study", TOOL)
study = importlib.util.module_from_spec(spec)
sys.modules["clock_fall_study"] = study
spec.loader.exec_module(study)


def search(threshold, low, high, resolution=0.0004):
    """Drive least_passing against a pass at and above threshold; returns the result and the separations tried."""
    generator = study.least_passing(low, high, resolution)
    tried = [next(generator)]
    try:
        while True:
            tried.append(generator.send(tried[-1] >= threshold))
    except StopIteration as done:
        return done.value, tried


# ARGUMENTS
@pytest.mark.parametrize("argv, message", [
    (["--point", "1,1"], "not one of the study's points"),
    (["--point", "a,b"], "not two slew indices"),
    (["--jobs", "0"], "--jobs must be at least 1"),
])
def test_bad_arguments_are_refused(argv, message, capsys):
    with pytest.raises(SystemExit) as exit:
        study.main(argv)
    assert exit.value.code == 2
    assert message in capsys.readouterr().err


def test_a_missing_kit_is_reported_without_a_trace(monkeypatch, capsys, tmp_path):
    def no_kit(*arguments, **options):
        raise KitError("PDK_ROOT is not set")

    monkeypatch.setattr(study, "make_setup", no_kit)
    assert study.main(["--out", str(tmp_path / "report.md")]) == 1
    assert "clock fall study: PDK_ROOT is not set" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


# SEARCH
def test_search_inside_its_bracket_skips_both_ends():
    found, tried = search(0.1234, 0.100, 0.200)
    assert found - 0.0004 < 0.1234 <= found
    assert 0.100 not in tried and 0.200 not in tried


@pytest.mark.parametrize("threshold", [0.05, 0.35, 0.1003])
def test_search_widens_a_bracket_that_misses(threshold):
    found, _ = search(threshold, 0.100, 0.200)
    assert found - 0.0004 < threshold <= found


def test_search_that_passes_at_no_separation_is_an_error():
    with pytest.raises(study.StudyError, match="still passes"):
        search(-1.0, 0.010, 0.020)


def test_search_that_never_passes_is_an_error():
    with pytest.raises(study.StudyError, match="no bracket"):
        search(1e9, 0.100, 0.200)


# FALL OFFSETS
def test_worst_offset_ties_go_to_the_earlier():
    assert study.worst_offset({40: 0.12, -40: 0.12, 0: 0.11}) == -40


def test_scan_is_extended_only_past_an_end_that_holds_the_worst():
    assert study.extended({-40: 0.13, 0: 0.12, 40: 0.11}) == [-80]
    assert study.extended({-40: 0.11, 0: 0.12, 40: 0.13}) == [80]
    assert study.extended({-40: 0.11, 0: 0.13, 40: 0.12}) == []


def test_refinement_fills_the_fine_steps_around_the_worst():
    coarse = {phi: 0.1 for phi in range(-200, 281, 40)} | {80: 0.15}
    assert study.refined(coarse) == [50, 60, 70, 90, 100, 110]


def test_refinement_follows_a_worst_that_moves_and_then_stops():
    curve = {phi: 0.1 for phi in range(-200, 281, 40)} | {80: 0.15}
    curve |= {phi: 0.14 for phi in study.refined(curve)} | {90: 0.16}
    assert study.refined(curve) == [130]
    curve[130] = 0.12
    assert study.refined(curve) == []


def test_bracket_comes_from_the_neighbours_or_the_held_value():
    assert study.bracket({}, 0, 0.130) == pytest.approx((0.125, 0.230))
    assert study.bracket({40: 0.15, 80: 0.17}, 60, 0.130) == pytest.approx((0.145, 0.180))
    assert study.bracket({40: 0.15, 80: 0.17}, 100, 0.130) == pytest.approx((0.165, 0.180))
