import pytest
from liberty.parser import parse_liberty

from liberty_header import KIT_HEADER
from spcorner.char import UNBUILT_TYPES, cell_groups, make_setup
from spcorner.liberty import check_readers, write_fragment, write_fragment_file
from spcorner.sim import MEASURED, Result

CELLS = ["sg13g2_dlhrq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1"]


LIMIT_NS = 0.05     # check trials pass from this separation or width up


def check_values(deck) -> dict:
    """A check trial that passes from LIMIT_NS up and fails below it by losing every crossing."""
    passes = deck.info["separation"] >= LIMIT_NS
    level = next(iter(deck.info["expect"].values())) * deck.vdd
    values = {}
    for name in deck.measures:
        prefix = name.split("_")[0]
        if prefix in ("delay", "width"):
            values[name] = (0.1e-9 if prefix == "delay" else 2e-9) if passes else None
        elif prefix == "peak":
            values[name] = deck.vdd - level
        elif prefix in ("final", "end", "back"):
            values[name] = level
        else:
            values[name] = {"high": 0.0, "low": deck.vdd}.get(prefix, 0.0)
    if any(name.startswith("again_") for name in deck.measures):
        # a settle trial, whose back_ and again_ are the times of a return out of the band
        values.update({name: None if passes else 1e-9 for name in deck.measures if name.startswith(("back", "again"))})
    if not passes:
        values.update({name: deck.vdd if name.startswith("high") else 0.0
                       for name in deck.measures if name.startswith(("high", "low"))})
    return values


class AnswerAll:
    """Plausible values for every measurement of every deck, outputs at the rails the deck expects."""

    def map(self, decks, progress=None):
        results = []
        for deck in decks:
            values = {}
            if "separation" in deck.info:
                results.append(Result(deck.name, MEASURED, check_values(deck)))
                continue
            for name in deck.measures:
                if name.startswith(("delay", "slew")):
                    values[name] = 0.1e-9
                elif name == "charge":
                    values[name] = (-2e-15 if deck.info["edge"] == "rise" else 2e-15) * deck.vdd
                elif name in ("current", "earlier"):
                    values[name] = -5e-10
                elif name.startswith("q"):
                    values[name] = -1e-14
                else:
                    values[name] = 0.0
            for check in deck.prime + deck.final:
                values[check.measure] = deck.vdd if check.level == "high" else 0.0
            results.append(Result(deck.name, MEASURED, values))
        return results


@pytest.fixture(scope="module")
def fragments():
    texts = {}
    for name in CELLS:
        setup = make_setup(name, "tt_1p20V_25C")
        measured = [{"cell": name, "corner": setup.corner.name, "group": group.name, **group.run(AnswerAll())}
                    for group in cell_groups(setup)]
        texts[name] = write_fragment(setup.cell, setup.corner, KIT_HEADER, 20.0, measured, ["test"],
                                     allow_missing=UNBUILT_TYPES.get(setup.cell["kind"], ()))
    return texts


def bare(value) -> str:
    return str(value).strip("\"")


def cell_of(text: str):
    return parse_liberty(text).get_groups("cell")[0]


def arcs(cell, pin: str) -> dict:
    found = {}
    for timing in cell.get_group("pin", pin).get_groups("timing"):
        tables = sorted(group.group_name for group in timing.groups)
        found[(bare(timing["related_pin"]), bare(timing.get("timing_type", "")))] = tables
    return found


@pytest.mark.parametrize("name", CELLS)
def test_fragment_is_read_cleanly(tmp_path, fragments, name):
    path = tmp_path / f"{name}.lib"
    write_fragment_file(path, fragments[name])
    check_readers(path)


def test_latch_group_of_the_high_enable_latch(fragments):
    cell = cell_of(fragments["sg13g2_dlhrq_1"])
    latch = cell.get_groups("latch")[0]
    assert [bare(arg) for arg in latch.args] == ["IQ", "IQN"]
    assert (bare(latch["enable"]), bare(latch["data_in"]), bare(latch["clear"])) == ("GATE", "D", "!RESET_B")
    assert arcs(cell, "Q") == {
        ("D", "combinational"): ["cell_fall", "cell_rise", "fall_transition", "rise_transition"],
        ("GATE", "rising_edge"): ["cell_fall", "cell_rise", "fall_transition", "rise_transition"],
        ("RESET_B", "clear"): ["cell_fall", "fall_transition"],
        ("RESET_B", "preset"): ["cell_rise", "rise_transition"]}


