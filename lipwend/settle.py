import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import wrdata

# The gate levels are held absolutely. The driver gate's mean tends to 0 V behind its rppd, so a relative
# window on it (or on the bias resistor's current) would compare numerical noise.
TOLERANCES = {"switch_gate": 5e-3, "driver_gate": 2e-3, "pout_db": 0.05}
UNITS = {"switch_gate": ("mV", 1e3), "driver_gate": ("mV", 1e3), "pout_db": ("dB", 1.0)}

POINTS_PER_PERIOD = 256  # uniform grid of each window

# Linear interpolation reads the fundamental low by about (2 pi / steps)^2 / 12, which is 0.003 dB at this
# limit on the widest simulator step and 0.0007 dB at the benches' step of 1/200 period.
MIN_STEPS_PER_PERIOD = 100
FLOOR_DBM = -120.0  # a fundamental under this counts as none
LENGTH_SLACK = 1e-9  # relative, on window lengths against the data and the least window
COLUMNS = ("switch_gate", "driver_gate", "rfout")


class SettleError(ValueError):
    pass


@dataclass(frozen=True)
class Window:
    start_s: float
    stop_s: float
    switch_gate_v: float
    driver_gate_v: float
    pout_dbm: float


@dataclass(frozen=True)
class Verdict:
    settled: bool
    windows: list
    deltas: dict  # last window less the one before it, in V and dB
    failing: list = field(default_factory=list)


# INPUT CHECKS

def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SettleError(f"{name} {value!r} is not a number") from None
    if not (math.isfinite(number) and number > 0):
        raise SettleError(f"{name} {value!r} must be a positive finite number")
    return number


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise SettleError(f"{name} {value!r} must be a whole count of 1 or more")
    return int(value)


def _traces(time, switch_gate, driver_gate, rfout):
    arrays = {}
    for name, values in (("time", time), ("switch_gate", switch_gate), ("driver_gate", driver_gate),
                         ("rfout", rfout)):
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise SettleError(f"{name} is not an array of numbers") from None
        if array.ndim != 1:
            raise SettleError(f"{name} must be one-dimensional, it has shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise SettleError(f"{name} holds a NaN or an infinite value")
        arrays[name] = array

    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise SettleError("the traces differ in length: " + ", ".join(f"{name} {count}"
                                                                      for name, count in lengths.items()))
    if lengths["time"] < 2:
        raise SettleError(f"{lengths['time']} samples, no window fits")
    if np.any(np.diff(arrays["time"]) <= 0):
        index = int(np.argmax(np.diff(arrays["time"]) <= 0))
        raise SettleError(f"time does not increase strictly at sample {index + 1} "
                          f"({arrays['time'][index]:.6g} s, then {arrays['time'][index + 1]:.6g} s)")
    return arrays


# ONE WINDOW

def _widest_step(time, start, stop):
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), len(time) - 1)
    return float(np.max(np.diff(time[first:last + 1])))


def fundamental_w(time, values, start, stop, periods, load_ohm, points=POINTS_PER_PERIOD):
    """Power at f0 into load_ohm from `periods` whole periods between start and stop, by the DFT bin at f0 of
    the trace resampled onto a uniform grid."""
    count = periods * points
    grid = start + (stop - start) * np.arange(count) / count
    sampled = np.interp(grid, time, values)
    phasor = 2 * np.sum(sampled * np.exp(-2j * math.pi * periods * np.arange(count) / count)) / count
    return abs(phasor) ** 2 / (2 * load_ohm)


