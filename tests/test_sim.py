import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from spcorner.kit import KIT, STDCELL, Kit, open_kit
from spcorner.sim import (BATCH_LIMIT, FINAL_SHARE, MEASURED, NO_TRANSITION, RUN_MARK, Check, Deck, Result, Runner,
                          RunFailed, batch_parts, batch_text, parse_output, shape_of, stderr_fits, stopped_later)

# The .out files are ngspice 45 output of the .sp decks beside them, stdout and stderr joined as Runner
# joins them. timestep_too_small, no_sentinel, garbled_value and error_line are edited copies of rc_step.out.
CASES = Path(__file__).parent / "cases" / "sim"
DECK_PATH = Path("run/worker0/deck.sp")
VDD = 1.2
STEP_MEASURES = ["prime_out", "delay_out", "final_out", "q1", "ib1"]


def rc_deck(source: str, name: str = "rc/step", measures=STEP_MEASURES, prime=None, final=None, text=None) -> Deck:
    prime = [Check("prime_out", "low")] if prime is None else prime
    final = [Check("final_out", "high")] if final is None else final
    return Deck(name=name, text=text or (CASES / source).read_text(), measures=list(measures), vdd=VDD,
                prime=prime, final=final)


def captured(name: str) -> str:
    return (CASES / name).read_text()


def with_value(output: str, measure: str, value: float) -> str:
    lines = []
    for line in output.splitlines():
        if line.startswith(f"{measure} "):
            line = f"{measure:<20}=  {value:.6e}"
        lines.append(line)
    return "\n".join(lines) + "\n"



# PARSE OUTPUT

def test_all_values_printed_is_measured():
    result = parse_output(rc_deck("rc_step.sp"), DECK_PATH, 0, captured("rc_step.out"))
    assert result.status == MEASURED
    assert result.values["delay_out"] == pytest.approx(9.982478e-12)
    assert result.values["final_out"] == pytest.approx(1.2)
    assert result.values["q1"] == pytest.approx(-2.4e-15)
    assert result.values["ib1"] == pytest.approx(-1.2e-6)


@pytest.mark.parametrize("drop", [None, "Error: measure", " meas tran delay_out"],
                         ids=["both reports", "failed line only", "error line only"])
def test_failed_measure_is_no_transition(drop):
    output = captured("rc_flat.out")
    if drop:
        output = "\n".join(line for line in output.splitlines() if not line.startswith(drop))
    deck = rc_deck("rc_flat.sp", final=[])
    result = parse_output(deck, DECK_PATH, 0, output)
    assert result.status == NO_TRANSITION
    assert result.values["delay_out"] is None
    assert "delay_out" in result.reason


def test_final_level_off_rail_is_no_transition():
    result = parse_output(rc_deck("rc_flat.sp"), DECK_PATH, 0, captured("rc_flat.out"))
    assert result.status == NO_TRANSITION
    assert "final_out" in result.reason


@pytest.mark.parametrize("level, share, status", [
    ("high", 0.899, NO_TRANSITION),
    ("high", 0.901, MEASURED),
    ("low", 0.101, NO_TRANSITION),
    ("low", 0.099, MEASURED),
])
def test_final_check_just_past_rail(level, share, status):
    output = with_value(captured("rc_step.out"), "final_out", share * VDD)
    deck = rc_deck("rc_step.sp", final=[Check("final_out", level)])
    assert parse_output(deck, DECK_PATH, 0, output).status == status


@pytest.mark.parametrize("source, check", [
    ("rc_step", Check("prime_out", "high")),
    ("rc_flat", Check("delay_out", "high")),
])
def test_failed_prime_check_raises_naming_deck(source, check):
    deck = rc_deck(f"{source}.sp", prime=[check], final=[])
    with pytest.raises(RunFailed, match="priming failed") as caught:
        parse_output(deck, DECK_PATH, 0, captured(f"{source}.out"))
    assert caught.value.deck == DECK_PATH
    assert str(DECK_PATH) in str(caught.value)


