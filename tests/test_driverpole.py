import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import run_post

from lipwend import classf, driverbench
from lipwend.driverbench import DriverBenchError

CASES = Path(__file__).resolve().parent / "cases" / "driverbench"
F0 = 3.5e9
STEP = 10e6
GRID = np.arange(1e9, 16e9 + STEP / 2, STEP)


# LOSSY DRAIN MODEL
# the trap rule's drain with coils of a given Q at f0, series R

def drain(frequencies, q=200.0, c_extra=0.2e-12):
    pair = classf.traps(F0, 1e-9, c_extra_f=c_extra, drain_pole=True)
    omega = 2 * math.pi * np.asarray(frequencies)
    omega0 = 2 * math.pi * F0

    def branch(inductance, capacitance):
        impedance = omega0 * inductance / q + 1j * omega * inductance
        if capacitance:
            impedance = impedance + 1 / (1j * omega * capacitance)
        return 1 / impedance

    admittance = (branch(pair.l_feed_h, 0) + branch(pair.l1_h, pair.c1_f) + branch(pair.l2_h, pair.c2_f)
                  + 1j * omega * pair.c_extra_f + 1 / 500.0)
    return 1 / admittance


def test_pole_of_the_rule_lands_on_3f0():
    figures = driverbench.pole_figures_of(GRID, drain(GRID), F0)
    assert figures["pole_harmonic"] == pytest.approx(3.0, abs=0.003)
    assert figures["zero_a_harmonic"] == pytest.approx(2.0, abs=0.003)
    assert figures["zero_b_harmonic"] == pytest.approx(4.0, abs=0.003)
    assert figures["pole_ghz"] == pytest.approx(10.5, abs=0.01)


def test_impedance_ratio_by_hand():
    figures = driverbench.pole_figures_of(GRID, drain(GRID), F0)
    z1, z3 = abs(drain([F0])[0]), abs(drain([3 * F0])[0])
    assert figures["z1_ohm"] == pytest.approx(z1, rel=1e-9)
    assert figures["z3_ohm"] == pytest.approx(z3, rel=1e-9)
    assert figures["z3_ratio"] == pytest.approx(z3 / z1, rel=1e-9)


def test_pole_below_3f0_with_more_drain_capacitance():
    pair = classf.traps(F0, 1e-9, c_extra_f=0.2e-12, drain_pole=True)
    omega = 2 * math.pi * GRID
    loaded = 1 / (1 / drain(GRID) + 1j * omega * 0.3e-12)
    figures = driverbench.pole_figures_of(GRID, loaded, F0)
    assert figures["pole_harmonic"] < 2.9
    assert pair.pole_hz == 3 * F0


def test_parabola_refines_between_grid_points():
    coarse = np.arange(1e9, 16e9 + 17e6, 17.5e6)
    figures = driverbench.pole_figures_of(coarse, drain(coarse), F0)
    fine = driverbench.pole_figures_of(GRID, drain(GRID), F0)
    assert figures["pole_harmonic"] == pytest.approx(fine["pole_harmonic"], abs=5e-4)


# PICKS

def two_peaks(first, second):
    """Zeros at 2f0 and 4f0 and two peaks between them, at 2.6f0 and 3.4f0."""
    harmonic = GRID / F0
    magnitude = (50 + 40 * np.abs(harmonic - 2) * np.abs(harmonic - 4)
                 + first * np.exp(-((harmonic - 2.6) / 0.05) ** 2) + second * np.exp(-((harmonic - 3.4) / 0.05) ** 2))
    magnitude = np.where(np.abs(harmonic - 2) < 0.02, 1.0, magnitude)
    magnitude = np.where(np.abs(harmonic - 4) < 0.02, 1.0, magnitude)
    return magnitude.astype(complex)


