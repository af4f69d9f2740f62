import cmath
import math

import numpy as np
import pytest

from lipwend import classe


@pytest.fixture(scope="module")
def raab():
    net = classe.solve(classe.Shape(classe.INFINITE, classe.INFINITE))
    return net, classe.figures(net)


# HAND-SOLVED LIMITS

def test_raab_closed_forms(raab):
    # Q_L and feed infinite: 8/(pi^2+4), 8/(pi (pi^2+4)), pi (pi^2-4)/16, Vpk 3.562, Ipk/Idc 2.862
    net, figures = raab
    assert classe.K_LOAD == pytest.approx(0.576801, abs=1e-6)
    assert classe.K_SHUNT == pytest.approx(0.183601, abs=1e-6)
    assert classe.K_EXCESS == pytest.approx(1.152495, abs=1e-6)
    assert net.shunt == pytest.approx(classe.K_SHUNT, rel=1e-3)
    assert net.excess == pytest.approx(classe.K_EXCESS, rel=1e-3)
    assert figures.k_load == pytest.approx(classe.K_LOAD, rel=1e-3)
    assert figures.idc == pytest.approx(classe.K_LOAD, rel=1e-3)
    assert figures.vds_peak == pytest.approx(classe.K_VPEAK, rel=1e-3)
    assert figures.isw_peak / figures.idc == pytest.approx(classe.K_IPEAK, rel=1e-3)
    assert figures.ron_loss == pytest.approx(classe.K_RON_LOSS, rel=3e-3)
    assert figures.efficiency == pytest.approx(1.0, abs=1e-4)


def test_finite_q_against_sokal_fit():
    # Sokal's fitted corrections to Raab at Q_L 5, feed infinite; his P is the total output power
    q = 5.0
    net = classe.solve(classe.Shape(q, classe.INFINITE))
    figures = classe.figures(net)
    load = 1.0000086 - 0.414395 / q - 0.577501 / q**2 + 0.205967 / q**3
    shunt = 2 * math.pi / 34.2219 * (0.99866 + 0.91424 / q - 1.03175 / q**2)
    series = 1 / (q - 0.104823) * (1.00121 + 1.01468 / (q - 1.7879))
    assert figures.k_total == pytest.approx(classe.K_LOAD * load, rel=1e-3)
    assert net.shunt == pytest.approx(shunt, rel=3e-3)
    assert net.excess == pytest.approx(q - 1 / series, rel=5e-3)
    # harmonics carry a little of the total at Q_L 5
    assert 0.98 < figures.k_load / figures.k_total < 0.999


def test_finite_feed_parallel_circuit():
    # Grebennikov's parallel-circuit class-E: omega L 0.732 R gives omega C R 0.685, no excess
    # reactance, P 1.365 V^2 / R and a peak of 3.647 V
    net = classe.solve(classe.Shape(classe.INFINITE, 0.732))
    figures = classe.figures(net)
    assert net.shunt == pytest.approx(0.685, rel=3e-3)
    assert abs(net.excess) < 0.01
    assert figures.k_load == pytest.approx(1.365, rel=3e-3)
    assert figures.vds_peak == pytest.approx(3.647, rel=2e-3)


def test_feed_between_the_limits_moves_monotonically():
    shunts, loads = [], []
    for ratio in (0.75, 1.0, 2.0, 5.0, 100.0):
        net = classe.solve(classe.Shape(5.0, ratio))
        shunts.append(net.shunt)
        loads.append(classe.figures(net).k_load)
    assert shunts == sorted(shunts, reverse=True)
    assert loads == sorted(loads, reverse=True)


# SCALING TO A STAGE

def test_stage_scales_the_normalised_solution():
    # 5 V, knee 0.5 V, 1 W, 1 MHz, Q_L 5, feed 3 R_E, no match, no route
    network = classe.load_network(5.0, 0.5, 1.0, 1e6, 5.0, 3.0)
    net = classe.solve(classe.Shape(5.0, 3.0))
    figures = classe.figures(net)
    omega = 2 * math.pi * 1e6
    r_e = figures.k_load * 4.5**2 / 1.0
    assert network.r_e_ohm == pytest.approx(r_e, rel=1e-9)
    assert network.c_shunt_f == pytest.approx(net.shunt / (omega * r_e), rel=1e-9)
    assert network.l0_h == pytest.approx(5 * r_e / omega, rel=1e-9)
    assert network.l_series_h == network.l0_h
    assert network.c0_f == pytest.approx(1 / (omega * r_e * (5 - net.excess)), rel=1e-9)
    assert network.l_feed_h == pytest.approx(3 * r_e / omega, rel=1e-9)
    assert network.idc_a == pytest.approx(figures.idc * 4.5 / r_e, rel=1e-9)
    assert network.vds_peak_v == pytest.approx(0.5 + figures.vds_peak * 4.5, rel=1e-9)
    assert network.isw_peak_a == pytest.approx(figures.isw_peak * 4.5 / r_e, rel=1e-9)
    assert network.c_match_f == 0.0


