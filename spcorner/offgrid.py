import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .char import ROOT, cell_groups, left_out, make_setup, point_left_out, read_cell, set_aside
from .constraints import FLOOR_NS, SHARE, Bracket, CheckGroup, window, within
from .corners import CornerError
from .grid import CharError
from .kit import KitError
from .sim import Runner, RunFailed

CHECKS = {f"{check}_{edge}": check for check in ("setup", "hold", "recovery", "removal") for edge in ("rising", "falling")}
CHECKS["min_pulse_width"] = "pulse"
# OpenSTA judges a non-sequential check only with a clock on the related pin, and reports it by this name
CHECKS.update(non_seq_setup_rising="non-sequential setup", non_seq_hold_rising="non-sequential hold")
LIBRARY_RE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+(-?\d+(?:\.\d+)?)\s+"
                        r"library ((?:non-sequential )?(?:setup|hold|recovery|removal)) time\s*$")
BORROW_RE = re.compile(r"^\s*library (setup) time\s+(-?\d+(?:\.\d+)?)\s*$")     # a latch's time borrowing
PULSE_RE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+required pulse width \((high|low)\)\s*$")


class GateError(RuntimeError):
    pass


# POINTS

def read_points(path: Path) -> list[dict]:
    if not path.is_file():
        raise GateError(f"{path} not found")
    try:
        points = tomllib.loads(path.read_text()).get("point")
    except tomllib.TOMLDecodeError as error:
        raise GateError(f"{path}: {error}") from None
    if not isinstance(points, list) or not points:
        raise GateError(f"{path} lists no [[point]]")
    for number, point in enumerate(points, 1):
        for key in ("cell", "pin", "related_pin", "timing_type", "table", "constrained_slew"):
            if not isinstance(point.get(key), (str, float, int)) or isinstance(point.get(key), bool):
                raise GateError(f"{path}: point {number} lacks {key}")
        if point["timing_type"] not in CHECKS:
            raise GateError(f"{path}: point {number} has timing type {point['timing_type']}, not a check")
        if point["timing_type"] != "min_pulse_width" and not isinstance(point.get("related_slew"), (float, int)):
            raise GateError(f"{path}: point {number} lacks related_slew")
        if "corner" in point and not isinstance(point["corner"], str):
            raise GateError(f"{path}: point {number} names its corner by a {type(point['corner']).__name__}, "
                            "not a string")
    return points


def of_corner(points: list[dict], corner: str, log=print) -> list[dict]:
    """The points judged at a corner: those that name no corner, and those that name it."""
    kept = [point for point in points if point.get("corner", corner) == corner]
    if len(kept) < len(points):
        log(f"{len(points) - len(kept)} points belong to other corners")
    return kept


def label(point: dict) -> str:
    related = "" if point["timing_type"] == "min_pulse_width" else f" against {point['related_pin']}"
    return f"{point['cell']} {point['timing_type']} {point['table']} of {point['pin']}{related}"


# OPENSTA

def parse_check(output: str, check: str, edge: str) -> float:
    """The check value OpenSTA reports, in the library's sign: setup, hold and the rest as tabled."""
    marker = output.find("SPCORNER POINT")
    if marker < 0:
        raise GateError("OpenSTA did not reach the check report")
    found = []
    for line in output[marker:].splitlines():
        if check == "pulse":
            match = PULSE_RE.match(line)
            if match:
                if match.group(2) != ("high" if edge == "rise" else "low"):
                    raise GateError(f"OpenSTA reported the {match.group(2)} pulse, not the one asked for")
                found.append(float(match.group(1)))
        else:
            match = LIBRARY_RE.match(line)
            kind, value = (match.group(3), match.group(1)) if match else (None, None)
            match = BORROW_RE.match(line)
            if match:
                kind, value = match.groups()
            if kind:
                if kind != check:
                    raise GateError(f"OpenSTA reported a {kind} time, not {check}")
                value = float(value)
                found.append(-value if check.endswith(("setup", "recovery")) else value)
    if len(found) != 1:
        raise GateError(f"OpenSTA reported {len(found)} {check} values, not one")
    return found[0]