@pytest.mark.parametrize("first, second, expected", [(300, 200, 2.6), (200, 300, 3.4)])
def test_greater_of_two_peaks_in_both_orders(first, second, expected):
    figures = driverbench.pole_figures_of(GRID, two_peaks(first, second), F0)
    assert figures["pole_harmonic"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("first, second, expected", [(0.5, 0.8, 1.8), (0.8, 0.5, 2.2)])
def test_lesser_of_two_zeros_in_both_orders(first, second, expected):
    magnitude = np.abs(drain(GRID))
    harmonic = GRID / F0
    shaped = np.where(np.abs(harmonic - 1.8) < 0.005, first, magnitude)
    shaped = np.where(np.abs(harmonic - 2.2) < 0.005, second, shaped)
    shaped = np.where(np.abs(harmonic - 2.0) < 0.05, np.maximum(magnitude, 1.0), shaped)
    figures = driverbench.pole_figures_of(GRID, shaped.astype(complex), F0)
    assert figures["zero_a_harmonic"] == pytest.approx(expected, abs=0.01)


# REFUSALS

def test_step_just_past_the_limit():
    at_limit = np.arange(1e9, 16e9 + 1, F0 / 100)
    driverbench.pole_figures_of(at_limit, drain(at_limit), F0)
    past = np.linspace(1e9, at_limit[-1], len(at_limit) - 1)
    with pytest.raises(DriverBenchError, match="over f0/100"):
        driverbench.pole_figures_of(past, drain(past), F0)


def test_sweep_just_short_of_the_4f0_window_is_refused():
    short = GRID[GRID <= 4.5 * F0 - STEP]
    with pytest.raises(DriverBenchError, match="does not cover"):
        driverbench.pole_figures_of(short, drain(short), F0)
    enough = GRID[GRID <= 4.5 * F0 + STEP / 2]
    driverbench.pole_figures_of(enough, drain(enough), F0)


def test_zero_on_the_window_edge_is_refused():
    harmonic = GRID / F0
    falling = (100 * np.abs(harmonic - 4.0) + 5 * harmonic).astype(complex)  # least at 2.5f0 in its window
    with pytest.raises(DriverBenchError, match="no zero near 2f0"):
        driverbench.pole_figures_of(GRID, falling, F0)


@pytest.mark.parametrize("case", ["nan", "falling", "lengths", "uneven"])
def test_garbled_sweep_is_refused(case):
    freq, impedance = GRID.copy(), drain(GRID)
    if case == "nan":
        impedance[700] = complex(math.nan, 0)
    elif case == "falling":
        freq[700], freq[701] = freq[701], freq[700]
    elif case == "lengths":
        impedance = impedance[:-1]
    else:
        freq[700] += STEP / 3
    with pytest.raises(DriverBenchError):
        driverbench.pole_figures_of(freq, impedance, F0)


# POST STEP

def write_pole(folder, frequencies, impedance):
    rows = "".join(f" {f:.10e} {z.real:.10e} {z.imag:.10e}\n" for f, z in zip(frequencies, impedance))
    (folder / driverbench.POLE_DATA).write_text(" frequency z_re z_im\n" + rows)


def post(monkeypatch, capsys, folder):
    return run_post(monkeypatch, capsys, folder, driverbench.main, ["pole"])


def test_post_prints_the_pole(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "pole_run.out", tmp_path / driverbench.RUN_LOG)
    write_pole(tmp_path, GRID, drain(GRID))
    code, printed, _ = post(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert float(printed["pole_harmonic"]) == pytest.approx(3.0, abs=0.003)


@pytest.mark.parametrize("damage", ["no_data", "no_column", "no_freq"])
def test_post_fails_on_missing_input(tmp_path, monkeypatch, capsys, damage):
    log = (CASES / "pole_run.out").read_text()
    if damage == "no_freq":
        log = log.replace("freq_hz", "other_hz")
    (tmp_path / driverbench.RUN_LOG).write_text(log)
    if damage == "no_column":
        (tmp_path / driverbench.POLE_DATA).write_text(" frequency z_re\n 1e9 1.0\n 2e9 2.0\n")
    elif damage == "no_freq":
        write_pole(tmp_path, GRID, drain(GRID))
    code, printed, error = post(monkeypatch, capsys, tmp_path)
    assert code == 1
    assert printed == {}
    assert error.startswith("driverbench: ")
