import argparse
import math
import re
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from .corners import CornerError, parse_name
from .kit import HEADER_KEYS, UNIT_KEYS, KitError, open_kit
from .liberty import INDENT, LibertyError, library_text, number, write_fragment_file

TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")
# Header attributes that may differ between fragments, and how the merged header joins them. A
# default applies to every cell, so the merged one is the least that every fragment allows.
JOINED = {"default_max_transition": min}
HEAD_RE = re.compile(r"(\w+)\s*(\(([^)]*)\))?")


class MergeError(ValueError):
    pass


@dataclass
class Fragment:
    path: Path
    comments: list[str]
    header: list[str] = field(default_factory=list)  # statement texts, comment excluded
    attributes: dict[str, list[str]] = field(default_factory=dict)
    header_groups: dict[str, str] = field(default_factory=dict)
    templates: dict[str, tuple] = field(default_factory=dict)
    template_texts: dict[str, str] = field(default_factory=dict)
    cells: dict[str, str] = field(default_factory=dict)
    voltages: list[tuple[str, str]] = field(default_factory=list)       # where, value
    temperatures: list[tuple[str, str]] = field(default_factory=list)


# SPLITTING

def skip_comment(text: str, position: int, path: Path) -> int:
    end = text.find("*/", position + 2)
    if end < 0:
        raise MergeError(f"{path}: unterminated comment")
    return end + 2


def top_statements(text: str, path: Path) -> tuple[str, list[str]]:
    """The text ahead of the library group and each statement directly inside it."""
    statements, depth, position, start, opening = [], 0, 0, 0, None
    while position < len(text):
        character = text[position]
        if text.startswith("/*", position):
            position = skip_comment(text, position, path)
            continue
        if character == '"':
            position += 1
            while position < len(text) and text[position] != '"':
                position += 2 if text[position] == "\\" else 1
            if position >= len(text):
                raise MergeError(f"{path}: unterminated string")
        elif character == "{":
            depth += 1
            if depth == 1:
                opening = position
                start = position + 1
        elif character == "}":
            depth -= 1
            if depth == 1:
                statements.append(text[start:position + 1])
                start = position + 1
            elif depth == 0:
                if text[position + 1:].strip():
                    raise MergeError(f"{path}: text after the library group")
                statements = [strip_comments(statement) for statement in statements]
                return text[:opening], [statement for statement in statements if statement]
        elif character == ";" and depth == 1:
            statements.append(text[start:position + 1])
            start = position + 1
        position += 1
    raise MergeError(f"{path}: the library group is not closed")


def strip_comments(statement: str) -> str:
    statement = statement.strip()
    while statement.startswith("/*"):
        statement = statement[statement.index("*/") + 2:].strip()
    return "" if statement == ";" else statement


def statement_key(statement: str, path: Path) -> tuple[str, str | None]:
    match = HEAD_RE.match(statement)
    if not match:
        raise MergeError(f"{path}: cannot read the statement starting {statement[:40]!r}")
    name, argument = match.group(1), match.group(3)
    if argument is not None:
        argument = argument.split(",")[0].strip().strip('"')
    return name, argument


def block_comment(preamble: str) -> list[str]:
    lines = []
    for match in re.finditer(r"/\*(.*?)\*/", preamble, re.DOTALL):
        for line in match.group(1).splitlines():
            line = line.strip().lstrip("*").strip()
            if line:
                lines.append(line)
    return lines


# READING

def numbers(values, path: Path, where: str) -> tuple:
    try:
        return tuple(float(number) for value in values
                     for number in str(value).strip('"').split(","))
    except ValueError:
        raise MergeError(f"{path}: {where} holds a value that is not a number") from None


