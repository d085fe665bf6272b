import argparse
import resource
import sys
import time
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from .corners import corner_name
from .deck import ENVIRONMENT, number
from .kit import KitError, open_kit
from .sim import SENTINEL, Check, Deck, RunFailed, Runner

ROOT = Path(__file__).resolve().parent.parent
CELL = "sg13g2_inv_1"
STAGES = 20
PROCESS, TEMP = "tt", 25
TOP_MV, STEP_MV, ROUND_MV = 1200, 10, 50
ACTIVITIES = (0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.0)
CHOICE_ACTIVITY = 0.1
MID_RATIO = 2.0
COMMAND = "python3 -m spcorner mep"
CHECK_COMMAND = "python3 -m spcorner mep-check"

# TIME PLAN, AS SHARES OF THE STOP TIME
STOP_OVER_DELAY = 10
STEPS_PER_STOP = 5000
RISE_AT, FALL_AT = 0.05, 0.55
RAMP = 0.005
WINDOW = 0.35
QUIET = 0.09
# The top supply has no supply above it: it is run once from this seed delay, and then again
# with ten times its own delay, so that its input ramp and step match those of the supplies below.
SEED_DELAY = 1e-9
OPTIONS = "reltol=1e-4 abstol=1e-15 chgtol=1e-18"

# CHECKS
HAND_SHARE = 0.30
SAMPLE_SHARE = 0.01
AC_FREQUENCY = 100e6


class MepError(RuntimeError):
    pass


# DECKS

def stop_time(delay_above: float) -> float:
    """Ten times the chain delay at the supply above, to three significant digits."""
    return float(f"{STOP_OVER_DELAY * delay_above:.3g}")


def stage_nodes(kit, output: str, input_: str, supply: str = "vdd", ground: str = "vss") -> list[str]:
    nets = {"Y": output, "A": input_, "VDD": supply, "VSS": ground}
    ports = kit.ports(CELL)
    if sorted(ports) != sorted(nets):
        raise KitError(f"{CELL} in {kit.netlist} has ports {ports}, expected {sorted(nets)}")
    return [nets[port] for port in ports]


def edges(stop: float) -> dict:
    rise, fall = RISE_AT * stop, FALL_AT * stop
    ramp = RAMP * stop
    return {"rise": rise, "rise_end": rise + ramp, "fall": fall, "fall_end": fall + ramp, "ramp": ramp,
            "window": WINDOW * stop, "quiet": QUIET * stop}


def chain_measures(vdd: float, stop: float, thresholds: dict) -> tuple[list[str], list[Check]]:
    """The .meas lines of one chain deck and the level checks on stage 20."""
    plan = edges(stop)
    rise, fall, window, quiet = plan["rise"], plan["fall"], plan["window"], plan["quiet"]
    inputs = {edge: vdd * thresholds[f"input_threshold_pct_{edge}"] / 100 for edge in ("rise", "fall")}
    outputs = {edge: vdd * thresholds[f"output_threshold_pct_{edge}"] / 100 for edge in ("rise", "fall")}
    last = f"n{STAGES}"
    lines = [
        f"delay_rise TRIG v(in) VAL={number(inputs['rise'])} TD={number(rise)} RISE=1 "
        f"TARG v({last}) VAL={number(outputs['rise'])} TD={number(rise)} RISE=1",
        f"delay_fall TRIG v(in) VAL={number(inputs['fall'])} TD={number(fall)} FALL=1 "
        f"TARG v({last}) VAL={number(outputs['fall'])} TD={number(fall)} FALL=1",
        f"charge_rise INTEG i(vdd) FROM={number(rise)} TO={number(rise + window)}",
        f"charge_fall INTEG i(vdd) FROM={number(fall)} TO={number(fall + window)}",
        f"leak_high AVG i(vdd) FROM={number(rise + window)} TO={number(rise + window + quiet)}",
        f"leak_low AVG i(vdd) FROM={number(fall + window)} TO={number(fall + window + quiet)}",
        f"level_start FIND v({last}) AT={number(rise)}",
        f"level_high FIND v({last}) AT={number(rise + window + quiet)}",
        f"level_low FIND v({last}) AT={number(fall + window + quiet)}",
    ]
    checks = [Check("level_start", "low"), Check("level_high", "high"), Check("level_low", "low")]
    return lines, checks


