#!/usr/bin/env python3
"""Where the delay index bends: direct runs inside each interval against bilinear interpolation."""
import argparse
import dataclasses
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from spcorner.char import cell_groups, children_cpu, make_setup  # noqa: E402
from spcorner.grid import CharError, Grid, run_grid, selections, worst  # noqa: E402
from spcorner.groups import GridGroup  # noqa: E402
from spcorner.kit import open_kit  # noqa: E402
from spcorner.sim import Runner  # noqa: E402
from spcorner.table import interpolate  # noqa: E402

CELLS = ("sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")
CORNER = "tt_1p20V_25C"
LIMIT_PCT = 5.0
ROUNDS = 3
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
INDEX_FILE = ROOT / "spcorner" / "index.toml"


# STUDY POINTS
def inside(low: float, high: float) -> list[float]:
    """The arithmetic and geometric mid-points of an interval, the second only where it differs."""
    points = [0.5 * (low + high)]
    geometric = math.sqrt(low * high)
    if abs(geometric - points[0]) > 0.05 * (high - low):
        points.insert(0, geometric)
    return [round(point, 6) for point in points]


def refine(index: list[float], intervals: set[int]) -> tuple[list[float], dict[int, int]]:
    """The index with study points inside the given intervals, and where each old point went."""
    out, where = [], {}
    for position, value in enumerate(index):
        where[position] = len(out)
        out.append(value)
        if position in intervals and position + 1 < len(index):
            out += inside(value, index[position + 1])
    return out, where


def interval_of(index: list[float], value: float) -> int:
    for position in range(len(index) - 1):
        if index[position] < value < index[position + 1]:
            return position
    raise ValueError(f"{value} lies on or outside the index {index}")


# ONE GROUP
def study_group(group_name: str, full, runner, slew_intervals: set[int], load_intervals: set[int]) -> list[dict]:
    """Errors of bilinear interpolation at the study points of one delay group, one row per table value."""
    base = next(group for group in cell_groups(full) if group.name == group_name).group
    setup = base.setup
    rows, columns = len(setup.slews), len(setup.loads)
    grid, chosen = run_grid(base, runner, rows, columns)
    tables = {(entry["pin"], entry["related_pin"], entry["timing_type"], entry.get("when")): entry["tables"]
              for entry in base.assemble(grid, chosen)["timing"]}

    slews, slew_at = refine(setup.slews, slew_intervals)
    loads, load_at = refine(setup.loads, load_intervals)
    fine_setup = dataclasses.replace(full, delay_slews=slews, delay_loads=loads)
    fine = next(group for group in cell_groups(fine_setup) if group.name == group_name).group
    picks = selections(fine)

    fine_grid, fine_chosen = Grid(), {}
    for (variant, (i, j)), metrics in grid.values.items():
        fine_grid.values[(variant, (slew_at[i], load_at[j]))] = metrics
    for ((i, j), key), variant in chosen.items():
        fine_chosen[((slew_at[i], load_at[j]), key)] = variant

    # a study point is simulated in every state chosen at the grid points around it
    old_rows = sorted(slew_at.values())
    old_columns = sorted(load_at.values())
    wanted = {}
    for I in range(len(slews)):
        for J in range(len(loads)):
            if I in old_rows and J in old_columns:
                continue
            if I not in old_rows and J not in old_columns:
                continue        # centres are left out: both axes are judged along grid lines
            below_i = max(r for r in old_rows if r <= I)
            above_i = min(r for r in old_rows if r >= I)
            below_j = max(c for c in old_columns if c <= J)
            above_j = min(c for c in old_columns if c >= J)
            around = {(a, b) for a in (below_i, above_i) for b in (below_j, above_j)}
            wanted[(I, J)] = {fine_chosen[(point, key)] for point in around for key in picks}
    pairs = [(variant, point) for point, variants in wanted.items() for variant in sorted(variants)]
    decks = [fine.build(variant, point) for variant, point in pairs]
    results = runner.map(decks)
    for (variant, point), deck, result in zip(pairs, decks, results):
        if not result.measured:
            raise CharError(f"{setup.name} {group_name}: {deck.name} did not switch ({result.reason})")
        fine_grid.values[(variant, point)] = fine.evaluate(deck, result.values)
    for point, variants in wanted.items():
        for key, (metric, pool) in picks.items():
            allowed = {v: fine_grid.get(v, point)[metric] for v in variants if pool is None or v in pool}
            fine_chosen[(point, key)] = worst(allowed)

    # centres are not studied, yet the group's assembly wants every point: they take the values of the
    # grid point below them, which no comparison reads
    for I in range(len(slews)):
        for J in range(len(loads)):
            if I in old_rows or J in old_columns:
                continue
            below = (max(r for r in old_rows if r <= I), max(c for c in old_columns if c <= J))
            for key in picks:
                variant = fine_chosen[(below, key)]
                fine_chosen[((I, J), key)] = variant
                fine_grid.values.setdefault((variant, (I, J)), fine_grid.get(variant, below))

    found = []
    assembled = fine.assemble(fine_grid, fine_chosen)["timing"]
    for entry in assembled:
        coarse = tables[(entry["pin"], entry["related_pin"], entry["timing_type"], entry.get("when"))]
        for table in [name for name in TIMING if name in entry["tables"]]:
            for I, J in wanted:
                direct = entry["tables"][table][I][J]
                value = interpolate(setup.slews, setup.loads, coarse[table], slews[I], loads[J])
                found.append({
                    "cell": setup.name, "group": group_name, "pin": entry["pin"],
                    "related_pin": entry["related_pin"], "timing_type": entry["timing_type"],
                    "when": entry.get("when") or "-", "table": table,
                    "slew": slews[I], "load": loads[J],
                    "axis": "load" if I in old_rows else "slew",
                    "interval": interval_of(setup.loads, loads[J]) if I in old_rows else interval_of(setup.slews, slews[I]),
                    "direct": direct, "library": value, "error_pct": 100.0 * (value - direct) / direct})
    return found


