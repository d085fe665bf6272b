from dataclasses import dataclass

from .deck import Instance
from .grid import CharError, run_grid, selections, worst
from .sequential import FlipFlop
from .sim import Check
from .testbench import Measures, Sequence, Testbench, render


PICO = 1e12


def internal_energy(vdd: float, charge: float, window: float, before: float, after: float,
                    charged: float) -> float:
    """Supply energy over a window, less leakage over it and the load energy the supply gave (J).

    charge and the currents are those of the VDD source, negative while it delivers.
    """
    supply = -vdd * charge
    leakage = -vdd * 0.5 * (before + after) * window
    return supply - leakage - charged * vdd * vdd


def settled(earlier: float, current: float, share: float) -> bool:
    """True when a held state's supply current no longer drifts by more than share."""
    return abs(earlier - current) <= share * abs(current)


@dataclass(frozen=True)
class At:
    """A point given by value rather than by grid index: slew in ns at the corner, load in pF."""
    slew: float
    load: float


@dataclass(frozen=True)
class PowerTable:
    """One internal-power table a group writes, and how a deck's metrics give its value.

    select names the delay pick of the edge, whose allowed side states the table chooses its one state
    from (table_states); the tables of one edge share it. None marks a passive table, whose variant is
    fixed by its when.
    """
    pin: str
    related_pin: str | None
    when: str | None
    table: str
    energy: str
    select: str | None = None
    variant: object = None


def edge_energy(group, select: str, metrics: dict) -> float:
    """The whole cell's energy of one edge: the shares of every table that follows the same select."""
    return sum(metrics[table.energy] for table in group.power_tables() if table.select == select)


def most_energy(group, select: str, energies: dict):
    """The side state, of those select may choose, whose edge energy summed over its points is the largest;
    ties go to the first listed. energies maps a state to the metrics of each of its points."""
    _, allowed = selections(group)[select]
    total = {state: sum(edge_energy(group, select, metrics) for metrics in points)
             for state, points in energies.items() if allowed is None or state in allowed}
    return worst(total)


def table_states(group, grid, points) -> dict:
    """The side state each edge's internal-power tables hold over the whole grid: of the states run on every
    point, the one whose edge energy summed over the grid is the largest. The tables of one edge (a flip-flop's
    Q and Q_N shares) follow the same select and so the same state."""
    whole = {variant: [grid.get(variant, point) for point in points] for variant in group.variants
             if all((variant, point) in grid.values for point in points)}
    return {select: most_energy(group, select, whole)
            for select in dict.fromkeys(table.select for table in group.power_tables() if table.select is not None)}


def point_name(point) -> str:
    if isinstance(point, At):
        return f"at_s{point.slew:g}_l{point.load:g}"
    return f"s{point[0]}_l{point[1]}"


