#!/usr/bin/env python3
"""Where the check tables of a corner bend between their grid points: direct bisections at the mid-point of
each interval of both axes against bilinear interpolation of the characterised grid. A slew is added to an
axis where any table of the group misses 5 % or 5 ps at the mid-point of one of its intervals; the index it
gives is written to spcorner/check_index.toml, and the groups so changed are characterised again before the
next round studies their new halves."""
import argparse
import fcntl
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spcorner.char import (NOMINAL_TEMPLATE, CharError, cell_groups, children_cpu, clock_group,  # noqa: E402
                           make_setup, meas_folder, read_ratio)
from spcorner.constraints import (CHECK_INDEX_FILE, EXTRA_RELATED_SLEWS, Bracket,  # noqa: E402
                                  CheckGroup, check_axes, read_check_index)
from spcorner.corners import CornerError  # noqa: E402
from spcorner.kit import KitError, ngspice_version  # noqa: E402
from spcorner.offgrid import window, within  # noqa: E402
from spcorner.sim import RunFailed, Runner  # noqa: E402
from spcorner.table import interpolate, linear  # noqa: E402

COMMAND = "tools/check_grid_study.py --corner {corner}"
CELLS = ("sg13g2_dfrbp_2", "sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")
DIGITS = 6      # significant digits of a mid-point at a delay scale of 1


class StudyError(RuntimeError):
    pass


# AXES AND POINTS
def middle(low: float, high: float) -> float:
    return float(f"{0.5 * (low + high):.{DIGITS}g}")


def base_axes(group: CheckGroup) -> list[list[float]]:
    """The group's axes at a delay scale of 1: the study's index where it has one, else the kit's slews."""
    setup = group.setup
    studied = check_axes(setup, group.name)
    if studied is not None:
        return [axis for axis in studied if axis is not None]
    slews = [float(slew) for slew in setup.kit.template(NOMINAL_TEMPLATE)[0]]
    if group.pulse:
        return [slews]
    return [slews, sorted(set(slews) | set(EXTRA_RELATED_SLEWS.get((setup.name, group.name), ())))]


def scaled(axis: list[float], scale: float) -> list[float]:
    return [round(slew * scale, 6) for slew in axis]


def study_points(axes: list[list[float]]) -> list[tuple[int, int | None, tuple]]:
    """Each study point as (axis split by it, interval, slews at a delay scale of 1): the mid-point of each
    constrained interval at every related slew, and of each related interval at every constrained slew."""
    points = []
    constrained = axes[0]
    related = axes[1] if len(axes) == 2 else [None]
    for i in range(len(constrained) - 1):
        for r in related:
            points.append((0, i, (middle(constrained[i], constrained[i + 1]), r)))
    if len(axes) == 2:
        for j in range(len(related) - 1):
            for c in constrained:
                points.append((1, j, (c, middle(related[j], related[j + 1]))))
    return points


def grid_tables(group: CheckGroup, path: Path) -> list[list]:
    """Each table of the group from its characterisation, which must be on the group's present index."""
    if not path.is_file():
        raise StudyError(f"{path} not found (run make char CELL={group.cell} CORNER={group.setup.corner.name} "
                         f"GROUP={group.name})")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    entries = data.get("min_pulse_width" if group.pulse else "constraints")
    if not isinstance(entries, list):
        raise StudyError(f"{path}: no {'min_pulse_width' if group.pulse else 'constraints'} entries")
    tables = []
    for table in group.tables:
        arc = table.arc
        entry = next((entry for entry in entries if entry.get("pin") == arc["pin"]
                      and entry.get("timing_type") == arc["timing_type"] and entry.get("when") == arc.get("when")
                      and (group.pulse or entry.get("related_pin") == arc.get("related_pin"))), None)
        if entry is None or table.table not in entry.get("tables", {}):
            raise StudyError(f"{path}: no {table.table} of {arc['pin']} {arc['timing_type']}")
        index = [entry.get("index_1")] if group.pulse else [entry.get("index_1"), entry.get("index_2")]
        if index != group.index:
            raise StudyError(f"{path}: characterised on another index than the group's present one (run make char "
                             f"CELL={group.cell} CORNER={group.setup.corner.name} GROUP={group.name} again)")
        tables.append(entry["tables"][table.table])
    return tables


def read_of(group: CheckGroup, values) -> callable:
    if group.pulse:
        return lambda slews: linear(group.index[0], values, slews[0])
    return lambda slews: interpolate(group.index[0], group.index[1], values, *slews)


