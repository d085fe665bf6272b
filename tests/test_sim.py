import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from spcorner.kit import KIT, STDCELL, Kit, open_kit
from spcorner.sim import MEASURED, NO_TRANSITION, Check, Deck, Runner, RunFailed, parse_output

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