class Group:
    select: tuple = ()
    # A copy that measures delays and slews only holds X1 alone: X2 serves the energy split, and the
    # delay gate's direct runs, which read no energy, run without it.
    delay_only: bool = False

    def __init__(self, setup: Testbench, model: FlipFlop):
        self.setup = setup
        self.model = model
        self.cell = setup.name

    def picks(self) -> dict:
        """Key to the metric it picks the slowest state by and the variants allowed, None for all."""
        return {metric: (metric, None) for metric in self.select}

    def instances(self, load: float) -> list[Instance]:
        """X1 loads every output; X2 loads the true output alone, to split shared energy."""
        smallest = self.setup.loads[0] * 1e-12
        true = [pin for pin, positive in self.model.outputs.items() if positive]
        first = {pin: load * 1e-12 for pin in self.model.outputs}
        second = {pin: (load * 1e-12 if pin in true else smallest) for pin in self.model.outputs}
        if self.delay_only:
            return [Instance("X1", "vdd1", first)]
        return [Instance("X1", "vdd1", first), Instance("X2", "vdd2", second)]

    @property
    def names(self) -> tuple:
        return ("X1",) if self.delay_only else ("X1", "X2")

    def point_values(self, point) -> tuple[float, float]:
        """Slew and load of a grid point (i, j) or of an At point."""
        if isinstance(point, At):
            return point.slew, point.load
        return self.setup.slews[point[0]], self.setup.loads[point[1]]

    def edge_point(self, point) -> tuple[float, float, float, float]:
        """Slew, load, ramp length and window of one point."""
        slew, load = self.point_values(point)
        ramp = self.setup.ramp(slew)
        return slew, load, ramp, ramp + self.setup.settle(load)

    def power_entries(self, grid, chosen) -> list[dict]:
        """The group's internal-power tables over the grid, each holding one side state over its whole grid:
        that of table_states, so that interpolation between entries stays within one state."""
        setup = self.setup
        rows, columns = len(setup.slews), len(setup.loads)
        points = [(i, j) for i in range(rows) for j in range(columns)]
        states = table_states(self, grid, points)
        entries = {}
        for table in self.power_tables():
            entry = entries.setdefault((table.pin, table.related_pin, table.when), {
                "pin": table.pin, "related_pin": table.related_pin, "when": table.when,
                "index_1": setup.slews, "index_2": setup.loads, "tables": {}})
            state = states[table.select] if table.select is not None else None
            pick = lambda i, j: grid.get(state if state is not None else chosen[((i, j), table.select)], (i, j))
            entry["tables"][table.table] = [[pick(i, j)[table.energy] for j in range(columns)] for i in range(rows)]
        return list(entries.values())

    def node(self, pin: str, instance: str = "X1") -> str:
        return f"{pin.lower()}_{instance.lower()}"

    def level_checks(self, measures: Measures, name: str, q: int, at: float, instances=None) -> list[Check]:
        checks = []
        for instance in instances or self.names:
            for pin, level in self.model.output_levels(q).items():
                measure = measures.find(f"{name}_{pin}_{instance}".lower(), self.node(pin, instance), at)
                checks.append(Check(measure, "high" if level else "low"))
        return checks

    def energy_measures(self, measures: Measures, tag: str, start: float, stop: float, instances=None):
        if self.delay_only:
            return
        quiet = 0.5 * self.setup.unit
        for instance in instances or self.names:
            supply = f"vvdd{instance[1:]}"
            measures.integral(f"q{tag}_{instance}".lower(), supply, start, stop)
            measures.average(f"ib{tag}_{instance}".lower(), supply, start - quiet, start)
            measures.average(f"ia{tag}_{instance}".lower(), supply, stop - quiet, stop)

    def energy(self, values: dict, tag: str, instance: Instance, window: float, q_after: int | None) -> float:
        """Internal energy of one instance over an edge that leaves Q at q_after, None for a passive edge (pJ)."""
        key = lambda prefix: f"{prefix}{tag}_{instance.name}".lower()
        rising = self.model.output_levels(q_after) if q_after is not None else {}
        charged = sum(instance.loads[pin] for pin, level in rising.items() if level)
        return PICO * internal_energy(self.setup.corner.vdd, values[key("q")], window, values[key("ib")],
                                      values[key("ia")], charged)


# INPUT PINS
def pin_cases(model: FlipFlop, pin: str):
    """For every state of the other pins: the edges of pin that can start from it, and whether each is passive."""
    cases = []
    others = [name for name in model.inputs if name != pin]
    for levels, q in model.states():
        if levels[pin] != 0:
            continue
        low = (levels, q)
        high = (dict(levels, **{pin: 1}), q)
        edges = {}
        for start, rising in ((low, True), (high, False)):
            if not model.reachable(*start):
                continue
            moved = model.step(start[0], start[1], pin)
            if moved is None:
                continue
            edges["rise" if rising else "fall"] = moved[1] == q
        if edges:
            cases.append(({name: levels[name] for name in others}, q, edges))
    return cases


class SingleGroup(Group):
    """Groups simulated on one instance with the smallest load on every output."""

    def instances(self, load=None):
        smallest = self.setup.loads[0] * 1e-12
        return [Instance("X1", "vdd1", {pin: smallest for pin in self.model.outputs})]


