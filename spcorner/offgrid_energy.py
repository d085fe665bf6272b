import argparse
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from .char import cell_groups, children_cpu, make_setup, set_aside
from .corners import CornerError, load as load_corner
from .energy_check import FLOOR_PJ, SHARE, within
from .grid import CharError
from .groups import At, most_energy
from .kit import KitError
from .sim import Runner
from .table import interpolate, linear

SLEW = "input_transition_time"
LOAD = "total_output_net_capacitance"
TABLES = ("rise_power", "fall_power")


class GateError(RuntimeError):
    """Stops the whole gate."""


class PointError(RuntimeError):
    """Fails one point."""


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
        for key in ("cell", "pin", "table"):
            if not isinstance(point.get(key), str) or not point[key]:
                raise GateError(f"{path}: point {number} lacks {key}")
        for key in ("related_pin", "when"):
            if key in point and (not isinstance(point[key], str) or not point[key]):
                raise GateError(f"{path}: point {number} has an empty or non-text {key}")
        if point["table"] not in TABLES:
            raise GateError(f"{path}: point {number} names table {point['table']}, not {' or '.join(TABLES)}")
        numbers = ["slew", "load"] if "related_pin" in point else ["slew"]
        if "related_pin" not in point and "when" not in point:
            raise GateError(f"{path}: point {number} names neither related_pin nor when")
        if "related_pin" not in point and "load" in point:
            raise GateError(f"{path}: point {number} gives a load for a passive table")
        for key in numbers:
            value = point.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise GateError(f"{path}: point {number} lacks a positive {key}")
    return points


def label(point: dict) -> str:
    text = f"{point['cell']} {point['pin']} {point['table']}"
    if "related_pin" in point:
        text += f" from {point['related_pin']}"
    if "when" in point:
        text += f" when {point['when']}"
    return text


# LIBRARY TABLES

def read_library(path: Path):
    if not path.is_file():
        raise GateError(f"{path} not found")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:     # the parser raises its own types for a garbled file
        raise GateError(f"{path}: cannot be parsed ({error})") from None


def text_of(value) -> str | None:
    return None if value is None else str(getattr(value, "value", value))


def numbers(group, name: str, where: str) -> list[list[float]]:
    """The rows of a list attribute such as values or index_1, parsed strictly."""
    found = [attribute for attribute in group.attributes if attribute.name == name]
    if len(found) != 1:
        raise PointError(f"{where}: {len(found)} {name} attributes, not one")
    rows = found[0].value if isinstance(found[0].value, list) else [found[0].value]
    parsed = []
    for row in rows:
        try:
            parsed.append([float(item) for item in text_of(row).split(",")])
        except (TypeError, ValueError):
            raise PointError(f"{where}: {name} holds an unparsed value {text_of(row)!r}") from None
    return parsed


def one(items: list, what: str):
    if len(items) != 1:
        raise PointError(f"{'no' if not items else len(items)} {what}")
    return items[0]


def table_value(library, point: dict, slew: float, load: float | None) -> float:
    """The library's value at a point, by the project's interpolation over the table's own index."""
    cell = one([group for group in library.get_groups("cell") if group.args[0] == point["cell"]],
               f"cell {point['cell']} in the library")
    pin = one([group for group in cell.get_groups("pin") if group.args[0] == point["pin"]],
              f"pin {point['pin']} in {point['cell']}")
    power = one([group for group in pin.get_groups("internal_power")
                 if text_of(group.get("related_pin")) == point.get("related_pin")
                 and text_of(group.get("when")) == point.get("when")],
                f"internal_power of {label(point)}")
    table = one([group for group in power.groups if group.group_name == point["table"]], f"table {label(point)}")
    where = label(point)

    templates = [group for group in library.get_groups("power_lut_template") if group.args == table.args]
    if len(table.args) != 1 or len(templates) != 1:
        raise PointError(f"{where}: template {', '.join(map(str, table.args))} is not defined once")
    template = templates[0]
    variables = [text_of(template.get(f"variable_{axis}")) for axis in (1, 2)]
    if variables[0] is None:
        raise PointError(f"{where}: template {template.args[0]} has no variable_1")
    variables = [variable for variable in variables if variable is not None]
    indices = []
    for axis in range(1, len(variables) + 1):
        owner = table if any(a.name == f"index_{axis}" for a in table.attributes) else template
        index = one(numbers(owner, f"index_{axis}", where), f"index_{axis} row of {where}")
        if len(index) < 2 or any(high <= low for low, high in zip(index, index[1:])):
            raise PointError(f"{where}: index_{axis} is not increasing")
        indices.append(index)
    values = numbers(table, "values", where)

    wanted = {SLEW: slew, LOAD: load}
    if any(variable not in wanted for variable in variables) or len(set(variables)) != len(variables):
        raise PointError(f"{where}: template variables {', '.join(variables)} are not {SLEW} and {LOAD}")
    if (load is None) != (variables == [SLEW]):
        raise PointError(f"{where}: the point gives {'no' if load is None else 'a'} load and the table is "
                         f"indexed by {', '.join(variables)}")
    if len(variables) == 1:
        if len(values) != 1 or len(values[0]) != len(indices[0]):
            raise PointError(f"{where}: values do not fit index_1")
        return linear(indices[0], values[0], wanted[variables[0]])
    if len(values) != len(indices[0]) or any(len(row) != len(indices[1]) for row in values):
        raise PointError(f"{where}: values do not fit index_1 by index_2")
    return interpolate(indices[0], indices[1], values, wanted[variables[0]], wanted[variables[1]])


