import math
from pathlib import Path

import numpy as np
import pytest

from lipwend import classe, ngspice

CASES = Path(__file__).resolve().parent / "cases" / "match"
OMEGA = 2 * math.pi * 3.5e9  # 2.199115e10 rad/s


def with_params(path, **params):
    lines = path.read_text().splitlines(keepends=True)
    return lines[0] + "".join(f".param {key}={value:.12g}\n" for key, value in params.items()) + "".join(lines[1:])


# HAND-SOLVED FORMS

def test_step_down_by_hand():
    # 48 ohm from 50 ohm: Q = sqrt(50/48 - 1) = 0.204124, L = Q 48 / omega = 0.44554 nH,
    # C = Q / (omega 50) = 185.64 fF across the load
    series, shunt = classe.l_match(48.0, 50.0, 3.5e9)
    q = math.sqrt(50 / 48 - 1)
    assert classe.match_form(48.0, 50.0) == "down"
    assert series == pytest.approx(q * 48 / OMEGA, rel=1e-12)
    assert shunt == pytest.approx(q / (OMEGA * 50), rel=1e-12)
    assert series == pytest.approx(0.44554e-9, rel=1e-4)
    assert shunt == pytest.approx(185.64e-15, rel=1e-4)


def test_step_up_by_hand():
    # 52 ohm from 50 ohm: Q = sqrt(52/50 - 1) = 0.2, L = Q 50 / omega = 0.45473 nH to the load,
    # C = Q / (omega 52) = 174.90 fF on the stage side
    series, shunt = classe.l_match(52.0, 50.0, 3.5e9)
    assert classe.match_form(52.0, 50.0) == "up"
    assert series == pytest.approx(0.2 * 50 / OMEGA, rel=1e-12)
    assert shunt == pytest.approx(0.2 / (OMEGA * 52), rel=1e-12)
    assert series == pytest.approx(0.45473e-9, rel=1e-4)
    assert shunt == pytest.approx(174.90e-15, rel=1e-4)


def test_step_up_impedance_by_hand():
    # shunt C at M, then the series L and the load: 1 / (j omega C + 1 / (50 + j omega L)) = 200 ohm
    series, shunt = classe.l_match(200.0, 50.0, 3.5e9)
    seen = 1 / (1j * OMEGA * shunt + 1 / (50 + 1j * OMEGA * series))
    assert abs(seen - 200) < 1e-9


def test_match_q_either_way():
    assert classe._match_q(20.0, 50.0) == pytest.approx(math.sqrt(1.5), rel=1e-12)
    assert classe._match_q(125.0, 50.0) == pytest.approx(math.sqrt(1.5), rel=1e-12)


# EACH FORM IN NGSPICE .AC

@pytest.mark.parametrize("r_e, deck", [(48.0, "step_down_ac.sp"), (52.0, "step_up_ac.sp"),
                                       (20.0, "step_down_ac.sp"), (200.0, "step_up_ac.sp")])
def test_form_in_ac(r_e, deck, tmp_path):
    series, shunt = classe.l_match(r_e, 50.0, 3.5e9)
    text = with_params(CASES / deck, f0_hz=3.5e9, l_match_h=series, c_match_f=shunt, r_load_ohm=50.0)
    values = ngspice.run(text, tmp_path / "ac", ("z_real", "z_imag"))
    assert values["z_real"] == pytest.approx(r_e, rel=5e-3)
    assert abs(values["z_imag"]) < 0.01 * r_e


def test_swapped_form_misses_in_ac(tmp_path):
    # the step-up values in the step-down deck give 48.2 + j0.7 ohm, which the check must refuse
    series, shunt = classe.l_match(52.0, 50.0, 3.5e9)
    text = with_params(CASES / "step_down_ac.sp", f0_hz=3.5e9, l_match_h=series, c_match_f=shunt, r_load_ohm=50.0)
    values = ngspice.run(text, tmp_path / "ac", ("z_real", "z_imag"))
    assert values["z_real"] != pytest.approx(52.0, rel=5e-3)


# LIMITS OF THE FORM

@pytest.mark.parametrize("r_e, form", [(50.0 * (1 - 2e-6), "down"), (50.0 * (1 + 2e-6), "up")])
def test_just_past_equal_is_accepted(r_e, form):
    assert classe.match_form(r_e, 50.0) == form
    series, shunt = classe.l_match(r_e, 50.0, 3.5e9)
    assert series > 0 and shunt > 0


