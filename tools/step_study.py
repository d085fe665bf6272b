#!/usr/bin/env python3
import argparse
import dataclasses
import datetime
import signal
import sys
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spcorner.char import ROOT, cell_groups, children_cpu, make_setup  # noqa: E402
from spcorner.constraints import CheckGroup, resolution  # noqa: E402
from spcorner.corners import CornerError  # noqa: E402
from spcorner.deck import Timeline  # noqa: E402
from spcorner.grid import CharError  # noqa: E402
from spcorner.groups import CapacitanceGroup  # noqa: E402
from spcorner.kit import KitError, ngspice_version  # noqa: E402
from spcorner.level_checks import LevelCheckGroup  # noqa: E402
from spcorner.sim import Interrupted, RunFailed, Runner  # noqa: E402
from spcorner.steps import DEFAULT_UNITS, TABLE  # noqa: E402
from spcorner.testbench import Measures, Sequence  # noqa: E402

COMMAND = "make step-study"
CORNER = "tt_1p20V_25C"
CELLS = ("sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_dfrbp_2", "sg13g2_slgcp_1", "sg13g2_sdfbbp_1")
STEPS = (0.02, 0.01, 0.005, 0.0025)     # time units, each half the one before
POINTS_PER_TABLE = 2
POINTS_PER_GROUP = 4
DECK_BUDGET = 2550                      # a group starts only while the study has used fewer decks
SHARE_ONLY = ("capacitance",)           # metrics judged by 0.8 % alone, having no time or energy floor
OWN_STEP = ("leakage",)                 # groups whose decks set their own step

# The point of the issue: D falling at 1.402 ns against GATE falling at 0.1058 ns, off the grid.
ISSUE_CELL, ISSUE_GROUP, ISSUE_TABLE, ISSUE_SLEWS = "sg13g2_dlhrq_1", "hold_D", "fall_constraint", (1.402, 0.1058)
EXTRA = {(ISSUE_CELL, ISSUE_GROUP): [(ISSUE_TABLE, ISSUE_SLEWS)]}
STACK_NODES = ("net89", "net61")        # keeper pull-down and data pull-down stacks of the kit subckt


class StudyError(RuntimeError):
    pass


# CHOICE

def moved(coarse: dict, fine: dict, share_only=()) -> dict:
    """Points whose value moves by one resolution or more from coarse to fine; point to the move."""
    found = {}
    for point, value in fine.items():
        if point not in coarse:
            raise StudyError(f"{point} has no value at the coarser step")
        for metric, fine_value in (value.items() if isinstance(value, dict) else [(None, value)]):
            coarse_value = coarse[point][metric] if metric is not None else coarse[point]
            if abs(coarse_value - fine_value) >= limit(metric, fine_value, share_only):
                found[(point, metric) if metric is not None else point] = coarse_value - fine_value
    return found


def limit(metric, value: float, share_only=SHARE_ONLY) -> float:
    return 0.008 * abs(value) if metric in share_only else resolution(value)


def choose(group: str, runs: list, steps=STEPS, share_only=()) -> float | None:
    """The largest step whose values lie within one resolution of the next halving's.

    runs holds the values at steps[0], steps[1], ... in turn. Returns None while the next halving is
    still to be run, and fails naming the group when the values still move at the last step.
    """
    for number in range(len(runs) - 1):
        if not moved(runs[number], runs[number + 1], share_only):
            return steps[number]
    if len(runs) >= len(steps):
        last = moved(runs[-2], runs[-1], share_only)
        raise StudyError(f"{group}: still moving by a resolution or more from {steps[-2]:g} to {steps[-1]:g} "
                         f"units ({len(last)} values, such as {next(iter(last))})")
    return None


# POINTS

def check_points(group: CheckGroup) -> list:
    """Per table, its largest entry and its entry nearest zero (or smallest where it keeps one sign)."""
    points = []
    for t, table in enumerate(group.tables):
        arc = table.arc
        key = (arc["pin"], arc.get("related_pin", arc["pin"]), arc["timing_type"], table.table)
        committed = group.committed.get(key) or non_sequential(group).get(key)
        if committed is None:
            raise StudyError(f"{group.cell} {group.name}: no committed {table.table} to take points from")
        _, values = committed
        entries = {(i, 0 if group.pulse else j): value for i, row in enumerate(values if not group.pulse else [[v] for v in values[0]])
                   for j, value in enumerate(row)}
        largest = max(entries, key=entries.get)
        signs = {value > 0 for value in entries.values()}
        second = min(entries, key=lambda point: abs(entries[point])) if len(signs) > 1 else min(entries, key=entries.get)
        for point in list(dict.fromkeys([largest, second]))[:POINTS_PER_TABLE]:
            points.append((t, group.slews(point), entries[point]))
    points = points[:POINTS_PER_GROUP]
    for table_name, slews in EXTRA.get((group.cell, group.name), []):
        t = next(t for t, table in enumerate(group.tables) if table.table == table_name)
        points.append((t, slews, interpolate(group, t, slews)))
    return points


