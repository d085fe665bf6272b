import re
from pathlib import Path

import pytest

from spcorner.kit import KIT, Kit, KitError, open_kit, parse_subckts, read_header

CASES = Path(__file__).parent / "cases" / "kit"


@pytest.fixture
def tiny() -> Kit:
    return Kit(root=CASES, name=KIT)


# OPENING THE KIT

def test_open_kit_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        open_kit()


def test_open_kit_other_name_fails_naming_it():
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        open_kit(root=CASES, name="nokit")


def test_open_kit_without_kit_folder_fails(tmp_path):
    with pytest.raises(KitError, match=re.escape(f"kit folder not found: {tmp_path / KIT}")):
        open_kit(root=tmp_path)


def test_open_kit_on_tiny_tree(tiny):
    assert open_kit(root=CASES).base == tiny.base


# MISSING FILES

@pytest.mark.parametrize("read, file", [
    (lambda kit: kit.spiceinit, "libs.tech/ngspice/.spiceinit"),
    (lambda kit: kit.mos_lib, "libs.tech/ngspice/models/cornerMOSlv.lib"),
    (lambda kit: kit.netlist, "spice/sg13g2_stdcell.spice"),
    (lambda kit: kit.lef, "lef/sg13g2_stdcell.lef"),
    (lambda kit: kit.liberty(), "lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
    (lambda kit: kit.thresholds, "lib/sg13g2_stdcell_typ_1p20V_25C.lib"),
], ids=["spiceinit", "cornerMOSlv", "netlist", "lef", "liberty", "thresholds"])
def test_missing_kit_file_fails_naming_it(tmp_path, read, file):
    (tmp_path / KIT).mkdir()
    with pytest.raises(KitError, match="not found") as caught:
        read(Kit(root=tmp_path, name=KIT))
    assert file in str(caught.value)
    assert str(tmp_path) in str(caught.value)


def test_tiny_tree_without_spiceinit_fails(tiny):
    with pytest.raises(KitError, match=r"kit \.spiceinit not found: .*libs\.tech/ngspice/\.spiceinit"):
        tiny.spiceinit


def test_liberty_of_absent_corner_fails_naming_file(tiny):
    with pytest.raises(KitError, match="sg13g2_stdcell_typ_0p30V_25C.lib"):
        tiny.liberty("typ_0p30V_25C")


# LIBERTY HEADER

def test_tiny_header(tiny):
    assert tiny.thresholds["slew_lower_threshold_pct_rise"] == 10.0
    assert tiny.thresholds["slew_upper_threshold_pct_fall"] == 90.0
    assert tiny.thresholds["slew_derate_from_library"] == 0.5
    assert tiny.template("tiny_2x2") == [[0.1, 0.5], [0.01, 0.1]]


def test_header_without_threshold_fails_naming_key_and_file():
    path = CASES / "header_no_slew_upper_fall.lib"
    with pytest.raises(KitError, match="header has no slew_upper_threshold_pct_fall") as caught:
        read_header(path)
    assert str(path) in str(caught.value)


def test_garbled_header_fails_naming_file():
    path = CASES / "header_garbled.lib"
    with pytest.raises(KitError, match="Liberty header cannot be parsed") as caught:
        read_header(path)
    assert str(path) in str(caught.value)


def test_header_value_not_a_number_fails():
    path = CASES / "header_not_number.lib"
    with pytest.raises(KitError, match="input_threshold_pct_rise is not a number: 'fifty'") as caught:
        read_header(path)
    assert str(path) in str(caught.value)


def test_unknown_template_fails(tiny):
    with pytest.raises(KitError, match="no table template tiny_7x7"):
        tiny.template("tiny_7x7")


# NETLIST AND LEF

def test_subckt_and_ports(tiny):
    assert tiny.ports("tiny_inv_1") == ["Y", "A", "VDD", "VSS"]
    assert tiny.subckt("tiny_inv_1").splitlines()[-1] == ".ends"


def test_garbled_subckt_line_fails_naming_file_and_line():
    path = CASES / "garbled_subckt.spice"
    with pytest.raises(KitError, match="unexpected line in .subckt tiny_inv_1: GP0") as caught:
        parse_subckts(path)
    assert f"{path}:4:" in str(caught.value)


def test_subckt_without_ends_fails(tmp_path):
    path = tmp_path / "open.spice"
    path.write_text(".subckt tiny_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=640.00n l=130.00n\n")
    with pytest.raises(KitError, match=re.escape(f"{path}: .subckt tiny_inv_1 has no .ends")):
        parse_subckts(path)


def test_subckt_of_unknown_cell_fails_naming_netlist(tiny):
    with pytest.raises(KitError, match="cell tiny_nand2_1 has no subckt in") as caught:
        tiny.subckt("tiny_nand2_1")
    assert str(tiny.netlist) in str(caught.value)


def test_area(tiny):
    assert tiny.area("tiny_inv_1") == pytest.approx(1.44 * 3.78)


def test_area_of_cell_not_in_lef_fails(tiny):
    with pytest.raises(KitError, match="cell tiny_nand2_1 has no MACRO in") as caught:
        tiny.area("tiny_nand2_1")
    assert str(tiny.lef) in str(caught.value)


def test_continued_subckt_line_keeps_every_port(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt two_port A\n+ Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\n+ l=130n\n.ends\n")
    subckts = parse_subckts(path)
    assert subckts["two_port"].splitlines()[0].split()[2:] == ["A", "Y", "VDD", "VSS"]
    assert "l=130n" in subckts["two_port"].splitlines()[1]


# SUPPLIES OF THE KIT'S LIBERTY CORNERS

def kit_with_libraries(tmp_path, texts: dict[str, str]) -> Kit:
    folder = tmp_path / KIT / "libs.ref/sg13g2_stdcell/lib"
    folder.mkdir(parents=True)
    for name, text in texts.items():
        (folder / name).write_text(text)
    return Kit(root=tmp_path, name=KIT)


def library(volts: str) -> str:
    return f"library (x) {{\n  nom_voltage : {volts};\n  cell (a) {{\n    nom_voltage : 9;\n  }}\n}}\n"


def test_highest_supply_is_the_greatest_of_the_kits_corners(tmp_path):
    for order in (("1.65", "1.08"), ("1.08", "1.65")):
        kit = kit_with_libraries(tmp_path / "_".join(order), {"sg13g2_stdcell_a.lib": library(order[0]),
                                                                  "sg13g2_stdcell_b.lib": library(order[1])})
        highest = "sg13g2_stdcell_a.lib" if order[0] == "1.65" else "sg13g2_stdcell_b.lib"
        assert kit.highest_supply == (1650, highest)


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  cell (a) {\n  }\n}\n", "header gives nom_voltage 0 times, not once"),
    ("library (x) {\n  nom_voltage : 1.2;\n  nom_voltage : 1.3;\n}\n", "header gives nom_voltage 2 times, not once"),
    (library("high"), "header nom_voltage is not a number: 'high'"),
    (library("0"), "header nom_voltage 0 is not above zero"),
], ids=["missing", "twice", "garbled", "zero"])
def test_bad_nominal_voltage_names_the_file(tmp_path, text, message):
    kit = kit_with_libraries(tmp_path, {"sg13g2_stdcell_typ_1p20V_25C.lib": library("1.2"),
                                        "sg13g2_stdcell_bad.lib": text})
    with pytest.raises(KitError, match=re.escape(f"{kit.base}/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_bad.lib: {message}")):
        kit.highest_supply


def test_kit_without_liberty_fails_naming_the_folder(tmp_path):
    kit = kit_with_libraries(tmp_path, {})
    with pytest.raises(KitError, match=re.escape(f"no kit Liberty (sg13g2_stdcell_*.lib) in {kit.base}")):
        kit.highest_supply