def test_series_resonator_holds_excess_reactance():
    network = classe.load_network(0.7, 0.1, 5e-3, 3.5e9, 4.0, 2.0)
    omega = 2 * math.pi * network.f0_hz
    excess = omega * network.l0_h - 1 / (omega * network.c0_f)
    assert excess == pytest.approx(network.excess * network.r_e_ohm, rel=1e-9)


def test_l_match_by_hand():
    # 20 ohm from 50 ohm at 1 GHz: Q = sqrt(1.5)
    series, shunt = classe.l_match(20.0, 50.0, 1e9)
    q = math.sqrt(1.5)
    assert series == pytest.approx(q * 20 / (2 * math.pi * 1e9), rel=1e-12)
    assert shunt == pytest.approx(q / (2 * math.pi * 1e9 * 50), rel=1e-12)
    omega = 2 * math.pi * 1e9
    seen = 1j * omega * series + 1 / (1 / 50 + 1j * omega * shunt)
    assert abs(seen - 20) < 1e-9


def test_stage_with_match_presents_r_e():
    network = classe.load_network(0.7, 0.15, 7.08e-3, 3.5e9, 5.0, 2.0, 50.0)
    series, shunt = classe.l_match(network.r_e_ohm, 50.0, 3.5e9)
    assert network.l_match_h == pytest.approx(series, rel=1e-9)
    assert network.c_match_f == pytest.approx(shunt, rel=1e-9)
    assert network.l_series_h == pytest.approx(network.l0_h + series, rel=1e-12)


def test_decap_by_hand():
    # 4 nH at 3.5 GHz is 87.96 ohm; ten times its admittance is 8.796 ohm, 5.170 pF
    assert classe.decap_f(4e-9, 3.5e9) == pytest.approx(5.1697e-12, rel=1e-4)
    network = classe.load_network(0.7, 0.15, 7.08e-3, 3.5e9, 5.0, 2.0, 50.0, 1e-9)
    omega = 2 * math.pi * 3.5e9
    assert 1 / (omega * network.c_decap_f) == pytest.approx(omega * network.l_feed_h / 10, rel=1e-9)


def test_route_raises_the_load_factor():
    # the route and decap leave the feed's cold end slightly capacitive at f0, so the feed acts smaller
    plain = classe.load_network(0.7, 0.15, 7.08e-3, 3.5e9, 5.0, 2.0, 50.0)
    routed = classe.load_network(0.7, 0.15, 7.08e-3, 3.5e9, 5.0, 2.0, 50.0, 1e-9)
    assert routed.k_load > plain.k_load * 1.02


def test_waveform_switches_at_zero_voltage_and_slope():
    net = classe.solve(classe.Shape(5.0, 2.0, 0.4, 0.5))
    wave = classe.waveforms(net)
    peak = max(wave.vds)
    assert abs(wave.vds[-1]) < 1e-9 * peak
    # a backward difference, so the curvature leaves about 1 % of the peak per radian
    slope = (wave.vds[-1] - wave.vds[-2]) / (wave.phase[-1] - wave.phase[-2])
    assert abs(slope) < 2e-2 * peak
    assert min(wave.vds) > -1e-9


def test_harmonic_of_a_cosine():
    phase = np.array([2 * math.pi * k / 64 for k in range(65)])
    amplitude = classe.harmonic(3 * np.cos(phase - 0.5), phase, 1)
    assert abs(amplitude) == pytest.approx(3.0, rel=1e-12)
    assert cmath.phase(amplitude) == pytest.approx(-0.5, abs=1e-12)


# RATINGS AND REFUSALS

@pytest.fixture(scope="module")
def pa35_like():
    return classe.load_network(0.7, 0.15, 7.08e-3, 3.5e9, 5.0, 2.0, 50.0, 1e-9)


def test_rating_just_past(pa35_like):
    peak = classe.check_ratings(pa35_like, 3.0, 0.735)
    assert peak == pytest.approx((pa35_like.vds_peak_v - 0.15) / 0.55 * 0.735, rel=1e-12)
    classe.check_ratings(pa35_like, peak + 1e-4, 0.735)
    with pytest.raises(classe.SizingError, match="peak drain voltage .* exceeds the rating"):
        classe.check_ratings(pa35_like, peak - 1e-4, 0.735)


