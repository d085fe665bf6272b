import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

NAME_RE = re.compile(r"^(tt|ss|ff|sf|fs)_(\d+)p(\d+)V_(m?)(\d+)C$")
MODEL_RANGE_C = (-40.0, 125.0)
# Table slews are kept in 1 fs steps. At this scale the kit's smallest slew (18.6 ps) becomes 186 fs,
# which the rounding moves by at most 0.27 %; below 2.7e-5 it rounds to zero and ngspice stops.
MIN_SCALE = 0.01


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    millivolts: int
    temp: float
    scale: float = 1.0  # delay scale k against 1.2 V

    @property
    def vdd(self) -> float:
        return self.millivolts / 1000.0

    @property
    def extrapolated(self) -> bool:
        low, high = MODEL_RANGE_C
        return not (low <= self.temp <= high)

    @property
    def mos_lib(self) -> str:
        return f"mos_{self.process}"


def parse_name(name: str, scale: float = 1.0) -> Corner:
    match = NAME_RE.match(name)
    if not match:
        raise CornerError(f"corner name '{name}' is not <process>_<volts>V_<temp>C, e.g. tt_0p30V_25C")
    process, whole, frac, minus, degrees = match.groups()
    millivolts = int(whole) * 1000 + int(frac.ljust(3, "0")[:3])
    temp = -float(degrees) if minus else float(degrees)
    return Corner(name, process, millivolts, temp, scale)


def corner_name(process: str, millivolts: int, temp: int) -> str:
    volts = f"{millivolts // 1000}p{millivolts % 1000:03d}"
    while volts.endswith("0") and len(volts.split("p")[1]) > 2:
        volts = volts[:-1]
    sign = "m" if temp < 0 else ""
    return f"{process}_{volts}V_{sign}{abs(temp)}C"


NOMINAL = parse_name("tt_1p20V_25C")


def load(name: str, table: Path | None = None, highest: tuple[int, str] | None = None) -> Corner:
    """The named corner; its delay scale comes from corners.toml where listed.

    highest is the kit's highest Liberty supply in millivolts and the file that gives it.
    """
    corner = parse_name(name)
    if corner.name == NOMINAL.name:
        return corner
    if table is None or not table.exists():
        raise CornerError(f"corner '{name}' is not the nominal one and {table} does not exist")
    scales = read_table(table, highest)
    if name not in scales:
        raise CornerError(f"corner '{name}' is not listed in {table}")
    return parse_name(name, scales[name])


def read_table(table: Path, highest: tuple[int, str] | None = None) -> dict[str, float]:
    """Delay scale per corner from corners.toml; every entry is checked, not only the one asked for."""
    try:
        entries = tomllib.loads(table.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{table}: {error}") from None
    listed = entries.get("corner", [])
    if not isinstance(listed, list):
        raise CornerError(f"{table}: 'corner' must be an array of tables ([[corner]]), not a single value or table")
    scales = {}
    for number, entry in enumerate(listed, 1):
        if not isinstance(entry, dict):
            raise CornerError(f"{table}: corner entry {number} is not a table")
        name = entry.get("name")
        if not isinstance(name, str):
            raise CornerError(f"{table}: corner entry {number} has no name string")
        where = f"{table}: corner '{name}'"
        try:
            corner = parse_name(name)
        except CornerError as error:
            raise CornerError(f"{table}: {error}") from None
        if name in scales:
            raise CornerError(f"{where} is listed twice")
        scales[name] = check_scale(entry.get("scale"), where)
        for key, value in entry.items():
            if key in ("name", "scale"):
                continue
            if not scalar(value) and not (isinstance(value, list) and all(map(scalar, value))):
                raise CornerError(f"{where}: {key} must be a string, number, boolean or a list of those")
        millivolts = entry.get("millivolts", corner.millivolts)
        if isinstance(millivolts, bool) or millivolts != corner.millivolts:
            raise CornerError(f"{where}: millivolts = {millivolts!r} does not match the name's {corner.millivolts}")
        if highest and corner.millivolts > highest[0]:
            raise CornerError(f"{where}: {corner.vdd:g} V is above {highest[0] / 1000:g} V, the highest supply of "
                              f"the kit's Liberty corners ({highest[1]})")
    return scales


def check_scale(scale, where: str) -> float:
    if scale is None:
        raise CornerError(f"{where} has no scale")
    if isinstance(scale, bool) or not isinstance(scale, (int, float)):
        raise CornerError(f"{where}: scale = {scale!r} is not a number")
    if not math.isfinite(scale) or scale <= 0:
        raise CornerError(f"{where}: scale = {scale!r} must be a finite number above zero")
    if scale < MIN_SCALE:
        raise CornerError(f"{where}: scale = {scale!r} is below {MIN_SCALE:g}, under which the decks' 1 fs slew "
                          "steps round the smallest slews out of shape")
    return float(scale)


def scalar(value) -> bool:
    return isinstance(value, (str, int, float, bool))
