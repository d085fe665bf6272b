import pytest

from spcorner.char import INDEX_FILE, CharError, read_index
from spcorner.kit import open_kit

KIT_SLEWS = "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074"
KIT_LOADS = "0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3"


@pytest.fixture(scope="module")
def kit():
    return open_kit()


def write(tmp_path, slews=KIT_SLEWS, loads=KIT_LOADS):
    path = tmp_path / "index.toml"
    path.write_text(f"slews = [{slews}]\nloads = [{loads}]\n")
    return path


def test_committed_index_holds_the_kit_grid(kit):
    slews, loads = read_index(kit, INDEX_FILE)
    kit_slews, kit_loads = kit.template("TIMING_DELAY_7x7ds1")
    assert set(kit_slews) <= set(slews) and set(kit_loads) <= set(loads)


def test_added_point_is_read(kit, tmp_path):
    slews, loads = read_index(kit, write(tmp_path, loads="0.001, 0.005, " + KIT_LOADS[7:]))
    assert loads[:3] == [0.001, 0.005, 0.0234]


def test_missing_index_fails_naming_it(kit, tmp_path):
    with pytest.raises(CharError, match="index.toml not found"):
        read_index(kit, tmp_path / "index.toml")


def test_garbled_index_fails_naming_it(kit, tmp_path):
    path = tmp_path / "index.toml"
    path.write_text("slews = [0.0186,\n")
    with pytest.raises(CharError, match="index.toml"):
        read_index(kit, path)


@pytest.mark.parametrize("slews, loads, message", [
    (KIT_SLEWS, "0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18", "loads leaves out the kit's points"),
    (KIT_SLEWS, "0.0234, 0.001, 0.039, 0.0648, 0.108, 0.18, 0.3", "loads is not increasing"),
    ("0.0186", KIT_LOADS, "slews must be a list of at least two"),
    (KIT_SLEWS, "0, " + KIT_LOADS, "loads must be a list of at least two positive"),
])
def test_bad_index_fails(kit, tmp_path, slews, loads, message):
    with pytest.raises(CharError, match=message):
        read_index(kit, write(tmp_path, slews, loads))