def test_prime_check_just_inside_rail_passes():
    output = with_value(captured("rc_step.out"), "prime_out", 0.099 * VDD)
    assert parse_output(rc_deck("rc_step.sp"), DECK_PATH, 0, output).status == MEASURED


@pytest.mark.parametrize("source, returncode", [("rc_step", 1), ("unknown_subckt", 1)])
def test_nonzero_exit_raises(source, returncode):
    deck = rc_deck(f"{source}.sp", measures=["final_out"], prime=[], final=[])
    with pytest.raises(RunFailed, match=f"exited with {returncode}"):
        parse_output(deck, DECK_PATH, returncode, captured(f"{source}.out"))


def test_timestep_too_small_raises():
    with pytest.raises(RunFailed, match="Timestep too small") as caught:
        parse_output(rc_deck("rc_step.sp"), DECK_PATH, 0, captured("timestep_too_small.out"))
    assert caught.value.deck == DECK_PATH


def test_missing_end_sentinel_raises():
    with pytest.raises(RunFailed, match="did not reach its end line"):
        parse_output(rc_deck("rc_step.sp"), DECK_PATH, 0, captured("no_sentinel.out"))


def test_garbled_measurement_raises():
    with pytest.raises(RunFailed, match="final_out was neither printed nor reported as failed"):
        parse_output(rc_deck("rc_step.sp"), DECK_PATH, 0, captured("garbled_value.out"))


def test_measure_missing_from_output_raises():
    deck = rc_deck("rc_step.sp", measures=STEP_MEASURES + ["slew_out"])
    with pytest.raises(RunFailed, match="slew_out was neither printed"):
        parse_output(deck, DECK_PATH, 0, captured("rc_step.out"))


def test_unexpected_error_line_raises():
    with pytest.raises(RunFailed, match=r"unexpected error line: Error: unknown parameter \(tc3\)"):
        parse_output(rc_deck("rc_step.sp"), DECK_PATH, 0, captured("error_line.out"))


# A TRANSIENT STOPPED AT ITS STOP TIME

def final_abort(time: float) -> str:
    return captured("timestep_too_small.out").replace("time = 1.05e-09", f"time = {time:.9g}")


def test_an_abort_at_the_stop_time_gives_the_deck_stopped_later():
    text = captured("rc_step.sp").replace("tran 10p 5n", "tran 10p 5e-09")
    later = stopped_later(text, final_abort(5e-9))
    assert later == text.replace("tran 10p 5e-09", f"tran 10p {5e-9 * (1 + FINAL_SHARE):.9g}")


@pytest.mark.parametrize("share, again", [(0.5 * FINAL_SHARE, True), (2 * FINAL_SHARE, False)],
                         ids=["just inside", "just outside"])
def test_an_abort_before_the_stop_time_is_a_failure(share, again):
    text = captured("rc_step.sp").replace("tran 10p 5n", "tran 10p 5e-09")
    for time in (5e-9 * (1 - share), 5e-9 * (1 + share)):
        assert (stopped_later(text, final_abort(time)) is not None) == again


def test_an_abort_in_the_middle_another_failure_or_two_transients_give_no_second_run():
    text = captured("rc_step.sp").replace("tran 10p 5n", "tran 10p 5e-09")
    assert stopped_later(text, captured("timestep_too_small.out")) is None       # at 1.05 ns of 5 ns
    assert stopped_later(text, captured("rc_step.out")) is None
    assert stopped_later(text, captured("error_line.out")) is None
    assert stopped_later(text + "tran 10p 5e-09\n", final_abort(5e-9)) is None