def non_sequential(group: CheckGroup) -> dict:
    """Non-sequential tables of the committed fragment, which the product's reader leaves out."""
    if group.setup.committed is None or not group.name.startswith("nonseq_"):
        return {}
    path = Path(group.setup.committed)
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise StudyError(f"{path}: not a Liberty library ({str(error).splitlines()[0]})") from None
    found = {}
    for cell in library.get_groups("cell"):
        if str(cell.args[0]).strip('"') != group.cell:
            continue
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timing_type = str(timing.get("timing_type")).strip('"')
                if not timing_type.startswith("non_seq_"):
                    continue
                related = str(timing.get("related_pin")).strip('"')
                for table in timing.groups:
                    values = [[float(x) for x in row] for row in table.get_array("values")]
                    found[(str(pin.args[0]).strip('"'), related, timing_type, table.group_name)] = (group.index, values)
    return found


def interpolate(group: CheckGroup, t: int, slews) -> float:
    """Bilinear value of a committed table between its grid points, as a prior."""
    arc = group.tables[t].arc
    _, values = group.committed[(arc["pin"], arc.get("related_pin", arc["pin"]), arc["timing_type"], group.tables[t].table)]
    index = group.index

    def place(axis, value):
        for n in range(len(axis) - 1):
            if axis[n] <= value <= axis[n + 1]:
                return n, (value - axis[n]) / (axis[n + 1] - axis[n])
        raise StudyError(f"{value} ns lies outside the index {axis}")
    (i, u), (j, v) = place(index[0], slews[0]), place(index[1], slews[1])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def grid_points(group) -> list:
    """The fastest slew at the smallest load and the slowest at the largest."""
    if isinstance(group, CapacitanceGroup):
        return [(0, 0)]     # its decks take the smallest slew at every point
    rows, columns = len(group.setup.slews), len(group.setup.loads)
    return [(0, 0), (rows - 1, columns - 1)]


# VALUES AT ONE STEP

def with_step(setup, group_name: str, units: float):
    stepped = dataclasses.replace(setup, steps=setup.steps.replaced(group_name, units))
    for group in cell_groups(stepped):
        if group.name == group_name:
            return getattr(group, "group", group)     # a delay group inside its grid adapter
    raise StudyError(f"{setup.name} has no group {group_name}")


def check_values(group: CheckGroup, points: list, runner) -> dict:
    cases = {(t, slews): (t, slews) for t, slews, _ in points}
    priors = {(t, slews): prior for t, slews, prior in points}
    return group.search(cases, lambda key, found: priors[key], runner)


def grid_values(group, points: list, runner) -> dict:
    pairs = [(variant, point) for variant in group.variants for point in points]
    decks = [group.build(variant, point) for variant, point in pairs]
    found = {}
    for (variant, point), deck, result in zip(pairs, decks, runner.map(decks)):
        if not result.measured:
            raise CharError(f"{group.cell} {group.name}: {deck.name} did not switch ({result.reason})")
        value = group.evaluate(deck, result.values)
        found[(variant, point)] = value if isinstance(value, dict) else {"capacitance": value}
    return found


@dataclass
class Outcome:
    cell: str
    group: str
    points: list
    runs: list = field(default_factory=list)
    chosen: float | None = None
    error: str | None = None
    checks: bool = True
    grid: list = field(default_factory=list)
    decks: int = 0
    cpu: float = 0.0


def study(setup, name: str, runner) -> Outcome:
    base = with_step(setup, name, STEPS[0])
    checks = isinstance(base, CheckGroup)
    if checks:
        try:
            points = check_points(base)
        except StudyError as error:
            return Outcome(setup.name, name, [], error=str(error))
        labels = [f"{base.tables[t].table} {slews[0]:g}/{slews[1] if slews[1] is not None else '-'} ns" for t, slews, _ in points]
    else:
        points = grid_points(base)
        labels = [f"slew {setup.slews[i]:g} ns, load {setup.loads[j]:g} pF" for i, j in points]
    outcome = Outcome(setup.name, name, labels, checks=checks, grid=[] if checks else points)
    decks, cpu = runner.simulated + runner.cached, children_cpu()
    try:
        for units in STEPS:
            group = with_step(setup, name, units)
            outcome.runs.append(check_values(group, points, runner) if checks else grid_values(group, points, runner))
            outcome.chosen = choose(f"{setup.name} {name}", outcome.runs, share_only=SHARE_ONLY)
            if outcome.chosen is not None:
                break
    except (StudyError, CharError) as error:
        outcome.error = str(error)
    outcome.decks = runner.simulated + runner.cached - decks
    outcome.cpu = children_cpu() - cpu
    return outcome