@pytest.mark.parametrize("r_e", [50.0, 50.0 * (1 - 0.5e-6), 50.0 * (1 + 0.5e-6)])
def test_equal_is_refused(r_e):
    with pytest.raises(classe.SizingError, match="equals the load"):
        classe.match_form(r_e, 50.0)
    with pytest.raises(classe.SizingError, match="equals the load"):
        classe.l_match(r_e, 50.0, 3.5e9)


@pytest.mark.parametrize("r_e, r_load, word", [
    (0.0, 50.0, "R_E"), (-20.0, 50.0, "R_E"), (20.0, 0.0, "load"), (20.0, -50.0, "load"),
    (math.nan, 50.0, "R_E"), (math.inf, 50.0, "R_E"), ("20", 50.0, "R_E"), (None, 50.0, "R_E"), (True, 50.0, "R_E"),
])
def test_bad_resistances_fail(r_e, r_load, word):
    with pytest.raises(classe.SizingError, match=f"L-match {word} .* must be a positive number"):
        classe.match_form(r_e, r_load)
    with pytest.raises(classe.SizingError, match=f"L-match {word}"):
        classe.l_match(r_e, r_load, 3.5e9)


@pytest.mark.parametrize("f0", [0.0, -3.5e9, math.nan, "3.5e9"])
def test_bad_frequency_fails(f0):
    with pytest.raises(classe.SizingError, match="L-match f0"):
        classe.l_match(52.0, 50.0, f0)


def test_bad_direction_fails():
    with pytest.raises(classe.SizingError, match="L-match direction"):
        classe.solve(classe.Shape(2.0, 5.0, 0.5, match_up="yes"))


# SOLVED STEP-UP NETWORK
# 0.7 V, knee 0.15 V, Q_L 2, feed ratio 5, 3.5 GHz into 50 ohm: 3 dBm gives R_E near 95 ohm, 9 dBm near 26 ohm

STAGE = (0.7, 0.15)
SHAPE = (3.5e9, 2.0, 5.0, 50.0)


@pytest.fixture(scope="module")
def step_up():
    network = classe.load_network(*STAGE, classe.dbm_to_w(3.0), *SHAPE)
    net = classe.solve(classe.Shape(2.0, 5.0, network.match_q, match_up=True))
    return network, net


def test_both_sides_of_the_load():
    up = classe.load_network(*STAGE, classe.dbm_to_w(3.0), *SHAPE)
    down = classe.load_network(*STAGE, classe.dbm_to_w(9.0), *SHAPE)
    assert (up.match_form, down.match_form) == ("up", "down")
    assert up.r_e_ohm > 50 > down.r_e_ohm


def test_step_up_switches_at_zero_voltage_and_slope(step_up):
    _, net = step_up
    assert np.max(np.abs(classe._residual(net))) < 1e-9
    wave = classe.waveforms(net)
    assert abs(wave.vds[-1]) < 1e-9 * max(wave.vds)
    assert min(wave.vds) > -1e-9


def test_step_up_efficiency_is_one(step_up):
    _, net = step_up
    assert classe.figures(net).efficiency == pytest.approx(1.0, abs=1e-4)


def test_step_up_power_into_the_load(step_up):
    # from the match coil's current, I1^2 R_load / 2, in volts and amperes of the stage
    network, net = step_up
    wave = classe.waveforms(net)
    swing = network.vdd_v - network.knee_v
    current = abs(classe.harmonic(wave.v_out / wave.load, wave.phase, 1)) * swing / network.r_e_ohm
    assert wave.load == pytest.approx(50.0 / network.r_e_ohm, rel=1e-8)
    assert current**2 * 50.0 / 2 == pytest.approx(classe.dbm_to_w(3.0), rel=1e-6)


def test_step_up_fields(step_up):
    network, _ = step_up
    series, shunt = classe.l_match(network.r_e_ohm, 50.0, 3.5e9)
    assert network.match_form == "up"
    assert network.l_series_h == network.l0_h
    assert network.l_match_h == pytest.approx(series, rel=1e-12)
    assert network.c_match_f == pytest.approx(shunt, rel=1e-12)
    assert network.match_q == pytest.approx(math.sqrt(network.r_e_ohm / 50 - 1), rel=1e-8)
    assert network.as_dict()["match_form"] == "up"


def test_step_down_keeps_its_fields():
    network = classe.load_network(*STAGE, classe.dbm_to_w(9.0), *SHAPE)
    series, shunt = classe.l_match(network.r_e_ohm, 50.0, 3.5e9)
    assert network.match_form == "down"
    assert network.l_series_h == pytest.approx(network.l0_h + series, rel=1e-12)
    assert network.c_match_f == pytest.approx(shunt, rel=1e-12)