def test_a_second_stop_at_the_stop_time_fails_and_files_the_deck(kit, tmp_path, monkeypatch):
    text = captured("rc_step.sp").replace("tran 10p 5n", "tran 10p 5e-09")
    runner = Runner(kit, tmp_path / "build")
    stops = []

    def stopped(folder, name):
        stops.append(re.search(r"^tran \S+ (\S+)", (folder / name).read_text(), re.M).group(1))
        return 1, final_abort(float(stops[-1])), ""

    monkeypatch.setattr(runner, "_ngspice", stopped)
    with pytest.raises(RunFailed, match="ngspice exited with 1") as caught:
        runner.run(rc_deck("rc_step.sp", text=text))
    assert stops == ["5e-09", f"{5e-9 * (1 + FINAL_SHARE):.9g}"]
    assert caught.value.deck.is_file() and runner.stopped_later == 1
    assert (runner.simulated, runner.cached) == (0, 0)


def stopping_deck():
    """A hold deck of sg13g2_dllrq_1 at tt_0p50V_25C that ngspice 45 stops at its stop time."""
    from spcorner.char import make_setup
    from spcorner.offgrid import check_group

    setup = make_setup("sg13g2_dllrq_1", "tt_0p50V_25C")
    point = {"pin": "D", "related_pin": "GATE_N", "timing_type": "hold_rising", "table": "rise_constraint"}
    group, number = check_group(setup, point)
    group.keep_units = 8.0
    trial = group.tables[number].trials[0]
    return group.build(trial, (68.5159, 16.2275), -24.05484, "rise0")


def test_a_transient_stopped_at_its_stop_time_runs_once_more_stopping_later(kit, tmp_path):
    deck = stopping_deck()
    alone = tmp_path / "alone"
    kit.stage(alone)
    (alone / "deck.sp").write_text(deck.text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=alone, env=kit.environment(), capture_output=True,
                          text=True)
    output = done.stdout + done.stderr
    # the case stands only while the deck still stops at its stop time; else find another
    assert stopped_later(deck.text, output) is not None, "the deck no longer stops at its stop time"
    with pytest.raises(RunFailed, match="ngspice exited with 1"):
        parse_output(deck, DECK_PATH, done.returncode, output)
    runner = Runner(kit, tmp_path / "build")
    result = runner.run(deck)
    assert result.measured and (runner.simulated, runner.cached, runner.stopped_later) == (1, 0, 1)
    assert runner.run(deck).values == result.values and runner.cached == 1
    # the same deck stopped 100 ppm later measures the same
    later = re.sub(r"^(tran \S+ )(\S+)", lambda found: f"{found.group(1)}{float(found.group(2)) * 1.0001:.9g}",
                   deck.text, flags=re.M)
    assert later != deck.text
    other = Runner(kit, tmp_path / "other").run(Deck("later", later, deck.measures, deck.vdd, deck.prime, deck.final))
    assert other.values == result.values


# RUNNER WITH NGSPICE

@pytest.fixture(scope="module")
def kit() -> Kit:
    return open_kit()


def test_runner_measures_rc_step(kit, tmp_path):
    runner = Runner(kit, tmp_path / "build")
    result = runner.run(rc_deck("rc_step.sp"))
    assert result.status == MEASURED
    assert result.values["final_out"] == pytest.approx(VDD, rel=1e-3)
    assert runner.simulated == 1


def test_runner_caches_no_transition(kit, tmp_path):
    runner = Runner(kit, tmp_path / "build")
    deck = rc_deck("rc_flat.sp", name="rc/flat")
    first = runner.run(deck)
    assert first.status == NO_TRANSITION
    assert (runner.simulated, runner.cached) == (1, 0)

    second = runner.run(deck)
    assert (runner.simulated, runner.cached) == (1, 1)
    assert (second.status, second.values, second.reason) == (first.status, first.values, first.reason)


