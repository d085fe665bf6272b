from dataclasses import dataclass

from .clockgate import ClockGate
from .constraints import (GLITCH_SHARE, HISTORIES, KEEP_UNITS, PUSH_OUT, UNTIMED, CheckGroup, LeastPulses, Table,
                          Trial, committed_checks, settles, toggled_copies)
from .grid import CharError
from .latch import Latch
from .testbench import render

# FAILURE CRITERIA
LOST_SHARE = 0.10       # share of the settled-enable GCLK pulse width a trial may lose

LATCH_RULES = (
    "Latch setup and recovery: a trial passes when the output keeps the new value after the closing edge and "
    "its delay from the constrained edge is at most 1.10 times its value while the latch is transparent.",
    "Latch hold and removal: a trial passes when the output keeps the old value after the closing edge and "
    f"never moves more than 10 % of the swing over the keep window, {KEEP_UNITS:g} time units ({KEEP_UNITS:g} ns "
    "times the corner's delay scale) after the later edge ends with the related pin held.",
    HISTORIES,
)
GATE_RULES = (
    "Clock gate setup and hold against CLK rising: where the enable lets the CLK rise through (a rising enable "
    "at setup, a falling enable at hold), GCLK must pulse to its high rail with CLK-to-GCLK at most 1.10 times "
    "and a width at least 0.90 times their settled-enable values; where it blocks the rise (a falling enable at "
    "setup, a rising enable at hold), GCLK must stay low and never move more than 10 % of the swing over the "
    f"keep window, {KEEP_UNITS:g} time units ({KEEP_UNITS:g} ns times the corner's delay scale) after the later "
    "edge ends with CLK held high.",
)
COMMON_RULES = (
    "Minimum pulse width: a pulse is tried in every state in which it leaves a new stored value, and where it "
    "never does, in every state in which the output follows it. The output must reach its new rail with a "
    "delay at most 1.10 times that of a wide pulse and, once set, never move back more than 10 % of the swing.",
    "Each check is the passing end of a bisection on the separation (or width) between input threshold "
    "crossings, resolved to max(0.4 ps, 0.8 % of the value). A separation passes when every trial of the "
    "table passes. The output carries the smallest table load.",
)
CRITERIA = {"latch": LATCH_RULES + COMMON_RULES, "clock_gate": GATE_RULES + COMMON_RULES}


@dataclass(frozen=True)
class LevelTrial(Trial):
    """A trial of a latch or clock gate.

    rule "pulse" asks the output to pulse away from its expected end level and back. timed names the
    edge a delay is counted from: constrained, related, first or second (of a pulse).
    """
    timed: str = "related"
    settles: bool = False       # once set by the first edge of a pulse, the output must not move back
    width: bool = False         # the related pin falls back after a fixed time, and the pulse width is judged


def need(values: dict, name: str) -> float:
    value = values.get(name)
    if value is None:
        raise CharError(f"trial lacks {name}")
    return value


def verdict(trial: LevelTrial, values: dict, outputs: dict, vdd: float, reference: dict | None = None) -> bool:
    """Pass or fail of one trial; outputs maps each output to its level at the end of a passing trial.

    reference holds the delays (and widths) of the same trial at a relaxed separation or a wide pulse.
    """
    for out, level in outputs.items():
        name = out.lower()
        if trial.rule == "keep":
            high, low = need(values, f"high_{name}"), need(values, f"low_{name}")
            if (low < (1 - GLITCH_SHARE) * vdd) if level else (high > GLITCH_SHARE * vdd):
                return False
            continue
        if trial.rule == "settle":
            if not settles(values, out, level, vdd):
                return False
            continue
        if trial.rule == "capture":
            final = need(values, f"final_{name}")
            if (final < (1 - GLITCH_SHARE) * vdd) if level else (final > GLITCH_SHARE * vdd):
                return False
            if trial.settles:
                # movement toward the old level, counted up to its rail, so that coupling beyond the rail is
                # not taken for an output that moves back
                end, back = (min(max(need(values, f"{prefix}_{name}"), 0.0), vdd) for prefix in ("end", "back"))
                if (end - back if level else back - end) > GLITCH_SHARE * vdd:
                    return False
        elif trial.rule == "pulse":
            peak = need(values, f"peak_{name}")
            if (peak > GLITCH_SHARE * vdd) if level else (peak < (1 - GLITCH_SHARE) * vdd):
                return False
            if trial.width:
                width = values.get(f"width_{name}")
                if width is None or width < (1 - LOST_SHARE) * reference[f"width_{name}"]:
                    return False
        else:
            raise ValueError(f"unknown rule {trial.rule!r}")
        delay = values.get(f"delay_{name}")
        if delay is None or delay > PUSH_OUT * reference[f"delay_{name}"]:
            return False
    return True


