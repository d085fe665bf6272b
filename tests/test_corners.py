import re

import pytest

from spcorner.corners import MIN_SCALE, CornerError, corner_name, load, parse_name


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


# LIMITS

KIT_HIGHEST = (1650, "sg13g2_stdcell_fast_1p65V_m40C.lib")


@pytest.mark.parametrize("name, refused", [("tt_1p65V_25C", False), ("tt_1p66V_25C", True), ("tt_5p00V_25C", True)])
def test_supply_above_the_kits_highest_is_refused(tmp_path, name, refused):
    path = corners_file(tmp_path, f'[[corner]]\nname = "{name}"\nscale = 0.5\n')
    if not refused:
        assert load(name, path, KIT_HIGHEST).millivolts <= 1650
        return
    with pytest.raises(CornerError, match=re.escape(f"{path}: corner '{name}': ")) as caught:
        load(name, path, KIT_HIGHEST)
    assert "above 1.65 V, the highest supply of the kit's Liberty corners (sg13g2_stdcell_fast_1p65V_m40C.lib)" \
        in str(caught.value)


def test_another_entry_above_the_kit_is_refused_too(tmp_path):
    path = corners_file(tmp_path, GOOD_ENTRY + '[[corner]]\nname = "tt_1p80V_25C"\nscale = 0.5\n')
    with pytest.raises(CornerError, match="corner 'tt_1p80V_25C': 1.8 V is above 1.65 V"):
        load("tt_0p30V_25C", path, KIT_HIGHEST)


@pytest.mark.parametrize("scale, refused", [(MIN_SCALE, False), (MIN_SCALE * 0.999, True), (1e-9, True)])
def test_scale_just_below_the_least_is_refused(tmp_path, scale, refused):
    path = corners_file(tmp_path, f'[[corner]]\nname = "ff_1p32V_m40C"\nscale = {scale!r}\n')
    if not refused:
        assert load("ff_1p32V_m40C", path).scale == scale
        return
    with pytest.raises(CornerError, match=re.escape(f"{path}: corner 'ff_1p32V_m40C': scale = {scale!r} is below 0.01")):
        load("ff_1p32V_m40C", path)


def test_least_scale_keeps_every_slew_of_the_kit_grid():
    from spcorner.char import grid_for
    from spcorner.kit import open_kit

    kit = open_kit()
    nominal, _ = kit.template("TIMING_DELAY_7x7ds1")
    slews, _ = grid_for(kit, parse_name("ff_1p32V_m40C", MIN_SCALE))
    assert all(abs(slew / (nominal_slew * MIN_SCALE) - 1) < 0.003 for slew, nominal_slew in zip(slews, nominal))
    # the rounding that made ngspice stop: the smallest slew is gone below 2.7e-5
    assert grid_for(kit, parse_name("ff_1p32V_m40C", 2.7e-5))[0][0] > 0
    assert grid_for(kit, parse_name("ff_1p32V_m40C", 2.6e-5))[0][0] == 0
