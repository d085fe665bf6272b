import pytest

from spcorner import energy_check
from spcorner.energy_check import direct_energy, table_energy, within

LIB = """library (x) {
  delay_model : table_lookup;
  power_lut_template (p) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.3");
    index_2 ("0.01, 0.1");
  }
  cell (sg13g2_dfrbp_2) {
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        rise_power (p) { values ("1, 2", "3, 4"); }
        fall_power (p) { values ("5, 6", "7, 8"); }
      }
    }
    pin (Q_N) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        rise_power (p) { values ("0.1, 0.2", "0.3, 0.4"); }
        fall_power (p) { values ("0.01, 0.02", "0.03, 0.04"); }
      }
    }
  }
}
"""


def test_within_ten_percent_or_one_femtojoule():
    assert within(0.110, 0.100)
    assert not within(0.1101, 0.100)
    assert within(0.0899 + 0.0002, 0.100)
    assert not within(0.0899, 0.100)
    assert within(0.0019, 0.001)          # the 1 fJ floor
    assert not within(0.00201, 0.001)


def test_double_counted_energy_fails():
    assert not within(2 * 0.0317, 0.0317)


def test_table_sum_pairs_q_and_q_n_by_edge(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIB)
    edges = table_energy(path, "sg13g2_dfrbp_2", 0.1, {"Q": 0.01, "Q_N": 0.1})
    assert edges["rise"] == pytest.approx(1 + 0.02)     # Q rises while Q_N falls
    assert edges["fall"] == pytest.approx(5 + 0.2)


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(LIB.replace("sg13g2_dfrbp_2", "other"))
    with pytest.raises(SystemExit):
        table_energy(path, "sg13g2_dfrbp_2", 0.1, {"Q": 0.01, "Q_N": 0.01})


def test_missing_library_fails(tmp_path, capsys):
    assert energy_check.main(["--lib", str(tmp_path / "none.lib")]) == 1
    assert "none.lib" in capsys.readouterr().err


def test_direct_energy_hand_calculation():
    values = {"charge_rise": -5e-14, "quiet_before_rise": -1e-9, "quiet_after_rise": -1e-9,
              "charge_fall": -2e-14, "quiet_before_fall": 0.0, "quiet_after_fall": 0.0}
    edges = direct_energy(values, 1.2, 1e-9, {"Q": 0.01, "Q_N": 0.02})
    assert edges["rise"] == pytest.approx((6e-14 - 1.2e-18 - 1.44e-14) * 1e12)
    assert edges["fall"] == pytest.approx((2.4e-14 - 2.88e-14) * 1e12)


@pytest.mark.parametrize("when, rise", [("!SCE", 1 + 0.02), ("SCE", None)])
def test_table_sum_takes_the_when_asked_for(tmp_path, when, rise):
    path = tmp_path / "x.lib"
    path.write_text(LIB.replace('related_pin : "CLK";', 'related_pin : "CLK"; when : "!SCE";'))
    if rise is None:
        with pytest.raises(SystemExit, match="when SCE"):
            table_energy(path, "sg13g2_dfrbp_2", 0.1, {"Q": 0.01, "Q_N": 0.1}, when)
    else:
        assert table_energy(path, "sg13g2_dfrbp_2", 0.1, {"Q": 0.01, "Q_N": 0.1}, when)["rise"] == pytest.approx(rise)
        with pytest.raises(SystemExit, match="lacks CLK internal power"):
            table_energy(path, "sg13g2_dfrbp_2", 0.1, {"Q": 0.01, "Q_N": 0.1})


def test_scan_flip_flop_deck_holds_its_other_pins():
    from spcorner.kit import open_kit

    deck = energy_check.direct_deck(open_kit(), 1.2, 0.25, {"Q": 0.05, "Q_N": 0.12}, "sg13g2_sdfbbp_1",
                                    energy_check.CELLS["sg13g2_sdfbbp_1"][1])
    assert "xdut q qn clk d rb scd sce set_b vdd vss sg13g2_sdfbbp_1" in deck.text
    assert "vset_b set_b 0 1.2" in deck.text and "vsce sce 0 0" in deck.text
    with pytest.raises(SystemExit, match="SCD, SCE, SET_B"):
        energy_check.direct_deck(open_kit(), 1.2, 0.25, {"Q": 0.05, "Q_N": 0.12}, "sg13g2_sdfbbp_1")
