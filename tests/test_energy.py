import pytest

from spcorner.groups import internal_energy

VDD = 1.2
WINDOW = 1e-9
LOAD = 10e-15


def test_hand_calculation():
    # supply 1.2 * 5e-14 = 6e-14, leakage 1.2 * 1e-9 * 1e-9 = 1.2e-18, load 10e-15 * 1.44 = 1.44e-14
    energy = internal_energy(VDD, -5e-14, WINDOW, -1e-9, -1e-9, LOAD)
    assert energy == pytest.approx(4.55988e-14, rel=1e-12, abs=0)


def test_charging_the_load_alone_is_no_internal_energy():
    # The supply delivers C*V^2 to charge a load, half of it stored and half lost in the pull-up.
    load_energy = LOAD * VDD * VDD
    energy = internal_energy(VDD, -LOAD * VDD, WINDOW, 0.0, 0.0, LOAD)
    assert abs(energy) <= 1e-12 * load_energy


@pytest.mark.parametrize("before, after", [(-1e-9, -1e-9), (-1e-9, -3e-9), (-3e-9, -1e-9)])
def test_leakage_alone_is_no_internal_energy(before, after):
    charge = 0.5 * (before + after) * WINDOW
    energy = internal_energy(VDD, charge, WINDOW, before, after, 0.0)
    assert abs(energy) <= 1e-12 * abs(VDD * charge)


def test_leakage_is_subtracted():
    without = internal_energy(VDD, -5e-14, WINDOW, 0.0, 0.0, 0.0)
    with_leakage = internal_energy(VDD, -5e-14, WINDOW, -2e-9, -2e-9, 0.0)
    assert without - with_leakage == pytest.approx(VDD * 2e-9 * WINDOW, rel=1e-9)
