#!/usr/bin/env python3
"""Where a cell's first stage behind an input switches, as a share of the supply, at each corner: a DC
sweep of the input with the other inputs held, reading where the named internal node crosses mid-supply.
A check or delay measured between 50 % crossings takes in the offset of that point from 50 % times the
input's ramp, which grows with the slew and with the corner's delay scale."""
import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from spcorner.char import ROOT, prepare_netlist  # noqa: E402
from spcorner.corners import CornerError, load as load_corner  # noqa: E402
from spcorner.kit import KitError, open_kit  # noqa: E402

VALUE_RE = re.compile(r"^\s*vth\s*=\s*([-+0-9.eE]+)", re.M)


def deck(kit, cell: str, pin: str, node: str, rising_node: bool, held: dict, corner) -> str:
    ports = kit.ports(cell)
    vdd = corner.vdd
    sources = [f"v{port.lower()} {port.lower()} 0 {vdd * held[port]:g}" for port in ports if port in held]
    nodes = " ".join(port.lower() for port in ports)
    return "\n".join([
        f"* {cell} {pin} threshold at {corner.name}",
        f".lib '{kit.mos_lib}' {corner.mos_lib}", f".temp {corner.temp:g}",
        prepare_netlist(kit, cell),
        f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"vsweep {pin.lower()} 0 0", *sources,
        f"x1 {nodes} {cell}",
        ".control", "set num_threads=1", f"dc vsweep 0 {vdd:g} {vdd / 2000:g}",
        f"meas dc vth when v(x1.{node})={vdd / 2:g} {'rise' if rising_node else 'fall'}=1",
        ".endc", ".end", ""])


def threshold(kit, text: str) -> float:
    with tempfile.TemporaryDirectory() as folder:
        kit.stage(Path(folder))
        (Path(folder) / "deck.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(),
                              capture_output=True, text=True, timeout=600)
    found = VALUE_RE.search(done.stdout)
    if done.returncode != 0 or not found:
        raise RuntimeError(f"the sweep did not cross mid-supply: {(done.stdout + done.stderr).strip()[-300:]}")
    return float(found.group(1))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="tools/input_threshold.py", description=__doc__.splitlines()[0])
    parser.add_argument("--cell", default="sg13g2_dfrbp_2")
    parser.add_argument("--pin", default="CLK")
    parser.add_argument("--node", default="clkneg", help="the internal node of the first stage")
    parser.add_argument("--node-rises", action="store_true", help="the node rises as the pin rises")
    parser.add_argument("--held", default="D=0,RESET_B=1", help="other inputs: PIN=0 or PIN=1, comma separated")
    parser.add_argument("--corners", nargs="+", default=["tt_1p20V_25C", "tt_0p50V_25C", "tt_0p30V_25C"])
    args = parser.parse_args(argv)
    if shutil.which("ngspice") is None:
        print("input_threshold: ngspice is not on PATH", file=sys.stderr)
        return 1
    try:
        held = {name: int(level) for name, level in (item.split("=") for item in args.held.split(",") if item)}
        kit = open_kit()
        for name in args.corners:
            corner = load_corner(name, ROOT / "corners.toml", kit.highest_supply)
            volts = threshold(kit, deck(kit, args.cell, args.pin, args.node, args.node_rises, held, corner))
            print(f"{args.cell} {args.pin} at {name}: {args.node} crosses mid-supply at {volts:.4f} V, "
                  f"{100 * volts / corner.vdd:.1f} % of {corner.vdd:g} V")
    except (ValueError, KitError, CornerError, RuntimeError, OSError) as error:
        print(f"input_threshold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
