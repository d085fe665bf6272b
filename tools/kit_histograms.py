#!/usr/bin/env python3
import argparse
import csv
import json
import re
import statistics
import sys
from pathlib import Path

REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
DELAY_TABLES = ("cell_rise", "cell_fall")
SLEW_TABLES = ("rise_transition", "fall_transition")
CHECK_TABLES = ("rise_constraint", "fall_constraint")
EDGES = [-50, -25, -10, -5, -2, -1, 0, 1, 2, 5, 10, 25, 50]     # histogram bin edges, percent
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
ONE = rf"{VALUE} ([afpnu])"
RANGE = rf"{VALUE}(?: to {VALUE})? ([afpnu])"

# signoff's item texts: ours, then ngspice's value or range over side states
TEXTS = {
    "energy": re.compile(rf" is {ONE}J at slew .*; in ngspice the supplies give {RANGE}J beyond"),
    "capacitance": re.compile(rf"^capacitance is {ONE}F; charge over swing in ngspice is {RANGE}F$"),
    "leakage": re.compile(rf"^Liberty gives {ONE}W; all sources in ngspice give {RANGE}W at the configured gmin"),
}
CLASS_NAMES = {"delay": "delay", "slew": "slew", "energy": "internal energy", "capacitance": "capacitance",
               "leakage": "leakage"}


class InputError(Exception):
    pass


def error_pct(ours: float, reference: float, where: str) -> float:
    if reference == 0:
        raise InputError(f"{where}: the reference value is zero")
    return 100.0 * (ours - reference) / abs(reference)


def error_to_range(ours: float, low: float, high: float, where: str) -> float:
    """Error against the nearest end of a range of side states, zero inside it."""
    if low > high:
        raise InputError(f"{where}: range {low} to {high} runs backwards")
    if ours < low:
        return error_pct(ours, low, where)
    if ours > high:
        return error_pct(ours, high, where)
    return 0.0


# READERS

def read_reference(path: Path) -> dict:
    """Errors against the kit per class: delay, slew and each check type; and per cell."""
    if not path.is_file():
        raise InputError(f"{path}: not found (run signoff run signoff/spcorner.toml first)")
    classes, cells = {}, {}
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != REFERENCE_COLUMNS:
            raise InputError(f"{path}: header {header} is not {','.join(REFERENCE_COLUMNS)}")
        for number, row in enumerate(reader, 2):
            where = f"{path}:{number}"
            if len(row) != len(REFERENCE_COLUMNS):
                raise InputError(f"{where}: {len(row)} fields, expected {len(REFERENCE_COLUMNS)}")
            entry = dict(zip(REFERENCE_COLUMNS, row))
            try:
                own, kit = float(entry["own_ps"]), float(entry["kit_ps"])
            except ValueError:
                raise InputError(f"{where}: own_ps or kit_ps is not a number") from None
            if entry["table"] in DELAY_TABLES:
                kind = "delay"
            elif entry["table"] in SLEW_TABLES:
                kind = "slew"
            elif entry["table"] in CHECK_TABLES and entry["timing_type"]:
                kind = entry["timing_type"]
            else:
                raise InputError(f"{where}: table {entry['table']!r} of {entry['timing_type']!r} is not a delay, "
                                 "slew or check table")
            error = error_pct(own, kit, where)
            classes.setdefault(kind, []).append(error)
            cells.setdefault(entry["cell"], {}).setdefault(kind, []).append(error)
    if not classes:
        raise InputError(f"{path}: no entries")
    return {"classes": classes, "cells": cells}


def figures(match) -> tuple[float, float, float]:
    ours, unit, low, high, range_unit = match.groups()
    high = low if high is None else high
    return float(ours) * SCALE[unit], float(low) * SCALE[range_unit], float(high) * SCALE[range_unit]


def item_error(kind: str, item: dict, where: str) -> float:
    if kind in ("delay", "slew"):
        table, ngspice = item.get("table_ps"), item.get("ngspice_ps")
        if not isinstance(table, (int, float)) or not isinstance(ngspice, list) or len(ngspice) != 2 \
                or not all(isinstance(value, (int, float)) for value in ngspice):
            raise InputError(f"{where}: table_ps and ngspice_ps are missing or not numbers")
        return error_to_range(table, ngspice[0], ngspice[1], where)
    match = TEXTS[kind].search(item.get("text", ""))
    if not match:
        raise InputError(f"{where}: text {item.get('text')!r} is not in the form of a {kind} item")
    return error_to_range(*figures(match), where)