def test_no_load_has_no_form():
    assert classe.load_network(*STAGE, classe.dbm_to_w(3.0), 3.5e9, 2.0, 5.0).match_form == "none"


# STAGE AT THE EDGE OF THE LOAD
# with no route, R_E = K swing^2 / P and K of the bare stage; R_E reaches 50 ohm at P = K swing^2 / 50

@pytest.fixture(scope="module")
def edge_w():
    figures = classe.figures(classe.solve(classe.Shape(5.0, 2.0)))
    return figures.k_load * (0.7 - 0.15) ** 2 / 50.0


@pytest.mark.parametrize("over, form", [(1 + 2e-6, "up"), (1 - 2e-6, "down")])
def test_stage_just_past_the_load(edge_w, over, form):
    network = classe.load_network(0.7, 0.15, edge_w / over, 3.5e9, 5.0, 2.0, 50.0)
    assert network.match_form == form
    # the match itself moves K by under 1e-7 here, so R_E stays on its side
    assert network.r_e_ohm == pytest.approx(50.0 * over, rel=2e-7)
    assert (network.r_e_ohm > 50) == (form == "up")


@pytest.mark.parametrize("over", [1.0, 1 + 0.5e-6, 1 - 0.5e-6])
def test_stage_at_the_load_is_refused(edge_w, over):
    dbm = 10 * math.log10(edge_w / over / 1e-3)
    with pytest.raises(classe.SizingError, match=rf"ohm for {dbm:.2f} dBm equals the load 50 ohm"):
        classe.load_network(0.7, 0.15, edge_w / over, 3.5e9, 5.0, 2.0, 50.0)


def test_crossing_up_to_down_is_refused(edge_w):
    # Q_L 5, feed 2: 50.5 ohm bare, and a 0.3 nH route with the step-up match settles near 46.8 ohm
    with pytest.raises(classe.SizingError, match=r"crossed the load 50 ohm once the step-up L-match .* gave 50\.50"):
        classe.load_network(0.7, 0.15, edge_w / 1.01, 3.5e9, 5.0, 2.0, 50.0, 0.3e-9)


def test_crossing_down_to_up_is_refused():
    # Q_L 2, feed 5, 6 dBm: 46.6 ohm bare, and a 1 nH route with the step-down match settles above the load
    with pytest.raises(classe.SizingError, match=r"for 6\.00 dBm crossed the load 50 ohm once the step-down L-match"):
        classe.load_network(*STAGE, classe.dbm_to_w(6.0), *SHAPE, 1e-9)


# SECOND METHOD: NGSPICE TRANSIENT OF THE IDEAL STEP-UP STAGE
# The supply is the solver's swing (supply less knee), so the ideal switch gives pout_w itself.

def test_step_up_stage_in_transient(step_up, tmp_path):
    network, _ = step_up
    text = with_params(CASES / "step_up_tran.sp", f0_hz=network.f0_hz, supply=network.vdd_v - network.knee_v,
                       periods=40, c_shunt_f=network.c_shunt_f, l_feed_h=network.l_feed_h,
                       c_decap_f=network.c_decap_f, l_series_h=network.l_series_h, c0_f=network.c0_f,
                       c_match_f=network.c_match_f, l_match_h=network.l_match_h, r_load_ohm=network.r_load_ohm)
    values = ngspice.run(text, tmp_path / "tran", ("pout_w", "vds_peak_v", "v_on_v"))
    assert values["pout_w"] == pytest.approx(network.pout_w, rel=0.03)
    assert abs(values["v_on_v"]) < 0.05 * values["vds_peak_v"]
    assert values["vds_peak_v"] == pytest.approx(network.vds_peak_v - network.knee_v, rel=0.03)


def test_settles_where_plain_steps_oscillate():
    # Q_L 1.8, feed infinite, 3 dBm: R_E sits 0.16 % above the load, and plain fixed-point steps swing
    # between 50.00 and 50.15 ohm for more than 40 steps
    network = classe.load_network(*STAGE, classe.dbm_to_w(3.0), 3.5e9, 1.8, classe.INFINITE, 50.0)
    assert network.match_form == "up"
    net = classe.solve(classe.Shape(1.8, classe.INFINITE, network.match_q, match_up=True))
    r_e = classe.figures(net).k_load * 0.55**2 / classe.dbm_to_w(3.0)
    assert network.r_e_ohm == pytest.approx(r_e, rel=1e-8)
