import math

import numpy as np
import pytest

from lipwend import ngspice, settle
from lipwend.settle import SettleError

F0_HZ = 3.5e9
PERIOD = 1 / F0_HZ
OMEGA = 2 * math.pi * F0_HZ
STEPS = 200  # per period, as the benches' step_max
WINDOW = 50  # periods
LEAST = WINDOW * PERIOD


def flat(value):
    return lambda t: np.full_like(t, value)


def timeline(periods, steps=STEPS, uneven=False):
    if not uneven:
        return np.arange(periods * steps + 1) * PERIOD / steps

    # steps between 0.5 and 1.5 of the even one, scaled to end on the same instant
    widths = np.random.default_rng(7).uniform(0.5, 1.5, periods * steps)
    return np.concatenate(([0.0], np.cumsum(widths))) * periods * PERIOD / np.sum(widths)


def traces(periods=120, switch=flat(1.25), driver=flat(0.6), amplitude=flat(1.0), steps=STEPS, uneven=False):
    t = timeline(periods, steps, uneven)
    switch_gate = switch(t) + 0.9 * np.sin(OMEGA * t) + 0.2 * np.sin(2 * OMEGA * t + 0.4)
    driver_gate = driver(t) + 0.4 * np.cos(OMEGA * t)
    rfout = amplitude(t) * np.sin(OMEGA * t + 0.3) + 0.05 + 0.1 * np.sin(3 * OMEGA * t)
    return t, switch_gate, driver_gate, rfout


def verdict(waves, window=WINDOW, least=LEAST, load=50.0):
    return settle.check(*waves, PERIOD, window, least, load)


def ramp(step_v, window=WINDOW):
    """A level that moves `step_v` from one window of `window` periods to the next."""
    return lambda t: 1.25 + step_v * t / (window * PERIOD)


def growth(step_db, window=WINDOW):
    return lambda t: 10 ** (step_db * t / (window * PERIOD) / 20)


# SETTLED RUN

def test_steady_run_settles():
    result = verdict(traces())
    assert result.settled and result.failing == []
    assert [window.stop_s for window in result.windows] == pytest.approx([70 * PERIOD, 120 * PERIOD])
    earlier, last = result.windows
    assert earlier.stop_s == pytest.approx(last.start_s)
    assert last.switch_gate_v == pytest.approx(1.25, abs=1e-6)
    assert last.driver_gate_v == pytest.approx(0.6, abs=1e-6)
    assert all(abs(delta) < 1e-9 for delta in result.deltas.values())


# EACH BOUND, JUST INSIDE AND JUST PAST, RISING AND FALLING

@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("name, delta, settled", [
    ("switch_gate", 4.9e-3, True), ("switch_gate", 5.1e-3, False),
    ("driver_gate", 1.9e-3, True), ("driver_gate", 2.1e-3, False),
    ("pout_db", 0.049, True), ("pout_db", 0.051, False)])
def test_bounds(name, delta, settled, sign):
    moved = sign * delta
    shapes = {"switch_gate": {"switch": ramp(moved)},
              "driver_gate": {"driver": lambda t: 0.6 + moved * t / LEAST},
              "pout_db": {"amplitude": growth(moved)}}[name]
    result = verdict(traces(**shapes))
    assert result.deltas[name] == pytest.approx(moved, abs=1e-3 * delta)
    assert result.settled is settled
    assert result.failing == ([] if settled else [name])


def test_two_quantities_fail_together_and_require_names_both():
    waves = traces(switch=ramp(-0.012), amplitude=growth(0.2))
    assert verdict(waves).failing == ["switch_gate", "pout_db"]
    with pytest.raises(SettleError) as caught:
        settle.require(*waves, PERIOD, WINDOW, LEAST)
    message = str(caught.value)
    assert "switch_gate moved -12 mV" in message and "over 5 mV" in message
    assert "pout_db moved +0.2 dB" in message and "over 0.05 dB" in message
    assert "driver_gate" not in message


def test_require_returns_a_settled_verdict():
    assert settle.require(*traces(), PERIOD, WINDOW, LEAST).settled


# A LEVEL THAT DECAYS TOWARDS ZERO

