"""Clamp of the switch gate inside the class-E stage: drive schedule, decks and per-period figures."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import settle
from .cells import BiasCell, bias_netlist
from .corners import Corner, header

POINTS_PER_PERIOD = 64
SETTLE_V = 5e-3  # the tx bench's switch-gate bound
STEP_DB = -7.0  # -3 dBm to -10 dBm
SWITCH_OFF_A = 1e-3


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Schedule:
    """Periods of each segment of the single-tone run: on, stepped down, on again, off."""

    on: int = 300
    down: int = 500
    up: int = 300
    off: int = 400

    def __post_init__(self):
        for key in ("on", "down", "up", "off"):
            if getattr(self, key) < 20:
                raise StudyError(f"schedule: {key} must hold at least 20 periods")

    @property
    def edges(self):
        first = self.on
        second = first + self.down
        third = second + self.up
        return first, second, third, third + self.off


@dataclass(frozen=True)
class Drive:
    amplitude_v: float  # source amplitude at -3 dBm available
    source_ohm: float
    c6_f: float
    freq_hz: float
    ibias_a: float

    @property
    def period_s(self):
        return 1 / self.freq_hz


def _probe_netlist(cell: BiasCell):
    """The bias cell with a meter between the cascode source and X."""
    text = bias_netlist(cell, "lipwend.clampstudy")
    text = text.replace(" G VDD X VSS sg13_hv_nmos", " G VDD XK VSS sg13_hv_nmos")
    return text.replace(".ends", "VKX XK X 0\n.ends")


def _stage(root: Path, cell: BiasCell, drive: Drive, route_h: float):
    root = Path(root)
    return f"""\
.include {root / 'models' / 'spiral.lib'}
.include {root / 'design' / 'pa35' / 'pa35_switch.spice'}
.include {root / 'design' / 'pa35' / 'pa35_output.spice'}
{_probe_netlist(cell)}
.param route_h={route_h:.6g}

* BIAS: ideal reference current, the study leaves the PMOS source of the bench out
IREF 0 ibias dc {drive.ibias_a:.6g}
XB ibias vb g vdd_cold 0 pa35_bias
CVB vb 0 2p
* a start for the solver only: at ss and -40 C the operating point meets a singular matrix from 0 V
.nodeset v(ibias)=0.4 v(vb)=0.4 v(xb.vc)=0.4

* STAGE, 1 NH ROUTE, 50 OHM LOAD
XOUT g vdd_cold out 0 pa35_output
VDD vdd_pin 0 dc {{vdd}}
LROUTE vdd_pin vdd_cold {{route_h}}
VOUT out load 0
RLOAD load 0 50

* DRIVE THROUGH C6
RS src s1 {drive.source_ohm:.6g}
C6 s1 g {drive.c6_f:.6g}
"""


def _tail(step, stop, data):
    return f"""