def _window(arrays, start, stop, periods, load_ohm):
    # Each window is resampled by linear interpolation onto a uniform grid of whole periods. The mean and
    # the fundamental are then the grid's average and its DFT bin at f0, exact for a periodic trace.
    count = periods * POINTS_PER_PERIOD
    grid = start + (stop - start) * np.arange(count) / count
    time = arrays["time"]
    switch_gate = float(np.mean(np.interp(grid, time, arrays["switch_gate"])))
    driver_gate = float(np.mean(np.interp(grid, time, arrays["driver_gate"])))

    power_w = fundamental_w(time, arrays["rfout"], start, stop, periods, load_ohm)
    if power_w <= 0 or 10 * math.log10(power_w / 1e-3) < FLOOR_DBM:
        level = f"{10 * math.log10(power_w / 1e-3):.1f} dBm" if power_w > 0 else "nothing"
        raise SettleError(f"rfout has no fundamental in the window {start:.6g} to {stop:.6g} s ({level}, "
                          f"under {FLOOR_DBM:g} dBm), so Pout in dB is undefined")
    return Window(start, stop, switch_gate, driver_gate, 10 * math.log10(power_w / 1e-3))


# WINDOWS AND VERDICT

def windows(time, switch_gate, driver_gate, rfout, period_s, window_periods, load_ohm=50.0, count=2):
    """The last `count` windows of `window_periods` whole periods each, taken back from the end, in time order."""
    period_s = _positive(period_s, "period")
    window_periods = _count(window_periods, "window periods")
    count = _count(count, "window count")
    load_ohm = _positive(load_ohm, "load")
    arrays = _traces(time, switch_gate, driver_gate, rfout)
    time = arrays["time"]

    length = window_periods * period_s
    span = time[-1] - time[0]
    if span < count * length * (1 - LENGTH_SLACK):
        raise SettleError(f"the waveform spans {span:.6g} s, under the {count * length:.6g} s that {count} "
                          f"windows of {window_periods} periods hold")

    end = float(time[-1])
    bounds = [(end - (count - index) * length, end - (count - index - 1) * length) for index in range(count)]
    widest = _widest_step(time, bounds[0][0], end)
    if widest > period_s / MIN_STEPS_PER_PERIOD:
        raise SettleError(f"a step of {widest:.4g} s inside the windows is over 1/{MIN_STEPS_PER_PERIOD} "
                          f"of the period")
    return [_window(arrays, start, stop, window_periods, load_ohm) for start, stop in bounds]


def check(time, switch_gate, driver_gate, rfout, period_s, window_periods, min_window_s, load_ohm=50.0):
    """Settled when both gate means and Pout moved within TOLERANCES between the last two windows."""
    period_s = _positive(period_s, "period")
    window_periods = _count(window_periods, "window periods")
    min_window_s = _positive(min_window_s, "least window")
    length = window_periods * period_s
    if length < min_window_s * (1 - LENGTH_SLACK):
        raise SettleError(f"a window of {window_periods} periods ({length:.6g} s) is shorter than the least "
                          f"window of {min_window_s:.6g} s, so a drift slower than the window could pass")

    found = windows(time, switch_gate, driver_gate, rfout, period_s, window_periods, load_ohm, count=2)
    earlier, last = found
    deltas = {"switch_gate": last.switch_gate_v - earlier.switch_gate_v,
              "driver_gate": last.driver_gate_v - earlier.driver_gate_v,
              "pout_db": last.pout_dbm - earlier.pout_dbm}
    failing = [name for name, limit in TOLERANCES.items() if abs(deltas[name]) > limit]
    return Verdict(not failing, found, deltas, failing)


def reasons(verdict: Verdict) -> list[str]:
    lines = []
    for name in verdict.failing:
        unit, scale = UNITS[name]
        lines.append(f"{name} moved {scale * verdict.deltas[name]:+.4g} {unit} between the last two windows, "
                     f"over {scale * TOLERANCES[name]:g} {unit}")
    return lines


def require(time, switch_gate, driver_gate, rfout, period_s, window_periods, min_window_s, load_ohm=50.0):
    """Like check, but a run that has not settled raises SettleError naming each quantity."""
    verdict = check(time, switch_gate, driver_gate, rfout, period_s, window_periods, min_window_s, load_ohm)
    if not verdict.settled:
        raise SettleError("not settled: " + "; ".join(reasons(verdict)))
    return verdict


