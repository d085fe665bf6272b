import argparse
import copy
import dataclasses
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .char import ROOT, children_cpu, point_left_out, set_aside
from .corners import CornerError, load as load_corner
from .grid import Grid, selections, worst
from .groups import At, GridGroup
from .offgrid_energy import GateError, PointError, make_plans, numbers, one, read_library, run_decks, text_of
from .sim import Runner
from .table import interpolate

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"
SHARE = 0.05
FLOOR_NS = 0.002
COMBINATIONAL = "combinational"    # Liberty's timing_type where a timing group names none
AGREE = 1e-3        # OpenSTA against the project's own lookup of the same table
STA_SCRIPT = ROOT / "sta" / "dcalc.tcl"


def within(table: float, direct: float) -> bool:
    return abs(table - direct) <= max(SHARE * abs(direct), FLOOR_NS)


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
        for key in ("cell", "pin", "related_pin", "table"):
            if not isinstance(point.get(key), str) or not point[key]:
                raise GateError(f"{path}: point {number} lacks {key}")
        if not isinstance(point.setdefault("timing_type", COMBINATIONAL), str) or not point["timing_type"]:
            raise GateError(f"{path}: point {number} has an empty or non-text timing_type")
        if "when" in point and (not isinstance(point["when"], str) or not point["when"]):
            raise GateError(f"{path}: point {number} has an empty or non-text when")
        if point["table"] not in TABLES:
            raise GateError(f"{path}: point {number} names table {point['table']}, not one of {', '.join(TABLES)}")
        for key in ("slew", "load"):
            value = point.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise GateError(f"{path}: point {number} lacks a positive {key}")
        unknown = set(point) - {"cell", "pin", "related_pin", "timing_type", "when", "table", "slew", "load", "source"}
        if unknown:
            raise GateError(f"{path}: point {number} has unknown keys {', '.join(sorted(unknown))}")
    return points


def arc_left_out(point: dict, corner: str, log=print) -> bool:
    return point_left_out(point, corner, label(point), log)


def label(point: dict) -> str:
    text = f"{point['cell']} {point['related_pin']} to {point['pin']} {point['timing_type']} {point['table']}"
    return text + (f" when {point['when']}" if "when" in point else "")


# LIBRARY
def timing_groups(library, point: dict) -> list:
    """The delay timing groups of the point's output pin from its related pin, in library order."""
    cell = one([group for group in library.get_groups("cell") if group.args[0] == point["cell"]],
               f"cell {point['cell']} in the library")
    pin = one([group for group in cell.get_groups("pin") if group.args[0] == point["pin"]],
              f"pin {point['pin']} in {point['cell']}")
    return [group for group in pin.get_groups("timing")
            if text_of(group.get("related_pin")) == point["related_pin"]
            and any(table.group_name in TABLES for table in group.groups)]


def position_of(groups: list, point: dict) -> int:
    """Which of the timing groups holds the point's table."""
    found = [n for n, group in enumerate(groups)
             if (text_of(group.get("timing_type")) or COMBINATIONAL) == point["timing_type"]
             and text_of(group.get("when")) == point.get("when")
             and any(table.group_name == point["table"] for table in group.groups)]
    return one(found, f"timing group of {label(point)}")


def table_value(library, point: dict, slew: float, load: float) -> tuple[float, dict]:
    """The library's value at a point by the project's own bilinear lookup, and the table's entries
    keyed by their index values."""
    groups = timing_groups(library, point)
    group = groups[position_of(groups, point)]
    table = one([table for table in group.groups if table.group_name == point["table"]], f"table {label(point)}")
    where = label(point)
    templates = [item for item in library.get_groups("lu_table_template") if item.args == table.args]
    if len(templates) != 1:
        raise PointError(f"{where}: template {', '.join(map(str, table.args))} is not defined once")
    variables = [text_of(templates[0].get(f"variable_{axis}")) for axis in (1, 2)]
    if variables != [SLEW, LOAD]:
        raise PointError(f"{where}: template variables {variables} are not {SLEW} and {LOAD}")
    indices = []
    for axis in (1, 2):
        owner = table if any(a.name == f"index_{axis}" for a in table.attributes) else templates[0]
        index = one(numbers(owner, f"index_{axis}", where), f"index_{axis} row of {where}")
        if len(index) < 2 or any(high <= low for low, high in zip(index, index[1:])):
            raise PointError(f"{where}: index_{axis} is not increasing")
        indices.append(index)
    values = numbers(table, "values", where)
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise PointError(f"{where}: values do not fit index_1 by index_2")
    entries = {(x, y): values[i][j] for i, x in enumerate(indices[0]) for j, y in enumerate(indices[1])}
    return interpolate(indices[0], indices[1], values, slew, load), entries


