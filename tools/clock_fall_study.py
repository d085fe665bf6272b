#!/usr/bin/env python3
import argparse
import dataclasses
import sys
from dataclasses import dataclass
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spcorner.char import ROOT, cell_groups, children_cpu, make_setup  # noqa: E402
from spcorner.constraints import CheckGroup  # noqa: E402
from spcorner.corners import CornerError  # noqa: E402
from spcorner.grid import CharError  # noqa: E402
from spcorner.kit import KitError, ngspice_version  # noqa: E402
from spcorner.sim import RunFailed, Runner  # noqa: E402

COMMAND = "make clock-fall-study"
CELL = "sg13g2_sdfbbp_1"
CORNER = "tt_1p20V_25C"
GROUP = "nonseq_setup_SET_B"
TABLE = "rise_constraint"
POINTS = ((0, 0), (3, 3), (6, 6), (6, 0))      # (SET_B, RESET_B) slew indices
CLOCK_SLEWS = (0.0186, 2.5074)                  # ns
DATA = (1, 0)

COARSE_PS = range(-200, 281, 40)    # fall offset from the SET_B crossing
COARSE_STEP_PS = 40
FINE_STEP_PS = 10
SHOWN_PS = (20, 40)                 # offsets either side of the worst given in the report
EXTENSIONS = 3                      # coarse steps added beyond an edge that holds the worst
REFINEMENTS = 4
RESOLUTION_NS = 0.0004
WIDENINGS = 8


class StudyError(RuntimeError):
    pass


# SEARCH

def least_passing(low: float, high: float, resolution: float = RESOLUTION_NS, floor: float = 0.0):
    """Least passing separation; yields separations to try and is sent their verdicts.

    The bracket's ends are taken on trust and tried only when the bisection ends against one of
    them, which saves two decks a search where the bracket holds. An end that does not hold is
    moved out by the bracket's width, doubled each time.
    """
    low, high = max(low, floor), max(high, floor + resolution)
    width = high - low
    low_failed = high_passed = False
    for _ in range(WIDENINGS + 1):
        while high - low > resolution:
            middle = 0.5 * (low + high)
            if (yield middle):
                high, high_passed = middle, True
            else:
                low, low_failed = middle, True
        if not high_passed:
            if (yield high):
                high_passed = True
            else:
                low, low_failed, high = high, True, high + width
                width *= 2
                continue
        if not low_failed:
            if low <= floor:
                raise StudyError(f"a separation of {low * 1000:.1f} ps still passes")
            if (yield low):
                high, low = low, max(floor, low - width)
                width *= 2
                continue
            low_failed = True
        return high
    raise StudyError(f"no bracket after {WIDENINGS} widenings ({low * 1000:.1f} to {high * 1000:.1f} ps)")


def run_all(searches: dict, deck_of, verdict_of, runner) -> dict:
    """Every search of searches (key to a least_passing generator) in lock step, one batch a round."""
    found, asked = {}, {}
    for key, search in searches.items():
        asked[key] = next(search)
    while asked:
        keys = list(asked)
        decks = [deck_of(key, asked[key]) for key in keys]
        results = runner.map(decks)
        for key, deck, result in zip(keys, decks, results):
            try:
                asked[key] = searches[key].send(verdict_of(key, result.values))
            except StopIteration as done:
                found[key] = done.value
                del asked[key]
    return found


# FALL OFFSETS

def worst_offset(curve: dict) -> int:
    """The offset of the largest separation; a tie goes to the earlier offset."""
    return max(sorted(curve), key=lambda phi: curve[phi])


def extended(curve: dict, step: int = COARSE_STEP_PS) -> list[int]:
    """A coarse step past the end of the scan when the worst lies on that end."""
    worst = worst_offset(curve)
    if worst == min(curve):
        return [worst - step]
    if worst == max(curve):
        return [worst + step]
    return []