# ONE GROUP
def study_group(group: CheckGroup, path: Path, runner) -> tuple[list[dict], list[list[float]]]:
    """One row per table and study point, and the group's axes (delay scale of 1) with a slew added in every
    interval where a row misses."""
    scale = group.setup.corner.scale
    axes = base_axes(group)
    if [scaled(axis, scale) for axis in axes] != group.index:
        raise StudyError(f"{group.cell} {group.name}: its index is not its study axes times k")
    tables = grid_tables(group, path)
    points = study_points(axes)
    cases, library = {}, {}
    for t, values in enumerate(tables):
        read = read_of(group, values)
        for n, (_, _, slews) in enumerate(points):
            at = tuple(None if slew is None else round(slew * scale, 6) for slew in slews)
            key = (t, f"study {n}")
            cases[key] = (t, at)
            library[key] = read(at)
    # Every trial at both ends of the window of direct values that the table value is within the bound of:
    # where they bracket the value, the point passes; a miss is bisected on from there to its value.
    windows = {key: window(value) for key, value in library.items()}
    held = group.holds(cases, windows, runner)
    missed = [key for key, good in held.items() if not good]
    found, unsolved = {}, {}

    def bisect(key):
        # one search a miss, so that a miss whose bracket cannot be closed stops only itself
        try:
            found.update(group.search({key: cases[key]}, lambda _, __: Bracket(*windows[key]), runner))
        except CharError as error:      # the search reports a bracket it cannot close as a CharError
            unsolved[key] = str(error)

    with ThreadPoolExecutor(max_workers=max(1, runner.jobs)) as pool:
        list(pool.map(bisect, missed))
    rows = []
    for (t, name), (_, at) in cases.items():
        axis, interval, slews = points[int(name.split()[1])]
        direct = found.get((t, name))
        # a value bisected to the window's very end (a direct value on the bound) passes; a miss that the
        # bisection cannot bracket stays a miss, with its reason
        good = held[(t, name)] if direct is None else within(library[(t, name)], direct)
        rows.append({"table": t, "axis": axis, "interval": interval, "slews": slews, "library": library[(t, name)],
                     "direct": direct, "pass": good, "unsolved": unsolved.get((t, name))})
    return rows, denser(axes, rows)


def denser(axes: list[list[float]], rows: list[dict]) -> list[list[float]]:
    """The axes with the mid-point of every interval where a row misses added to the axis it splits."""
    split = [set() for _ in axes]
    for row in rows:
        if not row["pass"]:
            split[row["axis"]].add(row["interval"])
    return [sorted(set(axis) | {middle(axis[i], axis[i + 1]) for i in intervals}) for axis, intervals in zip(axes, split)]


# THE INDEX FILE
def write_index(path: Path, entries: dict) -> None:
    lines = ["# Generated by tools/check_grid_study.py (make check-grid-study CORNER=...); regenerate, do not edit.",
             "# Check groups whose index the study made denser than the kit's slews at a corner. Slews are in ns",
             "# at a delay scale of 1 and scale with the corner; a pulse group has no related axis.", ""]
    for (corner, cell, name), (constrained, related) in sorted(entries.items()):
        lines += ["[[group]]", f'corner = "{corner}"', f'cell = "{cell}"', f'group = "{name}"',
                  "constrained = [" + ", ".join(f"{x:g}" for x in constrained) + "]"]
        if related is not None:
            lines.append("related = [" + ", ".join(f"{x:g}" for x in related) + "]")
        lines.append("")
    path.write_text("\n".join(lines))


# REPORT
def share(library: float, direct: float) -> float:
    return (library - direct) / abs(direct) if direct else float("inf")


