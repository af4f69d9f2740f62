import math

import numpy as np
import pytest

from lipwend import clampstudy
from lipwend.clampstudy import StudyError, per_period, settle_count, settled_within, time_constant

PERIOD = 1 / 3.5e9


def sine(periods, mean=0.8, amplitude=1.2, points=97):
    time = np.linspace(0, periods * PERIOD, periods * points + 1)
    return time, mean + amplitude * np.cos(2 * math.pi * time / PERIOD)


def test_per_period_of_a_sine():
    time, values = sine(10)
    periods = per_period(time, values, PERIOD)
    assert periods.mean.size == 10
    assert periods.mean == pytest.approx(0.8, abs=1e-6)
    assert periods.high == pytest.approx(2.0, abs=1e-3)
    assert periods.low == pytest.approx(-0.4, abs=2e-3)


def test_per_period_refuses_bad_input():
    time, values = sine(3)
    with pytest.raises(StudyError, match="one length"):
        per_period(time, values[:-1], PERIOD)
    with pytest.raises(StudyError, match="positive"):
        per_period(time, values, 0)
    with pytest.raises(StudyError, match="no whole period"):
        per_period(time[:50], values[:50], PERIOD)


def test_settle_count_just_inside_and_past_the_bound():
    levels = np.full(100, 0.5)
    levels[:10] = 0.5 + 0.0049
    assert settle_count(levels, 0, 100) == 0
    levels[:10] = 0.5 + 0.0051
    assert settle_count(levels, 0, 100) == 10
    levels[:10] = 0.5 - 0.0051
    assert settle_count(levels, 0, 100) == 10


def test_a_decay_to_zero_settles_on_the_absolute_bound():
    # 0.5 V decaying with a 20-period constant falls under 5 mV after 20 ln(100) = 92.1 periods
    levels = 0.5 * np.exp(-np.arange(400) / 20.0)
    assert settle_count(levels, 0, 400) == 93
    assert time_constant(levels, 0, 400, PERIOD) == pytest.approx(20 * PERIOD, rel=0.06)


def test_a_level_moving_at_the_segment_end_has_not_settled():
    levels = np.linspace(1.0, 0.0, 200)
    with pytest.raises(StudyError, match="has not settled"):
        settle_count(levels, 0, 200)
    assert settled_within(levels, 0, 200) is None
    with pytest.raises(StudyError, match="outside"):
        settle_count(levels, 150, 250)


def write_table(path, rows):
    np.savetxt(path, rows)
    return path


def test_read_data_refuses_garbled_and_missing_files(tmp_path):
    with pytest.raises(StudyError, match="No such file"):
        clampstudy.read_data(tmp_path / "none.data")
    good = np.column_stack([np.arange(4) * 1e-12] + [np.zeros(4)] * len(clampstudy.COLUMNS))
    time, data = clampstudy.read_data(write_table(tmp_path / "good.data", good))
    assert set(data) == set(clampstudy.COLUMNS)
    with pytest.raises(StudyError, match="columns do not hold"):
        clampstudy.read_data(write_table(tmp_path / "short.data", good[:, :-1]))
    bad = good.copy()
    bad[2, 0] = bad[1, 0]
    with pytest.raises(StudyError, match="increase"):
        clampstudy.read_data(write_table(tmp_path / "time.data", bad))
    (tmp_path / "text.data").write_text("0 1 2 x\n")
    with pytest.raises(StudyError, match="not a number"):
        clampstudy.read_data(tmp_path / "text.data")
    bad = good.copy()
    bad[1, 2] = np.nan
    with pytest.raises(StudyError, match="NaN or infinite"):
        clampstudy.read_data(write_table(tmp_path / "nan.data", bad))


def synthetic_run(schedule, mean_of_period, amplitude_of_period, supply_of_period, points=64):
    total = schedule.edges[-1]
    time = np.arange(total * points + 1) * PERIOD / points
    index = np.minimum((time / PERIOD).astype(int), total - 1)
    phase = 2 * math.pi * time / PERIOD
    gate = mean_of_period[index] + amplitude_of_period[index] * np.cos(phase)
    data = {"gate": gate, "x": 0.1 * np.cos(phase), "drain": 2.0 + 0 * time, "supply": -supply_of_period[index],
            "vc": 0.4 + 0 * time, "cascode": 0 * time, "out": 1.0 * np.sin(phase + 0.3)}
    return time, data