# TRIALS

def pulse_trials(model, pin: str, rising: bool) -> list[LevelTrial]:
    """A pulse of pin in every state where it leaves a new stored value, else where the output follows it."""
    stored, followed = [], []
    for levels, q in model.states():
        if levels[pin] != (0 if rising else 1):
            continue
        first = model.step(levels, q, pin)
        second = first and model.step(*first, pin)
        if second is None:
            continue
        before, during, after = (model.output_levels(state) for state in (q, first[1], second[1]))
        start = tuple(sorted(levels.items()))
        if during != before and after == during:
            stored.append(LevelTrial(start, q, pin, None, False, second[1], "capture", timed="first", settles=True))
        elif during == before and after != before:
            stored.append(LevelTrial(start, q, pin, None, False, second[1], "capture", timed_second=True,
                                     timed="second"))
        elif during != before and after == before and second[1] == q:
            followed.append(LevelTrial(start, q, pin, None, False, q, "pulse", timed="first"))
    return stored or followed


def latch_plan(model: Latch, arc: dict, table: str) -> list[LevelTrial]:
    """Trials of a latch check: against the closing edge, from an open latch."""
    pin, related, timing_type = arc["pin"], arc.get("related_pin", arc["pin"]), arc["timing_type"]
    rising = table.startswith("rise")
    if timing_type == "min_pulse_width":
        trials = pulse_trials(model, pin, rising)
    else:
        kind, _, edge = timing_type.partition("_")
        opened = 1 if model.opens_on_rise() else 0
        if related != model.clock or edge != ("falling" if opened else "rising") or \
                kind not in ("setup", "hold", "recovery", "removal"):
            raise CharError(f"{pin} {timing_type} against {related}: a latch is checked against the closing "
                            f"edge of {model.clock}")
        trials = []
        for levels, q in model.states():
            if levels[pin] != (0 if rising else 1) or levels[model.clock] != opened:
                continue
            moved = model.step(levels, q, pin)
            if moved is None or moved[1] == q or model.forced(moved[0]) is not None:
                continue
            start = tuple(sorted(levels.items()))
            if kind in ("setup", "recovery"):
                trials.append(LevelTrial(start, q, pin, related, False, moved[1], "capture", timed="constrained"))
            else:
                trials.append(LevelTrial(start, q, pin, related, True, q, "keep"))
        if kind in ("recovery", "removal"):
            trials += toggled_copies(trials)
    if not trials:
        raise CharError(f"{pin} {timing_type} {table} against {related}: no state shows the check")
    return trials


def gate_plan(model: ClockGate, arc: dict, table: str) -> list[LevelTrial]:
    """Trials of a clock-gate check. What GCLK must do on the CLK rise follows from the statetable."""
    pin, related, timing_type = arc["pin"], arc.get("related_pin", arc["pin"]), arc["timing_type"]
    rising = table.startswith("rise")
    clock = model.clock
    if timing_type == "min_pulse_width":
        trials = pulse_trials(model, pin, rising)
    else:
        if related != clock or timing_type not in ("setup_rising", "hold_rising"):
            raise CharError(f"{pin} {timing_type} against {related}: a clock gate is checked against {clock} rising")
        setup = timing_type == "setup_rising"
        trials = []
        for levels, q in model.states():
            if levels[pin] != (0 if rising else 1) or levels[clock] != 0:
                continue
            early = model.step(*model.step(levels, q, pin), clock)
            late = model.step(*model.step(levels, q, clock), pin)
            if model.output_levels(early[1]) == model.output_levels(late[1]):
                continue
            reached = early if setup else late
            start = tuple(sorted(levels.items()))
            if any(reached[1].outputs):
                ended = model.step(*reached, clock)
                trials.append(LevelTrial(start, q, pin, related, not setup, ended[1], "pulse", width=True))
            else:
                trials.append(LevelTrial(start, q, pin, related, not setup, q, "keep"))
    if not trials:
        raise CharError(f"{pin} {timing_type} {table} against {related}: no state shows the check")
    return trials


# CHECK GROUPS

