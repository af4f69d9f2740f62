import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import run_post

from lipwend import corners, driverbench, ngspice
from lipwend.driverbench import DriverBenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "driverbench"
LIMITS = ROOT / "signoff" / "pa35.limits.toml"
STAND_IN = [CASES / "bench_params.spice", CASES / "pa35_driver.spice"]
LOAD = CASES / "driver_load.spice"
F0 = 3.5e9
PERIOD = 1 / F0


def corner(name):
    return next(item for item in corners.load_corners(LIMITS) if item.name == name)


# SYNTHETIC DRAIN
# 0.4 V at f0, 2f0 at -40 dBc and 4f0 at -50 dBc, on uneven steps as ngspice takes them

FUNDAMENTAL_V = 0.4
H2_DBC = -40.0
H4_DBC = -50.0


def synthetic(periods=30, steps=200, seed=1, amplitude=None):
    rng = np.random.default_rng(seed)
    step = PERIOD / steps
    time = np.arange(periods * steps + 1) * step
    time[1:-1] += rng.uniform(-0.3, 0.3, len(time) - 2) * step
    omega = 2 * math.pi * F0
    fundamental = FUNDAMENTAL_V if amplitude is None else amplitude(time)
    drain = (0.7 + fundamental * np.cos(omega * time + 0.3)
             + FUNDAMENTAL_V * 10 ** (H2_DBC / 20) * np.cos(2 * omega * time + 1.0)
             + FUNDAMENTAL_V * 10 ** (H4_DBC / 20) * np.cos(4 * omega * time - 0.5))
    load = drain / 27.0
    return time, drain, load


def last(periods, total=30):
    return (total - periods) * PERIOD, total * PERIOD


def test_whole_periods_give_the_known_harmonics():
    time, drain, load = synthetic()
    result = driverbench.drain_figures(time, drain, load, F0, *last(10))
    assert result["vd_fund_v"] == pytest.approx(FUNDAMENTAL_V, rel=0.0116)  # 0.1 dB
    assert result["h2_dbc"] == pytest.approx(H2_DBC, abs=0.1)
    assert result["h4_dbc"] == pytest.approx(H4_DBC, abs=0.1)
    # 0.4 V across 27 ohm
    assert result["pload_mw"] == pytest.approx(1e3 * FUNDAMENTAL_V**2 / (2 * 27), rel=0.0233)


@pytest.mark.parametrize("periods", [10.5, 9.999, 0.5])
def test_broken_period_count_is_refused(periods):
    time, drain, _ = synthetic()
    with pytest.raises(DriverBenchError, match="not a whole number"):
        driverbench.phasors(time, drain, F0, (30 - periods) * PERIOD, 30 * PERIOD, (1, 2, 4))


@pytest.mark.parametrize("periods, window, name", [(60.0, 10.5, "window_periods 10.5"), (60.5, 10.0, "periods 60.5")])
def test_printed_count_that_is_not_whole_is_refused(periods, window, name):
    with pytest.raises(DriverBenchError, match=f"{name} is not a whole count"):
        driverbench.tx_window({"freq_hz": F0, "periods": periods, "window_periods": window})


def test_run_without_an_earlier_window_is_refused():
    with pytest.raises(DriverBenchError, match="no earlier window"):
        driverbench.tx_window({"freq_hz": F0, "periods": 19.0, "window_periods": 10.0})


def test_window_beyond_the_waveform_is_refused():
    time, drain, _ = synthetic(periods=30)
    with pytest.raises(DriverBenchError, match="does not cover"):
        driverbench.phasors(time, drain, F0, 25 * PERIOD, 35 * PERIOD, (1,))


# 4f0 needs 20 steps in its period, so 80 in the period of f0
@pytest.mark.parametrize("steps, refused", [(79, True), (81, False)])
def test_step_just_past_the_limit(steps, refused):
    step = PERIOD / steps
    time = np.arange(30 * steps + 1) * step
    drain = np.cos(2 * math.pi * F0 * time)
    if refused:
        with pytest.raises(DriverBenchError, match="over 1/20 of the period of harmonic 4"):
            driverbench.phasors(time, drain, F0, *last(10), (1, 2, 4))
    else:
        driverbench.phasors(time, drain, F0, *last(10), (1, 2, 4))