def test_runner_abort_raises_and_is_not_cached(kit, tmp_path):
    runner = Runner(kit, tmp_path / "build")
    deck = rc_deck("unknown_subckt.sp", name="rc/abort", measures=["final_out"], prime=[], final=[])
    for _ in range(2):
        with pytest.raises(RunFailed, match="ngspice exited with 1") as caught:
            runner.run(deck)
    assert caught.value.deck == runner.failed / "rc" / "abort" / "deck.sp"
    assert caught.value.deck.is_file()
    assert (runner.simulated, runner.cached) == (0, 0)
    assert not list(runner.cache.rglob("*.json"))


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("set num_threads=1\n", ""),
    lambda text: text.replace("set num_threads=1", "set num_threads=4"),
    lambda text: text.replace("set num_threads=1\n", "").replace(".control", "set num_threads=1\n.control"),
], ids=["missing", "four threads", "outside control"])
def test_runner_refuses_deck_without_single_thread(kit, tmp_path, edit):
    runner = Runner(kit, tmp_path / "build")
    deck = rc_deck("rc_step.sp", text=edit((CASES / "rc_step.sp").read_text()))
    with pytest.raises(ValueError, match="num_threads=1"):
        runner.run(deck)
    assert runner.simulated == 0
    assert not runner.runs.exists()


# CACHE KEY

def fake_kit(root: Path) -> Kit:
    """A kit tree that copies the hashed files of the real kit; OSDI files are linked until edited."""
    real = open_kit()
    fake = Kit(root=root, name=KIT)
    fake.models.mkdir(parents=True)
    for path in real.model_files():
        shutil.copyfile(path, fake.models / path.name)
    ngspice = fake.models.parent
    shutil.copyfile(real.spiceinit, ngspice / ".spiceinit")
    (ngspice / "osdi").mkdir()
    for path in real.osdi():
        (ngspice / "osdi" / path.name).symlink_to(path)
    spice = fake.base / STDCELL / "spice"
    spice.mkdir(parents=True)
    shutil.copyfile(real.netlist, spice / real.netlist.name)
    assert [path.name for path in fake.model_files()] == [path.name for path in real.model_files()]
    return fake


def edit_file(path: Path) -> None:
    # Unlink first so that an edit never writes through a link into the real kit.
    data = path.read_bytes()
    path.unlink()
    path.write_bytes(data + b"\n* edited\n")


@pytest.mark.parametrize("target", [
    lambda kit: kit.netlist,
    lambda kit: kit.mos_lib,
    lambda kit: kit.models / "sg13g2_moslv_mod.lib",
    lambda kit: kit.models / "sg13g2_moslv_parm.lib",
    lambda kit: kit.spiceinit,
    lambda kit: kit.models.parent / "osdi" / "psp103.osdi",
], ids=["netlist", "cornerMOSlv", "moslv_mod", "moslv_parm", "spiceinit", "osdi"])
def test_cache_key_follows_kit_files(tmp_path, target):
    kit = fake_kit(tmp_path / "pdk")
    deck = rc_deck("rc_step.sp")
    before = Runner(kit, tmp_path / "build")
    again = Runner(kit, tmp_path / "build")
    assert again.environment_key == before.environment_key
    assert again.key(deck) == before.key(deck)

    edit_file(target(kit))
    after = Runner(kit, tmp_path / "build")
    assert after.environment_key != before.environment_key
    assert after.key(deck) != before.key(deck)


# CACHE ENTRIES

def cache_entry(runner: Runner, deck: Deck) -> Path:
    key = runner.key(deck)
    return runner.cache / key[:2] / f"{key}.json"


