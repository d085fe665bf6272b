#!/usr/bin/env python3
import re
import sys
from pathlib import Path

GATE_RE = re.compile(r"(^|[^A-Za-z0-9])A[1-5]([^0-9]|$)")


def read_rows(path: Path) -> list[tuple[str, str]]:
    if not path.is_file():
        raise SystemExit(f"pending: {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise SystemExit(f"pending: {path}:{number}: row '{parts[0]}' has no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def gate_rows(rows: list[tuple[str, str]]) -> list[str]:
    """Keys that name an accuracy gate, which may never stand on the list."""
    found = []
    for key, _ in rows:
        fields = key.split(":")
        if GATE_RE.search(key) or (len(fields) > 1 and fields[1] == "reference"):
            found.append(key)
    return found


def main(argv: list[str]) -> int:
    path = Path(argv[1] if len(argv) > 1 else "signoff/pending")
    rows = read_rows(path)
    print(f"{path}: {len(rows)} rows")
    for key, reason in rows:
        print(f"  {key}  {reason}")
    gates = gate_rows(rows)
    if gates:
        print("pending: accuracy gates may not stand on the list: " + ", ".join(gates), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv))