def test_decay_to_zero_settles_on_the_absolute_bound():
    tau_s = 14e-9
    decay = lambda t: 0.5 * np.exp(-t / tau_s)

    early = verdict(traces(periods=200, driver=decay))
    assert early.failing == ["driver_gate"]

    late = verdict(traces(periods=400, driver=decay))
    earlier, last = late.windows
    assert late.settled
    assert abs(late.deltas["driver_gate"]) < 1e-3
    # the level still falls by more than half per window, so a relative bound could never be met
    assert (earlier.driver_gate_v - last.driver_gate_v) / earlier.driver_gate_v > 0.5


# A DRIFT THAT SHORT WINDOWS WOULD PASS

def test_slow_drift_needs_the_least_window():
    waves = traces(switch=lambda t: 1.25 + 0.3e-3 * t / PERIOD)

    short = settle.windows(*waves, PERIOD, 5)
    assert short[1].switch_gate_v - short[0].switch_gate_v == pytest.approx(1.5e-3, rel=1e-6)
    with pytest.raises(SettleError, match="shorter than the least window"):
        verdict(waves, window=5)
    with pytest.raises(SettleError, match="shorter than the least window"):
        verdict(waves, window=WINDOW - 1)

    result = verdict(waves)
    assert not result.settled and result.failing == ["switch_gate"]
    assert result.deltas["switch_gate"] == pytest.approx(15e-3, rel=1e-6)


# INPUTS THAT MUST FAIL

def test_waveform_just_under_two_windows_fails():
    waves = traces(periods=2 * WINDOW)
    assert verdict(waves).settled
    with pytest.raises(SettleError, match="windows of 50 periods hold"):
        verdict([trace[1:] for trace in waves])


@pytest.mark.parametrize("index", range(4))
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_sample_fails(index, bad):
    waves = [trace.copy() for trace in traces()]
    waves[index][-300] = bad
    with pytest.raises(SettleError, match="NaN or an infinite"):
        verdict(waves)


@pytest.mark.parametrize("index", range(4))
def test_unequal_lengths_fail(index):
    waves = list(traces())
    waves[index] = waves[index][:-1]
    with pytest.raises(SettleError, match="differ in length"):
        verdict(waves)


def test_time_that_stalls_or_runs_back_fails():
    t, *rest = traces()
    stalled = t.copy()
    stalled[500] = stalled[499]
    with pytest.raises(SettleError, match="does not increase strictly at sample 500"):
        verdict([stalled, *rest])
    with pytest.raises(SettleError, match="does not increase"):
        verdict([t[::-1], *rest])


@pytest.mark.parametrize("period", [0.0, -PERIOD, math.nan, math.inf, "fast"])
def test_bad_period_fails(period):
    with pytest.raises(SettleError, match="period"):
        settle.check(*traces(), period, WINDOW, LEAST)


@pytest.mark.parametrize("count", [0, -5, 2.5, 50.0, True, None])
def test_bad_window_count_fails(count):
    with pytest.raises(SettleError, match="whole count"):
        verdict(traces(), window=count)


@pytest.mark.parametrize("count", [0, -1, 1.5])
def test_bad_number_of_windows_fails(count):
    with pytest.raises(SettleError, match="window count"):
        settle.windows(*traces(), PERIOD, WINDOW, count=count)


@pytest.mark.parametrize("least", [0.0, -LEAST, math.nan])
def test_least_window_must_be_given(least):
    with pytest.raises(SettleError, match="least window"):
        verdict(traces(), least=least)


@pytest.mark.parametrize("load", [0.0, -50.0, math.inf])
def test_bad_load_fails(load):
    with pytest.raises(SettleError, match="load"):
        verdict(traces(), load=load)


def test_short_arrays_and_wrong_shapes_fail():
    with pytest.raises(SettleError, match="no window fits"):
        verdict([np.array([0.0])] * 4)
    t, *rest = traces()
    with pytest.raises(SettleError, match="one-dimensional"):
        verdict([t, rest[0].reshape(1, -1), *rest[1:]])


