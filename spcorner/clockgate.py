import itertools
from dataclasses import dataclass

from .grid import CharError
from .groups import GridGroup
from .latch import OutputGroup, input_groups, single_output
from .logic import Expression, ExpressionError, assignments, when_text
from .sequential import FlipFlop, PrimingError

LEVELS = {"L": 0, "H": 1}
SETTLE_LIMIT = 4        # table passes before a state counts as oscillating


class StatetableError(ValueError):
    pass


@dataclass(frozen=True)
class State:
    internal: tuple     # one level per internal node
    outputs: tuple      # one level per output pin


@dataclass
class Statetable:
    """A level-sensitive Liberty statetable: inputs L H -, current state L H -, next state L H N."""
    inputs: list[str]
    internals: list[str]
    rows: list[tuple[list[str], list[str], list[str]]]

    @classmethod
    def from_cell(cls, cell: dict) -> "Statetable":
        where = f"{cell.get('name')} statetable"
        table = cell.get("statetable")
        if not isinstance(table, dict):
            raise StatetableError(f"{where} is missing")
        nodes = []
        for key in ("input_nodes", "internal_nodes"):
            value = table.get(key)
            if isinstance(value, str):
                value = value.split()
            if not value or not all(isinstance(node, str) for node in value):
                raise StatetableError(f"{where}: {key} is missing")
            nodes.append(value)
        inputs, internals = nodes
        rows = table.get("table")
        if not isinstance(rows, list) or not rows:
            raise StatetableError(f"{where}: table is missing")
        parsed = [cls.parse_row(row, inputs, internals, where) for row in rows]
        statetable = cls(inputs, internals, parsed)
        statetable.check(where)
        return statetable

    @staticmethod
    def parse_row(row, inputs: list[str], internals: list[str], where: str):
        parts = row.split(":") if isinstance(row, str) else []
        if len(parts) != 3:
            raise StatetableError(f"{where}: row {row!r} is not 'inputs : current : next'")
        fields = [part.split() for part in parts]
        legal = (set(LEVELS) | {"-"}, set(LEVELS) | {"-"}, set(LEVELS) | {"N"})
        for symbols, nodes, allowed in zip(fields, (inputs, internals, internals), legal):
            if len(symbols) != len(nodes):
                raise StatetableError(f"{where}: row {row!r} does not fit nodes {' '.join(nodes)}")
            unknown = set(symbols) - allowed
            if unknown:
                raise StatetableError(f"{where}: row {row!r} holds {', '.join(sorted(unknown))}, which a "
                                      "level-sensitive table of known next states does not use")
        return tuple(fields)

    @staticmethod
    def matches(symbols: list[str], levels: list[int]) -> bool:
        return all(symbol == "-" or LEVELS[symbol] == level for symbol, level in zip(symbols, levels))

    def next(self, levels: dict, state: tuple) -> tuple:
        """Next internal state; every matching row must agree."""
        inputs = [levels[node] for node in self.inputs]
        found = set()
        for row_inputs, current, following in self.rows:
            if self.matches(row_inputs, inputs) and self.matches(current, state):
                found.add(tuple(level if symbol == "N" else LEVELS[symbol]
                                for symbol, level in zip(following, state)))
        if len(found) != 1:
            problem = "no row matches" if not found else "rows disagree"
            raise StatetableError(f"statetable: {problem} for inputs {levels} and state {state}")
        return found.pop()

    def check(self, where: str) -> None:
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            for state in itertools.product((0, 1), repeat=len(self.internals)):
                try:
                    self.next(dict(zip(self.inputs, bits)), state)
                except StatetableError as error:
                    raise StatetableError(f"{where}: {str(error).split(': ', 1)[1]}") from None


