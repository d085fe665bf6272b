import types

import pytest

from spcorner import char, energy_check, offgrid, offgrid_delay, offgrid_energy

CORNER = "tt_1p20V_25C"
KEY = "spcorner:liberty:sg13g2_sdfbbp_1/tt_1p20V_25C/present"
SCAN_LINE = "left out: {count} {points} of sg13g2_sdfbbp_1, not in the library (signoff/pending: " + KEY + ")"



@pytest.fixture(autouse=True)
def scan_left_out(monkeypatch):
    """sg13g2_sdfbbp_1 left out at the corner, as it stood until its rebuild."""
    monkeypatch.setattr(char, "LEFT_OUT_CELLS", (char.LeftOutCell("sg13g2_sdfbbp_1", CORNER, KEY, "misses"),))


CHECK = """
[[point]]
cell = "{cell}"
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
table = "rise_constraint"
constrained_slew = 0.25
related_slew = 0.9
"""
DELAY = """
[[point]]
cell = "{cell}"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
table = "cell_rise"
slew = 0.25
load = 0.05
"""
ENERGY = """
[[point]]
cell = "{cell}"
pin = "Q"
related_pin = "CLK"
table = "rise_power"
slew = 0.25
load = 0.05
"""


def point_file(tmp_path, template, cells):
    path = tmp_path / "points.toml"
    path.write_text("".join(template.format(cell=cell) for cell in cells))
    return path


def scan_line(count):
    return SCAN_LINE.format(count=count, points="point" if count == 1 else "points")


class FakeRunner:
    simulated = cached = 0

    def __init__(self, *args, **kwargs):
        pass


@pytest.fixture
def library(tmp_path):
    path = tmp_path / "merged.lib"
    path.write_text("library (x) { }\n")
    return path


# A3 CHECKS

@pytest.fixture
def checks(monkeypatch):
    measured = []

    def measure(point, corner, library, runner):
        measured.append(point["cell"])
        return 0.1, 0.1

    monkeypatch.setattr(offgrid, "measure", measure)
    monkeypatch.setattr(offgrid, "Runner", FakeRunner)
    return measured


def test_check_gate_reports_a_cell_left_out_and_runs_the_rest(tmp_path, library, checks, capsys):
    points = point_file(tmp_path, CHECK, ["sg13g2_sdfbbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1"])
    arguments = ["--corner", CORNER, "--lib", str(library), "--points", str(points)]
    assert offgrid.main(arguments) == 0
    out = capsys.readouterr().out.splitlines()
    assert checks == ["sg13g2_dfrbp_2"]
    assert out[0] == scan_line(2) and out[-1] == "1 passed, 0 failed"


def test_check_gate_whose_points_are_all_left_out_fails(tmp_path, library, checks, capsys):
    points = point_file(tmp_path, CHECK, ["sg13g2_sdfbbp_1"])
    assert offgrid.main(["--corner", CORNER, "--lib", str(library), "--points", str(points)]) == 1
    captured = capsys.readouterr()
    assert checks == [] and captured.out == scan_line(1) + "\n"
    assert f"every point of {points} is on a cell left out of the {CORNER} library" in captured.err


def test_check_gate_runs_the_cell_at_a_corner_it_is_not_left_out_at(tmp_path, library, checks, capsys, monkeypatch):
    monkeypatch.setattr(char, "UNBUILT_CELLS", ())
    points = point_file(tmp_path, CHECK, ["sg13g2_sdfbbp_1"])
    assert offgrid.main(["--corner", "tt_0p30V_25C", "--lib", str(library), "--points", str(points)]) == 0
    assert checks == ["sg13g2_sdfbbp_1"] and "left out" not in capsys.readouterr().out


# A3 ENERGY AND DELAY

class FakePlan:
    slew, load, variants, decks = 0.25, 0.05, [None], []

    def __init__(self, point, setup, groups):
        self.point = point

    def value(self, outcomes):
        return 1.0, None