def refined(curve: dict, step: int = FINE_STEP_PS, reach: int = max(SHOWN_PS)) -> list[int]:
    """Offsets around the worst, at the fine step out to reach, that the curve lacks."""
    worst = worst_offset(curve)
    around = [worst + sign * distance for distance in range(step, reach + 1, step) for sign in (-1, 1)]
    return sorted(phi for phi in around if phi not in curve)


def bracket(curve: dict, phi: int, base: float) -> tuple[float, float]:
    """Separations (ns) to start the search at phi from: its nearest neighbours, or the no-fall value."""
    below = [other for other in curve if other < phi]
    above = [other for other in curve if other > phi]
    near = [curve[max(below)]] if below else []
    near += [curve[min(above)]] if above else []
    if not near:
        return base - 0.005, base + 0.100
    return min(near) - 0.005, max(near) + 0.010


# DECKS

class ClockFall(CheckGroup):
    """The release trials with CLK falling phi after the SET_B crossing and then held low."""

    def __init__(self, group: CheckGroup, fall: tuple[float, float] | None):
        super().__init__(group.setup, group.model, group.name, group.tables, {}, group.probe_times)
        self.fall = fall        # offset from the earlier release's crossing and fall slew, ns

    def place(self, sequence, trial, slews, separation_ns):
        if self.fall is None:
            return super().place(sequence, trial, slews, separation_ns)
        phi, slew = self.fall
        clock = self.model.clock
        fall_ramp = self.setup.ramp(slew)
        first_cross = self.crossing(trial.start[trial.pin], self.ramps(slews)[0])
        to_fall_cross = self.crossing(1, fall_ramp)
        # A slow fall well ahead of the release would start before the rest ends, so the rest is lengthened.
        sequence.wait(max(0.0, to_fall_cross - phi * 1e-9 - first_cross))
        con_start, rel_start, end = super().place(sequence, trial, slews, separation_ns)
        fall_start = con_start + first_cross + phi * 1e-9 - to_fall_cross
        sequence.timeline.ramp(clock, fall_start, fall_ramp, 0)
        return con_start, rel_start, max(end, fall_start + fall_ramp)


def release_trial(group: CheckGroup, data: int):
    """The group's settle trial of its SET_B table, with the clock high and D at data through the scan mux."""
    tables = [table for table in group.tables if table.table == TABLE]
    if not tables:
        raise StudyError(f"{group.name} has no {TABLE} table")
    trials = [trial for trial in tables[0].trials if trial.rule == "settle"]
    if not trials:
        raise StudyError(f"{group.name} {TABLE} has no settle trial")
    start = dict(trials[0].start, **{group.model.clock: 1, "D": data, "SCD": 0, "SCE": 0})
    return dataclasses.replace(trials[0], levels=tuple(sorted(start.items())))


# STUDY

@dataclass
class Case:
    point: tuple
    slews: tuple                # SET_B and RESET_B slews, ns
    clock_slew: float
    data: int
    base: float                 # least passing separation with the clock held high, ns
    curve: dict                 # fall offset (ps) to least passing separation (ns)
    decks: int
    simulated: int
    cpu: float

    @property
    def worst(self) -> int:
        return worst_offset(self.curve)


