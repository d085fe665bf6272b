import hashlib
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from .corners import MODEL_RANGE_C
from .kit import HEADER_KEYS
from .logic import Expression, ExpressionError


UNITS = (
    'time_unit : "1ns";',
    'voltage_unit : "1V";',
    'current_unit : "1uA";',
    'pulling_resistance_unit : "1kohm";',
    'leakage_power_unit : "1pW";',
    "capacitive_load_unit (1, pf);",
)

TEMPLATES = {
    "delay": ("lu_table_template", ("input_net_transition", "total_output_net_capacitance")),
    "power": ("power_lut_template", ("input_transition_time", "total_output_net_capacitance")),
    "passive": ("power_lut_template", ("input_transition_time",)),
    "constraint": ("lu_table_template", ("constrained_pin_transition", "related_pin_transition")),
    "mpw": ("lu_table_template", ("constrained_pin_transition",)),
}

MEASUREMENT_LISTS = ("timing", "internal_power", "passive_power", "capacitance", "leakage",
                     "constraints", "min_pulse_width")
MEASUREMENT_LABELS = ("cell", "corner", "group", "keep_units")     # keep_units: the keep window it was judged over
CONSTRAINT_PREFIXES = ("setup_", "hold_", "recovery_", "removal_", "nochange_", "non_seq_", "skew_")
POWER_TABLES = ("rise_power", "fall_power", "power")
POWER_PG_TYPES = ("primary_power", "backup_power", "internal_power")
GROUND_PG_TYPES = ("primary_ground", "backup_ground", "internal_ground")
KINDS = ("flip_flop", "latch", "clock_gate", "combinational")

STATETABLE_INPUTS = {"L", "H", "-", "L/H", "H/L", "R", "F", "~R", "~F"}
STATETABLE_CURRENT = {"L", "H", "-", "L/H", "H/L"}
STATETABLE_NEXT = {"L", "H", "-", "L/H", "H/L", "X", "N"}

INDENT = "  "
FANOUT_LOAD = 1


class LibertyError(ValueError):
    pass


# VALUES

def number(value, where: str) -> str:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value!r} is not a finite number")
    text = f"{float(value):.6g}"
    return "0" if text == "-0" else text


def printed(value: float) -> float:
    """A value as a fragment prints it, read back."""
    return float(f"{float(value):.6g}")


def quoted(text, where: str) -> str:
    if not isinstance(text, str):
        raise LibertyError(f"{where}: {text!r} is not a string")
    if any(character in text for character in '"\\\n'):
        raise LibertyError(f"{where}: {text!r} holds a quote, backslash or newline")
    return f'"{text}"'


def attribute_value(value, where: str) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    return quoted(value, where)


def vector(values, length: int | None, where: str) -> list[str]:
    if not isinstance(values, list) or not values:
        raise LibertyError(f"{where}: expected a non-empty list of numbers")
    if length is not None and len(values) != length:
        raise LibertyError(f"{where}: {len(values)} values, the index has {length}")
    return [number(value, where) for value in values]


def index_vector(values, where: str) -> list[str]:
    texts = vector(values, None, where)
    numbers = [float(text) for text in texts]
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise LibertyError(f"{where}: index values must rise strictly, got {', '.join(texts)}")
    return texts


def values_lines(rows: list[list[str]]) -> list[str]:
    if len(rows) == 1:
        return [f'values ("{", ".join(rows[0])}");']
    lines = ["values ( \\"]
    for number_, row in enumerate(rows):
        end = ", \\" if number_ < len(rows) - 1 else " \\"
        lines.append(f'{INDENT}"{", ".join(row)}"{end}')
    lines.append(");")
    return lines


def group(head: str, body: list[str]) -> list[str]:
    return [f"{head} {{"] + [INDENT + line for line in body] + ["}"]


# TEMPLATES

class Templates:
    def __init__(self):
        self.groups: dict[str, list[str]] = {}

    def name(self, kind: str, indices: list[list[str]]) -> str:
        keyword, variables = TEMPLATES[kind]
        index_lines = [f'index_{n} ("{", ".join(index)}");' for n, index in enumerate(indices, 1)]
        digest = hashlib.sha1("\n".join(index_lines).encode()).hexdigest()[:8]
        shape = "x".join(str(len(index)) for index in indices)
        name = f"{kind}_{shape}_{digest}"
        if name not in self.groups:
            variable_lines = [f"variable_{n} : {variable};" for n, variable in enumerate(variables, 1)]
            self.groups[name] = group(f"{keyword} ({name})", variable_lines + index_lines)
        return name

    def lines(self) -> list[str]:
        return [line for name in sorted(self.groups) for line in self.groups[name]]


