from .grid import CharError
from .groups import CapacitanceGroup, GridGroup, Group, LeakageGroup, PassiveGroup, PowerTable, point_name
from .logic import Expression
from .sequential import FlipFlop
from .testbench import Measures, Sequence, Testbench, render


def arc_of(cell: dict, pin: str, related: str, timing_type: str | None = None) -> dict:
    for arc in cell.get("arc", []):
        if arc["pin"] == pin and arc["related_pin"] == related and (timing_type is None or arc["timing_type"] == timing_type):
            return arc
    raise CharError(f"{cell['name']}: the description has no arc {related} to {pin} ({timing_type or 'any type'})")


def partition(whens: list) -> list:
    """Power whens that cover every state once: the arcs' conditions and, for a default arc, the rest."""
    named = [when for when in whens if when]
    if not named:
        return [None]
    if None not in whens:
        return named
    rest = " | ".join(f"({when})" for when in named)
    single = len(named) == 1 and len(Expression(named[0]).names()) == 1 and Expression(named[0]).tree[0] == "var"
    return named + [f"!{named[0]}" if single else f"!({rest})"]


# CLOCK TO OUTPUT
class EdgeGroup(Group):
    """The clock edge that stores a new value, rise and fall in one transient."""
    name = "clk"

    def __init__(self, setup, model):
        super().__init__(setup, model)
        clock = model.clock
        rise, fall = [], []
        for levels, q in model.states():
            if levels[clock] != 0 or model.forced(levels) is not None:
                continue
            stored = int(model.next_state(levels))
            if q == 0 and stored == 1:
                rise.append(levels)
            if q == 1 and stored == 0:
                fall.append(levels)
        if not rise or not fall:
            raise CharError(f"{self.cell}: no side state lets the clock store both values")
        count = max(len(rise), len(fall))
        self.variants = [(i % len(rise), i % len(fall)) for i in range(count)]
        self.rise, self.fall = rise, fall
        self.select = tuple(f"delay_{pin}_{edge}" for pin in model.outputs for edge in ("rise", "fall"))
        self.arcs = {}
        for pin in model.outputs:
            arcs = [arc for arc in setup.cell.get("arc", []) if arc["pin"] == pin and
                    arc["related_pin"] == model.clock and arc.get("timing_type") == "rising_edge"]
            if not arcs:
                raise CharError(f"{self.cell}: the description has no rising_edge arc {model.clock} to {pin}")
            self.arcs[pin] = arcs
        self.whens = list(dict.fromkeys(arc.get("when") for arcs in self.arcs.values() for arc in arcs))
        self.power_whens = partition(self.whens)

    # SIDE STATES PER WHEN
    def stored(self, pin: str, edge: str) -> int:
        """The value the clock stores on the edge where pin moves that way."""
        return int((edge == "rise") == self.model.outputs[pin])

    def key(self, pin: str, edge: str, when: str | None, quantity: str = "delay"):
        metric = f"{quantity}_{pin}_{edge}"
        return metric if when is None else (metric, when)

    def picks(self) -> dict:
        found = {}
        for when in dict.fromkeys(self.whens + self.power_whens):
            condition = Expression(when) if when else None
            for pin in self.model.outputs:
                for edge in ("rise", "fall"):
                    states = self.rise if self.stored(pin, edge) else self.fall
                    position = 0 if self.stored(pin, edge) else 1
                    allowed = None if condition is None else \
                        [variant for variant in self.variants if condition(states[variant[position]])]
                    for quantity in ("delay", "slew"):
                        found[self.key(pin, edge, when, quantity)] = (f"{quantity}_{pin}_{edge}", allowed)
        return found

    def build(self, variant, point):
        setup, model = self.setup, self.model
        slew, load, ramp, window = self.edge_point(point)
        measures = Measures(setup)
        rise, fall = self.rise[variant[0]], self.fall[variant[1]]
        sequence = Sequence(setup, model, setup.slews[0], load)

        sequence.reach(rise, 0)
        prime = self.level_checks(measures, "prime", 0, sequence.time - sequence.gap / 2)
        sequence.wait(setup.unit)
        starts, settled = [], []
        for tag, target in (("1", fall), ("2", None)):
            start, _ = sequence.toggle(model.clock, ramp, gap=window)
            starts.append(start)
            self.energy_measures(measures, tag, start, start + window)
            settled += self.level_checks(measures, f"settled{tag}", sequence.q, start + window)
            if target is not None:
                sequence.toggle(model.clock)
                sequence.reach(target, 1)
                middle = self.level_checks(measures, "middle", 1, sequence.time - sequence.gap / 2)
                sequence.wait(setup.unit)
        final = self.level_checks(measures, "final", 0, sequence.time - setup.unit / 4)

        for tag, start, q_rising in (("1", starts[0], True), ("2", starts[1], False)):
            for pin, positive in model.outputs.items():
                rising = q_rising == positive
                edge = "rise" if rising else "fall"
                measures.delay(f"delay_{pin}_{edge}".lower(), model.clock, True, self.node(pin), rising, start)
                measures.slew(f"slew_{pin}_{edge}".lower(), self.node(pin), rising, start)
        name = f"{self.name}/v{variant[0]}_{variant[1]}_{point_name(point)}"
        return render(setup, sequence, name=name, title=f"{self.cell} {self.name} slew {slew} ns load {load} pF",
                      instances=self.instances(load), measures=measures, stop=sequence.time, prime=prime,
                      final=settled + middle + final, info={"window": window, "load": load, "point": point})

    def evaluate(self, deck, values):
        metrics = {}
        for pin in self.model.outputs:
            for edge in ("rise", "fall"):
                metrics[f"delay_{pin}_{edge}"] = values[f"delay_{pin}_{edge}".lower()] * 1e9
                metrics[f"slew_{pin}_{edge}"] = values[f"slew_{pin}_{edge}".lower()] * 1e9 * self.setup.slew_scale()
        if self.delay_only:
            return metrics
        whole, alone = self.instances(deck.info["load"])
        window = deck.info["window"]
        true = next(pin for pin, positive in self.model.outputs.items() if positive)
        # edge 1 stores 1 and edge 2 stores 0
        for tag, q_after, edge in (("1", 1, "rise"), ("2", 0, "fall")):
            total = self.energy(values, tag, whole, window, q_after)
            shared = self.energy(values, tag, alone, window, q_after)
            metrics[f"energy_{true}_{edge}"] = shared
            for pin, positive in self.model.outputs.items():
                if not positive:
                    metrics[f"energy_{pin}_{'fall' if edge == 'rise' else 'rise'}"] = total - shared
        return metrics

    def assemble(self, grid, chosen):
        setup = self.setup
        rows, columns = len(setup.slews), len(setup.loads)
        timing = []
        for pin, arcs in self.arcs.items():
            for arc in arcs:
                when = arc.get("when")
                tables = {}
                for edge in ("rise", "fall"):
                    for table, quantity in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
                        metric, key = f"{quantity}_{pin}_{edge}", self.key(pin, edge, when, quantity)
                        pick = lambda i, j: grid.get(chosen[((i, j), key)], (i, j))
                        tables[table] = [[pick(i, j)[metric] for j in range(columns)] for i in range(rows)]
                timing.append({"pin": pin, "related_pin": self.model.clock, "timing_type": "rising_edge",
                               "timing_sense": arc.get("timing_sense"), "when": when,
                               "index_1": setup.slews, "index_2": setup.loads, "tables": tables})
        return {"timing": timing, "internal_power": [] if self.delay_only else self.power_entries(grid, chosen)}

    def power_tables(self) -> list[PowerTable]:
        # both outputs' tables of one edge share the true output's delay pick, and so hold one state
        # together (table_states), and the split adds up to the whole cell
        true = next(pin for pin, positive in self.model.outputs.items() if positive)
        tables = []
        for when in self.power_whens:
            for pin in self.model.outputs:
                for edge in ("rise", "fall"):
                    true_edge = edge if self.stored(pin, edge) == self.stored(true, edge) else \
                        ("fall" if edge == "rise" else "rise")
                    tables.append(PowerTable(pin, self.model.clock, when, f"{edge}_power", f"energy_{pin}_{edge}",
                                             self.key(true, true_edge, when)))
        return tables