# a step may be 1/100 of the period at most
@pytest.mark.parametrize("steps, fine", [(101, True), (99, False)])
def test_widest_step(steps, fine):
    waves = traces(steps=steps)
    if fine:
        assert verdict(waves).settled
    else:
        with pytest.raises(SettleError, match="over 1/100 of the period"):
            verdict(waves)


def test_no_fundamental_fails():
    t, switch_gate, driver_gate, _ = traces()
    with pytest.raises(SettleError, match="no fundamental"):
        verdict([t, switch_gate, driver_gate, np.full_like(t, 0.7)])
    with pytest.raises(SettleError, match="no fundamental"):
        verdict([t, switch_gate, driver_gate, np.zeros_like(t)])


# the floor is -120 dBm at the load
@pytest.mark.parametrize("level_dbm, fine", [(-119.9, True), (-120.1, False)])
def test_fundamental_floor(level_dbm, fine):
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    t, switch_gate, driver_gate, _ = traces()
    waves = [t, switch_gate, driver_gate, amplitude * np.sin(OMEGA * t)]
    if fine:
        assert verdict(waves).windows[1].pout_dbm == pytest.approx(level_dbm, abs=1e-3)
    else:
        with pytest.raises(SettleError, match="no fundamental"):
            verdict(waves)


# OUTPUT POWER BY THE DFT

@pytest.mark.parametrize("load, expected_dbm", [(50.0, 10.0), (25.0, 10 * math.log10(20.0))])
def test_power_of_a_known_sine(load, expected_dbm):
    # 1 V amplitude: 1 / (2 * 50) W = 10 mW, and 20 mW into 25 ohm
    result = verdict(traces(), load=load)
    for window in result.windows:
        assert window.pout_dbm == pytest.approx(expected_dbm, abs=1e-3)


def test_wrong_period_is_seen():
    waves = traces(periods=160)
    error_db = settle.windows(*waves, PERIOD * 1.03, WINDOW)[1].pout_dbm - 10.0
    assert abs(error_db) > 0.01, f"a period 3 % off reads {error_db:+.4f} dB"
    # 1.5 periods of f0 are left over at the bin, so nearly nothing of the sine is found
    assert error_db < -10


def test_wrong_period_on_short_windows_is_seen():
    error_db = settle.windows(*traces(), PERIOD * 1.03, 5)[1].pout_dbm - 10.0
    assert -1.0 < error_db < -0.01


# UNEVEN STEPS

@pytest.mark.parametrize("shapes", [{}, {"switch": ramp(0.02), "driver": lambda t: 0.6 * np.exp(-t / 14e-9),
                                         "amplitude": growth(0.3)}])
def test_uneven_steps_agree_with_even_ones(shapes):
    even = settle.windows(*traces(**shapes), PERIOD, WINDOW)
    uneven = settle.windows(*traces(uneven=True, **shapes), PERIOD, WINDOW)
    for a, b in zip(even, uneven):
        assert a.start_s == pytest.approx(b.start_s, rel=1e-12)
        assert abs(a.switch_gate_v - b.switch_gate_v) < 1e-4
        assert abs(a.driver_gate_v - b.driver_gate_v) < 1e-4
        assert abs(a.pout_dbm - b.pout_dbm) < 1e-3


# WRDATA FILES