class Study:
    def __init__(self, setup, runner: Runner):
        groups = [group for group in cell_groups(setup) if getattr(group, "name", None) == GROUP]
        if not groups:
            raise StudyError(f"{setup.name} has no group {GROUP}")
        self.group = groups[0]
        self.setup = setup
        self.runner = runner

    def searches(self, wanted: dict) -> dict:
        """Least passing separations (ns) of wanted: key (slews, data, fall) to its bracket."""
        trials = {data: release_trial(self.group, data) for data in DATA}
        groups = {}

        def deck_of(key, separation):
            slews, data, fall = key
            if fall not in groups:
                groups[fall] = ClockFall(self.group, fall)
            tag = f"d{data}_" + ("held" if fall is None else f"c{fall[1]:g}_p{fall[0] * 1000:+.0f}")
            return groups[fall].build(trials[data], slews, separation, tag)

        def verdict_of(key, values):
            return self.group.judge(trials[key[1]], values, None)

        return run_all({key: least_passing(*limits) for key, limits in wanted.items()}, deck_of, verdict_of,
                       self.runner)

    def bases(self, points: list, written: dict) -> dict:
        wanted = {}
        for point in points:
            prior = written[point]
            for data in DATA:
                wanted[(self.slews(point), data, None)] = (prior - 0.040, prior + 0.010)
        found = self.searches(wanted)
        return {(point, data): found[(self.slews(point), data, None)] for point in points for data in DATA}

    def slews(self, point) -> tuple:
        return self.setup.slews[point[0]], self.setup.slews[point[1]]

    def case(self, point, clock_slew: float, data: int, base: float) -> Case:
        decks, simulated, cpu = self.runner.simulated + self.runner.cached, self.runner.simulated, children_cpu()
        slews = self.slews(point)
        curve = {}

        def scan(offsets):
            keys = {phi: (slews, data, (phi / 1000, clock_slew)) for phi in offsets}
            found = self.searches({key: bracket(curve, phi, base) for phi, key in keys.items()})
            curve.update({phi: found[key] for phi, key in keys.items()})

        scan(COARSE_PS)
        for _ in range(EXTENSIONS):
            more = extended(curve)
            if not more:
                break
            scan(more)
        for _ in range(REFINEMENTS):
            more = refined(curve)
            if not more:
                break
            scan(more)
        return Case(point, slews, clock_slew, data, base, curve,
                    self.runner.simulated + self.runner.cached - decks, self.runner.simulated - simulated,
                    children_cpu() - cpu)


def release_entries(setup, points: list, runner) -> dict:
    """The release trials' non-sequential setup of SET_B against RESET_B at the points (ns), searched
    directly: the table is left out of the written library, so no fragment holds it."""
    group = next((group for group in cell_groups(setup) if getattr(group, "name", "") == GROUP), None)
    if group is None:
        raise StudyError(f"{CELL} has no group {GROUP}")
    t = next((t for t, table in enumerate(group.tables) if table.table == TABLE), None)
    if t is None:
        raise StudyError(f"{CELL} {GROUP} has no {TABLE} table")
    cases = {(t, point): (t, group.slews(point)) for point in points}
    found = group.search(cases, lambda key, found: group.guess(group.slews(key[1])), runner)
    return {point: found[(t, point)] for point in points}


# REPORT

def ps(value: float | None) -> str:
    return "not run" if value is None else f"{value * 1000:.1f}"