# ASYNCHRONOUS CLEAR AND PRESET
class AsyncGroup(Group):
    """Assertion of a clear or preset pin, which forces the stored value.

    Its side states leave the other asynchronous pin released. An assertion onto the other one is the
    overlap that the non-sequential checks govern, and it would set the slowest entries of every table.
    """

    def __init__(self, setup, model, pin: str):
        super().__init__(setup, model)
        self.pin = pin
        self.name = f"async_{pin}"
        self.variants = []
        self.cases = []
        own = next((forcing for forcing in (model.clear, model.preset) if forcing and pin in forcing.names()), None)
        if own is None:
            raise CharError(f"{self.cell}: {pin} is neither a clear nor a preset")
        for levels, q in model.states():
            if own(levels):
                continue
            moved = model.step(levels, q, pin)
            if moved is None or moved[1] == q or not own(moved[0]) or model.asserts_both(moved[0]):
                continue
            self.cases.append((levels, q))
        if not self.cases:
            raise CharError(f"{self.cell}: {pin} never forces the stored value")
        self.variants = list(range(len(self.cases)))
        self.select = tuple(f"{quantity}_{out}" for out in model.outputs for quantity in ("delay", "slew"))

    def build(self, variant, point):
        setup, model = self.setup, self.model
        slew, load, ramp, window = self.edge_point(point)
        levels, q = self.cases[variant]
        sequence = Sequence(setup, model, setup.slews[0], load)
        measures = Measures(setup)
        sequence.reach(levels, q)
        prime = self.level_checks(measures, "prime", q, sequence.time - sequence.gap / 2)
        sequence.wait(setup.unit)
        assert_rising = levels[self.pin] == 0
        start, _ = sequence.toggle(self.pin, ramp, gap=window)
        self.energy_measures(measures, "1", start, start + window)
        final = self.level_checks(measures, "settled", sequence.q, start + window)
        final += self.level_checks(measures, "final", sequence.q, sequence.time - setup.unit / 4)
        for out, positive in model.outputs.items():
            rising = (sequence.q == 1) == positive
            measures.delay(f"delay_{out}".lower(), self.pin, assert_rising, self.node(out), rising, start)
            measures.slew(f"slew_{out}".lower(), self.node(out), rising, start)
        name = f"{self.name}/v{variant}_{point_name(point)}"
        return render(setup, sequence, name=name, title=f"{self.cell} {self.name} slew {slew} ns load {load} pF",
                      instances=self.instances(load), measures=measures, stop=sequence.time, prime=prime,
                      final=final, info={"window": window, "load": load, "after": sequence.q})

    def evaluate(self, deck, values):
        metrics = {}
        for out in self.model.outputs:
            metrics[f"delay_{out}"] = values[f"delay_{out}".lower()] * 1e9
            metrics[f"slew_{out}"] = values[f"slew_{out}".lower()] * 1e9 * self.setup.slew_scale()
        if self.delay_only:
            return metrics
        whole, alone = self.instances(deck.info["load"])
        window, after = deck.info["window"], deck.info["after"]
        true = next(pin for pin, positive in self.model.outputs.items() if positive)
        total = self.energy(values, "1", whole, window, after)
        shared = self.energy(values, "1", alone, window, after)
        metrics[f"energy_{true}"] = shared
        for out in self.model.outputs:
            if out != true:
                metrics[f"energy_{out}"] = total - shared
        return metrics

    def assemble(self, grid, chosen):
        setup, model = self.setup, self.model
        rows, columns = len(setup.slews), len(setup.loads)
        timing = []
        after = 1 - self.cases[0][1]
        for out, positive in model.outputs.items():
            rising = (after == 1) == positive
            edge = "rise" if rising else "fall"
            timing_type = "preset" if rising else "clear"
            arc = arc_of(setup.cell, out, self.pin, timing_type)
            tables = {}
            for table, metric in ((f"cell_{edge}", f"delay_{out}"), (f"{edge}_transition", f"slew_{out}")):
                pick = lambda i, j: grid.get(chosen[((i, j), metric)], (i, j))
                tables[table] = [[pick(i, j)[metric] for j in range(columns)] for i in range(rows)]
            timing.append({"pin": out, "related_pin": self.pin, "timing_type": timing_type,
                           "timing_sense": arc.get("timing_sense"), "when": None,
                           "index_1": setup.slews, "index_2": setup.loads, "tables": tables})
        return {"timing": timing, "internal_power": [] if self.delay_only else self.power_entries(grid, chosen)}

    def power_tables(self) -> list[PowerTable]:
        # both outputs' tables share the true output's delay pick, and so one state, so the split adds up
        true = next(pin for pin, positive in self.model.outputs.items() if positive)
        after = 1 - self.cases[0][1]
        tables = []
        for out, positive in self.model.outputs.items():
            edge = "rise" if (after == 1) == positive else "fall"
            tables.append(PowerTable(out, self.pin, None, f"{edge}_power", f"energy_{out}", f"delay_{true}"))
        return tables


def groups(setup: Testbench) -> list:
    model = FlipFlop.from_cell(setup.cell)
    found = [GridGroup(EdgeGroup(setup.for_delay(), model))]
    pins = set()
    for expression in (model.clear, model.preset):
        if expression is not None:
            pins |= expression.names()
    for pin in sorted(pins):
        found.append(GridGroup(AsyncGroup(setup.for_delay(), model, pin)))
    for pin in model.inputs:
        passive = PassiveGroup(setup, model, pin)
        if passive.cases:
            found.append(passive)
    found.append(CapacitanceGroup(setup, model))
    found.append(LeakageGroup(setup, model))
    return found