@pytest.mark.parametrize("damage, problem", [
    (lambda text: text[:len(text) // 2], "cannot be parsed"),
    (lambda text: "", "cannot be parsed"),
    (lambda text: text.replace('"digest": ', '"sum": '), "cannot be parsed"),
    (lambda text: text.replace("1.2", "1.7", 1), "does not match its digest"),
    (lambda text: text.replace("9.982478e-12", "9.982479e-12"), "does not match its digest"),
], ids=["truncated", "empty", "no digest", "level changed", "delay changed"])
def test_damaged_cache_entry_is_named_and_simulated_again(kit, tmp_path, capsys, damage, problem):
    deck = rc_deck("rc_step.sp")
    first = Runner(kit, tmp_path / "build").run(deck)
    entry = cache_entry(Runner(kit, tmp_path / "build"), deck)
    damaged = damage(entry.read_text())
    assert damaged != entry.read_text()
    entry.write_text(damaged)
    capsys.readouterr()

    runner = Runner(kit, tmp_path / "build")
    again = runner.run(deck)
    assert (runner.simulated, runner.cached) == (1, 0)
    assert again.values == first.values
    assert f"cache entry {entry} {problem}" in capsys.readouterr().err

    repaired = Runner(kit, tmp_path / "build")
    assert repaired.run(deck).values == first.values
    assert (repaired.simulated, repaired.cached) == (0, 1)


# RUN FOLDERS

RUN_ONE_DECK = """
import os, sys
sys.path.insert(0, {tests!r})
from test_sim import CASES, rc_deck
from spcorner.kit import open_kit
from spcorner.sim import Runner
runner = Runner(open_kit(), {build!r})
text = (CASES / "rc_step.sp").read_text().replace("* rc step", "* rc step {name}")
runner.run(rc_deck("rc_step.sp", name="rc/{name}", text=text))
print(os.getpid(), runner.runs, (runner.runs / "worker0" / "deck.sp").is_file())
"""


def test_run_folder_is_per_process_and_removed_at_exit(tmp_path):
    build = tmp_path / "build"
    seen = set()
    for name in ("first", "second"):
        script = RUN_ONE_DECK.format(tests=str(Path(__file__).parent), build=str(build), name=name)
        child = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=300)
        assert child.returncode == 0, child.stderr
        pid, runs, staged = child.stdout.split()
        assert (runs, staged) == (str(build / "run" / pid), "True")
        assert not Path(runs).exists()
        seen.add(runs)
    assert len(seen) == 2
    assert not build.joinpath("run").exists()


def test_run_folder_of_another_process_is_kept(tmp_path):
    build = tmp_path / "build"
    other = build / "run" / "1" / "worker0"
    other.mkdir(parents=True)
    script = RUN_ONE_DECK.format(tests=str(Path(__file__).parent), build=str(build), name="first")
    child = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=300)
    assert child.returncode == 0, child.stderr
    assert sorted(build.joinpath("run").iterdir()) == [build / "run" / "1"]


# BATCHES

def rc_form(name: str, start: float, load: str = "10f", extra: str = "") -> Deck:
    """An RC deck in the form the deck template writes, which a batch can hold."""
    text = (f"* rc {name}\nvdd1 vdd 0 1.2\nrleak vdd 0 1meg\nvin in 0 pwl(0 0\n+ {start:.4g} 0\n"
            f"+ {start + 1e-10:.4g} 1.2\n+ )\nr1 in out 1k\nc1 out 0 {load}\n.control\nset num_threads=1\n"
            "option reltol=1e-4 abstol=1e-13 chgtol=1e-17\ntran 1e-11 5e-09 0 2e-11\n"
            f"meas tran prime_out FIND v(out) AT=5e-10\n"
            "meas tran delay_out TRIG v(in) VAL=0.6 RISE=1 TARG v(out) VAL=0.6 RISE=1\n"
            "meas tran final_out FIND v(out) AT=4e-09\nmeas tran q1 INTEG i(vdd1) FROM=1e-09 TO=3e-09\n"
            f"meas tran ib1 AVG v(out) FROM=5e-10 TO=1.5e-09\n{extra}echo \"SPCORNER DECK END\"\n.endc\n.end\n")
    return rc_deck("rc_step.sp", name=f"rc/{name}", text=text)


