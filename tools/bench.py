#!/usr/bin/env python3
import argparse
import resource
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spcorner.char import make_setup  # noqa: E402
from spcorner.flipflop import EdgeGroup  # noqa: E402
from spcorner.sequential import FlipFlop  # noqa: E402
from spcorner.sim import Runner  # noqa: E402

CELL, CORNER = "sg13g2_dfrbp_2", "tt_1p20V_25C"
POINTS = [(i, j) for i in (0, 3, 6) for j in (0, 3, 6)] + [(1, 1)]    # ten decks of the clk group
VALUES_PER_DECK = 12       # delay and slew of Q and Q_N on both edges, and four energies
MIN_SPEEDUP = 1.7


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
    print("bench: simulations per constraint value: not measured, timing checks are not built")
    return 0 if speedup >= MIN_SPEEDUP else 1


if __name__ == "__main__":
    raise SystemExit(main())
