import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

from lipwend import corners, predistort, spiral, stagesize
from lipwend.predistort import Fit, FitError, Interstage

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "predistort"
F0 = 3.5e9
OMEGA = 2 * math.pi * F0


def cubic(c1, c3):
    return Fit(c1=c1, c2=0j, c3=c3, residual=0.0, residual_2=0.0, points=10, span=(0.02, 0.2))


# LINEAR MODEL BY HAND
# C5 and C6 of 1 F are shorts, L6 is 50 ohm at f0 with no loss, the gate a 100 ohm capacitor and the
# driver 50 ohm: the gate sees j50 || 50 = 25 + j25 ohm beside its own -j100 ohm, so 40 + j20 ohm, and
# the EMF reaches it through 50 ohm into j50 || -j100 = j100 ohm, so 0.8 + j0.4.

def test_response_by_hand():
    stage = Interstage(c5_f=1.0, l6_h=50 / OMEGA, c6_f=1.0, r6_ohm=0.0)
    result = predistort.response(stage, 50.0, 0.01j, F0)
    assert result.z_gate == pytest.approx(40 + 20j, abs=1e-6)
    assert result.h_drain == pytest.approx(1.0, abs=1e-9)
    assert result.h_emf == pytest.approx(0.8 + 0.4j, abs=1e-9)
    assert result.z_in == pytest.approx(100j, abs=1e-6)


def test_plain_capacitor_by_hand():
    # 1 F in series is a short: the gate sees 50 ohm beside -j100 ohm, 40 - j20 ohm
    result = predistort.plain_response(1.0, 50.0, 0.01j, F0)
    assert result.z_gate == pytest.approx(40 - 20j, abs=1e-6)
    assert result.h_drain == pytest.approx(1.0, abs=1e-9)


def test_oxide_capacitance_at_node_x_counts():
    # C_x resonating L6 leaves node X open, so the gate sees C6 and C5 in series with the driver
    stage = Interstage(c5_f=1.0, l6_h=50 / OMEGA, c6_f=1.0, r6_ohm=0.0, cx_f=1 / (50 * OMEGA))
    result = predistort.response(stage, 50.0, 0.01j, F0)
    assert result.z_gate == pytest.approx(1 / (0.01j + 1 / 50), abs=1e-6)


# CONDITION AND RESIDUE BY HAND

