import math

import pytest

from lipwend import classe


def test_raab_textbook_case():
    # 5 V, 1 W, 1 MHz, Q_L 5, ideal switch: values worked on a calculator
    network = classe.load_network(5.0, 0.0, 1.0, 1e6, 5.0)
    assert network.r_e_ohm == pytest.approx(14.420, rel=1e-4)
    assert network.idc_a == pytest.approx(0.200, rel=1e-6)
    assert network.c_shunt_f == pytest.approx(2.0270e-9, rel=1e-4)
    assert network.l0_h == pytest.approx(11.475e-6, rel=1e-4)
    assert network.c0_f == pytest.approx(2.8687e-9, rel=1e-4)
    assert network.vds_peak_v == pytest.approx(17.81, rel=1e-3)


def test_pa35_main_stage_case():
    # 0.7 V, 0.15 V knee, 8.5 dBm, 3.5 GHz, Q_L 5
    network = classe.load_network(0.7, 0.15, 7.0795e-3, 3.5e9, 5.0)
    assert network.r_e_ohm == pytest.approx(24.646, rel=1e-3)
    assert network.c_shunt_f == pytest.approx(338.8e-15, rel=1e-3)
    assert network.l0_h == pytest.approx(5.604e-9, rel=1e-3)
    assert network.c0_f == pytest.approx(479.5e-15, rel=1e-3)
    assert network.isw_peak_a == pytest.approx(36.84e-3, rel=1e-3)


def test_series_resonator_holds_excess_reactance():
    network = classe.load_network(0.7, 0.1, 5e-3, 3.5e9, 4.0)
    omega = 2 * math.pi * network.f0_hz
    excess = omega * network.l0_h - 1 / (omega * network.c0_f)
    assert excess == pytest.approx(1.1525 * network.r_e_ohm, rel=1e-4)


def test_switch_width_and_shunt():
    network = classe.load_network(0.7, 0.15, 7.0795e-3, 3.5e9, 5.0)
    width = classe.switch_width_um(network, 1600.0, 0.1)
    assert width == pytest.approx(1600.0 / 2.4646, rel=1e-3)
    # 0.18365 / (2 pi 3.5 GHz * 24.646 ohm)
    assert network.c_shunt_f == pytest.approx(338.8e-15, rel=1e-3)


@pytest.mark.parametrize("args, word", [
    ((0.0, 0.0, 1e-3, 3.5e9, 5.0), "supply"),
    ((0.7, 0.7, 1e-3, 3.5e9, 5.0), "knee"),
    ((0.7, -0.1, 1e-3, 3.5e9, 5.0), "knee"),
    ((0.7, 0.1, -1e-3, 3.5e9, 5.0), "power"),
    ((0.7, 0.1, 1e-3, 3.5e9, 1.15), "Q_L"),
])
def test_bad_network_inputs(args, word):
    with pytest.raises(classe.SizingError, match=word):
        classe.load_network(*args)


def test_q_just_above_excess_is_accepted():
    assert classe.load_network(0.7, 0.1, 1e-3, 3.5e9, 1.16).c0_f > 0


def test_bad_switch_inputs():
    network = classe.load_network(0.7, 0.15, 7e-3, 3.5e9, 5.0)
    with pytest.raises(classe.SizingError):
        classe.switch_width_um(network, -1.0, 0.1)
    with pytest.raises(classe.SizingError):
        classe.switch_width_um(network, 1600.0, 1.0)
