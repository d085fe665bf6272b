from dataclasses import dataclass, replace
from functools import cached_property

from .deck import Instance, Timeline, render_transient

NANO = 1e-9


@dataclass
class Testbench:
    """What every deck of one cell at one corner shares."""
    kit: object
    corner: object
    cell: dict
    netlist: str
    slews: list[float]          # ns, the table index of input slews
    loads: list[float]          # pF
    committed: object = None    # the committed fragment, whose check tables seed the bisections
    delay_slews: list[float] | None = None  # ns, the delay index where it is not the kit's
    delay_loads: list[float] | None = None  # pF
    steps: object = None        # Steps, each group's largest time step
    nominal: object = None      # the library whose check tables, scaled, place first brackets where nothing is committed

    def for_delay(self) -> "Testbench":
        """The same context on the index of delay, slew and internal-power tables."""
        return replace(self, slews=self.delay_slews or self.slews, loads=self.delay_loads or self.loads,
                       delay_slews=None, delay_loads=None)

    @cached_property
    def thresholds(self) -> dict:
        return self.kit.thresholds

    @property
    def name(self) -> str:
        return self.cell["name"]

    @cached_property
    def ports(self) -> list[str]:
        return self.kit.ports(self.name)

    @property
    def unit(self) -> float:
        """Time base: 1 ns times the corner's delay scale."""
        return NANO * self.corner.scale

    def max_step(self, group: str) -> float:
        if self.steps is None:
            raise ValueError(f"{self.name}: the setup holds no time-step table")
        return self.steps.of(group) * self.unit

    def ramp(self, slew_ns: float) -> float:
        """Full duration of a straight ramp whose threshold-to-threshold time is the table slew."""
        low = self.thresholds["slew_lower_threshold_pct_rise"]
        high = self.thresholds["slew_upper_threshold_pct_rise"]
        derate = self.thresholds["slew_derate_from_library"]
        return slew_ns * NANO * derate / ((high - low) / 100.0)

    def settle(self, load_pf: float) -> float:
        return self.unit * (2.0 + 10.0 * load_pf)

    # THRESHOLDS IN VOLTS
    def input_level(self, rising: bool) -> float:
        return self.corner.vdd * self.thresholds["input_threshold_pct_rise" if rising else "input_threshold_pct_fall"] / 100

    def output_level(self, rising: bool) -> float:
        return self.corner.vdd * self.thresholds["output_threshold_pct_rise" if rising else "output_threshold_pct_fall"] / 100

    def slew_levels(self, rising: bool) -> tuple[float, float]:
        edge = "rise" if rising else "fall"
        low = self.corner.vdd * self.thresholds[f"slew_lower_threshold_pct_{edge}"] / 100
        high = self.corner.vdd * self.thresholds[f"slew_upper_threshold_pct_{edge}"] / 100
        return (low, high) if rising else (high, low)

    def slew_scale(self) -> float:
        """Measured threshold-to-threshold time to table slew."""
        return 1.0 / self.thresholds["slew_derate_from_library"]


class Measures:
    """ngspice .meas lines, named once."""

    def __init__(self, setup: Testbench):
        self.setup = setup
        self.lines: list[str] = []

    def add(self, line: str) -> str:
        name = line.split()[0]
        if any(existing.split()[0] == name for existing in self.lines):
            raise ValueError(f"measurement {name} is named twice")
        self.lines.append(line)
        return name

    def delay(self, name, pin, pin_rising, node, node_rising, after):
        edge_in = "RISE" if pin_rising else "FALL"
        edge_out = "RISE" if node_rising else "FALL"
        return self.add(f"{name} TRIG v({pin.lower()}) VAL={self.setup.input_level(pin_rising):.6g} TD={after:.9g} {edge_in}=1 "
                        f"TARG v({node}) VAL={self.setup.output_level(node_rising):.6g} TD={after:.9g} {edge_out}=1")

    def slew(self, name, node, rising, after):
        first, second = self.setup.slew_levels(rising)
        edge = "RISE" if rising else "FALL"
        return self.add(f"{name} TRIG v({node}) VAL={first:.6g} TD={after:.9g} {edge}=1 "
                        f"TARG v({node}) VAL={second:.6g} TD={after:.9g} {edge}=1")

    def find(self, name, node, at):
        return self.add(f"{name} FIND v({node}) AT={at:.9g}")

    def integral(self, name, source, start, stop):
        return self.add(f"{name} INTEG i({source}) FROM={start:.9g} TO={stop:.9g}")

    def average(self, name, source, start, stop):
        return self.add(f"{name} AVG i({source}) FROM={start:.9g} TO={stop:.9g}")


class Sequence:
    """A priming sequence and measured edges on one flip-flop model."""

    def __init__(self, setup: Testbench, model, fast_slew: float, load: float = 0.0):
        self.setup = setup
        self.model = model
        self.levels, self.q = model.start()
        self.timeline = Timeline(setup.corner.vdd, self.levels)
        self.fast = setup.ramp(fast_slew)
        self.gap = setup.settle(load)
        self.time = self.gap
        self.moved = False

    def toggle(self, pin: str, ramp: float | None = None, gap: float | None = None) -> tuple[float, float]:
        moved = self.model.step(self.levels, self.q, pin)
        if moved is None:
            raise ValueError(f"toggling {pin} from {self.levels} is not allowed")
        start = self.time
        ramp = self.fast if ramp is None else ramp
        self.timeline.ramp(pin, start, ramp, moved[0][pin])
        self.levels, self.q = moved
        self.time = start + ramp + (self.gap if gap is None else gap)
        self.moved = True
        return start, start + ramp

    def reach(self, levels: dict, q: int) -> None:
        # A state with clear and preset both asserted is the DC start of a deck that begins there. Entered
        # by a toggle, it leaves stack nodes under the preset devices settling for microseconds.
        if not self.moved and getattr(self.model, "asserts_both", lambda levels: False)(levels):
            if self.model.forced(levels) != q:
                raise ValueError(f"{levels} forces {self.model.forced(levels)}, not {q}")
            self.levels, self.q = dict(levels), q
            self.timeline = Timeline(self.setup.corner.vdd, self.levels)
            return
        for pin in self.model.path((self.levels, self.q), (levels, q)):
            self.toggle(pin)

    def wait(self, duration: float) -> None:
        self.time += duration


def render(setup: Testbench, sequence: Sequence, *, name: str, title: str, instances: list[Instance],
           measures: Measures, stop: float, prime=(), final=(), info=None, max_step=None):
    # deck names begin with their group's name
    if max_step is None:
        max_step = setup.max_step(name.split("/")[0])
    return render_transient(name=name, title=title, kit=setup.kit, cell=setup.name, corner=setup.corner,
                            netlist=setup.netlist, ports=setup.ports, timeline=sequence.timeline,
                            instances=instances, stop=stop, max_step=max_step,
                            measures=measures.lines,
                            prime=prime, final=final, info=info)
