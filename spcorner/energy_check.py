import argparse
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from .char import ROOT, set_aside
from .corners import CornerError, load as load_corner
from .deck import ENVIRONMENT
from .kit import open_kit
from .sim import Check, Deck, Runner
from .table import interpolate

# Each cell with the when of its CLK energy and the pins held through the run: the scan flip-flop takes
# its data path with the preset released.
CELLS = {"sg13g2_dfrbp_2": (None, {}),
         "sg13g2_sdfbbp_1": ("!SCE", {"SCD": 0, "SCE": 0, "SET_B": 1})}
NODES = {"Q": "q", "Q_N": "qn", "CLK": "clk", "D": "d", "RESET_B": "rb", "VDD": "vdd", "VSS": "vss"}
SLEW_NS = 0.25          # off the grid in both axes
LOADS_PF = {"Q": 0.05, "Q_N": 0.12}     # unequal, so the split must add up across loads
SHARE, FLOOR_PJ = 0.10, 0.001
CORNER = "tt_1p20V_25C"
EDGES = ("rise", "fall")


def within(table: float, direct: float) -> bool:
    return abs(table - direct) <= max(SHARE * abs(direct), FLOOR_PJ)


def table_energy(library_path: Path, cell: str, slew: float, loads: dict, when: str | None = None) -> dict:
    """What a power tool adds up for each clock edge: every output's internal energy from CLK under when."""
    library = parse_liberty(library_path.read_text())
    found = [group for group in library.get_groups("cell") if group.args[0] == cell]
    if not found:
        raise SystemExit(f"energy check: {library_path} has no cell {cell}")
    templates = {}
    for template in library.get_groups("power_lut_template"):
        templates[str(template.args[0])] = [[float(x) for x in template.get_array(key).flatten()]
                                            for key in ("index_1", "index_2") if template.get(key) is not None]
    edges = {"rise": 0.0, "fall": 0.0}      # named by Q's edge
    seen = set()
    for pin in found[0].get_groups("pin"):
        name = str(pin.args[0])
        for power in pin.get_groups("internal_power"):
            written = power.get("when")
            if power.get("related_pin") != "CLK" or (None if written is None else str(written).strip('"')) != when:
                continue
            for group in power.groups:
                if group.group_name not in ("rise_power", "fall_power"):
                    continue
                values = [list(row) for row in group.get_array("values")]
                if group.get("index_1") is not None:
                    index_1 = [float(x) for x in group.get_array("index_1").flatten()]
                    index_2 = [float(x) for x in group.get_array("index_2").flatten()]
                else:
                    index_1, index_2 = templates[str(group.args[0])]
                energy = interpolate(index_1, index_2, values, slew, loads[name])
                output_rises = group.group_name == "rise_power"
                q_edge = "rise" if output_rises == (name == "Q") else "fall"
                edges[q_edge] += energy
                seen.add((name, group.group_name))
    if len(seen) != 4:
        raise SystemExit(f"energy check: {library_path} lacks CLK internal power of Q or Q_N of {cell}"
                         f"{f' when {when}' if when else ''} ({sorted(seen)})")
    return edges


