import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .grid import CharError

TABLE = Path(__file__).parent / "steps.toml"
DEFAULT_UNITS = 0.02    # largest step of a group the convergence study has not reached, in time units


@dataclass(frozen=True)
class Steps:
    """Largest time step of each arc group of one cell, in time units (1 ns times the delay scale)."""
    path: Path
    cell: str
    units: dict = field(default_factory=dict)

    def of(self, group: str) -> float:
        if group not in self.units:
            raise CharError(f"{self.path}: no time step for {self.cell} group {group} (run make step-study)")
        return self.units[group]

    def replaced(self, group: str, units: float) -> "Steps":
        return Steps(self.path, self.cell, {**self.units, group: units})


def load(cell: str, path: Path = TABLE) -> Steps:
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: the time-step table is missing (run make step-study)")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CharError(f"{path}: not a time-step table ({error})") from None
    groups = table.get(cell, {})
    if not isinstance(groups, dict):
        raise CharError(f"{path}: {cell} is not a table of group steps")
    for group, units in groups.items():
        if isinstance(units, bool) or not isinstance(units, (int, float)) or not 0 < units <= 1:
            raise CharError(f"{path}: {cell} {group} has step {units!r}, not a number of time units in (0, 1]")
    return Steps(path, cell, {group: float(units) for group, units in groups.items()})