# TABLES

def table_group(table: str, template: str, values, indices: list[list[str]], where: str) -> list[str]:
    where = f"{where} {table}"
    if len(indices) == 1:
        rows = [vector(values, len(indices[0]), where)]
    else:
        if not isinstance(values, list) or len(values) != len(indices[0]):
            raise LibertyError(f"{where}: expected {len(indices[0])} rows, one per index_1 value")
        rows = [vector(row, len(indices[1]), f"{where} row {n}") for n, row in enumerate(values, 1)]
    return group(f"{table} ({template})", values_lines(rows))


def measured_indices(entry: dict, dimensions: int, where: str) -> list[list[str]]:
    indices = []
    for n in range(1, dimensions + 1):
        if f"index_{n}" not in entry:
            raise LibertyError(f"{where}: index_{n} is missing")
        indices.append(index_vector(entry[f"index_{n}"], f"{where} index_{n}"))
    return indices


def measured_tables(entry: dict, where: str) -> dict:
    tables = entry.get("tables")
    if not isinstance(tables, dict) or not tables:
        raise LibertyError(f"{where}: no tables")
    return tables


# OUTPUT PAIRS

def output_literals(cell: dict) -> dict[str, tuple[str, bool]]:
    """Each output whose function is one state variable or its inverse: the variable and whether inverted."""
    inverse_of = {}
    for keyword in ("ff", "latch"):
        variables = cell.get(keyword, {}).get("variables")
        if isinstance(variables, list) and len(variables) == 2:
            inverse_of[variables[1]] = variables[0]
    found = {}
    for pin in cell.get("pin", []):
        if pin.get("direction") not in ("output", "inout") or not isinstance(pin.get("function"), str):
            continue
        try:
            node = Expression(pin["function"]).tree
        except ExpressionError as error:
            raise LibertyError(f"{cell.get('name')} pin {pin.get('name')}: function {pin['function']!r}: {error}") from None
        inverted = False
        while node[0] == "not":
            node, inverted = node[1], not inverted
        if node[0] != "var":
            continue
        name = node[1]
        if name in inverse_of:
            name, inverted = inverse_of[name], not inverted
        found[pin["name"]] = (name, inverted)
    return found


def inverse_pairs(cell: dict) -> list[tuple[str, str]]:
    literals = list(output_literals(cell).items())
    return [(first, second) for n, (first, (name, inverted)) in enumerate(literals)
            for second, (other, other_inverted) in literals[n + 1:]
            if name == other and inverted != other_inverted]


# MEASUREMENTS

def arc_kind(timing_type: str) -> str:
    if timing_type == "min_pulse_width":
        return "min_pulse_width"
    if timing_type.startswith(CONSTRAINT_PREFIXES):
        return "constraints"
    return "timing"


def arc_label(pin: str, related_pin: str, timing_type: str, when) -> str:
    label = f"{pin} from {related_pin} ({timing_type})"
    return f"{label} when {when}" if when else label


