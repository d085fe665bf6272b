from dataclasses import dataclass
from pathlib import Path

import jinja2

from .sim import SENTINEL, Deck

TEMPLATES = Path(__file__).parent / "decks"
OPTIONS = "reltol=1e-4 abstol=1e-13 chgtol=1e-17"
ENVIRONMENT = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=False,
)


def number(value: float) -> str:
    return f"{value:.9g}"


class Timeline:
    """Piecewise-linear input waveforms built edge by edge."""

    def __init__(self, vdd: float, levels: dict[str, int]):
        self.vdd = vdd
        self.levels = dict(levels)
        self.points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}

    def ramp(self, pin: str, start: float, duration: float, level: int) -> tuple[float, float]:
        if self.levels[pin] == level:
            raise ValueError(f"{pin} is already at {level} at {start:.4g} s")
        last = self.points[pin][-1][0]
        if start < last:
            raise ValueError(f"edge of {pin} at {start:.4g} s comes before its previous edge at {last:.4g} s")
        self.points[pin].append((start, self.levels[pin] * self.vdd))
        self.points[pin].append((start + duration, level * self.vdd))
        self.levels[pin] = level
        return start, start + duration

    def pulse(self, pin: str, start: float, duration: float, width: float, threshold: float) -> float:
        """A pulse away from the pin's level and back, width apart at the threshold share of the swing.

        Both edges take the full ramp time. A pulse narrower than that never reaches the far rail,
        and its peak is where the two ramps meet. Returns the time the pulse is over.
        """
        level = self.levels[pin]
        last = self.points[pin][-1][0]
        if start < last:
            raise ValueError(f"pulse of {pin} at {start:.4g} s comes before its previous edge at {last:.4g} s")
        if width <= 0:
            raise ValueError(f"pulse of {pin} at {start:.4g} s has width {width:.4g} s")
        away = 1 - level
        back = start + width + (abs(level - threshold) - abs(away - threshold)) * duration
        if back <= start:
            raise ValueError(f"pulse of {pin} at {start:.4g} s is too narrow to cross the threshold")
        origin, far = level * self.vdd, away * self.vdd
        if back >= start + duration:
            self.points[pin] += [(start, origin), (start + duration, far), (back, far), (back + duration, origin)]
        else:
            meet = 0.5 * (start + back + duration)
            peak = origin + (far - origin) * (meet - start) / duration
            self.points[pin] += [(start, origin), (meet, peak), (back + duration, origin)]
        return back + duration

    def sources(self) -> list[dict]:
        return [{"name": f"v{pin.lower()}", "node": pin.lower(),
                 "points": [(number(t), number(v)) for t, v in points]}
                for pin, points in self.points.items()]


@dataclass
class Instance:
    name: str
    supply: str
    loads: dict[str, float]      # output pin to farads


def render_transient(*, name: str, title: str, kit, cell: str, corner, netlist: str, ports: list[str],
                     timeline: Timeline, instances: list[Instance], stop: float, max_step: float,
                     measures: list[str], prime=(), final=(), info=None) -> Deck:
    supplies, nodes_list, loads = [], [], []
    for instance in instances:
        supplies.append({"name": f"v{instance.supply}", "node": instance.supply, "volts": number(corner.vdd)})
        nodes = []
        for port in ports:
            if port == "VDD":
                nodes.append(instance.supply)
            elif port == "VSS":
                nodes.append("vss")
            elif port in instance.loads:
                nodes.append(f"{port.lower()}_{instance.name.lower()}")
            else:
                nodes.append(port.lower())
        nodes_list.append({"name": instance.name, "nodes": nodes})
        for pin, farads in instance.loads.items():
            node = f"{pin.lower()}_{instance.name.lower()}"
            loads.append({"name": f"c{node}", "node": node, "farads": number(farads)})
    text = ENVIRONMENT.get_template("transient.sp.j2").render(
        title=title, mos_lib=str(kit.mos_lib), section=corner.mos_lib, temp=number(corner.temp),
        vdd=number(corner.vdd), netlist=netlist.strip(), supplies=supplies, instances=nodes_list,
        loads=loads, sources=timeline.sources(), cell=cell, options=OPTIONS,
        step=number(max_step / 10), stop=number(stop), max_step=number(max_step),
        measures=measures, sentinel=SENTINEL)
    names = [line.split()[0] for line in measures]
    return Deck(name=name, text=text, measures=names, vdd=corner.vdd, prime=list(prime), final=list(final),
                info=info or {})