def report(corner: str, scale: float, studied: list, version: str, decks: int, simulated: int, cpu: float,
           command: str | None = None, round_: int = 1) -> str:
    before = ("the kit's slews times k" if round_ == 1 else
              f"the index that round {round_ - 1} gave, on which the groups it made denser were characterised again")
    lines = [f"# Check grid study at {corner}, round {round_}", "",
             f"Generated by `{command or COMMAND.format(corner=corner)}`. Regenerate it, do not edit it. Round "
             f"{round_} studies the tables on {before}.", "",
             f"Every check table of {', '.join(dict.fromkeys(f'`{group.cell}`' for group, *_ in studied))}, each "
             "on the index it was characterised on, is bisected directly at the mid-point of each interval of its constrained axis at "
             "every related slew, and of each interval of its related axis at every constrained slew, with the "
             "trials and criterion of its group, from the window of direct values within the bound of the off-grid "
             "check gate (5 % or 5 ps) of the table's bilinear interpolation (linear for a pulse table). A point "
             "passes where every trial passes at the window's top and one fails at its bottom; a miss is bisected "
             "on to its value. A slew is added at the mid-point of every interval where any table of the group "
             "misses.", "",
             f"Slews are in ns at a delay scale of 1; at {corner} they are multiplied by k = {scale:.6g}. Checks "
             "are in ns at the corner. The error is (table - direct) / |direct|.", "",
             f"Run: {decks} decks ({simulated} simulated, the rest from the deck cache; {cpu:.0f} CPU seconds for "
             f"those simulated) of the kit netlist with ngspice {version}.", "",
             "## Groups", "",
             "| cell | group | index | points | misses | largest miss | slews added |",
             "|---|---|---|---:|---:|---:|---|"]
    misses = []
    for group, rows, axes, denser in studied:
        failed = [row for row in rows if not row["pass"]]
        worst = max((row for row in failed if row["direct"] is not None),
                    key=lambda row: abs(share(row["library"], row["direct"])), default=None)
        size = " by ".join(str(len(axis)) for axis in axes)
        added = []
        for name, old, new in zip(("constrained", "related"), axes, denser):
            extra = sorted(set(new) - set(old))
            if extra:
                added.append(f"{name} " + ", ".join(f"{x:g}" for x in extra))
        largest = ("within the bound" if not failed else "not bracketed" if worst is None
                   else f"{share(worst['library'], worst['direct']) * 100:+.2f} %")
        lines.append(f"| {group.cell} | {group.name} | {size} | {len(rows)} | {len(failed)} | {largest} | "
                     f"{'; '.join(added) or 'none'} |")
        misses += [(group, row) for row in failed]
    lines += ["", "## Misses", ""]
    if not misses:
        lines.append("none")
    else:
        lines += ["| cell | table | constrained slew | related slew | table value | direct | error |",
                  "|---|---|---:|---:|---:|---:|---:|"]
        for group, row in misses:
            table = group.tables[row["table"]]
            arc = table.arc
            constrained, related = row["slews"]
            direct, error = (("not bracketed", row["unsolved"]) if row["direct"] is None else
                             (f"{row['direct']:.6g}", f"{share(row['library'], row['direct']) * 100:+.2f} %"))
            lines.append(f"| {group.cell} | {arc['pin']} {arc['timing_type']} {table.table} | {constrained:g} | "
                         f"{'' if related is None else f'{related:g}'} | {row['library']:.6g} | {direct} | {error} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="check_grid_study")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--cell", action="append", help="a cell to study (default: the four of the always-on block)")
    parser.add_argument("--group", action="append", help="a check group to study (default: every one)")
    parser.add_argument("--round", type=int, default=1,
                        help="the round this run makes, for its report: 1 studies the kit's slews times k")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    if args.round < 1:
        parser.error("--round must be at least 1")
    out = args.out or ROOT / "reports" / f"check_grid_{args.corner}_round{args.round}.md"
    try:
        entries = read_check_index(CHECK_INDEX_FILE)
        version = ngspice_version().strip()
        studied, runner, started = [], None, children_cpu()
        for cell in args.cell or CELLS:
            setup = make_setup(cell, args.corner)
            groups = cell_groups(setup)
            folder = meas_folder(args.build, args.corner, cell)
            clock = clock_group(groups)
            ratio = None if clock is None else read_ratio(folder / f"{clock.name}.json", setup)
            checks = [group for group in groups if isinstance(group, CheckGroup)]
            for group in checks:
                group.ratio = ratio
            runner = runner or Runner(setup.kit, args.build, args.jobs)
            for group in checks:
                if args.group and group.name not in args.group:
                    continue
                rows, denser = study_group(group, folder / f"{group.name}.json", runner)
                axes = base_axes(group)
                studied.append((group, rows, axes, denser))
                print(f"{cell} {group.name}: {sum(not row['pass'] for row in rows)} of {len(rows)} points miss",
                      flush=True)
                if denser != axes:
                    entries[(args.corner, cell, group.name)] = (denser[0], denser[1] if len(denser) == 2 else None)
        if not studied:
            raise StudyError(f"no check group of {', '.join(args.cell or CELLS)} is named {', '.join(args.group)}")
    except (StudyError, CharError, CornerError, KitError, RunFailed, OSError) as error:
        print(f"check grid study: {error}", file=sys.stderr)
        return 1
    # the groups this run did not study as the file holds them now, so that studies of other cells or
    # corners may run beside it
    ours = {(args.corner, group.cell, group.name) for group, *_ in studied}
    with open(CHECK_INDEX_FILE.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        others = {key: axes for key, axes in read_check_index(CHECK_INDEX_FILE).items() if key not in ours}
        write_index(CHECK_INDEX_FILE, {**others, **{key: axes for key, axes in entries.items() if key in ours}})
    scale = studied[0][0].setup.corner.scale
    decks = runner.simulated + runner.cached
    out.parent.mkdir(parents=True, exist_ok=True)
    command = f"tools/check_grid_study.py --corner {args.corner} --round {args.round}" + "".join(
        f" --cell {cell}" for cell in args.cell or []) + "".join(f" --group {name}" for name in args.group or [])
    out.write_text(report(args.corner, scale, studied, version, decks, runner.simulated, children_cpu() - started,
                          command, args.round))
    missed = sum(not row["pass"] for _, rows, _, _ in studied for row in rows)
    changed = [f"{group.cell} {group.name}" for group, _, axes, denser in studied if denser != axes]
    print(f"{out}: {decks} decks ({runner.simulated} simulated); {missed} of "
          f"{sum(len(rows) for _, rows, _, _ in studied)} points miss; "
          + (f"denser index for {', '.join(changed)} in {CHECK_INDEX_FILE.relative_to(ROOT)}" if changed else "no group needs a denser index"))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