# THE INDEX
def split(index: list[float], intervals: set[int]) -> list[float]:
    """The index with a point at the geometric mid-point of each interval named."""
    out = []
    for position, value in enumerate(index):
        out.append(value)
        if position in intervals:
            out.append(round(math.sqrt(value * index[position + 1]), 6))
    return out


def failing(rows: list[dict], axis: str, limit: float = LIMIT_PCT) -> set[int]:
    """Intervals of one axis where some table misses the limit."""
    return {row["interval"] for row in rows if row["axis"] == axis and abs(row["error_pct"]) > limit}


def worst_rows(rows: list[dict], axis: str) -> dict:
    """The largest error per interval of an axis, each with its row."""
    found = {}
    for row in rows:
        if row["axis"] != axis:
            continue
        known = found.get(row["interval"])
        if known is None or abs(row["error_pct"]) > abs(known["error_pct"]):
            found[row["interval"]] = row
    return found


def write_index(path: Path, slews: list[float], loads: list[float], command: str) -> None:
    text = (f"# Generated by tools/index_study.py ({command}); regenerate, do not edit.\n"
            "# Index of delay, slew and internal-power tables. Slews are in ns at a delay scale of 1 and\n"
            "# scale with the corner; loads are in pF and stay as they are at every corner.\n"
            f"slews = [{', '.join(f'{value:g}' for value in slews)}]\n"
            f"loads = [{', '.join(f'{value:g}' for value in loads)}]\n")
    path.write_text(text)