class ClockGate:
    """A clock gate described by a statetable; q is a State of internal nodes and outputs."""

    def __init__(self, inputs: list[str], clock: str, table: Statetable, functions: dict):
        self.inputs = inputs
        self.clock = clock
        self.table = table
        self.outputs = functions          # output pin to its state_function

    @classmethod
    def from_cell(cls, cell: dict) -> "ClockGate":
        name = cell["name"]
        table = Statetable.from_cell(cell)
        inputs = [pin["name"] for pin in cell["pin"] if pin["direction"] == "input"]
        if sorted(inputs) != sorted(table.inputs):
            raise StatetableError(f"{name}: statetable inputs {table.inputs} are not the cell's inputs {inputs}")
        clocks = [pin["name"] for pin in cell["pin"] if pin.get("clock_gate_clock_pin")]
        if len(clocks) != 1:
            raise StatetableError(f"{name}: expected one clock_gate_clock_pin, found {len(clocks)}")
        functions = {}
        for pin in cell["pin"]:
            if pin["direction"] != "output":
                continue
            text = pin.get("state_function") or pin.get("function")
            if not text:
                raise StatetableError(f"{name}: output {pin['name']} has no state_function")
            try:
                function = Expression(text)
            except ExpressionError as error:
                raise StatetableError(f"{name}: output {pin['name']}: {error}") from None
            unknown = function.names() - set(inputs) - set(table.internals)
            if unknown:
                raise StatetableError(f"{name}: output {pin['name']} names {', '.join(sorted(unknown))}, "
                                      "which is neither an input nor an internal node")
            functions[pin["name"]] = function
        return cls(inputs, clocks[0], table, functions)

    # STATE MODEL
    def settle(self, levels: dict, internal: tuple) -> State:
        for _ in range(SETTLE_LIMIT):
            following = self.table.next(levels, internal)
            if following == internal:
                values = dict(levels, **dict(zip(self.table.internals, internal)))
                return State(internal, tuple(int(function(values)) for function in self.outputs.values()))
            internal = following
        raise StatetableError(f"statetable does not settle for inputs {levels}")

    def step(self, levels: dict, q: State, pin: str) -> tuple[dict, State]:
        after = dict(levels)
        after[pin] = 1 - levels[pin]
        return after, self.settle(after, q.internal)

    def reachable(self, levels: dict, q: State) -> bool:
        return self.table.next(levels, q.internal) == q.internal and self.settle(levels, q.internal) == q

    def states(self) -> list[tuple[dict, State]]:
        found = []
        for levels in assignments(self.inputs):
            for internal in itertools.product((0, 1), repeat=len(self.table.internals)):
                if self.table.next(levels, internal) == internal:
                    found.append((levels, self.settle(levels, internal)))
        return found

    def start(self) -> tuple[dict, State]:
        """Inputs under which every internal state goes to one, so the DC solution is known."""
        for levels in assignments(self.inputs):
            reached = {self.settle(levels, internal)
                       for internal in itertools.product((0, 1), repeat=len(self.table.internals))}
            if len(reached) == 1:
                return levels, reached.pop()
        raise PrimingError("no input levels set the internal state regardless of where it starts")

    path = FlipFlop.path

    def output_levels(self, q: State) -> dict:
        return dict(zip(self.outputs, q.outputs))

    def forced(self, levels: dict) -> None:
        return None

    def when(self, levels: dict, q: State, skip: str | None = None) -> str:
        values = {pin: level for pin, level in levels.items() if pin != skip}
        values.update(self.output_levels(q))
        return when_text(values, [pin for pin in self.inputs if pin != skip] + list(self.outputs))


def groups(setup) -> list:
    try:
        model = ClockGate.from_cell(setup.cell)
    except StatetableError as error:
        raise CharError(str(error)) from None
    output = single_output(setup, model)
    # GCLK is CLK and the latched enable, so the clock passes as through an AND gate
    found = [GridGroup(OutputGroup(setup.for_delay(), model, "clk", model.clock, output,
                                   {"rise": "combinational", "fall": "combinational"}))]
    return found + input_groups(setup, model)