class Measurements:
    def __init__(self, cell: dict, corner, groups: list[dict]):
        self.cell_name = cell["name"]
        self.pins = {pin["name"]: pin for pin in cell.get("pin", [])}
        self.arcs: dict[tuple, tuple] = {}
        self.internal_power: list[tuple] = []
        self.passive_power: list[tuple] = []
        self.capacitance: dict[str, dict] = {}
        self.leakage: list[dict] = []
        seen_power, seen_passive, seen_leakage = set(), set(), set()

        for measured in groups:
            if not isinstance(measured, dict):
                raise LibertyError(f"{self.cell_name}: a measurement group is not a table of lists")
            label = measured.get("group", "?")
            where = f"{self.cell_name} group {label}"
            for key in measured:
                if key not in MEASUREMENT_LISTS + MEASUREMENT_LABELS:
                    raise LibertyError(f"{where}: unknown key '{key}'")
            if measured.get("cell", self.cell_name) != self.cell_name:
                raise LibertyError(f"{where}: measured for cell {measured['cell']}")
            if measured.get("corner", corner.name) != corner.name:
                raise LibertyError(f"{where}: measured at corner {measured['corner']}, not {corner.name}")

            for kind in ("timing", "constraints", "min_pulse_width"):
                for entry in measured.get(kind, []):
                    pin = self.pin(entry, "pin", where)
                    if kind == "min_pulse_width":
                        related_pin = self.pin(dict(entry, related_pin=entry.get("related_pin", pin)),
                                               "related_pin", where)
                        timing_type = entry.get("timing_type") or "min_pulse_width"
                    else:
                        related_pin = self.pin(entry, "related_pin", where)
                        timing_type = entry.get("timing_type") or "combinational"
                    key = (pin, related_pin, timing_type, entry.get("when"))
                    if arc_kind(timing_type) != kind:
                        raise LibertyError(f"{where}: arc {arc_label(*key)} is listed under '{kind}'")
                    if key in self.arcs:
                        raise LibertyError(f"{where}: arc {arc_label(*key)} is also measured in group "
                                           f"{self.arcs[key][2]}")
                    self.arcs[key] = (kind, entry, label)

            for entry in measured.get("internal_power", []):
                key = (self.pin(entry, "pin", where), self.pin(entry, "related_pin", where), entry.get("when"))
                if key in seen_power:
                    raise LibertyError(f"{where}: internal power of {key[0]} from {key[1]} is measured twice")
                seen_power.add(key)
                self.internal_power.append((entry, where))

            for entry in measured.get("passive_power", []):
                key = (self.pin(entry, "pin", where), entry.get("when"))
                if key in seen_passive:
                    raise LibertyError(f"{where}: passive power of {key[0]} when {key[1]} is measured twice")
                seen_passive.add(key)
                self.passive_power.append((entry, where))

            for entry in measured.get("capacitance", []):
                pin = self.pin(entry, "pin", where)
                if self.pins[pin].get("direction") not in ("input", "inout"):
                    raise LibertyError(f"{where}: capacitance given for {pin}, which is not an input")
                if pin in self.capacitance:
                    raise LibertyError(f"{where}: capacitance of {pin} is measured twice")
                self.capacitance[pin] = dict(entry, where=where)

            for entry in measured.get("leakage", []):
                when = entry.get("when")
                if when in seen_leakage:
                    raise LibertyError(f"{where}: leakage when {when} is measured twice")
                seen_leakage.add(when)
                self.leakage.append(dict(entry, where=where))

    def pin(self, entry: dict, key: str, where: str) -> str:
        name = entry.get(key)
        if name not in self.pins:
            raise LibertyError(f"{where}: {key} {name!r} is not a pin of {self.cell_name}")
        return name


# CELL