def test_shape_keeps_loads_in_the_circuit_and_sources_out():
    one, two = shape_of(rc_form("a", 1e-9).text), shape_of(rc_form("b", 1.3e-9).text)
    assert one.key == two.key and one.sources != two.sources
    assert shape_of(rc_form("c", 1e-9, load="20f").text).key != one.key
    assert one.setup == ("set num_threads=1", "option reltol=1e-4 abstol=1e-13 chgtol=1e-17")


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("echo \"SPCORNER", "let x = 1\necho \"SPCORNER"),
    lambda text: text.replace("pwl(0 0\n+ 1e-09 0\n+ 1.1e-09 1.2\n+ )", "dc 0"),
    lambda text: text.replace("* rc a\n", "rc a\n"),
    lambda text: text.replace(".endc\n.end\n", ".endc\n"),
], ids=["other command", "no pwl", "no title", "no end"])
def test_deck_of_another_form_runs_alone(edit):
    text = rc_form("a", 1e-9).text
    assert shape_of(text) is not None
    assert shape_of(edit(text)) is None


@pytest.mark.parametrize("marks", [[0, 1], [0, 2, 1], [1, 0, 2]], ids=["missing", "swapped", "first two swapped"])
def test_batch_output_needs_every_mark_in_order(marks):
    output = "".join(f"part {n}\n{RUN_MARK} {n}\n" for n in marks)
    assert batch_parts(output, 3) is None
    assert batch_parts("a\nb\n".join(f"{RUN_MARK} {n}\n" for n in range(3)) + "tail\n", 3) is not None


def test_batch_gives_the_values_of_each_deck_alone(kit, tmp_path):
    decks = [rc_form(f"s{n}", 1e-9 + n * 1e-10, load) for n, load in enumerate(["10f", "10f", "30f", "10f", "30f"])]
    alone = Runner(kit, tmp_path / "alone")
    expected = [alone.run(deck) for deck in decks]
    batched = Runner(kit, tmp_path / "batched", jobs=1)
    found = batched.map(decks)
    assert [(r.deck, r.status, r.values) for r in found] == [(r.deck, r.status, r.values) for r in expected]
    assert batched.simulated == len(decks) and batched.fallbacks == 0
    assert len({r.values["ib1"] for r in found}) == len(decks)   # the sources' points and the loads did move
    assert [r.values for r in batched.map(decks)] == [r.values for r in found] and batched.cached == len(decks)


def test_cell_decks_in_a_batch_print_what_they_print_alone(kit, tmp_path):
    from spcorner.char import make_setup, cell_groups
    setup = make_setup("sg13g2_slgcp_1", "tt_1p20V_25C")
    group = next(group for group in cell_groups(setup) if group.name == "setup_GATE")
    trial = group.tables[0].trials[0]
    decks = [group.build(trial, group.slews(point), separation, "t")
             for point in group.points[:2] for separation in (-0.2, 0.02, 0.3)]
    assert len({shape_of(deck.text).key for deck in decks}) == 1
    alone = Runner(kit, tmp_path / "alone")
    expected = [alone.run(deck).values for deck in decks]
    batched = Runner(kit, tmp_path / "batched", jobs=1)
    found = batched.map(decks)
    assert [result.values for result in found] == expected and batched.fallbacks == 0
    assert {result.status for result in found} == {MEASURED, NO_TRANSITION}   # failed measures stay in the batch


def test_batch_with_a_failing_run_runs_each_deck_alone(kit, tmp_path):
    bad = rc_form("bad", 1.2e-9, extra="meas tran lost FIND v(nowhere) AT=4e-09\n")
    decks = [rc_form("s0", 1e-9), bad, rc_form("s2", 1.4e-9)]
    runner = Runner(kit, tmp_path / "build", jobs=1)
    found = runner.map(decks, keep_going=True)
    assert [r.status for r in (found[0], found[2])] == [MEASURED, MEASURED]
    assert isinstance(found[1], RunFailed) and found[1].deck == runner.failed / "rc" / "bad" / "deck.sp"
    assert runner.simulated == 2
    assert "no such vector" in (runner.failed / "rc" / "bad" / "deck.log").read_text()
    with pytest.raises(RunFailed, match="nowhere"):
        Runner(kit, tmp_path / "other", jobs=1).map(decks)


