import functools
import re
import statistics
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from .grid import CharError
from .groups import SingleGroup
from .logic import Expression, assignments
from .sequential import FlipFlop
from .sim import RAIL_SHARE
from .table import interpolate, linear
from .testbench import Measures, Sequence, render

# FAILURE CRITERIA
PUSH_OUT = 1.10             # delay at the trial over delay at a relaxed separation or wide pulse
PROBE_SHARE = 0.10          # a probe edge's delay may be this share short of its settled value
GLITCH_SHARE = RAIL_SHARE   # share of the swing an output may move while it keeps its value
KEEP_UNITS = 8.0            # time units after the later checked edge over which a kept or settling output is
                            # judged, the related pin held (method note, How long a kept output is watched)
RESOLUTION_NS = 0.0004      # bisection ends within max(0.4 ps, 0.8 % of the value), at every corner
RESOLUTION_SHARE = 0.008
BRACKET_SHARE = 0.10        # the first bracket is the prior widened by 10 %
WIDENINGS = 8               # doublings of the bracket before a point fails
BISECTIONS = 40             # decks of one trial's bisection at most, widenings included
TAKEOVER_STEPS = 3          # resolutions above a trial's failing separation where its passing end is looked for
NEIGHBOUR_STEPS = 3         # resolutions either side of a solved neighbour moved by the nominal step
LEAST_WIDTH = 0.001         # time units (1 ps at tt 1.2 V) a widened bracket starts from at least, so that a
                            # value near zero at a slow corner is reached within WIDENINGS

NON_SEQUENTIAL = ("non_seq_setup_rising", "non_seq_hold_rising")

# Related-pin slews (ns at a delay scale of 1) added to a group's seven where a study found its table
# bending inside the last interval (design review G3)
EXTRA_RELATED_SLEWS = {("sg13g2_sdfbbp_1", "setup_SCD"): (1.8852,)}
# Both axes of the check groups that the check grid study made denser at a corner
CHECK_INDEX_FILE = Path(__file__).resolve().parent / "check_index.toml"
INDEX_MATCH = 1e-5          # share by which a committed index slew may differ from the group's and still be it
CHECK_PREFIXES = ("setup_", "hold_", "recovery_", "removal_", "non_seq_")
UNTIMED = ("keep", "settle")    # rules judged without a reference at a relaxed separation

HISTORIES = ("Recovery and removal are tried from two histories of the asserted state, its DC start and its entry by "
             "a toggle whose assertion is held one least pulse of the pin and a settling time before the earlier "
             "checked edge, and the worse is written. After the toggle a removal trial passes when every output "
             "ends the keep window within 10 % of its rail and, once in that band, neither leaves it nor crosses "
             "the threshold again.")
CRITERIA = (
    "Setup and recovery: a trial passes when every output reaches its new value and its delay from the "
    "related edge is at most 1.10 times its delay at a relaxed separation.",
    "Hold and removal: a trial passes when the stored value is kept and no output moves more than 10 % of "
    f"the swing over the keep window, {KEEP_UNITS:g} time units ({KEEP_UNITS:g} ns times the corner's delay "
    "scale) after the later edge ends with the related pin held. Hold is tried again with the outputs starting "
    "opposite to the captured value, which they must reach within 1.10 times the relaxed delay.",
    "Minimum pulse width: a pulse passes when it has its full effect with a delay at most 1.10 times that of "
    "a wide pulse.",
    HISTORIES,
    "Each check is the passing end of a bisection on the separation (or width) between input threshold "
    "crossings, resolved to max(0.4 ps, 0.8 % of the value). A separation passes when every trial of the "
    "table passes: every side state, and for hold both starting states. Outputs carry the smallest table load.",
)

NON_SEQUENTIAL_NOTES = (
    "Non-sequential setup and hold: both asynchronous pins start asserted and are released in turn, with the "
    "clock low and high as trials. A trial passes when every output ends the keep window as the pin released "
    "last sets it, within 10 % of its rail, and once in that band neither leaves it nor crosses the threshold "
    "again.",
    "Where the data would change the outputs, a probe trial follows the releases with the earliest clock rise "
    "that the recovery tables allow (a clock high at the releases falls as the later one crosses and stays low "
    "for its least low pulse). It passes when every output takes the data with a delay from the probe edge at "
    "most 1.10 times its value at a relaxed separation and at least 0.90 times its settled value, which a probe "
    "edge long after the releases gives.",
    "The clock stays still through the releases. A clock fall close to the later release, with the clock then "
    "held low, needs a longer non-sequential setup than these trials give and moves the hold by 1.8 ps at most.",
    "OpenSTA checks a non-sequential table, and the minimum pulse width of an asynchronous pin, only where the "
    "related pin carries a clock; declare one on it (create_clock) to have them judged.",
)


def notes(cell: dict) -> tuple:
    """Criteria a cell needs in its header beyond CRITERIA."""
    if any(arc.get("timing_type") in NON_SEQUENTIAL for arc in cell.get("arc", [])):
        return NON_SEQUENTIAL_NOTES
    return ()


# BISECTION

def resolution(value: float) -> float:
    return max(RESOLUTION_NS, RESOLUTION_SHARE * abs(value))


class BracketError(CharError):
    pass


@dataclass(frozen=True)
class Bracket:
    """A first bracket taken from what is known: low is expected to fail and high to pass (ns)."""
    low: float
    high: float

    def __post_init__(self):
        if not self.high > self.low:
            raise ValueError(f"a bracket from {self.low:.6g} to {self.high:.6g} ns is empty")

    @classmethod
    def around(cls, prior: float, steps: int) -> "Bracket":
        """steps resolutions either side of prior."""
        half = steps * resolution(prior)
        return cls(prior - half, prior + half)

    @classmethod
    def below(cls, committed: float) -> "Bracket":
        """A committed value, which passed the same criterion, and one resolution less."""
        return cls(committed - resolution(committed), committed)


def first_bracket(prior, floor: float | None) -> tuple[float, float]:
    """The ends of the first bracket: a Bracket as it is, a bare value widened by max(10 %, 4 resolutions)."""
    if isinstance(prior, Bracket):
        low, high = prior.low, prior.high
    else:
        half = max(BRACKET_SHARE * abs(prior), 4 * resolution(prior))
        low, high = prior - half, prior + half
    if floor is not None and low <= floor:
        high = max(high, floor + 2 * resolution(floor))
        low = floor + 0.5 * (high - floor)
    return low, high


def lower_end(low: float, width: float, floor: float | None, widenings: int, decks: int) -> tuple[float, float, int]:
    """The next low end of a bracket whose low end passed, the next width and the widenings so far: width
    lower, the width doubling; next to the floor, which fails without simulation, half way down to it, a
    bisection step counted with the decks and not a widening. Raises where either count is spent."""
    clamped = floor is not None and low - width <= floor
    if not clamped and widenings == WIDENINGS:
        raise BracketError(f"no fail down to {low:.6g} ns after {WIDENINGS} widenings")
    if decks >= BISECTIONS:
        raise BracketError(f"no fail down to {low:.6g} ns within {BISECTIONS} decks")
    return floor + 0.5 * (low - floor) if clamped else low - width, 2 * width, widenings + (not clamped)


