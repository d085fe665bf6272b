from dataclasses import dataclass

from .deck import Instance
from .grid import CharError
from .groups import (PICO, CapacitanceGroup, GridGroup, Group, LeakageGroup, PassiveGroup, PowerTable, internal_energy,
                     point_name)
from .logic import Expression, assignments
from .sequential import FlipFlop, PrimingError
from .testbench import Measures, Sequence, render


def output_pins(cell: dict, variables: list[str]) -> dict:
    """Output pin to True where it follows the stored value, False where it is the inverse."""
    outputs = {}
    for pin in cell["pin"]:
        if pin["direction"] != "output":
            continue
        function = pin.get("function", "").strip()
        if function == variables[0]:
            outputs[pin["name"]] = True
        elif len(variables) > 1 and function == variables[1]:
            outputs[pin["name"]] = False
        else:
            raise ValueError(f"{cell['name']}: output {pin['name']} has an unsupported function '{function}'")
    return outputs


@dataclass
class Latch(FlipFlop):
    """A level-sensitive latch; clock names the enable pin, next_state its data_in."""
    enable: Expression | None = None

    @classmethod
    def from_cell(cls, cell: dict) -> "Latch":
        latch = cell["latch"]
        enable = Expression(latch["enable"])
        if len(enable.names()) != 1:
            raise ValueError(f"{cell['name']}: only an enable on one pin is supported, not '{latch['enable']}'")
        inputs = [pin["name"] for pin in cell["pin"] if pin["direction"] == "input"]
        return cls(inputs=inputs, clock=next(iter(enable.names())), next_state=Expression(latch["data_in"]),
                   clear=Expression(latch["clear"]) if latch.get("clear") else None,
                   preset=Expression(latch["preset"]) if latch.get("preset") else None,
                   outputs=output_pins(cell, latch["variables"]), enable=enable)

    def transparent(self, levels: dict) -> bool:
        return bool(self.enable(levels))

    def opens_on_rise(self) -> bool:
        return self.transparent({self.clock: 1})

    def free(self, levels: dict, after: dict, q: int, pin: str) -> int:
        return int(self.next_state(after)) if self.transparent(after) else q

    def reachable(self, levels: dict, q: int) -> bool:
        forced = self.forced(levels)
        if forced is not None:
            return forced == q
        if self.transparent(levels):
            return q == int(self.next_state(levels))
        return True

    def start(self) -> tuple[dict, int]:
        """The clear (or preset) asserted and the latch closed where the inputs allow it."""
        found = [(levels, self.forced(levels)) for levels in assignments(self.inputs)
                 if self.forced(levels) in (0, 1)]
        if not found:
            raise PrimingError("the cell has no asynchronous clear or preset to start from")
        closed = [state for state in found if not self.transparent(state[0])]
        return (closed or found)[0]


# EDGES OF ONE PIN

def edge_cases(model, pin: str) -> list[tuple[dict, object, bool, tuple]]:
    """Every reachable state with the edge of pin that can start from it: levels, q, rising, and where it goes."""
    cases = []
    for levels, q in model.states():
        moved = model.step(levels, q, pin)
        if moved is not None:
            cases.append((levels, q, levels[pin] == 0, moved))
    return cases


def quiet(model, q, q_after) -> bool:
    return model.output_levels(q) == model.output_levels(q_after)


def others_of(levels: dict, pin: str) -> dict:
    return {name: level for name, level in levels.items() if name != pin}


def passive_cases(model, pin: str) -> list[tuple[dict, object, dict]]:
    """Edges of pin that move no output, a rise paired with the fall back to the same state where both are quiet."""
    cases, paired = [], []
    edges = edge_cases(model, pin)
    for levels, q, rising, (after, q_after) in edges:
        if not rising or not quiet(model, q, q_after):
            continue
        back = model.step(after, q_after, pin)
        if back is not None and back == (levels, q) and quiet(model, q_after, back[1]):
            paired.append((after, q_after))
            cases.append((others_of(levels, pin), q, {"rise": True, "fall": True}))
        else:
            cases.append((others_of(levels, pin), q, {"rise": True}))
    for levels, q, rising, (after, q_after) in edges:
        if rising or (levels, q) in paired or not quiet(model, q, q_after):
            continue
        cases.append((others_of(levels, pin), q, {"fall": True}))
    return cases


def description_arc(cell: dict, pin: str, related: str, timing_type: str) -> dict | None:
    for arc in cell.get("arc", []):
        if (arc["pin"], arc["related_pin"], arc.get("timing_type") or "combinational") == (pin, related, timing_type):
            return arc
    return None


# ARCS OF OUR OWN

