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
                                                    "constraints": [fresh]}))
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
