import os
import shutil
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent


def checkout(tmp_path, *names) -> Path:
    """A copy of the named files and folders of the repository."""
    copy = tmp_path / "copy"
    copy.mkdir()
    for name in ("Makefile", *names):
        source = REPO / name
        if source.is_dir():
            shutil.copytree(source, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, copy / name)
    return copy


def make(copy: Path, *arguments, **environment) -> subprocess.CompletedProcess:
    # Drop the settings of a make that runs these tests, so that they do not reach the copy's make.
    outer = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")
    clean = {name: value for name, value in os.environ.items() if name not in outer}
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=copy, capture_output=True, text=True,
                          env=dict(clean, **environment))


# SET-UP ON A FRESH MACHINE

def test_make_creates_the_checkouts_own_environment_first(tmp_path):
    copy = checkout(tmp_path, "pyproject.toml")
    lines = make(copy, "-n").stdout.splitlines()
    assert lines == [
        f"test -x .venv/bin/python || HOME={copy}/.venv python3 -m venv .venv",
        f"HOME={copy}/.venv .venv/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check "
        "-e '.[test]'",
        "touch .venv/installed",
        ".venv/bin/python -m spcorner merge --build build",
    ]


def test_every_python_step_of_check_uses_the_environment(tmp_path):
    copy = checkout(tmp_path, "pyproject.toml")
    lines = make(copy, "-n", "check", "JOBS=2").stdout.splitlines()
    python = [line.removeprefix(f"HOME={copy}/.venv ") for line in lines if "python" in line and "-m venv" not in line]
    assert len(python) >= 8
    assert all(line.startswith(".venv/bin/python ") for line in python), python
    assert lines.count(".venv/bin/python -m pytest -q tests") == 1
    ci = (REPO / ".ci" / "run").read_text()
    assert "make check" in ci and "PYTHON=" not in ci and "pip install" not in ci


def test_python_in_the_environment_does_not_bypass_the_checkouts_own(tmp_path):
    copy = checkout(tmp_path, "pyproject.toml")
    assert make(copy, "-n", PYTHON="python3").stdout.splitlines()[-1] == ".venv/bin/python -m spcorner merge --build build"


def test_installed_environment_is_reused_until_pyproject_changes(tmp_path):
    copy = checkout(tmp_path, "pyproject.toml")
    (copy / ".venv" / "bin").mkdir(parents=True)
    stamp = copy / ".venv" / "installed"
    stamp.touch()
    os.utime(copy / "pyproject.toml", (1_000_000, 1_000_000))
    assert make(copy, "-n").stdout.splitlines() == [".venv/bin/python -m spcorner merge --build build"]

    os.utime(stamp, (500_000, 500_000))
    assert "pip install" in make(copy, "-n").stdout


def test_other_python_installs_nothing(tmp_path):
    copy = checkout(tmp_path, "pyproject.toml")
    assert make(copy, "-n", "PYTHON=python3").stdout.splitlines() == ["python3 -m spcorner merge --build build"]


# PROMOTE

def test_promote_without_fragment_leaves_nothing_behind(tmp_path):
    copy = checkout(tmp_path, "spcorner", "lib", "cells")
    before = sorted(path.relative_to(copy) for path in copy.rglob("*"))
    done = make(copy, "promote", "CORNER=tt_0p30V_25C", f"PYTHON={sys.executable}")
    assert done.returncode != 0
    assert "build/frag/tt_0p30V_25C/sg13g2_dfrbp_2.lib does not exist" in done.stderr
    assert sorted(path.relative_to(copy) for path in copy.rglob("*") if "__pycache__" not in path.parts) == before


# CELL DESCRIPTIONS

def test_check_cells_fails_on_a_description_cut_at_a_line(tmp_path):
    copy = checkout(tmp_path, "spcorner", "tools", "cells")
    assert make(copy, "check-cells", f"PYTHON={sys.executable}").returncode == 0

    description = copy / "cells" / "sg13g2_slgcp_1.toml"
    lines = description.read_text().splitlines(keepends=True)
    description.write_text("".join(lines[:len(lines) - 3]))
    done = make(copy, "check-cells", f"PYTHON={sys.executable}")
    assert done.returncode != 0
    assert "cells/sg13g2_slgcp_1.toml build/cells/sg13g2_slgcp_1.toml" in done.stdout