def release_arcs(cell: dict) -> list[dict]:
    """Output edges that the release of a clear or preset causes and the description gives no arc.

    Releasing the clear of an open latch loads D, so RESET_B rising with D high raises Q. The kit
    writes that edge as a preset arc on sg13g2_dllrq_1 and leaves it out on sg13g2_dlhrq_1. We add it
    wherever a reachable state shows it, with the type and sense the kit gives it, so that a reset
    path through the latch is timed. Liberty names such an arc by the output's edge (preset for a
    rise, clear for a fall).
    """
    model = Latch.from_cell(cell)
    pins = set()
    for expression in (model.clear, model.preset):
        if expression is not None:
            pins |= expression.names()
    added = []
    for pin in sorted(pins):
        for output in model.outputs:
            moves = {}
            for levels, q, rising, (after, q_after) in edge_cases(model, pin):
                before, now = model.output_levels(q)[output], model.output_levels(q_after)[output]
                if before != now:
                    moves.setdefault("rise" if now else "fall", set()).add(rising)
            for edge, directions in sorted(moves.items()):
                timing_type = "preset" if edge == "rise" else "clear"
                if len(directions) != 1 or description_arc(cell, output, pin, timing_type) is not None:
                    continue
                sense = "positive_unate" if directions.pop() == (edge == "rise") else "negative_unate"
                added.append({"pin": output, "related_pin": pin, "timing_type": timing_type, "timing_sense": sense,
                              "sdf_edges": "start_edge", "tables": [f"cell_{edge}", f"{edge}_transition"]})
    return added


def with_release_arcs(cell: dict) -> dict:
    added = release_arcs(cell)
    return dict(cell, arc=cell.get("arc", []) + added) if added else cell


class OutputGroup(Group):
    """Edges of one input that move the output, the output's rise and fall in one transient.

    types names the Liberty timing_type of each output edge; an edge whose arc the description lacks is
    still measured, for the energy, but written with no timing group.
    """

    def __init__(self, setup, model, name: str, pin: str, output: str, types: dict):
        super().__init__(setup, model)
        self.name, self.pin, self.output, self.types = name, pin, output, types
        self.cases = {"rise": [], "fall": []}
        directions = {"rise": set(), "fall": set()}
        for levels, q, rising, (after, q_after) in edge_cases(model, pin):
            before, now = model.output_levels(q)[output], model.output_levels(q_after)[output]
            if before == now:
                continue
            edge = "rise" if now else "fall"
            self.cases[edge].append((levels, q))
            directions[edge].add(rising)
        for edge in ("rise", "fall"):
            if not self.cases[edge]:
                raise CharError(f"{self.cell}: no state lets {pin} make {output} {edge}")
            if len(directions[edge]) != 1:
                raise CharError(f"{self.cell}: {output} {edge}s on both edges of {pin}, so the arc is not unate")
        self.rising = {edge: directions[edge].pop() for edge in ("rise", "fall")}
        rise, fall = self.cases["rise"], self.cases["fall"]
        self.variants = [(i % len(rise), i % len(fall)) for i in range(max(len(rise), len(fall)))]
        self.select = ("delay_rise", "delay_fall", "slew_rise", "slew_fall")

    def instances(self, load: float) -> list[Instance]:
        return [Instance("X1", "vdd1", {pin: load * 1e-12 for pin in self.model.outputs})]

    def build(self, variant, point):
        setup, model = self.setup, self.model
        slew, load, ramp, window = self.edge_point(point)
        measures = Measures(setup)
        sequence = Sequence(setup, model, setup.slews[0], load)
        prime, final = [], []
        for tag, edge, case in (("1", "rise", variant[0]), ("2", "fall", variant[1])):
            levels, q = self.cases[edge][case]
            sequence.reach(levels, q)
            checks = self.level_checks(measures, f"before{tag}", q, sequence.time - sequence.gap / 2, ("X1",))
            (prime if tag == "1" else final).extend(checks)
            sequence.wait(setup.unit)
            start, _ = sequence.toggle(self.pin, ramp, gap=window)
            self.energy_measures(measures, tag, start, start + window, ("X1",))
            final += self.level_checks(measures, f"settled{tag}", sequence.q, start + window, ("X1",))
            measures.delay(f"delay_{edge}", self.pin, self.rising[edge], self.node(self.output), edge == "rise", start)
            measures.slew(f"slew_{edge}", self.node(self.output), edge == "rise", start)
        final += self.level_checks(measures, "final", sequence.q, sequence.time - setup.unit / 4, ("X1",))
        name = f"{self.name}/v{variant[0]}_{variant[1]}_{point_name(point)}"
        return render(setup, sequence, name=name, title=f"{self.cell} {self.name} slew {slew} ns load {load} pF",
                      instances=self.instances(load), measures=measures, stop=sequence.time, prime=prime,
                      final=final, info={"window": window, "load": load, "variant": variant, "point": point})

    def evaluate(self, deck, values):
        load = self.instances(deck.info["load"])[0].loads[self.output]
        window = deck.info["window"]
        metrics = {}
        for tag, edge in (("1", "rise"), ("2", "fall")):
            metrics[f"delay_{edge}"] = values[f"delay_{edge}"] * 1e9
            metrics[f"slew_{edge}"] = values[f"slew_{edge}"] * 1e9 * self.setup.slew_scale()
            if self.delay_only:
                continue
            charged = load if edge == "rise" else 0.0
            metrics[f"energy_{edge}"] = PICO * internal_energy(
                self.setup.corner.vdd, values[f"q{tag}_x1"], window, values[f"ib{tag}_x1"], values[f"ia{tag}_x1"],
                charged)
        return metrics

    def assemble(self, grid, chosen):
        setup = self.setup
        rows, columns = len(setup.slews), len(setup.loads)

        def table(metric, value):
            return [[grid.get(chosen[((i, j), metric)], (i, j))[value] for j in range(columns)] for i in range(rows)]

        timing = []
        for timing_type in dict.fromkeys(self.types.values()):
            arc = description_arc(setup.cell, self.output, self.pin, timing_type)
            if arc is None:
                continue
            tables = {}
            for edge in ("rise", "fall"):
                if self.types[edge] == timing_type and f"cell_{edge}" in arc.get("tables", []):
                    tables[f"cell_{edge}"] = table(f"delay_{edge}", f"delay_{edge}")
                    tables[f"{edge}_transition"] = table(f"slew_{edge}", f"slew_{edge}")
            timing.append({"pin": self.output, "related_pin": self.pin, "timing_type": timing_type,
                           "timing_sense": arc.get("timing_sense"), "when": None,
                           "index_1": setup.slews, "index_2": setup.loads, "tables": tables})
        return {"timing": timing, "internal_power": [] if self.delay_only else self.power_entries(grid, chosen)}

    def power_tables(self) -> list[PowerTable]:
        # each edge's energy table holds one state over the grid, of the states its delay may take
        return [PowerTable(self.output, self.pin, None, f"{edge}_power", f"energy_{edge}", f"delay_{edge}")
                for edge in ("rise", "fall")]