# OPENSTA
ARC = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
ROW = re.compile(r"^(-?[0-9.eE+-]+) \| (.*)$")


def parse_dcalc(text: str) -> dict:
    """The arcs OpenSTA reports per point name: output edge, delay and slew in ns, and for each of the
    two the table entries it printed around the point, keyed by their index values."""
    found, name, arcs, current, columns = {}, None, None, None, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("SPCORNER UNREAD"):
            raise GateError(f"OpenSTA could not read the point line {line[16:]!r}")
        if line.startswith("SPCORNER POINT "):
            name, arcs, current = line.split(None, 2)[2], [], None
        elif line.startswith("SPCORNER END "):
            if name is None or line.split(None, 2)[2] != name:
                raise GateError(f"OpenSTA's report closes a point it did not open: {line!r}")
            found[name] = arcs
            name = None
        elif name is None:
            continue
        elif ARC.match(line):
            current = {"edge": "rise" if ARC.match(line).group(4) == "^" else "fall", "tables": []}
            arcs.append(current)
        elif line.startswith("-------"):
            if current is None:
                raise GateError(f"OpenSTA's report of {name} has a table outside any arc: {line!r}")
            current["tables"].append({})
            columns = None
        elif line.startswith("|") and current is not None and current["tables"] and "=" not in line:
            try:
                columns = [float(item) for item in line[1:].split()]
            except ValueError:
                raise GateError(f"OpenSTA's report of {name} has an unparsed index line {line!r}") from None
        elif ROW.match(line) and current is not None and current["tables"]:
            row, rest = ROW.match(line).groups()
            try:
                values = [float(item) for item in rest.split()]
            except ValueError:
                raise GateError(f"OpenSTA's report of {name} has an unparsed table line {line!r}") from None
            if columns is None or len(values) != len(columns):
                raise GateError(f"OpenSTA's report of {name} has a table row that fits no index: {line!r}")
            for column, value in zip(columns, values):
                current["tables"][-1][(float(row), column)] = value
        elif line.startswith(("Delay =", "Slew =")):
            if current is None:
                raise GateError(f"OpenSTA's report of {name} has a value outside any arc: {line!r}")
            key = "delay" if line.startswith("Delay") else "slew"
            try:
                current[key] = float(line.split("=", 1)[1])
            except ValueError:
                raise GateError(f"OpenSTA's report of {name} has an unparsed line {line!r}") from None
    if name is not None:
        raise GateError(f"OpenSTA's report of {name} ends before the point does")
    return found


def opensta(library: Path, cell: str, lines: list[str], folder: Path) -> dict:
    netlist = ROOT / "sta" / f"{cell}.v"
    if not netlist.is_file():
        raise GateError(f"{netlist} not found")
    folder.mkdir(parents=True, exist_ok=True)
    points = folder / f"{cell}.points"
    points.write_text("\n".join(lines) + "\n")
    environment = {**os.environ, "SPCORNER_LIB": str(library), "SPCORNER_NETLIST": str(netlist),
                   "SPCORNER_TOP": f"one_{cell}", "SPCORNER_POINTS": str(points)}
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], env=environment,
                             capture_output=True, text=True, timeout=600)
    except FileNotFoundError:
        raise GateError("sta (OpenSTA) is not on PATH") from None
    output = run.stdout + run.stderr
    (folder / f"{cell}.sta.txt").write_text(output)
    problems = [line for line in output.splitlines() if line.startswith(("Error", "Warning"))]
    if run.returncode != 0 or problems:
        raise GateError(f"OpenSTA on {cell} exited {run.returncode}: {'; '.join(problems[:3]) or output[-300:]}")
    return parse_dcalc(output)