# STARTING STATES OF THE LATCH HOLD

class DcStart(LevelCheckGroup):
    """Trials that start from the DC solution at their start levels, with no priming edges."""

    def primed(self, trial):
        setup = self.setup
        sequence = Sequence(setup, self.model, setup.slews[0], self.load)
        sequence.levels, sequence.q = trial.start, trial.q
        sequence.timeline = Timeline(setup.corner.vdd, trial.start)
        measures = Measures(setup)
        prime = self.level_checks(measures, "prime", trial.q, sequence.time - sequence.gap / 2, ("X1",))
        sequence.wait(setup.unit)
        return sequence, measures, prime


def start_states(setup, units: float, runner) -> dict:
    group = with_step(setup, ISSUE_GROUP, units)
    t = next(t for t, table in enumerate(group.tables) if table.table == ISSUE_TABLE)
    prior = interpolate(group, t, ISSUE_SLEWS)
    start = group.tables[t].trials[0].start
    if len(group.tables[t].trials) != 1 or not all(start.values()):
        raise StudyError(f"{ISSUE_CELL} {ISSUE_GROUP} {ISSUE_TABLE}: expected one trial from every input high, "
                         f"found {[trial.start for trial in group.tables[t].trials]}")
    dc = DcStart(group.setup, group.model, group.name, group.tables, group.committed)
    found, decks = {}, []
    for label, chosen in (("primed", group), ("dc", dc)):
        found[label] = chosen.search({(t, "issue"): (t, ISSUE_SLEWS)}, lambda key, found: prior, runner)[(t, "issue")]

    # levels of the latch's isolated stack nodes as the checked edges begin, at the DC start's hold
    for chosen in (group, dc):
        trial = chosen.tables[t].trials[0]
        begin = chosen.primed(trial)[0].time
        deck = chosen.build(trial, ISSUE_SLEWS, found["dc"], "stack")
        lines = [f"{node} FIND v(x1.{node}) AT={begin:.9g}" for node in STACK_NODES]
        text = deck.text.replace("echo ", "".join(f"meas tran {line}\n" for line in lines) + "echo ", 1)
        decks.append(dataclasses.replace(deck, text=text, measures=deck.measures + list(STACK_NODES)))
    for label, deck, result in zip(("primed", "dc"), decks, runner.map(decks)):
        if not result.measured:
            raise StudyError(f"{deck.name}: {result.reason}")
        found[f"{label}_nodes"] = {node: result.values[node] for node in STACK_NODES}
    return found


# REPORT

def ps(value: float) -> str:
    return f"{value * 1e3:.2f}"


def step_table(setup_groups: dict, outcomes: dict) -> str:
    lines = [f"# Generated by tools/step_study.py ({COMMAND}) from its own ngspice runs at {CORNER}; "
             "regenerate, do not edit.",
             f"# Largest time step of each arc group in time units (1 ns times the corner's delay scale). "
             f"A group the study did not decide keeps {DEFAULT_UNITS:g}.", ""]
    for cell, names in setup_groups.items():
        lines.append(f"[{cell}]")
        for name in names:
            outcome = outcomes.get((cell, name))
            units = outcome.chosen if outcome is not None and outcome.chosen is not None else DEFAULT_UNITS
            lines.append(f"{name} = {units:g}")
        lines.append("")
    return "\n".join(lines)


def value_text(value) -> str:
    if isinstance(value, dict):
        return ", ".join(f"{metric} {number:.5g}" for metric, number in sorted(value.items()))
    return ps(value)