def read_report(path: Path, corner: str) -> dict:
    """Errors of the arcs items against signoff's own ngspice runs, and what the run was."""
    if not path.is_file():
        raise InputError(f"{path}: not found (run signoff run signoff/spcorner.toml first)")
    try:
        report = json.loads(path.read_text())
        arcs = report["checks"]["arcs"]
        items = arcs["items"]
        run = {"version": report["version"], "name": report["name"], "verdict": report["verdict"],
               "inputs": report["inputs"], "figures": report["figures"]}
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: not JSON ({error})") from None
    except (KeyError, TypeError) as error:
        raise InputError(f"{path}: no {error} where signoff's report keeps it") from None
    if not isinstance(items, list) or not items:
        raise InputError(f"{path}: the arcs check has no items")

    classes, pending, judged = {}, [], 0
    for item in items:
        name = item.get("name") if isinstance(item, dict) else None
        if not isinstance(name, str) or name.count("/") < 3:
            raise InputError(f"{path}: arcs item {item!r} has no cell/corner/kind/... name")
        cell, item_corner, kind = name.split("/")[:3]
        if item_corner != corner:
            continue
        if kind not in CLASS_NAMES or name.endswith("leakage/mean"):
            judged += 1         # pass or fail only, with no pair of figures
            continue
        if item.get("pending"):
            pending.append(name)
            continue
        classes.setdefault(kind, []).append(item_error(kind, item, f"{path} item {name}"))
    if not classes:
        raise InputError(f"{path}: no arcs item of corner {corner}")
    return {"classes": classes, "pending": pending, "judged": judged, "run": run}


# SUMMARY

def summary(errors: list[float]) -> dict:
    return {"count": len(errors), "median_abs": statistics.median(abs(error) for error in errors),
            "median": statistics.median(errors), "worst": max(errors, key=abs)}


def histogram(errors: list[float]) -> list[int]:
    """Counts below the first edge, between each pair of edges, and from the last edge up."""
    counts = [0] * (len(EDGES) + 1)
    for error in errors:
        position = sum(1 for edge in EDGES if error >= edge)
        counts[position] += 1
    return counts


def bin_labels() -> list[str]:
    labels = [f"< {EDGES[0]}"]
    labels += [f"{low} to {high}" for low, high in zip(EDGES, EDGES[1:])]
    return labels + [f">= {EDGES[-1]}"]


def class_label(kind: str) -> str:
    return CLASS_NAMES.get(kind, kind)


def ordered(classes: dict) -> list[str]:
    known = [kind for kind in CLASS_NAMES if kind in classes]
    return known + sorted(kind for kind in classes if kind not in CLASS_NAMES)


def summary_table(classes: dict) -> list[str]:
    lines = ["| class | entries | median of abs. error | median error | largest error |", "|---|---|---|---|---|"]
    for kind in ordered(classes):
        found = summary(classes[kind])
        lines.append(f"| {class_label(kind)} | {found['count']} | {found['median_abs']:.2f} % | "
                     f"{found['median']:+.2f} % | {found['worst']:+.2f} % |")
    return lines


def histogram_table(classes: dict) -> list[str]:
    kinds = ordered(classes)
    lines = ["| error (%) | " + " | ".join(class_label(kind) for kind in kinds) + " |",
             "|---|" + "---|" * len(kinds)]
    counts = {kind: histogram(classes[kind]) for kind in kinds}
    for position, label in enumerate(bin_labels()):
        lines.append(f"| {label} | " + " | ".join(str(counts[kind][position]) for kind in kinds) + " |")
    return lines


def cell_table(cells: dict) -> list[str]:
    kinds = ordered({kind: None for found in cells.values() for kind in found})
    lines = ["| cell | " + " | ".join(class_label(kind) for kind in kinds) + " |", "|---|" + "---|" * len(kinds)]
    for cell in sorted(cells):
        values = [f"{summary(cells[cell][kind])['median_abs']:.2f} %" if kind in cells[cell] else "-"
                  for kind in kinds]
        lines.append(f"| {cell} | " + " | ".join(values) + " |")
    return lines


