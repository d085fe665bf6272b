import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

KIT = "ihp-sg13g2"
HEADER_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)
UNIT_KEYS = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
)
STDCELL = "libs.ref/sg13g2_stdcell"
MODELS = "libs.tech/ngspice/models"


class KitError(RuntimeError):
    pass


def _require(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


@dataclass
class Kit:
    root: Path
    name: str = KIT
    _subckts: dict = field(default_factory=dict, repr=False)

    # PATHS
    @property
    def base(self) -> Path:
        return self.root / self.name

    @property
    def netlist(self) -> Path:
        return _require(self.base / STDCELL / "spice/sg13g2_stdcell.spice", "kit netlist")

    @property
    def models(self) -> Path:
        return self.base / MODELS

    @property
    def mos_lib(self) -> Path:
        return _require(self.models / "cornerMOSlv.lib", "MOS corner library")

    @property
    def spiceinit(self) -> Path:
        return _require(self.base / "libs.tech/ngspice/.spiceinit", "kit .spiceinit")

    @property
    def lef(self) -> Path:
        return _require(self.base / STDCELL / "lef/sg13g2_stdcell.lef", "kit LEF")

    def liberty(self, corner: str = "typ_1p20V_25C") -> Path:
        return _require(self.base / STDCELL / f"lib/sg13g2_stdcell_{corner}.lib", "kit Liberty")

    def osdi(self) -> list[Path]:
        text = self.spiceinit.read_text()
        paths = []
        for raw in re.findall(r"^\s*osdi\s+'?([^'\s]+)'?", text, re.M):
            path = Path(raw.replace("$PDK_ROOT", str(self.root)).replace("$PDK", self.name))
            paths.append(_require(path, f"OSDI model named in {self.spiceinit}"))
        return paths

    # NETLIST
    def subckt(self, cell: str) -> str:
        if not self._subckts:
            self._subckts.update(parse_subckts(self.netlist))
        if cell not in self._subckts:
            raise KitError(f"cell {cell} has no subckt in {self.netlist}")
        return self._subckts[cell]

    def ports(self, cell: str) -> list[str]:
        return self.subckt(cell).splitlines()[0].split()[2:]

    # MODEL FILES
    def model_files(self) -> list[Path]:
        """cornerMOSlv.lib and every file it pulls in, for the cache key."""
        files, queue = [], [self.mos_lib]
        while queue:
            path = queue.pop()
            if path in files:
                continue
            files.append(path)
            text = path.read_text()
            names = re.findall(r"^[ \t]*\.inc(?:lude)?[ \t]+['\"]?([^'\"\s]+)", text, re.M | re.I)
            names += re.findall(r"^[ \t]*\.lib[ \t]+['\"]?([^'\"\s]+)['\"]?[ \t]+\S+", text, re.M | re.I)
            for name in names:
                child = _require(path.parent / name, f"model file included by {path}")
                if child != path:
                    queue.append(child)
        return sorted(files)

    # LIBERTY HEADER
    @cached_property
    def thresholds(self) -> dict:
        return read_header(self.liberty())[0]

    @cached_property
    def units(self) -> dict:
        return read_units(self.liberty())

    @cached_property
    def liberty_supplies(self) -> dict[str, float]:
        """nom_voltage of every Liberty corner the kit ships, by file name."""
        folder = self.base / STDCELL / "lib"
        paths = sorted(folder.glob("sg13g2_stdcell_*.lib"))
        if not paths:
            raise KitError(f"no kit Liberty (sg13g2_stdcell_*.lib) in {folder}")
        return {path.name: read_nominal_voltage(path) for path in paths}

    @property
    def highest_supply(self) -> tuple[int, str]:
        """The highest supply of the kit's Liberty corners, in millivolts, and the file that gives it."""
        name, volts = max(self.liberty_supplies.items(), key=lambda item: (item[1], item[0]))
        return round(volts * 1000), name

    def template(self, name: str) -> list[list[float]]:
        """The index vectors of one of the kit Liberty's table templates."""
        templates = read_header(self.liberty())[1]
        if name not in templates:
            raise KitError(f"{self.liberty()}: no table template {name}")
        return templates[name]

    # LEF
    def area(self, cell: str) -> float:
        text = self.lef.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
        if not match:
            raise KitError(f"cell {cell} has no MACRO in {self.lef}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"MACRO {cell} in {self.lef} has no SIZE")
        return round(float(size.group(1)) * float(size.group(2)), 6)

    # RUN FOLDER SET-UP
    def stage(self, folder: Path) -> None:
        """Copy the kit's .spiceinit beside a deck."""
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(self.spiceinit, folder / ".spiceinit")

    def environment(self) -> dict:
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root)
        env["PDK"] = self.name
        return env


def pdk_notice() -> str | None:
    """A line for the user when PDK names another kit, which ngspice runs never see."""
    pdk = os.environ.get("PDK")
    if pdk and pdk != KIT:
        return f"PDK={pdk} is ignored: spcorner characterises {KIT} only and runs ngspice with PDK={KIT}"
    return None


def open_kit(root: str | os.PathLike | None = None, name: str = KIT) -> Kit:
    if name != KIT:
        raise KitError(f"kit '{name}' is not supported; spcorner characterises {KIT} only")
    if root is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = Kit(Path(root), name)
    if not kit.base.is_dir():
        raise KitError(f"kit folder not found: {kit.base}")
    return kit


def parse_subckts(path: Path) -> dict[str, str]:
    subckts, name, lines = {}, None, []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".subckt"):
            if name is not None:
                raise KitError(f"{path}:{number}: .subckt inside .subckt {name}")
            parts = line.split()
            if len(parts) < 3:
                raise KitError(f"{path}:{number}: .subckt line without a name and ports")
            name, lines = parts[1], [line]
        elif lower.startswith(".ends"):
            if name is None:
                raise KitError(f"{path}:{number}: .ends without .subckt")
            lines.append(".ends")
            subckts[name] = "\n".join(lines) + "\n"
            name = None
        elif name is not None and line and not line.startswith("*"):
            if line.startswith("+"):
                lines[-1] += " " + line[1:].strip()
            elif re.match(r"^[xXmMcCrR]", line):
                lines.append(line)
            else:
                raise KitError(f"{path}:{number}: unexpected line in .subckt {name}: {line[:60]}")
    if name is not None:
        raise KitError(f"{path}: .subckt {name} has no .ends")
    return subckts