def between(low: float, high: float, low_passes: bool | None, high_passes: bool | None,
            floor: float | None = None, least: float = 0.0):
    """Bisect one trial between low and high; yields separations and is sent their verdicts.

    An end whose verdict is None is simulated first. A trial passes at and above its threshold. An end on
    the wrong side moves the bracket and doubles it, from at least least ns wide, at most WIDENINGS times;
    a pass below a fail raises. floor is a separation known to fail without simulation (a zero-width
    pulse). Returns the passing end, within max(0.4 ps, 0.8 %) of the failing one.
    """
    ask = [separation for separation, known in ((low, low_passes), (high, high_passes)) if known is None]
    decks = len(ask)
    if ask:
        verdicts = iter((yield ask))
        low_passes = next(verdicts) if low_passes is None else low_passes
        high_passes = next(verdicts) if high_passes is None else high_passes
    width = max(high - low, least)
    for widening in range(WIDENINGS + 1):
        if high_passes:
            break
        if widening == WIDENINGS:
            raise BracketError(f"no pass up to {high:.6g} ns after {WIDENINGS} widenings")
        if low_passes:
            raise BracketError(f"a pass at {low:.6g} ns lies below a fail at {high:.6g} ns")
        low, high, width = high, high + width, 2 * width
        (high_passes,) = yield [high]
        decks += 1
    widenings = 0
    while low_passes:
        high = low
        low, width, widenings = lower_end(low, width, floor, widenings, decks)
        (low_passes,) = yield [low]
        decks += 1
    while high - low > resolution(high) * (1 + 1e-9):     # the tolerance keeps a committed bracket whole
        if decks >= BISECTIONS:
            raise BracketError(f"not resolved within {BISECTIONS} decks ({low:.6g} to {high:.6g} ns)")
        middle = 0.5 * (low + high)
        (passes,) = yield [middle]
        decks += 1
        if passes:
            high = middle
        else:
            low = middle
    return high


def bisect(prior, floor: float | None = None):
    """One trial's search from a prior (a value or a Bracket); see between."""
    low, high = first_bracket(prior, floor)
    return (yield from between(low, high, None, None, floor))


def entry_search(prior, floor: float | None, order: list, least: float = 0.0):
    """Search for the least separation where every trial of an entry passes; yields requests of (trial,
    separation) and is sent their verdicts. Returns the passing end.

    The first trial of order leads: it runs at both ends of the first bracket, and where the bracket is
    already within the resolution (a committed value) every trial runs at its high end. A trial that fails
    at the high end takes the lead; where the lead passes at the low end, the others run there too, and
    the first that fails takes the lead; where all pass, every trial runs at each widened low end until
    one fails, and it takes the lead. The lead alone is bisected;
    then every trial not yet run at the found separation runs there, and the first that fails takes the
    lead above it (from the separation where it failed, or the nearest where it passed). A trial seen to
    pass below a separation where it fails stops the entry: the search takes a trial's verdict to be
    monotonic in the separation. So each trial leads at most once, and an entry without a change of lead
    costs its bisection plus one deck for each other trial. A value with no separation run above it, the
    bracket not a committed one, is checked by one run of the lead just beyond it.
    """
    seen = {}

    def ask(requests):
        verdicts = yield requests
        seen.update(zip(requests, verdicts))
        return verdicts

    def ends(trial):
        passed = [s for (k, s), ok in seen.items() if k == trial and ok]
        failed = [s for (k, s), ok in seen.items() if k == trial and not ok]
        if passed and failed and max(failed) >= min(passed):
            raise BracketError(f"trial {trial} passes at {min(passed):.6g} ns and fails at {max(failed):.6g} ns "
                               "above it: its verdict is not monotonic in the separation")
        if passed and failed:
            return max(failed), min(passed), False, True
        if failed:
            above = high if high > max(failed) else max(failed) + max(TAKEOVER_STEPS * resolution(max(failed)), least)
            return max(failed), above, False, None
        return min(passed) - max(high - low, least), min(passed), None, True

    def led(trial):
        search = between(*ends(trial), floor, least)
        try:
            separations = next(search)
        except StopIteration as stop:      # both ends known and within the resolution
            return stop.value
        while True:
            requests = [(trial, separation) for separation in separations]
            verdicts = yield from ask(requests)
            try:
                separations = search.send(verdicts)
            except StopIteration as stop:
                return stop.value

    def lowered(low, high):
        """Every trial passes at the low end, which moves down as a bisection widens, doubling, with every
        trial run at each new low end: the first to fail there leads, so that a trial whose own threshold
        lies far below the entry's (the keep trial of a hold) does not carry the widening alone."""
        width, widenings, decks = max(high - low, least), 0, 0
        while True:
            low, width, widenings = lower_end(low, width, floor, widenings, decks)
            decks += 1
            verdicts = yield from ask([(trial, low) for trial in order])
            failing = [trial for trial, passes in zip(order, verdicts) if not passes]
            if failing:
                return failing[0]

    low, high = first_bracket(prior, floor)
    lead = order[0]
    # a bracket already within the resolution (a committed value) is most likely the answer, so every
    # trial runs at its high end at once
    narrow = high - low <= resolution(high) * (1 + 1e-9)
    yield from ask([(lead, low)] + [(trial, high) for trial in (order if narrow else [lead])])
    failing = [trial for trial in order if seen.get((trial, high)) is False]
    if failing:
        lead = failing[0]
    elif seen[(lead, low)] and len(order) > 1:
        others = order[1:]
        verdicts = yield from ask([(trial, low) for trial in others])
        failing = [trial for trial, passes in zip(others, verdicts) if not passes]
        lead = failing[0] if failing else (yield from lowered(low, high))
    while True:
        value = yield from led(lead)
        unseen = [trial for trial in order if seen.get((trial, value)) is not True]
        verdicts = (yield from ask([(trial, value) for trial in unseen])) if unseen else []
        failing = [trial for trial, passes in zip(unseen, verdicts) if not passes]
        if not failing:
            # A value at the top of every separation run is the end of a bracket, with nothing run above
            # it (at tt_0p30V_25C a pulse entry came out as exactly its prior plus 10 %): the lead runs
            # once just beyond it, and a fail there stops the entry. A committed bracket's top is the
            # committed value, whose search ran this check where its own bracket was wide.
            if not narrow and value >= max(separation for _, separation in seen):
                yield from ask([(lead, value + resolution(value))])
                ends(lead)
            return value
        for trial in failing:
            ends(trial)      # raises where the trial passed below the value
        lead = failing[0]


def run_searches(plans: dict, prior_of, trial_deck, verdict_of, runner, progress=None, family=None,
                 label=str, least: float = 0.0) -> dict:
    """Run many entry searches in lock step, one runner batch per round.

    plans maps a key to its floor and its number of trials. prior_of(key, found) gives a prior (a value
    or a Bracket) or None while the prior is still unknown; trial_deck(key, trial, separation) builds a
    deck; verdict_of(key, trial, deck, result) tells pass or fail. Keys of one family (by default each
    key alone) share the order of their trials: the one that failed last leads the next search.
    label(key) names the table entry in an error. least is the least width a bracket widens from (ns).
    """
    family = family or (lambda key: key)
    found, active, waiting, orders = {}, {}, dict(plans), {}
    while waiting or active:
        for key in list(waiting):
            prior = prior_of(key, found)
            if prior is not None:
                floor, count = waiting.pop(key)
                order = orders.setdefault(family(key), list(range(count)))
                search = entry_search(prior, floor, list(order), least)
                try:
                    active[key] = (search, next(search))
                except BracketError as error:
                    raise BracketError(f"{label(key)}: {error}") from None
        if not active:
            raise CharError(f"no prior can be found for {', '.join(map(label, waiting))}")
        batch = [(key, trial, separation) for key, (_, requests) in active.items() for trial, separation in requests]
        decks = [trial_deck(key, trial, separation) for key, trial, separation in batch]
        results = runner.map(decks, progress)
        verdicts = {key: [] for key in active}
        for (key, trial, _), deck, result in zip(batch, decks, results):
            passes = verdict_of(key, trial, deck, result)
            verdicts[key].append(passes)
            if not passes:
                order = orders[family(key)]
                order.remove(trial)
                order.insert(0, trial)
        for key in list(active):
            search = active[key][0]
            try:
                active[key] = (search, search.send(verdicts[key]))
            except StopIteration as stop:
                found[key] = stop.value
                del active[key]
            except BracketError as error:
                raise BracketError(f"{label(key)}: {error}") from None
    return found


# TRIALS