def markdown(reference: dict, direct: dict, corner: str, sources: dict, png: Path) -> str:
    run = direct["run"]
    inputs = ", ".join(f"`{name}` (SHA-256 {digest[:12]})" for name, digest in sorted(run["inputs"].items()))
    figure = run["figures"].get(f"kit_median_error_{corner}_plain_pct")
    checks = [kind for kind in reference["classes"] if kind not in ("delay", "slew")]
    lines = [
        f"# Error against the kit at {corner}",
        "",
        f"Generated by `tools/kit_histograms.py` (`make kit-histograms`) from signoff's `{sources['csv']}` "
        f"and `{sources['report']}`; regenerate, do not edit. The figure is `{png}`.",
        "",
        f"The run: signoff {run['version']}, configuration `{run['name']}`, verdict {run['verdict']}, "
        f"on {inputs}.",
        "",
        "Errors are (ours - reference) / reference. signoff's `reference` check judges the median of the "
        "absolute delay and slew error against the kit" +
        (f", and gave {figure:.2f} % for this run." if isinstance(figure, (int, float)) else "; this run gave no "
         "figure for it."),
        "",
        "## Against the kit's tables",
        "",
        "Every entry of every delay, slew and check table that signoff's `reference.<corner>.csv` pairs "
        "with the kit's table of the same arc.",
        "",
        *summary_table(reference["classes"]),
        "",
        "Check tables: " + (", ".join(checks) if checks else "none, because the written library holds no "
                            "setup, hold, recovery, removal or pulse-width table yet") + ".",
        "",
        *histogram_table(reference["classes"]),
        "",
        "Median of the absolute error per cell:",
        "",
        *cell_table(reference["cells"]),
        "",
        "## Against signoff's direct ngspice runs",
        "",
        "signoff does not compare internal energy, capacitance or leakage with the kit. Its `arcs` items "
        "compare them, and delay and slew on and between grid points, with its own ngspice runs of the "
        "kit netlist, and those are the figures below. Where signoff simulates several side states, the "
        "error is taken to the nearest of them and is zero inside their range.",
        "",
        *summary_table(direct["classes"]),
        "",
        *histogram_table(direct["classes"]),
        "",
        f"Left out: {direct['judged']} items judged pass or fail with no pair of figures (the cells' mean "
        "leakage among them)" + (", and the items on the pending list: " + ", ".join(f"`{name}`" for name in
                                                                            direct["pending"])
                                 if direct["pending"] else "") + ".",
        "",
    ]
    return "\n".join(lines)


def plot(reference: dict, direct: dict, path: Path, corner: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    panels = [(f"{class_label(kind)} against the kit", reference["classes"][kind]) for kind in ordered(reference["classes"])]
    panels += [(f"{class_label(kind)} against ngspice", direct["classes"][kind]) for kind in ordered(direct["classes"])]
    columns = 3
    rows = (len(panels) + columns - 1) // columns
    figure, axes = pyplot.subplots(rows, columns, figsize=(4.2 * columns, 3.0 * rows), squeeze=False)
    for axis, (title, errors) in zip(axes.flat, panels):
        low, high = min(min(errors), -1.0), max(max(errors), 1.0)
        axis.hist(errors, bins=40, range=(low, high), color="#4a6fa5")
        axis.axvline(statistics.median(errors), color="#b03a2e", linewidth=1)
        axis.set_title(f"{title} ({len(errors)})", fontsize=9)
        axis.set_xlabel("error (%)", fontsize=8)
        axis.tick_params(labelsize=7)
    for axis in list(axes.flat)[len(panels):]:
        axis.axis("off")
    figure.suptitle(f"spcorner at {corner}: error per arc class, median in red", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/spcorner"),
                        help="signoff's output folder of signoff/spcorner.toml")
    parser.add_argument("--corner", default="tt_1p20V_25C")
    parser.add_argument("--out", type=Path, default=Path("reports/kit_nominal.md"))
    parser.add_argument("--png", type=Path, default=Path("build/kit_nominal.png"))
    args = parser.parse_args(argv)
    sources = {"csv": args.signoff / "models" / f"reference.{args.corner}.csv", "report": args.signoff / "report.json"}
    try:
        reference = read_reference(sources["csv"])
        direct = read_report(sources["report"], args.corner)
    except InputError as error:
        print(f"kit histograms: {error}", file=sys.stderr)
        return 1
    text = markdown(reference, direct, args.corner, sources, args.png)
    plot(reference, direct, args.png, args.corner)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    for kind in ordered(reference["classes"]):
        print(f"kit histograms: {class_label(kind)} against the kit, median {summary(reference['classes'][kind])['median_abs']:.2f} %")
    for kind in ordered(direct["classes"]):
        print(f"kit histograms: {class_label(kind)} against ngspice, median {summary(direct['classes'][kind])['median_abs']:.2f} %")
    print(f"kit histograms: wrote {args.out} and {args.png}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
