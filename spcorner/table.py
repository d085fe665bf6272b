from bisect import bisect_right


def _segment(index: list[float], value: float) -> tuple[int, float]:
    """Interval of index holding value, and the share of the way along it; ends extrapolate."""
    if len(index) < 2:
        raise ValueError("an index needs at least two points to interpolate")
    position = min(max(bisect_right(index, value) - 1, 0), len(index) - 2)
    low, high = index[position], index[position + 1]
    return position, (value - low) / (high - low)


def interpolate(index_1: list[float], index_2: list[float], values: list[list[float]], x: float, y: float) -> float:
    """Bilinear lookup of a Liberty table, rows along index_1 and columns along index_2."""
    row, share_x = _segment(index_1, x)
    column, share_y = _segment(index_2, y)
    low = values[row][column] * (1 - share_y) + values[row][column + 1] * share_y
    high = values[row + 1][column] * (1 - share_y) + values[row + 1][column + 1] * share_y
    return low * (1 - share_x) + high * share_x


def linear(index: list[float], values: list[float], x: float) -> float:
    """Linear lookup of a one-dimensional Liberty table."""
    position, share = _segment(index, x)
    return values[position] * (1 - share) + values[position + 1] * share