def chain_deck(kit, millivolts: int, stop: float) -> Deck:
    vdd = millivolts / 1000
    stages = []
    for index in range(1, STAGES + 2):
        source = "in" if index == 1 else f"n{index - 1}"
        stages.append({"name": f"x{index}", "nodes": stage_nodes(kit, f"n{index}", source)})
    measures, checks = chain_measures(vdd, stop, kit.thresholds)
    plan = edges(stop)
    max_step = stop / STEPS_PER_STOP
    text = ENVIRONMENT.get_template("chain.sp.j2").render(
        title=f"{STAGES}-stage {CELL} chain at {millivolts} mV, {PROCESS} {TEMP} C",
        mos_lib=str(kit.mos_lib), section=f"mos_{PROCESS}", temp=TEMP, netlist=kit.subckt(CELL).strip(),
        vdd=number(vdd), stages=stages, cell=CELL, options=OPTIONS,
        rise=number(plan["rise"]), rise_end=number(plan["rise_end"]),
        fall=number(plan["fall"]), fall_end=number(plan["fall_end"]),
        step=number(max_step), stop=number(stop), max_step=number(max_step),
        measures=measures, sentinel=SENTINEL)
    return Deck(name=f"mep/chain_{millivolts}mV", text=text, measures=[line.split()[0] for line in measures],
                vdd=vdd, final=checks, info={"millivolts": millivolts, "stop": stop})


def inverter_deck(kit, millivolts: int = TOP_MV) -> Deck:
    """One sg13g2_inv_1 between two others: input charge, crowbar energy, and AC output capacitance."""
    vdd = millivolts / 1000
    stop = stop_time(SEED_DELAY)
    plan = edges(stop)
    rise, fall, window, quiet = plan["rise"], plan["fall"], plan["window"], plan["quiet"]
    stages = [{"name": "xdrive", "nodes": stage_nodes(kit, "drive", "in")},
              {"name": "xdut", "nodes": stage_nodes(kit, "y", "a", "vdd_dut", "vss_dut")},
              {"name": "xload", "nodes": stage_nodes(kit, "z", "y")}]
    held = [{"name": "xheld_high", "nodes": stage_nodes(kit, "out_high", "in_high")},
            {"name": "xheld_low", "nodes": stage_nodes(kit, "out_low", "in_low")}]
    # the driver inverts, so the deck's rising input is a falling input at the inverter under test
    measures = [
        f"charge_in_fall INTEG i(vsense) FROM={number(rise)} TO={number(rise + window)}",
        f"charge_in_rise INTEG i(vsense) FROM={number(fall)} TO={number(fall + window)}",
        f"crowbar_rise INTEG crowbar_sunk FROM={number(rise)} TO={number(rise + window)}",
        f"crowbar_fall INTEG crowbar_supplied FROM={number(fall)} TO={number(fall + window)}",
        f"leak_sunk AVG sunk FROM={number(rise + window)} TO={number(rise + window + quiet)}",
        f"leak_supplied AVG supplied FROM={number(fall + window)} TO={number(fall + window + quiet)}",
        f"level_high FIND v(y) AT={number(rise + window + quiet)}",
        f"level_low FIND v(y) AT={number(fall + window + quiet)}",
    ]
    max_step = stop / STEPS_PER_STOP
    text = ENVIRONMENT.get_template("inverter_check.sp.j2").render(
        title=f"{CELL} input charge, crowbar energy and output capacitance at {millivolts} mV, {PROCESS} {TEMP} C",
        mos_lib=str(kit.mos_lib), section=f"mos_{PROCESS}", temp=TEMP, netlist=kit.subckt(CELL).strip(),
        vdd=number(vdd), stages=stages, held=held, cell=CELL, options=OPTIONS,
        rise=number(rise), rise_end=number(plan["rise_end"]), fall=number(fall), fall_end=number(plan["fall_end"]),
        step=number(max_step), stop=number(stop), max_step=number(max_step), measures=measures,
        frequency=number(AC_FREQUENCY), sentinel=SENTINEL)
    names = [line.split()[0] for line in measures] + ["c_out_high", "c_out_low"]
    return Deck(name=f"mep/inverter_{millivolts}mV", text=text, measures=names, vdd=vdd,
                final=[Check("level_high", "high"), Check("level_low", "low")],
                info={"millivolts": millivolts, "stop": stop})


