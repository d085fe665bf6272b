import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import low_supply  # noqa: E402

CASES = Path(__file__).parent / "cases" / "low_supply"


def test_ratios_per_class_and_check_entries_near_zero_set_apart():
    by_class, apart = low_supply.ratios(low_supply.entries(CASES / "nominal.lib"),
                                          low_supply.entries(CASES / "low.lib"), "tiny")
    assert sorted(by_class["delay"]) == pytest.approx([20.0, 25.0, 30.0, 40.0])
    # the 4 ps hold entry is under the 5 ps floor; the others give 30, 20 and 40
    assert sorted(by_class["hold"]) == pytest.approx([20.0, 30.0, 40.0]) and apart == {"hold": 1}
    assert by_class["capacitance"] == pytest.approx([0.9]) and by_class["leakage"] == pytest.approx([0.25])


def test_a_check_entry_just_past_the_floor_gives_a_ratio():
    nominal = {("c", "hold", 0): ("hold", 0.00501), ("c", "hold", 1): ("hold", -0.00499)}
    low = {key: (use, 1.0) for key, (use, _) in nominal.items()}
    by_class, apart = low_supply.ratios(nominal, low, "c")
    assert len(by_class["hold"]) == 1 and apart == {"hold": 1}


@pytest.mark.parametrize("values", [(1.0, 3.0), (3.0, 1.0)], ids=["rising", "falling"])
def test_least_and_greatest_in_either_order(monkeypatch, tmp_path, values):
    nominal = {("c", "d", n): ("delay", 1.0) for n in range(2)}
    low = {("c", "d", n): ("delay", value) for n, value in enumerate(values)}
    monkeypatch.setattr(low_supply, "entries", lambda path: low if "tt_0p30V_25C" in str(path) else nominal)
    text = low_supply.report(["tt_0p30V_25C"], ["c"], {}, {}, ["run.log"])
    assert "| delay | 2 | 1 | 2 | 3 | 0.001 | 0 | 0 |" in text


def test_an_entry_left_out_at_the_low_corner_is_counted_and_an_extra_one_fails():
    nominal = low_supply.entries(CASES / "nominal.lib")
    low = dict(nominal)
    key = next(key for key, (use, _) in nominal.items() if use == "delay")
    low.pop(key)
    by_class, apart = low_supply.ratios(nominal, low, "tiny")
    assert apart.get("delay left out") == 1 and len(by_class["delay"]) == 3
    with pytest.raises(low_supply.InputError, match="has 1 entries the tt 1.2 V one lacks"):
        low_supply.ratios(low, nominal, "tiny")


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(low_supply.InputError, match="not found"):
        low_supply.entries(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (y) { pin (A) { capacitance : ; } ")
    with pytest.raises(low_supply.InputError):
        low_supply.entries(garbled)
    bad = tmp_path / "report.json"
    bad.write_text("{not json")
    with pytest.raises(low_supply.InputError, match="cannot be read"):
        low_supply.verdicts(bad, ["tt_0p30V_25C"])
    with pytest.raises(low_supply.InputError, match="not found"):
        low_supply.read_runs([tmp_path / "none.log"])


def test_runs_and_verdicts_are_counted_per_cell_and_corner(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("sg13g2_dlhrq_1 tt_0p30V_25C data_D: 63 simulated (59.6 CPU s), 0 cached\n"
                   "sg13g2_dlhrq_1 tt_0p30V_25C hold_D: 100 simulated (120.4 CPU s), 5 cached\n"
                   "progress line\n")
    assert low_supply.read_runs([log]) == {("sg13g2_dlhrq_1", "tt_0p30V_25C"): [163, 5, pytest.approx(180.0)]}
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"checks": {"arcs": {"items": [
        {"name": "sg13g2_dlhrq_1/tt_0p30V_25C/delay/D-Q/rise", "status": "pass"},
        {"name": "sg13g2_dlhrq_1/tt_1p20V_25C/delay/D-Q/rise", "status": "fail"},
        {"name": "sg13g2_dlhrq_1/tt_0p30V_25C/energy/Q", "status": "fail", "pending": "tool: a row"},
        {"name": "sg13g2_dlhrq_1/tt_0p30V_25C/slew/D-Q/rise", "status": "fail"}]}}}))
    assert low_supply.verdicts(report, ["tt_0p30V_25C"]) == {"tt_0p30V_25C": {"arcs": {"pass": 1, "open": 1, "fail": 1}}}