def test_goal_impedance_and_residue_by_hand():
    a, y = cubic(1.0, -1.0), cubic(0.01j, 0.01)
    assert predistort.goal_impedance(a, y) == pytest.approx(-100.0)
    assert predistort.distortion_ratio(a, y, 0.0) == pytest.approx(1.0)
    assert predistort.distortion_ratio(a, y, 50.0) == pytest.approx(1.5)
    assert predistort.distortion_ratio(a, y, -100.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("plain, predistorted, gain", [(50.0, 0.0, 10 * math.log10(1.5)),
                                                       (0.0, 50.0, -10 * math.log10(1.5))])
def test_predicted_oip3_gain_in_both_orders(plain, predistorted, gain):
    a, y = cubic(1.0, -1.0), cubic(0.01j, 0.01)

    def at(z):
        return predistort.Response(1.0, 1.0, 50.0, z)
    assert predistort.predicted_oip3_gain_db(a, y, at(plain), at(predistorted)) == pytest.approx(gain)


def test_predicted_b_meets_the_condition_at_the_goal():
    a, y = cubic(2.0 - 1.0j, -4.0 + 1.0j), cubic(0.03j, 0.02 - 0.01j)
    goal = predistort.goal_impedance(a, y)
    b1, b3 = predistort.predicted_b(predistort.Response(1.5, 1.2 + 0.3j, 50.0, goal), y)
    assert abs(predistort.condition(a, cubic(b1, b3))) < 1e-12


@pytest.mark.parametrize("a, y", [(cubic(0.0, 1.0), cubic(0.01j, 0.01)), (cubic(1.0, 1.0), cubic(0.01j, 0.0))])
def test_goal_without_gain_or_gate_cubic_is_refused(a, y):
    with pytest.raises(FitError, match="differ from 0"):
        predistort.goal_impedance(a, y)


# SOLVER ON A HAND-SOLVED CASE
# A network on the grid is picked and a and y are made so that its gate impedance is the goal, with the
# lift set to its own. The solver must find exactly that network, with a residue of 0.

@dataclass(frozen=True)
class Stub:
    outer: float


def planted(index=4):
    stage = Interstage(c5_f=predistort.C_GRID_F[60], l6_h=predistort.L6_GRID_H[index], c6_f=predistort.C_GRID_F[100],
                       r6_ohm=0.8)
    y = cubic(0.036j, 0.04 - 0.03j)
    result = predistort.response(stage, 400 - 20j, y.c1 + 1 / predistort.BIAS_OHM, F0)
    a = cubic(-2.2 + 2.1j, (-2.2 + 2.1j) * result.z_gate * y.c3)
    return stage, y, a, result


def coils(l6, q):
    return Stub(outer=100 + l6 * 1e9), l6, 0.8, 0.0


@pytest.mark.parametrize("index", [1, 4, len(predistort.L6_GRID_H) - 2])
def test_solver_finds_the_planted_network(index):
    stage, y, a, result = planted(index)
    solution = predistort.solve(a, y, 400 - 20j, F0, abs(result.h_drain), 1.0, 12.0, coils)
    assert solution.met
    assert solution.ratio == pytest.approx(0.0, abs=1e-6)
    assert solution.stage.l6_h == stage.l6_h
    assert solution.stage.c6_f == stage.c6_f
    assert solution.stage.c5_f == pytest.approx(stage.c5_f, rel=1e-6)
    assert abs(solution.response.h_drain) == pytest.approx(abs(result.h_drain), rel=1e-9)


def test_load_conductance_just_past_the_limit_drops_the_planted_network():
    stage, y, a, result = planted()
    conductance = (1 / result.z_in).real
    kept = predistort.solve(a, y, 400 - 20j, F0, abs(result.h_drain), conductance * 1.001, 12.0, coils)
    assert kept.stage.c6_f == stage.c6_f and kept.drive_met
    dropped = predistort.solve(a, y, 400 - 20j, F0, abs(result.h_drain), conductance * 0.999, 12.0, coils)
    assert (dropped.stage.c5_f, dropped.stage.c6_f, dropped.stage.l6_h) != (kept.stage.c5_f, kept.stage.c6_f,
                                                                            kept.stage.l6_h)
    assert dropped.ratio > kept.ratio or not dropped.drive_met


def test_drive_budget_out_of_reach_takes_the_least_load():
    stage, y, a, result = planted()
    solution = predistort.solve(a, y, 400 - 20j, F0, abs(result.h_drain), 1e-9, 12.0, coils)
    assert not solution.drive_met
    assert solution.load_conductance > 1e-9
    # no lifted point of the planted coil's grid row loads the driver less
    grid = np.array(predistort.C_GRID_F)
    h_drain, _, z_in, _ = predistort._response(grid[:, None], solution.stage.l6_h, 0.8, grid[None, :], 400 - 20j,
                                               y.c1 + 1 / predistort.BIAS_OHM, F0)
    lifted = np.abs(np.abs(h_drain) / abs(result.h_drain) - 1) <= predistort.LIFT_TOLERANCE
    assert solution.load_conductance <= (1 / z_in).real[lifted].min() * 1.02


def test_smaller_coil_wins_a_tie():
    stage, y, a, result = planted()

    def same_coil_everywhere(l6, q):
        # a better Q floor gives the same coil, drawn larger
        return Stub(outer=100 + q), stage.l6_h, 0.8, 0.0
    solution = predistort.solve(a, y, 400 - 20j, F0, abs(result.h_drain), 1.0, 12.0, same_coil_everywhere)
    assert solution.coil.outer == 112


def test_no_candidate_names_the_lift():
    stage, y, a, result = planted()
    with pytest.raises(FitError, match=r"lifts the drain swing 1000\.000 times within 2%"):
        predistort.solve(a, y, 400 - 20j, F0, 1000.0, 1.0, 12.0, coils)


def test_solver_without_any_coil_fails():
    stage, y, a, result = planted()

    def none(l6, q):
        raise spiral.SpiralError("no coil")
    with pytest.raises(FitError, match="no interstage of the grid"):
        predistort.solve(a, y, 400 - 20j, F0, abs(result.h_drain), 1.0, 12.0, none)


@pytest.mark.parametrize("lift, conductance, q, word", [(0.0, 1.0, 12.0, "lift"), (math.nan, 1.0, 12.0, "lift"),
                                                         (1.5, -1.0, 12.0, "conductance"),
                                                         (1.5, 1.0, "12", "Q floor")])
def test_garbled_solver_input_is_refused(lift, conductance, q, word):
    _, y, a, _ = planted()
    with pytest.raises(FitError, match=word):
        predistort.solve(a, y, 400 - 20j, F0, lift, conductance, q, coils)


# DECK TEXT

@pytest.mark.parametrize("z, element", [(400 - 20j, "CDRV"), (400 + 20j, "LDRV"), (400 + 0j, "VDRV")])
def test_driver_impedance_as_r_and_a_reactance(z, element):
    text = predistort.drive_text(z, F0)
    assert text.startswith("RDRV s sr 400\n")
    assert f"\n{element} sr a " in text


@pytest.mark.parametrize("z", [0 - 20j, -5 + 1j])
def test_driver_without_resistance_is_refused(z):
    with pytest.raises(FitError, match="no positive real part"):
        predistort.drive_text(z, F0)


def test_spiral_l6_in_the_interstage_text():
    text = predistort.interstage_text(Interstage(1e-12, 1.25e-9, 5e-12, 1.7), F0, 1.25, spiral.Coil(12, 2, 144.4, 2))
    assert "XL6 x 0 0 inductor2 w=12u s=2u d=144.4u nr_r=2 cox=1 freq=3.5e+09" in text
    assert "\nL6 " not in text


# SECOND SIMULATION: THE GATE'S CUBIC CURRENT THROUGH Z_GATE
# A stand-in switch whose gate draws 4 mS v + 20 mA/V^3 v^3 and whose drain follows the gate, at 0 V of
# bias. The perturbation model must predict b1 and b3 of the swept interstage.

@pytest.fixture(scope="module")
def conductance_case(tmp_path_factory):
    sizing = stagesize.read_sizing(ROOT / "design" / "pa35" / "sizing.toml")
    sizing = sizing | {"switch": sizing["switch"] | {"gate_bias_v": 0.0}}
    switch = (CASES / "conductance_switch.spice").read_text()
    corner = next(item for item in corners.load_corners(ROOT / "signoff" / "pa35.limits.toml") if item.name == "tt")
    root = tmp_path_factory.mktemp("conductance")
    _, y, _ = predistort.stage_sweep(sizing, switch, corner, root / "stage", workers=4)
    stage = Interstage(c5_f=1e-12, l6_h=2e-9, c6_f=2e-12, r6_ohm=1.0)
    z_drive = 100 - 20j
    result = predistort.response(stage, z_drive, y.c1 + 1 / predistort.BIAS_OHM, F0)
    amplitudes = [value / abs(result.h_emf) for value in predistort.GATE_AMPLITUDES]
    front = predistort.front_text(predistort.interstage_text(stage, F0, 0.0), z_drive, F0)
    sweep = predistort.front_sweep(sizing, switch, corner, front, amplitudes, root / "front", workers=4)
    return y, predistort.predicted_b(result, y), predistort.fit(sweep.inputs, sweep.gate)


def test_gate_cubic_fitted(conductance_case):
    y, _, _ = conductance_case
    assert y.c1 == pytest.approx(0.004, rel=0.01)
    assert y.c3 == pytest.approx(0.02, rel=0.02)


def test_b_predicted_against_ngspice(conductance_case):
    _, (b1, b3), fitted = conductance_case
    assert fitted.c1 == pytest.approx(b1, rel=0.01)
    assert fitted.c3 == pytest.approx(b3, rel=0.1)


@pytest.mark.xfail(strict=True, reason="listed miss: the first-order model of b3 (the gate's cubic current through "
                   "z_gate at the linear gate swing) is 7.3 % off the fitted b3 over gate amplitudes up to 0.2 V; the "
                   "harmonics' currents and the next order are left out")
def test_b3_predicted_within_5_percent(conductance_case):
    _, (_, b3), fitted = conductance_case
    assert fitted.c3 == pytest.approx(b3, rel=0.05)
