import pytest

from spcorner import energy_sign


def library(tmp_path, passive=((0.002, -0.001), (0.003, 0.001)), clock=((0.05, 0.03), (0.04, 0.02))):
    """A cell with two passive states of D and the two CLK edges of Q and Q_N; values in pJ."""
    rows = lambda values: ", ".join(f'"{value:g}"' for value in values)
    text = ["library (tiny) {", "  cell (cellx) {"]
    text += ["    pin (D) {"]
    for n, (rise, fall) in enumerate(passive):
        text += [f'      internal_power () {{ when : "S{n}"; rise_power (p) {{ values ({rows([rise])}); }} '
                 f'fall_power (p) {{ values ({rows([fall])}); }} }}']
    text += ["    }"]
    for pin, (rise, fall) in zip(("Q", "Q_N"), clock):
        text += [f'    pin ({pin}) {{ internal_power () {{ related_pin : "CLK"; rise_power (p) {{ values ({rows([rise])}); }} '
                 f'fall_power (p) {{ values ({rows([fall])}); }} }} }}']
    text += ["  }", "}"]
    path = tmp_path / "tiny.lib"
    path.write_text("\n".join(text) + "\n")
    return path


def run(path, capsys):
    code = energy_sign.main(["--lib", str(path)])
    return code, capsys.readouterr().out


def test_cycles_above_minus_the_floor_pass(tmp_path, capsys):
    # the whole cell from CLK is 0.14 pJ, so the floor is 1.4 fJ; the least cycle is +1 fJ
    code, out = run(library(tmp_path), capsys)
    assert code == 0 and "least +1.0000 fJ (cycle of D when S0)" in out and "floor -1.4000 fJ" in out


@pytest.mark.parametrize("passive", [((0.002, -0.003401), (0.003, 0.001)), ((0.003, 0.001), (0.002, -0.003401))],
                         ids=["first state", "second state"])
def test_a_cycle_just_past_the_floor_fails_in_either_state(tmp_path, capsys, passive):
    code, out = run(library(tmp_path, passive=passive), capsys)
    assert code == 1 and "FAIL cellx: least -1.4010 fJ" in out


def test_a_cycle_at_the_floor_passes(tmp_path, capsys):
    code, _ = run(library(tmp_path, passive=((0.002, -0.0034), (0.003, 0.001))), capsys)
    assert code == 0


def test_energies_of_the_wrong_sign_fail(tmp_path, capsys):
    flipped = library(tmp_path, passive=((-0.002, -0.001), (-0.003, -0.001)), clock=((0.05, 0.03), (0.04, 0.02)))
    assert run(flipped, capsys)[0] == 1
    whole = library(tmp_path, clock=((-0.05, -0.03), (-0.04, -0.02)))
    code, out = run(whole, capsys)
    assert code == 1 and "not positive" in out


def test_missing_or_garbled_library_fails(tmp_path, capsys):
    assert run(tmp_path / "none.lib", capsys)[0] == 1
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library (x) { cell (c) { pin (D) { internal_power () { rise_power (p) { values ("a, b"); } } } } }\n')
    code, out = run(garbled, capsys)
    assert code == 1 and "FAIL" in out
