import io
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from spcorner import char
from spcorner.char import CharError, characterise
from spcorner.cli import main
from spcorner.kit import KIT, open_kit
from spcorner.merge import MergeError
from spcorner.sim import Result, RunFailed
from test_sim import rc_deck

CELL, CORNER = "sg13g2_dfrbp_2", "tt_1p20V_25C"
REPO = Path(__file__).resolve().parent.parent


class DeckGroup:
    """An arc group that runs the given decks as they are."""

    def __init__(self, name, decks):
        self.name = name
        self.decks = decks

    def run(self, runner, progress=None):
        return {"status": [result.status for result in runner.map(self.decks, progress)]}


def with_groups(monkeypatch, *groups):
    monkeypatch.setattr(char, "cell_groups", lambda setup: list(groups))


# KIT NAME

def test_other_pdk_is_reported_and_not_used(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK", "nokit")
    assert open_kit().environment()["PDK"] == KIT
    assert main(["char", "--cell", "sg13g2_nocell_1", "--corner", CORNER, "--build", str(tmp_path)]) == 1
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == f"spcorner: PDK=nokit is ignored: spcorner characterises {KIT} only and runs ngspice with PDK={KIT}"
    assert "sg13g2_nocell_1" in lines[1]


def test_readme_set_up_names_what_a_new_user_needs():
    text = (REPO / "README.md").read_text()
    set_up = text[text.index("## Setting up"):text.index("\n## ", text.index("## Setting up") + 1)]
    for needed in ("PDK_ROOT", "`make`", "`make check`", "`make test`", "PDK=", "-j 1", "-j 2"):
        assert needed in set_up, needed


def test_readme_commands_use_the_checkouts_own_python():
    text = (REPO / "README.md").read_text()
    assert re.findall(r"python3 (?:-m spcorner|tools/)", text) == []
    assert ".venv/bin/python -m spcorner groups --cell" in text


def test_readme_set_up_is_two_commands_on_two_lines():
    text = (REPO / "README.md").read_text()
    set_up = text[text.index("## Setting up"):text.index("\n## ", text.index("## Setting up") + 1)]
    blocks = re.findall(r"```\n(.*?)```", set_up, re.S)
    assert "two commands do the rest" in set_up
    assert blocks[1].splitlines() == ["make", "make check JOBS=2"]
    assert "defaults to the number of cores" in set_up


# GROUPS

def test_unknown_group_lists_the_cells_groups(tmp_path):
    with pytest.raises(CharError, match="has no group nosuch; its groups are clk, async_RESET_B, passive_CLK, "
                                        "passive_D, passive_RESET_B, capacitance, leakage"):
        characterise(CELL, CORNER, tmp_path / "build", only="nosuch")
    assert not (tmp_path / "build").exists()


def test_groups_command_prints_one_group_a_line(capsys):
    assert main(["groups", "--cell", CELL]) == 0
    assert capsys.readouterr().out.split() == ["clk", "async_RESET_B", "passive_CLK", "passive_D", "passive_RESET_B",
                                               "capacitance", "leakage", "pulse_CLK", "hold_D", "setup_D",
                                               "recovery_RESET_B", "removal_RESET_B", "pulse_RESET_B"]
    assert main(["groups", "--cell", CELL, "--corner", "tt_0p40V_25C"]) == 1
    assert "tt_0p40V_25C" in capsys.readouterr().err


# FAILED RUNS

def test_failed_run_is_filed_by_corner_cell_and_group_and_cleared_on_success(monkeypatch, tmp_path):
    build = tmp_path / "build"
    failed = build / "failed" / CORNER / CELL / "fake"
    abort = rc_deck("unknown_subckt.sp", name="fake/abort", measures=["final_out"], prime=[], final=[])
    with_groups(monkeypatch, DeckGroup("fake", [abort]))
    with pytest.raises(RunFailed) as caught:
        characterise(CELL, CORNER, build)
    assert caught.value.deck == failed / "abort" / "deck.sp"
    assert caught.value.deck.is_file()

    with_groups(monkeypatch, DeckGroup("other", [rc_deck("rc_step.sp", name="other/step")]))
    characterise(CELL, CORNER, build)
    assert failed.exists()

    with_groups(monkeypatch, DeckGroup("fake", [rc_deck("rc_step.sp", name="fake/step")]))
    characterise(CELL, CORNER, build)
    assert not failed.exists()
    assert sorted((build / "failed").rglob("*")) == [build / "failed" / CORNER, build / "failed" / CORNER / CELL]


# PROGRESS

def test_progress_off_a_terminal_prints_every_tenth(monkeypatch, tmp_path, capsys):
    decks = [rc_deck("rc_step.sp", name=f"fake/d{number}") for number in range(20)]
    with_groups(monkeypatch, DeckGroup("fake", decks))
    characterise(CELL, CORNER, tmp_path / "build", jobs=1)
    lines = [line for line in capsys.readouterr().out.splitlines() if "decks done" in line]
    assert lines == [f"{CELL} {CORNER} fake: {done} of 20 decks done, {done - 1} from the cache"
                     for done in range(2, 21, 2)]


def test_progress_follows_a_growing_total():
    stream = io.StringIO()
    progress = char.Progress("cell corner clk", stream)
    progress.expect(5)
    for number in range(5):
        progress(Result("d", "measured", {}, cached=number < 2))
    progress.expect(15)
    for _ in range(15):
        progress(Result("d", "measured", {}))
    counts = [re.search(r"(\d+) of (\d+) decks done, (\d+) from", line).groups() for line in stream.getvalue().splitlines()]
    assert [tuple(map(int, count)) for count in counts] == (
        [(done, 5, min(done, 2)) for done in range(1, 6)] + [(done, 20, 2) for done in range(6, 21, 2)])


# INTERRUPT

FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then
  echo "** ngspice-45 : Circuit level simulation program"
  exit 0
fi
touch started
exec sleep 120
"""


@pytest.mark.parametrize("jobs, target", [(1, "group"), (2, "group"), (2, "process"), (2, "background")])
def test_interrupt_prints_one_line_files_nothing_and_exits_130(tmp_path, jobs, target):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    build = tmp_path / "build"
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", PDK=KIT)
    child = subprocess.Popen([sys.executable, "-m", "spcorner", "char", "--cell", CELL, "--corner", CORNER,
                              "-j", str(jobs), "--build", str(build)], cwd=REPO, env=environment,
                             stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, start_new_session=True,
                             # a shell starts a background job with SIGINT ignored
                             preexec_fn=(lambda: signal.signal(signal.SIGINT, signal.SIG_IGN))
                             if target == "background" else None)
    # Wait by count, not by time, for every worker to be inside a run.
    for _ in range(6000):
        if len(list(build.glob("run/*/worker*/started"))) == jobs or child.poll() is not None:
            break
        time.sleep(0.01)
    if target == "group":
        os.killpg(child.pid, signal.SIGINT)
    else:
        child.send_signal(signal.SIGINT)
    output, errors = child.communicate(timeout=100)

    assert child.returncode == 130, errors
    assert errors.splitlines() == ["spcorner: interrupted, 0 decks done (0 of them from the cache); "
                                   "nothing was filed as failed"]
    assert not (build / "failed").exists()
    assert not list(build.glob("run/*"))


# PROMOTE

def test_promote_without_fragment_leaves_nothing(tmp_path):
    with pytest.raises(CharError, match="tt_0p30V_25C/sg13g2_dfrbp_2.lib does not exist"):
        char.promote(CELL, "tt_0p30V_25C", tmp_path / "build", tmp_path)
    assert not (tmp_path / "lib").exists()


def test_promote_refuses_a_fragment_that_does_not_merge(tmp_path):
    fresh = tmp_path / "build" / "frag" / CORNER / f"{CELL}.lib"
    fresh.parent.mkdir(parents=True)
    committed = REPO / "lib" / CORNER / f"{CELL}.lib"
    fresh.write_text(committed.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";'))
    with pytest.raises(MergeError, match="time_unit"):
        char.promote(CELL, CORNER, tmp_path / "build", tmp_path)
    assert not (tmp_path / "lib").exists()

    fresh.write_text(committed.read_text())
    assert char.promote(CELL, CORNER, tmp_path / "build", tmp_path).read_text() == committed.read_text()