def test_tone_figures_on_a_made_run():
    schedule = clampstudy.Schedule(on=40, down=60, up=40, off=40)
    first, second, third, stop = schedule.edges
    mean = np.empty(stop)
    mean[:first] = 1.0 - 0.5 * np.exp(-np.arange(first) / 4.0)
    mean[first:second] = 0.4 + 0.6 * np.exp(-np.arange(second - first) / 8.0)
    mean[second:third] = 1.0
    mean[third:] = 1.0 * np.exp(-np.arange(stop - third) / 5.0)
    amplitude = np.full(stop, 1.2)
    amplitude[first:second] = 0.5
    amplitude[third:] = 0.0
    supply = np.full(stop, 0.012)
    supply[third:] = 0.02 * np.exp(-np.arange(stop - third) / 3.0)
    time, data = synthetic_run(schedule, mean, amplitude, supply)

    figures = clampstudy.tone_figures(time, data, PERIOD, schedule)
    assert figures.gate_low_v == pytest.approx(-0.2, abs=2e-3)
    assert figures.gate_high_v == pytest.approx(2.2, abs=2e-3)
    assert figures.x_peak_v == pytest.approx(0.1, abs=1e-3)
    assert figures.vgd_peak_v == pytest.approx(2.0 + 0.2, abs=2e-3)
    # 0.5 exp(-k/4) under 5 mV from k = 4 ln(100) = 18.4
    assert figures.settle_periods == 19
    # against the segment's last level, 0.4 + 0.6 exp(-59/8) = 0.40037 V: 0.6 exp(-k/8) - 0.00037 under 5 mV
    # from k = 8 ln(0.6 / 0.00537) = 37.7
    assert figures.down_periods == 38
    assert figures.down_tau_s == pytest.approx(8 * PERIOD, abs=PERIOD)
    assert figures.up_periods == 0
    assert figures.off_peak_ma == pytest.approx(20.0, rel=1e-6)
    # 20 exp(-k/3) mA under 1 mA from k = 3 ln(20) = 9.0
    assert figures.off_periods == 9

    # a ring back over 1 mA after the first dip counts to its end
    supply[third + 12] = 0.002
    time, data = synthetic_run(schedule, mean, amplitude, supply)
    assert clampstudy.tone_figures(time, data, PERIOD, schedule).off_periods == 13
    supply[third + 12] = 0.0
    # 1 V amplitude into 50 ohm is 10 mW
    assert figures.pout_dbm == pytest.approx(10.0, abs=1e-3)
    assert figures.supply_ma == pytest.approx(12.0)


def test_fundamental_of_a_sine_against_hand_values_and_a_wrong_period():
    time, values = sine(20, mean=0.3, amplitude=0.5)
    # 0.5 V into 50 ohm: 2.5 mW, 3.98 dBm; the mean is no fundamental. Linear interpolation from 97 points a
    # period reads 0.003 dB low.
    assert clampstudy.fundamental_dbm(time, values, PERIOD, 5, 15) == pytest.approx(10 * math.log10(2.5), abs=0.01)
    assert clampstudy.fundamental_dbm(time, values, PERIOD, 5, 15, load_ohm=25) == pytest.approx(
        10 * math.log10(5.0), abs=0.01)
    assert abs(clampstudy.fundamental_dbm(time, values, PERIOD * 1.05, 5, 15) - 10 * math.log10(2.5)) > 0.05
    with pytest.raises(StudyError, match="ends before"):
        clampstudy.fundamental_dbm(time, values, PERIOD, 15, 25)
    with pytest.raises(StudyError, match="no window"):
        clampstudy.fundamental_dbm(time, values, PERIOD, 5, 5)
    with pytest.raises(StudyError, match="no power"):
        clampstudy.fundamental_dbm(time, 0 * values, PERIOD, 5, 15)


def test_tone_figures_refuse_a_short_run_and_mark_a_supply_still_on():
    schedule = clampstudy.Schedule(on=40, down=60, up=40, off=40)
    stop = schedule.edges[-1]
    ones = np.ones(stop)
    time, data = synthetic_run(schedule, ones, ones, 0.012 * ones)
    figures = clampstudy.tone_figures(time, data, PERIOD, schedule)
    assert figures.off_periods is None
    assert figures.off_end_ma == pytest.approx(12.0)
    short = time < (stop - 5) * PERIOD
    with pytest.raises(StudyError, match="schedule"):
        clampstudy.tone_figures(time[short], {key: value[short] for key, value in data.items()}, PERIOD, schedule)


def test_twotone_tracking_of_an_ideal_follower_and_a_rider():
    beats = 3
    periods = beats * 100
    time = np.arange(periods * 64 + 1) * PERIOD / 64
    envelope = np.abs(np.cos(math.pi * time / (100 * PERIOD)))
    carrier = np.cos(2 * math.pi * time / PERIOD)
    follower = {"gate": envelope * (1 + carrier)}
    figures = clampstudy.twotone_figures(time, follower, PERIOD, 100, 1.0)
    assert figures.tracking == pytest.approx(1.0, abs=0.02)
    assert figures.floor_v == pytest.approx(0.0, abs=0.02)
    rider = {"gate": 1 + envelope * carrier}
    figures = clampstudy.twotone_figures(time, rider, PERIOD, 100, 1.0)
    assert figures.tracking == pytest.approx(0.0, abs=0.02)
    assert figures.floor_v == pytest.approx(1.0, abs=0.02)
    with pytest.raises(StudyError, match="two beats"):
        clampstudy.twotone_figures(time[: 150 * 64], {"gate": rider["gate"][: 150 * 64]}, PERIOD, 100, 1.0)
