import math
import tomllib
from pathlib import Path

import pytest

from spcorner import mep
from spcorner.corners import load
from spcorner.kit import open_kit
from spcorner.mep import (Inverter, MepError, Point, agrees, choose, corners_text, hand_rows, minimum, read_report,
                          report_text, rising_nodes, round_up, sample_items, stop_time, sweep)
from spcorner.sim import MEASURED, NO_TRANSITION, SENTINEL, Result, RunFailed, parse_output

ROOT = Path(__file__).resolve().parent.parent
DECK_PATH = Path("run/worker0/deck.sp")


def point(millivolts: int, switching: float, leakage: float = 0.0, delay: float = 1e-9) -> Point:
    return Point(millivolts, 1e-8, delay, delay, switching, switching, leakage, leakage)


def points_with(energies: dict) -> list[Point]:
    """Points whose E(V, a) equals the given energy at every activity, from the top supply down."""
    return [point(millivolts, 0.0, leakage=energy, delay=1.0) for millivolts, energy in
            sorted(energies.items(), reverse=True)]


@pytest.fixture(scope="module")
def kit():
    return open_kit()


def fake_delay(millivolts: int) -> float:
    return 0.5e-9 * math.exp((1200 - millivolts) / 100)


def chain_values(millivolts: int, stop: float) -> dict:
    vdd = millivolts / 1000
    return {"delay_rise": fake_delay(millivolts), "delay_fall": fake_delay(millivolts), "charge_rise": -1e-14, "charge_fall": -1e-14,
            "leak_high": -1e-10, "leak_low": -1e-10, "level_start": 0.0, "level_high": vdd, "level_low": 0.0}


def output(values: dict) -> str:
    lines = ["No. of Data Rows : 5012"]
    lines += [f"{name:<20}=  {value:.6e}" for name, value in values.items()]
    return "\n".join(lines + [SENTINEL, ""])


# MINIMUM

@pytest.mark.parametrize("energies, expected", [
    ({320: 3.0, 310: 1.0, 300: 1.1, 290: 2.0}, 310),
    ({320: 3.0, 310: 1.1, 300: 1.0, 290: 2.0}, 300),
    ({320: 1.0, 310: 1.1, 300: 1.2, 290: 1.3}, 320),
])
def test_minimum_picks_least_energy(energies, expected):
    points = points_with(energies)
    for order in (points, points[::-1]):
        found = minimum(order, 0.1)
        assert found.millivolts == expected
        assert found.energy == pytest.approx(energies[expected])
        assert not found.at_floor


def test_minimum_uses_activity():
    # switching wins at high activity, leakage at low activity
    points = [point(400, 10e-15, leakage=1e-10, delay=1e-6), point(300, 5e-15, leakage=1e-10, delay=10e-6)]
    assert minimum(points, 1.0).millivolts == 300
    assert minimum(points, 0.01).millivolts == 400


def test_minimum_at_floor_is_reported_as_such():
    points = points_with({320: 3.0, 310: 2.0, 300: 1.0})
    found = minimum(points, 0.5)
    assert (found.millivolts, found.at_floor) == (300, True)
    assert "at the floor" in mep.minimum_note(found, 290)


def test_minimum_of_nothing_fails():
    with pytest.raises(MepError):
        minimum([], 0.1)


# ROUNDING AND CHOICE

@pytest.mark.parametrize("millivolts, rounded", [(250, 250), (251, 300), (249, 250), (300, 300), (301, 350)])
def test_round_up_to_50_mv(millivolts, rounded):
    assert round_up(millivolts) == rounded


def choice_points(mep_mv: int, ratios: dict) -> list[Point]:
    """A sweep from 1200 mV down to 200 mV, least at mep_mv, with E/E_min given at some supplies."""
    energies = {}
    for millivolts in range(1200, 190, -10):
        energies[millivolts] = ratios.get(millivolts, 1.5 if millivolts != mep_mv else 1.0)
    return points_with(energies)


