import atexit
import hashlib
import json
import os
import re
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

    def run(self, deck: Deck) -> Result:
        require_single_thread(deck)
        key = self.key(deck)
        cached = self.cache / key[:2] / f"{key}.json"
        values = self._read_entry(cached, key) if cached.exists() else None
        if values is not None:
            # the checks are applied again, so a change of rule never reuses an old verdict
            result = classify(deck, cached, values)
            result.cached = True
            with self._lock:
                self.cached += 1
            return result

        folder = self._folder()
        if folder.exists():
            shutil.rmtree(folder)
        self.kit.stage(folder)
        path = folder / "deck.sp"
        path.write_text(deck.text)
        # Start and register under the lock, so that stop() sees every process started before it.
        with self._lock:
            if self.stopping.is_set():
                raise Interrupted(f"{deck.name} was not started")
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=self.kit.environment(),
                                       stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            self._processes.add(process)
        try:
            stdout, stderr = process.communicate(timeout=self.timeout)
        except subprocess.TimeoutExpired:
            process.kill()
            process.communicate()
            raise self._keep(deck, folder, f"ngspice did not finish within {self.timeout} s") from None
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
            raise Interrupted(f"{deck.name}: ngspice was stopped by an interrupt")
        (folder / "deck.log").write_text(stdout + stderr)
        try:
            values = read_values(deck, path, process.returncode, stdout + "\n" + stderr)
            result = classify(deck, path, values)
        except RunFailed as error:
            raise self._keep(deck, folder, str(error).split(": ", 1)[1]) from None
        with self._lock:
            self.simulated += 1
        content = {"deck": deck.name, "values": values}
        cached.parent.mkdir(parents=True, exist_ok=True)
        temporary = cached.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        temporary.write_text(json.dumps(dict(content, digest=entry_digest(key, content))))
        temporary.replace(cached)
        return result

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

    def map(self, decks: list[Deck], progress=None) -> list[Result]:
        """Results in deck order; progress, when given, has expect(count) and is called with each result."""
        if progress:
            progress.expect(len(decks))
        results = []
        if self.jobs == 1:
            try:
                for deck in decks:
                    results.append(self.run(deck))
                    if progress:
                        progress(results[-1])
            except (KeyboardInterrupt, Interrupted):
                self.stop()
                raise
            return results

        pool = ThreadPoolExecutor(max_workers=self.jobs)
        futures = [pool.submit(self.run, deck) for deck in decks]
        try:
            for future in futures:
                results.append(future.result())
                if progress:
                    progress(results[-1])
        except BaseException as error:
            if isinstance(error, (KeyboardInterrupt, Interrupted)):
                self.stop()
            pool.shutdown(wait=True, cancel_futures=True)
            raise
        pool.shutdown()
        return results