def sta_check(library: Path, cell: str, point: dict, scale: float) -> float:
    if shutil.which("sta") is None:
        raise GateError("sta is not on PATH")
    netlist = ROOT / "sta" / f"{cell}.v"
    if not netlist.is_file():
        raise GateError(f"{netlist} not found")
    check = CHECKS[point["timing_type"]]
    environment = dict(os.environ, SPCORNER_LIB=str(library.resolve()), SPCORNER_NETLIST=str(netlist),
                       SPCORNER_TOP=f"one_{cell}", SPCORNER_CHECK=check.split()[-1], SPCORNER_PIN=point["pin"],
                       SPCORNER_RELATED=point["related_pin"], SPCORNER_EDGE=point["table"].split("_")[0],
                       SPCORNER_CONSTRAINED_SLEW=f"{point['constrained_slew'] * scale:.6g}",
                       SPCORNER_RELATED_SLEW=f"{point.get('related_slew', 0.0) * scale:.6g}",
                       SPCORNER_SCALE=f"{scale:.9g}")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / "offgrid.tcl")],
                          env=environment, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"^\s*(Warning|Error)", output, re.M):
        raise GateError(f"OpenSTA failed on {label(point)}:\n{output.strip()}")
    return parse_check(output, check, point["table"].split("_")[0])


# DIRECT BISECTION

def check_group(setup, point: dict) -> tuple[CheckGroup, int]:
    for group in cell_groups(setup):
        if not isinstance(group, CheckGroup):
            continue
        for number, table in enumerate(group.tables):
            arc = table.arc
            if (arc["pin"], arc.get("related_pin", arc["pin"]), arc["timing_type"], table.table) == \
                    (point["pin"], point["related_pin"], point["timing_type"], point["table"]):
                return group, number
    for entry in left_out(read_cell(setup.name), setup.corner.name):
        if (entry.pin, entry.related_pin, entry.timing_type) == (point["pin"], point["related_pin"], point["timing_type"]):
            raise GateError(f"{label(point)} is left out of the library while {entry.key} stands in signoff/pending, "
                            "so the point cannot be judged")
    raise GateError(f"{label(point)} is not a check the description lists")


def arc_left_out(point: dict, corner: str, log=print) -> bool:
    return point_left_out(point, corner, label(point), log)


def measure(point: dict, corner: str, library: Path, runner: Runner) -> tuple[float, float]:
    setup = make_setup(point["cell"], corner)
    scale = setup.corner.scale
    table = sta_check(library, point["cell"], point, scale)
    group, number = check_group(setup, point)
    related = None if group.pulse else round(point["related_slew"] * scale, 6)
    slews = (round(point["constrained_slew"] * scale, 6), related)
    # The leading trial at the window's two ends settles the verdict; the bisection inside reports the error.
    return table, group.direct(number, slews, Bracket(*window(table)), runner)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m spcorner.offgrid",
                                     description="Checks read by OpenSTA off the grid against direct bisection.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--points", type=Path, required=True)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        if not args.lib.is_file():
            raise GateError(f"{args.lib} not found")
        points = [point for point in set_aside(of_corner(read_points(args.points), args.corner), args.corner)
                  if not arc_left_out(point, args.corner)]
        if not points:
            raise GateError(f"every point of {args.points} is on a cell left out of the {args.corner} library")
        runner = Runner(make_setup(points[0]["cell"], args.corner).kit, args.build / "checks", 1)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda point: measure(point, args.corner, args.lib, runner), points))
    except (GateError, CharError, CornerError, KitError, RunFailed) as error:
        print(f"off-grid checks: {error}", file=sys.stderr)
        return 1

    passed = failed = 0
    worst = (0.0, "")
    for point, (table, direct) in zip(points, results):
        good = within(table, direct)
        passed, failed = passed + good, failed + (not good)
        error = table - direct
        share = error / abs(direct) * 100 if direct else float("inf")
        if abs(error) > abs(worst[0]):
            worst = (error, label(point))
        slews = f"slew {point['constrained_slew']}" + ("" if point["timing_type"] == "min_pulse_width"
                                                       else f" and {point['related_slew']}")
        print(f"{'pass' if good else 'FAIL'} {label(point)} at {slews} ns: OpenSTA {table * 1000:.2f} ps, "
              f"ngspice {direct * 1000:.2f} ps, error {error * 1000:+.2f} ps ({share:+.2f} %)")
    print(f"off-grid checks at {args.corner}: worst error {worst[0] * 1000:+.2f} ps on {worst[1]}; "
          f"bound {SHARE * 100:g} % or {FLOOR_NS * 1000:g} ps")
    asked = runner.simulated + runner.cached
    print(f"{asked} decks ({runner.simulated} simulated, {runner.cached} cached) for {len(points)} points, "
          f"{asked / len(points):.1f} a point")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
