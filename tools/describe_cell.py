#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.tokenized import InvalidLiteral, UnexpectedEndOfFile, UnexpectedToken
from liberty.types import ArithExpression, EscapedString, WithUnit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from spcorner.liberty import STATETABLE_CURRENT, STATETABLE_INPUTS, STATETABLE_NEXT  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
KIT_CELLS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_FILES = {
    "liberty": ("kit Liberty", KIT_CELLS / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
    "lef": ("kit LEF", KIT_CELLS / "lef/sg13g2_stdcell.lef"),
    "spice": ("kit spice netlist", KIT_CELLS / "spice/sg13g2_stdcell.spice"),
}

PG_TYPES = {"POWER": "primary_power", "GROUND": "primary_ground"}
DIRECTIONS = {"input", "output", "inout", "internal"}
ARC_KEYS = ("pin", "related_pin", "timing_type", "timing_sense")  # written first, in this order

BARE_KEY = re.compile(r"[A-Za-z0-9_-]+")
INLINE = {"state"}  # dicts written as inline tables
MULTILINE = {"table"}  # lists written one item a line


class DescribeError(Exception):
    pass


# INPUT FILES

def kit_path(kind: str) -> Path:
    label, relative = KIT_FILES[kind]
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DescribeError(f"PDK_ROOT is not set, so the {label} ($PDK_ROOT/{relative}) cannot be found; "
                            f"set PDK_ROOT or give --{kind}")
    return Path(root) / relative


def read_text(path: Path, label: str) -> str:
    if not path.is_file():
        raise DescribeError(f"{label} not found: {path}")
    try:
        return path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise DescribeError(f"cannot read {label} {path}: {error.strerror}") from None


def parse_error_detail(error: Exception) -> str:
    if isinstance(error, UnexpectedToken):
        found = "end of file" if error.actual is None else repr(error.actual)
        return f"expected {error.expected}, found {found}"
    if isinstance(error, UnexpectedEndOfFile):
        return "unexpected end of file"
    if isinstance(error, InvalidLiteral):
        return f"invalid literal {error.literal!r}"
    return str(error) or type(error).__name__


def load_liberty(path: Path):
    text = read_text(path, "Liberty file")
    try:
        library = parse_liberty(text)
    except LibertyParserError as error:
        inner = getattr(error, "e", None)
        if inner is None:
            raise DescribeError(f"{path}: Liberty parse error: {parse_error_detail(error)}") from None
        # The parser reads ahead, so the line it reports can lie past the fault.
        line = error.line_num + 1
        raise DescribeError(f"{path}: Liberty parse error near line {line}: {parse_error_detail(inner)}") from None
    if library.group_name != "library":
        raise DescribeError(f"{path}: top group is '{library.group_name}', not 'library'")
    return library


def lef_pin_uses(text: str, path: Path, cell: str) -> dict[str, str]:
    uses: dict[str, str] = {}
    in_macro = False
    pin = None
    for raw in text.splitlines():
        words = raw.replace(";", " ; ").split()
        if not words:
            continue
        if not in_macro:
            in_macro = words[:2] == ["MACRO", cell]
            continue
        if words[:2] == ["END", cell]:
            return uses
        if words[0] == "PIN" and len(words) > 1:
            pin = words[1]
            uses.setdefault(pin, "SIGNAL")
        elif words[0] == "USE" and pin is not None and len(words) > 1:
            uses[pin] = words[1].upper()
        elif words[0] == "END" and len(words) > 1 and words[1] == pin:
            pin = None
    if in_macro:
        raise DescribeError(f"{path}: MACRO {cell} has no 'END {cell}'")
    raise DescribeError(f"cell {cell} has no MACRO in {path}")


def subckt_ports(text: str, path: Path, cell: str) -> list[str]:
    lines = text.splitlines()
    for index, raw in enumerate(lines):
        words = raw.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        for follow in lines[index + 1:]:
            if not follow.startswith("+"):
                break
            words += follow[1:].split()
        ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
        if not ports:
            raise DescribeError(f"{path}: .subckt {cell} has no ports")
        return ports
    raise DescribeError(f"cell {cell} has no .subckt line in {path}")


# Named relative to $PDK_ROOT or the repository, so that no folder of this machine enters a cell file
def source_name(path: Path) -> str:
    resolved = path.resolve()
    root = os.environ.get("PDK_ROOT")
    if root and resolved.is_relative_to(Path(root).resolve()):
        return str(resolved.relative_to(Path(root).resolve()))
    if resolved.is_relative_to(REPO):
        return str(resolved.relative_to(REPO))
    return path.name


# LIBERTY STRUCTURE

def plain(value):
    """The value as str or bool, or None when it is a number."""
    if isinstance(value, (int, float, list, WithUnit, ArithExpression)):
        return None
    if isinstance(value, EscapedString):
        value = value.value
    value = str(value)
    if value in ("true", "false"):
        return value == "true"
    return value


def arguments(group) -> list[str]:
    return [arg.value if isinstance(arg, EscapedString) else str(arg) for arg in group.args]


def attributes(group, where: str, context: str) -> dict:
    found: dict = {}
    for attribute in group.attributes:
        value = plain(attribute.value)
        if value is None:
            continue
        if attribute.name in found and found[attribute.name] != value:
            raise DescribeError(f"{context}: {where} has '{attribute.name}' twice with different values")
        found[attribute.name] = value
    return found


def describe_arcs(pin_group, pin: str, kind: str, context: str) -> list[dict]:
    arcs = []
    for group in pin_group.get_groups(kind):
        found = attributes(group, f"pin {pin} {kind}", context)
        arc = {"pin": pin}
        arc.update((key, found.pop(key)) for key in ARC_KEYS if key in found)
        arc.update(found)
        tables = [(table.group_name, arguments(table)) for table in group.groups]
        if tables:
            arc["tables"] = [name for name, _ in tables]

        # The kit gives a scalar zero for an output edge that the related pin cannot cause
        scalar = [name for name, args in tables if args == ["scalar"]]
        if kind == "internal_power" and scalar:
            arc["scalar_tables"] = scalar
        arcs.append(arc)
    return arcs


def describe_sequential(group, kind: str, where: str, context: str):
    found = group.get_groups(kind)
    if not found:
        return None
    if len(found) > 1:
        raise DescribeError(f"{context}: {where} has {len(found)} {kind} groups, expected one")
    return {"variables": arguments(found[0]), **attributes(found[0], f"{where} {kind}", context)}


def describe_statetable(cell, context: str):
    groups = cell.get_groups("statetable")
    if not groups:
        return None
    if len(groups) > 1:
        raise DescribeError(f"{context}: {len(groups)} statetable groups, expected one")
    args = arguments(groups[0])
    if len(args) != 2:
        raise DescribeError(f"{context}: statetable takes input and internal node lists, found {len(args)} arguments")
    inputs, internal = args[0].split(), args[1].split()
    table = attributes(groups[0], "statetable", context).get("table")
    if not isinstance(table, str):
        raise DescribeError(f"{context}: statetable has no table")

    rows = []
    for number, row in enumerate(table.replace("\\", " ").split(","), start=1):
        text = " ".join(row.split())
        fields = row.split(":")
        if len(fields) != 3:
            raise DescribeError(f"{context}: statetable row {number} '{text}' has {len(fields)} "
                                f"':'-separated fields, expected 3")
        parts = [field.split() for field in fields]
        for entries, width, allowed, label in (
            (parts[0], len(inputs), STATETABLE_INPUTS, "input"),
            (parts[1], len(internal), STATETABLE_CURRENT, "current state"),
            (parts[2], len(internal), STATETABLE_NEXT, "next state"),
        ):
            if len(entries) != width:
                raise DescribeError(f"{context}: statetable row {number} '{text}' has {len(entries)} "
                                    f"{label} entries, expected {width}")
            for entry in entries:
                if entry not in allowed:
                    raise DescribeError(f"{context}: statetable row {number} '{text}' has illegal "
                                        f"{label} symbol '{entry}'")
        rows.append(" : ".join(" ".join(part) for part in parts))
    return {"input_nodes": inputs, "internal_nodes": internal, "table": rows}


def leakage_state(when: str, pins: set[str], context: str) -> dict[str, int] | None:
    """Pin levels of a `when` that is a single product of pins, else None."""
    unknown = [name for name in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", when) if name not in pins]
    if unknown:
        raise DescribeError(f"{context}: leakage_power when '{when}' names {', '.join(unknown)}, "
                            f"which is not a pin of the cell")
    state = {}
    for literal in re.split(r"[&*\s]+", when.strip()):
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", literal)
        if not match:
            return None
        state[match.group(2)] = 0 if match.group(1) else 1
    return state


def describe_pins(group, where: str, context: str) -> list[dict]:
    pins = []
    for pin_group in group.get_groups("pin"):
        for name in arguments(pin_group):
            found = attributes(pin_group, f"{where}pin {name}", context)
            direction = found.pop("direction", None)
            if direction not in DIRECTIONS:
                raise DescribeError(f"{context}: {where}pin {name} has direction {direction!r}")
            pins.append({"name": name, "direction": direction, **found})
    return pins


def cell_kind(description: dict, context: str) -> str:
    if "clock_gating_integrated_cell" in description:
        return "clock_gate"
    if "ff" in description:
        return "flip_flop"
    if "latch" in description:
        return "latch"
    if "statetable" in description:
        raise DescribeError(f"{context}: a statetable without clock_gating_integrated_cell has no kind")
    return "combinational"


def describe(library, cell: str, lef_text: str, spice_text: str, paths: dict[str, Path]) -> dict:
    matches = [group for group in library.get_groups("cell") if arguments(group)[:1] == [cell]]
    if not matches:
        raise DescribeError(f"cell {cell} is not in {paths['liberty']}")
    if len(matches) > 1:
        raise DescribeError(f"cell {cell} appears {len(matches)} times in {paths['liberty']}")
    group = matches[0]
    context = f"{paths['liberty']}: cell {cell}"
    lef_uses = lef_pin_uses(lef_text, paths["lef"], cell)
    ports = subckt_ports(spice_text, paths["spice"], cell)

    found = attributes(group, f"cell {cell}", context)
    description = {"name": cell, "kind": ""}
    if "cell_footprint" in found:
        description["footprint"] = found.pop("cell_footprint")
    description["ports"] = ports
    description["dont_use"] = found.pop("dont_use", False)
    description["dont_touch"] = found.pop("dont_touch", False)
    description.update(found)

    # pg pins from the LEF, in port order
    description["pg_pin"] = [
        {"name": port, "pg_type": PG_TYPES[lef_uses[port]]} for port in ports if lef_uses.get(port) in PG_TYPES
    ]
    for use, pg_type in PG_TYPES.items():
        if not any(pin["pg_type"] == pg_type for pin in description["pg_pin"]):
            raise DescribeError(f"cell {cell}: no port of the .subckt in {paths['spice']} is a USE {use} pin "
                                f"in {paths['lef']}")

    pins = describe_pins(group, "", context)
    description["pin"] = pins
    names = {pin["name"] for pin in pins}
    signal = [pin["name"] for pin in pins if pin["direction"] != "internal"]
    pg_names = {pin["name"] for pin in description["pg_pin"]}
    for port in ports:
        if port not in pg_names and port not in signal:
            raise DescribeError(f"cell {cell}: .subckt port {port} in {paths['spice']} is neither a pin in "
                                f"{paths['liberty']} nor a power or ground pin in {paths['lef']}")
    for name in signal:
        if name not in ports:
            raise DescribeError(f"cell {cell}: pin {name} in {paths['liberty']} is not a .subckt port in "
                                f"{paths['spice']}")

    for kind in ("ff", "latch"):
        sequential = describe_sequential(group, kind, f"cell {cell}", context)
        if sequential:
            description[kind] = sequential
    statetable = describe_statetable(group, context)
    if statetable:
        description["statetable"] = statetable
    description["kind"] = cell_kind(description, context)

    # arcs, internal power and leakage, in kit order
    arcs, powers = [], []
    for pin_group in group.get_groups("pin"):
        for name in arguments(pin_group):
            arcs += describe_arcs(pin_group, name, "timing", context)
            powers += describe_arcs(pin_group, name, "internal_power", context)
    for entry in arcs + powers:
        for related in str(entry.get("related_pin", "")).split():
            if related not in names:
                raise DescribeError(f"{context}: pin {entry['pin']} has an arc from unknown pin {related}")
    description["arc"] = arcs
    description["internal_power"] = powers

    leakage = []
    for power in group.get_groups("leakage_power"):
        when = attributes(power, "leakage_power", context).get("when")
        if isinstance(when, str):
            state = leakage_state(when, names, context)
            leakage.append({"when": when, "state": state} if state else {"when": when})
    description["leakage_power"] = leakage

    test_groups = group.get_groups("test_cell")
    if test_groups:
        test = {}
        for kind in ("ff", "latch"):
            sequential = describe_sequential(test_groups[0], kind, "test_cell", context)
            if sequential:
                test[kind] = sequential
        test["pin"] = describe_pins(test_groups[0], "test_cell ", context)
        description["test_cell"] = test
    return description


# TOML OUTPUT

def toml_string(text: str) -> str:
    escapes = {"\\": "\\\\", '"': '\\"', "\b": "\\b", "\t": "\\t", "\n": "\\n", "\f": "\\f", "\r": "\\r"}
    out = []
    for char in text:
        if char in escapes:
            out.append(escapes[char])
        elif ord(char) < 0x20 or ord(char) == 0x7F:
            out.append(f"\\u{ord(char):04X}")
        else:
            out.append(char)
    return '"' + "".join(out) + '"'


def toml_key(key: str) -> str:
    return key if BARE_KEY.fullmatch(key) else toml_string(key)


def toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, str):
        return toml_string(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        if not value:
            return "{}"
        return "{ " + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise TypeError(f"no TOML form for {type(value).__name__}")


def emit_table(lines: list[str], header: str, table: dict):
    nested = []
    for key, value in table.items():
        if key in MULTILINE and value:
            lines.append(f"{toml_key(key)} = [")
            lines.extend(f"  {toml_value(item)}," for item in value)
            lines.append("]")
        elif key not in INLINE and (isinstance(value, dict) or (value and isinstance(value, list)
                                                                and all(isinstance(item, dict) for item in value))):
            nested.append((key, value))
        else:
            lines.append(f"{toml_key(key)} = {toml_value(value)}")

    # Sub-tables must follow every plain key of their parent
    for key, value in nested:
        path = f"{header}.{toml_key(key)}" if header else toml_key(key)
        if isinstance(value, dict):
            lines.extend(["", f"[{path}]"])
            emit_table(lines, path, value)
        else:
            for item in value:
                lines.extend(["", f"[[{path}]]"])
                emit_table(lines, path, item)


def render(description: dict, paths: dict[str, Path]) -> str:
    lines = ["# Generated by tools/describe_cell.py from"]
    lines += [f"#   {source_name(paths[kind])}" for kind in ("liberty", "lef", "spice")]
    lines += ["# Regenerate it rather than edit it.", ""]
    emit_table(lines, "", description)
    return "\n".join(lines) + "\n"


# COMMAND LINE

def run(cells: list[str], out: Path, overrides: dict[str, Path | None]) -> list[Path]:
    paths = {kind: overrides.get(kind) or kit_path(kind) for kind in KIT_FILES}
    lef_text = read_text(paths["lef"], "LEF file")
    spice_text = read_text(paths["spice"], "spice netlist")
    library = load_liberty(paths["liberty"])

    # Every cell is described before any is written, so that an error leaves the folder as it was.
    texts = {}
    for cell in dict.fromkeys(cells):
        texts[cell] = render(describe(library, cell, lef_text, spice_text, paths), paths)

    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, text in texts.items():
        target = out / f"{cell}.toml"
        target.write_text(text, encoding="utf-8", newline="\n")
        written.append(target)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Describe kit cells as cells/<cell>.toml.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--out", type=Path, default=Path("cells"), help="output folder (default: cells/)")
    parser.add_argument("--liberty", type=Path, help="Liberty file (default: the kit's typ 1.20 V 25 C)")
    parser.add_argument("--lef", type=Path, help="cell LEF (default: the kit's)")
    parser.add_argument("--spice", type=Path, help="spice netlist (default: the kit's)")
    args = parser.parse_args(argv)
    try:
        written = run(args.cells, args.out, {"liberty": args.liberty, "lef": args.lef, "spice": args.spice})
    except DescribeError as error:
        print(f"describe_cell: error: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
