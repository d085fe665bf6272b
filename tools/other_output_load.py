#!/usr/bin/env python3
import argparse
import dataclasses
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spcorner.char import ROOT, make_setup  # noqa: E402
from spcorner.deck import Instance  # noqa: E402
from spcorner.flipflop import AsyncGroup, EdgeGroup  # noqa: E402
from spcorner.grid import CharError, sample_points  # noqa: E402
from spcorner.corners import CornerError  # noqa: E402
from spcorner.kit import KitError, ngspice_version  # noqa: E402
from spcorner.sequential import FlipFlop  # noqa: E402
from spcorner.sim import RunFailed, Runner  # noqa: E402

COMMAND = "make other-output-load"
SAME_LOAD_PS = 0.01     # at the smallest load both runs are the same circuit


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Arc:
    metric: str          # the group's delay metric
    pin: str
    related: str
    timing_type: str
    edge: str            # edge of pin

    @property
    def label(self) -> str:
        return f"{self.related} to {self.pin} {self.edge}"


@dataclass(frozen=True)
class Point:
    slew: float          # ns
    load: float          # pF
    written: float       # ns, the table's value
    light: float         # ns, with every other output at the smallest load

    @property
    def difference_ps(self) -> float:
        return (self.light - self.written) * 1000

    @property
    def difference_share(self) -> float:
        return (self.light - self.written) / self.written


# OTHER OUTPUTS AT THE SMALLEST LOAD
def lighter(group_class):
    class Lighter(group_class):
        """Each output measured on its own instance, every other output there at the smallest load."""

        def __init__(self, *arguments):
            super().__init__(*arguments)
            # its decks take the time step of the group it varies
            base, self.name = self.name, f"{self.name}_other_light"
            steps = self.setup.steps.replaced(self.name, self.setup.steps.of(base))
            self.setup = dataclasses.replace(self.setup, steps=steps)

        def instances(self, load):
            smallest = self.setup.loads[0] * 1e-12
            return [Instance(f"X{number}", f"vdd{number}",
                             {pin: load * 1e-12 if pin == measured else smallest for pin in self.model.outputs})
                    for number, measured in enumerate(self.model.outputs, 1)]

        def node(self, pin, instance=None):
            if instance is None:
                instance = f"X{list(self.model.outputs).index(pin) + 1}"
            return super().node(pin, instance)

        def evaluate(self, deck, values):
            return {metric: values[metric.lower()] * 1e9 for metric in self.select}

    return Lighter


def edge_arcs(model: FlipFlop) -> list[Arc]:
    return [Arc(f"delay_{pin}_{edge}", pin, model.clock, "rising_edge", edge)
            for pin in model.outputs for edge in ("rise", "fall")]


def async_arcs(model: FlipFlop, group: AsyncGroup) -> list[Arc]:
    after = 1 - group.cases[0][1]
    arcs = []
    for pin, positive in model.outputs.items():
        rising = (after == 1) == positive
        arcs.append(Arc(f"delay_{pin}", pin, group.pin, "preset" if rising else "clear", "rise" if rising else "fall"))
    return arcs


def study_groups(setup, model: FlipFlop) -> list[tuple[object, list[Arc]]]:
    found = [(lighter(EdgeGroup)(setup, model), edge_arcs(model))]
    pins = set()
    for expression in (model.clear, model.preset):
        if expression is not None:
            pins |= expression.names()
    for pin in sorted(pins):
        group = lighter(AsyncGroup)(setup, model, pin)
        found.append((group, async_arcs(model, group)))
    return found


# WRITTEN TABLES
def unquoted(value) -> str:
    return str(value).strip('"')