@pytest.mark.parametrize("mep_mv, near", [(250, 250), (260, 300), (300, 300), (240, 250)])
def test_v_near_is_mep_rounded_up(mep_mv, near):
    choice = choose(choice_points(mep_mv, {350: 2.0}))
    assert (choice.mep.millivolts, choice.near) == (mep_mv, near)


def test_v_mid_is_first_step_at_twice_the_energy():
    choice = choose(choice_points(270, {350: 1.999, 400: 2.0, 450: 3.0}))
    assert (choice.near, choice.mid) == (300, 400)
    assert choice.mid_ratio == pytest.approx(2.0)


def test_v_mid_skips_steps_off_the_50_mv_grid():
    choice = choose(choice_points(270, {310: 5.0, 340: 5.0, 350: 2.5}))
    assert choice.mid == 350


def test_v_mid_never_reaches_top_supply():
    with pytest.raises(MepError, match="V_mid cannot be chosen"):
        choose(choice_points(270, {1200: 9.0}))


def test_scale_is_delay_over_top_delay():
    points = synthetic_sweep().points
    choice = choose(points)
    by_supply = {item.millivolts: item for item in points}
    assert choice.near_scale == pytest.approx(by_supply[choice.near].delay / by_supply[1200].delay)
    assert choice.mid_scale == pytest.approx(by_supply[choice.mid].delay / by_supply[1200].delay)
    assert choice.near_scale > choice.mid_scale > 1


# SWEEP

def fake_simulate(failing: int | None = None, record=None):
    def simulate(millivolts, stop):
        if record is not None:
            record.append((millivolts, stop))
        values = chain_values(millivolts, stop)
        if millivolts == failing:
            return Result("chain", NO_TRANSITION, values, "level_high = 0.1 is not high")
        return Result("chain", MEASURED, values)
    return simulate


def test_sweep_stops_at_first_failing_supply():
    result = sweep(fake_simulate(failing=1150), log=lambda text: None)
    assert [item.millivolts for item in result.points] == [1200, 1190, 1180, 1170, 1160]
    assert result.floor == 1150


def test_stop_time_is_ten_times_the_delay_above():
    record = []
    sweep(fake_simulate(failing=1180, record=record), log=lambda text: None)
    # the top supply runs twice: from the seed, then from its own delay
    assert record == [(1200, stop_time(mep.SEED_DELAY)), (1200, stop_time(fake_delay(1200))),
                      (1190, stop_time(fake_delay(1200))), (1180, stop_time(fake_delay(1190)))]
    assert record[3][1] == pytest.approx(10 * fake_delay(1190), rel=5e-3)


def test_stop_time_rounds_to_three_digits():
    assert stop_time(5.2747e-10) == 5.27e-9
    assert stop_time(1.3466e-6) == 1.35e-5


def test_run_failure_is_an_error_naming_the_supply():
    def simulate(millivolts, stop):
        if millivolts == 1190:
            raise RunFailed(DECK_PATH, "ngspice reported: Timestep too small")
        return fake_simulate()(millivolts, stop)
    with pytest.raises(MepError, match="chain run at 1190 mV failed: .*Timestep too small"):
        sweep(simulate, log=lambda text: None)


def test_failure_at_top_supply_is_an_error():
    with pytest.raises(MepError, match="top supply 1200 mV"):
        sweep(fake_simulate(failing=1200), log=lambda text: None)


def test_no_floor_is_an_error():
    with pytest.raises(MepError, match="no floor"):
        sweep(fake_simulate(), top=50, log=lambda text: None)


# DECK OUTPUT