@dataclass(frozen=True)
class Trial:
    """One way of trying a check: the start state, the edges, and what the outputs must do."""
    levels: tuple               # start levels of the inputs, as (pin, level) pairs
    q: int                      # start state
    pin: str                    # constrained pin
    related: str | None         # None for a pulse of the constrained pin
    after: bool                 # constrained edge after the related one (hold, removal)
    expect: int                 # state at the end of a passing trial
    rule: str                   # "capture" or "keep"
    timed_second: bool = False  # a pulse's effect is timed from its second edge
    probe: int | None = None    # level a probe clock edge after the later release captures (non-sequential)
    toggled: bool = False       # the constrained pin is released and asserted again ahead of the checked edges

    @property
    def start(self) -> dict:
        return dict(self.levels)


def verdict(trial: Trial, values: dict, outputs: dict, vdd: float, reference: dict | None = None) -> bool:
    """Pass or fail of one trial; outputs maps each output to its level in a passing trial."""
    for out, level in outputs.items():
        if trial.rule == "keep":
            high, low = values.get(f"high_{out}".lower()), values.get(f"low_{out}".lower())
            if high is None or low is None:
                raise CharError(f"trial lacks the extremes of {out}")
            if (low < (1 - GLITCH_SHARE) * vdd) if level else (high > GLITCH_SHARE * vdd):
                return False
        elif trial.rule in ("capture", "probe"):
            final, delay = values.get(f"final_{out}".lower()), values.get(f"delay_{out}".lower())
            if final is None:
                raise CharError(f"trial lacks the final level of {out}")
            if (final < (1 - RAIL_SHARE) * vdd) if level else (final > RAIL_SHARE * vdd):
                return False
            if trial.rule == "capture":
                shortest, longest = float("-inf"), PUSH_OUT * reference[out]
            else:
                settled, relaxed = reference[out]
                shortest, longest = (1 - PROBE_SHARE) * settled, PUSH_OUT * relaxed
            if delay is None or not shortest <= delay <= longest:
                return False
        elif trial.rule == "settle":
            if not settles(values, out, level, vdd):
                return False
        else:
            raise ValueError(f"unknown rule {trial.rule!r}")
    return True


def settles(values: dict, out: str, level: int, vdd: float) -> bool:
    """The output ends within 10 % of its rail, never leaves that band once in it, and crosses the
    threshold once."""
    final = values.get(f"final_{out}".lower())
    if final is None:
        raise CharError(f"trial lacks the final level of {out}")
    for name in (f"back_{out}".lower(), f"again_{out}".lower()):
        if name not in values:
            raise CharError(f"trial lacks {name}")
    if (final < (1 - RAIL_SHARE) * vdd) if level else (final > RAIL_SHARE * vdd):
        return False
    return values[f"back_{out}".lower()] is None and values[f"again_{out}".lower()] is None


def side_states(model: FlipFlop, fixed: dict, when: str | None = None):
    """Levels of the inputs not in fixed, in every combination that forces nothing and meets when."""
    others = [pin for pin in model.inputs if pin not in fixed]
    condition = Expression(when) if when else None
    for levels in assignments(others):
        levels = dict(levels, **fixed)
        if model.forced(levels) is not None:
            continue
        if condition is not None and not condition(levels):
            continue
        yield levels


def plan(model: FlipFlop, arc: dict, table: str) -> list[Trial]:
    """The trials of one check table of an edge-triggered cell."""
    pin, related, timing_type = arc["pin"], arc.get("related_pin", arc["pin"]), arc["timing_type"]
    rising = table.startswith("rise")
    clock = model.clock
    trials = []

    def add(levels: dict, q: int, **rest):
        if model.reachable(levels, q):
            trials.append(Trial(tuple(sorted(levels.items())), q, pin, **rest))

    if timing_type in ("setup_rising", "hold_rising") and related == clock:
        before = 0 if rising else 1
        for levels in side_states(model, {pin: before, clock: 0}, arc.get("when")):
            old = int(model.next_state(levels))
            new = int(model.next_state(dict(levels, **{pin: 1 - before})))
            if old == new:
                continue
            if timing_type == "setup_rising":
                add(levels, 1 - new, related=related, after=False, expect=new, rule="capture")
            else:
                add(levels, old, related=related, after=True, expect=old, rule="keep")
                add(levels, 1 - old, related=related, after=True, expect=old, rule="capture")
    elif timing_type in ("recovery_rising", "removal_rising") and related == clock:
        for levels in assignments([name for name in model.inputs if name not in (pin, clock)]):
            start = dict(levels, **{pin: 0 if rising else 1, clock: 0})
            forced = model.forced(start)
            released = dict(start, **{pin: 1 - start[pin]})
            if forced not in (0, 1) or model.forced(released) is not None:
                continue
            captured = int(model.next_state(released))
            if captured == forced:
                continue
            if timing_type == "recovery_rising":
                add(start, forced, related=related, after=False, expect=captured, rule="capture")
            else:
                add(start, forced, related=related, after=True, expect=forced, rule="keep")
        trials += toggled_copies(trials)
    elif timing_type == "min_pulse_width" and pin == clock:
        start_level = 0 if rising else 1
        for levels in side_states(model, {clock: start_level}):
            stored = int(model.next_state(levels))
            add(levels, 1 - stored, related=None, after=False, expect=stored, rule="capture",
                timed_second=not rising)
    elif timing_type == "min_pulse_width":
        trials += asynchronous_pulse_trials(model, pin, rising)
    elif timing_type in NON_SEQUENTIAL:
        trials += non_sequential_trials(model, arc, table)
    else:
        raise CharError(f"{arc['pin']} {timing_type} against {related}: no trial is defined")
    if not trials:
        raise CharError(f"{pin} {timing_type} {table} against {related}: no state shows the check")
    return trials


def toggled_copies(trials: list) -> list:
    """Each recovery or removal trial again with its asserted state entered by a toggle (design review E3).

    A kept output is judged by the settle rule there, because the assertion can still be moving it when
    the earlier checked edge starts (Q of sg13g2_dlhrq_1 at 0.63 V of 1.2 V at the smallest slews).
    """
    return [replace(trial, toggled=True, rule="settle" if trial.rule == "keep" else trial.rule) for trial in trials]


def asynchronous_pulse_trials(model: FlipFlop, pin: str, rising: bool) -> list[Trial]:
    """A clear or preset pulse from every state of the other inputs in which it changes the outputs.

    States with the other asynchronous pin asserted are left out: there the pulse leaves nothing behind,
    so no width fails.
    """
    start_level = 0 if rising else 1
    trials = []
    for levels in side_states(model, {pin: start_level}):
        pulsed = dict(levels, **{pin: 1 - start_level})
        forced = model.forced(pulsed)
        if forced not in (0, 1) or model.asserts_both(pulsed):
            continue
        if model.reachable(levels, 1 - forced):
            trials.append(Trial(tuple(sorted(levels.items())), 1 - forced, pin, None, False, forced, "capture"))
    return trials


def non_sequential_trials(model: FlipFlop, arc: dict, table: str) -> list[Trial]:
    """Release of two asynchronous pins from both asserted; the pin released last sets the outputs.

    Setup releases the constrained pin first, hold releases the related pin first. The trials are the
    two clock levels by the two values the data path offers, because with clear and preset asserted the
    data pins reach the storage only through the scan mux, and the race differs with the clock. Where
    the data differs from the released value, a probe trial also times the clock edge that follows.
    """
    pin, related, timing_type = arc["pin"], arc["related_pin"], arc["timing_type"]
    if model.both is None:
        raise CharError(f"{pin} {timing_type} against {related}: the description gives no stored value with "
                        "both asynchronous pins asserted (clear_preset_var1)")
    setup = timing_type.startswith("non_seq_setup")
    start_levels = {pin: 0 if table.startswith("rise") else 1, related: 0 if timing_type.endswith("_rising") else 1}
    trials, seen = [], set()
    for levels in assignments([name for name in model.inputs if name not in start_levels]):
        start = dict(levels, **start_levels)
        if not model.asserts_both(start):
            continue
        kind = (start[model.clock], int(model.next_state(start)))
        if kind in seen:
            continue
        seen.add(kind)
        first = pin if setup else related
        between = dict(start, **{first: 1 - start[first]})
        released = dict(between, **{({pin, related} - {first}).pop(): 1 - start[related if setup else pin]})
        expect = model.forced(between)
        if expect not in (0, 1) or model.asserts_both(between) or model.forced(released) is not None:
            continue
        rule = "keep" if expect == model.both else "settle"
        trials.append(Trial(tuple(sorted(start.items())), model.both, pin, related, not setup, expect, rule))
        if kind[1] != expect:
            # design review N3: a storage node left near mid-rail shows in the next clock edge's delay
            trials.append(Trial(tuple(sorted(start.items())), model.both, pin, related, not setup, expect, "probe",
                                probe=kind[1]))
    return trials


