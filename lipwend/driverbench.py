"""Post steps of the driver benches: the worst S11 of the band, the drain's harmonics over whole periods, and
the zeros and pole of the loaded drain."""

import math
import sys
from pathlib import Path

import numpy as np

from . import ngspice, post, wrdata

ROOT = Path(__file__).resolve().parents[1]
SP_BENCH = ROOT / "benches" / "driver_sp.sp"
TX_BENCH = ROOT / "benches" / "driver_tx.sp"
LOAD_INCLUDE = "$ROOT/design/pa35/driver_load.spice"

SP_DATA = "driver_sp.data"
TX_DATA = "driver_tx.data"
POLE_DATA = "driver_pole.data"
RUN_LOG = "run.log"  # signoff's name for the deck's output

BAND_HZ = (3.3e9, 3.8e9)
BAND_SLACK_HZ = 1.0
MIN_POINTS = 51
WHOLE_TOLERANCE = 1e-6  # on the window's length in periods
MIN_STEPS = 20  # samples per period of the highest harmonic, at the widest step
SETTLE_DB = 0.01  # drain fundamental, last window against the one before it
HARMONICS = (2, 4)
ZERO_WINDOWS = ((1.5, 2.5), (3.5, 4.5))  # where the 2f0 and 4f0 zeros are sought, in harmonics of f0
POLE_HARMONIC = 3
STEPS_PER_F0 = 100  # at least, on the impedance sweep


class DriverBenchError(RuntimeError):
    pass


# RUN LOG AND DATA FILES

def figures(log: str) -> dict[str, float]:
    """Values that the deck printed; an error line, a garbled value or a name printed twice fails."""
    seen = set()
    for line in log.splitlines():
        match = ngspice.VALUE_LINE.match(line)
        if not match:
            continue
        if match[1] in seen:
            raise DriverBenchError(f"{match[1]} is printed twice")
        seen.add(match[1])

    # the first line names the fault; the rest is the log's tail, which the caller has
    try:
        return ngspice.parse(log, Path("run log"))
    except ngspice.NgspiceError as error:
        raise DriverBenchError(str(error).splitlines()[0]) from None


def read_log(path) -> str:
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError:
        raise DriverBenchError(f"{path}: no ngspice output") from None
    if not text.strip():
        raise DriverBenchError(f"{path}: the ngspice output is empty")
    return text


def table(path, columns) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    except OSError:
        raise DriverBenchError(f"{path}: no data file") from None
    if len(lines) < 2:
        raise DriverBenchError(f"{path}: no data rows")

    names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise DriverBenchError(f"{path}: columns missing: {', '.join(missing)}")
    data = wrdata.rows(path, enumerate(lines[1:], start=2), len(names), DriverBenchError,
                       "{found} fields under {width} names")
    return {name: data[:, names.index(name)] for name in columns}


def _number(values, name, source):
    if name not in values:
        raise DriverBenchError(f"{source}: {name} was not printed")
    return values[name]


# S11 OVER THE BAND

