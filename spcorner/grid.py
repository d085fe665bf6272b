from dataclasses import dataclass, field

from .sim import RunFailed

CLOSE_SHARE = 0.02


class CharError(RuntimeError):
    pass


def sample_points(rows: int, columns: int) -> list[tuple[int, int]]:
    """The four corners and the centre of a grid."""
    points = [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1), (rows // 2, columns // 2)]
    return list(dict.fromkeys(points))


def close_to_worst(values: dict, share: float = CLOSE_SHARE, floor: float = 0.0) -> set:
    """Variants within a band below the greatest value: share of its magnitude, at least floor wide."""
    if not values:
        raise ValueError("no values to pick a worst from")
    worst = max(values.values())
    band = max(share * abs(worst), floor)
    return {variant for variant, value in values.items() if value >= worst - band}


def worst(values: dict):
    """The variant of the greatest value; ties go to the first listed."""
    if not values:
        raise ValueError("no values to pick a worst from")
    best_variant, best_value = None, None
    for variant, value in values.items():
        if best_value is None or value > best_value:
            best_variant, best_value = variant, value
    return best_variant


@dataclass
class Grid:
    """Deck results of one group over variants (side states) and grid points."""
    values: dict = field(default_factory=dict)      # (variant, point) -> metrics

    def get(self, variant, point):
        return self.values[(variant, point)]


def run_grid(group, runner, rows: int, columns: int, progress=None) -> tuple[Grid, dict]:
    """Simulate a group's variants, all at the sample points and the close ones on the whole grid.

    Returns the grid and, per point and selection metric, the chosen variant.
    """
    grid = Grid()
    points = [(i, j) for i in range(rows) for j in range(columns)]

    def simulate(pairs):
        decks = [group.build(variant, point) for variant, point in pairs]
        results = runner.map(decks, progress)
        for (variant, point), deck, result in zip(pairs, decks, results):
            if not result.measured:
                raise CharError(f"{group.cell} {group.name}: {deck.name} did not switch ({result.reason})")
            grid.values[(variant, point)] = group.evaluate(deck, result.values)

    variants = list(group.variants)
    picks = {key: (metric, [v for v in variants if allowed is None or v in allowed])
             for key, (metric, allowed) in selections(group).items()}
    for key, (_, pool) in picks.items():
        if not pool:
            raise CharError(f"{group.cell} {group.name}: no side state allows {key}")
    if len(variants) == 1:
        simulate([(variants[0], point) for point in points])
        full = set(variants)
    else:
        sample = sample_points(rows, columns)
        simulate([(variant, point) for variant in variants for point in sample])
        full = set()
        for metric, pool in picks.values():
            for point in sample:
                full |= close_to_worst({v: grid.get(v, point)[metric] for v in pool})
        ordered = [variant for variant in variants if variant in full]
        simulate([(variant, point) for variant in ordered for point in points
                  if (variant, point) not in grid.values])

    chosen = {}
    for point in points:
        for key, (metric, pool) in picks.items():
            chosen[(point, key)] = worst({v: grid.get(v, point)[metric] for v in pool if v in full})
    return grid, chosen


def selections(group) -> dict:
    """Each pick a group makes: key to the metric and the variants it may choose from (None for all).

    A plain metric key picks among every variant; a group whose arcs carry a when narrows the pool.
    """
    picks = getattr(group, "picks", None)
    if picks is not None:
        return picks()
    return {metric: (metric, None) for metric in group.select}
