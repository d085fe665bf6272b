import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .char import ROOT, make_setup
from .corners import CornerError
from .deck import ENVIRONMENT, OPTIONS, number
from .grid import CharError
from .kit import KitError
from .sim import SENTINEL, Check, Deck, RunFailed, Runner

CELL = "sg13g2_dfrbp_2"
CORNER = "tt_1p20V_25C"
# times in ns at a delay scale of 1; at a corner every one is multiplied by its scale
PERIOD_NS = 10.0
SLEW_NS = 0.1
LOADS_PF = {"Q": 0.02, "Q_N": 0.05}
DATA_CYCLES = 4             # one D period is four clock cycles, so D moves every second cycle
DATA_PERIODS = 6            # D periods inside the measured window
RELEASE_NS = 2.0
SHARE = 0.10
FLOOR_J = 1e-15             # per clock period
STA_DIR = ROOT / "sta"
REPORT_FIELDS = ("internal", "switching", "leakage", "total")
TOTAL_RE = re.compile(r"^\s*Total\s+(.*)$")


class PowerCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stimulus:
    name: str
    toggling: bool

    @property
    def activity(self) -> float:
        return 2.0 / DATA_CYCLES if self.toggling else 0.0

    @property
    def duty(self) -> float:
        return 0.5 if self.toggling else 0.0


STIMULI = (Stimulus("D toggling", True), Stimulus("D held low", False))


# TIMING OF THE STIMULUS
# The clock starts rising at one period, D moves a quarter period after a clock rise (CLK high),
# and the window starts and ends a quarter period before a clock rise, where the cell is quiet.
def clock_start(scale: float = 1.0) -> float:
    return PERIOD_NS * scale


def data_start(scale: float = 1.0) -> float:
    return clock_start(scale) + PERIOD_NS * scale / 4


def window(scale: float = 1.0) -> tuple[float, float]:
    period = PERIOD_NS * scale
    start = clock_start(scale) + DATA_CYCLES * period - period / 4
    return start, start + DATA_PERIODS * DATA_CYCLES * period


def q_level(stimulus: Stimulus, time_ns: float, scale: float = 1.0) -> int:
    """Q as the stimulus sets it, away from the edges: 1 from the second clock rise of each D period."""
    if not stimulus.toggling:
        return 0
    period = PERIOD_NS * scale
    since = time_ns - clock_start(scale) - period
    return int(since > 0 and since % (DATA_CYCLES * period) < DATA_CYCLES * period / 2)


def q_rises(stimulus: Stimulus) -> int:
    return DATA_PERIODS if stimulus.toggling else 0


# COMPARISON
def bound(spice_watts: float, scale: float = 1.0) -> float:
    return max(SHARE * abs(spice_watts), FLOOR_J / (PERIOD_NS * scale * 1e-9))


def within(sta_watts: float, spice_watts: float, scale: float = 1.0) -> bool:
    return abs(sta_watts - spice_watts) <= bound(spice_watts, scale)


# OPENSTA
def parse_report(text: str) -> dict:
    """Internal, switching, leakage and total power (W) from the Total line of report_power."""
    lines = [match.group(1) for match in map(TOTAL_RE.match, text.splitlines()) if match]
    if not lines:
        raise PowerCheckError("report_power printed no Total line")
    if len(lines) > 1:
        raise PowerCheckError(f"report_power printed {len(lines)} Total lines")
    fields = lines[0].split()
    try:
        values = [float(field) for field in fields[:len(REPORT_FIELDS)]]
    except ValueError:
        values = []
    if len(values) != len(REPORT_FIELDS) or not all(math.isfinite(value) and value >= 0 for value in values):
        raise PowerCheckError(f"report_power Total line is garbled: 'Total {lines[0].strip()}'")
    power = dict(zip(REPORT_FIELDS, values))
    parts = power["internal"] + power["switching"] + power["leakage"]
    if abs(parts - power["total"]) > 1e-4 * power["total"] + 1e-15:
        raise PowerCheckError(f"report_power Total line is garbled: its parts add up to {parts:.6e} W, "
                              f"not {power['total']:.6e} W")
    return power


def sta_script(liberty: Path, stimulus: Stimulus, scale: float = 1.0) -> str:
    settings = {"liberty": liberty.resolve(), "netlist": (STA_DIR / "one_flop.v").resolve(),
                "period": f"{PERIOD_NS * scale:.9g}", "slew": f"{SLEW_NS * scale:.9g}",
                "load_q": LOADS_PF["Q"], "load_qn": LOADS_PF["Q_N"],
                "d_activity": stimulus.activity, "d_duty": stimulus.duty}
    lines = [f"set {name} {{{value}}}" for name, value in settings.items()]
    return "\n".join(lines + [f"source {{{(STA_DIR / 'power.tcl').resolve()}}}", ""])


