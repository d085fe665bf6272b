import atexit
import hashlib
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .kit import Kit, digest, ngspice_version

RAIL_SHARE = 0.10
MEASURED = "measured"
NO_TRANSITION = "no transition"
SENTINEL = "SPCORNER DECK END"
CACHE_FORMAT = "2"      # entries carry a digest of their own content

VALUE_RE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:targ=|from=|at=|$)")
FAILED_RE = re.compile(r"^\s*meas\s+\w+\s+(\S+)\s.*failed!\s*$", re.I)
MEAS_ERROR_RE = re.compile(r"^\s*Error:\s*measure\s+(\S+)\s", re.I)
ABORT_RE = re.compile(r"timestep too small|aborted|singular matrix|no such vector|unknown (model|subckt|device)|"
                      r"could ?n[o']t be loaded|error opening|fatal|segmentation", re.I)


# ngspice 45 can stop a transient with "Timestep too small" at its very stop time, the last step cut to
# 1e-21 s or so, while every point before it is computed (a sg13g2_dllrq_1 hold deck at tt_0p50V_25C:
# the same deck stopped 1 ppm later runs to its end with every measurement the same to the last digit)
FINAL_STEP_RE = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)
TRAN_RE = re.compile(r"^(tran \S+ )(\S+)(.*)$", re.M)
FINAL_SHARE = 1e-6      # how close to the stop time an abort counts as one at the stop time, and how much later
                        # the deck then stops


def stopped_later(text: str, output: str) -> str | None:
    """The deck stopped FINAL_SHARE later, where its one transient stopped with too small a time step at
    its stop time; else None."""
    found = FINAL_STEP_RE.search(output)
    trans = TRAN_RE.findall(text)
    if not found or len(trans) != 1:
        return None
    stop = float(trans[0][1])
    if abs(float(found.group(1)) - stop) > FINAL_SHARE * stop:
        return None
    return TRAN_RE.sub(lambda match: f"{match.group(1)}{stop * (1 + FINAL_SHARE):.9g}{match.group(3)}", text)


class RunFailed(RuntimeError):
    def __init__(self, deck: Path, message: str):
        super().__init__(f"{deck}: {message}")
        self.deck = deck


