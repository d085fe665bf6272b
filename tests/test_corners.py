import pytest

from spcorner.corners import CornerError, corner_name, parse_name


# NAMES

@pytest.mark.parametrize("name, process, millivolts, temp", [
    ("tt_1p20V_25C", "tt", 1200, 25.0),
    ("tt_0p30V_25C", "tt", 300, 25.0),
    ("ff_0p30V_m40C", "ff", 300, -40.0),
])
def test_parse_name(name, process, millivolts, temp):
    corner = parse_name(name)
    assert (corner.name, corner.process, corner.millivolts, corner.temp) == (name, process, millivolts, temp)
    assert corner.vdd == pytest.approx(millivolts / 1000)
    assert corner.mos_lib == f"mos_{process}"
    assert corner.scale == 1.0


@pytest.mark.parametrize("name", [
    "", "tt_0.30V_25C", "tx_0p30V_25C", "TT_0p30V_25C", "tt_0p30V_-40C", "tt_0p30_25C", "tt_0p30V_25",
    "tt_0p30V_25C_x", "tt_p30V_25C",
])
def test_bad_name_fails(name):
    with pytest.raises(CornerError, match="is not <process>_<volts>V_<temp>C"):
        parse_name(name)


@pytest.mark.parametrize("process, millivolts, temp, name", [
    ("tt", 1200, 25, "tt_1p20V_25C"),
    ("tt", 300, 25, "tt_0p30V_25C"),
    ("ff", 300, -40, "ff_0p30V_m40C"),
])
def test_corner_name_round_trip(process, millivolts, temp, name):
    assert corner_name(process, millivolts, temp) == name
    assert parse_name(name).millivolts == millivolts


# MODEL TEMPERATURE RANGE

@pytest.mark.parametrize("name, extrapolated", [
    ("tt_0p30V_m40C", False),
    ("tt_0p30V_125C", False),
    ("tt_0p30V_m41C", True),
    ("tt_0p30V_126C", True),
])
def test_extrapolated(name, extrapolated):
    assert parse_name(name).extrapolated is extrapolated