def test_rating_margin_just_past(pa35_like):
    peak = classe.check_ratings(pa35_like, 3.0, 0.735)
    classe.check_ratings(pa35_like, peak + 0.15 + 1e-4, 0.735, 0.15)
    with pytest.raises(classe.SizingError, match=r"exceeds the rating .* less its 0\.15 V margin"):
        classe.check_ratings(pa35_like, peak + 0.15 - 1e-4, 0.735, 0.15)


def test_rating_held_at_the_highest_supply(pa35_like):
    low = classe.check_ratings(pa35_like, 3.0, 0.665)
    high = classe.check_ratings(pa35_like, 3.0, 0.735)
    assert high > low
    assert high / low == pytest.approx(0.735 / 0.665, rel=1e-12)


@pytest.mark.parametrize("args, word", [
    ((0.0, 0.0, 1e-3, 3.5e9, 5.0), "supply"),
    ((0.7, 0.7, 1e-3, 3.5e9, 5.0), "knee"),
    ((0.7, -0.1, 1e-3, 3.5e9, 5.0), "knee"),
    ((0.7, 0.1, -1e-3, 3.5e9, 5.0), "power"),
    ((0.7, 0.1, 1e-3, -1.0, 5.0), "f0"),
    ((0.7, 0.1, 1e-3, 3.5e9, 1.7879), "Q_L"),
    ((0.7, 0.1, 1e-3, 3.5e9, 5.0, 0.699), "feed ratio"),
    ((0.7, 0.1, 1e-3, 3.5e9, 5.0, 2.0, -50.0), "load resistance"),
    ((0.7, 0.1, 1e-3, 3.5e9, 5.0, 2.0, 50.0, -1e-9), "route"),
    (("0.7", 0.1, 1e-3, 3.5e9, 5.0), "supply"),
    ((0.7, math.nan, 1e-3, 3.5e9, 5.0), "knee"),
    ((0.7, 0.1, 1e-3, 3.5e9, math.inf), "Q_L"),
    ((0.7, 0.1, 1e-3, 3.5e9, 5.0, "2"), "feed ratio"),
    ((0.7, 0.1, 1e-3, 3.5e9, True), "Q_L"),
])
def test_bad_network_inputs(args, word):
    with pytest.raises(classe.SizingError, match=word):
        classe.load_network(*args)


def test_limits_just_inside_are_accepted():
    assert classe.load_network(0.7, 0.1, 5e-3, 3.5e9, 1.79, 1e4).c0_f > 0
    assert classe.load_network(0.7, 0.1, 5e-3, 3.5e9, 5.0, 0.7).c0_f > 0


def test_bad_switch_inputs(pa35_like):
    with pytest.raises(classe.SizingError):
        classe.switch_width_um(pa35_like, -1.0, 0.1)
    with pytest.raises(classe.SizingError):
        classe.switch_width_um(pa35_like, 1600.0, 1.0)
    assert classe.switch_width_um(pa35_like, 1600.0, 0.1) == pytest.approx(16000 / pa35_like.r_e_ohm)


@pytest.mark.parametrize("args", [(0.0, 3.5e9), (4e-9, 0.0), (4e-9, 3.5e9, -1.0)])
def test_bad_decap_inputs(args):
    with pytest.raises(classe.SizingError, match="decap"):
        classe.decap_f(*args)


# ROUTE AND DECAP

# 5 / (0.88 x 0.5^2) = 22.727; a low feed keeps the floor of 10, and 0 turns the rule off
@pytest.mark.parametrize("feed, route, resonance, expected", [
    (5.0, 0.88, 0.5, 22.7273), (1.0, 0.88, 0.5, 10.0), (5.0, 0.88, 0.0, 10.0), (5.0, 0.0, 0.5, 10.0)])
def test_route_decap_ratio_by_hand(feed, route, resonance, expected):
    assert classe.route_decap_ratio(feed, route, resonance) == pytest.approx(expected, rel=1e-5)


# the decap then resonates with 1 nH of route at f0 / 2: C = 4 / (omega^2 L_route)
def test_decap_resonates_with_the_route_at_half_f0():
    network = classe.load_network(0.7, 0.15, 0.00916, 3.5e9, 2.0, 5.0, 50, 1e-9, 0.5)
    resonance = 1 / (2 * math.pi * math.sqrt(1e-9 * network.c_decap_f))
    assert resonance == pytest.approx(1.75e9, rel=1e-6)


@pytest.mark.parametrize("resonance", [-0.1, 1.0, True, "half"])
def test_garbled_route_resonance_is_refused(resonance):
    with pytest.raises(classe.SizingError, match="route resonance"):
        classe.load_network(0.7, 0.15, 0.00916, 3.5e9, 2.0, 5.0, 50, 1e-9, resonance)