class CellWriter:
    def __init__(self, cell: dict, corner, area: float, groups: list[dict], allow_missing, left_out=frozenset(),
                 dropped=frozenset()):
        self.cell = cell
        self.name = cell.get("name")
        if not isinstance(self.name, str):
            raise LibertyError("cell description has no name")
        if cell.get("kind") not in KINDS:
            raise LibertyError(f"{self.name}: kind {cell.get('kind')!r} is not one of {', '.join(KINDS)}")
        self.area = number(area, f"{self.name} area")
        self.templates = Templates()
        self.measured = Measurements(cell, corner, groups)
        self.pins = self.measured.pins
        self.allow_missing = set(allow_missing)
        self.left_out = set(left_out)       # (pin, related_pin, timing_type) of arcs that miss, never written
        self.dropped = set(dropped)         # of arcs that miss at this corner alone: measured, not written
        self.power_pin, self.ground_pin = self.supply_pins()
        self.inverse_pairs = inverse_pairs(cell)
        self.slews: dict[str, list[float]] = {name: [] for name in self.pins}
        self.loads: dict[str, list[float]] = {name: [] for name in self.pins}
        self.timing_groups: dict[str, list[str]] = {name: [] for name in self.pins}
        self.power_groups: dict[str, list[str]] = {name: [] for name in self.pins}

    def supply_pins(self) -> tuple[str, str]:
        power, ground = [], []
        for pg_pin in self.cell.get("pg_pin", []):
            pg_type = pg_pin.get("pg_type")
            if pg_type == "primary_power":
                power.append(pg_pin["name"])
            elif pg_type == "primary_ground":
                ground.append(pg_pin["name"])
            elif pg_type not in POWER_PG_TYPES + GROUND_PG_TYPES:
                raise LibertyError(f"{self.name}: pg_pin {pg_pin.get('name')} has pg_type {pg_type!r}")
        if len(power) != 1 or len(ground) != 1:
            raise LibertyError(f"{self.name}: expected one primary_power and one primary_ground pg_pin")
        return power[0], ground[0]

    def voltage_map(self, vdd: str) -> list[str]:
        lines = []
        for pg_pin in self.cell["pg_pin"]:
            voltage = vdd if pg_pin["pg_type"] in POWER_PG_TYPES else "0"
            lines.append(f"voltage_map ({pg_pin['name']}, {voltage});")
        return lines

    def build(self):
        used = set()
        for arc in self.cell.get("arc", []):
            pin = arc.get("pin")
            timing_type = arc.get("timing_type") or "combinational"
            related_pin = arc.get("related_pin", pin if timing_type == "min_pulse_width" else None)
            for role, name in (("pin", pin), ("related_pin", related_pin)):
                if name not in self.pins:
                    raise LibertyError(f"{self.name}: arc {role} {name!r} is not a pin of the cell")
            key = (pin, related_pin, timing_type, arc.get("when"))
            if key[:3] in self.dropped:
                used.add(key)
                continue
            if key[:3] in self.left_out:
                if key in self.measured.arcs:
                    raise LibertyError(f"{self.name}: arc {arc_label(*key)} is left out but measured in group "
                                       f"{self.measured.arcs[key][2]}")
                continue
            if key not in self.measured.arcs:
                if timing_type in self.allow_missing:
                    continue
                raise LibertyError(f"{self.name}: arc {arc_label(*key)} has no measurement")
            used.add(key)
            self.timing_group(arc, key, *self.measured.arcs[key])

        for key, (_, _, label) in self.measured.arcs.items():
            if key not in used:
                raise LibertyError(f"{self.name} group {label}: arc {arc_label(*key)} is not in the description")

        for entry, where in self.measured.internal_power:
            self.internal_power_group(entry, where)
        for entry, where in self.measured.passive_power:
            self.passive_power_group(entry, where)

    def checked_when(self, when: str, where: str) -> str:
        """A power when must not name an output and its inverse, which a power tool would take as independent."""
        text = quoted(when, where)
        try:
            names = Expression(when).names()
        except ExpressionError as error:
            raise LibertyError(f"{where}: when {when!r}: {error}") from None
        for first, second in self.inverse_pairs:
            if first in names and second in names:
                raise LibertyError(f"{where}: when {when!r} names both {first} and its inverse {second}; "
                                   f"a power tool weighs the pins of a when as independent, so name {first} alone")
        return text

    def timing_group(self, arc: dict, key: tuple, kind: str, entry: dict, label: str):
        pin, related_pin, timing_type, when = key
        where = f"{self.name} group {label} arc {arc_label(*key)}"
        sense = arc.get("timing_sense")
        if sense and entry.get("timing_sense") and entry["timing_sense"] != sense:
            raise LibertyError(f"{where}: timing_sense {entry['timing_sense']} differs from the "
                               f"description's {sense}")

        tables = measured_tables(entry, where)
        wanted = arc.get("tables", [])
        missing = [table for table in wanted if table not in tables]
        extra = [table for table in tables if table not in wanted]
        if missing:
            raise LibertyError(f"{where}: table {', '.join(missing)} not measured")
        if extra:
            raise LibertyError(f"{where}: table {', '.join(extra)} is not in the description")

        body = [f"related_pin : {quoted(related_pin, where)};"]
        if "timing_type" in arc:
            body.append(f"timing_type : {arc['timing_type']};")
        if sense:
            body.append(f"timing_sense : {sense};")
        if when:
            body.append(f"when : {quoted(when, where)};")
        for attribute, value in arc.items():
            if attribute not in ("pin", "related_pin", "timing_type", "timing_sense", "when", "tables"):
                body.append(f"{attribute} : {attribute_value(value, where)};")

        if kind == "timing":
            indices = measured_indices(entry, 2, where)
            template = self.templates.name("delay", indices)
            self.slews[related_pin] += [float(indices[0][-1])]
            self.loads[pin] += [float(indices[1][-1])]
        elif kind == "constraints":
            indices = measured_indices(entry, 2, where)
            template = self.templates.name("constraint", indices)
            self.slews[pin] += [float(indices[0][-1])]
            self.slews[related_pin] += [float(indices[1][-1])]
        else:
            indices = measured_indices(entry, 1, where)
            template = self.templates.name("mpw", indices)
            self.slews[pin] += [float(indices[0][-1])]
        for table in wanted:
            body += table_group(table, template, tables[table], indices, where)
        self.timing_groups[pin] += group("timing ()", body)

    def power_tables(self, entry: dict, template: str, indices, where: str) -> list[str]:
        body = []
        for table, values in measured_tables(entry, where).items():
            if table not in POWER_TABLES:
                raise LibertyError(f"{where}: '{table}' is not a power table")
            body += table_group(table, template, values, indices, where)
        return body

    def internal_power_group(self, entry: dict, where: str):
        pin, related_pin, when = entry["pin"], entry["related_pin"], entry.get("when")
        where = f"{where} internal power of {pin} from {related_pin}"
        indices = measured_indices(entry, 2, where)
        template = self.templates.name("power", indices)
        self.slews[related_pin] += [float(indices[0][-1])]
        self.loads[pin] += [float(indices[1][-1])]
        body = [f"related_pin : {quoted(related_pin, where)};"]
        if when:
            body.append(f"when : {self.checked_when(when, where)};")
        body += self.power_tables(entry, template, indices, where)
        self.power_groups[pin] += group("internal_power ()", body)

    def passive_power_group(self, entry: dict, where: str):
        pin, when = entry["pin"], entry.get("when")
        where = f"{where} passive power of {pin}" + (f" when {when}" if when else "")
        indices = measured_indices(entry, 1, where)
        template = self.templates.name("passive", indices)
        self.slews[pin] += [float(indices[0][-1])]
        body = [f"when : {self.checked_when(when, where)};"] if when else []
        body += self.power_tables(entry, template, indices, where)
        self.power_groups[pin] += group("internal_power ()", body)

    def state_lines(self, description: dict | None = None, where: str | None = None) -> list[str]:
        description = self.cell if description is None else description
        where = where or self.name
        lines = []
        for keyword in ("ff", "latch"):
            if keyword in description:
                state = dict(description[keyword])
                variables = state.pop("variables", None)
                if not isinstance(variables, list) or len(variables) != 2:
                    raise LibertyError(f"{where}: [{keyword}] needs variables = [state, inverted state]")
                body = [f"{attribute} : {attribute_value(value, f'{where} {keyword}')};"
                        for attribute, value in state.items()]
                lines += group(f"{keyword} ({variables[0]}, {variables[1]})", body)
        if "statetable" in description:
            lines += self.statetable_lines(description["statetable"])
        return lines

    def test_cell_lines(self) -> list[str]:
        """The scan view: pins with their signal_type and the ff of the cell in test mode."""
        test_cell = self.cell.get("test_cell")
        if test_cell is None:
            return []
        where = f"{self.name} test_cell"
        if not isinstance(test_cell, dict) or not test_cell.get("pin"):
            raise LibertyError(f"{where}: no pins")
        body = []
        for pin in test_cell["pin"]:
            name = pin.get("name")
            if name not in self.pins:
                raise LibertyError(f"{where}: pin {name!r} is not a pin of the cell")
            if pin.get("direction") != self.pins[name].get("direction"):
                raise LibertyError(f"{where}: pin {name} is {pin.get('direction')}, "
                                   f"not {self.pins[name].get('direction')} as in the cell")
            lines = [f"direction : {pin['direction']};"]
            lines += [f"{attribute} : {attribute_value(value, f'{where} pin {name}')};"
                      for attribute, value in pin.items() if attribute not in ("name", "direction")]
            body += group(f"pin ({name})", lines)
        state = self.state_lines(test_cell, where)
        if not state:
            raise LibertyError(f"{where}: no ff or latch")
        return group("test_cell ()", body + state)

    def statetable_lines(self, statetable: dict) -> list[str]:
        where = f"{self.name} statetable"
        nodes = []
        for key in ("input_nodes", "internal_nodes"):
            value = statetable.get(key)
            if isinstance(value, str):
                value = value.split()
            if not value or not all(isinstance(node, str) for node in value):
                raise LibertyError(f"{where}: {key} is missing")
            nodes.append(value)
        rows = statetable.get("table")
        if not isinstance(rows, list) or not rows:
            raise LibertyError(f"{where}: table is missing")
        texts = [self.statetable_row(row, *nodes, where) for row in rows]
        lines = [f'table : "{texts[0]}{"," if len(texts) > 1 else ""}\\']
        for number_, text in enumerate(texts[1:], 2):
            lines.append(f'{INDENT * 4}{text}{"," if number_ < len(texts) else ""}\\')
        lines[-1] = lines[-1][:-1] + '";'
        head = f'statetable ("{" ".join(nodes[0])}", "{" ".join(nodes[1])}")'
        return group(head, lines)

    @staticmethod
    def statetable_row(row, inputs: list[str], internals: list[str], where: str) -> str:
        if isinstance(row, list):
            row = " ".join(" ".join(part) if isinstance(part, list) else str(part) for part in row)
        parts = row.split(":") if isinstance(row, str) else []
        if len(parts) != 3:
            raise LibertyError(f"{where}: row {row!r} is not 'inputs : current : next'")
        fields = [part.split() for part in parts]
        checks = ((fields[0], inputs, STATETABLE_INPUTS), (fields[1], internals, STATETABLE_CURRENT),
                  (fields[2], internals, STATETABLE_NEXT))
        for symbols, nodes, legal in checks:
            if len(symbols) != len(nodes) or not set(symbols) <= legal:
                raise LibertyError(f"{where}: row {row!r} does not fit nodes {' '.join(nodes)}")
        return " : ".join(" ".join(symbols) for symbols in fields)

    def pin_lines(self, pin: dict) -> list[str]:
        name = pin["name"]
        where = f"{self.name} pin {name}"
        direction = pin.get("direction")
        if direction not in ("input", "output", "inout", "internal"):
            raise LibertyError(f"{where}: direction {direction!r}")
        body = [f"direction : {direction};"]
        if direction != "internal":
            body.append(f"related_power_pin : {self.power_pin};")
            body.append(f"related_ground_pin : {self.ground_pin};")
        for attribute, value in pin.items():
            if attribute not in ("name", "direction"):
                body.append(f"{attribute} : {attribute_value(value, where)};")

        if direction in ("input", "inout"):
            measured = self.measured.capacitance.get(name)
            if measured is None:
                raise LibertyError(f"{where}: no capacitance measured")
            rise = measured.get("rise_capacitance")
            fall = measured.get("fall_capacitance")
            number(rise, f"{measured['where']} {name} rise_capacitance")
            number(fall, f"{measured['where']} {name} fall_capacitance")
            # the mean of the printed rise and fall, so that the fragment gives its own mean
            body.append(f"capacitance : {number((printed(rise) + printed(fall)) / 2, where)};")
            body.append(f"rise_capacitance : {number(rise, where)};")
            body.append(f"fall_capacitance : {number(fall, where)};")
            if not self.slews[name]:
                raise LibertyError(f"{where}: no measurement uses a slew on this pin, so max_transition "
                                   "is unknown")
            body.append(f"max_transition : {number(max(self.slews[name]), where)};")
        if direction in ("output", "inout"):
            if not self.loads[name]:
                raise LibertyError(f"{where}: no measurement uses a load on this pin, so max_capacitance "
                                   "is unknown")
            body.append(f"max_capacitance : {number(max(self.loads[name]), where)};")
            body.append(f"max_transition : {number(self.max_slew(), where)};")
        return group(f"pin ({name})", body + self.timing_groups[name] + self.power_groups[name])

    def max_slew(self) -> float:
        """The largest slew of any table index of the cell, past which no table of the corner reaches."""
        slews = [slew for found in self.slews.values() for slew in found]
        if not slews:
            raise LibertyError(f"{self.name}: no measurement uses a slew, so max_transition is unknown")
        return max(slews)

    def leakage_lines(self) -> list[str]:
        if not self.measured.leakage:
            raise LibertyError(f"{self.name}: no leakage measured")
        lines, values = [], []
        for entry in self.measured.leakage:
            where = f"{entry['where']} leakage"
            value = number(entry.get("value"), where)
            values.append(float(value))
            body = [f"value : {value};"]
            if entry.get("when"):
                body.append(f"when : {self.checked_when(entry['when'], where)};")
            body.append(f"related_pg_pin : {self.power_pin};")
            lines += group("leakage_power ()", body)
        mean = number(sum(values) / len(values), f"{self.name} cell_leakage_power")
        return [f"cell_leakage_power : {mean};"] + lines

    def lines(self) -> list[str]:
        self.build()
        cell = self.cell
        body = [f"area : {self.area};"]
        if cell.get("footprint"):
            body.append(f"cell_footprint : {quoted(cell['footprint'], self.name)};")
        for flag in ("dont_use", "dont_touch"):
            if cell.get(flag) is True:
                body.append(f"{flag} : true;")
        if cell.get("clock_gating_integrated_cell"):
            body.append("clock_gating_integrated_cell : "
                        f"{quoted(cell['clock_gating_integrated_cell'], self.name)};")
        for pg_pin in cell["pg_pin"]:
            body += group(f"pg_pin ({pg_pin['name']})", [f"voltage_name : {pg_pin['name']};",
                                                          f"pg_type : {pg_pin['pg_type']};"])
        body += self.leakage_lines()
        body += self.state_lines()
        for pin in cell.get("pin", []):
            body += self.pin_lines(pin)
        body += self.test_cell_lines()
        return group(f"cell ({self.name})", body)