class LevelCheckGroup(CheckGroup):
    """Checks of a latch or a clock gate; the trials say which edge is timed and what the output must do."""

    def build(self, trial: LevelTrial, slews, separation_ns: float, tag: str):
        setup = self.setup
        sequence, measures, prime = self.primed(trial)
        begin = sequence.time
        timeline = sequence.timeline
        con_start, rel_start, end = self.place(sequence, trial, slews, separation_ns)
        con_ramp, rel_ramp = self.ramps(slews)
        level = trial.start[trial.pin]

        if self.pulse:
            second = begin + self.crossing(level, con_ramp) + separation_ns * 1e-9
            edges = {"first": (trial.pin, level == 0, begin), "second": (trial.pin, level == 1, begin)}
        else:
            rel_level = trial.start[trial.related]
            if trial.width:
                back = rel_start + rel_ramp + self.capture_window()
                timeline.ramp(trial.related, back, rel_ramp, rel_level)
                end = max(end, back + rel_ramp)
            edges = {"constrained": (trial.pin, level == 0, con_start),
                     "related": (trial.related, rel_level == 0, rel_start)}

        stop = end + (self.keep_window() if trial.rule in UNTIMED else self.capture_window())
        for out, out_level in self.model.output_levels(trial.expect).items():
            node, name = self.node(out), out.lower()
            if trial.rule == "keep":
                measures.add(f"high_{name} MAX v({node}) FROM={begin:.9g} TO={stop:.9g}")
                measures.add(f"low_{name} MIN v({node}) FROM={begin:.9g} TO={stop:.9g}")
                continue
            if trial.rule == "settle":
                self.settle_measures(measures, out, node, out_level, begin, stop)
                continue
            pin, pin_rising, start = edges[trial.timed]
            toward = out_level if trial.rule == "capture" else 1 - out_level
            measures.delay(f"delay_{name}", pin, pin_rising, node, toward == 1, start)
            if trial.rule == "capture":
                measures.find(f"final_{name}", node, stop)
            else:
                extreme = "MAX" if toward else "MIN"
                measures.add(f"peak_{name} {extreme} v({node}) FROM={begin:.9g} TO={stop:.9g}")
            if trial.settles:
                extreme = "MIN" if out_level else "MAX"
                measures.find(f"end_{name}", node, second)
                measures.add(f"back_{name} {extreme} v({node}) FROM={second:.9g} TO={stop:.9g}")
            if trial.width:
                away, back_edge = ("RISE", "FALL") if toward else ("FALL", "RISE")
                measures.add(f"width_{name} TRIG v({node}) VAL={setup.output_level(toward == 1):.6g} "
                             f"TD={start:.9g} {away}=1 TARG v({node}) VAL={setup.output_level(toward != 1):.6g} "
                             f"TD={start:.9g} {back_edge}=1")
        where = "_".join(f"{slew:.6g}" for slew in slews if slew is not None)
        name = f"{self.name}/{tag}_{where}_{separation_ns:+.6f}"
        return render(setup, sequence, name=name, title=f"{self.cell} {self.name} {tag} at {separation_ns:.6g} ns",
                      instances=self.instances(), measures=measures, stop=stop + setup.unit / 4, prime=prime,
                      info={"separation": separation_ns, "expect": self.model.output_levels(trial.expect)})

    def reference_slews(self, trial: LevelTrial, slews) -> tuple:
        """A trial timed from its constrained edge (a latch's data passing through) keeps that edge's slew."""
        if self.pulse or trial.timed != "related":
            return slews
        return self.index[0][0], slews[1]

    # CRITERIA
    def judge(self, trial: LevelTrial, values: dict, reference: dict | None) -> bool:
        return verdict(trial, values, self.model.output_levels(trial.expect), self.setup.corner.vdd, reference)

    def reference_values(self, trial: LevelTrial, values: dict) -> dict:
        """What a trial at a relaxed separation or a wide pulse gives the others to be judged against."""
        names = [f"{prefix}_{out}".lower() for out in self.model.outputs
                 for prefix in (("delay", "width") if trial.width else ("delay",))]
        return {name: values.get(name) for name in names}


CHECK_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "setup_falling",
               "hold_falling", "recovery_falling", "removal_falling", "min_pulse_width")


def groups(setup, model, committed=None) -> list[LevelCheckGroup]:
    """One group per constrained pin and check type that the description lists."""
    plan = gate_plan if isinstance(model, ClockGate) else latch_plan
    tables = committed_checks(committed, setup.name)
    found = {}
    for arc in setup.cell.get("arc", []):
        if arc.get("timing_type") not in CHECK_TYPES:
            continue
        kind = "pulse" if arc["timing_type"] == "min_pulse_width" else arc["timing_type"].split("_")[0]
        name = f"{kind}_{arc['pin']}"
        for table in arc["tables"]:
            found.setdefault(name, []).append(Table(arc, table, plan(model, arc, table)))
    made = {name: LevelCheckGroup(setup, model, name, found[name], tables) for name in found}
    LeastPulses.attach(made)
    return list(made.values())