def release_attributes(text: str) -> dict:
    cell = cell_of(text)
    timing = next(timing for timing in cell.get_group("pin", "Q").get_groups("timing")
                  if bare(timing["related_pin"]) == "RESET_B" and bare(timing["timing_type"]) == "preset")
    return {name: bare(timing[name]) for name in ("timing_sense", "sdf_edges")} | {"when": timing.get("when")}


def test_release_arc_of_both_latches_has_the_kits_type_and_sense(fragments):
    high, low = (release_attributes(fragments[name]) for name in ("sg13g2_dlhrq_1", "sg13g2_dllrq_1"))
    assert high == low == {"timing_sense": "positive_unate", "sdf_edges": "start_edge", "when": None}


def test_low_enable_latch_keeps_the_kit_preset_arc(fragments):
    cell = cell_of(fragments["sg13g2_dllrq_1"])
    assert bare(cell.get_groups("latch")[0]["enable"]) == "!GATE_N"
    found = arcs(cell, "Q")
    assert found[("GATE_N", "falling_edge")] == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert found[("RESET_B", "preset")] == ["cell_rise", "rise_transition"]
    assert found[("RESET_B", "clear")] == ["cell_fall", "fall_transition"]


@pytest.mark.parametrize("name, enable, edge", [("sg13g2_dlhrq_1", "GATE", "falling"),
                                                ("sg13g2_dllrq_1", "GATE_N", "rising")])
def test_latch_checks_against_the_closing_edge(fragments, name, enable, edge):
    cell = cell_of(fragments[name])
    assert arcs(cell, "D") == {(enable, f"setup_{edge}"): ["fall_constraint", "rise_constraint"],
                               (enable, f"hold_{edge}"): ["fall_constraint", "rise_constraint"]}
    assert arcs(cell, "RESET_B") == {(enable, f"recovery_{edge}"): ["rise_constraint"],
                                     (enable, f"removal_{edge}"): ["rise_constraint"],
                                     ("RESET_B", "min_pulse_width"): ["fall_constraint"]}
    assert arcs(cell, enable) == {(enable, "min_pulse_width"): ["rise_constraint" if edge == "falling"
                                                                else "fall_constraint"]}


def test_clock_gate_structure(fragments):
    cell = cell_of(fragments["sg13g2_slgcp_1"])
    assert bare(cell["clock_gating_integrated_cell"]) == "latch_posedge_precontrol"
    assert str(cell["dont_use"]) == "true" and str(cell["dont_touch"]) == "true"
    table = cell.get_groups("statetable")[0]
    assert [bare(arg) for arg in table.args] == ["CLK GATE SCE", "int_GATE"]
    assert "H - - : - : N" in str(table["table"])
    assert str(cell.get_group("pin", "int_GATE")["direction"]) == "internal"
    gclk = cell.get_group("pin", "GCLK")
    assert bare(gclk["state_function"]) == "CLK * int_GATE"
    assert str(gclk["clock_gate_out_pin"]) == "true"
    for pin, attribute in (("CLK", "clock_gate_clock_pin"), ("GATE", "clock_gate_enable_pin"),
                           ("SCE", "clock_gate_test_pin")):
        assert str(cell.get_group("pin", pin)[attribute]) == "true"
    assert arcs(cell, "GCLK") == {("CLK", ""): ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]}
    both = ["fall_constraint", "rise_constraint"]
    for pin in ("GATE", "SCE"):
        assert arcs(cell, pin) == {("CLK", "setup_rising"): both, ("CLK", "hold_rising"): both}
    assert arcs(cell, "CLK") == {("CLK", "min_pulse_width"): both}


def test_clock_gate_energy_groups(fragments):
    cell = cell_of(fragments["sg13g2_slgcp_1"])
    gclk = cell.get_group("pin", "GCLK").get_groups("internal_power")
    assert [bare(power["related_pin"]) for power in gclk] == ["CLK"]
    clock = cell.get_group("pin", "CLK").get_groups("internal_power")
    assert sorted(bare(power["when"]) for power in clock) == [
        "!GATE&!SCE&!GCLK", "!GATE&SCE&!GCLK", "GATE&!SCE&!GCLK", "GATE&SCE&!GCLK"]
    assert len(cell.get_groups("leakage_power")) == 12