@pytest.fixture
def planned(monkeypatch):
    """Cells set up by a gate, with every deck, library and OpenSTA step replaced by a fixed value."""
    cells = []

    def make_setup(cell, corner):
        cells.append(cell)
        return types.SimpleNamespace(kit=None)

    # both gates set their cells up through offgrid_energy.make_plans
    monkeypatch.setattr(offgrid_energy, "make_setup", make_setup)
    monkeypatch.setattr(offgrid_energy, "cell_groups", lambda setup: [])
    for module in (offgrid_energy, offgrid_delay):
        monkeypatch.setattr(module, "Plan", FakePlan)
        monkeypatch.setattr(module, "Runner", FakeRunner)
        monkeypatch.setattr(module, "run_decks", lambda decks, runner, jobs: {})
        monkeypatch.setattr(module, "read_library", lambda path: None)
    monkeypatch.setattr(offgrid_energy, "table_value", lambda library, point, slew, load: 1.0)
    monkeypatch.setattr(offgrid_delay, "table_value", lambda library, point, slew, load: (1.0, {}))
    monkeypatch.setattr(offgrid_delay, "opensta", lambda library, cell, lines, folder:
                        {line.split()[0]: [] for line in lines})
    monkeypatch.setattr(offgrid_delay, "sta_value", lambda arcs, point, entries: 1.0)
    return cells


@pytest.mark.parametrize("gate, template", [(offgrid_energy, ENERGY), (offgrid_delay, DELAY)], ids=["energy", "delay"])
def test_gate_reports_a_cell_left_out_and_runs_the_rest(tmp_path, library, planned, capsys, gate, template):
    points = point_file(tmp_path, template, ["sg13g2_sdfbbp_1", "sg13g2_dfrbp_2", "sg13g2_sdfbbp_1", "sg13g2_sdfbbp_1"])
    arguments = ["--corner", CORNER, "--lib", str(library), "--points", str(points), "--build", str(tmp_path)]
    assert gate.main(arguments) == 0
    out = capsys.readouterr().out.splitlines()
    assert planned == ["sg13g2_dfrbp_2"]
    assert out[0] == scan_line(3) and out[-1] == "1 passed, 0 failed"
    assert sum(line.startswith("pass ") for line in out) == 1


@pytest.mark.parametrize("gate, template", [(offgrid_energy, ENERGY), (offgrid_delay, DELAY)], ids=["energy", "delay"])
def test_gate_whose_points_are_all_left_out_fails(tmp_path, library, planned, capsys, gate, template):
    points = point_file(tmp_path, template, ["sg13g2_sdfbbp_1", "sg13g2_sdfbbp_1"])
    arguments = ["--corner", CORNER, "--lib", str(library), "--points", str(points), "--build", str(tmp_path)]
    assert gate.main(arguments) == 1
    captured = capsys.readouterr()
    assert planned == [] and captured.out == scan_line(2) + "\n"
    assert f"every point of {points} is on a cell left out of the {CORNER} library" in captured.err


# Q PLUS Q_N ENERGY

@pytest.fixture
def whole_cell(monkeypatch):
    built = []

    def direct_deck(kit, vdd, slew, loads, cell, held, scale):
        built.append(cell)
        return types.SimpleNamespace(info={"window": 1e-9})

    class Runner(FakeRunner):
        def run(self, deck):
            return types.SimpleNamespace(measured=True, values={})

    monkeypatch.setattr(energy_check, "open_kit", lambda: types.SimpleNamespace(highest_supply=None))
    monkeypatch.setattr(energy_check, "direct_deck", direct_deck)
    monkeypatch.setattr(energy_check, "Runner", Runner)
    monkeypatch.setattr(energy_check, "table_energy", lambda *args: {"rise": 0.05, "fall": 0.04})
    monkeypatch.setattr(energy_check, "direct_energy", lambda *args: {"rise": 0.05, "fall": 0.04})
    return built


def test_energy_check_reports_the_scan_flip_flop_left_out_and_runs_the_other(library, whole_cell, capsys):
    assert energy_check.main(["--lib", str(library)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert whole_cell == ["sg13g2_dfrbp_2"]
    assert out[0] == scan_line(2) and out[-1] == "2 passed, 0 failed"


def test_energy_check_whose_cells_are_all_left_out_fails(monkeypatch, library, whole_cell, capsys):
    monkeypatch.setattr(energy_check, "CELLS", {"sg13g2_sdfbbp_1": energy_check.CELLS["sg13g2_sdfbbp_1"]})
    assert energy_check.main(["--lib", str(library)]) == 1
    captured = capsys.readouterr()
    assert whole_cell == [] and captured.out == scan_line(2) + "\n"
    assert "every cell is left out of the tt_1p20V_25C library" in captured.err