# LIBRARY

def header_lines(header: dict) -> list[str]:
    for key in HEADER_KEYS:
        if key not in header:
            raise LibertyError(f"header lacks {key}")
    for key in header:
        if key not in HEADER_KEYS:
            raise LibertyError(f"header key {key} is not a threshold or slew derate")
    return [f"{key} : {number(header[key], f'header {key}')};" for key in HEADER_KEYS]


def design_rule_lines(writer: CellWriter) -> list[str]:
    """Fanout and transition defaults of the header; each input pin counts as one fanout unit."""
    return [f"default_fanout_load : {number(FANOUT_LOAD, 'default_fanout_load')};",
            f"default_max_transition : {number(writer.max_slew(), 'default_max_transition')};"]


def comment_lines(corner, comments) -> list[str]:
    lines = []
    for line in comments:
        if not isinstance(line, str) or any(text in line for text in ('"', "\\", "\n", "*/")):
            raise LibertyError(f"comment {line!r} must be one line without quotes, backslashes or */")
        lines.append(line)
    if corner.extrapolated:
        low, high = MODEL_RANGE_C
        lines.append(f"Temperature {corner.temp:g} C lies outside the device models' {low:g} C to "
                     f"{high:g} C range, so the figures are model extrapolation.")
    return lines


def library_text(name: str, comments: list[str], body: list[str]) -> str:
    block = ["/*"] + [f" * {line}" for line in comments] + [" */"] if comments else []
    head = [f"comment : {quoted('; '.join(comments), 'comment')};"] if comments else []
    return "\n".join(block + group(f"library ({name})", head + body)) + "\n"