class PassiveGroup(SingleGroup):
    """Energy of input edges that move no output, per state of the other pins."""

    def __init__(self, setup, model, pin: str):
        super().__init__(setup, model)
        self.pin = pin
        self.name = f"passive_{pin}"
        self.cases = [case for case in pin_cases(model, pin) if any(case[2].values())]
        self.variants = list(range(len(self.cases)))

    def build(self, variant, point):
        setup, model = self.setup, self.model
        slew = point.slew if isinstance(point, At) else setup.slews[point[0]]
        ramp = setup.ramp(slew)
        window = ramp + setup.settle(setup.loads[0])
        others, q, edges = self.cases[variant]
        order = ["rise", "fall"] if edges.get("rise") else ["fall"]
        first = order[0]
        sequence = Sequence(setup, model, setup.slews[0])
        measures = Measures(setup)
        sequence.reach(dict(others, **{self.pin: 0 if first == "rise" else 1}), q)
        prime = self.level_checks(measures, "prime", q, sequence.time - sequence.gap / 2, ("X1",))
        sequence.wait(setup.unit)
        measured = []
        for edge in order:
            if not edges.get(edge):
                continue
            start, _ = sequence.toggle(self.pin, ramp, gap=window)
            self.energy_measures(measures, edge[0], start, start + window, ("X1",))
            measured.append(edge)
        final = self.level_checks(measures, "final", q, sequence.time - setup.unit / 4, ("X1",))
        name = f"{self.name}/v{variant}_" + (f"at_s{slew:g}" if isinstance(point, At) else f"s{point[0]}")
        return render(setup, sequence, name=name, title=f"{self.cell} {self.name} slew {slew} ns",
                      instances=self.instances(), measures=measures, stop=sequence.time, prime=prime,
                      final=final, info={"window": window, "edges": measured})

    def evaluate(self, deck, values):
        window = deck.info["window"]
        instance = self.instances()[0]
        return {f"energy_{edge}": self.energy(values, edge[0], instance, window, None) for edge in deck.info["edges"]}

    def run(self, runner, progress=None):
        points = [(i, 0) for i in range(len(self.setup.slews))]
        pairs = [(variant, point) for variant in self.variants for point in points]
        decks = [self.build(variant, point) for variant, point in pairs]
        results = runner.map(decks, progress)
        power = []
        for variant in self.variants:
            others, q, edges = self.cases[variant]
            tables = {}
            for edge in ("rise", "fall"):
                if not edges.get(edge):
                    continue
                row = []
                for (v, point), deck, result in zip(pairs, decks, results):
                    if v != variant:
                        continue
                    if not result.measured:
                        raise CharError(f"{self.cell} {self.name}: {deck.name} did not settle ({result.reason})")
                    row.append(self.evaluate(deck, result.values)[f"energy_{edge}"])
                tables[f"{edge}_power"] = row
            power.append({"pin": self.pin, "when": self.when(variant), "index_1": self.setup.slews, "tables": tables})
        return {"passive_power": power}

    def when(self, variant) -> str:
        others, q, _ = self.cases[variant]
        return self.model.when(others, q, skip=self.pin)

    def power_tables(self) -> list[PowerTable]:
        return [PowerTable(self.pin, None, self.when(variant), f"{edge}_power", f"energy_{edge}", variant=variant)
                for variant, (_, _, edges) in enumerate(self.cases) for edge in ("rise", "fall") if edges.get(edge)]


