import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .char import set_aside
from .kit import KitError, open_kit

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "map_check.v"
YOSYS_SCRIPT = ROOT / "designs" / "map_check.ys.tcl"
STA_SCRIPT = ROOT / "designs" / "map_check.sta.tcl"
CORNER, KIT_CORNER = "tt_1p20V_25C", "typ_1p20V_25C"
# At a corner where the kit gives no Liberty of its logic, a design with no logic maps with ours alone
SEQUENTIAL_DESIGN = ROOT / "designs" / "map_check_seq.v"
SEQUENTIAL_YOSYS = ROOT / "designs" / "map_check_seq.ys.tcl"
SEQUENTIAL_STA = ROOT / "designs" / "map_check_seq.sta.tcl"
SEQUENTIAL_CELLS = ("sg13g2_dfrbp_2", "sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1")

CELL_RE = re.compile(r'^[ \t]*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)
STEP_RE = re.compile(r"^(\d+)\. (.*)$")
# Yosys steps that read a Liberty file: the two reads, dfflibmap, abc -liberty and stat -liberty
LIBRARY_STEPS = ("Liberty frontend", "DFFLIBMAP pass", "ABC pass", "STAT pass")
ABC_LIBRARY_READS = ("read_lib", "read_liberty", "read_scl", "read_library", "read_genlib")
STA_PROBLEM_RE = re.compile(r"^\s*(Warning|Error)\b", re.M)

# Check types each of our cells must show in the design
EXPECTED = {
    "sg13g2_dfrbp_2": ("setup", "hold", "recovery", "removal"),
    "sg13g2_sdfbbp_1": ("setup", "hold", "recovery", "removal"),
    "sg13g2_dlhrq_1": ("latch setup", "latch hold", "recovery", "removal"),
    "sg13g2_dllrq_1": ("latch setup", "latch hold", "recovery", "removal"),
    "sg13g2_slgcp_1": ("clock gating setup", "clock gating hold"),
}


# Pins the designs tie off, whose checks OpenSTA cannot report
TIED = {"sg13g2_slgcp_1": ("SCE",)}


class MapCheckError(RuntimeError):
    pass


def check_kind(cell: str, timing_type: str) -> str | None:
    """The kind OpenSTA reports a check of this timing type as on this cell, None for one it names otherwise."""
    base = timing_type.rsplit("_", 1)[0]
    if base in ("recovery", "removal"):
        return base
    if base not in ("setup", "hold"):
        return None
    if cell == "sg13g2_slgcp_1":
        return f"clock gating {base}"
    return f"latch {base}" if any(kind.startswith("latch") for kind in EXPECTED.get(cell, ())) else base


def expected_at(cells: list, corner: str, log) -> dict:
    """Each cell's expected check kinds, less those of arcs left out of the corner's library on a pin the
    design drives, each with a line naming its row."""
    from .char import left_out, read_cell

    found = {}
    for cell in cells:
        kinds = list(EXPECTED[cell])
        for entry in left_out(read_cell(cell), corner):
            kind = check_kind(cell, entry.timing_type)
            if kind in kinds and entry.pin not in TIED.get(cell, ()):
                kinds.remove(kind)
                log(f"not expected: {kind} on {cell}, its {entry.timing_type} of {entry.pin} being left out of the "
                    f"{corner} library (signoff/pending: {entry.key})")
        found[cell] = tuple(kinds)
    return found


# KIT LOGIC

def skip_to(text: str, position: int, end: str, path: Path) -> int:
    found = text.find(end, position)
    if found < 0:
        raise MapCheckError(f"{path}: unterminated {'comment' if end == '*/' else 'string'}")
    return found + len(end)


def cell_spans(text: str, path: Path) -> dict[str, tuple[int, int]]:
    """Start and end of every cell group, the end past its closing brace and line break."""
    spans = {}
    for match in CELL_RE.finditer(text):
        depth, position = 0, match.end() - 1
        while True:
            if position >= len(text):
                raise MapCheckError(f"{path}: cell {match.group(1)} is not closed")
            if text.startswith("/*", position):
                position = skip_to(text, position + 2, "*/", path)
                continue
            character = text[position]
            if character == '"':
                position = skip_to(text, position + 1, '"', path)
                continue
            if character == "{":
                depth += 1
            elif character == "}":
                depth -= 1
                if depth == 0:
                    break
            position += 1
        end = position + 1
        if text.startswith("\n", end):
            end += 1
        spans[match.group(1)] = (match.start(), end)
    return spans


def without_cells(text: str, names: list[str], path: Path) -> tuple[str, list[str]]:
    """The library less the named cells, and the sequential cells that stay in it."""
    spans = cell_spans(text, path)
    missing = [name for name in names if name not in spans]
    if missing:
        raise MapCheckError(f"{path}: no cell {', '.join(missing)} to take out")
    kept, position = [], 0
    for name, (start, end) in sorted(spans.items(), key=lambda item: item[1]):
        if name in names:
            kept.append(text[position:start])
            position = end
    kept.append(text[position:])
    sequential = sorted(name for name, (start, end) in spans.items() if name not in names
                        and re.search(r"^\s*(ff|latch|statetable)\s*\(", text[start:end], re.M))
    return "".join(kept), sequential


# LOGS

def yosys_library_warnings(log: str) -> list[str]:
    """Warnings and errors printed while Yosys reads a Liberty file, by top-level step.

    Inside the ABC step only the library read counts: ABC warns of a combinational network from
    scorr, because the flip-flops stay outside it, which says nothing of the library.
    """
    found, reading, abc_reading = [], False, True
    for line in log.splitlines():
        step = STEP_RE.match(line)
        if step:
            reading, abc_reading = any(name in step.group(2) for name in LIBRARY_STEPS), True
            continue
        command = re.match(r"^ABC: \+ (\S+)", line)
        if command:
            abc_reading = command.group(1) in ABC_LIBRARY_READS
            continue
        if not re.search(r"\b(warning|error)\b", line, re.I):
            continue
        if line.startswith("ERROR") or (reading and (abc_reading or not line.startswith("ABC:"))):
            found.append(line.strip())
    return found


def yosys_other_warnings(log: str) -> list[str]:
    library = set(yosys_library_warnings(log))
    return [line.strip() for line in log.splitlines()
            if line.startswith("Warning:") and line.strip() not in library]


def instances(netlist: str) -> dict[str, str]:
    """Instance name to cell of every sg13g2 cell in a netlist written by Yosys."""
    return {name: cell for cell, name in re.findall(r"^\s*(sg13g2_\w+)\s+\\?(\S+)\s*\(", netlist, re.M)}


def check_types(report: str, placed: dict[str, str]) -> dict[str, set[str]]:
    """The check types OpenSTA reports on each cell, from the paths of report_checks."""
    found: dict[str, set[str]] = {}
    endpoint = None
    for line in report.splitlines():
        match = re.match(r"^Endpoint: (\S+) \((.*)\)$", line)
        if match:
            endpoint = match.groups()
            continue
        match = re.match(r"^Path Type: (max|min)$", line)
        if not match or endpoint is None:
            continue
        name, description = endpoint
        endpoint = None
        late = match.group(1) == "max"
        if "recovery check" in description or "removal check" in description:
            kind = "recovery" if "recovery" in description else "removal"
        elif "clock gating" in description:
            kind = "clock gating setup" if late else "clock gating hold"
        elif "level-sensitive latch" in description:
            kind = "latch setup" if late else "latch hold"
        elif "edge-triggered flip-flop" in description:
            kind = "setup" if late else "hold"
        else:
            continue
        if name not in placed:
            raise MapCheckError(f"OpenSTA reports endpoint {name}, which is not in the mapped netlist")
        found.setdefault(placed[name], set()).add(kind)
    return found


def pulse_width_pins(report: str) -> list[str]:
    return re.findall(r"^(\S+/\S+) \((?:high|low)\)\s+[-\d.]+\s+[-\d.]+\s+[-\d.]+", report, re.M)


def fanout(report: str, port: str) -> tuple[int, int] | None:
    """OpenSTA's fanout count of a port under max fanout, and the load pins printed by the script."""
    loads = re.search(rf"^{port} loads (\d+)$", report, re.M)
    if not loads:
        raise MapCheckError(f"the OpenSTA log has no load count of {port}")
    counted = re.search(rf"^{port}\s+[\d.]+\s+(\d+)\s", report, re.M)
    return int(counted.group(1)) if counted else 0, int(loads.group(1))


# RUN

def run(command: list[str], log: Path, environment: dict) -> str:
    done = subprocess.run(command, capture_output=True, text=True, env=environment, cwd=ROOT)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise MapCheckError(f"{command[0]} stopped with exit {done.returncode}; its log is {log}\n{tail}")
    return text


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m spcorner.map_check",
                                     description="Map designs/map_check.v with our sequential cells and the "
                                                 "kit's logic in Yosys, then time it in OpenSTA.")
    parser.add_argument("--lib", type=Path, required=True, help="our merged library")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corner", default=CORNER)
    arguments = parser.parse_args(argv)
    if arguments.corner != CORNER:
        return sequential(arguments)
    start = time.monotonic()
    passed, failed = [], []

    def verdict(ok: bool, line: str):
        (passed if ok else failed).append(line)
        print(f"map_check: {'pass' if ok else 'FAIL'}: {line}")

    try:
        for tool in ("yosys", "sta"):
            if shutil.which(tool) is None:
                raise MapCheckError(f"{tool} is not on PATH")
        library = arguments.lib.resolve()
        if not library.is_file():
            raise MapCheckError(f"{arguments.lib} does not exist (make merge)")
        kept = set_aside(list(EXPECTED), CORNER, lambda line: print(f"map_check: {line}"), cell_of=lambda cell: cell)
        expected = expected_at(kept, CORNER, lambda line: print(f"map_check: {line}"))
        if not expected:
            raise MapCheckError(f"every cell of the design is left out of the {CORNER} library")
        described = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))
        # A cell left out of our library is taken from the kit's, as a design at this corner would take it.
        ours = [cell for cell in described if cell in expected or cell not in EXPECTED]
        kit_path = open_kit().liberty(KIT_CORNER)
        folder = (arguments.build / "map").resolve()
        folder.mkdir(parents=True, exist_ok=True)

        # KIT LOGIC WITHOUT OUR CELLS, because the first library read wins silently
        logic, kit_sequential = without_cells(kit_path.read_text(), ours, kit_path)
        logic_path = folder / f"sg13g2_stdcell_{KIT_CORNER}_logic.lib"
        logic_path.write_text(logic)
        print(f"map_check: kit logic from $PDK_ROOT/{kit_path.relative_to(open_kit().root)} less "
              f"{', '.join(ours)}, written to {logic_path}")

        mapped = folder / "map_check.v"
        environment = dict(os.environ, SPCORNER_LIB=str(library), KIT_LOGIC_LIB=str(logic_path),
                           DESIGN=str(DESIGN), MAPPED=str(mapped))

        # YOSYS
        log = run(["yosys", "-c", str(YOSYS_SCRIPT)], folder / "yosys.log", environment)
        problems = yosys_library_warnings(log)
        verdict(not problems, "Yosys reads both libraries (read_liberty, dfflibmap, abc, stat) with no warning"
                + "".join(f"\n    {line}" for line in problems))
        for line in yosys_other_warnings(log):
            print(f"map_check: note: Yosys, not reading a library: {line}")

        placed = instances(mapped.read_text())
        counts = {}
        for cell in placed.values():
            counts[cell] = counts.get(cell, 0) + 1
        missing = [cell for cell in expected if cell not in counts]
        foreign = sorted(cell for cell in counts if cell in kit_sequential and cell not in described)
        logic_count = sum(count for cell, count in counts.items() if cell not in described)
        verdict(not missing and not foreign,
                f"{DESIGN.relative_to(ROOT)} mapped to "
                + ", ".join(f"{counts[cell]} {cell}" for cell in sorted(counts) if cell in ours)
                + "".join(f", {counts[cell]} {cell} of the kit's Liberty" for cell in sorted(counts)
                          if cell in described and cell not in ours)
                + f" and {logic_count} kit logic cells"
                + (f"; none of {', '.join(missing)}" if missing else "")
                + (f"; kit sequential cells {', '.join(foreign)}" if foreign else ""))

        # OPENSTA
        report = run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], folder / "sta.log", environment)
        problems = [line.strip() for line in report.splitlines() if STA_PROBLEM_RE.match(line)]
        verdict(not problems, "OpenSTA reads both libraries and the mapped netlist with no warning or error"
                + "".join(f"\n    {line}" for line in problems))

        seen = check_types(report, placed)
        for cell, wanted in expected.items():
            lacking = [kind for kind in wanted if kind not in seen.get(cell, set())]
            verdict(not lacking, f"{cell} timed at 100 MHz with " + ", ".join(sorted(seen.get(cell, set())) or ["no check"])
                    + (f"; no {', '.join(lacking)}" if lacking else ""))
        pins = list(dict.fromkeys(pin for pin in pulse_width_pins(report) if placed.get(pin.rsplit("/", 1)[0]) in ours))
        cells = sorted({placed[pin.rsplit("/", 1)[0]] for pin in pins})
        verdict(bool(pins), f"minimum pulse width checked at {len(pins)} pins of "
                + (", ".join(cells) if cells else "none of our cells"))

        counted, loads = fanout(report, "rst_n")
        verdict(counted == loads, f"OpenSTA counts {counted} fanout on rst_n, which has {loads} load pins"
                + ("" if counted == loads else "; the library needs default_fanout_load, which fragments "
                                                "written before it lack (make frag of every cell adds it)"))
        for line in report.splitlines():
            if line.startswith("worst slack"):
                print(f"map_check: {line}")
    except (MapCheckError, KitError, OSError) as error:
        print(f"map_check: {error}", file=sys.stderr)
        return 1

    print(f"map_check: {len(passed)} passed, {len(failed)} failed in {time.monotonic() - start:.1f} s")
    return 1 if failed else 0