.options method=gear
.tran {step:.6g} {stop:.6g} 0 {step:.6g}
.control
run
set wr_singlescale
set numdgt=9
wrdata {data} v(g) v(xb.x) v(xout.d) i(vdd) v(xb.vc) i(v.xb.vkx) v(out)
.endc
.end
"""


def tone_deck(corner: Corner, root, cell: BiasCell, drive: Drive, schedule: Schedule, route_h=1e-9):
    period = drive.period_s
    first, second, third, stop = (edge * period for edge in schedule.edges)
    low = 10 ** (STEP_DB / 20)
    edge = 1e-12
    envelope = (f"pwl(time, 0,1, {first:.6g},1, {first + edge:.6g},{low:.6g}, {second:.6g},{low:.6g}, "
                f"{second + edge:.6g},1, {third:.6g},1, {third + edge:.6g},0, {2 * stop:.6g},0)")
    return (f"clamp study, single tone at {corner.name}\n" + header(corner) + _stage(root, cell, drive, route_h)
            + f"BSRC src 0 V = {drive.amplitude_v:.6g} * {envelope} * sin({2 * math.pi * drive.freq_hz:.9g} * time)\n"
            + _tail(period / POINTS_PER_PERIOD, stop, "tone.data"))


def twotone_deck(corner: Corner, root, cell: BiasCell, drive: Drive, spacing_hz: float, periods: int,
                 route_h=1e-9):
    period = drive.period_s
    half = drive.amplitude_v / 2
    low = 2 * math.pi * (drive.freq_hz - spacing_hz / 2)
    high = 2 * math.pi * (drive.freq_hz + spacing_hz / 2)
    return (f"clamp study, two tones at {corner.name}\n" + header(corner) + _stage(root, cell, drive, route_h)
            + f"BSRC src 0 V = {half:.6g} * (sin({low:.9g} * time) + sin({high:.9g} * time))\n"
            + _tail(period / POINTS_PER_PERIOD, periods * period, "twotone.data"))


# PER-PERIOD FIGURES

COLUMNS = ("gate", "x", "drain", "supply", "vc", "cascode", "out")
LOAD_OHM = 50.0


def read_data(path):
    """Time and the columns of a run's wrdata file, written with wr_singlescale."""
    try:
        vectors = settle.read_wrdata(path, COLUMNS, single_scale=True)
    except settle.SettleError as error:
        raise StudyError(str(error)) from None
    time = vectors[COLUMNS[0]][0]
    if time.size < 2:
        raise StudyError(f"{path}: fewer than two time points")
    if np.any(np.diff(time) <= 0):
        raise StudyError(f"{path}: time does not increase")
    return time, {name: values for name, (_, values) in vectors.items()}


@dataclass(frozen=True)
class Periods:
    mean: np.ndarray
    low: np.ndarray
    high: np.ndarray


def per_period(time, values, period_s, points=POINTS_PER_PERIOD):
    """Mean, least and greatest of each whole period, on a uniform grid by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise StudyError("time and values must be arrays of one length, two points at least")
    if not period_s > 0:
        raise StudyError("period must be positive")
    # the grid's last point lies one step before the period's end, so a run ending a rounding error short
    # of a whole period still holds it
    count = int(math.floor((time[-1] - time[0]) / period_s + 1 / points))
    if count < 1:
        raise StudyError("the waveform holds no whole period")
    grid = time[0] + np.arange(count * points) * (period_s / points)
    sampled = np.interp(grid, time, values).reshape(count, points)
    return Periods(mean=sampled.mean(axis=1), low=sampled.min(axis=1), high=sampled.max(axis=1))


def settle_count(levels, start, stop, bound=SETTLE_V):
    """Periods after `start` until the level stays within `bound` of the segment's last period."""
    levels = np.asarray(levels, dtype=float)
    if not 0 <= start < stop <= levels.size:
        raise StudyError(f"segment {start} to {stop} lies outside {levels.size} periods")
    segment = levels[start:stop]
    final = segment[-1]
    outside = np.nonzero(np.abs(segment - final) > bound)[0]
    if outside.size == 0:
        return 0
    count = int(outside[-1]) + 1
    # a level still moving in the segment's last tenth has not settled in it
    if count > 0.9 * segment.size:
        raise StudyError(f"the level has not settled within periods {start} to {stop}")
    return count


def settled_within(levels, start, stop, bound=SETTLE_V):
    """settle_count, or None where the level is still moving in the segment's last tenth."""
    try:
        return settle_count(levels, start, stop, bound)
    except StudyError as error:
        if "has not settled" in str(error):
            return None
        raise


def time_constant(levels, start, stop, period_s):
    """Time constant of the segment's approach to its last level, from the 63 % point."""
    levels = np.asarray(levels, dtype=float)
    segment = levels[start:stop]
    final = segment[-1]
    offset = segment - final
    if abs(offset[0]) < SETTLE_V:
        return 0.0
    reached = np.nonzero(np.abs(offset) <= abs(offset[0]) * math.exp(-1))[0]
    if reached.size == 0:
        raise StudyError(f"the level does not approach its last value in periods {start} to {stop}")
    return float(reached[0]) * period_s


