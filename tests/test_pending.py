import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from pending import gate_rows, read_rows  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("key", ["unbuilt:A3", "spcorner:A1", "x:A5:item", "spcorner:reference",
                                 "spcorner:reference:tt_1p20V_25C/plain"])
def test_gate_keys_are_refused(key):
    assert gate_rows([(key, "reason")]) == [key]


@pytest.mark.parametrize("key", ["unbuilt:R14", "unbuilt:A33x", "spcorner:arcs:c/tt/energy/Q_N", "unbuilt:paths"])
def test_other_keys_pass(key):
    assert gate_rows([(key, "reason")]) == []


def test_row_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("unbuilt:R2\n")
    with pytest.raises(SystemExit):
        read_rows(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(SystemExit):
        read_rows(tmp_path / "pending")


def test_committed_list_holds_no_gate():
    result = subprocess.run([sys.executable, str(ROOT / "tools/pending.py"), str(ROOT / "signoff/pending")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