@pytest.mark.parametrize("measure, share, status", [
    ("level_high", 0.899, NO_TRANSITION),
    ("level_high", 0.901, MEASURED),
    ("level_low", 0.101, NO_TRANSITION),
    ("level_low", 0.099, MEASURED),
    ("level_start", 0.101, NO_TRANSITION),
    ("level_start", 0.099, MEASURED),
])
def test_stage_20_just_past_the_rail_check(kit, measure, share, status):
    deck = mep.chain_deck(kit, 300, 1.3e-5)
    values = chain_values(300, 1.3e-5)
    values[measure] = share * 0.3
    assert parse_output(deck, DECK_PATH, 0, output(values)).status == status


def test_garbled_meas_line_fails_naming_the_supply(kit):
    deck = mep.chain_deck(kit, 1190, 5.27e-9)
    lines = output(chain_values(1190, 5.27e-9)).splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("delay_rise "))
    lines[row] = "delay_rise          =  5.27e-1x"
    text = "\n".join(lines)

    def simulate(millivolts, stop):
        if millivolts == 1190:
            return parse_output(deck, DECK_PATH, 0, text)
        return fake_simulate()(millivolts, stop)
    with pytest.raises(MepError, match="chain run at 1190 mV failed: .*delay_rise was neither printed"):
        sweep(simulate, log=lambda text: None)


def test_chain_deck_is_single_threaded_and_ends_with_the_end_line(kit):
    deck = mep.chain_deck(kit, 250, 4.4e-5)
    control = deck.text.split(".control", 1)[1]
    assert "set num_threads=1" in control
    assert f'echo "{SENTINEL}"' in control
    assert deck.text.count(f" {mep.CELL}\n") == mep.STAGES + 1
    assert "v(n20)" in deck.text and "n21" in deck.text and "v(n21)" not in deck.text


def test_chain_deck_holds_supply_as_millivolts(kit):
    assert "vdd vdd 0 0.25\n" in mep.chain_deck(kit, 250, 4.4e-5).text


# HAND CHECK

INVERTER = Inverter(1200, 3.75e-15, 1.80e-15, 0.49e-15, 0.69e-15)


def test_rising_nodes_of_each_edge():
    assert (rising_nodes(True), rising_nodes(False)) == (10, 11)


def test_hand_figure():
    expected = 10 * 5.55e-15 * 1.44 + 10 * 0.49e-15 + 11 * 0.69e-15
    assert mep.hand_energy(INVERTER, True) == pytest.approx(expected)


def test_hand_check_passes_near_and_fails_on_factor_of_two():
    chain = Point(1200, 5e-9, 5e-10, 5e-10, 85.7e-15, 91.2e-15, 1.2e-9, 1.2e-9)
    assert all(row[3] for row in hand_rows(chain, INVERTER))
    doubled = Point(1200, 5e-9, 5e-10, 5e-10, 2 * 85.7e-15, 2 * 91.2e-15, 1.2e-9, 1.2e-9)
    assert not any(row[3] for row in hand_rows(doubled, INVERTER))
    halved = Point(1200, 5e-9, 5e-10, 5e-10, 85.7e-15 / 2, 91.2e-15 / 2, 1.2e-9, 1.2e-9)
    assert not any(row[3] for row in hand_rows(halved, INVERTER))


def test_hand_check_counting_every_node_fails():
    every_node = 21 * INVERTER.capacitance * 1.44 + 10 * 0.49e-15 + 11 * 0.69e-15
    assert not agrees(every_node, mep.hand_energy(INVERTER, True))


