#!/usr/bin/env python3
"""The low-supply report: the delay scale that each arc class's tables show at each low corner beside the
inverter chain's one k, signoff's verdict per corner, and the decks and CPU seconds of each cell's run."""
import argparse
import json
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from liberty.parser import parse_liberty  # noqa: E402

from spcorner.corners import CornerError, load as load_corner  # noqa: E402
from spcorner.liberty import write_fragment_file  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = "tt_1p20V_25C"
CELLS = ("sg13g2_dfrbp_2", "sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")
CLASSES = ("delay", "slew", "setup", "hold", "recovery", "removal", "min pulse width", "non-sequential",
           "internal energy", "capacitance", "leakage")
FLOOR_NS = 0.005        # a check entry under the specification's 5 ps at tt 1.2 V gives no ratio
RUN_RE = re.compile(r"^(\S+) (\S+) (\S+): (\d+) simulated \(([\d.]+) CPU s\), (\d+) cached")


class InputError(Exception):
    pass


def numbers(group, name: str) -> list[list[float]]:
    found = [attribute for attribute in group.attributes if attribute.name == name]
    if len(found) != 1:
        raise InputError(f"{len(found)} {name} attributes, not one")
    rows = found[0].value if isinstance(found[0].value, list) else [found[0].value]
    return [[float(item) for item in str(getattr(row, "value", row)).split(",")] for row in rows]


def text(value) -> str | None:
    return None if value is None else str(getattr(value, "value", value)).strip('"')


def check_class(timing_type: str) -> str:
    for name in ("setup", "hold", "recovery", "removal"):
        if timing_type.startswith(name):
            return name
    if timing_type == "min_pulse_width":
        return "min pulse width"
    if timing_type.startswith("non_seq"):
        return "non-sequential"
    raise InputError(f"timing type {timing_type} is of no class")


def entries(path: Path) -> dict:
    """Every table entry of a fragment, keyed by where it is, with its class."""
    if not path.is_file():
        raise InputError(f"{path} not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:     # the parser raises its own types for a garbled file
        raise InputError(f"{path}: cannot be parsed ({error})") from None
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        for leakage in cell.get_groups("leakage_power"):
            found[(name, "leakage", text(leakage.get("when")))] = ("leakage", float(text(leakage.get("value"))))
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0])
            if pin.get("capacitance") is not None:
                found[(name, pin_name, "capacitance")] = ("capacitance", float(text(pin.get("capacitance"))))
            groups = [("timing", group) for group in pin.get_groups("timing")] + \
                     [("power", group) for group in pin.get_groups("internal_power")]
            for kind, group in groups:
                timing_type = text(group.get("timing_type")) or "combinational"
                base = (name, pin_name, kind, text(group.get("related_pin")), timing_type, text(group.get("when")),
                        text(group.get("timing_sense")))
                for table in group.groups:
                    table_name = table.group_name
                    if kind == "power":
                        use = "internal energy"
                    elif table_name in ("cell_rise", "cell_fall"):
                        use = "delay"
                    elif table_name in ("rise_transition", "fall_transition"):
                        use = "slew"
                    else:
                        use = check_class(timing_type)
                    for i, row in enumerate(numbers(table, "values")):
                        for j, value in enumerate(row):
                            found[base + (table_name, i, j)] = (use, value)
    return found


def ratios(nominal: dict, low: dict, where: str) -> dict:
    """Low-corner value over the tt 1.2 V value at the same index point, per class, with the count of check
    entries too near zero at tt 1.2 V to give one."""
    extra = sorted(set(low) - set(nominal))
    if extra:
        raise InputError(f"{where}: the low corner's fragment has {len(extra)} entries the tt 1.2 V one lacks, "
                         f"e.g. {extra[0]}")
    by_class, apart = {}, {}
    for key, (use, value) in nominal.items():
        if key not in low:      # an arc left out of the low corner's library
            apart[f"{use} left out"] = apart.get(f"{use} left out", 0) + 1
            continue
        other = low[key][1]
        checks = use not in ("delay", "slew", "internal energy", "capacitance", "leakage")
        if (checks and abs(value) < FLOOR_NS) or value == 0:
            apart[use] = apart.get(use, 0) + 1
            continue
        by_class.setdefault(use, []).append(other / value)
    return by_class, apart


def read_runs(paths: list[Path]) -> dict:
    """(cell, corner) to decks simulated, decks from the cache and CPU seconds, summed over groups."""
    runs = {}
    for path in paths:
        if not path.is_file():
            raise InputError(f"{path} not found")
        for line in path.read_text().splitlines():
            match = RUN_RE.match(line)
            if match:
                cell, corner, _, simulated, cpu, cached = match.groups()
                total = runs.setdefault((cell, corner), [0, 0, 0.0])
                total[0] += int(simulated)
                total[1] += int(cached)
                total[2] += float(cpu)
    return runs


