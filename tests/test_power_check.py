import os
import stat
from pathlib import Path

import pytest

from spcorner import power_check
from spcorner.char import make_setup
from spcorner.power_check import (STIMULI, PowerCheckError, bound, compare, parse_report, q_level, spice_deck,
                                  spice_power, within)

CASES = Path(__file__).parent / "cases" / "power"
REPORT = (CASES / "report_power.txt").read_text()
TOGGLING, HELD_LOW = STIMULI


# BOUND
@pytest.mark.parametrize("sta, passes", [(2.1999e-6, True), (2.2001e-6, False), (1.8001e-6, True), (1.7999e-6, False)])
def test_ten_percent_either_side(sta, passes):
    assert within(sta, 2e-6) == passes


@pytest.mark.parametrize("sta, passes", [(0.5999e-6, True), (0.6001e-6, False), (0.4001e-6, True), (0.3999e-6, False)])
def test_one_femtojoule_per_clock_period_floor(sta, passes):
    assert bound(0.5e-6) == pytest.approx(1e-15 / 10e-9)
    assert within(sta, 0.5e-6) == passes


def test_compare_reports_each_part():
    lines = compare(TOGGLING, {"total": 6.0e-6, "internal": 4.5e-6}, {"total": 6.2e-6, "internal": 3.6e-6})
    assert [good for good, _ in lines] == [True, False]
    assert lines[0][1].startswith("pass D toggling total power: OpenSTA 6.0000 uW, ngspice 6.2000 uW (-3.23 %")
    assert lines[1][1].startswith("FAIL D toggling internal power")


# REPORT
def test_report_total_line_is_read():
    power = parse_report(REPORT)
    assert power == {"internal": 3.815628e-06, "switching": 2.52e-06, "leakage": 6.249812e-10, "total": 6.336253e-06}


def test_missing_total_line_fails():
    text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total"))
    with pytest.raises(PowerCheckError, match="no Total line"):
        parse_report(text)


@pytest.mark.parametrize("line", ["Total                3.815628e-06 2.52O000e-06 6.249812e-10 6.336253e-06 100.0%",
                                  "Total                3.815628e-06 2.520000e-06",
                                  "Total                nan 2.520000e-06 6.249812e-10 6.336253e-06 100.0%",
                                  "Total                3.815628e-06 2.520000e-06 6.249812e-10 7.336253e-06 100.0%"])
def test_garbled_total_line_fails(line):
    text = "\n".join(line if row.startswith("Total") else row for row in REPORT.splitlines())
    with pytest.raises(PowerCheckError, match="garbled"):
        parse_report(text)


def test_two_total_lines_fail():
    with pytest.raises(PowerCheckError, match="2 Total lines"):
        parse_report(REPORT + REPORT)


def fake_sta(folder: Path, output: str) -> None:
    path = folder / "sta"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("output, reason", [
    ("Group  Internal\n", "no Total line"),
    ("Total  3.8e-06 abc 6.2e-10 6.3e-06\n", "garbled"),
    ("Warning: one_flop.v line 9, module sg13g2_dfrbp_2 not found.\n" + REPORT, "Warning"),
])
def test_check_fails_on_a_bad_report(tmp_path, monkeypatch, capsys, output, reason):
    library = tmp_path / "x.lib"
    library.write_text("library (x) {}\n")
    fake_sta(tmp_path, output)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    assert power_check.main(["--lib", str(library), "--build", str(tmp_path / "build")]) == 1
    printed = capsys.readouterr().out
    assert reason in printed and printed.strip().endswith("0 passed, 4 failed")


def test_check_fails_without_sta(tmp_path, monkeypatch, capsys):
    library = tmp_path / "x.lib"
    library.write_text("library (x) {}\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert power_check.main(["--lib", str(library)]) == 1
    assert "sta is not on PATH" in capsys.readouterr().out


def test_check_fails_without_library(tmp_path, capsys):
    assert power_check.main(["--lib", str(tmp_path / "none.lib")]) == 1
    printed = capsys.readouterr().out
    assert "none.lib not found" in printed and "0 passed, 4 failed" in printed


# NGSPICE SIDE
def test_switching_power_by_hand():
    # 6 rises of 0.02 pF and 0.05 pF at 1.2 V in 240 ns, as OpenSTA's 0.5 C V^2 at 5e7 transitions/s
    charge = -6.3e-6 * 240e-9 / 1.2
    power = spice_power(charge, 1.2, TOGGLING, 6e-10)
    assert power["total"] == pytest.approx(6.3e-6)
    assert power["switching"] == pytest.approx(0.5 * 0.07e-12 * 1.44 * 5e7)
    assert power["switching"] == pytest.approx(parse_report(REPORT)["switching"])
    assert power["internal"] == pytest.approx(6.3e-6 - 2.52e-6 - 6e-10)
    assert spice_power(charge, 1.2, HELD_LOW, 0.0)["internal"] == pytest.approx(6.3e-6)


def test_q_follows_d_a_cycle_late():
    # D high from 12.5 ns to 32.5 ns in each 40 ns, captured at 20 ns and released at 40 ns
    assert [q_level(TOGGLING, time) for time in (15, 25, 35, 45, 55, 65, 75, 85)] == [0, 1, 1, 0, 0, 1, 1, 0]
    assert not any(q_level(HELD_LOW, time) for time in (25, 65, 285))


@pytest.mark.parametrize("stimulus", STIMULI)
def test_deck_measures_the_cell_supply_alone(stimulus):
    deck = spice_deck(make_setup("sg13g2_dfrbp_2", "tt_1p20V_25C"), stimulus)
    lines = deck.text.splitlines()
    assert "set num_threads=1" in lines
    sources = [line for line in lines if line.startswith("v")]
    assert [line.split()[1] for line in sources if "vdd" in line.split()[1:3]] == ["vdd"]
    assert all(line.split()[2] == "0" for line in sources)
    assert "charge INTEG i(vvdd) FROM=47.5n TO=287.5n" in deck.text
    assert ("vd d 0 pulse(" in deck.text) == stimulus.toggling
    assert len(deck.prime) == 2 and len(deck.final) == 8


def test_every_time_of_the_stimulus_scales_with_the_corner(tmp_path):
    from spcorner.char import make_setup
    from spcorner.power_check import PERIOD_NS, sta_script, window

    slow = make_setup("sg13g2_dfrbp_2", "tt_0p30V_25C")
    scale = slow.corner.scale
    text = spice_deck(slow, STIMULI[0]).text
    assert f"clock period {PERIOD_NS * scale:g} ns" in text
    assert window(scale) == pytest.approx(tuple(time * scale for time in window()))
    assert f"set period {{{PERIOD_NS * scale:.9g}}}" in sta_script(tmp_path / "x.lib", STIMULI[0], scale)
    # the floor is 1 fJ a clock period, so it falls with the period in watts
    assert bound(0.0, scale) == pytest.approx(bound(0.0) / scale)