def report(path: Path, rounds: list[dict], slews: list[float], loads: list[float], command: str, decks: int, cpu: float,
           cells: list[str]):
    lines = [f"<!-- Generated by tools/index_study.py ({command}); regenerate, do not edit. -->",
             "# Index study of the delay tables", "",
             f"Every delay group of {', '.join(cells)} at tt_1p20V_25C was run on its grid and, inside each "
             "interval, at the arithmetic and geometric mid-points along one axis (the other on a grid "
             "point), in every side state chosen at the grid points around. Each direct value is "
             "compared with bilinear interpolation of the grid, and an interval where any delay or slew "
             f"misses by more than {LIMIT_PCT:g} % gets a point at its geometric mid-point, then the new "
             f"halves are studied again, for at most {ROUNDS} rounds. Errors are the library's "
             "interpolated value less the direct one, over the direct one.", ""]
    for number, found in enumerate(rounds, 1):
        lines += [f"## Round {number}", "", f"Slews (ns): {', '.join(f'{v:g}' for v in found['slews'])}", "",
                  f"Loads (pF): {', '.join(f'{v:g}' for v in found['loads'])}", ""]
        for axis in ("load", "slew"):
            index = found["loads"] if axis == "load" else found["slews"]
            lines += [f"Worst error per {axis} interval:", "",
                      "| interval | cell | group | arc | table | slew (ns) | load (pF) | library | direct | error |",
                      "|---|---|---|---|---|---|---|---|---|---|"]
            for interval, row in sorted(worst_rows(found["rows"], axis).items()):
                arc = f"{row['related_pin']} to {row['pin']} {row['timing_type']}" + \
                    ("" if row["when"] == "-" else f" when {row['when']}")
                lines.append(f"| {index[interval]:g} to {index[interval + 1]:g} | {row['cell']} | {row['group']} | "
                             f"{arc} | {row['table']} | {row['slew']:g} | {row['load']:g} | {row['library']:.4g} | "
                             f"{row['direct']:.4g} | {row['error_pct']:+.2f} % |")
            lines.append("")
        per_class = {}
        for row in found["rows"]:
            key = (row["group"].split("_")[0], row["table"])
            per_class[key] = max(per_class.get(key, 0.0), abs(row["error_pct"]))
        lines += ["Worst error per arc class (group kind and table):", "", "| group kind | table | worst |",
                  "|---|---|---|"]
        lines += [f"| {kind} | {table} | {value:.2f} % |" for (kind, table), value in sorted(per_class.items())]
        lines += ["", f"Intervals split: slew {sorted(found['split_slews']) or 'none'}, "
                      f"load {sorted(found['split_loads']) or 'none'}.", ""]
    lines += ["## Result", "", f"Slews (ns at a delay scale of 1): {', '.join(f'{v:g}' for v in slews)}", "",
              f"Loads (pF): {', '.join(f'{v:g}' for v in loads)}", "",
              f"The study ran {decks} decks that were not in the cache, {cpu:.0f} CPU s.", ""]
    path.write_text("\n".join(lines))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", nargs="*", default=list(CELLS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--out", type=Path, default=ROOT / "reports" / "index_study.md")
    parser.add_argument("--index", type=Path, default=INDEX_FILE)
    args = parser.parse_args(argv)
    command = "make index-study" if args.cells == list(CELLS) else \
        f"tools/index_study.py --cells {' '.join(args.cells)}"

    kit = open_kit()
    slews, loads = [list(axis) for axis in kit.template("TIMING_DELAY_7x7ds1")]
    runner = Runner(kit, args.build, args.jobs, failed=args.build / "failed" / "index_study")
    cpu = children_cpu()
    slew_intervals, load_intervals = set(range(len(slews) - 1)), set(range(len(loads) - 1))
    rounds = []
    for _ in range(ROUNDS):
        rows = []
        for cell in args.cells:
            setup = dataclasses.replace(make_setup(cell, CORNER, kit=kit), delay_slews=slews, delay_loads=loads)
            for group in cell_groups(setup):
                if isinstance(group, GridGroup):
                    print(f"index study: {cell} {group.name} on {len(slews)} by {len(loads)}", flush=True)
                    rows += study_group(group.name, setup, runner, slew_intervals, load_intervals)
        split_slews, split_loads = failing(rows, "slew"), failing(rows, "load")
        rounds.append({"slews": slews, "loads": loads, "rows": rows,
                       "split_slews": split_slews, "split_loads": split_loads})
        if not split_slews and not split_loads:
            break
        new_slews, new_loads = split(slews, split_slews), split(loads, split_loads)
        # only the halves of a split interval are studied in the next round
        slew_intervals = {new_slews.index(slews[i]) for i in split_slews} | \
                         {new_slews.index(slews[i]) + 1 for i in split_slews}
        load_intervals = {new_loads.index(loads[i]) for i in split_loads} | \
                         {new_loads.index(loads[i]) + 1 for i in split_loads}
        slews, loads = new_slews, new_loads
    else:
        print(f"index study: intervals still miss {LIMIT_PCT:g} % after {ROUNDS} rounds", file=sys.stderr)
        report(args.out, rounds, slews, loads, command, runner.simulated, children_cpu() - cpu, args.cells)
        return 1
    write_index(args.index, slews, loads, command)
    report(args.out, rounds, slews, loads, command, runner.simulated, children_cpu() - cpu, args.cells)
    print(f"index study: slews {slews}, loads {loads}; {runner.simulated} decks simulated")
    return 0


if __name__ == "__main__":
    sys.exit(main())