# the fundamental steps at the start of the last window, so the two windows differ by exactly the step
@pytest.mark.parametrize("step_db, refused", [(0.011, True), (-0.011, True), (0.009, False), (-0.009, False)])
def test_settling_just_past_the_limit(step_db, refused):
    t_from, t_to = last(10)
    time, drain, _ = synthetic(amplitude=lambda t: np.where(t < t_from, FUNDAMENTAL_V,
                                                               FUNDAMENTAL_V * 10 ** (step_db / 20)))
    if refused:
        with pytest.raises(DriverBenchError, match="has not settled"):
            driverbench.settled(time, drain, F0, t_from, t_to)
    else:
        assert driverbench.settled(time, drain, F0, t_from, t_to) == pytest.approx(step_db, abs=2e-3)


def test_load_that_gives_power_back_is_refused():
    time, drain, load = synthetic()
    with pytest.raises(DriverBenchError, match="not a positive power"):
        driverbench.drain_figures(time, drain, -load, F0, *last(10))


# WORST OF THE BAND

BAND = np.linspace(3.3e9, 3.8e9, 51)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_band_in_both_orders(reverse):
    values = np.linspace(-20.0, -12.0, len(BAND))
    values = values[::-1] if reverse else values
    worst_db, worst_hz = driverbench.worst_of_band(BAND, values)
    assert worst_db == -12.0
    assert worst_hz == (3.3e9 if reverse else 3.8e9)


@pytest.mark.parametrize("first, second", [(-11.0, -11.5), (-11.5, -11.0)])
def test_worst_of_two_inner_peaks(first, second):
    values = np.full(len(BAND), -25.0)
    values[10], values[40] = first, second
    worst_db, worst_hz = driverbench.worst_of_band(BAND, values)
    assert worst_db == max(first, second)
    assert worst_hz == (BAND[10] if first > second else BAND[40])


def test_fifty_points_are_refused():
    band = np.linspace(3.3e9, 3.8e9, 50)
    with pytest.raises(DriverBenchError, match="50 points over the band, at least 51"):
        driverbench.worst_of_band(band, np.full(50, -15.0))


def test_sweep_short_of_the_band_is_refused():
    band = np.linspace(3.31e9, 3.8e9, 51)
    with pytest.raises(DriverBenchError, match="does not cover the band"):
        driverbench.worst_of_band(band, np.full(51, -15.0))


def test_nan_in_the_band_is_refused():
    values = np.full(len(BAND), -15.0)
    values[7] = np.nan
    with pytest.raises(DriverBenchError, match="not finite"):
        driverbench.worst_of_band(BAND, values)


# RUN LOGS AND DATA FILES

@pytest.mark.parametrize("name, message", [
    ("printed_twice.out", "pdc_mw is printed twice"),
    ("printed_twice_same.out", "pdc_mw is printed twice"),
    ("error_line.out", "ngspice reported"),
    ("garbled_value.out", "not a number"),
])
def test_bad_run_log_is_refused(name, message):
    with pytest.raises(DriverBenchError, match=message):
        driverbench.figures((CASES / name).read_text())


def test_good_run_log_is_read():
    values = driverbench.figures((CASES / "tx_run.out").read_text())
    assert driverbench.tx_window(values) == pytest.approx((F0, 50 * PERIOD, 60 * PERIOD, 10))


def write_s11(folder, text):
    (folder / driverbench.SP_DATA).write_text(text)


def s11_text(rows):
    return " frequency s11_re s11_im\n" + "".join(f" {f:.10e} {re:.10e} {im:.10e}\n" for f, re, im in rows)