def report(setup_groups: dict, outcomes: dict, starts: dict | None, version: str, total: tuple, when: str,
           args_text: str, budget: int = DECK_BUDGET) -> str:
    studied = [outcome for outcome in outcomes.values() if outcome.chosen is not None]
    failed = [outcome for outcome in outcomes.values() if outcome.error]
    unstudied = [(cell, name) for cell, names in setup_groups.items() for name in names
                 if (cell, name) not in outcomes]
    lines = ["# Time-step convergence study", "",
             f"Generated by tools/step_study.py (`{COMMAND}`, here `{args_text}`) on {when}, {version}, "
             f"{total[0]} decks ({total[1]} simulated) and {total[2]:.0f} CPU s. Regenerate, do not edit.", "",
             f"Each arc group at {CORNER} is run with the largest time step at "
             + ", ".join(f"{units:g}" for units in STEPS)
             + " time units in turn, halving until no value at the group's points moves by a resolution or more. "
             "The chosen step is the largest whose values all lie within one resolution of the next halving's. "
             "A check value is the product's own bisection, seeded by the committed table, and its resolution is "
             "max(0.4 ps, 0.8 % of the value). Delay, slew and energy take the same resolution in library units "
             "(0.4 ps or 0.4 fJ, or 0.8 %), and capacitance takes 0.8 % alone.", "",
             f"Check groups are studied at two entries of each table of the committed fragment, its largest and the "
             f"one nearest zero where the table changes sign (else its smallest), because those are the trials closest "
             f"to failing, {POINTS_PER_GROUP} at most a group. The latch hold of {ISSUE_CELL} also takes the point of "
             f"the issue ({ISSUE_TABLE}, D at {ISSUE_SLEWS[0]} ns, GATE at {ISSUE_SLEWS[1]} ns). Delay and energy "
             "groups are studied in every side state at the fastest slew with the smallest load and the slowest slew "
             "with the largest, and capacitance in every state at its one slew. Leakage decks set their own step and are not studied.", "",
             "Groups are taken in order: the hold and removal of the latches, the other checks of the latches, the "
             "flip-flops' and the clock gate's checks, the scan flip-flop's checks, then the delay, energy and "
             f"capacitance groups. A group starts only while the study has used fewer than {budget:,} decks, and a "
             f"group not reached keeps {DEFAULT_UNITS:g} units.", "",
             f"{len(studied)} groups decided, {len(failed)} failed, {len(unstudied)} not studied.", ""]
    changed = [outcome for outcome in studied if outcome.chosen != DEFAULT_UNITS]
    lines += ["## Groups whose step changes", ""]
    lines += [f"- {outcome.cell} {outcome.group}: {outcome.chosen:g} units" for outcome in changed] or ["- none"]
    lines.append("")
    for cell, names in setup_groups.items():
        lines += [f"## {cell}", "", "| group | point | " + " | ".join(f"{units:g}" for units in STEPS)
                  + " | chosen | decks |", "|---" * (len(STEPS) + 4) + "|"]
        for name in names:
            outcome = outcomes.get((cell, name))
            if outcome is None:
                lines.append(f"| {name} | not studied | " + " | " * len(STEPS) + f"{DEFAULT_UNITS:g} (kept) | |")
                continue
            chosen = f"{outcome.chosen:g}" if outcome.chosen is not None else f"failed: {outcome.error}"
            rows = check_rows(outcome) if outcome.checks else grid_rows(outcome)
            if not rows:
                rows = [("; ".join(outcome.points), [""] * len(STEPS))]
            for number, (label, cells) in enumerate(rows):
                tail = f"{chosen} | {outcome.decks} |" if number == 0 else " | |"
                lines.append(f"| {name if number == 0 else ''} | {label} | " + " | ".join(cells) + f" | {tail}")
        lines.append("")
    lines += ["Check values are in ps. A delay, energy or capacitance group gives, per point, the number of "
              "values (every metric of every side state) at the first step and, at each halving, the largest move "
              "from the step before in resolutions, with its metric and side state.", ""]
    if starts:
        lines += ["## Starting states of the latch hold", "",
                  f"{ISSUE_CELL} {ISSUE_GROUP} {ISSUE_TABLE} at D {ISSUE_SLEWS[0]} ns and GATE {ISSUE_SLEWS[1]} ns, "
                  f"at {starts['units']:g} units:", "",
                  "| start | hold (ps) |", "|---|---|",
                  f"| the project's priming (reset, then the inputs toggled to every input high) | {ps(starts['primed'])} |",
                  f"| DC solution with every input high | {ps(starts['dc'])} |", "",
                  f"Levels of the stack nodes of the kit subckt one time unit after priming, as the checked edges "
                  f"begin (trial at the DC start's hold):", "",
                  "| start | " + " | ".join(f"{node} (V)" for node in STACK_NODES) + " |",
                  "|---" * (len(STACK_NODES) + 1) + "|",
                  *[f"| {label} | " + " | ".join(f"{starts[key + '_nodes'][node]:.3f}" for node in STACK_NODES) + " |"
                    for label, key in (("primed", "primed"), ("DC", "dc"))], ""]
    return "\n".join(lines)