def verdicts(report: Path, corners: list[str]) -> dict:
    """Per corner and signoff check: items passed, failed and open whose names hold the corner."""
    if not report.is_file():
        raise InputError(f"{report} not found")
    try:
        checks = json.loads(report.read_text())["checks"]
    except (ValueError, KeyError) as error:
        raise InputError(f"{report}: cannot be read ({error})") from None
    found = {}
    for check, body in checks.items():
        for item in body.get("items", []):
            for corner in corners:
                if f"/{corner}/" in f"/{item['name']}/":
                    counts = found.setdefault(corner, {}).setdefault(check, {})
                    # a failed item under a row of signoff/pending is open, not failed
                    status = "open" if item["status"] == "fail" and item.get("pending") else item["status"]
                    counts[status] = counts.get(status, 0) + 1
    return found


def report(corners: list[str], cells: list[str], runs: dict, signoff: dict, sources: list[str]) -> str:
    lines = ["# The four cells at the low supplies", "",
             f"Generated by tools/low_supply.py (make low-supply-report) from the fragments in lib/, the signoff "
             f"report and the characterisation logs {', '.join(sources)}. Regenerate it, do not edit.", "",
             "The delay scale a table shows is its value at a low corner over the value at tt_1p20V_25C at the same "
             "index point (the slews of the low corner's index are those of tt 1.2 V times k). A check entry whose "
             f"tt 1.2 V value is under {FLOOR_NS * 1000:g} ps in magnitude gives no ratio and is counted apart, and so "
             "is an entry of an arc left out of the low corner's library (signoff/pending). "
             "Scaling the tt 1.2 V tables by the chain's one k is off by the ratio over k.", ""]
    for corner_name in corners:
        corner = load_corner(corner_name, ROOT / "corners.toml")
        lines += [f"## {corner_name} (k = {corner.scale:g})", "",
                  "| class | entries | least | median | greatest | median over k | near zero, no ratio | left out |",
                  "|---|---|---|---|---|---|---|---|"]
        pooled, near = {}, {}
        for cell in cells:
            nominal = entries(ROOT / "lib" / NOMINAL / f"{cell}.lib")
            low = entries(ROOT / "lib" / corner_name / f"{cell}.lib")
            by_class, apart = ratios(nominal, low, f"{cell} at {corner_name}")
            for use, values in by_class.items():
                pooled.setdefault(use, []).extend(values)
            for use, count in apart.items():
                near[use] = near.get(use, 0) + count
        for use in CLASSES:
            values = pooled.get(use, [])
            if not values and not near.get(use) and not near.get(f"{use} left out"):
                continue
            dropped = near.get(f"{use} left out", 0)
            if values:
                median = statistics.median(values)
                lines.append(f"| {use} | {len(values)} | {min(values):.4g} | {median:.4g} | {max(values):.4g} | "
                             f"{median / corner.scale:.3f} | {near.get(use, 0)} | {dropped} |")
            else:
                lines.append(f"| {use} | 0 | | | | | {near.get(use, 0)} | {dropped} |")
        lines.append("")
        lines += ["Signoff at this corner, items by check (open: failed under a row of signoff/pending):", "", "| check | passed | failed | open |", "|---|---|---|---|"]
        for check, counts in sorted(signoff.get(corner_name, {}).items()):
            lines.append(f"| {check} | {counts.get('pass', 0)} | {counts.get('fail', 0)} | {counts.get('open', 0)} |")
        if corner_name not in signoff:
            lines.append("| (no item names this corner) | | | |")
        lines += ["", "| cell | decks simulated | decks from the cache | CPU s |", "|---|---|---|---|"]
        for cell in cells:
            simulated, cached, cpu = runs.get((cell, corner_name), (None, None, None))
            lines.append(f"| {cell} | {simulated if simulated is not None else 'not in the logs'} | "
                         f"{cached if cached is not None else ''} | {f'{cpu:.0f}' if cpu is not None else ''} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="tools/low_supply.py", description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt_0p50V_25C", "tt_0p30V_25C"])
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/spcorner/report.json"))
    parser.add_argument("--runs", type=Path, nargs="+", required=True, help="characterisation logs (make char output)")
    parser.add_argument("--out", type=Path, default=Path("reports/low_supply.md"))
    args = parser.parse_args(argv)
    try:
        text = report(args.corners, args.cells, read_runs(args.runs), verdicts(args.signoff, args.corners),
                      [path.name for path in args.runs])
    except (InputError, CornerError) as error:
        print(f"low_supply: {error}", file=sys.stderr)
        return 1
    write_fragment_file(args.out, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