def written_table(library, cell: str, arc: Arc, slews: list[float], loads: list[float]) -> list[list[float]]:
    cells = [group for group in library.get_groups("cell") if unquoted(group.args[0]) == cell]
    if not cells:
        raise StudyError(f"the library has no cell {cell}")
    pins = [group for group in cells[0].get_groups("pin") if unquoted(group.args[0]) == arc.pin]
    timings = [timing for pin in pins for timing in pin.get_groups("timing")
               if unquoted(timing["related_pin"]) == arc.related and unquoted(timing["timing_type"]) == arc.timing_type]
    tables = [table for timing in timings for table in timing.get_groups(f"cell_{arc.edge}")]
    if len(tables) != 1:
        raise StudyError(f"{cell}: expected one cell_{arc.edge} table of {arc.label} ({arc.timing_type}), "
                         f"found {len(tables)}")
    template = unquoted(tables[0].args[0])
    found = [group for group in library.get_groups("lu_table_template") if unquoted(group.args[0]) == template]
    if not found:
        raise StudyError(f"{cell} {arc.label}: template {template} is missing")
    index_1 = [float(x) for x in found[0].get_array("index_1").flatten()]
    index_2 = [float(x) for x in found[0].get_array("index_2").flatten()]
    if not (same(index_1, slews) and same(index_2, loads)):
        raise StudyError(f"{cell} {arc.label}: the written indices are not the characterisation grid")
    return [[float(value) for value in row] for row in tables[0].get_array("values")]


def same(first: list[float], second: list[float]) -> bool:
    return len(first) == len(second) and all(abs(a - b) <= 1e-6 * max(abs(a), abs(b), 1e-9)
                                             for a, b in zip(first, second))


# STUDY
def study_cell(cell: str, corner: str, fragment: Path, runner: Runner) -> list[tuple[Arc, list[Point]]]:
    setup = make_setup(cell, corner)
    model = FlipFlop.from_cell(setup.cell)
    if len(model.outputs) < 2:
        return []
    library = parse_liberty(fragment.read_text())
    points = sample_points(len(setup.slews), len(setup.loads))
    found = []
    for group, arcs in study_groups(setup, model):
        pairs = [(variant, point) for variant in group.variants for point in points]
        decks = [group.build(variant, point) for variant, point in pairs]
        results = runner.map(decks)
        measured = {}
        for (variant, point), deck, result in zip(pairs, decks, results):
            if not result.measured:
                raise StudyError(f"{deck.name} did not switch ({result.reason})")
            measured[(variant, point)] = group.evaluate(deck, result.values)
        for arc in arcs:
            table = written_table(library, cell, arc, setup.slews, setup.loads)
            rows = []
            for i, j in points:
                # the slowest side state, as the written table takes it
                light = max(measured[(variant, (i, j))][arc.metric] for variant in group.variants)
                rows.append(Point(setup.slews[i], setup.loads[j], table[i][j], light))
            check_same_load(cell, arc, rows, setup.loads[0])
            found.append((arc, rows))
    return found


def check_same_load(cell: str, arc: Arc, rows: list[Point], smallest: float) -> None:
    """Where the table load is the smallest, both runs load alike and must agree."""
    for row in rows:
        if row.load == smallest and abs(row.difference_ps) > SAME_LOAD_PS:
            raise StudyError(f"{cell} {arc.label}: at the smallest load the run gives {row.light:.6g} ns against "
                             f"the written {row.written:.6g} ns, so the arc is not the one the table holds")


def worst(rows: list[Point]) -> tuple[Point, Point]:
    """The points of the largest difference in ps and in share, by size; ties go to the first."""
    by_ps = by_share = rows[0]
    for row in rows[1:]:
        if abs(row.difference_ps) > abs(by_ps.difference_ps):
            by_ps = row
        if abs(row.difference_share) > abs(by_share.difference_share):
            by_share = row
    return by_ps, by_share


# REPORT
def signed(value: float) -> str:
    text = f"{value:+.2f}"
    return "+0.00" if text == "-0.00" else text


