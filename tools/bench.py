#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spcorner.char import ROOT, cell_groups, characterise, make_setup, meas_folder, write_cell  # noqa: E402
from spcorner.constraints import CheckGroup, first_bracket, resolution  # noqa: E402
from spcorner.flipflop import EdgeGroup  # noqa: E402
from spcorner.sequential import FlipFlop  # noqa: E402
from spcorner.sim import Runner, children_cpu  # noqa: E402

CELL, CORNER = "sg13g2_dfrbp_2", "tt_1p20V_25C"
POINTS = [(i, j) for i in (0, 3, 6) for j in (0, 3, 6)] + [(1, 1)]    # ten decks of the clk group
VALUES_PER_DECK = 12       # delay and slew of Q and Q_N on both edges, and four energies
MIN_SPEEDUP = 1.7
CHECK_POINTS = [(0, 0), (1, 2), (3, 3)]     # setup of D, rise and fall, from the committed table
LIBRARY_CELLS = ("sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")


def timed_run(decks, folder: Path, kit, jobs: int) -> tuple[float, float]:
    if folder.exists():
        shutil.rmtree(folder)
    runner = Runner(kit, folder, jobs)
    cpu, wall = children_cpu(), time.perf_counter()
    results = runner.map(decks)
    wall, cpu = time.perf_counter() - wall, children_cpu() - cpu
    if runner.simulated != len(decks) or not all(result.measured for result in results):
        raise SystemExit("bench: a deck came from the cache or did not switch")
    return wall, cpu


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", type=Path, default=Path("build/bench"))
    parser.add_argument("--library", action="store_true",
                        help="characterise every group of the cells at one corner from an empty cache and report each")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--cells", nargs="*", default=list(LIBRARY_CELLS))
    parser.add_argument("--without-committed", action="store_true")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, help="write the whole-library report here as well")
    parser.add_argument("--restate", action="store_true",
                        help="recompute the first-bracket column of the report --out from the build's measurements")
    args = parser.parse_args()
    if args.restate:
        return restate(args)
    if args.library:
        return library_bench(args)
    setup = make_setup(CELL, CORNER)
    group = EdgeGroup(setup, FlipFlop.from_cell(setup.cell))
    decks = [group.build(group.variants[0], point) for point in POINTS]

    one_wall, one_cpu = timed_run(decks, args.build / "one", setup.kit, 1)
    two_wall, two_cpu = timed_run(decks, args.build / "two", setup.kit, 2)
    speedup = one_wall / two_wall
    values = VALUES_PER_DECK * len(decks)
    print(f"bench: {CELL} {CORNER} clk group, {len(decks)} decks, {values} table values")
    print(f"bench: 1 worker {one_wall:.1f} s wall, {one_cpu:.1f} CPU s, {one_cpu / values:.3f} CPU s per table value")
    print(f"bench: 2 workers {two_wall:.1f} s wall, {two_cpu:.1f} CPU s, speed-up {speedup:.2f} (at least {MIN_SPEEDUP})")
    check_bench(setup, args.build / "checks")
    return 0 if speedup >= MIN_SPEEDUP else 1


def check_bench(setup, folder: Path) -> None:
    """Simulations per check value, against the steps a bisection of the first bracket needs."""
    group = next(group for group in cell_groups(setup) if isinstance(group, CheckGroup) and group.name == "setup_D")
    if not group.committed:
        raise SystemExit(f"bench: {setup.name} has no committed check tables to start from")
    if folder.exists():
        shutil.rmtree(folder)
    runner = Runner(setup.kit, folder, 2)
    cases = {(t, point): (t, group.slews(point)) for t in range(len(group.tables)) for point in CHECK_POINTS}
    cpu = children_cpu()
    found = group.search(cases, group.prior, runner)
    cpu = children_cpu() - cpu
    steps = []
    for key in cases:
        low, high = first_bracket(group.prior(key, {}), None)
        steps.append(2 + max(0.0, math.log2((high - low) / resolution(found[key]))))
    print(f"bench: {group.name}, {len(cases)} values: {runner.simulated / len(cases):.1f} simulations per value "
          f"(references included), against 2 + log2(bracket / resolution) = {sum(steps) / len(steps):.1f}; "
          f"{cpu / len(cases):.1f} CPU s per value")


def entries(data: dict) -> list[tuple]:
    """Every check value of a group's measurement, keyed by table and index, with its value (ns)."""
    found = []
    for entry in data.get("constraints", []) + data.get("min_pulse_width", []):
        for table, values in entry["tables"].items():
            rows = values if isinstance(values[0], list) else [[value] for value in values]
            for i, row in enumerate(rows):
                for j, value in enumerate(row):
                    found.append(((entry["pin"], entry.get("related_pin"), entry["timing_type"], entry.get("when"),
                                   table), (i, j), value))
    return found