@pytest.mark.parametrize("text, message", [
    (None, "no data file"),
    ("", "no data rows"),
    (" frequency s11_re s11_im\n", "no data rows"),
    (" frequency s11_re\n 3.3e9 0.1\n", "columns missing: s11_im"),
    (" frequency s11_re s11_im\n 3.3e9 0.1\n", "2 fields under 3 names"),
    (" frequency s11_re s11_im\n 3.3e9 0.1 nan(ind)\n", "not a number"),
])
def test_garbled_or_missing_s11_table_is_refused(tmp_path, text, message):
    if text is not None:
        write_s11(tmp_path, text)
    with pytest.raises(DriverBenchError, match=message):
        driverbench.sp_figures(tmp_path, "")


def test_missing_waveform_is_refused(tmp_path):
    with pytest.raises(DriverBenchError, match="no data file"):
        driverbench.tx_figures(tmp_path, (CASES / "tx_run.out").read_text())


# POST STEP AS SIGNOFF CALLS IT

def post(monkeypatch, capsys, folder, kind):
    return run_post(monkeypatch, capsys, folder, driverbench.main, [kind])


def test_post_prints_the_worst_of_band(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "sp_run.out", tmp_path / driverbench.RUN_LOG)
    magnitude = np.interp(BAND, [3.3e9, 3.6e9, 3.8e9], [0.1, 0.05, 0.2])
    write_s11(tmp_path, s11_text(zip(BAND, magnitude, np.zeros(len(BAND)))))
    code, printed, _ = post(monkeypatch, capsys, tmp_path, "sp")
    assert code == 0
    assert float(printed["s11_max_db"]) == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert float(printed["s11_worst_hz"]) == 3.8e9


def test_post_prints_the_drain_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "tx_run.out", tmp_path / driverbench.RUN_LOG)
    time, drain, load = synthetic(periods=60)
    rows = "".join(f" {t:.10e} {v:.10e} {i:.10e}\n" for t, v, i in zip(time, drain, load))
    (tmp_path / driverbench.TX_DATA).write_text(" time drain_v load_a\n" + rows)
    code, printed, _ = post(monkeypatch, capsys, tmp_path, "tx")
    assert code == 0
    assert set(printed) == {"vd_fund_v", "pload_mw", "h2_dbc", "h4_dbc"}
    assert float(printed["h2_dbc"]) == pytest.approx(H2_DBC, abs=0.1)


@pytest.mark.parametrize("log", [None, "empty.out", "error_line.out"])
def test_post_fails_without_a_good_run_log(tmp_path, monkeypatch, capsys, log):
    if log:
        shutil.copy(CASES / log, tmp_path / driverbench.RUN_LOG)
    code, printed, error = post(monkeypatch, capsys, tmp_path, "tx")
    assert code == 1
    assert printed == {}
    assert error.startswith("driverbench: ")


def test_post_without_its_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert driverbench.main(["sp"]) == 2


def test_bench_without_the_load_include_is_refused(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("* bench\n.include driver_load.spice\n.end\n")
    with pytest.raises(DriverBenchError, match="no include of"):
        driverbench.deck(bench, corner("tt"), {}, STAND_IN, LOAD)


# STAND-IN DRIVER IN NGSPICE

def test_s11_from_sp_matches_zin_from_ac(tmp_path):
    """S11 of the .sp analysis against Zin of an .ac run, at the band's worst point."""
    values = driverbench.run(driverbench.SP_BENCH, corner("tt"), tmp_path / "sp", {}, STAND_IN, LOAD)
    freq_hz, reflection = driverbench.s11(tmp_path / "sp")
    worst = int(np.argmax(np.abs(reflection)))
    assert values["s11_worst_hz"] == freq_hz[worst]

    ngspice.run(driverbench.deck(CASES / "zin_ac.sp", corner("tt"), {}, STAND_IN, LOAD), tmp_path / "ac")
    impedance = driverbench.table(tmp_path / "ac" / "zin_ac.data", ("frequency", "zin_re", "zin_im"))
    index = int(np.argmin(np.abs(impedance["frequency"] - freq_hz[worst])))
    assert impedance["frequency"][index] == pytest.approx(freq_hz[worst], rel=1e-9)
    zin = complex(impedance["zin_re"][index], impedance["zin_im"][index])
    from_ac = (zin - 50) / (zin + 50)

    assert abs(reflection[worst]) > 0.1  # a point where a factor of 2 or a sign shows
    assert abs(reflection[worst] - from_ac) < 1e-4
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(abs(from_ac)), abs=0.05)


