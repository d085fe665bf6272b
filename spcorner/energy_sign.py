"""The sign of the written internal energy: what a whole cycle leaves after leakage cannot be negative.

An input pin that rises and falls again in one state, and a related pin's edges summed over every output
of the cell, bring the cell back where it was, so their energy less leakage is the energy spent, at
least zero. A measured value may sit a little below zero where the leakage that is subtracted is most of
the supply energy (the method note, Energy at the low supplies). The floor is 1 % of the largest whole-cell
energy of a related pin in the cell's own tables at the corner; a cycle below minus the floor is a wrong
sign or a wrong leakage, and fails.
"""
import argparse
from pathlib import Path

from .offgrid_energy import GateError, PointError, numbers, read_library, text_of

FLOOR_SHARE = 0.01


def arrays(group, where: str) -> dict:
    """rise_power and fall_power of an internal_power group, each as rows of values."""
    try:
        return {table.group_name: numbers(table, "values", where) for table in group.groups
                if table.group_name in ("rise_power", "fall_power")}
    except PointError as error:
        raise GateError(str(error)) from None


def add(total: list | None, values: list) -> list:
    if total is None:
        return [list(row) for row in values]
    if len(total) != len(values) or any(len(a) != len(b) for a, b in zip(total, values)):
        raise GateError("tables of one related pin have different sizes")
    return [[a + b for a, b in zip(one, two)] for one, two in zip(total, values)]


def cycles(cell) -> tuple[dict, dict]:
    """Each passive pin's cycle (rise plus fall in one state) and each related pin's energy summed over
    every output and edge, keyed by pin and when."""
    passive, related = {}, {}
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups("internal_power"):
            tables = arrays(group, f"{cell.args[0]} {pin.args[0]}")
            when, source = text_of(group.get("when")), text_of(group.get("related_pin"))
            if source is None:
                if set(tables) == {"rise_power", "fall_power"}:
                    passive[(str(pin.args[0]), when)] = add(tables["rise_power"], tables["fall_power"])
                continue
            for values in tables.values():
                related[(source, when)] = add(related.get((source, when)), values)
    return passive, related


def judge(library) -> list[tuple[bool, str]]:
    lines = []
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        passive, related = cycles(cell)
        if not related:
            lines.append((False, f"FAIL {name}: no internal energy of a related pin to set the floor by"))
            continue
        floor = FLOOR_SHARE * max(max(max(row) for row in values) for values in related.values())
        if floor <= 0:
            lines.append((False, f"FAIL {name}: the largest whole-cell energy of a related pin is not positive"))
            continue
        worst = min(((min(min(row) for row in values), f"{what} {key[0]}{f' when {key[1]}' if key[1] else ''}")
                     for what, found in (("cycle of", passive), ("whole cell from", related))
                     for key, values in found.items()), key=lambda item: item[0])
        good = worst[0] >= -floor
        lines.append((good, f"{'pass' if good else 'FAIL'} {name}: least {worst[0] * 1000:+.4f} fJ ({worst[1]}), "
                            f"floor -{floor * 1000:.4f} fJ"))
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m spcorner.energy_sign", description=__doc__.splitlines()[0])
    parser.add_argument("--lib", type=Path, nargs="+", required=True)
    args = parser.parse_args(argv)
    passed = failed = 0
    for path in args.lib:
        try:
            lines = judge(read_library(path))
        except GateError as error:
            lines = [(False, f"FAIL {path}: {error}")]
        for good, line in lines:
            passed, failed = passed + good, failed + (not good)
            print(f"{path.name}: {line}")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