# COMMITTED TABLES

def committed_checks(path: Path | None, cell: str) -> dict:
    """Check tables of a committed fragment, keyed by pin, related pin, timing type and table."""
    if path is None or not Path(path).is_file():
        return {}
    return check_tables(Path(path).read_text(), cell, path)


def is_check(timing_type: str) -> bool:
    return timing_type == "min_pulse_width" or timing_type.startswith(CHECK_PREFIXES)


def check_tables(text: str, cell: str, where) -> dict:
    """Check tables of one cell in a Liberty text, keyed by pin, related pin, timing type and table."""
    return timing_tables(text, cell, where, is_check)


def timing_tables(text: str, cell: str, where, keep) -> dict:
    """Tables of one cell's timing groups whose timing type keep takes, keyed by pin, related pin, timing
    type and table, each with its template's index and its values; a group without a timing type is
    combinational."""
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CharError(f"{where}: not a Liberty library ({str(error).splitlines()[0]})") from None
    templates = {}
    for template in library.get_groups("lu_table_template"):
        templates[str(template.args[0])] = [[float(x) for x in template.get_array(f"index_{n}").flatten()]
                                            for n in (1, 2) if template.get(f"index_{n}") is not None]
    found = {}
    for group in library.get_groups("cell"):
        if str(group.args[0]).strip('"') != cell:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timing_type = str(timing.get("timing_type") or "combinational")
                if not keep(timing_type):
                    continue
                related = str(timing.get("related_pin")).strip('"')
                for table in timing.groups:
                    template = str(table.args[0])
                    if template not in templates:
                        raise CharError(f"{where}: {cell} {timing_type} of {pin.args[0]} uses table template "
                                        f"{template}, which the library does not define")
                    values = [[float(x) for x in row] for row in table.get_array("values")]
                    found[(str(pin.args[0]).strip('"'), related, timing_type, table.group_name)] = \
                        (templates[template], values)
    return found