# OpenSTA holds a table in single precision and prints six decimals, so a printed entry or index value of a
# slow corner's table (246.232986 for 246.233) differs from the library's text in its seventh digit
PRINTED_SHARE = 2e-7


def close(printed: float, written: float) -> bool:
    return abs(printed - written) <= max(1.5e-6, PRINTED_SHARE * abs(written))


def entry_at(entries: dict, index: tuple) -> float:
    """The library entry at a printed pair of index values, or NaN where none is that close."""
    found = [value for (row, column), value in entries.items() if close(index[0], row) and close(index[1], column)]
    return found[0] if len(found) == 1 else float("nan")


def sta_value(arcs: list, point: dict, entries: dict) -> float:
    """OpenSTA's value for the point's table: its report does not name a when or a timing type, so the
    arc is the one whose printed table entries are the library table's own."""
    edge = "rise" if point["table"] in ("cell_rise", "rise_transition") else "fall"
    key, position = ("delay", 0) if point["table"].startswith("cell_") else ("slew", 1)
    values = set()
    for arc in arcs:
        if arc["edge"] != edge or key not in arc or len(arc["tables"]) != 2:
            continue
        printed = arc["tables"][position]
        if printed and all(close(value, entry_at(entries, index)) for index, value in printed.items()):
            values.add(arc[key])
    if len(values) != 1:
        raise PointError(f"{'no' if not values else len(values)} arcs of OpenSTA's report hold the library table")
    return values.pop()


# DIRECT RUNS
def group_of(groups: list, point: dict):
    """The delay group whose edges are those of the related pin."""
    found = []
    for group in groups:
        if not isinstance(group, GridGroup):
            continue
        inner = group.group
        pin = getattr(inner, "pin", None) or inner.model.clock
        if pin == point["related_pin"]:
            found.append(inner)
    return one(found, f"delay group of {point['related_pin']} in {point['cell']}")


class Plan:
    """Every side state of the point's group at the point, chosen as the group chooses on its grid."""

    def __init__(self, point: dict, setup, groups: list):
        self.point = point
        # a copy that holds X1 alone: the second instance serves the energy split, which this gate reads nothing of
        self.group = copy.copy(group_of(groups, point))
        self.group.delay_only = True
        self.slew = round(point["slew"] * setup.corner.scale, 6)
        self.load = point["load"]
        at = At(self.slew, self.load)
        self.variants = list(self.group.variants)
        self.decks = [self.group.build(variant, at) for variant in self.variants]

    def value(self, outcomes: dict) -> tuple[float, object]:
        grid, chosen = Grid(), {}
        for variant, deck in zip(self.variants, self.decks):
            outcome = outcomes[deck.text]
            if isinstance(outcome, Exception):
                raise PointError(f"run failed: {outcome}")
            if not outcome.measured:
                raise PointError(f"{deck.name} did not switch ({outcome.reason})")
            grid.values[(variant, (0, 0))] = self.group.evaluate(deck, outcome.values)
        for key, (metric, pool) in selections(self.group).items():
            allowed = {v: grid.get(v, (0, 0))[metric] for v in self.variants if pool is None or v in pool}
            if allowed:
                chosen[((0, 0), key)] = worst(allowed)
        # the group's own assembly, on a one-point grid, picks the table and its state
        single = copy.copy(self.group)
        single.setup = dataclasses.replace(self.group.setup, slews=[self.slew], loads=[self.load])
        entries = [entry for entry in single.assemble(grid, chosen)["timing"]
                   if entry["pin"] == self.point["pin"] and entry["related_pin"] == self.point["related_pin"]
                   and (entry["timing_type"] or COMBINATIONAL) == self.point["timing_type"]
                   and entry.get("when") == self.point.get("when") and self.point["table"] in entry["tables"]]
        entry = one(entries, f"table {label(self.point)} among the group's own")
        return entry["tables"][self.point["table"]][0][0], None