def first_steps(group: CheckGroup, data: dict) -> float:
    """Mean over the group's entries of the decks a bisection of the entry's first bracket needs: its two
    ends and log2(width / resolution) halvings. An entry without a committed value takes the bracket of an
    adjacent solved entry, as the search does once its neighbour is found."""
    # a pulse table's measurement names no related pin, so tables are matched without it
    values = {((pin, kind, when, table), point): value
              for (pin, _, kind, when, table), point, value in entries(data)}
    tables = {(table.arc["pin"], table.arc["timing_type"], table.arc.get("when"), table.table): t
              for t, table in enumerate(group.tables)}
    solved = {(tables[table_key], point): value for (table_key, point), value in values.items() if table_key in tables}
    if len(solved) != len(values):
        raise SystemExit(f"bench: {group.name}: {len(values) - len(solved)} measured entries match no table of the group")
    steps = []
    for (t, point), value in solved.items():
        prior = group.prior((t, point), {key: found for key, found in solved.items() if key != (t, point)})
        if prior is None:
            continue
        low, high = first_bracket(prior, 0.0 if group.pulse else None)
        steps.append(2 + max(0.0, math.log2((high - low) / resolution(value))))
    return sum(steps) / len(steps) if steps else float("nan")


def local(command: str) -> str:
    """A command line with its folders outside the checkout cut to their last part."""
    return re.sub(r"(?<=\s)/\S*/([^/\s]+)", r"\1", command)


def restate(args) -> int:
    """Recompute the first-bracket column of a whole-library report from its build's measurements, the
    other columns as the run printed them."""
    text = args.out.read_text()
    build = args.build / ("library-withheld" if args.without_committed else "library")
    lines = []
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| sg13g2_") and len(cells) == 7 and cells[4] != "-":
            cell, name = cells[0], cells[1]
            setup = make_setup(cell, args.corner, without_committed=args.without_committed)
            group = next(group for group in cell_groups(setup) if group.name == name)
            data = json.loads((meas_folder(build, args.corner, cell) / f"{name}.json").read_text())
            cells[6] = f"{first_steps(group, data):.1f}"
            line = "| " + " | ".join(cells) + " |"
        elif line.startswith("<!-- Generated by") and "restated by" not in line:
            line = local(line).replace("; regenerate, do not edit. -->",
                                "; its first-bracket column restated by tools/bench.py --restate; regenerate, do not edit. -->")
        if line.startswith("| cell |") and lines and lines[-1]:
            lines.append("")         # the table's blank line, which a report of an older bench lacked
        lines.append(line)
    args.out.write_text("\n".join(lines) + "\n")
    return 0


def library_bench(args) -> int:
    """Every group of the cells at one corner, from an empty cache: decks, CPU s, decks a check value and
    the decks a bisection of the first bracket needs."""
    build = args.build / ("library-withheld" if args.without_committed else "library")
    if build.exists():
        shutil.rmtree(build)
    lines = [f"bench: every group at {args.corner} from an empty cache, {args.jobs} workers on "
             f"{os.cpu_count()} cores (load {os.getloadavg()[0]:.1f} at the start)"
             + (", committed tables withheld" if args.without_committed else ""), "",
             "| cell | group | decks | CPU s | check values | decks a value | first-bracket decks a value |",
             "|---|---|---|---|---|---|---|"]
    print("\n".join(lines), flush=True)
    totals = {"decks": 0, "cpu": 0.0, "check_decks": 0, "values": 0}
    for cell in args.cells:
        stats = {}
        characterise(cell, args.corner, build, args.jobs, log=lambda line: None, stats=stats,
                     without_committed=args.without_committed)
        setup = make_setup(cell, args.corner, without_committed=args.without_committed)
        groups = {group.name: group for group in cell_groups(setup)}
        for name, (decks, _, cpu) in stats.items():
            data = json.loads((meas_folder(build, args.corner, cell) / f"{name}.json").read_text())
            count = len(entries(data))
            if isinstance(groups[name], CheckGroup):
                line = (f"| {cell} | {name} | {decks} | {cpu:.0f} | {count} | {decks / count:.1f} | "
                        f"{first_steps(groups[name], data):.1f} |")
                totals["check_decks"] += decks
                totals["values"] += count
            else:
                line = f"| {cell} | {name} | {decks} | {cpu:.0f} | - | - | - |"
            totals["decks"] += decks
            totals["cpu"] += cpu
            lines.append(line)
            print(line, flush=True)
        write_cell(cell, args.corner, build)
    summary = (f"bench: {totals['decks']} decks, {totals['cpu']:.0f} CPU s; {totals['check_decks']} check decks for "
               f"{totals['values']} check values, {totals['check_decks'] / max(totals['values'], 1):.2f} a value")
    lines.append("")
    lines.append(summary)
    print(summary)
    if args.out:
        command = local(" ".join(["tools/bench.py", *(arg for arg in sys.argv[1:])]))
        args.out.write_text(f"<!-- Generated by {command}; regenerate, do not edit. -->\n" + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