class CapacitanceGroup(SingleGroup):
    """Charge over swing of every input edge at the smallest slew, in every state of the other pins."""
    name = "capacitance"

    def __init__(self, setup, model):
        super().__init__(setup, model)
        self.cases = []
        for pin in model.inputs:
            for others, q, edges in pin_cases(model, pin):
                for edge in edges:
                    self.cases.append((pin, others, q, edge))
        self.variants = list(range(len(self.cases)))

    def build(self, variant, point=(0, 0)):
        setup, model = self.setup, self.model
        pin, others, q, edge = self.cases[variant]
        ramp = setup.ramp(setup.slews[0])
        sequence = Sequence(setup, model, setup.slews[0])
        measures = Measures(setup)
        sequence.reach(dict(others, **{pin: 0 if edge == "rise" else 1}), q)
        prime = self.level_checks(measures, "prime", q, sequence.time - sequence.gap / 2, ("X1",))
        sequence.wait(setup.unit)
        start, _ = sequence.toggle(pin, ramp, gap=setup.settle(setup.loads[0]))
        measures.integral("charge", f"v{pin.lower()}", start, start + ramp + setup.unit)
        final = self.level_checks(measures, "final", sequence.q, sequence.time - setup.unit / 4, ("X1",))
        name = f"{self.name}/{pin}_v{variant}_{edge}"
        return render(setup, sequence, name=name, title=f"{self.cell} {pin} {edge} capacitance",
                      instances=self.instances(), measures=measures, stop=sequence.time, prime=prime,
                      final=final, info={"edge": edge})

    def evaluate(self, deck, values):
        sign = -1.0 if deck.info["edge"] == "rise" else 1.0
        return sign * values["charge"] / self.setup.corner.vdd * 1e12

    def run(self, runner, progress=None):
        decks = [self.build(variant) for variant in self.variants]
        results = runner.map(decks, progress)
        found = {}
        for (pin, others, q, edge), deck, result in zip(self.cases, decks, results):
            if not result.measured:
                raise CharError(f"{self.cell} {self.name}: {deck.name} did not settle ({result.reason})")
            found.setdefault(pin, {}).setdefault(edge, []).append(self.evaluate(deck, result.values))
        return {"capacitance": [{"pin": pin, "rise_capacitance": max(found[pin]["rise"]),
                                 "fall_capacitance": max(found[pin]["fall"])} for pin in self.model.inputs]}


class LeakageGroup(SingleGroup):
    """Mean supply current at the end of a settling transient, in every reachable state."""
    name = "leakage"
    settle_units = 50000    # floating stack nodes take tens of microseconds to settle at 1.2 V
    drift_share = 0.01
    longer = (4, 20)        # hold multiples tried in turn for a state that still drifts

    def __init__(self, setup, model):
        super().__init__(setup, model)
        self.cases = model.states()
        self.variants = list(range(len(self.cases)))

    def build(self, variant, point=(0, 0), factor: int = 1):
        setup, model = self.setup, self.model
        levels, q = self.cases[variant]
        sequence = Sequence(setup, model, setup.slews[0])
        measures = Measures(setup)
        sequence.reach(levels, q)
        settle = self.settle_units * factor * setup.unit
        start = sequence.time
        sequence.wait(settle)
        stop = sequence.time
        measures.average("current", "vvdd1", stop - 0.1 * settle, stop)
        measures.average("earlier", "vvdd1", start + 0.5 * settle, start + 0.6 * settle)
        prime = self.level_checks(measures, "state", q, stop - 0.01 * settle, ("X1",))
        name = f"{self.name}/v{variant}" + (f"_hold{factor}" if factor != 1 else "")
        return render(setup, sequence, name=name, title=f"{self.cell} leakage {model.when(levels, q)}",
                      instances=self.instances(), measures=measures, stop=stop, prime=prime,
                      max_step=settle / 200)

    def run(self, runner, progress=None):
        currents = {}
        waiting = list(self.variants)
        for factor in (1,) + tuple(self.longer):
            decks = [self.build(variant, factor=factor) for variant in waiting]
            drifting = []
            for variant, deck, result in zip(waiting, decks, runner.map(decks, progress)):
                if not result.measured:
                    raise CharError(f"{self.cell} {self.name}: {deck.name} gave no current ({result.reason})")
                current, earlier = result.values["current"], result.values["earlier"]
                if settled(earlier, current, self.drift_share):
                    currents[variant] = current
                else:
                    drifting.append((variant, deck, earlier, current))
            waiting = [variant for variant, *_ in drifting]
            if not waiting:
                break
        if waiting:
            _, deck, earlier, current = drifting[0]
            raise CharError(f"{self.cell} {self.name}: {deck.name} did not settle "
                            f"({earlier:.4g} A then {current:.4g} A)")
        states = []
        for variant, (levels, q) in zip(self.variants, self.cases):
            power = -self.setup.corner.vdd * currents[variant] * 1e12
            states.append({"when": self.model.when(levels, q), "value": power})
        return {"leakage": states}


class GridGroup:
    """Adapter that runs a delay group over its side states and the whole grid."""

    def __init__(self, group):
        self.group = group
        self.name = group.name

    def run(self, runner, progress=None):
        setup = self.group.setup
        grid, chosen = run_grid(self.group, runner, len(setup.slews), len(setup.loads), progress)
        return self.group.assemble(grid, chosen)