def read_fragment(path: Path, library_name: str) -> Fragment:
    try:
        text = path.read_text()
    except OSError as error:
        raise MergeError(f"{path}: cannot read ({error.strerror})") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise MergeError(f"{path}: not a Liberty library ({error})") from None
    if library.group_name != "library" or library.args != [library_name]:
        raise MergeError(f"{path}: library {' '.join(map(str, library.args))} is not {library_name}")

    preamble, statements = top_statements(text, path)
    fragment = Fragment(path, block_comment(preamble))
    for attribute in library.attributes:
        if attribute.name != "comment":
            fragment.attributes.setdefault(attribute.name, []).append(str(attribute.value))
        if attribute.name == "nom_voltage":
            fragment.voltages.append(("nom_voltage", str(attribute.value)))
        elif attribute.name == "nom_temperature":
            fragment.temperatures.append(("nom_temperature", str(attribute.value)))
        elif attribute.name == "voltage_map" and len(attribute.value) == 2 and str(attribute.value[1]) != "0":
            fragment.voltages.append((f"voltage_map of {attribute.value[0]}", str(attribute.value[1])))
    for conditions in library.get_groups("operating_conditions"):
        label = f"operating_conditions ({' '.join(map(str, conditions.args))})"
        for name, found in (("voltage", fragment.voltages), ("temperature", fragment.temperatures)):
            for value in conditions.get_attributes(name):
                found.append((f"{label} {name}", str(value)))
    for parsed in library.groups:
        name = str(parsed.args[0]).strip('"') if parsed.args else ""
        if parsed.group_name in TEMPLATE_GROUPS:
            variables = tuple(str(value) for value in parsed.get_attributes("variable_1")
                              + parsed.get_attributes("variable_2") + parsed.get_attributes("variable_3"))
            indices = tuple(numbers(parsed.get_attributes(f"index_{n}")[0], path, f"template {name} index_{n}")
                            for n in (1, 2, 3) if parsed.get_attributes(f"index_{n}"))
            fragment.templates[name] = (parsed.group_name, variables, indices)
        elif parsed.group_name != "cell":
            fragment.header_groups[f"{parsed.group_name} ({name})"] = str(parsed)

    for statement in statements:
        keyword, argument = statement_key(statement, path)
        if keyword in TEMPLATE_GROUPS:
            fragment.template_texts[argument] = statement
        elif keyword == "cell":
            if argument in fragment.cells:
                raise MergeError(f"{path}: cell {argument} appears twice")
            fragment.cells[argument] = statement
        elif keyword != "comment":
            fragment.header.append(statement)

    parsed_cells = {str(cell.args[0]).strip('"') for cell in library.get_groups("cell")}
    if parsed_cells != set(fragment.cells) or set(fragment.templates) != set(fragment.template_texts):
        raise MergeError(f"{path}: the cell and template groups could not be told apart")
    return fragment


# CHECKS

def check_header(first: Fragment, other: Fragment):
    for name in sorted(set(first.attributes) | set(other.attributes)):
        ours, theirs = first.attributes.get(name), other.attributes.get(name)
        if name in JOINED and ours and theirs:
            continue
        if ours != theirs:
            raise MergeError(f"{first.path} and {other.path} differ in {name}: "
                             f"{', '.join(ours or ['missing'])} against {', '.join(theirs or ['missing'])}")
    for name in sorted(set(first.header_groups) | set(other.header_groups)):
        if first.header_groups.get(name) != other.header_groups.get(name):
            raise MergeError(f"{first.path} and {other.path} differ in {name}")


def check_corner(fragment: Fragment, corner):
    """Supply and temperature of one fragment against the corner it is merged into."""
    for label, found, expected, unit in (("nom_voltage", fragment.voltages, corner.vdd, "V"),
                                         ("nom_temperature", fragment.temperatures, corner.temp, "C")):
        if not any(where == label for where, _ in found):
            raise MergeError(f"{fragment.path}: {label} is missing, corner {corner.name} is at {expected:g} {unit}")
        for where, value in found:
            try:
                equal = math.isclose(float(value), expected, rel_tol=1e-9, abs_tol=1e-9)
            except ValueError:
                equal = False
            if not equal:
                raise MergeError(f"{fragment.path}: {where} is {value}, corner {corner.name} is at {expected:g} {unit}")