def report(studies: list[tuple[str, str, Path, list]], version: str, decks: int) -> str:
    lines = ["# Delay against the other output's load", "",
             f"Generated by `{COMMAND}` (`tools/other_output_load.py`). Regenerate it, do not edit it.", "",
             "Every written table holds all outputs of the cell at the table load, as signoff's direct runs load "
             "them. Here each output arc is run again with every other output at the grid's smallest load, at the "
             "grid's four corners and centre, taking the slowest side state as the tables do. A positive "
             "difference means the arc is slower when the other output is lightly loaded, for example when Q_N "
             "is left open, and clock-to-output can be derated by it.", "",
             f"Run: {decks} decks of the kit netlist `sg13g2_stdcell.spice` with ngspice {version}, each output on its own "
             "instance, against the committed fragments named below. At the smallest load both runs are the same "
             f"circuit, and the tool stops unless they agree within {SAME_LOAD_PS} ps.", "",
             "## Worst difference per arc", "",
             "| cell | corner | arc | worst (ps) | at slew, load | worst (%) | at slew, load |",
             "|---|---|---|---:|---|---:|---|"]
    everything = []
    for cell, corner, fragment, arcs in studies:
        for arc, rows in arcs:
            by_ps, by_share = worst(rows)
            everything.append((cell, corner, arc, by_ps, by_share))
            lines.append(f"| {cell} | {corner} | {arc.label} | {signed(by_ps.difference_ps)} | "
                         f"{by_ps.slew:g} ns, {by_ps.load:g} pF | {signed(100 * by_share.difference_share)} | "
                         f"{by_share.slew:g} ns, {by_share.load:g} pF |")
    if not everything:
        raise StudyError("no characterised cell has two outputs to study")
    ps = max(everything, key=lambda entry: abs(entry[3].difference_ps))
    share = max(everything, key=lambda entry: abs(entry[4].difference_share))
    lines += ["", f"The largest difference is {signed(ps[3].difference_ps)} ps ({ps[2].label} of {ps[0]} at "
                  f"{ps[1]}), and the largest share is {signed(100 * share[4].difference_share)} % "
                  f"({share[2].label} of {share[0]} at {share[1]}). These are the largest at the five points "
                  "run, and inside the grid the difference can be larger.", "", "## Every point", ""]
    for cell, corner, fragment, arcs in studies:
        lines += [f"{cell} at {corner}, against `{fragment.as_posix()}`.", "",
                  "| arc | slew (ns) | load (pF) | written (ns) | other output light (ns) | difference (ps) | difference (%) |",
                  "|---|---:|---:|---:|---:|---:|---:|"]
        for arc, rows in arcs:
            for row in rows:
                lines.append(f"| {arc.label} | {row.slew:g} | {row.load:g} | {row.written:.5f} | {row.light:.5f} | "
                             f"{signed(row.difference_ps)} | {signed(100 * row.difference_share)} |")
        lines.append("")
    return "\n".join(lines)


def fragments(root: Path, cells: list[str] | None, corners: list[str] | None) -> list[tuple[str, str, Path]]:
    found = []
    for path in sorted((root / "lib").glob("*/*.lib")):
        cell, corner = path.stem, path.parent.name
        if (cells and cell not in cells) or (corners and corner not in corners):
            continue
        description = root / "cells" / f"{cell}.toml"
        if description.is_file() and tomllib.loads(description.read_text()).get("kind") == "flip_flop":
            found.append((cell, corner, path))
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="other_output_load")
    parser.add_argument("--cell", action="append")
    parser.add_argument("--corner", action="append")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--out", type=Path, default=ROOT / "reports" / "other_output_load.md")
    args = parser.parse_args(argv)
    try:
        targets = fragments(ROOT, args.cell, args.corner)
        if not targets:
            raise StudyError("no committed flip-flop fragment under lib/ matches")
        studies, runner = [], None
        for cell, corner, path in targets:
            setup = make_setup(cell, corner)
            runner = runner or Runner(setup.kit, args.build, args.jobs)
            studies.append((cell, corner, path.relative_to(ROOT), study_cell(cell, corner, path, runner)))
        decks = runner.simulated + runner.cached
        text = report(studies, ngspice_version().strip(), decks)
    except (StudyError, CharError, CornerError, KitError, RunFailed, OSError) as error:
        print(f"other output load: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"{args.out}: {decks} decks ({runner.simulated} simulated, {runner.cached} cached)")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