# INPUT PINS IN EVERY STATE

class QuietGroup(PassiveGroup):
    """Passive energy over every reachable state, including states where the pin's two levels hold different
    stored values, which the flip-flop pairing leaves out."""

    def __init__(self, setup, model, pin: str):
        super().__init__(setup, model, pin)
        self.cases = passive_cases(model, pin)
        self.variants = list(range(len(self.cases)))
        whens = [model.when(others, q, skip=pin) for others, q, _ in self.cases]
        if len(set(whens)) != len(whens):
            raise CharError(f"{self.cell}: two passive states of {pin} share one when ({', '.join(whens)})")


class StateCapacitanceGroup(CapacitanceGroup):
    """Capacitance from every reachable state, on both edges of every input."""

    def __init__(self, setup, model):
        super().__init__(setup, model)
        self.cases = [(pin, others_of(levels, pin), q, "rise" if rising else "fall")
                      for pin in model.inputs for levels, q, rising, _ in edge_cases(model, pin)]
        self.variants = list(range(len(self.cases)))


class HeldLeakageGroup(LeakageGroup):
    """Leakage after a longer hold: with the clear asserted on an open latch and D low, the node between
    the two series pull-downs of the reset NAND floats, and it took about 80 us to settle at 1.2 V."""
    settle_units = 200000


def single_output(setup, model) -> str:
    if len(model.outputs) != 1:
        raise CharError(f"{setup.name}: only cells with one output are supported here, not {', '.join(model.outputs)}")
    return next(iter(model.outputs))


def input_groups(setup, model) -> list:
    found = []
    for pin in model.inputs:
        passive = QuietGroup(setup, model, pin)
        if passive.cases:
            found.append(passive)
    found.append(StateCapacitanceGroup(setup, model))
    found.append(HeldLeakageGroup(setup, model))
    return found


def groups(setup) -> list:
    try:
        model = Latch.from_cell(setup.cell)
    except (KeyError, ValueError) as error:
        raise CharError(f"{setup.name}: the latch group cannot be read ({error})") from None
    output = single_output(setup, model)
    data = model.next_state.names()
    if len(data) != 1:
        raise CharError(f"{setup.name}: only a data_in of one pin is supported, not '{model.next_state.text}'")
    data_pin = next(iter(data))
    opening = "rising_edge" if model.opens_on_rise() else "falling_edge"
    found = [GridGroup(OutputGroup(setup.for_delay(), model, f"data_{data_pin}", data_pin, output,
                                   {"rise": "combinational", "fall": "combinational"})),
             GridGroup(OutputGroup(setup.for_delay(), model, f"enable_{model.clock}", model.clock, output,
                                   {"rise": opening, "fall": opening}))]
    pins = set()
    for expression in (model.clear, model.preset):
        if expression is not None:
            pins |= expression.names()
    # a clear's release moves Q too while the latch is open, and Liberty names arcs by the output's edge
    for pin in sorted(pins):
        found.append(GridGroup(OutputGroup(setup.for_delay(), model, f"async_{pin}", pin, output,
                                           {"rise": "preset", "fall": "clear"})))
    return found + input_groups(setup, model)