def write_fragment(cell: dict, corner, header: dict, area: float, groups: list[dict],
                   comments: list[str] = (), allow_missing=frozenset(), left_out=frozenset(),
                   dropped=frozenset()) -> str:
    thresholds = header_lines(header)
    writer = CellWriter(cell, corner, area, groups, allow_missing, left_out, dropped)
    cell_lines = writer.lines()
    vdd = number(corner.vdd, "corner voltage")
    temp = number(corner.temp, "corner temperature")
    body = ["delay_model : table_lookup;", *UNITS, *thresholds,
            "nom_process : 1;", f"nom_voltage : {vdd};", f"nom_temperature : {temp};",
            *design_rule_lines(writer),
            *writer.voltage_map(vdd),
            *group(f"operating_conditions ({corner.name})",
                   ["process : 1;", f"voltage : {vdd};", f"temperature : {temp};"]),
            f"default_operating_conditions : {corner.name};",
            *writer.templates.lines(), *cell_lines]
    return library_text(f"spcorner_sg13g2_{corner.name}", comment_lines(corner, comments), body)


def write_fragment_file(path, text: str) -> None:
    path = Path(path)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# READER CHECK

def check_readers(path) -> None:
    """Read the library with OpenSTA and Yosys; any warning or error raises."""
    path = Path(path).resolve()
    problems = []
    for tool in ("sta", "yosys"):
        if shutil.which(tool) is None:
            raise LibertyError(f"{tool} is not on PATH, so {path.name} cannot be checked")

    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "read.tcl"
        script.write_text(f"read_liberty {{{path}}}\n")
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*(Warning|Error)", output, re.MULTILINE):
        problems.append(f"OpenSTA:\n{output.strip()}")

    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path.name}"],
                            capture_output=True, text=True, cwd=path.parent)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"warning|error", output, re.IGNORECASE):
        problems.append(f"Yosys:\n{output.strip()}")

    if problems:
        raise LibertyError(f"{path.name} is not read cleanly\n" + "\n".join(problems))


