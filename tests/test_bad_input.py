import importlib.util
import shutil
from pathlib import Path

import pytest

from spcorner import char
from spcorner.char import CharError, characterise
from spcorner.corners import CornerError
from spcorner.merge import MergeError
from test_char import DeckGroup, with_groups
from test_sim import rc_deck

REPO = Path(__file__).resolve().parent.parent
CELL = "sg13g2_dfrbp_2"
NOMINAL_FRAGMENT = REPO / "lib" / "tt_1p20V_25C" / f"{CELL}.lib"



def corner_report():
    spec = importlib.util.spec_from_file_location("corner_report", REPO / "tools" / "corner_report.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def project(tmp_path, corners: str) -> Path:
    """A checkout of the cell descriptions with its own corners.toml."""
    root = tmp_path / "root"
    root.mkdir()
    (root / "corners.toml").write_text(corners)
    shutil.copytree(REPO / "cells", root / "cells")
    return root


def entry(name: str, scale) -> str:
    return f'[[corner]]\nname = "{name}"\nscale = {scale}\n'


def relabelled(corner: str) -> str:
    """The committed nominal fragment under another corner's name, its voltage and temperature unchanged."""
    return NOMINAL_FRAGMENT.read_text().replace("tt_1p20V_25C", corner)


# CORNERS

def test_corner_above_the_kits_highest_supply_is_refused(tmp_path):
    root = project(tmp_path, entry("tt_5p00V_25C", 0.3))
    with pytest.raises(CornerError) as caught:
        char.make_setup(CELL, "tt_5p00V_25C", root)
    message = str(caught.value)
    assert message.startswith(f"{root / 'corners.toml'}: corner 'tt_5p00V_25C'")
    assert "5 V is above 1.65 V, the highest supply of the kit's Liberty corners" in message


def test_scale_that_rounds_slews_to_zero_is_refused(tmp_path):
    root = project(tmp_path, entry("tt_0p30V_25C", "1e-9"))
    with pytest.raises(CornerError) as caught:
        char.make_setup(CELL, "tt_0p30V_25C", root)
    assert str(caught.value).startswith(f"{root / 'corners.toml'}: corner 'tt_0p30V_25C': scale = 1e-09 is below")


# FRAGMENTS OF ANOTHER CORNER

@pytest.mark.parametrize("corner, attribute", [("tt_0p50V_25C", "nom_voltage"), ("tt_1p20V_m40C", "nom_temperature")])
def test_fragment_of_another_supply_or_temperature_is_not_merged(tmp_path, corner, attribute):
    root = tmp_path / "root"
    fragment = root / "lib" / corner / f"{CELL}.lib"
    fragment.parent.mkdir(parents=True)
    fragment.write_text(relabelled(corner))
    with pytest.raises(MergeError, match=f"{fragment}: {attribute} is "):
        char.merge_corner(corner, tmp_path / "build", root)
    assert not (tmp_path / "build" / "lib").exists()


def test_fragment_of_another_supply_is_not_promoted(tmp_path):
    root, build = tmp_path / "root", tmp_path / "build"
    fresh = build / "frag" / "tt_0p50V_25C" / f"{CELL}.lib"
    fresh.parent.mkdir(parents=True)
    fresh.write_text(relabelled("tt_0p50V_25C"))
    with pytest.raises(MergeError, match=f"{fresh}: nom_voltage is 1.2, corner tt_0p50V_25C is at 0.5 V"):
        char.promote(CELL, "tt_0p50V_25C", build, root)
    assert not (root / "lib").exists()


# CELL DESCRIPTIONS CUT SHORT

@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_dlhrq_1", "sg13g2_dllrq_1",
                                  "sg13g2_slgcp_1"])
def test_description_cut_before_its_power_part_is_refused(tmp_path, cell):
    root = project(tmp_path, "")
    path = root / "cells" / f"{cell}.toml"
    text = path.read_text()
    path.write_text(text[:text.index("[[internal_power]]")])
    with pytest.raises(CharError) as caught:
        char.read_cell(cell, root / "cells")
    assert str(caught.value) == (f"{path}: the description has no internal_power, leakage_power; it was cut short "
                                 "or edited, so regenerate it with tools/describe_cell.py")


@pytest.mark.parametrize("cell, part", [("sg13g2_dfrbp_2", "ff"), ("sg13g2_sdfbbp_1", "ff"), ("sg13g2_dlhrq_1", "latch"),
                                        ("sg13g2_slgcp_1", "statetable")])
def test_description_cut_before_its_state_is_one_line_naming_the_file(tmp_path, cell, part):
    root = project(tmp_path, "")
    path = root / "cells" / f"{cell}.toml"
    text = path.read_text()
    path.write_text(text[:text.index(f"\n[{part}]") + 1])
    with pytest.raises(CharError) as caught:
        char.group_names(cell, "tt_1p20V_25C", root)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"{path}: the description has no {part}, ")


# TEMPERATURE OUTSIDE THE MODELS

def test_corner_at_150_c_is_logged_and_reported(monkeypatch, tmp_path):
    root = project(tmp_path, entry("tt_0p30V_150C", 2549) + entry("tt_0p30V_125C", 2549) + entry("tt_0p30V_m40C", 2549))
    with_groups(monkeypatch, DeckGroup("fake", [rc_deck("rc_step.sp", name="fake/step")]))
    logged = []
    characterise(CELL, "tt_0p30V_150C", tmp_path / "build", root=root, log=logged.append)
    assert logged[0] == ("tt_0p30V_150C: 150 C lies outside the device models' -40 C to 125 C range, "
                         "so every figure at this corner is model extrapolation")
    for inside in ("tt_0p30V_125C", "tt_0p30V_m40C"):
        logged = []
        characterise(CELL, inside, tmp_path / "build", root=root, log=logged.append)
        assert not any("extrapolation" in line for line in logged)

    report = tmp_path / "corners.md"
    assert corner_report().main(["--corners", str(root / "corners.toml"), "--out", str(report)]) == 0
    rows = {line.split("|")[1].strip(" `"): line for line in report.read_text().splitlines()
            if line.startswith("| `")}
    assert rows["tt_0p30V_150C"] == "| `tt_0p30V_150C` | tt | 0.3 | 150 | 2549 | extrapolated |"
    assert rows["tt_0p30V_125C"].endswith("| inside |")
    assert rows["tt_0p30V_m40C"].endswith("| inside |")
    assert rows["tt_1p20V_25C"] == "| `tt_1p20V_25C` | tt | 1.2 | 25 | 1 | inside |"