@pytest.mark.parametrize("measured, good", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_agrees_just_past_thirty_percent(measured, good):
    assert agrees(measured, 1.0) is good


def test_hand_check_refuses_other_supply():
    with pytest.raises(MepError):
        hand_rows(point(1190, 1e-14), INVERTER)


# OUTPUT FILES

def synthetic_sweep() -> mep.Sweep:
    """Switching energy falling as V^2, leakage as V, delay growing tenfold each 230 mV."""
    points = []
    for millivolts in range(1200, 190, -10):
        scale = millivolts / 1200
        delay = fake_delay(millivolts)
        points.append(Point(millivolts, stop_time(1.2 * delay), delay, delay, 80e-15 * scale ** 2,
                            80e-15 * scale ** 2, 1e-9 * scale, 1e-9 * scale))
    return mep.Sweep(points, 190, "level_high = 0.1 is not high")


def test_corners_file_is_read_by_corner_loader(tmp_path):
    result = synthetic_sweep()
    choice = choose(result.points)
    path = tmp_path / "corners.toml"
    path.write_text(corners_text(choice))
    assert path.read_text().startswith("# Generated by python3 -m spcorner mep")
    near = load(mep.corner_name("tt", choice.near, 25), path)
    mid = load(mep.corner_name("tt", choice.mid, 25), path)
    assert (near.millivolts, mid.millivolts) == (choice.near, choice.mid)
    assert near.scale == pytest.approx(choice.near_scale, rel=1e-4)
    assert mid.scale == pytest.approx(choice.mid_scale, rel=1e-4)


def test_report_round_trip_gives_stop_times_and_energies(tmp_path):
    result = synthetic_sweep()
    choice = choose(result.points)
    path = tmp_path / "mep.md"
    path.write_text(report_text(result, choice, INVERTER))
    assert path.read_text().splitlines()[2].startswith("Generated by")
    found, rows = read_report(path)
    assert found == choice.mep.millivolts
    for item in result.points:
        assert rows[item.millivolts]["stop"] == item.stop
        assert rows[item.millivolts]["energy"] == pytest.approx(mep.energy(item, 0.1), rel=1e-3)


def test_report_without_sweep_table_fails(tmp_path):
    path = tmp_path / "mep.md"
    path.write_text("| activity | MEP (mV) |\n|---|---|\n| 0.1 | 270 |\n")
    with pytest.raises(MepError, match="no sweep table"):
        read_report(path)


def test_garbled_report_row_fails_naming_line(tmp_path):
    path = tmp_path / "mep.md"
    result = synthetic_sweep()
    text = report_text(result, choose(result.points), INVERTER)
    lines = text.splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("| 1000 |"))
    lines[row] = lines[row].replace("| 1000 |", "| 1000 | x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MepError, match=f"mep.md:{row + 1}: row cannot be read"):
        read_report(path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(MepError, match="not found"):
        read_report(tmp_path / "mep.md")


# CI SAMPLE

@pytest.mark.parametrize("fresh, least", [
    ({280: 1.01, 270: 1.0, 260: 1.02}, True),
    ({280: 1.02, 270: 1.0, 260: 1.01}, True),
    ({280: 0.99, 270: 1.0, 260: 1.02}, False),
    ({280: 1.02, 270: 1.0, 260: 0.99}, False),
    ({280: 1.02, 270: 1.0}, False),
])
def test_sample_needs_least_energy_at_mep(fresh, least):
    items = sample_items(270, dict(fresh), fresh)
    assert items[-1][0] is least
    assert all(good for good, _ in items[:-1])


@pytest.mark.parametrize("share, good", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_sample_energy_against_report_just_past_one_percent(share, good):
    items = sample_items(270, {280: 1.1, 270: 1.0, 260: 1.2}, {280: 1.1, 270: share, 260: 1.2})
    assert items[1][0] is good


# COMMITTED RESULT

def test_committed_corners_load_and_match_report():
    mep_mv, _ = read_report(ROOT / "reports" / "mep.md")
    text = (ROOT / "corners.toml").read_text()
    assert text.startswith("# Generated by python3 -m spcorner mep")
    entries = tomllib.loads(text)["corner"]
    assert [entry["supply"] for entry in entries] == ["V_near", "V_mid"]
    assert all(entry["mep_mv"] == mep_mv for entry in entries)
    assert round_up(mep_mv) == load(entries[0]["name"], ROOT / "corners.toml").millivolts
    for entry in entries:
        assert load(entry["name"], ROOT / "corners.toml").scale == entry["scale"]