# GATE
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m spcorner.offgrid_delay",
                                     description="Delay and slew read by OpenSTA off the grid against direct ngspice runs.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--points", type=Path, action="append", required=True)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        load_corner(args.corner, ROOT / "corners.toml")
        library = read_library(args.lib)
        points = [point for point in set_aside([point for path in args.points for point in read_points(path)],
                                               args.corner)
                  if not arc_left_out(point, args.corner)]
        if not points:
            raise GateError(f"every point of {', '.join(map(str, args.points))} is on a cell left out of the "
                            f"{args.corner} library")
    except (GateError, CornerError) as error:
        print(f"off-grid delay: {error}", file=sys.stderr)
        return 1

    setups, plans = make_plans(points, args.corner, Plan)
    if not setups:
        print("off-grid delay: no point names a cell that can be set up", file=sys.stderr)
        print(f"0 passed, {len(points)} failed")
        return 1

    # OpenSTA, one run a cell
    names = {}
    per_cell = {}
    for number, (point, plan) in enumerate(zip(points, plans)):
        if isinstance(plan, Plan):
            names[number] = f"p{number}"
            per_cell.setdefault(point["cell"], []).append(
                f"p{number} {point['related_pin']} {point['pin']} {plan.slew:.6g} {plan.load:.6g}")
    reported = {}
    try:
        for cell, lines in per_cell.items():
            reported.update(opensta(args.lib.resolve(), cell, lines, args.build / "offgrid_delay"))
    except GateError as error:
        print(f"off-grid delay: {error}", file=sys.stderr)
        print(f"0 passed, {len(points)} failed")
        return 1

    runner = Runner(next(iter(setups.values())).kit, args.build, 1)
    cpu = children_cpu()
    decks = [deck for plan in plans if isinstance(plan, Plan) for deck in plan.decks]
    outcomes = run_decks(decks, runner, args.jobs)
    cpu = children_cpu() - cpu

    passed = failed = 0
    worst_point = (-1.0, "")
    for number, (point, plan) in enumerate(zip(points, plans)):
        at = f"slew {point['slew']} ns, load {point['load']} pF"
        try:
            if not isinstance(plan, Plan):
                raise plan
            own, entries = table_value(library, point, plan.slew, plan.load)
            if names[number] not in reported:
                raise PointError("OpenSTA reported nothing for the point")
            table = sta_value(reported[names[number]], point, entries)
            if abs(table - own) > AGREE * max(abs(own), 1e-3):
                raise PointError(f"OpenSTA's {table:.6g} ns is not the project's own lookup of the table, "
                                 f"{own:.6g} ns")
            direct, _ = plan.value(outcomes)
        except PointError as error:
            failed += 1
            print(f"FAIL {label(point)} at {at}: {error}")
            continue
        good = within(table, direct)
        passed, failed = passed + good, failed + (not good)
        error = table - direct
        share = error / abs(direct) * 100
        used = abs(error) / max(SHARE * abs(direct), FLOOR_NS)
        if used > worst_point[0]:
            worst_point = (used, f"{error * 1000:+.2f} ps ({share:+.2f} %) on {label(point)} at {at}")
        print(f"{'pass' if good else 'FAIL'} {label(point)} at {at}: OpenSTA {table * 1000:.2f} ps, "
              f"ngspice {direct * 1000:.2f} ps, error {error * 1000:+.2f} ps ({share:+.2f} %)")

    print(f"off-grid delay at {args.corner}: worst error against its bound {worst_point[1] or 'none'}; "
          f"bound {SHARE * 100:g} % or {FLOOR_NS * 1000:g} ps")
    print(f"{len(outcomes)} decks: {runner.simulated} simulated, {runner.cached} cached, {cpu:.1f} CPU s")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
