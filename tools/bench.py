#!/usr/bin/env python3
import argparse
import math
import resource
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spcorner.char import cell_groups, make_setup  # noqa: E402
from spcorner.constraints import BRACKET_SHARE, CheckGroup, resolution  # noqa: E402
from spcorner.flipflop import EdgeGroup  # noqa: E402
from spcorner.sequential import FlipFlop  # noqa: E402
from spcorner.sim import Runner  # noqa: E402

CELL, CORNER = "sg13g2_dfrbp_2", "tt_1p20V_25C"
POINTS = [(i, j) for i in (0, 3, 6) for j in (0, 3, 6)] + [(1, 1)]    # ten decks of the clk group
VALUES_PER_DECK = 12       # delay and slew of Q and Q_N on both edges, and four energies
MIN_SPEEDUP = 1.7
CHECK_POINTS = [(0, 0), (1, 2), (3, 3)]     # setup of D, rise and fall, from the committed table


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
    args = parser.parse_args()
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
        prior = group.prior(key, {})
        bracket = 2 * max(BRACKET_SHARE * abs(prior), 4 * resolution(prior))
        steps.append(2 + math.log2(bracket / resolution(found[key])))
    print(f"bench: {group.name}, {len(cases)} values: {runner.simulated / len(cases):.1f} simulations per value "
          f"(references included), against 2 + log2(bracket / resolution) = {sum(steps) / len(steps):.1f}; "
          f"{cpu / len(cases):.1f} CPU s per value")


if __name__ == "__main__":
    raise SystemExit(main())