def report(cases: list[Case], written: dict, skipped: list, version: str, total: tuple) -> str:
    simulated, cpu = total
    lines = ["# Non-sequential setup against a clock fall", "",
             f"Generated by `{COMMAND}` (`tools/clock_fall_study.py`). Regenerate it, do not edit it.", "",
             f"The non-sequential setup of SET_B against RESET_B on {CELL} at {CORNER} starts with both pins "
             "asserted and CLK high, releases SET_B and then RESET_B a separation s later, and passes when Q "
             "ends low and Q_N high by the settle rule of the tables (within 10 % of the rail at the end, never "
             "leaving that band once in it, one threshold crossing). Here CLK also falls once, its threshold "
             "crossing phi after the SET_B crossing, and stays low. D is 1 or 0 through the scan mux "
             "(SCE = SCD = 0). For each phi the least passing s is bisected to "
             f"{RESOLUTION_NS * 1000:.1f} ps. phi is scanned every {COARSE_STEP_PS} ps from {min(COARSE_PS)} to "
             f"{max(COARSE_PS)} ps, extended where the worst lies on an end, and then every {FINE_STEP_PS} ps "
             f"out to {max(SHOWN_PS)} ps either side of the worst until the worst stays put.", "",
             "We give the least passing s with the clock held high (no fall) beside it, from the same trial, "
             "and the release trials' table entry, searched directly (the table is left out of the written "
             "library), which also covers the clock-low trials and the probe trial.", "",
             f"Run: {simulated} decks simulated ({cpu:.0f} CPU seconds) of the kit netlist with ngspice {version}, "
             "the held-high searches included. Decks are counted per case with cached ones included, CPU "
             "seconds cover the decks simulated in this run only.", "",
             "## Worst clock fall per case", "",
             "Separations are in ps and slews in ns. The columns at phi ± 20 and ± 40 ps show how sharp "
             "the peak is.", "",
             "| SET_B, RESET_B slew | CLK fall slew | D | table entry | held high | worst phi | s at worst | "
             "phi -40 | phi -20 | phi +20 | phi +40 | decks | CPU s |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    for case in cases:
        worst = case.worst
        side = [case.curve.get(worst + offset) for offset in (-40, -20, 20, 40)]
        lines.append(f"| {case.slews[0]:g}, {case.slews[1]:g} | {case.clock_slew:g} | {case.data} | "
                     f"{ps(written[case.point])} | {ps(case.base)} | {worst:+d} | {ps(case.curve[worst])} | "
                     + " | ".join(ps(value) for value in side) + f" | {case.decks} | {case.cpu:.0f} |")
    if skipped:
        lines += ["", "Not run: " + ", ".join(skipped) + "."]
    lines += ["", "## Every offset", ""]
    for case in cases:
        lines += [f"Slews {case.slews[0]:g} and {case.slews[1]:g} ns, CLK fall {case.clock_slew:g} ns, D = "
                  f"{case.data}.", "", "| phi (ps) | s (ps) |", "|---:|---:|"]
        lines += [f"| {phi:+d} | {ps(value)} |" for phi, value in sorted(case.curve.items())]
        lines.append("")
    return "\n".join(lines)


def point_argument(text: str) -> tuple:
    try:
        point = tuple(int(index) for index in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not two slew indices such as 3,3") from None
    if point not in POINTS:
        raise argparse.ArgumentTypeError(f"{text!r} is not one of the study's points "
                                         + " ".join(f"{i},{j}" for i, j in POINTS))
    return point


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="clock_fall_study")
    parser.add_argument("--point", type=point_argument, action="append",
                        help="SET_B and RESET_B slew indices, such as 3,3; every point of the study when left out")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=ROOT / "reports" / "non_seq_clock_fall.md")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    points = [point for point in POINTS if point in (args.point or POINTS)]
    planned = [(point, clock_slew, data) for point in points for clock_slew in CLOCK_SLEWS for data in DATA]
    skipped = [f"slews ({i}, {j}) by choice" for i, j in POINTS if (i, j) not in points]
    try:
        setup = make_setup(CELL, CORNER, with_left_out=True)
        version = ngspice_version().strip()
        runner = Runner(setup.kit, args.build, args.jobs)
        started = children_cpu()
        written = release_entries(setup, POINTS, runner)
        study = Study(setup, runner)
        bases = study.bases(points, written)
        cases = []
        args.out.parent.mkdir(parents=True, exist_ok=True)
        for number, (point, clock_slew, data) in enumerate(planned):
            case = study.case(point, clock_slew, data, bases[(point, data)])
            cases.append(case)
            print(f"slews {case.slews}, fall {clock_slew:g} ns, D={data}: worst phi {case.worst:+d} ps, "
                  f"s {ps(case.curve[case.worst])} ps ({case.decks} decks)", flush=True)
            # Written after every case, so a run stopped for time leaves the cases it finished.
            rest = [f"slews {study.slews(point)} with a {clock_slew:g} ns fall and D = {data} (not reached)"
                    for point, clock_slew, data in planned[number + 1:]]
            total = (runner.simulated, children_cpu() - started)
            args.out.write_text(report(cases, written, skipped + rest, version, total))
    except (StudyError, CharError, CornerError, KitError, RunFailed, OSError) as error:
        print(f"clock fall study: {error}", file=sys.stderr)
        return 1
    print(f"{args.out}: {runner.simulated + runner.cached} decks ({runner.simulated} simulated, "
          f"{runner.cached} cached)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