def sequential(arguments) -> int:
    """designs/map_check_seq.v, mapped and timed with our library alone at a corner below the kit's."""
    from .corners import CornerError, load as load_corner

    start = time.monotonic()
    passed, failed = [], []

    def verdict(ok: bool, line: str):
        (passed if ok else failed).append(line)
        print(f"map_check: {'pass' if ok else 'FAIL'}: {line}")

    corner_name = arguments.corner
    try:
        for tool in ("yosys", "sta"):
            if shutil.which(tool) is None:
                raise MapCheckError(f"{tool} is not on PATH")
        corner = load_corner(corner_name, ROOT / "corners.toml", open_kit().highest_supply)
        library = arguments.lib.resolve()
        if not library.is_file():
            raise MapCheckError(f"{arguments.lib} does not exist (make merge)")
        kept = set_aside(list(SEQUENTIAL_CELLS), corner_name, lambda line: print(f"map_check: {line}"),
                         cell_of=lambda cell: cell)
        expected = expected_at(kept, corner_name, lambda line: print(f"map_check: {line}"))
        if len(expected) != len(SEQUENTIAL_CELLS):
            raise MapCheckError(f"{SEQUENTIAL_DESIGN.name} needs every one of {', '.join(SEQUENTIAL_CELLS)} in the "
                                f"{corner_name} library")
        folder = (arguments.build / "map" / corner_name).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        mapped = folder / "map_check_seq.v"
        environment = dict(os.environ, SPCORNER_LIB=str(library), DESIGN=str(SEQUENTIAL_DESIGN), MAPPED=str(mapped),
                           SPCORNER_SCALE=f"{corner.scale:.9g}")

        log = run(["yosys", "-c", str(SEQUENTIAL_YOSYS)], folder / "yosys.log", environment)
        problems = yosys_library_warnings(log)
        verdict(not problems, f"Yosys reads the {corner_name} library (read_liberty, dfflibmap, stat) with no warning"
                + "".join(f"\n    {line}" for line in problems))
        placed = instances(mapped.read_text())
        counts = {}
        for cell in placed.values():
            counts[cell] = counts.get(cell, 0) + 1
        missing = [cell for cell in expected if cell not in counts]
        others = sorted(cell for cell in counts if cell not in expected)
        verdict(not missing and not others, f"{SEQUENTIAL_DESIGN.relative_to(ROOT)} mapped to "
                + ", ".join(f"{counts[cell]} {cell}" for cell in sorted(counts))
                + (f"; none of {', '.join(missing)}" if missing else "")
                + (f"; cells not ours: {', '.join(others)}" if others else ""))

        report = run(["sta", "-no_init", "-no_splash", "-exit", str(SEQUENTIAL_STA)], folder / "sta.log", environment)
        problems = [line.strip() for line in report.splitlines() if STA_PROBLEM_RE.match(line)]
        verdict(not problems, f"OpenSTA reads the {corner_name} library and the mapped netlist with no warning or error"
                + "".join(f"\n    {line}" for line in problems))
        seen = check_types(report, placed)
        for cell, wanted in expected.items():
            lacking = [kind for kind in wanted if kind not in seen.get(cell, set())]
            verdict(not lacking, f"{cell} timed on a clock of {10.0 * corner.scale:g} ns with "
                    + ", ".join(sorted(seen.get(cell, set())) or ["no check"])
                    + (f"; no {', '.join(lacking)}" if lacking else ""))
        pins = list(dict.fromkeys(pulse_width_pins(report)))
        verdict(bool(pins), f"minimum pulse width checked at {len(pins)} pins")
        counted, loads = fanout(report, "rst_n")
        verdict(counted == loads, f"OpenSTA counts {counted} fanout on rst_n, which has {loads} load pins")
    except (MapCheckError, KitError, CornerError, OSError) as error:
        print(f"map_check: {error}", file=sys.stderr)
        return 1
    print(f"map_check: {corner_name}: {len(passed)} passed, {len(failed)} failed in {time.monotonic() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