def write_wrdata(path, time, vectors: dict, single=True, header=True):
    rows = []
    if header:
        names = ["time", *vectors] if single else [part for name in vectors for part in ("time", name)]
        rows.append(" ".join(f"{name:<16}" for name in names))
    columns = [time, *vectors.values()] if single else [part for values in vectors.values()
                                                        for part in (time, values)]
    for row in np.column_stack(columns):
        rows.append(" ".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("single", [True, False])
@pytest.mark.parametrize("header", [True, False])
def test_wrdata_layouts(tmp_path, single, header):
    t, switch_gate, driver_gate, rfout = traces(periods=3)
    vectors = {"switch_gate": switch_gate, "driver_gate": driver_gate, "rfout": rfout}
    path = write_wrdata(tmp_path / "run.data", t, vectors, single, header)
    for stated in (None, single):
        found = settle.read_wrdata(path, ["switch_gate", "driver_gate", "rfout"], stated)
        for name, values in vectors.items():
            assert np.allclose(found[name][0], t, rtol=1e-8, atol=0)
            assert np.allclose(found[name][1], values, rtol=1e-7, atol=1e-12)

    with pytest.raises(SettleError):
        settle.read_wrdata(path, ["switch_gate", "driver_gate", "rfout"], not single)


def test_wrdata_header_picks_names_in_any_order(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    path = write_wrdata(tmp_path / "run.data", t, {"a": t * 2, "b": t * 3, "c": t * 4}, single=False)
    found = settle.read_wrdata(path, ["c", "a"])
    assert list(found) == ["c", "a"]
    assert np.allclose(found["c"][1], t * 4)


def test_wrdata_single_vector(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    path = write_wrdata(tmp_path / "run.data", t, {"v(out)": t * 2}, header=False)
    for stated in (None, True, False):
        assert np.allclose(settle.read_wrdata(path, ["rfout"], stated)["rfout"][1], t * 2)


def wrdata_text(tmp_path, text):
    path = tmp_path / "run.data"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, names, reason", [
    ("", ["a"], "empty"),
    ("\n\n", ["a"], "empty"),
    ("time a b\n", ["a"], "no data rows"),
    ("0 1 2\n1e-12 1 2 3\n", ["a", "b"], "line 2: 4 columns"),
    ("0 1 2\n1e-12 1 x2\n", ["a", "b"], "line 2: not a number"),
    ("0 1 2\n1e-12 1 nan\n", ["a", "b"], "NaN or infinite"),
    ("0 1 2 3 4\n1e-12 1 2 3 4\n", ["a", "b"], "5 columns do not hold 2 vectors in either layout"),
    ("time a b\n0 1 2\n", ["a", "c"], "'c' is missing"),
    ("time a a\n0 1 2\n", ["a"], "named twice"),
    ("time a\n0 1 2\n", ["a"], "2 names over 3 columns"),
    ("time a time b\n0 1 0 2\n1e-12 1 2e-12 2\n", ["a", "b"], "time column 3 differs"),
    ("time a time b\n0 1 0 2\n", ["time"], "'time' is missing")])
def test_garbled_wrdata_fails(tmp_path, text, names, reason):
    with pytest.raises(SettleError, match=reason):
        settle.read_wrdata(wrdata_text(tmp_path, text), names)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(SettleError, match="cannot read"):
        settle.read_wrdata(tmp_path / "none.data", ["a"])
    with pytest.raises(SettleError, match="no vector names"):
        settle.read_wrdata(wrdata_text(tmp_path, "0 1\n"), [])


# COMMAND LINE

def command(path, *extra):
    return [str(path), "--period", repr(PERIOD), "--window-periods", str(WINDOW), "--min-window", repr(LEAST),
            *extra]


def run_file(tmp_path, **shapes):
    t, switch_gate, driver_gate, rfout = traces(**shapes)
    return write_wrdata(tmp_path / "run.data", t, {"sg": switch_gate, "dg": driver_gate, "out": rfout})


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_command_settled(tmp_path, capsys):
    assert settle.main(command(run_file(tmp_path), "--columns", "sg,dg,out")) == 0
    values = printed(capsys.readouterr().out)
    assert values["settled"] == 1
    assert set(values) == {"settled", "switch_gate", "driver_gate", "pout_db"}
    assert all(abs(values[name]) < 1e-6 for name in settle.TOLERANCES)


def test_command_unsettled(tmp_path, capsys):
    path = run_file(tmp_path, switch=ramp(0.0051))
    assert settle.main(command(path, "--columns", "sg,dg,out")) == 1
    out = capsys.readouterr().out
    assert printed(out)["settled"] == 0
    assert printed(out)["switch_gate"] == pytest.approx(0.0051, rel=1e-3)
    assert "switch_gate moved +5.1 mV" in out


def test_command_default_column_names(tmp_path, capsys):
    t, switch_gate, driver_gate, rfout = traces()
    path = write_wrdata(tmp_path / "run.data", t, {"x": switch_gate, "y": driver_gate, "z": rfout}, header=False)
    assert settle.main(command(path)) == 0
    path = write_wrdata(tmp_path / "run.data", t, {"x": switch_gate, "y": driver_gate, "z": rfout})
    assert settle.main(command(path)) == 1
    assert "'switch_gate' is missing" in capsys.readouterr().err


# Without --load the power is read into 50 ohm, P = V^2 / (2 R): a sine 0.1 dB over the floor of -120 dBm there
# settles and one 0.1 dB under it has no fundamental, so a default more than 2.3 % away from 50 ohm flips one.
@pytest.mark.parametrize("level_dbm, code", [(-119.9, 0), (-120.1, 1)])
def test_command_default_load_is_50_ohm(tmp_path, capsys, level_dbm, code):
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))
    t, switch_gate, driver_gate, _ = traces()
    path = write_wrdata(tmp_path / "run.data", t, {"sg": switch_gate, "dg": driver_gate,
                                                   "out": amplitude * np.sin(OMEGA * t)})
    assert settle.main(command(path, "--columns", "sg,dg,out")) == code
    streams = capsys.readouterr()
    if code == 0:
        assert printed(streams.out)["settled"] == 1
    else:
        assert "no fundamental" in streams.err
    assert settle.main(command(path, "--columns", "sg,dg,out", "--load", "50")) == code