def worst_of_band(freq_hz, s11_db) -> tuple[float, float]:
    """Highest S11 in dB and its frequency; ties go to the lowest frequency."""
    freq_hz = np.asarray(freq_hz, dtype=float)
    s11_db = np.asarray(s11_db, dtype=float)
    if freq_hz.shape != s11_db.shape or freq_hz.ndim != 1:
        raise DriverBenchError("frequencies and S11 values differ in length")
    if len(freq_hz) < MIN_POINTS:
        raise DriverBenchError(f"{len(freq_hz)} points over the band, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(s11_db))):
        raise DriverBenchError("a frequency or an S11 value is not finite")
    if np.any(np.diff(freq_hz) <= 0):
        raise DriverBenchError("the frequencies do not rise")
    low, high = BAND_HZ
    if freq_hz[0] > low + BAND_SLACK_HZ or freq_hz[-1] < high - BAND_SLACK_HZ:
        raise DriverBenchError(f"the sweep {freq_hz[0]:.6g} to {freq_hz[-1]:.6g} Hz does not cover "
                               f"the band {low:.6g} to {high:.6g} Hz")
    inside = (freq_hz >= low - BAND_SLACK_HZ) & (freq_hz <= high + BAND_SLACK_HZ)
    index = int(np.argmax(np.where(inside, s11_db, -np.inf)))
    return float(s11_db[index]), float(freq_hz[index])


def s11(folder) -> tuple[np.ndarray, np.ndarray]:
    columns = table(Path(folder) / SP_DATA, ("frequency", "s11_re", "s11_im"))
    return columns["frequency"], columns["s11_re"] + 1j * columns["s11_im"]


def sp_figures(folder, log: str) -> dict[str, float]:
    figures(log)
    freq_hz, reflection = s11(folder)
    if np.any(np.abs(reflection) == 0):
        raise DriverBenchError("S11 is exactly zero at a point, which no port gives")
    worst_db, worst_hz = worst_of_band(freq_hz, 20 * np.log10(np.abs(reflection)))
    return {"s11_max_db": worst_db, "s11_worst_hz": worst_hz}


# HARMONICS OVER WHOLE PERIODS

def phasors(time, values, f0_hz, t_from, t_to, orders) -> dict[int, complex]:
    """Complex amplitude of each harmonic over [t_from, t_to], which must hold whole periods of f0.

    Uneven steps are integrated as trapezoids; the window's ends are interpolated.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not (math.isfinite(f0_hz) and f0_hz > 0):
        raise DriverBenchError(f"f0 {f0_hz!r} Hz is not a positive frequency")
    cycles = (t_to - t_from) * f0_hz
    if not cycles >= 1 - WHOLE_TOLERANCE or abs(cycles - round(cycles)) > WHOLE_TOLERANCE:
        raise DriverBenchError(f"the window holds {cycles:.6f} periods of f0, not a whole number")
    if time.shape != values.shape or len(time) < 2:
        raise DriverBenchError("time and values differ in length or hold under two samples")
    if np.any(np.diff(time) < 0):
        raise DriverBenchError("time runs backwards in the waveform")
    period = 1 / f0_hz
    slack = WHOLE_TOLERANCE * period
    if time[0] > t_from + slack or time[-1] < t_to - slack:
        raise DriverBenchError(f"the waveform {time[0]:.6g} to {time[-1]:.6g} s does not cover "
                               f"the window {t_from:.6g} to {t_to:.6g} s")

    inside = (time > t_from) & (time < t_to)
    grid = np.concatenate(([t_from], time[inside], [t_to]))
    samples = np.concatenate(([np.interp(t_from, time, values)], values[inside], [np.interp(t_to, time, values)]))
    widest = float(np.max(np.diff(grid)))
    if widest > period / (MIN_STEPS * max(orders)):
        raise DriverBenchError(f"a step of {widest:.4g} s is over 1/{MIN_STEPS} of the period of harmonic "
                               f"{max(orders)}")

    length = t_to - t_from
    result = {}
    for order in orders:
        rotated = samples * np.exp(-2j * math.pi * order * f0_hz * (grid - t_from))
        result[order] = complex(2 * np.trapezoid(rotated, grid) / length)
    return result


def tx_window(values: dict, source="run log") -> tuple[float, float, float, int]:
    """f0, the window's ends and its length in periods, from the figures that the deck printed."""
    f0_hz = _number(values, "freq_hz", source)
    periods = _number(values, "periods", source)
    window = _number(values, "window_periods", source)
    for name, count in (("periods", periods), ("window_periods", window)):
        if count != round(count) or count < 1:
            raise DriverBenchError(f"{source}: {name} {count:g} is not a whole count")
    if periods < 2 * window:
        raise DriverBenchError(f"{source}: {periods:g} periods leave no earlier window of {window:g} "
                               f"for the settling check")
    period = 1 / f0_hz
    return f0_hz, (periods - window) * period, periods * period, int(window)


def drain_figures(time, drain_v, load_a, f0_hz, t_from, t_to) -> dict[str, float]:
    drain = phasors(time, drain_v, f0_hz, t_from, t_to, (1, *HARMONICS))
    load = phasors(time, load_a, f0_hz, t_from, t_to, (1,))
    fundamental = abs(drain[1])
    if fundamental == 0:
        raise DriverBenchError("the drain has no fundamental, so no harmonic can be given in dBc")
    pload_w = 0.5 * (drain[1] * load[1].conjugate()).real
    if not pload_w > 0:
        raise DriverBenchError(f"the load takes {1e3 * pload_w:.4g} mW at f0, not a positive power")
    result = {"vd_fund_v": fundamental, "pload_mw": 1e3 * pload_w}
    for order in HARMONICS:
        level = abs(drain[order])
        if level == 0:
            raise DriverBenchError(f"the drain holds exactly nothing at harmonic {order}, which no run gives")
        result[f"h{order}_dbc"] = 20 * math.log10(level / fundamental)
    return result


def settled(time, drain_v, f0_hz, t_from, t_to):
    """The drain's fundamental over the window against the same length just before it."""
    length = t_to - t_from
    last = abs(phasors(time, drain_v, f0_hz, t_from, t_to, (1,))[1])
    earlier = abs(phasors(time, drain_v, f0_hz, t_from - length, t_from, (1,))[1])
    if last == 0 or earlier == 0:
        raise DriverBenchError("the drain has no fundamental in one of the last two windows")
    moved = 20 * math.log10(last / earlier)
    if abs(moved) > SETTLE_DB:
        raise DriverBenchError(f"the drain's fundamental moved {moved:+.4f} dB between the last two windows, "
                               f"over {SETTLE_DB} dB; the run has not settled, so raise its periods")
    return moved


def waveforms(folder) -> dict[str, np.ndarray]:
    return table(Path(folder) / TX_DATA, ("time", "drain_v", "load_a"))


def tx_figures(folder, log: str) -> dict[str, float]:
    values = figures(log)
    f0_hz, t_from, t_to, _ = tx_window(values)
    data = waveforms(folder)
    settled(data["time"], data["drain_v"], f0_hz, t_from, t_to)
    return drain_figures(data["time"], data["drain_v"], data["load_a"], f0_hz, t_from, t_to)


# ZEROS AND POLE OF THE LOADED DRAIN

def _extremum(freq_hz, magnitude, low_hz, high_hz, pick, what) -> tuple[float, int]:
    """Frequency of the least or greatest abs Z strictly inside [low_hz, high_hz], refined on a parabola
    through its neighbours; an extremum on the window's edge is no zero or pole and fails."""
    inside = np.flatnonzero((freq_hz >= low_hz) & (freq_hz <= high_hz))
    if len(inside) < 3:
        raise DriverBenchError(f"under three points from {low_hz:.6g} to {high_hz:.6g} Hz for the {what}")
    index = int(inside[pick(magnitude[inside])])
    if index in (inside[0], inside[-1]):
        raise DriverBenchError(f"abs Z has no {what} inside {low_hz / 1e9:.4g} to {high_hz / 1e9:.4g} GHz; "
                               f"its {'least' if pick is np.argmin else 'greatest'} value lies on the edge")
    left, centre, right = magnitude[index - 1:index + 2]
    curve = left - 2 * centre + right
    shift = 0.0 if curve == 0 else 0.5 * (left - right) / curve
    step = freq_hz[index + 1] - freq_hz[index]
    return float(freq_hz[index] + shift * step), index


def pole_figures_of(freq_hz, impedance, f0_hz) -> dict[str, float]:
    freq_hz = np.asarray(freq_hz, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq_hz.shape != impedance.shape or freq_hz.ndim != 1:
        raise DriverBenchError("frequencies and impedances differ in length")
    if not (math.isfinite(f0_hz) and f0_hz > 0):
        raise DriverBenchError(f"f0 {f0_hz!r} Hz is not a positive frequency")
    if not (np.all(np.isfinite(freq_hz)) and np.all(np.isfinite(impedance))):
        raise DriverBenchError("a frequency or an impedance is not finite")
    steps = np.diff(freq_hz)
    if len(steps) == 0 or np.any(steps <= 0):
        raise DriverBenchError("the frequencies do not rise")
    if np.max(steps) > f0_hz / STEPS_PER_F0:
        raise DriverBenchError(f"a step of {np.max(steps):.4g} Hz is over f0/{STEPS_PER_F0}")
    if not np.allclose(steps, steps[0], rtol=1e-6):
        raise DriverBenchError("the sweep is not linear")
    top = max(POLE_HARMONIC, ZERO_WINDOWS[-1][1]) * f0_hz
    if freq_hz[0] > f0_hz or freq_hz[-1] < top:
        raise DriverBenchError(f"the sweep {freq_hz[0]:.6g} to {freq_hz[-1]:.6g} Hz does not cover "
                               f"{f0_hz:.6g} to {top:.6g} Hz")

    magnitude = np.abs(impedance)
    zeros = [_extremum(freq_hz, magnitude, low * f0_hz, high * f0_hz, np.argmin, f"zero near {low + 0.5:g}f0")
             for low, high in ZERO_WINDOWS]
    (zero_a, index_a), (zero_b, index_b) = zeros
    pole_hz, _ = _extremum(freq_hz, magnitude, freq_hz[index_a], freq_hz[index_b], np.argmax,
                           "pole between the zeros")

    def at(frequency):
        return abs(complex(np.interp(frequency, freq_hz, impedance.real), np.interp(frequency, freq_hz, impedance.imag)))

    z1, z3 = at(f0_hz), at(POLE_HARMONIC * f0_hz)
    if z1 == 0:
        raise DriverBenchError("abs Z at f0 is exactly zero, which no drain gives")
    return {"zero_a_harmonic": zero_a / f0_hz, "pole_harmonic": pole_hz / f0_hz, "zero_b_harmonic": zero_b / f0_hz,
            "pole_ghz": pole_hz / 1e9, "z1_ohm": z1, "z3_ohm": z3, "z3_ratio": z3 / z1}


def pole_figures(folder, log: str) -> dict[str, float]:
    values = figures(log)
    f0_hz = _number(values, "freq_hz", "run log")
    columns = table(Path(folder) / POLE_DATA, ("frequency", "z_re", "z_im"))
    return pole_figures_of(columns["frequency"], columns["z_re"] + 1j * columns["z_im"], f0_hz)


# DECKS FOR DIRECT RUNS
# signoff writes the corner, its parameters and the cells ahead of the deck and reads $ROOT includes;
# these runs do the same with the files given.

def deck(bench, corner, params: dict, includes, load) -> str:
    return post.direct_deck(bench, corner, params, includes, load, LOAD_INCLUDE, DriverBenchError)


def run(bench, corner, folder, params: dict, includes, load) -> dict[str, float]:
    """One bench at one corner with lipwend.ngspice, its post step included."""
    folder = Path(folder)
    values = ngspice.run(deck(bench, corner, params, includes, load), folder)
    log = (folder / ngspice.LOG).read_text(errors="replace")
    post = sp_figures if Path(bench).name == SP_BENCH.name else tx_figures
    return values | post(folder, log)


# POST STEP UNDER SIGNOFF

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    steps = {"sp": sp_figures, "tx": tx_figures, "pole": pole_figures}
    if len(argv) != 1 or argv[0] not in steps:
        print("usage: python3 -m lipwend.driverbench sp|tx|pole", file=sys.stderr)
        return 2
    step = steps[argv[0]]
    return post.run("driverbench", DriverBenchError, lambda folder: step(folder, read_log(Path(folder) / RUN_LOG)))


if __name__ == "__main__":
    sys.exit(main())