def sta_power(liberty: Path, stimulus: Stimulus, scale: float = 1.0) -> dict:
    if shutil.which("sta") is None:
        raise PowerCheckError("sta is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "power.tcl"
        script.write_text(sta_script(liberty, stimulus, scale))
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    problems = [line.strip() for line in output.splitlines() if re.match(r"^\s*(Error|Warning)", line)]
    if done.returncode != 0 or problems:
        raise PowerCheckError(f"sta exited with {done.returncode}: " + (" | ".join(problems[:3]) or output.strip()[-300:]))
    return parse_report(output)


# NGSPICE
def spice_deck(setup, stimulus: Stimulus) -> Deck:
    vdd = setup.corner.vdd
    scale = setup.corner.scale
    period = PERIOD_NS * scale
    ramp = setup.ramp(SLEW_NS * scale) * 1e9
    start, stop = window(scale)
    measures = [f"charge INTEG i(vvdd) FROM={start}n TO={stop}n"]
    prime, final = [], []
    for pin, positive in (("Q", True), ("Q_N", False)):
        level = lambda time: q_level(stimulus, time, scale) if positive else 1 - q_level(stimulus, time, scale)
        name = f"{pin.lower()}_start"
        measures.append(f"{name} FIND v({pin.lower()}) AT={start}n")
        prime.append(Check(name, "high" if level(start) else "low"))
        # a high and a low stretch near the start, a high one near the end, and the end itself
        for count, time in enumerate((start + 2.75 * period, start + 4.75 * period, stop - 1.25 * period, stop)):
            name = f"{pin.lower()}_at{count}"
            measures.append(f"{name} FIND v({pin.lower()}) AT={time}n")
            final.append(Check(name, "high" if level(time) else "low"))
    data = None
    if stimulus.toggling:
        data_period = DATA_CYCLES * period
        data = {"delay": f"{number(data_start(scale))}n", "width": f"{number(data_period / 2 - ramp)}n",
                "period": f"{number(data_period)}n"}
    text = ENVIRONMENT.get_template("power_check.sp.j2").render(
        title=f"{CELL} one-flop power, {stimulus.name}, clock period {number(period)} ns",
        mos_lib=str(setup.kit.mos_lib), section=setup.corner.mos_lib, temp=number(setup.corner.temp),
        netlist=setup.netlist.strip(), vdd=number(vdd), cell=CELL,
        nodes=[port.lower() for port in setup.ports],
        loads=[{"name": f"c{pin.lower()}", "node": pin.lower(), "farads": f"{number(farads)}p"}
               for pin, farads in LOADS_PF.items()],
        release=f"{number(RELEASE_NS * scale)}n", release_end=f"{number(RELEASE_NS * scale + ramp)}n",
        ramp=f"{number(ramp)}n",
        clock={"delay": f"{number(clock_start(scale))}n", "width": f"{number(period / 2 - ramp)}n",
               "period": f"{number(period)}n"},
        data=data, options=OPTIONS, step=f"{number(20 * scale)}p", max_step=f"{number(20 * scale)}p",
        stop=f"{number(stop + period / 4)}n",
        measures=measures, sentinel=SENTINEL)
    names = [line.split()[0] for line in measures]
    return Deck(f"power_check/{stimulus.name.replace(' ', '_')}", text, names, vdd, prime=prime, final=final)


def spice_power(charge: float, vdd: float, stimulus: Stimulus, leakage: float, scale: float = 1.0) -> dict:
    """Total and internal power (W) from the VDD charge over the window.

    Internal is the total less C V^2 for every rising output edge and less the library's leakage.
    """
    start, stop = window(scale)
    seconds = (stop - start) * 1e-9
    total = -vdd * charge / seconds
    switching = sum(LOADS_PF.values()) * 1e-12 * vdd * vdd * q_rises(stimulus) / seconds
    return {"total": total, "switching": switching, "internal": total - switching - leakage}


def compare(stimulus: Stimulus, sta: dict, spice: dict, scale: float = 1.0) -> list[tuple[bool, str]]:
    lines = []
    for part in ("total", "internal"):
        good = within(sta[part], spice[part], scale)
        error = 100.0 * (sta[part] - spice[part]) / spice[part] if spice[part] else math.inf
        lines.append((good, f"{'pass' if good else 'FAIL'} {stimulus.name} {part} power: OpenSTA "
                            f"{sta[part] * 1e6:.4f} uW, ngspice {spice[part] * 1e6:.4f} uW ({error:+.2f} %, "
                            f"bound {SHARE * 100:g} % or {FLOOR_J / (PERIOD_NS * scale * 1e-9) * 1e6:.4g} uW)"))
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="power_check")
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)

    passed = failed = 0
    setup = None
    for stimulus in STIMULI:
        try:
            if not args.lib.is_file():
                raise PowerCheckError(f"{args.lib} not found")
            setup = setup or make_setup(CELL, args.corner)
            scale = setup.corner.scale
            sta = sta_power(args.lib, stimulus, scale)
            deck = spice_deck(setup, stimulus)
            result = Runner(setup.kit, args.build / "checks").run(deck)
            if not result.measured:
                raise PowerCheckError(f"the ngspice run {deck.name} did not switch as the stimulus asks ({result.reason})")
            spice = spice_power(result.values["charge"], setup.corner.vdd, stimulus, sta["leakage"], scale)
            lines = compare(stimulus, sta, spice, scale)
        except (PowerCheckError, RunFailed, CharError, KitError, CornerError, OSError,
                subprocess.TimeoutExpired) as error:
            lines = [(False, f"FAIL {stimulus.name} {part} power: {error}") for part in ("total", "internal")]
        for good, line in lines:
            passed, failed = passed + good, failed + (not good)
            print(line)
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
