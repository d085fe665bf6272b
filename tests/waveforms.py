import re


def crossings(text: str, node: str, level: float) -> list[float]:
    """Times at which a deck's piecewise-linear source on node crosses level."""
    block = re.search(rf"^v{node} {node} 0 pwl\((.*?)\+ \)", text, re.M | re.S).group(1)
    points = [tuple(map(float, line.lstrip("+ ").split()[:2])) for line in block.splitlines() if line.strip()]
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return found
