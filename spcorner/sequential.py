from collections import deque
from dataclasses import dataclass, field

from .logic import Expression, assignments, when_text


class PrimingError(RuntimeError):
    pass


# clear_preset_var1 and clear_preset_var2 to the stored value with both asserted
BOTH_ASSERTED = {("H", "L"): 1, ("L", "H"): 0}


@dataclass
class FlipFlop:
    """The logic of an edge-triggered cell, enough to plan priming and side states."""
    inputs: list[str]
    clock: str
    next_state: Expression
    clear: Expression | None = None
    preset: Expression | None = None
    outputs: dict = field(default_factory=dict)      # pin to True for Q, False for Q_N
    both: int | None = None     # stored value with clear and preset asserted together, None if undefined

    @classmethod
    def from_cell(cls, cell: dict) -> "FlipFlop":
        ff = cell["ff"]
        inputs = [pin["name"] for pin in cell["pin"] if pin["direction"] == "input"]
        clocked_on = Expression(ff["clocked_on"])
        if len(clocked_on.names()) != 1 or clocked_on({next(iter(clocked_on.names())): 1}) is not True:
            raise ValueError(f"{cell['name']}: only a rising clocked_on on one pin is supported, not '{ff['clocked_on']}'")
        variables = ff["variables"]
        outputs = {}
        for pin in cell["pin"]:
            if pin["direction"] == "output":
                function = pin.get("function", "").strip()
                if function == variables[0]:
                    outputs[pin["name"]] = True
                elif len(variables) > 1 and function == variables[1]:
                    outputs[pin["name"]] = False
                else:
                    raise ValueError(f"{cell['name']}: output {pin['name']} has an unsupported function '{function}'")
        both = None
        if "clear_preset_var1" in ff or "clear_preset_var2" in ff:
            pair = (ff.get("clear_preset_var1"), ff.get("clear_preset_var2"))
            if pair not in BOTH_ASSERTED:
                raise ValueError(f"{cell['name']}: clear_preset_var1 and clear_preset_var2 {pair} are not "
                                 "supported, only H and L in either order")
            both = BOTH_ASSERTED[pair]
        return cls(inputs=inputs, clock=next(iter(clocked_on.names())), next_state=Expression(ff["next_state"]),
                   clear=Expression(ff["clear"]) if ff.get("clear") else None,
                   preset=Expression(ff["preset"]) if ff.get("preset") else None, outputs=outputs, both=both)

    # STATE MODEL
    def asserts_both(self, levels: dict) -> bool:
        return bool(self.clear and self.preset and self.clear(levels) and self.preset(levels))

    def forced(self, levels: dict) -> int | None:
        """The stored value the asynchronous pins force, None if free, -1 if both assert an undefined one."""
        clear = self.clear(levels) if self.clear else False
        preset = self.preset(levels) if self.preset else False
        if clear and preset:
            return -1 if self.both is None else self.both
        if clear:
            return 0
        if preset:
            return 1
        return None

    def step(self, levels: dict, q: int, pin: str) -> tuple[dict, int] | None:
        after = dict(levels)
        after[pin] = 1 - levels[pin]
        forced = self.forced(after)
        if forced == -1:
            return None
        if forced is not None:
            return after, forced
        return after, self.free(levels, after, q, pin)

    def free(self, levels: dict, after: dict, q: int, pin: str) -> int:
        """The stored value after a toggle of pin that no asynchronous pin forces."""
        if pin == self.clock and after[pin] == 1:
            return int(self.next_state(levels))
        return q

    def reachable(self, levels: dict, q: int) -> bool:
        forced = self.forced(levels)
        return forced is None or forced == q

    def output_levels(self, q: int) -> dict:
        return {pin: q if true else 1 - q for pin, true in self.outputs.items()}

    def start(self) -> tuple[dict, int]:
        """A DC state that settles to a known Q: the clear (or preset) asserted, other inputs low."""
        for forcing in (self.clear, self.preset):
            if forcing is None:
                continue
            for levels in assignments(self.inputs):
                if levels[self.clock] == 0 and not self.asserts_both(levels) and self.forced(levels) in (0, 1):
                    return levels, self.forced(levels)
        raise PrimingError("the cell has no asynchronous clear or preset to start from")

    def path(self, start: tuple[dict, int], target: tuple[dict, int]) -> list[str]:
        """Fewest single-input toggles from one state to another.

        The path passes through no state with clear and preset both asserted; only the target may be one.
        """
        key = lambda levels, q: (tuple(levels[p] for p in self.inputs), q)
        goal = key(*target)
        # the clock gate borrows this search and has no asynchronous pins
        asserts_both = getattr(self, "asserts_both", lambda levels: False)
        seen = {key(*start): None}
        queue = deque([start])
        while queue:
            levels, q = queue.popleft()
            if key(levels, q) == goal:
                toggles, node = [], goal
                while seen[node] is not None:
                    node, pin = seen[node]
                    toggles.append(pin)
                return toggles[::-1]
            for pin in self.inputs:
                moved = self.step(levels, q, pin)
                if moved is None:
                    continue
                state = key(*moved)
                if state != goal and asserts_both(moved[0]):
                    continue
                if state not in seen:
                    seen[state] = (key(levels, q), pin)
                    queue.append(moved)
        raise PrimingError(f"state {target} cannot be reached from {start}")

    # STATES
    def states(self) -> list[tuple[dict, int]]:
        return [(levels, q) for levels in assignments(self.inputs) for q in (0, 1) if self.reachable(levels, q)]

    @property
    def named_output(self) -> str:
        """The one output a when names: Q rather than Q_N."""
        return next((pin for pin, true in self.outputs.items() if true), next(iter(self.outputs)))

    def when(self, levels: dict, q: int, skip: str | None = None) -> str:
        # OpenSTA weighs the pins of a when as independent, so Q and Q_N together would halve the weights
        values = {pin: level for pin, level in levels.items() if pin != skip}
        output = self.named_output
        values[output] = self.output_levels(q)[output]
        order = [pin for pin in self.inputs if pin != skip] + [output]
        return when_text(values, order)