# SWEEP

@dataclass(frozen=True)
class Point:
    millivolts: int
    stop: float               # s
    delay_rise: float         # s, input to stage 20
    delay_fall: float
    switching_rise: float     # J, one edge through the chain
    switching_fall: float
    leakage_low: float        # W, input low
    leakage_high: float

    @property
    def delay(self) -> float:
        return 0.5 * (self.delay_rise + self.delay_fall)

    @property
    def switching(self) -> float:
        return 0.5 * (self.switching_rise + self.switching_fall)

    @property
    def leakage(self) -> float:
        return 0.5 * (self.leakage_low + self.leakage_high)


def read_point(millivolts: int, stop: float, values: dict) -> Point:
    vdd = millivolts / 1000
    plan = edges(stop)
    low, high = -vdd * values["leak_low"], -vdd * values["leak_high"]

    # Leakage over a window: the state before the edge until the wave is half way along the chain,
    # then the state after it, because the stages change state one after another.
    def switching(charge: float, delay: float, before: float, after: float) -> float:
        change = 0.5 * (plan["ramp"] + delay)
        return -vdd * charge - (before * change + after * (plan["window"] - change))

    return Point(millivolts, stop, values["delay_rise"], values["delay_fall"],
                 switching(values["charge_rise"], values["delay_rise"], low, high),
                 switching(values["charge_fall"], values["delay_fall"], high, low), low, high)


@dataclass
class Sweep:
    points: list[Point]       # from the top supply down, every one working
    floor: int                # mV, the first supply where the chain failed
    reason: str


def sweep(simulate, top: int = TOP_MV, step: int = STEP_MV, log=print) -> Sweep:
    """Step the supply down until the chain fails; simulate(millivolts, stop) returns a sim Result."""
    def run(millivolts: int, stop: float):
        try:
            return simulate(millivolts, stop)
        except RunFailed as error:
            raise MepError(f"chain run at {millivolts} mV failed: {error}") from None

    seed = run(top, stop_time(SEED_DELAY))
    if not seed.measured:
        raise MepError(f"the chain failed at the top supply {top} mV with the seed stop time: {seed.reason}")
    delay_above = read_point(top, stop_time(SEED_DELAY), seed.values).delay

    points = []
    for millivolts in range(top, 0, -step):
        stop = stop_time(delay_above)
        result = run(millivolts, stop)
        if not result.measured:
            log(f"{millivolts} mV: the chain failed ({result.reason}); floor")
            if not points:
                raise MepError(f"the chain failed at the top supply {millivolts} mV: {result.reason}")
            return Sweep(points, millivolts, result.reason)
        point = read_point(millivolts, stop, result.values)
        points.append(point)
        delay_above = point.delay
        log(f"{millivolts} mV: T {point.delay * 1e9:.4g} ns, E_sw {point.switching * 1e15:.4g} fJ, "
            f"P_leak {point.leakage * 1e12:.4g} pW")
    raise MepError(f"the chain still switched at {step} mV, so the sweep found no floor")


# ENERGY AND CHOICE

def energy(point: Point, activity: float) -> float:
    return activity * point.switching + point.leakage * point.delay


@dataclass(frozen=True)
class Minimum:
    activity: float
    millivolts: int
    energy: float
    at_floor: bool            # E still falls at the lowest working supply


def minimum(points: list[Point], activity: float) -> Minimum:
    if not points:
        raise MepError("no working supply to take a minimum over")
    best = min(points, key=lambda point: energy(point, activity))
    lowest = min(points, key=lambda point: point.millivolts)
    return Minimum(activity, best.millivolts, energy(best, activity), best is lowest)


