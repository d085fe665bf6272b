import re

import pytest

from spcorner.corners import CornerError, corner_name, load, parse_name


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


# CORNERS.TOML

GOOD_ENTRY = '[[corner]]\nname = "tt_0p30V_25C"\nscale = 420.5\nmillivolts = 300\nreason = "MEP at activity 0.1"\n'


def corners_file(tmp_path, text: str):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    return path


def test_listed_corner_takes_its_scale(tmp_path):
    corner = load("tt_0p30V_25C", corners_file(tmp_path, GOOD_ENTRY))
    assert (corner.millivolts, corner.scale) == (300, 420.5)


@pytest.mark.parametrize("entry, message", [
    ('name = "tt_0p30V_25C"\n', "has no scale"),
    ('name = "tt_0p30V_25C"\nscale = "fast"\n', "is not a number"),
    ('name = "tt_0p30V_25C"\nscale = true\n', "is not a number"),
    ('name = "tt_0p30V_25C"\nscale = 0\n', "above zero"),
    ('name = "tt_0p30V_25C"\nscale = -2.5\n', "above zero"),
    ('name = "tt_0p30V_25C"\nscale = nan\n', "above zero"),
    ('name = "tt_0p30V_25C"\nscale = inf\n', "above zero"),
    ('name = "tt_0p30V_25C"\nscale = 420.5\nmillivolts = 250\n', "does not match"),
    ('name = "tt_0p30V_25C"\nscale = 420.5\n[corner.study]\nactivity = 0.1\n', "study must be"),
], ids=["missing", "string", "boolean", "zero", "negative", "nan", "inf", "other millivolts", "nested table"])
def test_bad_scale_names_file_and_corner(tmp_path, entry, message):
    path = corners_file(tmp_path, "[[corner]]\n" + entry)
    with pytest.raises(CornerError, match=message) as caught:
        load("tt_0p30V_25C", path)
    assert f"{path}: corner 'tt_0p30V_25C'" in str(caught.value)


@pytest.mark.parametrize("text, message", [
    ('[corner]\nname = "tt_0p30V_25C"\nscale = 420.5\n', "must be an array of tables"),
    ('corner = ["tt_0p30V_25C"]\n', "corner entry 1 is not a table"),
    ('[[corner]]\nscale = 420.5\n', "corner entry 1 has no name"),
    ('[[corner]]\nname = "tt_0.30V_25C"\nscale = 420.5\n', "is not <process>_<volts>V_<temp>C"),
    (GOOD_ENTRY + GOOD_ENTRY, "corner 'tt_0p30V_25C' is listed twice"),
    (GOOD_ENTRY + '[[corner]]\nname = "tt_0p25V_25C"\nscale = 0\n', "corner 'tt_0p25V_25C': scale = 0"),
], ids=["single table", "string entry", "no name", "bad name", "twice", "other entry bad"])
def test_wrong_shape_names_file(tmp_path, text, message):
    path = corners_file(tmp_path, text)
    with pytest.raises(CornerError, match=re.escape(message)) as caught:
        load("tt_0p30V_25C", path)
    assert str(path) in str(caught.value)