# WRDATA FILES

def _header_layout(header):
    if len(header) >= 4 and len(header) % 2 == 0 and all(name == header[0] for name in header[0::2]):
        return False
    return True


def read_wrdata(path, names, single_scale=None) -> dict:
    """Time and values of each name from an ngspice wrdata file.

    With wr_vecnames the first line names the columns and the names are looked up there. Without it the
    names are given to the vectors in the order that they were written, and their count must fit the
    columns. The layout (one time column with wr_singlescale, or a time column before each vector) is read
    from the header or from the column count, and `single_scale` may state it; a file that contradicts it
    fails.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise SettleError("no vector names given")
    try:
        lines = [(number, line.split()) for number, line in
                 enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    except OSError as error:
        raise SettleError(f"{path}: cannot read: {error.strerror}") from None
    if not lines:
        raise SettleError(f"{path}: empty")

    header = None
    try:
        float(lines[0][1][0])
    except ValueError:
        header = lines.pop(0)[1]
    if not lines:
        raise SettleError(f"{path}: no data rows")

    width = len(lines[0][1])
    data = wrdata.rows(path, lines, width, SettleError, "{found} columns where the first row has {width}")

    if header is not None:
        if len(header) != width:
            raise SettleError(f"{path}: {len(header)} names over {width} columns")
        layout = _header_layout(header)
        if single_scale is not None and layout != single_scale:
            raise SettleError(f"{path}: the header shows {'one time column' if layout else 'a time column per vector'}")
        columns = {}
        for name in names:
            places = [index for index in range(1, width) if header[index] == name and
                      (layout or index % 2 == 1)]
            if len(places) != 1:
                raise SettleError(f"{path}: vector {name!r} is {'missing' if not places else 'named twice'}")
            columns[name] = places[0]
    else:
        fits = {True: width == len(names) + 1, False: width == 2 * len(names)}
        layout = single_scale if single_scale is not None else fits[True]
        if not fits[layout]:
            shape = {None: "in either layout", True: "after one time column", False: "each after its time column"}
            raise SettleError(f"{path}: {width} columns do not hold {len(names)} vectors {shape[single_scale]}")
        columns = {name: index + 1 if layout else 2 * index + 1 for index, name in enumerate(names)}

    if not layout:
        for index in range(2, width, 2):
            if not np.array_equal(data[:, index], data[:, 0]):
                raise SettleError(f"{path}: time column {index + 1} differs from the first")
    time = data[:, 0]
    return {name: (time, data[:, column]) for name, column in columns.items()}


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lipwend.settle",
                                     description="Whether a tx run has settled over its last two windows.")
    parser.add_argument("data", help="ngspice wrdata file")
    parser.add_argument("--period", type=float, required=True, help="period of f0 in s")
    parser.add_argument("--window-periods", type=int, required=True, help="periods in each window")
    parser.add_argument("--min-window", type=float, required=True,
                        help="least window in s, the slowest time constant of the gate levels")
    parser.add_argument("--columns", default=",".join(COLUMNS),
                        help="names of the switch gate, driver gate and output vectors (default %(default)s)")
    parser.add_argument("--load", type=float, default=50.0, help="load in ohm (default %(default)s)")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return 0 if stop.code == 0 else 1

    try:
        names = [name.strip() for name in args.columns.split(",")]
        if len(names) != 3 or not all(names) or len(set(names)) != 3:
            raise SettleError(f"--columns must name three different vectors, not {args.columns!r}")
        traces = read_wrdata(args.data, names)
        time = traces[names[0]][0]
        verdict = check(time, *(traces[name][1] for name in names), args.period, args.window_periods,
                        args.min_window, args.load)
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    print(f"settled = {int(verdict.settled)}")
    for name, delta in verdict.deltas.items():
        print(f"{name} = {delta:.6g}")
    for line in reasons(verdict):
        print(f"settle: {line}")
    return 0 if verdict.settled else 1


if __name__ == "__main__":
    sys.exit(main())