@pytest.mark.parametrize("count, jobs, sizes", [
    (16, 2, [8, 8]), (17, 2, [5, 4, 4, 4]), (20, 2, [5, 5, 5, 5]), (3, 2, [2, 1]), (1, 2, [1]), (9, 1, [5, 4]),
    (9, 4, [3, 2, 2, 2]),
], ids=["at the limit", "just past it", "twenty", "fewer than two a worker", "one", "one worker", "four workers"])
def test_batches_are_a_whole_number_a_worker_within_the_limit(kit, tmp_path, monkeypatch, count, jobs, sizes):
    seen = []
    monkeypatch.setattr(Runner, "run_batch", lambda self, decks, shapes: seen.append(len(decks)) or
                        [Result(deck.name, MEASURED, {}) for deck in decks])
    monkeypatch.setattr(Runner, "run", lambda self, deck: seen.append(1) or Result(deck.name, MEASURED, {}))
    Runner(kit, tmp_path / "build", jobs=jobs).map([rc_form(f"s{n}", 1e-9 + n * 1e-11) for n in range(count)])
    assert sorted(seen, reverse=True) == sizes
    assert BATCH_LIMIT == 8


def test_a_source_set_back_by_a_later_deck_is_set_again(kit, tmp_path):
    # A, B, A: the third deck's points are those of the netlist again, and differ from the ones in effect
    decks = [rc_form("a", 1e-9), rc_form("b", 1.6e-9), rc_form("a2", 1e-9)]
    batched = Runner(kit, tmp_path / "batched", jobs=1)
    found = batched.map(decks)
    assert batched.fallbacks == 0
    assert found[2].values == found[0].values != found[1].values
    assert "alter @vin[pwl]" in batch_text(decks, [shape_of(deck.text) for deck in decks]).split("SPCORNER BATCH RUN 1")[1]


def test_points_set_by_alter_are_the_netlist_points(kit, tmp_path):
    # every number form the deck writer prints, read by the netlist and by alter, printed to 17 digits
    import random
    draw = random.Random(7)
    numbers = sorted({float(f"{draw.uniform(1e-12, 1e-6):.{digits}g}") for digits in (4, 5, 6, 7) for _ in range(60)})
    points = " ".join(f"{t:.7g} {v}" for t, v in zip(numbers, [0, 1.2] * len(numbers)))
    deck = (f"* points\nvin in 0 pwl({points})\nr1 in 0 1k\n.control\nset num_threads=1\nset numdgt=17\nop\n"
            f"print @vin[pwl]\nalter @vin[pwl] = [ {points} ]\nprint @vin[pwl]\n.endc\n.end\n")
    folder = tmp_path / "run"
    kit.stage(folder)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(), capture_output=True, text=True)
    printed = done.stdout.split("@vin[pwl] = ")
    assert len(printed) == 3 and len(numbers) > 200
    assert printed[1].split()[:2 * len(numbers)] == printed[2].split()[:2 * len(numbers)]


def test_failed_measures_on_stderr_are_matched_by_name_and_count():
    stdout = " meas tran delay_q trig v(clk) val=0.6 failed!\nSPCORNER BATCH RUN 0\n"
    assert stderr_fits("Note: gmin\n\nError: measure  delay_q  trig(TRIG) : out of interval\n", stdout)
    assert not stderr_fits("Error: measure  delay_q  trig\nError: measure  delay_q  trig\n", stdout)
    assert not stderr_fits("Error: measure  slew_q  trig\n", stdout)
    assert not stderr_fits("Error: no such vector as v(nowhere).\n", stdout)
    assert not stderr_fits("Warning: something\n", stdout)


def test_a_netlist_card_that_acts_on_every_run_keeps_the_deck_alone():
    text = rc_form("a", 1e-9).text
    assert shape_of(text.replace("r1 in out 1k\n", "r1 in out 1k\n.meas tran x FIND v(out) AT=1n\n")) is None
    assert shape_of(text.replace("r1 in out 1k\n", "r1 in out 1k\n.save v(out)\n")) is None