def cell_text(path: Path, cell: str) -> str:
    """A Liberty library's header and one cell's group, closed as a library of its own."""
    text = Path(path).read_text()
    found = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text, re.M)
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if found is None or first is None:
        raise CharError(f"{path} has no cell {cell}")
    depth = 0
    for position in range(found.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[:first.start()] + text[found.start():position + 1] + "\n}\n"
    raise CharError(f"{path}: the group of cell {cell} is not closed")


@functools.lru_cache(maxsize=16)
def _nominal(path: str, stamp: float, cell: str, checks: bool) -> dict:
    keep = is_check if checks else (lambda timing_type: not is_check(timing_type))
    return timing_tables(cell_text(Path(path), cell), cell, path, keep)


def nominal_tables(path: Path | None, cell: str, checks: bool = True) -> dict:
    """Check tables (or, with checks False, delay and slew tables) of the nominal library: the project's
    tt 1.2 V fragment, else the kit's typical Liberty. They place first brackets and nothing else."""
    if path is None:
        return {}
    if not Path(path).is_file():
        raise CharError(f"{path} not found (the nominal library whose tables place the first brackets)")
    return _nominal(str(path), Path(path).stat().st_mtime, cell, checks)


def delay_ratio(data: dict, nominal: Path, cell: str, scale: float) -> float:
    """The cell's delay ratio to the nominal library: the median over its clock group's cell_rise and
    cell_fall entries of each over the nominal table at the same load and the slew over the delay scale.

    data is the clock group's measurement (its "timing" entries). Arcs are matched by pin, related pin and
    timing type."""
    tables = nominal_tables(nominal, cell, checks=False)
    ratios = []
    for entry in data.get("timing", []):
        for name in ("cell_rise", "cell_fall"):
            found = tables.get((entry["pin"], entry["related_pin"], entry.get("timing_type") or "combinational", name))
            if found is None or name not in entry["tables"]:
                continue
            (index_1, index_2), values = found
            for i, slew in enumerate(entry["index_1"]):
                for j, load in enumerate(entry["index_2"]):
                    reference = interpolate(index_1, index_2, values, slew / scale, load)
                    if reference > 0:
                        ratios.append(entry["tables"][name][i][j] / reference)
    if not ratios:
        raise CharError(f"{cell}: the clock group's arcs ({data.get('group')}) have no delay table in {nominal} "
                        "to take the delay ratio from")
    return statistics.median(ratios)


# CHECK GROUPS

@dataclass
class Table:
    arc: dict
    table: str
    trials: list = field(default_factory=list)


def read_check_index(path: Path | None = None) -> dict:
    """(corner, cell, group) to the constrained and related slews (ns at a delay scale of 1) of the groups
    the check grid study made denser; a missing file holds none."""
    path = path or CHECK_INDEX_FILE
    if not path.is_file():
        return {}
    try:
        groups = tomllib.loads(path.read_text()).get("group", [])
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None
    found = {}
    for number, entry in enumerate(groups, 1):
        key = tuple(entry.get(name) for name in ("corner", "cell", "group"))
        if not all(isinstance(part, str) for part in key):
            raise CharError(f"{path}: group {number} lacks its corner, cell or group")
        axes = []
        for name in ("constrained", "related"):
            axis = entry.get(name)
            if axis is None and name == "related":
                axes.append(None)
                continue
            if (not isinstance(axis, list) or len(axis) < 2
                    or not all(isinstance(x, (int, float)) and not isinstance(x, bool) and x > 0 for x in axis)
                    or any(b <= a for a, b in zip(axis, axis[1:]))):
                raise CharError(f"{path}: group {number} ({' '.join(key)}) needs {name} slews that are positive "
                                "and rise")
            axes.append([float(x) for x in axis])
        if key in found:
            raise CharError(f"{path}: group {number} ({' '.join(key)}) is listed twice")
        found[key] = tuple(axes)
    return found


def check_axes(setup, name: str, path: Path | None = None) -> tuple[list, list | None] | None:
    """A group's two axes at a delay scale of 1 where the check grid study set them, else None."""
    return read_check_index(path).get((setup.corner.name, setup.name, name))


# THE BOUND OF A CHECK OFF THE GRID
SHARE, FLOOR_NS = 0.05, 0.005      # 5 % or 5 ps, whichever is larger


def within(table: float, direct: float) -> bool:
    return abs(table - direct) <= max(SHARE * abs(direct), FLOOR_NS)


def window(table: float) -> tuple[float, float]:
    """The direct values that a table value is within the bound of (ns). The share is of the direct value,
    so the share window is v / 1.05 to v / 0.95 (its ends swap for a negative v); the floor window is
    v less and more 5 ps; a direct value passes in either, and both hold v."""
    if table > 0:
        low, high = table / (1 + SHARE), table / (1 - SHARE)
    else:
        low, high = table / (1 - SHARE), table / (1 + SHARE)
    return min(low, table - FLOOR_NS), max(high, table + FLOOR_NS)


def position(index: list[float], slew: float) -> int | None:
    """Where a slew stands in an index read from Liberty, which prints 6 significant digits: a slew times k
    at a low corner, kept to 6 decimals, is read back a few parts in a million off."""
    for i, value in enumerate(index):
        if abs(value - slew) <= INDEX_MATCH * abs(slew):
            return i
    return None


class CheckGroup(SingleGroup):
    """Checks of one constrained pin and timing type, each entry where every trial of its table passes."""

    def __init__(self, setup, model: FlipFlop, name: str, tables: list[Table], committed: dict, probes=None,
                 pulses=None):
        super().__init__(setup, model)
        self.name = name
        self.tables = tables
        self.probe_times = probes     # ProbeTimes of a non-sequential group
        self.pulses = pulses          # LeastPulses of a group with toggled trials
        self.pulse = tables[0].arc["timing_type"] == "min_pulse_width"
        self.committed = committed
        self.ratio = None             # the cell's delay ratio to the nominal library, from its clock group
        # Both pins take the kit's seven delay slews times k, not its four check slews: checks bend too
        # much along either axis for those to interpolate within the off-grid bound, and ordinary clock
        # slews all lie in the first interval of the kit's related-pin index.
        extra = [round(slew * setup.corner.scale, 6) for slew in EXTRA_RELATED_SLEWS.get((setup.name, name), ())]
        self.index = [list(setup.slews)] if self.pulse else [list(setup.slews), sorted(set(setup.slews) | set(extra))]
        # At a corner where the check grid study found the scaled kit slews too coarse, its index stands
        studied = check_axes(setup, name)
        if studied is not None:
            scaled = [[round(slew * setup.corner.scale, 6) for slew in axis] for axis in studied if axis is not None]
            if len(scaled) != len(self.index):
                raise CharError(f"{CHECK_INDEX_FILE}: {setup.name} {name} at {setup.corner.name} gives "
                                f"{len(scaled)} axes, and the group has {len(self.index)}")
            self.index = scaled
        rows = range(len(self.index[0]))
        self.points = [(i, 0) for i in rows] if self.pulse else [(i, j) for i in rows for j in range(len(self.index[1]))]
        self.load = setup.loads[0]
        self.keep_units = KEEP_UNITS
        self.capture_units = None     # a capturing trial's window in time units; None is a settling time

    # GEOMETRY
    def slews(self, point) -> tuple[float, float | None]:
        """Constrained and related pin slews of a grid point (ns)."""
        return self.index[0][point[0]], (None if self.pulse else self.index[1][point[1]])

    def ramps(self, slews) -> tuple[float, float]:
        return self.setup.ramp(slews[0]), (0.0 if slews[1] is None else self.setup.ramp(slews[1]))

    def crossing(self, level: int, ramp: float) -> float:
        """Time from the start of an edge away from level to its input threshold crossing."""
        rising = level == 0
        share = self.setup.input_level(rising) / self.setup.corner.vdd
        return (share if rising else 1 - share) * ramp

    def relaxed(self, slews) -> float:
        """A separation or width far on the passing side (ns)."""
        return (sum(self.ramps(slews)) + 2 * self.setup.settle(self.load)) * 1e9

    def guess(self, slews) -> float:
        """First prior of a table with nothing committed (ns)."""
        unit = self.setup.unit * 1e9
        return sum(self.ramps(slews)) * 1e9 + 0.1 * unit if self.pulse else 0.1 * unit

    def keep_window(self) -> float:
        """Time after the later checked edge ends over which a kept or settling output is judged, with the
        related pin held (s)."""
        return self.keep_units * self.setup.unit

    def capture_window(self) -> float:
        """Time after the later checked edge ends at which a capturing trial's outputs are judged (s): a
        settling time, unless a study sets capture_units."""
        return self.setup.settle(self.load) if self.capture_units is None else self.capture_units * self.setup.unit

    # DECKS
    def primed(self, trial) -> tuple[Sequence, Measures, list]:
        """A sequence primed into the trial's start state and rested one time unit."""
        setup = self.setup
        sequence = Sequence(setup, self.model, setup.slews[0], self.load)
        measures = Measures(setup)
        sequence.reach(trial.start, trial.q)
        prime = self.level_checks(measures, "prime", trial.q, sequence.time - sequence.gap / 2, ("X1",))
        sequence.wait(setup.unit)
        if trial.toggled:
            sequence.wait(self.toggle_room(trial))
        return sequence, measures, prime

    def place(self, sequence: Sequence, trial, slews, separation_ns: float) -> tuple[float, float, float]:
        """The checked edges from the sequence's time: a pulse of the constrained pin separation_ns wide,
        or both edges separation_ns apart at their threshold crossings, the earlier one starting first.

        Returns the constrained and related edges' starts (equal for a pulse) and the time they end."""
        begin = sequence.time
        con_ramp, rel_ramp = self.ramps(slews)
        level = trial.start[trial.pin]
        if self.pulse:
            threshold = self.setup.input_level(level == 0) / self.setup.corner.vdd
            return begin, begin, sequence.timeline.pulse(trial.pin, begin, con_ramp, separation_ns * 1e-9, threshold)
        con_start, rel_start = self.edge_starts(begin, trial, slews, separation_ns)
        if trial.toggled:
            self.toggle_in(sequence, trial, slews, con_start, rel_start)
        for start, pin, ramp in sorted([(con_start, trial.pin, con_ramp), (rel_start, trial.related, rel_ramp)]):
            sequence.timeline.ramp(pin, start, ramp, 1 - sequence.timeline.levels[pin])
        return con_start, rel_start, max(con_start + con_ramp, rel_start + rel_ramp)

    def edge_starts(self, begin: float, trial, slews, separation_ns: float) -> tuple[float, float]:
        """Starts of the constrained and related edges, separation_ns apart at their threshold crossings,
        the earlier one starting at begin."""
        con_ramp, rel_ramp = self.ramps(slews)
        rel_cross = self.crossing(trial.start[trial.related], rel_ramp)
        con_cross = self.crossing(trial.start[trial.pin], con_ramp)
        separation = separation_ns * 1e-9
        offset = separation if trial.after else -separation    # constrained crossing less related one
        crossing = begin + max(rel_cross, con_cross - offset)
        return crossing + offset - con_cross, crossing - rel_cross

    # TOGGLED HISTORY
    def toggle_room(self, trial) -> float:
        """Time a toggled-in assertion needs ahead of the checked edges, at most (s)."""
        fast = self.setup.ramp(self.setup.slews[0])
        return 2 * fast + 2 * self.setup.settle(self.load) + self.least_pulse(trial) * 1e-9

    def least_pulse(self, trial) -> float:
        if self.pulses is None:
            raise CharError(f"{self.cell} {self.name}: a toggled history of {trial.pin} needs its least pulse, "
                            "and the group has none")
        return self.pulses.width(trial.pin)

    def toggle_in(self, sequence: Sequence, trial, slews, con_start: float, rel_start: float) -> tuple[float, float]:
        """Release the asserted constrained pin and assert it again ahead of the checked edges.

        The assertion crosses its threshold one least pulse and a settling time before the earlier checked
        edge crosses, and sooner where its ramp would still run when that edge starts. Held for the least
        pulse alone, a reset had not pulled Q of sg13g2_dlhrq_1 to its rail when a recovery release came,
        and the trial failed with no transition at one separation and passed on both sides of it. The earlier edge is the reference and
        not the release, because a removal separation can exceed the least pulse, and an assertion after
        the closing edge would move the output in every trial. Returns the starts of both toggle edges.
        """
        fast = self.setup.ramp(self.setup.slews[0])
        con_ramp, rel_ramp = self.ramps(slews)
        asserted = trial.start[trial.pin]
        edges = [(con_start, con_start + self.crossing(asserted, con_ramp)),
                 (rel_start, rel_start + self.crossing(trial.start[trial.related], rel_ramp))]
        earlier_start, earlier_cross = min(edges)
        into = self.crossing(1 - asserted, fast)
        assert_start = min(earlier_cross - self.least_pulse(trial) * 1e-9 - into, earlier_start - fast) \
            - self.setup.settle(self.load)
        release_start = assert_start - self.setup.settle(self.load) - fast
        primed = max(points[-1][0] for points in sequence.timeline.points.values()) + self.setup.settle(self.load)
        if release_start < primed:
            raise CharError(f"{self.cell} {self.name}: the toggle of {trial.pin} at {release_start:.4g} s would "
                            f"overlap the priming, which settles at {primed:.4g} s")
        sequence.timeline.ramp(trial.pin, release_start, fast, 1 - asserted)
        sequence.timeline.ramp(trial.pin, assert_start, fast, asserted)
        return release_start, assert_start

    def build(self, trial: Trial, slews, separation_ns: float, tag: str, settled: bool = False):
        setup = self.setup
        sequence, measures, prime = self.primed(trial)
        begin = sequence.time
        con_start, rel_start, end = self.place(sequence, trial, slews, separation_ns)
        con_ramp, rel_ramp = self.ramps(slews)
        level = trial.start[trial.pin]
        if self.pulse:
            timed_pin, timed_start = trial.pin, begin
            timed_rising = (level == 1) if trial.timed_second else (level == 0)
        else:
            rel_level = trial.start[trial.related]
            timed_pin, timed_rising, timed_start = trial.related, rel_level == 0, rel_start

        stop = end + (self.keep_window() if trial.rule in UNTIMED else self.capture_window())
        if trial.rule == "probe":
            crossings = {trial.pin: con_start + self.crossing(level, con_ramp),
                         trial.related: rel_start + self.crossing(rel_level, rel_ramp)}
            stop, probe_start = self.probe_edges(sequence, crossings, slews, end, settled)
            for out, out_level in self.model.output_levels(trial.probe).items():
                node = self.node(out)
                measures.delay(f"delay_{out}".lower(), self.model.clock, True, node, out_level == 1, probe_start)
                measures.find(f"final_{out}".lower(), node, stop)
        for out, out_level in ({} if trial.rule == "probe" else self.model.output_levels(trial.expect)).items():
            node = self.node(out)
            if trial.rule == "keep":
                measures.add(f"high_{out.lower()} MAX v({node}) FROM={begin:.9g} TO={stop:.9g}")
                measures.add(f"low_{out.lower()} MIN v({node}) FROM={begin:.9g} TO={stop:.9g}")
            elif trial.rule == "settle":
                self.settle_measures(measures, out, node, out_level, begin, stop)
            else:
                measures.delay(f"delay_{out}".lower(), timed_pin, timed_rising, node, out_level == 1, timed_start)
                measures.find(f"final_{out}".lower(), node, stop)
        where = "_".join(f"{slew:.6g}" for slew in slews if slew is not None)
        name = f"{self.name}/{tag}_{where}_{separation_ns:+.6f}"
        return render(setup, sequence, name=name, title=f"{self.cell} {self.name} {tag} at {separation_ns:.6g} ns",
                      instances=self.instances(), measures=measures, stop=stop + setup.unit / 4, prime=prime)

    def probe_edges(self, sequence: Sequence, crossings: dict, slews, end: float, settled: bool) -> tuple[float, float]:
        """The earliest clock rise that the recovery times allow after both releases, or a settled one.

        Its threshold crossing follows each release's crossing by at least that pin's recovery time.
        With the clock high at the releases, it falls as the later release crosses its threshold and
        rises no sooner than its least low pulse. A settled probe rises two settling times after the
        releases end. Returns the time the probe is over and settled, and the start of its rising edge.
        """
        setup, clock = self.setup, self.model.clock
        ramp = setup.ramp(setup.slews[0])
        times = self.probe_times.found
        rise = max(crossing + times[(pin, slew)] * 1e-9 for (pin, crossing), slew in zip(crossings.items(), slews))
        timeline = sequence.timeline
        if timeline.levels[clock]:
            later = max(crossings.values())
            timeline.ramp(clock, later - self.crossing(1, ramp), ramp, 0)
            rise = max(rise, later + times[(clock, None)] * 1e-9)
        if settled:
            rise = end + 2 * setup.settle(self.load) + self.crossing(0, ramp)
        start = rise - self.crossing(0, ramp)
        timeline.ramp(clock, start, ramp, 1)
        stop = max(end, start + ramp) + setup.settle(self.load)
        sequence.time = stop
        return stop, start

    def settle_measures(self, measures: Measures, out: str, node: str, level: int, begin: float, stop: float):
        """Final level, a return out of the band within 10 % of the final rail, and a second threshold crossing."""
        vdd = self.setup.corner.vdd
        band = (1 - GLITCH_SHARE) * vdd if level else GLITCH_SHARE * vdd
        measures.find(f"final_{out}".lower(), node, stop)
        measures.add(f"back_{out.lower()} WHEN v({node})={band:.6g} {'FALL' if level else 'RISE'}=1 TD={begin:.9g}")
        measures.add(f"again_{out.lower()} WHEN v({node})={self.setup.output_level(level == 1):.6g} CROSS=2 "
                     f"TD={begin:.9g}")

    # RUN
    def trial_tag(self, t: int, k: int) -> str:
        table = self.tables[t]
        return f"{table.table.split('_')[0]}{k}"

    def references(self, cases: dict, runner, progress=None) -> dict:
        """What every timed trial gives at a relaxed separation or a wide pulse.

        cases maps a key to its table and slews; the references are keyed by key and trial. A probe
        trial's reference pairs its settled delays, from a probe long after the releases, with its
        delays at a relaxed separation."""
        # A toggled copy is held to its original's reference: at a relaxed separation its assertion lies
        # one least pulse before the release, so the outputs are still moving and the delay comes out
        # short (81 ps against 104 ps on sg13g2_dllrq_1), while near the closing edge it lies earlier.
        # A table of toggled trials alone (a study of one history) runs the originals' relaxed decks.
        copies = {}
        for key, (t, _) in cases.items():
            trials = self.tables[t].trials
            for k, trial in enumerate(trials):
                if trial.toggled and trial.rule not in UNTIMED and replace(trial, toggled=False) in trials:
                    copies[(key, k)] = (key, trials.index(replace(trial, toggled=False)))
        keys = [(key, k) for key, (t, _) in cases.items()
                for k, trial in enumerate(self.tables[t].trials)
                if trial.rule not in UNTIMED and (key, k) not in copies]
        settled_keys = [(key, k) for key, k in keys if self.tables[cases[key][0]].trials[k].rule == "probe"]
        decks, shared = [], {}
        for key, k in keys:
            t, slews = cases[key]
            original = replace(self.tables[t].trials[k], toggled=False)
            slews = self.reference_slews(original, slews)
            deck = self.build(original, slews, self.relaxed(slews), f"{self.trial_tag(t, k)}_relaxed")
            decks.append(shared.setdefault((deck.name, deck.text), deck))
        for key, k in settled_keys:
            t, slews = cases[key]
            decks.append(self.build(self.tables[t].trials[k], slews, self.relaxed(slews), f"{self.trial_tag(t, k)}_settled",
                                    settled=True))
        unique = list({id(deck): deck for deck in decks}.values())
        by_deck = dict(zip(map(id, unique), runner.map(unique, progress)))
        results = [by_deck[id(deck)] for deck in decks]
        settled = {}
        for (key, k), deck, result in zip(settled_keys, decks[len(keys):], results[len(keys):]):
            delays = self.reference_values(self.tables[cases[key][0]].trials[k], result.values)
            if not result.measured or any(value is None for value in delays.values()):
                raise CharError(f"{self.cell} {self.name}: {deck.name} gives no delay ({result.reason})")
            settled[(key, k)] = delays
        found = {}
        for (key, k), deck, result in zip(keys, decks, results):
            trial = self.tables[cases[key][0]].trials[k]
            reference = self.reference_values(trial, result.values)
            if not result.measured or any(value is None for value in reference.values()):
                raise CharError(f"{self.cell} {self.name}: {deck.name} fails even when relaxed ({result.reason})")
            if (key, k) in settled:
                reference = {out: (settled[(key, k)][out], value) for out, value in reference.items()}
            if not self.judge(trial, result.values, reference):
                raise CharError(f"{self.cell} {self.name}: {deck.name} fails even when relaxed ({result.reason})")
            found[(key, k)] = reference
        for copy, original in copies.items():
            found[copy] = found[original]
        return found

    def reference_slews(self, trial: Trial, slews) -> tuple:
        """The slews of a trial's relaxed deck. Where the related edge is timed, the constrained pin takes the
        table's smallest slew, so that every entry with the same related-pin slew shares the deck: at a
        relaxed separation the constrained edge has settled before the timed one starts, or starts after the
        outputs have settled. A pulse is timed from the pin whose slew it is tabled by, and keeps it."""
        if self.pulse or trial.rule == "probe":
            return slews     # a probe edge waits for recovery times that follow the constrained slew
        return self.index[0][0], slews[1]

    # CRITERIA
    def judge(self, trial: Trial, values: dict, reference: dict | None) -> bool:
        level = trial.probe if trial.rule == "probe" else trial.expect
        return verdict(trial, values, self.model.output_levels(level), self.setup.corner.vdd, reference)

    def reference_values(self, trial: Trial, values: dict) -> dict:
        """What a trial at a relaxed separation or a wide pulse gives the others to be judged against."""
        return {out: values.get(f"delay_{out}".lower()) for out in self.model.outputs}

    def committed_table(self, t: int):
        """The committed index and values of table t, None where nothing is committed."""
        arc = self.tables[t].arc
        return self.committed.get((arc["pin"], arc.get("related_pin", arc["pin"]), arc["timing_type"],
                                   self.tables[t].table))

    def committed_value(self, t: int, point) -> float | None:
        """The committed table's entry at a point, looked up by slew, so that a table given a new point
        keeps the committed entries it shares."""
        committed = self.committed_table(t)
        if committed is None:
            return None
        index, values = committed
        slews = self.slews(point)
        i = position(index[0], slews[0])
        if self.pulse:
            return None if i is None else values[0][i]
        j = position(index[1], slews[1]) if len(index) == 2 else None
        return None if i is None or j is None else values[i][j]

    def committed_between(self, t: int, point) -> float | None:
        """The committed table read by interpolation at an entry that lies inside its index but on none of
        its slews (a slew the check grid study added), None elsewhere."""
        committed = self.committed_table(t)
        if committed is None:
            return None
        index, values = committed
        slews = [slew for slew in self.slews(point) if slew is not None]
        if len(index) != len(slews) or not all(axis[0] <= slew <= axis[-1] for axis, slew in zip(index, slews)):
            return None
        if self.pulse:
            return linear(index[0], values[0], slews[0])
        return interpolate(index[0], index[1], values, *slews)

    def nominal_value(self, t: int, point) -> float | None:
        """The nominal table at a point's slews over the delay scale, times the cell's delay ratio (ns);
        None without a ratio or a nominal table of the same pins, timing type and edge."""
        if self.ratio is None:
            return None
        table = self.tables[t]
        arc = table.arc
        found = nominal_tables(self.setup.nominal, self.cell).get(
            (arc["pin"], arc.get("related_pin", arc["pin"]), arc["timing_type"], table.table))
        if found is None:
            return None
        index, values = found
        scale = self.setup.corner.scale
        constrained, related = self.slews(point)
        if self.pulse:
            if len(index) != 1 or len(values) != 1:
                return None
            return self.ratio * linear(index[0], values[0], constrained / scale)
        if len(index) != 2:
            return None
        return self.ratio * interpolate(index[0], index[1], values, constrained / scale, related / scale)

    def prior(self, key, found: dict):
        """The first bracket of an entry, from what is known, in order: the committed entry; the committed
        table interpolated at an entry inside its index, widened to the off-grid bound's window; an adjacent
        solved entry of the same table moved by the scaled nominal table's step, or, where the entry beyond
        that neighbour is solved too, by the nominal step times the corner's own step over the nominal one
        between those two; with nothing of the table solved, the scaled nominal table at the table's first
        point. None while the entry must wait."""
        t, point = key
        committed = self.committed_value(t, point)
        if committed is not None:
            return Bracket.below(committed)
        between = self.committed_between(t, point)
        if between is not None:
            return Bracket(*window(between))
        solved = [other for (u, other) in found if u == t and isinstance(other, tuple)]
        adjacent = sorted(other for other in solved if abs(other[0] - point[0]) + abs(other[1] - point[1]) == 1)
        if adjacent:
            # a neighbour with the next entry beyond it solved too gives this corner's own step
            beyond = {other: (2 * other[0] - point[0], 2 * other[1] - point[1]) for other in adjacent}
            neighbour = next((other for other in adjacent if beyond[other] in solved), adjacent[0])
            here, there = self.nominal_value(t, point), self.nominal_value(t, neighbour)
            if here is None or there is None:
                return found[(t, neighbour)]
            value = found[(t, neighbour)]
            step = here - there
            further = self.nominal_value(t, beyond[neighbour]) if beyond[neighbour] in solved else None
            if further is not None and abs(there - further) > resolution(value):
                step *= (value - found[(t, beyond[neighbour])]) / (there - further)
            return Bracket.around(value + step, NEIGHBOUR_STEPS)
        if solved or point != self.points[0]:
            return None
        nominal = self.nominal_value(t, point)
        return self.guess(self.slews(point)) if nominal is None else nominal

    def label(self, key) -> str:
        """A table entry by its table and slews."""
        t, point = key
        table = self.tables[t]
        arc = table.arc
        against = "" if self.pulse else f" against {arc['related_pin']}"
        if not isinstance(point, tuple):
            return f"{table.table} of {arc['pin']}{against} ({point})"
        slews = " and ".join(f"{slew:g}" for slew in self.slews(point) if slew is not None)
        return f"{table.table} of {arc['pin']}{against} at slews {slews} ns"

    def prepare(self, cases: dict, runner, progress=None) -> dict:
        """What the trials of the cases need before any separation is tried: the probe times, the least
        pulses of toggled pins and the relaxed references, which it returns."""
        probed = [(trial, slews) for t, slews in cases.values() for trial in self.tables[t].trials if trial.rule == "probe"]
        if probed:
            self.probe_times.need(probed, runner, progress)
        pins = {trial.pin for t, _ in cases.values() for trial in self.tables[t].trials if trial.toggled}
        if pins:
            if self.pulses is None:
                raise CharError(f"{self.cell} {self.name}: toggled trials need the least pulses of "
                                f"{', '.join(sorted(pins))}, and the group has none")
            self.pulses.need(pins, runner, progress)
        references = self.references(cases, runner, progress)
        return references

    def search(self, cases: dict, prior_of, runner, progress=None) -> dict:
        """Bisect every case, all trials of its table at once; cases maps a key to its table and slews."""
        references = self.prepare(cases, runner, progress)

        def deck(key, k, separation):
            t, slews = cases[key]
            return self.build(self.tables[t].trials[k], slews, separation, self.trial_tag(t, k))

        def judge(key, k, deck, result):
            return self.judge(self.tables[cases[key][0]].trials[k], result.values, references.get((key, k)))

        plans = {key: (0.0 if self.pulse else None, len(self.tables[t].trials)) for key, (t, _) in cases.items()}
        try:
            return run_searches(plans, prior_of, deck, judge, runner, progress, family=lambda key: cases[key][0],
                                label=lambda key: self.label((cases[key][0], key[1])),
                                least=LEAST_WIDTH * self.setup.unit * 1e9)
        except CharError as error:
            raise CharError(f"{self.cell} {self.name}: {error}") from None

    def holds(self, cases: dict, windows: dict, runner, progress=None) -> dict:
        """Whether each case's value lies in its window (low, high]: every trial passes at high and one
        fails at low, the first step of a bisection from that bracket, with the same decks. cases maps a
        key to its table and slews, windows a key to its two separations (ns)."""
        references = self.prepare(cases, runner, progress)
        # a pulse of no width fails without a deck, as in the bisection
        passes = {(key, k, end): False for key, (t, _) in cases.items() for k in range(len(self.tables[t].trials))
                  for end in (0, 1) if self.pulse and windows[key][end] <= 0}
        asked = [(key, k, end) for key, (t, _) in cases.items() for k in range(len(self.tables[t].trials))
                 for end in (0, 1) if (key, k, end) not in passes]
        decks = [self.build(self.tables[cases[key][0]].trials[k], cases[key][1], windows[key][end],
                            self.trial_tag(cases[key][0], k)) for key, k, end in asked]
        for (key, k, end), result in zip(asked, runner.map(decks, progress)):
            t = cases[key][0]
            passes[(key, k, end)] = self.judge(self.tables[t].trials[k], result.values, references.get((key, k)))
        return {key: all(passes[(key, k, 1)] for k in range(len(self.tables[t].trials)))
                and not all(passes[(key, k, 0)] for k in range(len(self.tables[t].trials)))
                for key, (t, _) in cases.items()}

    def direct(self, t: int, slews, prior, runner, progress=None) -> float:
        """The check of table t at any slews, searched from prior (a value or a Bracket)."""
        found = self.search({(t, "direct"): (t, slews)}, lambda key, found: prior, runner, progress)
        return found[(t, "direct")]

    def run(self, runner, progress=None):
        # Every trial of a table is searched at every entry: where one deck a trial is what an entry costs
        # beyond its bisection, picking side states at sample points first costs more than it saves
        cases = {(t, point): (t, self.slews(point)) for t in range(len(self.tables)) for point in self.points}
        found = self.search(cases, self.prior, runner, progress)
        rows = sorted({point[0] for point in self.points})
        columns = sorted({point[1] for point in self.points})
        entries = {}
        for t, table in enumerate(self.tables):
            values = [[found[(t, (i, j))] for j in columns] for i in rows]
            arc = table.arc
            key = (arc["pin"], arc.get("related_pin"), arc["timing_type"], arc.get("when"))
            entry = entries.setdefault(key, {"pin": arc["pin"], "timing_type": arc["timing_type"],
                                             "when": arc.get("when"), "tables": {}})
            if self.pulse:
                entry["index_1"] = self.index[0]
                entry["tables"][table.table] = [row[0] for row in values]
            else:
                entry.update(related_pin=arc["related_pin"], index_1=self.index[0], index_2=self.index[1])
                entry["tables"][table.table] = values
        return {("min_pulse_width" if self.pulse else "constraints"): list(entries.values())}


CHECK_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width") + NON_SEQUENTIAL


def group_kind(timing_type: str) -> str:
    if timing_type == "min_pulse_width":
        return "pulse"
    if timing_type in NON_SEQUENTIAL:
        return "nonseq_" + timing_type.split("_")[2]
    return timing_type.split("_")[0]


def groups(setup, model: FlipFlop, committed: Path | None = None) -> list[CheckGroup]:
    """One group per constrained pin and check type that the description lists."""
    tables = committed_checks(committed, setup.name)
    found = {}
    for arc in setup.cell.get("arc", []):
        if arc.get("timing_type") not in CHECK_TYPES:
            continue
        name = f"{group_kind(arc['timing_type'])}_{arc['pin']}"
        for table in arc["tables"]:
            found.setdefault(name, []).append(Table(arc, table, plan(model, arc, table)))
    made = {name: CheckGroup(setup, model, name, found[name], tables) for name in found}
    for name, group in made.items():
        if any(trial.rule == "probe" for table in group.tables for trial in table.trials):
            group.probe_times = ProbeTimes.of(made, model, group)
    LeastPulses.attach(made)
    return list(made.values())


class LeastPulses:
    """Least pulse of each asynchronous pin at the fastest slew, for which a toggled-in assertion is held.

    The committed pulse table gives it where there is one; else it is bisected with the pin's own pulse
    group and kept for the run.
    """

    def __init__(self, tables: dict):
        self.tables = tables        # pin to its pulse group and the table of its asserted pulse
        self.found = {}

    @classmethod
    def attach(cls, made: dict) -> None:
        """Give every group with toggled trials the least pulses of its constrained pins."""
        tables = {}
        for group in made.values():
            for table in group.tables:
                for trial in table.trials:
                    if trial.toggled and trial.pin not in tables:
                        edge = "fall_constraint" if trial.start[trial.pin] == 0 else "rise_constraint"
                        tables[trial.pin] = cls.table_of(made, trial.pin, edge, group)
        if tables:
            pulses = cls(tables)
            for group in made.values():
                if any(trial.toggled for table in group.tables for trial in table.trials):
                    group.pulses = pulses

    @staticmethod
    def table_of(made: dict, pin: str, edge: str, group) -> tuple:
        found = made.get(f"pulse_{pin}")
        for t, table in enumerate(found.tables if found else []):
            if table.table == edge:
                return found, t
        raise CharError(f"{group.cell} {group.name}: a toggled history of {pin} needs its least pulse, the {edge} "
                        f"table of pulse_{pin}, which the description does not list")

    def need(self, pins, runner, progress=None) -> None:
        for pin in sorted(set(pins) - set(self.found)):
            if pin not in self.tables:
                raise CharError(f"no pulse table of {pin} is known for its toggled history")
            group, t = self.tables[pin]
            slews = (group.setup.slews[0], None)
            width = group.committed_value(t, (0, 0))
            if width is None:
                width = group.direct(t, slews, group.prior((t, (0, 0)), {}), runner, progress)
            self.found[pin] = width

    def width(self, pin: str) -> float:
        if pin not in self.found:
            raise CharError(f"the least pulse of {pin} is not known yet")
        return self.found[pin]


class ProbeTimes:
    """Recovery times of the asynchronous pins and the clock's least low pulse, where probe edges need them.

    Each is bisected with its own group's trials at the fastest clock slew, which the probe edge takes,
    and kept for the run, keyed (pin, slew) and (clock, None).
    """

    def __init__(self, recovery: dict, low_pulse: tuple):
        self.recovery = recovery        # pin to its recovery group and the table of its release
        self.low_pulse = low_pulse      # the clock's pulse group and its low-pulse table
        self.found = {}

    @classmethod
    def of(cls, made: dict, model: FlipFlop, group: CheckGroup) -> "ProbeTimes":
        recovery = {}
        for table in group.tables:
            for trial in table.trials:
                for pin in (trial.pin, trial.related):
                    edge = "fall_constraint" if trial.start[pin] else "rise_constraint"
                    recovery[pin] = cls.table_of(made, f"recovery_{pin}", edge, group)
        return cls(recovery, cls.table_of(made, f"pulse_{model.clock}", "fall_constraint", group))

    @staticmethod
    def table_of(made: dict, name: str, edge: str, group: CheckGroup) -> tuple:
        found = made.get(name)
        for t, table in enumerate(found.tables if found else []):
            if table.table == edge:
                return found, t
        raise CharError(f"{group.cell} {group.name}: a probe edge needs the {edge} table of {name}, which the "
                        "description does not list")

    def need(self, probed: list, runner, progress=None) -> None:
        """Bisect what the probe trials at these slews need and is not known yet."""
        clock = self.low_pulse[0].model.clock
        wanted = {}
        for trial, slews in probed:
            for pin, slew in zip((trial.pin, trial.related), slews):
                wanted.setdefault(pin, set()).add(slew)
            if trial.start[clock]:
                wanted[clock] = {None}
        for pin, slews in wanted.items():
            group, t = self.low_pulse if pin == clock else self.recovery[pin]
            clock_slew = group.setup.slews[0]
            cases = {(pin, slew): (t, (clock_slew, None) if slew is None else (slew, clock_slew))
                     for slew in slews if (pin, slew) not in self.found}
            if not cases:
                continue

            def prior_of(key, found, group=group, cases=cases):
                t, slews = cases[key]
                if slews[0] in group.index[0]:
                    prior = group.prior((t, (group.index[0].index(slews[0]), 0)), {})
                    if prior is not None:
                        return prior
                return group.guess(slews)

            self.found.update(group.search(cases, prior_of, runner, progress))