# DIRECT RUNS

def locate(groups: list, point: dict):
    """The group that writes a table, and that table's PowerTable."""
    key = (point["pin"], point.get("related_pin"), point.get("when"), point["table"])
    for group in groups:
        inner = getattr(group, "group", group)
        for table in getattr(inner, "power_tables", list)():
            if (table.pin, table.related_pin, table.when, table.table) == key:
                return inner, table
    raise PointError(f"{label(point)} is not a table that the cell's groups write")


class Plan:
    """The decks of one point: every side state of a delay group, or the one state of a passive when."""

    def __init__(self, point: dict, setup, groups: list):
        self.point = point
        self.group, self.table = locate(groups, point)
        scale = setup.corner.scale
        self.slew = round(point["slew"] * scale, 6)
        self.load = point.get("load")
        self.variants = list(self.group.variants) if self.table.variant is None else [self.table.variant]
        at = At(self.slew, setup.loads[0] if self.load is None else self.load)
        self.decks = [self.group.build(variant, at) for variant in self.variants]

    def value(self, outcomes: dict) -> tuple[float, object]:
        """The energy the table should hold here, and the side state it came from."""
        metrics = {}
        for variant, deck in zip(self.variants, self.decks):
            outcome = outcomes[deck.text]
            if isinstance(outcome, Exception):
                raise PointError(f"run failed: {outcome}")
            if not outcome.measured:
                raise PointError(f"{deck.name} did not switch ({outcome.reason})")
            metrics[variant] = self.group.evaluate(deck, outcome.values)
        # a table holds, over its whole grid, the state whose edge energy is the largest, so the point is
        # judged in the state that draws the most here
        chosen = self.variants[0] if self.table.select is None else most_energy(
            self.group, self.table.select, {variant: [found] for variant, found in metrics.items()})
        return metrics[chosen][self.table.energy], chosen


def run_decks(decks: list, runner: Runner, jobs: int) -> dict:
    """Each distinct deck text to its result, or to the RunFailed it raised."""
    unique = list({deck.text: deck for deck in decks}.values())
    runner.jobs = max(1, jobs)
    return {deck.text: outcome for deck, outcome in zip(unique, runner.map(unique, keep_going=True))}


# GATE

def make_plans(points: list, corner: str, plan_of) -> tuple[dict, list]:
    """Each point's plan, or the PointError that stops it, and the setup of every cell that has one."""
    setups, groups, plans = {}, {}, []
    for point in points:
        try:
            cell = point["cell"]
            if cell not in setups:
                setups[cell] = make_setup(cell, corner)
                groups[cell] = cell_groups(setups[cell])
            plans.append(plan_of(point, setups[cell], groups[cell]))
        except (PointError, CharError, KitError, ValueError) as error:
            plans.append(PointError(str(error)))
    return setups, plans


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m spcorner.offgrid_energy",
                                     description="Internal energy read off the grid against direct ngspice runs.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--points", type=Path, required=True)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        load_corner(args.corner, Path(__file__).resolve().parent.parent / "corners.toml")
        library = read_library(args.lib)
        points = set_aside(read_points(args.points), args.corner)
        if not points:
            raise GateError(f"every point of {args.points} is on a cell left out of the {args.corner} library")
    except (GateError, CornerError) as error:
        print(f"off-grid energy: {error}", file=sys.stderr)
        return 1

    setups, plans = make_plans(points, args.corner, Plan)
    if not setups:
        print("off-grid energy: no point names a cell that can be set up", file=sys.stderr)
        for point, plan in zip(points, plans):
            print(f"FAIL {label(point)}: {plan}")
        print(f"0 passed, {len(points)} failed")
        return 1

    runner = Runner(next(iter(setups.values())).kit, args.build / "checks", 1)
    cpu = children_cpu()
    decks = [deck for plan in plans if isinstance(plan, Plan) for deck in plan.decks]
    outcomes = run_decks(decks, runner, args.jobs)
    cpu = children_cpu() - cpu

    passed = failed = 0
    worst_point = (-1.0, "")
    for point, plan in zip(points, plans):
        at = f"slew {point['slew']} ns" + (f", load {point['load']} pF" if "load" in point else "")
        try:
            if not isinstance(plan, Plan):
                raise PointError(str(plan))
            table = table_value(library, point, plan.slew, plan.load)
            direct, chosen = plan.value(outcomes)
        except PointError as error:
            failed += 1
            print(f"FAIL {label(point)} at {at}: {error}")
            continue
        good = within(table, direct)
        passed, failed = passed + good, failed + (not good)
        error = table - direct
        share = error / abs(direct) * 100 if direct else float("inf")
        used = abs(error) / max(SHARE * abs(direct), FLOOR_PJ)
        if used > worst_point[0]:
            worst_point = (used, f"{error * 1000:+.3f} fJ ({share:+.2f} %) on {label(point)}")
        state = f", state {chosen}" if len(plan.variants) > 1 else ""
        print(f"{'pass' if good else 'FAIL'} {label(point)} at {at}: table {table * 1000:.3f} fJ, "
              f"ngspice {direct * 1000:.3f} fJ{state}, error {error * 1000:+.3f} fJ ({share:+.2f} %)")

    print(f"off-grid energy at {args.corner}: worst error against its bound {worst_point[1] or 'none'}; "
          f"bound {SHARE * 100:g} % or {FLOOR_PJ * 1000:g} fJ")
    print(f"{len(outcomes)} decks: {runner.simulated} simulated, {runner.cached} cached, {cpu:.1f} CPU s")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
