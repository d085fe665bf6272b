import json
from pathlib import Path

import pytest

from spcorner.char import ROOT, CharError, meas_folder, write_cell
from spcorner.liberty import LibertyError, measured_keys, printed, read_back, without

FRAGMENTS = sorted((ROOT / "lib").glob("tt_*/*.lib"))


@pytest.mark.parametrize("path", FRAGMENTS, ids=[f"{path.parent.name}/{path.stem}" for path in FRAGMENTS])
def test_every_committed_fragment_read_back_is_written_again_byte_for_byte(path, tmp_path):
    written = write_cell(path.stem, path.parent.name, tmp_path, committed=True)
    assert written.read_text() == path.read_text()


def test_a_group_run_again_replaces_its_own_tables_and_nothing_else(tmp_path):
    cell, corner = "sg13g2_dfrbp_2", "tt_1p20V_25C"
    committed = ROOT / "lib" / corner / f"{cell}.lib"
    old = read_back(committed.read_text(), cell, committed)
    hold = [entry for entry in old["constraints"] if entry["timing_type"] == "hold_rising"]
    assert len(hold) == 1
    fresh = dict(hold[0], tables={name: [[printed(value + 1.0) for value in row] for row in values]
                                  for name, values in hold[0]["tables"].items()})
    folder = meas_folder(tmp_path, corner, cell)
    folder.mkdir(parents=True)
    (folder / "hold_D.json").write_text(json.dumps({"cell": cell, "corner": corner, "group": "hold_D",
                                                    "keep_units": 8.0, "constraints": [fresh]}))
    written = write_cell(cell, corner, tmp_path, committed=True)
    new = read_back(written.read_text(), cell, written)
    keys = measured_keys({"constraints": [fresh]})
    assert without(new, keys) == without(old, keys)
    assert [entry for entry in new["constraints"] if entry["timing_type"] == "hold_rising"] == [fresh]


def test_without_committed_a_missing_measurement_fails_naming_it(tmp_path):
    with pytest.raises(CharError, match=r"measurement .*\.json is missing"):
        write_cell("sg13g2_dfrbp_2", "tt_1p20V_25C", tmp_path)


def test_a_missing_committed_fragment_fails_naming_it(tmp_path):
    # the scan flip-flop has no fragment at tt_0p50V_25C
    with pytest.raises(CharError, match=r"lib/tt_0p50V_25C/sg13g2_sdfbbp_1\.lib not found"):
        write_cell("sg13g2_sdfbbp_1", "tt_0p50V_25C", tmp_path, committed=True)
    assert not (tmp_path / "frag").exists()


@pytest.mark.parametrize("text, message", [
    ("library (x) { cell (sg13g2_dfrbp_2) { area : 1;", "not a Liberty library"),
    ("library (x) { cell (other) { area : 1; } }", "0 groups of cell sg13g2_dfrbp_2"),
    ("library (x) { cell (sg13g2_dfrbp_2) { pin (D) { timing () { related_pin : \"CLK\"; "
     "rise_constraint (none) { values (\"1, 2\"); } } } } }", "template none, which the fragment does not define"),
], ids=["cut short", "another cell", "unknown template"])
def test_a_garbled_fragment_fails_naming_it(text, message):
    with pytest.raises(LibertyError, match=f"frag.lib: .*{message}"):
        read_back(text, "sg13g2_dfrbp_2", Path("frag.lib"))


def root_with(tmp_path, cell: str, corner: str, edit) -> Path:
    """A checkout root whose committed fragment of cell at corner is edited."""
    root = tmp_path / "root"
    (root / "lib" / corner).mkdir(parents=True)
    (root / "cells").symlink_to(ROOT / "cells")
    (root / "corners.toml").symlink_to(ROOT / "corners.toml")
    source = ROOT / "lib" / corner / f"{cell}.lib"
    (root / "lib" / corner / f"{cell}.lib").write_text(edit(source.read_text()))
    return root


def fresh_group(tmp_path, cell, corner, name, entries):
    folder = meas_folder(tmp_path / "build", corner, cell)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.json").write_text(json.dumps({"cell": cell, "corner": corner, "group": name,
                                                     "keep_units": 8.0, "constraints": entries}))


def test_check_tables_of_another_keep_window_are_not_read_back(tmp_path):
    cell, corner = "sg13g2_dfrbp_2", "tt_1p20V_25C"
    root = root_with(tmp_path, cell, corner, lambda text: text.replace("over the keep window, 8 time units",
                                                                       "over the keep window, 2 time units"))
    with pytest.raises(CharError, match="does not state today's keep window, so the check tables of hold_D, "
                                        "removal_RESET_B cannot be read back"):
        write_cell(cell, corner, tmp_path / "build", root=root, committed=True)
    # with both groups run again, the rest reads back
    old = read_back((root / "lib" / corner / f"{cell}.lib").read_text(), cell, "old")
    for name, timing_type in (("hold_D", "hold_rising"), ("removal_RESET_B", "removal_rising")):
        fresh_group(tmp_path, cell, corner, name, [entry for entry in old["constraints"]
                                                   if entry["timing_type"] == timing_type])
    assert write_cell(cell, corner, tmp_path / "build", root=root, committed=True).is_file()


def test_a_group_run_again_on_another_index_gets_its_own_template(tmp_path):
    cell, corner = "sg13g2_dfrbp_2", "tt_1p20V_25C"
    committed = ROOT / "lib" / corner / f"{cell}.lib"
    old = read_back(committed.read_text(), cell, committed)
    (hold,) = [entry for entry in old["constraints"] if entry["timing_type"] == "hold_rising"]
    fewer = dict(hold, index_1=hold["index_1"][:-1],
                 tables={name: values[:-1] for name, values in hold["tables"].items()})
    fresh_group(tmp_path, cell, corner, "hold_D", [fewer])
    written = write_cell(cell, corner, tmp_path / "build", committed=True)
    new = read_back(written.read_text(), cell, written)
    assert [entry for entry in new["constraints"] if entry["timing_type"] == "hold_rising"] == [fewer]
    setup = [entry for entry in new["constraints"] if entry["timing_type"] == "setup_rising"]
    assert setup == [entry for entry in old["constraints"] if entry["timing_type"] == "setup_rising"]
    assert written.read_text().count("lu_table_template (constraint_6x7_") == 1


@pytest.mark.parametrize("stamp", [None, 2.0], ids=["no stamp", "another window"])
def test_a_measurement_of_another_keep_window_is_refused_naming_it(tmp_path, stamp):
    cell, corner = "sg13g2_dfrbp_2", "tt_1p20V_25C"
    committed = ROOT / "lib" / corner / f"{cell}.lib"
    old = read_back(committed.read_text(), cell, committed)
    folder = meas_folder(tmp_path, corner, cell)
    folder.mkdir(parents=True)
    data = {"cell": cell, "corner": corner, "group": "hold_D",
            "constraints": [entry for entry in old["constraints"] if entry["timing_type"] == "hold_rising"]}
    if stamp is not None:
        data["keep_units"] = stamp
    (folder / "hold_D.json").write_text(json.dumps(data))
    with pytest.raises(CharError, match=r"hold_D\.json states (no keep window|a keep window of 2 time units), "
                                        r"not today's 8"):
        write_cell(cell, corner, tmp_path, committed=True)
    data["keep_units"] = 8.0
    (folder / "hold_D.json").write_text(json.dumps(data))
    assert write_cell(cell, corner, tmp_path, committed=True).read_text() == committed.read_text()