def fundamental_dbm(time, values, period_s, start, stop, load_ohm=LOAD_OHM, points=POINTS_PER_PERIOD):
    """Power at the fundamental into load_ohm over whole periods start to stop."""
    if not 0 <= start < stop:
        raise StudyError(f"periods {start} to {stop} are no window")
    time = np.asarray(time, dtype=float)
    first = time[0] + start * period_s
    last = time[0] + stop * period_s
    if last - period_s / points > time[-1]:
        raise StudyError(f"the run ends before period {stop}")
    power = settle.fundamental_w(time, np.asarray(values, dtype=float), first, last, stop - start, load_ohm, points)
    if not power > 0:
        raise StudyError("no power at the fundamental")
    return float(10 * math.log10(power / 1e-3))


@dataclass(frozen=True)
class ToneFigures:
    gate_low_v: float  # negative peak, least of the settled periods
    gate_high_v: float
    gate_mean_v: float
    x_peak_v: float  # thin-oxide clamp's largest |Vds|
    vgd_peak_v: float  # switch drain minus gate
    settle_periods: int  # from the operating point; None where the segment ends first
    down_periods: int  # after the step to -10 dBm
    down_tau_s: float
    up_periods: int  # after the step back to -3 dBm
    off_peak_ma: float  # largest per-period supply current after RF stops
    off_periods: int  # periods after RF stops until the supply stays under 1 mA; None if it never does
    off_end_ma: float  # supply current in the run's last period
    pout_dbm: float  # fundamental into the load over the last ten periods before RF stops
    supply_ma: float  # over the same periods


def tone_figures(time, data, period_s, schedule: Schedule) -> ToneFigures:
    first, second, third, stop = schedule.edges
    gate = per_period(time, data["gate"], period_s)
    if gate.mean.size < stop:
        raise StudyError(f"the run holds {gate.mean.size} periods, the schedule {stop}")
    x = per_period(time, data["x"], period_s)
    vgd = per_period(time, data["drain"] - data["gate"], period_s)
    supply = per_period(time, -data["supply"], period_s)

    settled = slice(third - 10, third)
    off = supply.mean[third:stop]
    above = np.nonzero(off >= SWITCH_OFF_A)[0]
    # the feed coil rings after RF stops, so the count runs to the last period at 1 mA or more
    off_periods = 0 if above.size == 0 else (None if above[-1] == off.size - 1 else int(above[-1]) + 1)
    return ToneFigures(
        gate_low_v=float(gate.low[settled].min()),
        gate_high_v=float(gate.high[settled].max()),
        gate_mean_v=float(gate.mean[third - 1]),
        x_peak_v=float(max(x.high[settled].max(), -x.low[settled].min())),
        vgd_peak_v=float(vgd.high[settled].max()),
        settle_periods=settled_within(gate.mean, 0, first),
        down_periods=settled_within(gate.mean, first, second),
        down_tau_s=time_constant(gate.mean, first, second, period_s),
        up_periods=settled_within(gate.mean, second, third),
        off_peak_ma=float(1e3 * off.max()),
        off_periods=off_periods,
        off_end_ma=float(1e3 * off[-1]),
        pout_dbm=fundamental_dbm(time, data["out"], period_s, third - 10, third),
        supply_ma=float(1e3 * supply.mean[third - 10:third].mean()),
    )


@dataclass(frozen=True)
class TwoToneFigures:
    floor_v: float  # highest per-period negative peak over the last beat
    mean_high_v: float  # per-period mean level, greatest and least over the last beat
    mean_low_v: float
    tracking: float  # swing of the mean level over the beat against the swing of an ideal follower


def twotone_figures(time, data, period_s, beat_periods, tone_mean_v) -> TwoToneFigures:
    """An ideal follower holds the negative peak at VSS, so its mean level swings from tone_mean_v to 0."""
    gate = per_period(time, data["gate"], period_s)
    if gate.mean.size < 2 * beat_periods:
        raise StudyError(f"the run holds {gate.mean.size} periods, two beats need {2 * beat_periods}")
    if not tone_mean_v > 0:
        raise StudyError("the single tone's mean level must be positive")
    last = slice(gate.mean.size - beat_periods, gate.mean.size)
    high = float(gate.mean[last].max())
    low = float(gate.mean[last].min())
    return TwoToneFigures(floor_v=float(gate.low[last].max()), mean_high_v=high, mean_low_v=low,
                          tracking=(high - low) / tone_mean_v)