def check_rows(outcome) -> list:
    rows = []
    for number, key in enumerate(outcome.runs[0] if outcome.runs else []):
        cells = [ps(run[key]) if key in run else "" for run in outcome.runs]
        rows.append((outcome.points[number], cells + [""] * (len(STEPS) - len(cells))))
    return rows


def grid_rows(outcome) -> list:
    rows = []
    for number, label in enumerate(outcome.points):
        point = outcome.grid[number]
        keys = [key for key in (outcome.runs[0] if outcome.runs else {}) if key[1] == point]
        cells = [f"{sum(len(outcome.runs[0][key]) for key in keys)} values"] if outcome.runs else []
        for coarse, fine in zip(outcome.runs, outcome.runs[1:]):
            moves = [(abs(coarse[key][metric] - value) / limit(metric, value), metric, key[0])
                     for key in keys for metric, value in fine[key].items()]
            share, metric, variant = max(moves)
            cells.append(f"{share:.2f} ({metric}, v{variant})")
        rows.append((label, cells + [""] * (len(STEPS) - len(cells))))
    return rows


def order(cell: str, name: str) -> tuple:
    """Latch hold and removal first, then the other checks (latches, flip-flops, gate), then the rest."""
    latch = cell in ("sg13g2_dlhrq_1", "sg13g2_dllrq_1")
    check = name.split("_")[0] in ("hold", "setup", "recovery", "removal", "pulse", "nonseq")
    first = latch and name.split("_")[0] in ("hold", "removal")
    return (0 if first else 1 if check and latch else 2 if check and cell != "sg13g2_sdfbbp_1" else 3 if check else 4,
            CELLS.index(cell))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="step_study")
    parser.add_argument("--group", action="append", help="cell/group to study; every group when left out")
    parser.add_argument("--decks", type=int, default=DECK_BUDGET, help="deck budget; no group starts beyond it")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--steps", type=Path, default=TABLE)
    parser.add_argument("--out", type=Path, default=ROOT / "reports" / "step_study.md")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    # make starts a background job with SIGINT ignored; take it back so that an interrupt stops the runs
    signal.signal(signal.SIGINT, signal.default_int_handler)
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    args_text = " ".join(["tools/step_study.py", *(argv if argv is not None else sys.argv[1:])])
    try:
        setups = {cell: make_setup(cell, CORNER) for cell in CELLS}
        setup_groups = {cell: [group.name for group in cell_groups(setup) if group.name not in OWN_STEP]
                        for cell, setup in setups.items()}
        wanted = [(cell, name) for cell, names in setup_groups.items() for name in names]
        if args.group:
            unknown = [text for text in args.group if tuple(text.split("/")) not in wanted]
            if unknown:
                raise StudyError(f"no such group: {', '.join(unknown)}")
            wanted = [pair for pair in wanted if "/".join(pair) in args.group]
        wanted.sort(key=lambda pair: order(*pair))
        version = ngspice_version().strip()
        runner = Runner(setups[CELLS[0]].kit, args.build, args.jobs)
        started = children_cpu()
        outcomes, starts = {}, None
        args.out.parent.mkdir(parents=True, exist_ok=True)
        for cell, name in wanted:
            if runner.simulated + runner.cached >= args.decks:
                break
            outcome = study(setups[cell], name, runner)
            outcomes[(cell, name)] = outcome
            print(f"{cell} {name}: {outcome.chosen if outcome.chosen is not None else outcome.error} "
                  f"({outcome.decks} decks, {outcome.cpu:.0f} CPU s)", flush=True)
            if (cell, name) == (ISSUE_CELL, ISSUE_GROUP) and outcome.chosen is not None:
                starts = dict(start_states(setups[cell], outcome.chosen, runner), units=outcome.chosen)
                print(f"{cell} {name} starting states: {starts}", flush=True)
            # Both files are written after every group, so a run stopped for time keeps what it decided.
            total = (runner.simulated + runner.cached, runner.simulated, children_cpu() - started)
            args.steps.write_text(step_table(setup_groups, outcomes))
            args.out.write_text(report(setup_groups, outcomes, starts, version, total, when, args_text, args.decks))
    except (StudyError, CharError, CornerError, KitError, RunFailed, OSError) as error:
        print(f"step study: {error}", file=sys.stderr)
        return 1
    except (KeyboardInterrupt, Interrupted):
        print("step study: interrupted; the files hold the groups decided so far", file=sys.stderr)
        return 130
    failed = [f"{cell} {name}" for (cell, name), outcome in outcomes.items() if outcome.error]
    if failed:
        print(f"step study: not decided for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