# READING A FRAGMENT BACK

def read_back(text: str, cell: str, where) -> dict:
    """The measurements a fragment of one cell was written from, as one measurement group: every table,
    capacitance and leakage it prints, as printed. Writing them again gives the fragment's body."""
    from liberty.parser import parse_liberty

    try:
        library = parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{where}: not a Liberty library ({str(error).splitlines()[0]})") from None
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for template in library.get_groups(kind):
            templates[str(template.args[0])] = [[float(x) for x in template.get_array(f"index_{n}").flatten()]
                                                for n in (1, 2) if template.get(f"index_{n}") is not None]
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise LibertyError(f"{where}: {len(cells)} groups of cell {cell}, not one")
    found = {name: [] for name in MEASUREMENT_LISTS}

    def text_of(group, name):
        value = group.get(name)
        return None if value is None else str(value).strip('"')

    def tables(group, label):
        entry, index = {}, None
        for table in group.groups:
            template = str(table.args[0])
            if template not in templates:
                raise LibertyError(f"{where}: {label} uses table template {template}, which the fragment does "
                                   "not define")
            if index is not None and templates[template] != index:
                raise LibertyError(f"{where}: the tables of {label} lie on different indices")
            index = templates[template]
            rows = [[float(x) for x in row] for row in table.get_array("values")]
            entry[table.group_name] = rows[0] if len(index) == 1 else rows
        if index is None:
            raise LibertyError(f"{where}: {label} holds no table")
        return {f"index_{n}": axis for n, axis in enumerate(index, 1)} | {"tables": entry}

    for pin in cells[0].get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            timing_type = text_of(timing, "timing_type")
            entry = {"pin": name, "related_pin": text_of(timing, "related_pin")}
            if timing_type:
                entry["timing_type"] = timing_type
            if text_of(timing, "when"):
                entry["when"] = text_of(timing, "when")
            entry |= tables(timing, f"{name} {timing_type or 'combinational'} from {entry['related_pin']}")
            found[arc_kind(timing_type or "combinational")].append(entry)
        for power in pin.get_groups("internal_power"):
            related = text_of(power, "related_pin")
            entry = {"pin": name} | ({"related_pin": related} if related else {})
            if text_of(power, "when"):
                entry["when"] = text_of(power, "when")
            entry |= tables(power, f"internal power of {name}")
            found["internal_power" if related else "passive_power"].append(entry)
        if pin.get("rise_capacitance") is not None:
            found["capacitance"].append({"pin": name, "rise_capacitance": float(pin.get("rise_capacitance")),
                                         "fall_capacitance": float(pin.get("fall_capacitance"))})
    for leakage in cells[0].get_groups("leakage_power"):
        entry = {"value": float(leakage.get("value"))}
        if text_of(leakage, "when"):
            entry["when"] = text_of(leakage, "when")
        found["leakage"].append(entry)
    return {"cell": cell, "group": "committed", **{name: entries for name, entries in found.items() if entries}}


def measured_keys(group: dict) -> set:
    """What a measurement group measures, each as its kind and key: arcs, power, capacitance and leakage."""
    keys = set()
    for kind in ("timing", "constraints", "min_pulse_width"):
        for entry in group.get(kind, []):
            default = "min_pulse_width" if kind == "min_pulse_width" else "combinational"
            keys.add(("arc", entry.get("pin"), entry.get("related_pin", entry.get("pin")),
                      entry.get("timing_type") or default, entry.get("when")))
    for entry in group.get("internal_power", []):
        keys.add(("internal_power", entry.get("pin"), entry.get("related_pin"), entry.get("when")))
    for entry in group.get("passive_power", []):
        keys.add(("passive_power", entry.get("pin"), entry.get("when")))
    for entry in group.get("capacitance", []):
        keys.add(("capacitance", entry.get("pin")))
    for entry in group.get("leakage", []):
        keys.add(("leakage", entry.get("when")))
    return keys


def without(group: dict, keys: set) -> dict:
    """A measurement group less what the keys name."""
    kept = dict(group)
    for kind in MEASUREMENT_LISTS:
        if kind in group:
            kept[kind] = [entry for entry in group[kind] if not measured_keys({kind: [entry]}) & keys]
    return kept