def direct_deck(kit, vdd: float, slew: float, loads: dict, cell: str = "sg13g2_dfrbp_2", held=None,
                scale: float = 1.0) -> Deck:
    """The whole cell's two clock edges; slew is in ns at the corner, and every other time is in units of
    1 ns times the corner's delay scale."""
    unit = 1e-9 * scale
    ramp = slew * 1e-9 / 0.6
    fast = 0.0186e-9 * scale / 0.6
    window = ramp + 5 * unit
    release, first = 2 * unit, 5 * unit
    clock_fall = first + window
    data_fall = clock_fall + 3 * unit
    second = data_fall + 3 * unit
    stop = second + window
    held = held or {}
    ports = kit.ports(cell)
    unknown = [port for port in ports if port not in NODES and port not in held]
    if unknown:
        raise SystemExit(f"energy check: {cell} has ports {', '.join(unknown)} that the deck does not drive")
    sources = [{"name": f"v{pin.lower()}", "node": pin.lower(), "volts": vdd * level} for pin, level in held.items()]
    text = ENVIRONMENT.get_template("energy_check.sp.j2").render(
        cell=cell, mos_lib=str(kit.mos_lib), temp=25, netlist=kit.subckt(cell), vdd=vdd,
        nodes=" ".join(NODES.get(port, port.lower()) for port in ports), held=sources,
        load_q=f"{loads['Q']}p", load_qn=f"{loads['Q_N']}p",
        release=release, fast=fast, first=first, ramp=ramp, clock_fall=clock_fall, data_fall=data_fall,
        second=second, window=window, quiet=0.5 * unit, stop=stop, step=0.02 * unit)
    measures = ["charge_rise", "quiet_before_rise", "quiet_after_rise", "charge_fall", "quiet_before_fall",
                "quiet_after_fall", "q_high", "q_low"]
    return Deck(f"energy_check/{cell}", text, measures, vdd, final=[Check("q_high", "high"), Check("q_low", "low")],
                info={"window": window})


def direct_energy(values: dict, vdd: float, window: float, loads: dict) -> dict:
    """Supply energy of each edge less leakage and the CV2 of the output the supply charges (pJ)."""
    edges = {}
    for edge, charged in (("rise", "Q"), ("fall", "Q_N")):
        supply = -vdd * values[f"charge_{edge}"]
        leakage = -vdd * 0.5 * (values[f"quiet_before_{edge}"] + values[f"quiet_after_{edge}"]) * window
        edges[edge] = (supply - leakage - loads[charged] * 1e-12 * vdd * vdd) * 1e12
    return edges


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="energy_check")
    parser.add_argument("--lib", type=Path, required=True)
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)
    if not args.lib.is_file():
        print(f"energy check: {args.lib} not found", file=sys.stderr)
        return 1
    kit = open_kit()
    try:
        corner = load_corner(args.corner, ROOT / "corners.toml", kit.highest_supply)
    except CornerError as error:
        print(f"energy check: {error}", file=sys.stderr)
        return 1
    if (corner.mos_lib, corner.temp) != ("mos_tt", 25.0):
        print(f"energy check: its deck is written for mos_tt at 25 C, not {corner.mos_lib} at {corner.temp} C",
              file=sys.stderr)
        return 1
    points = set_aside([(cell, edge) for cell in CELLS for edge in EDGES], args.corner, cell_of=lambda point: point[0])
    if not points:
        print(f"energy check: every cell is left out of the {args.corner} library", file=sys.stderr)
        return 1
    vdd, scale = corner.vdd, corner.scale
    slew = SLEW_NS * scale
    runner = Runner(kit, args.build / "checks")
    passed = failed = 0
    for cell in dict.fromkeys(cell for cell, _ in points):
        when, held = CELLS[cell]
        table = table_energy(args.lib, cell, slew, LOADS_PF, when)
        deck = direct_deck(kit, vdd, slew, LOADS_PF, cell, held, scale)
        result = runner.run(deck)
        if not result.measured:
            print(f"energy check: the direct run of {cell} did not switch ({result.reason})", file=sys.stderr)
            return 1
        direct = direct_energy(result.values, vdd, deck.info["window"], LOADS_PF)
        for edge in EDGES:
            good = within(table[edge], direct[edge])
            passed, failed = passed + good, failed + (not good)
            print(f"{'pass' if good else 'FAIL'} {cell} clock edge with Q {edge}: Liberty Q plus Q_N "
                  f"{f'when {when} ' if when else ''}{table[edge] * 1000:.3f} fJ, whole cell in ngspice "
                  f"{direct[edge] * 1000:.3f} fJ at slew {slew:g} ns, loads {LOADS_PF['Q']} pF on Q and "
                  f"{LOADS_PF['Q_N']} pF on Q_N")
    print(f"{passed} passed, {failed} failed")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    raise SystemExit(main())