_HEADERS: dict = {}


def parse_head(path: Path):
    """The library group of a kit Liberty, cut before its first cell."""
    from liberty.parser import parse_liberty

    text = path.read_text()
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: cut.start()] + "}\n" if cut else text
    try:
        return parse_liberty(head)
    except Exception as error:
        raise KitError(f"{path}: Liberty header cannot be parsed: {str(error).splitlines()[0]}") from None


def read_header(path: Path) -> tuple[dict, dict]:
    """Thresholds, slew derate and table templates from the header of a kit Liberty."""
    if path in _HEADERS:
        return _HEADERS[path]
    library = parse_head(path)
    values = {}
    for key in HEADER_KEYS:
        try:
            value = library[key]
        except KeyError:
            value = None
        if value is None:
            raise KitError(f"{path}: header has no {key}")
        try:
            values[key] = float(value)
        except (TypeError, ValueError):
            raise KitError(f"{path}: header {key} is not a number: {value!r}") from None
    templates = {}
    for group in library.groups:
        if group.group_name in ("lu_table_template", "power_lut_template") and group.args:
            indices = []
            for key in ("index_1", "index_2", "index_3"):
                try:
                    raw = group.get_array(key)
                except Exception:
                    break
                indices.append([float(x) for x in raw.flatten()])
            templates[str(group.args[0])] = indices
    _HEADERS[path] = (values, templates)
    return values, templates


def read_nominal_voltage(path: Path) -> float:
    """nom_voltage from the library group of a kit Liberty, ahead of its first cell."""
    text = path.read_text()
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[: cut.start()] if cut else text
    found = re.findall(r"^\s*nom_voltage\s*:\s*([^;\n]*);", head, re.M)
    if len(found) != 1:
        raise KitError(f"{path}: header gives nom_voltage {len(found)} times, not once")
    try:
        volts = float(found[0])
    except ValueError:
        raise KitError(f"{path}: header nom_voltage is not a number: {found[0]!r}") from None
    if not volts > 0:
        raise KitError(f"{path}: header nom_voltage {volts:g} is not above zero")
    return volts


def read_units(path: Path) -> dict[str, str]:
    """The unit attributes of a kit Liberty header, as text in the form liberty-parser gives it."""
    library = parse_head(path)
    units = {}
    for key in UNIT_KEYS:
        found = [attribute.value for attribute in library.attributes if attribute.name == key]
        if not found:
            raise KitError(f"{path}: header has no {key}")
        if len(found) > 1:
            raise KitError(f"{path}: header gives {key} more than once")
        units[key] = str(found[0])
    return units


def ngspice_version() -> str:
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise KitError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", out.stdout + out.stderr)
    if not match:
        raise KitError("cannot read the ngspice version from 'ngspice -v'")
    return match.group(1)


def digest(paths: list[Path]) -> str:
    hasher = hashlib.sha256()
    for path in paths:
        hasher.update(str(path.name).encode())
        hasher.update(path.read_bytes())
    return hasher.hexdigest()