class Interrupted(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    measure: str
    level: str            # "high" or "low"


@dataclass
class Deck:
    name: str             # unique within a run, e.g. clk/s2_l5
    text: str
    measures: list[str]
    vdd: float
    prime: list[Check] = field(default_factory=list)
    final: list[Check] = field(default_factory=list)
    info: dict = field(default_factory=dict)


@dataclass
class Result:
    deck: str
    status: str
    values: dict
    reason: str = ""
    cached: bool = False

    @property
    def measured(self) -> bool:
        return self.status == MEASURED


def at_rail(value: float, level: str, vdd: float) -> bool:
    if level == "high":
        return value >= (1.0 - RAIL_SHARE) * vdd
    if level == "low":
        return value <= RAIL_SHARE * vdd
    raise ValueError(f"unknown level {level!r}")


def read_values(deck: Deck, path: Path, returncode: int, output: str) -> dict:
    """Every named measurement of a finished run, None where ngspice reported it failed."""
    if returncode != 0:
        cause = [line.strip() for line in output.splitlines() if re.search(r"error|unknown|abort", line, re.I)]
        raise RunFailed(path, f"ngspice exited with {returncode}: " + (" | ".join(cause[:3]) or last_lines(output)))
    abort = ABORT_RE.search(output)
    if abort:
        line = next(l for l in output.splitlines() if ABORT_RE.search(l))
        raise RunFailed(path, f"ngspice reported: {line.strip()}")
    if SENTINEL not in output:
        raise RunFailed(path, f"the deck did not reach its end line: {last_lines(output)}")

    values, failed = {}, set()
    wanted = {name.lower() for name in deck.measures}
    for line in output.splitlines():
        match = VALUE_RE.match(line)
        if match and match.group(1).lower() in wanted:
            values[match.group(1).lower()] = float(match.group(2))
            continue
        match = FAILED_RE.match(line) or MEAS_ERROR_RE.match(line)
        if match:
            failed.add(match.group(1).lower())
        elif line.lstrip().lower().startswith("error"):
            if not re.match(r"^\s*Error:\s*&\w+: no such variable", line):
                raise RunFailed(path, f"unexpected error line: {line.strip()}")

    result = {}
    for name in deck.measures:
        key = name.lower()
        if key in values:
            result[name] = values[key]
        elif key in failed:
            result[name] = None
        else:
            raise RunFailed(path, f"measurement {name} was neither printed nor reported as failed")
    return result


def classify(deck: Deck, path: Path, result: dict) -> Result:
    """Measured, no transition, or a raised failure when the primed state was not reached."""
    for check in deck.prime:
        value = result[check.measure]
        if value is None or not at_rail(value, check.level, deck.vdd):
            raise RunFailed(path, f"priming failed: {check.measure} = {value} is not {check.level}")
    for check in deck.final:
        value = result[check.measure]
        if value is None or not at_rail(value, check.level, deck.vdd):
            return Result(deck.name, NO_TRANSITION, result, f"{check.measure} = {value} is not {check.level}")
    missing = [name for name, value in result.items() if value is None]
    if missing:
        return Result(deck.name, NO_TRANSITION, result, "no crossing for " + ", ".join(missing))
    return Result(deck.name, MEASURED, result)


def parse_output(deck: Deck, path: Path, returncode: int, output: str) -> Result:
    """Sort a finished ngspice run into measured, no transition, or a raised run failure."""
    return classify(deck, path, read_values(deck, path, returncode, output))


def last_lines(text: str, count: int = 3) -> str:
    lines = [line for line in text.strip().splitlines() if line.strip()]
    return " | ".join(lines[-count:])


def require_single_thread(deck: Deck) -> None:
    control = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", deck.text, re.M | re.S | re.I)
    if not control or not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", control.group(1), re.M):
        raise ValueError(f"deck {deck.name} has no 'set num_threads=1' in its control block")


def entry_digest(key: str, content: dict) -> str:
    return hashlib.sha256((key + "\n" + json.dumps(content, sort_keys=True)).encode()).hexdigest()


def children_cpu() -> float:
    """CPU seconds of every ngspice this process has run and waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# BATCHES
# Loading the kit's models and expanding the netlist costs 0.3 to 0.45 CPU s of a deck of 0.8 to 4 CPU s
# (ngspice's own rusage of sg13g2_dfrbp_2 and sg13g2_sdfbbp_1 decks at tt_1p20V_25C). A batch is one
# ngspice run of several decks whose texts differ only in the title, the points of their PWL sources
# and their tran, meas and echo lines: the first deck's circuit is loaded once, and each later deck
# sets its sources' points by `alter` in the same control block and runs its own tran and meas lines.
# Inside a deck's control block `alter` reads a source's points as the netlist does, and meas reads its
# times as the deck alone does. Two things would not give the same values, so a batch has neither: a
# capacitor's value set by `alter` lands one unit in the last place from the netlist's (1.8e-13 is read
# as 1.7999999999999999e-13 in the netlist and 1.8000000000000002e-13 by alter), which moved a clock
# deck's energy in the sixth digit, so loads stay part of the circuit; and meas lines typed into an
# interactive ngspice read their times differently from a control block, so batches are decks run with
# -b. tests/test_sim.py runs decks alone and in a batch and asks for the same values. A batch whose run
# fails in any way runs each of its decks again alone, so that every failure is filed from a deck of
# its own.
BATCH_LIMIT = 8        # decks a batch at most
PWL_RE = re.compile(r"^(v\S+) (\S+) 0 pwl\((.*?)\+ \)$", re.M | re.S)
DECK_RE = re.compile(r"\A(\*[^\n]*)\n(.*?)^\.control\n(.*?)^\.endc\n\.end\n?\Z", re.M | re.S)
SETUP_COMMAND_RE = re.compile(r"^(set num_threads=1|option [^;]*)$")
RUN_COMMAND_RE = re.compile(r"^(tran|meas tran|echo) [^;]*$")
RUN_MARK = "SPCORNER BATCH RUN"
# cards that would act on every run of a batch, not on the first deck's alone
NETLIST_COMMAND_RE = re.compile(r"^\s*\.(meas|measure|tran|save|print|plot|op|dc|ac|four|ic|nodeset|options?|control)\b",
                                re.M | re.I)


@dataclass(frozen=True)
class Shape:
    """A deck cut into the circuit a batch loads once and what one run of it sets."""
    key: str                # the netlist without title and PWL points, and the setup lines
    setup: tuple            # set and option lines, once after the circuit is loaded
    sources: tuple          # (source, its PWL points) each
    commands: tuple         # tran, meas and echo lines of one run


def shape_of(text: str) -> Shape | None:
    """The deck cut for a batch, or None for a deck of another form, which runs alone."""
    match = DECK_RE.match(text)
    if not match:
        return None
    netlist, control = match.group(2), match.group(3)
    if NETLIST_COMMAND_RE.search(netlist):
        return None
    lines = [line.strip() for line in control.splitlines() if line.strip()]
    setup = tuple(line for line in lines if SETUP_COMMAND_RE.match(line))
    commands = tuple(line for line in lines if RUN_COMMAND_RE.match(line))
    if len(setup) + len(commands) != len(lines) or not setup or not commands or RUN_MARK in control:
        return None
    sources = tuple((found.group(1), " ".join(found.group(3).replace("\n+", " ").split()))
                    for found in PWL_RE.finditer(netlist))
    circuit = PWL_RE.sub(lambda found: f"{found.group(1)} {found.group(2)} 0 pwl(", netlist)
    if not sources or circuit.lower().count("pwl(") != len(sources):
        return None
    return Shape(circuit + "\n".join(setup), setup, sources, commands)


def batch_text(decks: list, shapes: list) -> str:
    """One deck that runs the first deck's circuit once for each deck, with a mark after each run."""
    first = decks[0].text
    lines = [first[:first.index("\n.control\n") + 1] + ".control", *shapes[0].setup]
    loaded = dict(shapes[0].sources)
    for number, shape in enumerate(shapes):
        for name, points in shape.sources:
            if loaded.get(name) != points:
                lines.append(f"alter @{name}[pwl] = [ {points} ]")
                loaded[name] = points
        lines += [*shape.commands, f'echo "{RUN_MARK} {number}"']
    return "\n".join(lines) + "\n.endc\n.end\n"


def stderr_fits(stderr: str, stdout: str) -> bool:
    """Whether a batch's stderr holds only what good runs print there. stderr is not in step with stdout,
    so it cannot be split by run: besides blank and Note lines it may hold only "Error: measure NAME"
    lines, as many for each name as stdout reports that measure failed."""
    errors, failed = {}, {}
    for line in stderr.splitlines():
        if not line.strip() or line.startswith("Note:"):
            continue
        match = MEAS_ERROR_RE.match(line)
        if not match:
            return False
        errors[match.group(1).lower()] = errors.get(match.group(1).lower(), 0) + 1
    for line in stdout.splitlines():
        match = FAILED_RE.match(line)
        if match:
            failed[match.group(1).lower()] = failed.get(match.group(1).lower(), 0) + 1
    return all(failed.get(name, 0) == count for name, count in errors.items())


def batch_parts(output: str, count: int) -> list[str] | None:
    """Each run's share of a batch's output, or None when a run's mark is missing."""
    parts = re.split(rf"^{RUN_MARK} (\d+)\s*$", output, flags=re.M)
    if len(parts) != 2 * count + 1 or [int(mark) for mark in parts[1::2]] != list(range(count)):
        return None
    return parts[0:-1:2]


def remove_runs(runs: Path):
    shutil.rmtree(runs, ignore_errors=True)
    # Another process may still hold its own folder in build/run, so only an empty one goes.
    try:
        runs.parent.rmdir()
    except OSError:
        pass


class Runner:
    """Runs decks in a pool of workers, one run folder each, with a content cache."""

    def __init__(self, kit: Kit, build: Path, jobs: int = 1, timeout: int = 3600, failed: Path | None = None):
        self.kit = kit
        self.build = Path(build)
        self.jobs = max(1, int(jobs))
        self.timeout = timeout
        self.cache = self.build / "cache"
        self.runs = self.build / "run" / str(os.getpid())
        self.failed = Path(failed) if failed else self.build / "failed"
        self._local = threading.local()
        self._next = 0
        self._lock = threading.Lock()
        self._processes = set()
        self.stopping = threading.Event()
        self.environment_key = self._environment_key()
        self.simulated = 0
        self.cached = 0
        self.fallbacks = 0      # batches whose decks ran again alone
        self.stopped_later = 0  # decks run again stopping later, their transient stopped at its stop time
        atexit.register(remove_runs, self.runs)

    def _environment_key(self) -> str:
        files = [self.kit.netlist, self.kit.spiceinit] + self.kit.model_files() + self.kit.osdi()
        return digest(files) + ngspice_version()

    def key(self, deck: Deck) -> str:
        text = f"{CACHE_FORMAT}\n{self.environment_key}\n{deck.text}"
        return hashlib.sha256(text.encode()).hexdigest()

    def _folder(self) -> Path:
        folder = getattr(self._local, "folder", None)
        if folder is None:
            with self._lock:
                folder = self.runs / f"worker{self._next}"
                self._next += 1
            self._local.folder = folder
        return folder

    def _read_entry(self, path: Path, key: str) -> dict | None:
        """The cached values, or None after a line on stderr when the entry is damaged."""
        try:
            entry = json.loads(path.read_text())
            content = {"deck": entry["deck"], "values": entry["values"]}
            if entry["digest"] == entry_digest(key, content) and isinstance(content["values"], dict):
                return content["values"]
            problem = "does not match its digest"
        except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError):
            problem = "cannot be parsed"
        print(f"spcorner: cache entry {path} {problem}; simulating the deck again", file=sys.stderr)
        return None

    def _cached(self, deck: Deck) -> tuple[Result | None, str, Path]:
        """The deck's result from the cache, or None, with its key and entry path."""
        require_single_thread(deck)
        key = self.key(deck)
        cached = self.cache / key[:2] / f"{key}.json"
        values = self._read_entry(cached, key) if cached.exists() else None
        if values is None:
            return None, key, cached
        # the checks are applied again, so a change of rule never reuses an old verdict
        result = classify(deck, cached, values)
        result.cached = True
        with self._lock:
            self.cached += 1
        return result, key, cached

    def _ngspice(self, folder: Path, name: str) -> tuple[int, str, str]:
        """Run ngspice in batch mode on folder/name; returns its exit code, stdout and stderr."""
        # Start and register under the lock, so that stop() sees every process started before it.
        with self._lock:
            if self.stopping.is_set():
                raise Interrupted(f"{folder / name} was not started")
            process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, env=self.kit.environment(),
                                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            self._processes.add(process)
        try:
            stdout, stderr = process.communicate(timeout=self.timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.communicate()
            raise TimeoutError(f"ngspice did not finish within {self.timeout} s") from None
        except BaseException:
            process.kill()
            process.wait()
            raise
        finally:
            with self._lock:
                self._processes.discard(process)
        # A run cut short by an interrupt is neither a result nor a failure. From a terminal, SIGINT
        # can reach ngspice before this process has seen it, so its own exit by SIGINT counts too.
        if self.stopping.is_set() or process.returncode == -signal.SIGINT:
            raise Interrupted(f"{folder / name}: ngspice was stopped by an interrupt")
        return process.returncode, stdout, stderr

    def _fresh_folder(self) -> Path:
        folder = self._folder()
        if folder.exists():
            shutil.rmtree(folder)
        self.kit.stage(folder)
        return folder

    def run(self, deck: Deck) -> Result:
        result, key, cached = self._cached(deck)
        if result is not None:
            return result
        text = deck.text
        for attempt in range(2):
            folder = self._fresh_folder()
            path = folder / "deck.sp"
            path.write_text(text)
            try:
                returncode, stdout, stderr = self._ngspice(folder, path.name)
            except TimeoutError as error:
                raise self._keep(deck, folder, str(error)) from None
            output = stdout + "\n" + stderr
            (folder / "deck.log").write_text(output)
            try:
                values = read_values(deck, path, returncode, output)
                result = classify(deck, path, values)
                break
            except RunFailed as error:
                # a transient stopped at its stop time runs once more, stopping a little later
                later = stopped_later(text, output) if attempt == 0 else None
                if later is None:
                    raise self._keep(deck, folder, str(error).split(": ", 1)[1]) from None
                text = later
                with self._lock:
                    self.stopped_later += 1
        self._store(cached, key, deck, values)
        return result

    def _store(self, cached: Path, key: str, deck: Deck, values: dict) -> None:
        with self._lock:
            self.simulated += 1
        content = {"deck": deck.name, "values": values}
        cached.parent.mkdir(parents=True, exist_ok=True)
        temporary = cached.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        temporary.write_text(json.dumps(dict(content, digest=entry_digest(key, content))))
        temporary.replace(cached)

    def run_batch(self, decks: list[Deck], shapes: list[Shape]) -> list[Result] | None:
        """The results of decks of one circuit run in one ngspice, or None when any run of it fails,
        so that each deck runs again alone."""
        entries = [self._cached(deck) for deck in decks]
        if any(result is not None for result, _, _ in entries):
            return None
        folder = self._fresh_folder()
        path = folder / "batch.sp"
        path.write_text(batch_text(decks, shapes))
        try:
            returncode, stdout, stderr = self._ngspice(folder, path.name)
        except TimeoutError:
            return None
        parts = batch_parts(stdout, len(decks)) if returncode == 0 else None
        if parts is None or not stderr_fits(stderr, stdout):
            with self._lock:
                self.fallbacks += 1
            return None
        found = []
        try:
            for deck, part in zip(decks, parts):
                values = read_values(deck, path, returncode, part)
                found.append((classify(deck, path, values), values))
        except RunFailed:
            with self._lock:
                self.fallbacks += 1
            return None
        for (_, key, cached), deck, (_, values) in zip(entries, decks, found):
            self._store(cached, key, deck, values)
        return [result for result, _ in found]

    def _keep(self, deck: Deck, folder: Path, message: str) -> RunFailed:
        keep = self.failed / deck.name
        if keep.exists():
            shutil.rmtree(keep)
        keep.parent.mkdir(parents=True, exist_ok=True)
        shutil.copytree(folder, keep)
        return RunFailed(keep / "deck.sp", message)

    def stop(self) -> None:
        """Stop every running ngspice; runs cut short are neither cached nor filed as failed."""
        with self._lock:
            self.stopping.set()
            for process in self._processes:
                process.kill()

    def map(self, decks: list[Deck], progress=None, keep_going: bool = False) -> list:
        """Results in deck order; progress, when given, has expect(count) and is called with each result.

        Decks of one circuit that the cache does not hold run in batches (see BATCHES above). With
        keep_going, a deck that fails gives its RunFailed in its place instead of stopping the rest."""
        if progress:
            progress.expect(len(decks))
        results = [None] * len(decks)
        groups = {}
        for number, deck in enumerate(decks):
            found, _, _ = self._cached(deck)
            if found is not None:
                results[number] = found
                continue
            shape = shape_of(deck.text)
            groups.setdefault(shape.key if shape else number, []).append((number, shape))
        work = []
        for members in groups.values():
            # a whole number of batches a worker, each of at most BATCH_LIMIT decks, sizes within one
            count = min(len(members), self.jobs * -(-len(members) // (self.jobs * BATCH_LIMIT)))
            size, larger = divmod(len(members), count)
            start = 0
            for number in range(count):
                end = start + size + (number < larger)
                work.append(members[start:end])
                start = end

        def attempt(deck):
            try:
                return self.run(deck)
            except RunFailed as error:
                if keep_going:
                    return error
                raise

        def do(members):
            numbers = [number for number, _ in members]
            if len(members) > 1:
                found = self.run_batch([decks[n] for n in numbers], [shape for _, shape in members])
                if found is not None:
                    return numbers, found
            return numbers, [attempt(decks[n]) for n in numbers]

        def report(numbers, found):
            for number, result in zip(numbers, found):
                results[number] = result
                if progress:
                    progress(result)

        if progress:
            for result in results:
                if result is not None:
                    progress(result)
        if self.jobs == 1:
            try:
                for members in work:
                    report(*do(members))
            except (KeyboardInterrupt, Interrupted):
                self.stop()
                raise
            return results

        pool = ThreadPoolExecutor(max_workers=self.jobs)
        futures = [pool.submit(do, members) for members in work]
        try:
            for future in futures:
                report(*future.result())
        except BaseException as error:
            if isinstance(error, (KeyboardInterrupt, Interrupted)):
                self.stop()
            pool.shutdown(wait=True, cancel_futures=True)
            raise
        pool.shutdown()
        return results