@pytest.mark.parametrize("name", ["tt", "ss_hot"])
def test_harmonics_over_ten_and_twenty_periods(tmp_path, name):
    values = driverbench.run(driverbench.TX_BENCH, corner(name), tmp_path, {"freq": F0, "pin_dbm": -3},
                             STAND_IN, LOAD)
    data = driverbench.waveforms(tmp_path)
    f0_hz, t_from, t_to, window = driverbench.tx_window(values)
    assert window == 10
    longer = driverbench.drain_figures(data["time"], data["drain_v"], data["load_a"], f0_hz,
                                       t_to - 2 * window * PERIOD, t_to)
    assert values["vd_fund_v"] == pytest.approx(longer["vd_fund_v"], rel=1e-3)
    assert values["h2_dbc"] == pytest.approx(longer["h2_dbc"], abs=0.05)
    assert values["h4_dbc"] == pytest.approx(longer["h4_dbc"], abs=0.05)
    assert values["pload_mw"] == pytest.approx(longer["pload_mw"], rel=1e-3)


def test_load_power_against_the_stand_in_load(tmp_path):
    """0.5 |V|^2 Re(1/Z) of the stand-in's 27 ohm, 365.93 pH and 10 pF at f0, from the drain's fundamental."""
    values = driverbench.run(driverbench.TX_BENCH, corner("tt"), tmp_path, {"freq": F0, "pin_dbm": -3},
                             STAND_IN, LOAD)
    omega = 2 * math.pi * F0
    load = 27 + 1j * (omega * 365.93e-12 - 1 / (omega * 10e-12))
    assert load == pytest.approx(27 + 3.5j, abs=1e-3)
    expected_mw = 1e3 * 0.5 * values["vd_fund_v"] ** 2 * (1 / load).real
    assert values["pload_mw"] == pytest.approx(expected_mw, rel=5e-3)
    assert values["pload_mw"] < values["pdc_mw"]
    assert values["vdd_v"] + 0.5 * values["vd_fund_v"] < values["vds_peak_v"] < values["vdd_v"] + 2 * values["vd_fund_v"]


def test_source_gives_its_available_power_to_a_matched_input(tmp_path):
    """-3 dBm available is 0.501 mW into a plain 50 ohm RFIN."""
    stand_in = [CASES / "bench_params.spice", CASES / "matched_input.spice"]
    text = driverbench.deck(driverbench.TX_BENCH, corner("tt"), {"freq": F0, "pin_dbm": -3}, stand_in, LOAD)
    values = ngspice.run(text, tmp_path, ("pin_mw", "pavs_dbm"))
    assert values["pavs_dbm"] == -3
    assert values["pin_mw"] == pytest.approx(10 ** (-3 / 10), rel=1e-3)


def test_drain_peak_is_the_waveform_peak(tmp_path):
    values = driverbench.run(driverbench.TX_BENCH, corner("tt"), tmp_path, {"freq": F0, "pin_dbm": -3},
                             STAND_IN, LOAD)
    data = driverbench.waveforms(tmp_path)
    _, t_from, t_to, _ = driverbench.tx_window(values)
    inside = (data["time"] >= t_from) & (data["time"] <= t_to)
    assert values["vds_peak_v"] == pytest.approx(float(np.max(data["drain_v"][inside])), rel=1e-6)
    assert values["pin_mw"] < 10 ** (-3 / 10)


def test_tx_bench_prints_the_power_of_its_stand_in_sources(tmp_path):
    # the stand-in load holds its switch gate at 1.25 V through 10 kohm into 27 ohm at DC: 1.25^2 / 10027 ohm
    values = driverbench.run(driverbench.TX_BENCH, corner("tt"), tmp_path, {"freq": F0, "pin_dbm": -3}, STAND_IN, LOAD)
    assert values["switch_bias_mw"] == pytest.approx(1e3 * 1.25**2 / 10027, rel=0.02)
    assert math.isfinite(values["driver_bias_mw"])