def check_kit_header(fragment: Fragment, kit_header: dict):
    """Units and thresholds of one fragment against the kit Liberty header."""
    missing = [name for name in UNIT_KEYS + HEADER_KEYS if name not in kit_header]
    if missing:
        raise MergeError(f"the kit header given to the merge lacks {', '.join(missing)}")
    for name, expected in kit_header.items():
        shown = f"{expected:g}" if isinstance(expected, float) else str(expected)
        found = fragment.attributes.get(name)
        if not found:
            raise MergeError(f"{fragment.path}: {name} is missing, the kit header gives {shown}")
        if len(found) > 1 or not same_value(found[0], expected):
            raise MergeError(f"{fragment.path}: {name} is {', '.join(found)}, the kit header gives {shown}")


def same_value(text: str, expected) -> bool:
    try:
        return float(text) == float(expected)
    except ValueError:
        return text == str(expected)


def wire_load_lines(wire_load: str) -> list[str]:
    try:
        parse_liberty(f"library (wire_load_check) {{\n{wire_load}\n}}\n")
    except Exception as error:
        raise MergeError(f"wire_load text is not Liberty ({error})") from None
    return [line.rstrip() for line in textwrap.dedent(wire_load).strip().splitlines()]


# MERGE

def kit_header(kit) -> dict:
    return {**kit.units, **kit.thresholds}


def joined(statement: str, fragments: list[Fragment]) -> str:
    name, _ = statement_key(statement, fragments[0].path)
    if name not in JOINED:
        return statement
    values = []
    for fragment in fragments:
        texts = fragment.attributes[name]
        if len(texts) != 1:
            raise MergeError(f"{fragment.path}: {name} is given {len(texts)} times")
        values.append(numbers(texts, fragment.path, name)[0])
    return f"{name} : {number(JOINED[name](values), name)};"


def outdent(statement: str) -> list[str]:
    first, *rest = statement.split("\n")
    return [first] + [line[len(INDENT):] if line.startswith(INDENT) else line for line in rest]


def merge_fragments(paths: list[Path], corner_name: str, wire_load: str | None = None, *, kit_header: dict) -> str:
    """One library from a corner's fragments; kit_header holds the kit's units and thresholds."""
    if not paths:
        raise MergeError(f"no fragments given for corner {corner_name}")
    try:
        corner = parse_name(corner_name)
    except CornerError as error:
        raise MergeError(str(error)) from None
    library_name = f"spcorner_sg13g2_{corner_name}"
    fragments = [read_fragment(Path(path), library_name) for path in paths]
    first = fragments[0]

    templates: dict[str, tuple] = {}
    cells: dict[str, tuple] = {}
    comments: list[str] = []
    for fragment in fragments:
        check_corner(fragment, corner)
        check_kit_header(fragment, kit_header)
        check_header(first, fragment)
        for name, definition in fragment.templates.items():
            if name in templates and templates[name][1] != definition:
                raise MergeError(f"{templates[name][0].path} and {fragment.path} define template {name} "
                                 "with different variables or indices")
            templates.setdefault(name, (fragment, definition))
        for name, text in fragment.cells.items():
            if name in cells:
                raise MergeError(f"cell {name} is in both {cells[name][0].path} and {fragment.path}")
            cells[name] = (fragment, text)
        comments += [line for line in fragment.comments if line not in comments]

    body = [joined(statement, fragments) for statement in first.header]
    if wire_load:
        body += wire_load_lines(wire_load)
    body += [templates[name][0].template_texts[name] for name in sorted(templates)]
    body += [cells[name][1] for name in sorted(cells)]
    return library_text(library_name, comments, [line for statement in body for line in outdent(statement)])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m spcorner.merge",
                                     description="Join one corner's Liberty fragments into one library.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--wire-load", type=Path, help="Liberty text with wire_load groups for the header")
    parser.add_argument("fragments", nargs="+", type=Path)
    arguments = parser.parse_args(argv)

    try:
        wire_load = arguments.wire_load.read_text() if arguments.wire_load else None
    except OSError as error:
        print(f"error: {arguments.wire_load}: cannot read ({error.strerror})", file=sys.stderr)
        return 1
    try:
        text = merge_fragments(arguments.fragments, arguments.corner, wire_load, kit_header=kit_header(open_kit()))
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        write_fragment_file(arguments.out, text)
    except (MergeError, LibertyError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