def round_up(millivolts: int, step: int = ROUND_MV) -> int:
    return -(-millivolts // step) * step


@dataclass(frozen=True)
class Choice:
    mep: Minimum
    near: int                 # mV
    mid: int
    mid_ratio: float          # E(V_mid, 0.1) over E at the MEP
    near_scale: float
    mid_scale: float


def choose(points: list[Point], top: int = TOP_MV) -> Choice:
    by_supply = {point.millivolts: point for point in points}
    if top not in by_supply:
        raise MepError(f"the sweep has no point at {top} mV to scale delays against")
    mep = minimum(points, CHOICE_ACTIVITY)
    near = round_up(mep.millivolts)
    mid = ratio = None
    for millivolts in range(near + ROUND_MV, top, ROUND_MV):
        if millivolts not in by_supply:
            raise MepError(f"the sweep has no point at {millivolts} mV")
        ratio = energy(by_supply[millivolts], CHOICE_ACTIVITY) / mep.energy
        if ratio >= MID_RATIO:
            mid = millivolts
            break
    if mid is None:
        raise MepError(f"no 50 mV step between {near} mV and {top} mV reaches {MID_RATIO:g} times the energy "
                       f"at the MEP, so V_mid cannot be chosen")
    nominal = by_supply[top].delay
    return Choice(mep, near, mid, ratio, by_supply[near].delay / nominal, by_supply[mid].delay / nominal)


# HAND CHECK

def rising_nodes(input_rises: bool, stages: int = STAGES) -> int:
    """Chain nodes charged from VDD on one input edge: every second stage output, the load's included."""
    nodes = range(1, stages + 2)
    return sum(1 for node in nodes if (node % 2 == 0) == input_rises)


@dataclass(frozen=True)
class Inverter:
    millivolts: int
    input_capacitance: float  # F, input charge over the swing, mean of both edges
    output_capacitance: float  # F, small-signal at 100 MHz, mean of output high and low
    crowbar_rise: float       # J, short-circuit energy of a rising output
    crowbar_fall: float

    @property
    def capacitance(self) -> float:
        return self.input_capacitance + self.output_capacitance


def read_inverter(millivolts: int, stop: float, values: dict) -> Inverter:
    vdd = millivolts / 1000
    window = edges(stop)["window"]
    capacitance_in = (values["charge_in_rise"] - values["charge_in_fall"]) / (2 * vdd)
    capacitance_out = 0.5 * (values["c_out_high"] + values["c_out_low"])
    crowbar_rise = vdd * (values["crowbar_rise"] - values["leak_sunk"] * window)
    crowbar_fall = vdd * (values["crowbar_fall"] - values["leak_supplied"] * window)
    return Inverter(millivolts, capacitance_in, capacitance_out, crowbar_rise, crowbar_fall)


def hand_energy(inverter: Inverter, input_rises: bool, stages: int = STAGES) -> float:
    """Rising nodes times C V^2, plus the crowbar energy of every stage on its own output edge."""
    vdd = inverter.millivolts / 1000
    rising = rising_nodes(input_rises, stages)
    falling = stages + 1 - rising
    crowbar = rising * inverter.crowbar_rise + falling * inverter.crowbar_fall
    return rising * inverter.capacitance * vdd * vdd + crowbar


def agrees(measured: float, expected: float, share: float = HAND_SHARE) -> bool:
    return abs(measured - expected) <= share * abs(expected)


def hand_rows(point: Point, inverter: Inverter) -> list[tuple[str, float, float, bool]]:
    if point.millivolts != inverter.millivolts:
        raise MepError(f"hand check compares a chain at {point.millivolts} mV with an inverter at "
                       f"{inverter.millivolts} mV")
    rows = []
    for edge, rises, measured in (("rise", True, point.switching_rise), ("fall", False, point.switching_fall)):
        expected = hand_energy(inverter, rises)
        rows.append((edge, measured, expected, agrees(measured, expected)))
    return rows


# OUTPUT FILES

def fj(value: float) -> str:
    return f"{value * 1e15:.4g}"


def plain(value: float, digits: int) -> str:
    """A value to so many significant digits, written without an exponent."""
    return format(Decimal(f"{value:.{digits}g}").normalize(), "f")


def volts(millivolts: int) -> str:
    return f"{millivolts / 1000:.2f} V"


def generated_line(extra: str = "") -> str:
    return f"Generated by `{COMMAND}` (`make mep`) from the project's own ngspice runs{extra}; do not edit."


def corners_text(choice: Choice) -> str:
    lines = [f"# Generated by {COMMAND} (make mep) from its ngspice runs of the {STAGES}-stage {CELL} chain.",
             "# Do not edit: reports/mep.md gives the sweep and the rule that chose these supplies.",
             ""]
    for role, millivolts, scale in (("V_near", choice.near, choice.near_scale), ("V_mid", choice.mid, choice.mid_scale)):
        lines += ["[[corner]]",
                  f'name = "{corner_name(PROCESS, millivolts, TEMP)}"',
                  f"scale = {scale:.5g}",
                  f'supply = "{role}"',
                  f"mep_mv = {choice.mep.millivolts}",
                  ""]
    return "\n".join(lines)


def minimum_note(minimum_: Minimum, floor: int) -> str:
    if minimum_.at_floor:
        return f"at the floor: E still falls at the lowest working supply, {floor} mV fails"
    return "minimum"


def report_text(result: Sweep, choice: Choice, inverter: Inverter, figure: str = "mep.png") -> str:
    points = result.points
    minima = [minimum(points, activity) for activity in ACTIVITIES]
    top = points[0]
    near_name = corner_name(PROCESS, choice.near, TEMP)
    mid_name = corner_name(PROCESS, choice.mid, TEMP)
    out = [
        "# Minimal energy point of the inverter chain",
        "",
        generated_line(", as are `reports/mep.png` and `corners.toml`"),
        "",
        "The library's low-voltage corners are chosen as section II of *5nm FinFET Standard Cell Library "
        "Optimization and Circuit Synthesis in Near- and Super-Threshold Voltage Regimes* chooses its two "
        f"supplies, from the energy per operation of a {STAGES}-stage inverter chain against supply and activity. "
        f"We keep V_near = {volts(choice.near)} ({near_name}) and V_mid = {volts(choice.mid)} ({mid_name}).",
        "",
        "## Chosen supplies",
        "",
        "| supply | corner | delay scale k | rule |",
        "|---|---|---|---|",
        f"| V_near | {near_name} | {choice.near_scale:.5g} | MEP(0.1) = {choice.mep.millivolts} mV, rounded up to "
        f"a {ROUND_MV} mV step |",
        f"| V_mid | {mid_name} | {choice.mid_scale:.5g} | lowest {ROUND_MV} mV step above V_near where E(V, 0.1) "
        f"is at least {MID_RATIO:g} times E at the MEP, below {volts(TOP_MV)} (ratio {choice.mid_ratio:.3g}) |",
        "",
        f"The delay scale k is the chain delay at the corner over that at {volts(TOP_MV)}, which is the ratio of "
        "the stage delays. Both corners are written to `corners.toml`.",
        "",
        "## Sweep design",
        "",
        f"- The deck holds {STAGES} `{CELL}` in series from the kit netlist, the last loaded by one more, with "
        f"the {PROCESS} models of `cornerMOSlv.lib` at {TEMP} C and the kit's `.spiceinit` beside it. "
        "The input is a straight ramp from an ideal source.",
        f"- Supplies run from {volts(TOP_MV)} down in {STEP_MV} mV steps, held as integer millivolts.",
        "- T is the delay from the input to stage 20 at the kit Liberty's 50 % thresholds, the mean of the "
        "rising and the falling input edge.",
        "- E_sw is the supply energy of one edge through the chain over a window of 0.35 times the stop time, "
        "less leakage over the window, as the mean of both edges. Leakage is taken at the state before the edge "
        "until the wave is half way along the chain and at the state after it from then on.",
        "- P_leak is the supply power in the quiet window that ends each half of the transient, the mean of "
        "the input held low and held high.",
        f"- The stop time is {STOP_OVER_DELAY} times T at the supply above, to three significant digits. "
        f"{volts(TOP_MV)} is run first with a {SEED_DELAY * 1e9:g} ns seed delay, and its row comes from a second "
        "run with ten times the delay of the first. The input ramp is 1/200 of the stop time and the "
        f"maximum step 1/{STEPS_PER_STOP}. The rising edge starts at 0.05 and the falling edge at 0.55 of "
        "the stop time.",
        "- The chain fails at a supply when stage 20 is not within 10 % of its rail before the first edge or "
        "at the end of either half. The sweep stops at the first failing supply, the functional floor. "
        "A run that ngspice cannot finish is an error naming the supply.",
        "- E(V, a) = a E_sw(V) + P_leak(V) T(V). MEP(a) is the supply of least E. Where that is the lowest "
        "working supply, E still falls at the floor and MEP(a) is reported as lying there.",
        "",
        f"The functional floor is {result.floor} mV ({result.reason}). The lowest working supply is "
        f"{points[-1].millivolts} mV.",
        "",
        "## Minimal energy point per activity",
        "",
        "| activity | MEP (mV) | E at the MEP (fJ) | note |",
        "|---|---|---|---|",
    ]
    for item in minima:
        out.append(f"| {item.activity:g} | {item.millivolts} | {fj(item.energy)} | {minimum_note(item, result.floor)} |")
    out += [
        "",
        f"## Hand check at {volts(top.millivolts)}",
        "",
        f"One `{CELL}` driven by another and loaded by a third gives its own capacitance. The input "
        "capacitance is the charge into its input over a swing divided by the supply, the mean of both edges. "
        "The output capacitance is small-signal, at 100 MHz with the output held high and low by a source, "
        "as the mean of the two states. The short-circuit (crowbar) energy of an output edge is the supply "
        "times the forward charge through the device that turns off, the p-channel on a falling output and "
        "the n-channel on a rising one, less leakage. Every stage of the chain adds the crowbar energy of its "
        "own output edge. The charge that the gate-drain coupling draws on a rising output and returns on a "
        "falling one is left out, because the rising and the falling stages of one edge nearly cancel it. "
        f"The chain's E_sw of each edge must lie within {HAND_SHARE:.0%} of the hand figure.",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| input capacitance | {inverter.input_capacitance * 1e15:.4g} fF |",
        f"| output capacitance | {inverter.output_capacitance * 1e15:.4g} fF |",
        f"| crowbar energy, rising output | {fj(inverter.crowbar_rise)} fJ |",
        f"| crowbar energy, falling output | {fj(inverter.crowbar_fall)} fJ |",
        "",
        "| input edge | rising nodes | hand figure (fJ) | E_sw of the chain (fJ) | difference | verdict |",
        "|---|---|---|---|---|---|",
    ]
    for edge, measured, expected, good in hand_rows(top, inverter):
        nodes = rising_nodes(edge == "rise")
        out.append(f"| {edge} | {nodes} | {fj(expected)} | {fj(measured)} | "
                   f"{(measured - expected) / expected:+.1%} | {'pass' if good else 'FAIL'} |")
    out += [
        "",
        "## Energy against supply",
        "",
        f"![Energy per operation against supply, one curve per activity, each MEP marked]({figure})",
        "",
        "A filled dot marks each MEP and an open one an MEP at the floor.",
        "",
        "## Sweep",
        "",
        "E(V, a) in fJ per activity a. The stop time is the one the deck used.",
        "",
        "| supply (mV) | stop (ns) | T (ns) | E_sw (fJ) | P_leak (pW) | "
        + " | ".join(f"a={activity:g}" for activity in ACTIVITIES) + " |",
        "|" + "---|" * (5 + len(ACTIVITIES)),
    ]
    for point in points:
        cells = [str(point.millivolts), plain(point.stop * 1e9, 3), plain(point.delay * 1e9, 5), fj(point.switching),
                 f"{point.leakage * 1e12:.4g}"] + [fj(energy(point, activity)) for activity in ACTIVITIES]
        out.append("| " + " | ".join(cells) + " |")
    out += [
        "",
        "## CI sample",
        "",
        f"`{CHECK_COMMAND}` (`make check-mep`) runs the chain afresh at MEP(0.1) and {STEP_MV} mV either side, "
        "with the stop times above, and fails unless E(V, 0.1) is least at MEP(0.1) and each value is within "
        f"{SAMPLE_SHARE:.0%} of this table. It repeats the hand check with fresh runs.",
        "",
    ]
    return "\n".join(out)


def plot(result: Sweep, path: Path) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    points = result.points
    supply = [point.millivolts / 1000 for point in points]
    figure, axes = plt.subplots(figsize=(7.5, 5))
    for activity in ACTIVITIES:
        line, = axes.plot(supply, [energy(point, activity) * 1e15 for point in points], label=f"a = {activity:g}")
        item = minimum(points, activity)
        axes.plot([item.millivolts / 1000], [item.energy * 1e15], "o", color=line.get_color(),
                  markerfacecolor="white" if item.at_floor else line.get_color())
    axes.axvline(result.floor / 1000, color="grey", linestyle=":", label=f"floor {result.floor} mV")
    axes.set_yscale("log")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("energy per operation E(V, a) (fJ)")
    axes.set_title(f"{STAGES}-stage {CELL} chain, {PROCESS}, {TEMP} C")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, f"Generated by {COMMAND} (make mep) from the project's own ngspice runs; do not edit.",
                fontsize=7, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(figure)


# REPORT READING FOR THE CI SAMPLE

def read_report(path: Path) -> tuple[int, dict]:
    """MEP(0.1) and, per supply, the stop time and E(V, 0.1) that the report gives."""
    if not path.is_file():
        raise MepError(f"{path} not found (make mep writes it)")
    mep, rows, header = None, {}, None
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")] if line.startswith("|") else None
        if cells is None:
            header = None
            continue
        if cells[0] in ("activity", "supply (mV)"):
            header = cells
            continue
        if header is None or set(cells[0]) <= set("-"):
            continue
        try:
            if header[0] == "activity" and float(cells[0]) == CHOICE_ACTIVITY:
                mep = int(cells[1])
            elif header[0] == "supply (mV)":
                row = dict(zip(header, cells))
                rows[int(cells[0])] = {"stop": float(Decimal(row["stop (ns)"]).scaleb(-9)),
                                       "energy": float(row[f"a={CHOICE_ACTIVITY:g}"]) * 1e-15}
        except (ValueError, KeyError, IndexError, InvalidOperation):
            raise MepError(f"{path}:{number_}: row cannot be read: {line.strip()[:80]}") from None
    if mep is None:
        raise MepError(f"{path}: no MEP row for activity {CHOICE_ACTIVITY:g}")
    if not rows:
        raise MepError(f"{path}: no sweep table")
    return mep, rows


def sample_items(mep: int, reported: dict, fresh: dict) -> list[tuple[bool, str]]:
    """Fresh E(V, 0.1) against the report, and the least of the three at MEP(0.1)."""
    items = []
    for millivolts in sorted(fresh):
        good = agrees(fresh[millivolts], reported[millivolts], SAMPLE_SHARE)
        items.append((good, f"E({millivolts} mV, 0.1) fresh {fj(fresh[millivolts])} fJ, report "
                            f"{fj(reported[millivolts])} fJ, within {SAMPLE_SHARE:.0%}"))
    below, above = fresh.get(mep - STEP_MV), fresh.get(mep + STEP_MV)
    least = below is not None and above is not None and fresh[mep] < below and fresh[mep] < above
    items.append((least, f"MEP(0.1) lies at {mep} mV, between {mep - STEP_MV} and {mep + STEP_MV} mV"))
    return items


# COMMANDS

def run_study(build: Path, jobs: int, root: Path = ROOT, log=print) -> Choice:
    kit = open_kit()
    runner = Runner(kit, build, jobs)
    inverter_run = inverter_deck(kit)
    inverter_result = runner.run(inverter_run)
    if not inverter_result.measured:
        raise MepError(f"the inverter deck did not switch ({inverter_result.reason})")
    inverter = read_inverter(TOP_MV, inverter_run.info["stop"], inverter_result.values)

    result = sweep(lambda millivolts, stop: runner.run(chain_deck(kit, millivolts, stop)), log=log)
    choice = choose(result.points)
    reports = root / "reports"
    reports.mkdir(exist_ok=True)
    (root / "corners.toml").write_text(corners_text(choice))
    (reports / "mep.md").write_text(report_text(result, choice, inverter))
    plot(result, reports / "mep.png")
    for item in (minimum(result.points, activity) for activity in ACTIVITIES):
        log(f"MEP({item.activity:g}) = {item.millivolts} mV{' (at the floor)' if item.at_floor else ''}")
    log(f"V_near {choice.near} mV, V_mid {choice.mid} mV, floor {result.floor} mV; "
        f"{runner.simulated} simulated, {runner.cached} cached")
    return choice


def run_check(build: Path, jobs: int, root: Path = ROOT) -> int:
    mep, rows = read_report(root / "reports" / "mep.md")
    supplies = [mep + STEP_MV, mep, mep - STEP_MV]
    missing = [millivolts for millivolts in supplies if millivolts not in rows]
    if missing:
        raise MepError(f"reports/mep.md has no working supply at {missing} mV beside MEP(0.1) = {mep} mV")
    kit = open_kit()
    runner = Runner(kit, build, jobs)
    decks = [chain_deck(kit, millivolts, rows[millivolts]["stop"]) for millivolts in supplies]
    if TOP_MV not in rows:
        raise MepError(f"reports/mep.md has no row at {TOP_MV} mV for the hand check")
    decks += [chain_deck(kit, TOP_MV, rows[TOP_MV]["stop"]), inverter_deck(kit)]
    try:
        results = runner.map(decks)
    except RunFailed as error:
        raise MepError(f"CI sample run failed: {error}") from None
    items = []
    fresh = {}
    for deck, result in zip(decks[:3], results[:3]):
        if result.measured:
            fresh[deck.info["millivolts"]] = energy(read_point(deck.info["millivolts"], deck.info["stop"],
                                                               result.values), CHOICE_ACTIVITY)
        else:
            items.append((False, f"chain at {deck.info['millivolts']} mV failed: {result.reason}"))
    items += sample_items(mep, {millivolts: rows[millivolts]["energy"] for millivolts in fresh}, fresh)
    chain, inverter = results[3], results[4]
    if chain.measured and inverter.measured:
        point = read_point(TOP_MV, decks[3].info["stop"], chain.values)
        for edge, measured, expected, good in hand_rows(point, read_inverter(TOP_MV, decks[4].info["stop"],
                                                                               inverter.values)):
            items.append((good, f"hand check, {edge} input at {TOP_MV} mV: E_sw {fj(measured)} fJ against "
                                f"{fj(expected)} fJ, within {HAND_SHARE:.0%}"))
    else:
        items.append((False, f"hand check runs did not switch: {chain.reason or inverter.reason}"))
    for good, text in items:
        print(f"{'pass' if good else 'FAIL'} {text}")
    passed = sum(1 for good, _ in items if good)
    print(f"{passed} passed, {len(items) - passed} failed")
    return 0 if passed == len(items) else 1


def command(check: bool, build: Path, jobs: int) -> int:
    start, before = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if check:
            status = run_check(build / "checks", jobs)
        else:
            run_study(build, jobs)
            status = 0
    except (MepError, KitError, RunFailed) as error:
        print(f"spcorner: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU in ngspice")
    return status


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="spcorner.mep")
    parser.add_argument("--check", action="store_true", help="the CI sample instead of the sweep")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--build", type=Path, default=Path("build"))
    args = parser.parse_args(argv)
    return command(args.check, args.build, args.jobs)


if __name__ == "__main__":
    raise SystemExit(main())