@pytest.mark.parametrize("extra, reason", [
    (["--columns", "sg,dg"], "three different vectors"),
    (["--columns", "sg,sg,out"], "three different vectors"),
    (["--columns", "sg,dg,out", "--load", "0"], "load"),
    (["--columns", "sg,dg,out", "--min-window", repr(2 * LEAST)], "shorter than the least window")])
def test_command_bad_input(tmp_path, capsys, extra, reason):
    assert settle.main(command(run_file(tmp_path), *extra)) == 1
    assert reason in capsys.readouterr().err


def test_command_missing_file_and_arguments(tmp_path, capsys):
    assert settle.main(command(tmp_path / "none.data")) == 1
    assert "cannot read" in capsys.readouterr().err
    assert settle.main([str(run_file(tmp_path)), "--period", repr(PERIOD)]) == 1
    assert settle.main(command(run_file(tmp_path), "--window-periods", "fifty")) == 1


# SECOND SIMULATION
# ngspice's own steps and its average of the load's power against the DFT

SECOND_DECK = """settle second method
vsg sg 0 sin(1.25 0.9 {f0})
vdg dg 0 sin(0.6 0.3 {f0})
vsrc in 0 sin(0 2 {f0})
rsrc in out 50
rload out 0 50
.tran {step} {stop} 0 {step}
.control
set numdgt=12
run
let load_w = v(out) * v(out) / 50
meas tran pout_w avg load_w from={start} to={stop}
let switch_gate = v(sg)
let driver_gate = v(dg)
let rfout = v(out)
set wr_vecnames
wrdata pairs.data switch_gate driver_gate rfout
set wr_singlescale
unset wr_vecnames
wrdata single.data switch_gate driver_gate rfout
.endc
.end
"""


def test_second_simulation(tmp_path):
    periods = 120
    deck = SECOND_DECK.format(f0=F0_HZ, step=PERIOD / 250, stop=periods * PERIOD,
                              start=(periods - WINDOW) * PERIOD)
    folder = tmp_path / "run"
    values = ngspice.run(deck, folder, expect=("pout_w",))
    meas_dbm = 10 * math.log10(values["pout_w"] / 1e-3)
    assert meas_dbm == pytest.approx(10.0, abs=0.01)

    names = ["switch_gate", "driver_gate", "rfout"]
    for data in ("pairs.data", "single.data"):
        found = settle.read_wrdata(folder / data, names)
        t = found["rfout"][0]
        assert t[-1] == pytest.approx(periods * PERIOD, rel=1e-9)
        assert len(np.unique(np.round(np.diff(t), 18))) > 1  # ngspice's steps are uneven here
        result = settle.require(t, *(found[name][1] for name in names), PERIOD, WINDOW, LEAST)
        assert result.windows[1].pout_dbm == pytest.approx(meas_dbm, abs=0.01)
        assert result.windows[1].switch_gate_v == pytest.approx(1.25, abs=1e-4)
        assert result.windows[1].driver_gate_v == pytest.approx(0.6, abs=1e-4)
