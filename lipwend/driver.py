"""Sizing of the class-F driver: device width and bias, feed and traps, and the input match to 50 ohm."""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

from . import cells, chain, classf, corners as corner_table, ngspice, spiral, stagesize
from .spec import DriverDesign
from .layout import coil as coil_layout
from .layout.rppd import least_ohm, rppd_for, rppd_ohm

SPIRAL_LIB = Path(__file__).resolve().parents[1] / "models" / "spiral.lib"
VGS_RANGE = (0.0, 1.6)  # V, sg13_lv_nmos model SOA VGS_MAX
VGS_STEP = 0.05
BAND_POINTS = 11
R_BIAS_LADDER = 48  # geometric steps of the bias resistor
R_BIAS_RANGE = (50.0, 5000.0)
LADDER_RATIO = 1.12
LADDER_WIDTH_MAX_UM = 1200.0
NEWTON_STEPS = 40
NEWTON_TOLERANCE = 1e-7
COIL_PASSES = 4  # redraws of the input coil after each exact solution
BIAS_DECAP_RATIO = 10  # VB decap reactance at f0 over the bias resistor
DECAP_RATIO = 10  # feed decap admittance over the feed's at f0


class DriverError(ValueError):
    pass


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise DriverError(f"{name} must be a positive number, got {value!r}")
    return float(value)


# LOAD AND DRIVE FROM THE INTERSTAGE STUDY

@dataclass(frozen=True)
class Load:
    z_ohm: complex  # interstage input with the switch gate behind it, at f0
    power_w: float  # drive the interstage needs at f0

    @property
    def conductance_s(self):
        return (1 / self.z_ohm).real


def read_load(interstage: dict) -> Load:
    try:
        stage, drive = interstage["interstage"], interstage["drive"]
        z = complex(_positive("interstage z_in_ohm_re", stage["z_in_ohm_re"]), float(stage["z_in_ohm_im"]))
        power = _positive("drive power_w", drive["power_w"])
    except KeyError as error:
        raise DriverError(f"the interstage study has no value {error}") from None
    except (TypeError, ValueError) as error:
        raise DriverError(f"the interstage study holds a value that is not a number: {error}") from None
    return Load(z, power)


def drain_swing(load: Load, vdd_v: float, knee_v: float) -> float:
    """Fundamental drain amplitude that delivers the load's drive, refused past the class-F limit."""
    swing = math.sqrt(2 * load.power_w / load.conductance_s)
    limit = 4 / math.pi * (vdd_v - knee_v)
    if swing > limit * (1 + 1e-6):
        raise DriverError(f"drain amplitude {swing:.3f} V for {load.power_w * 1e3:.2f} mW into "
                          f"{load.z_ohm.real:.1f}{load.z_ohm.imag:+.1f}j ohm exceeds the class-F limit "
                          f"4/pi (VDD - knee) = {limit:.3f} V")
    return swing


def check_bias(bias_v: float, gate_amplitude_v: float = 0.0):
    low, high = VGS_RANGE
    if not low < bias_v < high:
        raise DriverError(f"driver gate bias {bias_v:g} V lies outside the sg13_lv_nmos model's range "
                          f"{low:g} to {high:g} V")
    if bias_v + gate_amplitude_v > high:
        raise DriverError(f"driver gate peak {bias_v + gate_amplitude_v:.3f} V (bias {bias_v:g} V plus "
                          f"{gate_amplitude_v:.3f} V) exceeds the sg13_lv_nmos VGS_MAX {high:g} V")


# DEVICE SWEEPS

DENSITY_DECK = """* sg13_lv_nmos drain current per um against Vgs at the knee
{header}{devices}
.control
set numdgt=10
op
{prints}
.endc
.end
"""


def vgs_points():
    count = int(round((VGS_RANGE[1] - VGS_RANGE[0]) / VGS_STEP))
    return [round(VGS_RANGE[0] + index * VGS_STEP, 6) for index in range(1, count + 1)]


def density_deck(corner, design: DriverDesign, knee_v: float) -> str:
    lines, prints = [], []
    width = 10 * design.finger_w_um
    for index, vgs in enumerate(vgs_points()):
        lines += [f"VG{index} g{index} 0 dc {vgs:.6g}", f"VD{index} d{index} 0 dc {knee_v:.6g}",
                  f"XM{index} d{index} g{index} 0 0 sg13_lv_nmos w={width:.6g}u l={design.l_um:.6g}u ng=10"]
        prints += [f"let j{index} = -i(vd{index}) / {width:.6g}", f"print j{index}"]
    return DENSITY_DECK.format(header=corner_table.header(corner, ("lv",)), devices="\n".join(lines),
                               prints="\n".join(prints))


def densities(corner_list, design: DriverDesign, knee_v: float, root: Path, workers=1) -> dict:
    """Drain current in A per um of width at each swept Vgs, every corner."""
    jobs = [ngspice.Job(corner.name, density_deck(corner, design, knee_v),
                        tuple(f"j{index}" for index in range(len(vgs_points())))) for corner in corner_list]
    results = ngspice.run_many(jobs, root, workers)
    return {corner.name: [values[f"j{index}"] for index in range(len(vgs_points()))]
            for corner, values in zip(corner_list, results)}


def density_at(table: list, vgs: float) -> float:
    points = vgs_points()
    if not points[0] <= vgs <= points[-1]:
        raise DriverError(f"Vgs {vgs:.3f} V lies outside the swept {points[0]:g} to {points[-1]:g} V")
    index = min(int((vgs - points[0]) / VGS_STEP), len(points) - 2)
    share = (vgs - points[index]) / VGS_STEP
    return table[index] + share * (table[index + 1] - table[index])


def weakest(density_tables: dict, vgs: float) -> tuple[str, float]:
    """Corner of least drain current at this Vgs; ties go to the first name in sorted order."""
    if not density_tables:
        raise DriverError("no corner was swept")
    return min(((name, density_at(table, vgs)) for name, table in density_tables.items()),
               key=lambda item: (item[1], item[0]))


def finger_ladder(design) -> list[int]:
    """Even finger counts from 20 up, about 12 % apart, to LADDER_WIDTH_MAX_UM."""
    counts, fingers = [], 20
    while fingers * design.finger_w_um <= LADDER_WIDTH_MAX_UM:
        counts.append(fingers)
        fingers = 2 * math.ceil(fingers * LADDER_RATIO / 2)
    return counts


def pick_width(candidates, peak_a):
    """The first candidate that delivers the peak current; failing that, the one that delivers most, the
    narrower on a tie. Candidates are (fingers, figures or None, error) in rising width."""
    matched = [item for item in candidates if item[1] is not None]
    if not matched:
        errors = [item[2] for item in candidates if item[2] is not None]
        raise errors[-1] if errors else DriverError("no driver width was tried")
    for fingers, figures, _ in matched:
        if figures[0] >= peak_a:
            return fingers, figures
    fingers, figures, _ = max(matched, key=lambda item: (item[1][0], -item[0]))
    return fingers, figures


# DRAIN NETWORK AND GATE ADMITTANCE

GATE_DECK = """* driver gate admittance with its drain network, small signal at the bias point
{header}{includes}VG g 0 dc {bias:.6g} ac 1
VDD vdd 0 dc {{vdd}}
XM d g 0 0 sg13_lv_nmos w={w:.6g}u l={l:.6g}u ng={fingers}
LFEED vdd feed_r {l_feed:.9g}
RFEED feed_r d {r_feed:.9g}
LTA d ta_r {l1:.9g}
RTA ta_r ta {r1:.9g}
CTA ta 0 {c1:.9g}
LTB d tb_r {l2:.9g}
RTB tb_r tb {r2:.9g}
CTB tb 0 {c2:.9g}
{load}
.control
set numdgt=10
ac lin {points} {f_low:.9g} {f_high:.9g}
let yr = real(-i(vg))
let yi = imag(-i(vg))
{meas}
.endc
.end
"""


def band(f_low, f_high, points=BAND_POINTS):
    return [f_low + index * (f_high - f_low) / (points - 1) for index in range(points)]


def drain_capacitance(corner, design, fingers, f0_hz, folder) -> float:
    device = chain.StudyDriver(fingers=fingers, finger_w_um=design.finger_w_um, l_um=design.l_um, bias_v=design.bias_v)
    try:
        return chain.drain_capacitance(device, corner, f0_hz, folder)
    except chain.ChainError as error:
        raise DriverError(f"{fingers} fingers: {error}") from None


def _band_meas(frequencies, real="yr", imag="yi"):
    lines = []
    for index, freq in enumerate(frequencies):
        lines += [f"meas ac {real}{index} find {real} at={freq:.9g}", f"meas ac {imag}{index} find {imag} at={freq:.9g}"]
    return "\n".join(lines)


def _band_values(values, count, real="yr", imag="yi"):
    return [complex(values[f"{real}{index}"], values[f"{imag}{index}"]) for index in range(count)]


def _expect(count, real="yr", imag="yi"):
    return [f"{part}{index}" for index in range(count) for part in (real, imag)]


def gate_admittances(corner_list, design, fingers, traps, q_coil, frequencies, root, load_lines: str,
                     includes=(), workers=1) -> dict:
    """Small-signal gate admittance over the band at every corner, ideal coils of the Q floor, given drain load."""
    jobs = [ngspice.Job(corner.name, gate_deck(corner, design, fingers, traps, q_coil, frequencies, load_lines,
                                                includes), tuple(_expect(len(frequencies))))
            for corner in corner_list]
    results = ngspice.run_many(jobs, root, workers)
    return {corner.name: _band_values(values, len(frequencies)) for corner, values in zip(corner_list, results)}


def gate_deck(corner, design, fingers, traps, q_coil, frequencies, load_lines: str, includes=()) -> str:
    f0 = traps.f0_hz
    omega = 2 * math.pi * f0
    return GATE_DECK.format(
        header=corner_table.header(corner), includes="".join(f".include {Path(path).resolve()}\n" for path in includes),
        bias=design.bias_v, w=fingers * design.finger_w_um,
        l=design.l_um, fingers=fingers, l_feed=traps.l_feed_h, r_feed=omega * traps.l_feed_h / q_coil,
        l1=traps.l1_h, r1=omega * traps.l1_h / q_coil, c1=traps.c1_f, l2=traps.l2_h,
        r2=omega * traps.l2_h / q_coil, c2=traps.c2_f, load=load_lines, points=len(frequencies),
        f_low=frequencies[0], f_high=frequencies[-1], meas=_band_meas(frequencies))


CELL_GATE_DECK = """* gate admittance of the drawn driver cell, input match and bias resistor left out
{header}{includes}VG g 0 dc {bias:.6g} ac 1
VB vb 0 dc {bias:.6g}
VDD vdd 0 dc {{vdd}}
XDUT g vb d vdd 0 {name}_gate
XLOAD d vdd 0 driver_load
.control
set numdgt=10
ac lin {points} {f_low:.9g} {f_high:.9g}
let yr = real(-i(vg))
let yi = imag(-i(vg))
{meas}
.endc
.end
"""

CELL_INPUT_DECK = """* input impedance of the drawn driver cell at RFIN over the band, quiescent point
{header}{includes}IIN 0 rfin dc 0 ac 1
RHOLD rfin 0 1e9
VB vb 0 dc {bias:.6g}
VDD vdd 0 dc {{vdd}}
XDUT rfin vb d vdd 0 {name}
XLOAD d vdd 0 driver_load
.control
set numdgt=10
ac lin {points} {f_low:.9g} {f_high:.9g}
let zr = real(v(rfin))
let zi = imag(v(rfin))
{meas}
.endc
.end
"""


def gate_variant(netlist: str, name: str) -> str:
    """The cell's schematic with G as its first port and no input coil, shunt MIM or bias resistor."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith(f".subckt {name} "):
            line = f".subckt {name}_gate G " + " ".join(line.split()[3:])
        elif line.split(" ", 1)[0].startswith(("XLIN", "XCIN", "XRB")):
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def cell_runs(corner_list, netlist: str, name: str, bias_v: float, frequencies, folder: Path, includes,
              workers=1) -> tuple[dict, dict]:
    """Gate admittance of the drawn cell without its match, and its input impedance with it, over the band
    at every corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cell.spice").write_text(netlist + gate_variant(netlist, name))
    include_text = "".join(f".include {Path(path).resolve()}\n" for path in (*includes, folder / "cell.spice"))
    jobs = []
    for corner in corner_list:
        common = dict(header=corner_table.header(corner), includes=include_text, name=name, bias=bias_v,
                      points=len(frequencies), f_low=frequencies[0], f_high=frequencies[-1])
        jobs += [ngspice.Job(f"gate_{corner.name}", CELL_GATE_DECK.format(meas=_band_meas(frequencies), **common),
                             tuple(_expect(len(frequencies)))),
                 ngspice.Job(f"input_{corner.name}",
                             CELL_INPUT_DECK.format(meas=_band_meas(frequencies, "zr", "zi"), **common),
                             tuple(_expect(len(frequencies), "zr", "zi")))]
    results = iter(ngspice.run_many(jobs, folder, workers))
    gate, entry = {}, {}
    for corner in corner_list:
        gate[corner.name] = _band_values(next(results), len(frequencies))
        entry[corner.name] = _band_values(next(results), len(frequencies), "zr", "zi")
    return gate, entry


# INPUT MATCH

@dataclass(frozen=True)
class Match:
    r_bias_ohm: float
    c_bias_f: float
    l_h: float  # series coil, RFIN to G
    c_f: float  # shunt MIM at node
    node: str  # G or RFIN
    coil: object = None  # drawn spiral.Coil, None while ideal
    coil_q: float = 0.0  # of the ideal coil


def bias_decap(r_bias_ohm, f0_hz):
    return BIAS_DECAP_RATIO / (2 * math.pi * f0_hz * r_bias_ohm)


def coil_impedance(match: Match, freq, sheet) -> tuple[complex, float]:
    """Series impedance of the match coil and the oxide capacitance at each end."""
    omega = 2 * math.pi * freq
    if match.coil is None:
        return complex(2 * math.pi * sheet["f0"] * match.l_h / match.coil_q, omega * match.l_h), 0.0
    resistance = spiral.ac_resistance(match.coil, freq, sheet["rsh_tm2"], sheet["rsh_tm1"], sheet["temp"])
    return complex(resistance, omega * spiral.inductance(match.coil)), spiral.oxide_capacitance(match.coil) / 2


def _network(match: Match, y_gate: complex, freq, series: complex, half: float, source_ohm=50.0):
    """Input impedance at RFIN and gate amplitude over the source's EMF: shunt at RFIN, series coil, shunt
    at G with the bias branch and the gate."""
    omega = 2 * math.pi * freq
    bias = 1 / (match.r_bias_ohm + 1 / (1j * omega * match.c_bias_f))
    y_node = y_gate + bias + 1j * omega * half + (1j * omega * match.c_f if match.node == "G" else 0)
    y_front = 1j * omega * half + (1j * omega * match.c_f if match.node == "RFIN" else 0)
    z_node = 1 / y_node
    z_in = 1 / (y_front + 1 / (series + z_node))
    v_rfin = z_in / (z_in + source_ohm)
    return z_in, abs(v_rfin * z_node / (series + z_node))


def input_impedance(match: Match, y_gate: complex, freq, sheet, source_ohm=50.0) -> complex:
    return _network(match, y_gate, freq, *coil_impedance(match, freq, sheet), source_ohm)[0]


def reflection(z: complex, source_ohm=50.0) -> complex:
    return (z - source_ohm) / (z + source_ohm)


def s11_db(z: complex, source_ohm=50.0) -> float:
    magnitude = abs(reflection(z, source_ohm))
    return 20 * math.log10(max(magnitude, 1e-12))


def gate_gain(match: Match, y_gate: complex, freq, sheet, source_ohm=50.0) -> float:
    """Gate amplitude over the source's EMF amplitude."""
    return _network(match, y_gate, freq, *coil_impedance(match, freq, sheet), source_ohm)[1]


def lmatch(y_load: complex, f0_hz: float, source_ohm=50.0) -> list[tuple[str, float, float]]:
    """Closed-form L-matches of a load admittance to the source with a series L and a shunt C.

    Each is (node, L, C). Node G puts the shunt C across the load and the coil towards the source, which
    needs a parallel resistance above the source's; node RFIN puts the coil at the load and the shunt C
    at the source, which needs a series resistance below it. An empty list when neither form holds.
    """
    omega = 2 * math.pi * f0_hz
    g, b = y_load.real, y_load.imag
    if not g > 0:
        return []
    forms = []
    if 1 / g > source_ohm:
        wanted = math.sqrt(g / source_ohm - g * g)
        if wanted >= b:
            forms.append(("G", wanted / (g * g + wanted * wanted) / omega, (wanted - b) / omega))
    z = 1 / y_load
    if z.real < source_ohm:
        wanted = math.sqrt(source_ohm * z.real - z.real**2)
        if wanted - z.imag > 0:
            forms.append(("RFIN", (wanted - z.imag) / omega, wanted / (z.real**2 + wanted**2) / omega))
    return forms


def solve_lc(match: Match, y_f0: complex, f0_hz, sheet, steps=NEWTON_STEPS):
    """Series L and shunt C that match exactly at f0 with the coil's loss and oxide capacitance, by
    Newton's method from the closed form; None when it does not converge to a positive pair."""

    # a drawn coil keeps its R and end capacitance while its L moves
    series, half = coil_impedance(match, f0_hz, sheet)
    omega = 2 * math.pi * f0_hz

    def residual(inductance, capacitance):
        trial = replace(match, l_h=inductance, c_f=capacitance)
        if match.coil is None:
            z = input_impedance(trial, y_f0, f0_hz, sheet)
        else:
            z = _network(trial, y_f0, f0_hz, complex(series.real, omega * inductance), half)[0]
        return reflection(z)

    inductance, capacitance = match.l_h, match.c_f
    for _ in range(steps):
        gamma = residual(inductance, capacitance)
        if abs(gamma) < NEWTON_TOLERANCE:
            return replace(match, l_h=inductance, c_f=capacitance)
        dl, dc = inductance * 1e-6, max(capacitance, 1e-15) * 1e-6
        column_l = (residual(inductance + dl, capacitance) - gamma) / dl
        column_c = (residual(inductance, capacitance + dc) - gamma) / dc
        determinant = column_l.real * column_c.imag - column_l.imag * column_c.real
        if determinant == 0:
            return None
        step_l = (gamma.real * column_c.imag - gamma.imag * column_c.real) / determinant
        step_c = (column_l.real * gamma.imag - column_l.imag * gamma.real) / determinant
        inductance = max(inductance - step_l, inductance / 2)
        capacitance = max(capacitance - step_c, 0.0)
    return None


def matches_for(r_bias, y_gate_f0, f0_hz, q_coil) -> list[Match]:
    c_bias = bias_decap(r_bias, f0_hz)
    omega = 2 * math.pi * f0_hz
    y_load = y_gate_f0 + 1 / (r_bias + 1 / (1j * omega * c_bias))
    return [Match(r_bias, c_bias, inductance, capacitance, node, coil_q=q_coil)
            for node, inductance, capacitance in lmatch(y_load, f0_hz)]


def worst_s11(match: Match, y_band, frequencies, sheet, others=()) -> tuple[float, float]:
    """Worst S11 in dB over the band and its frequency, at the sizing's corner and at the others given
    as (y_band, sheet) pairs; the first of equal values wins."""
    worst = None
    for band_values, corner_sheet in ((y_band, sheet), *others):
        for y, freq in zip(band_values, frequencies):
            value = s11_db(input_impedance(match, y, freq, corner_sheet))
            if worst is None or value > worst[0]:
                worst = (value, freq)
    return worst


def _redrawn(match: Match, y_f0, f0_hz, sheet, q_floor, corner, w_max_um):
    """Exact match at f0 with a drawn coil, the coil redrawn until its L agrees with the solution."""
    coil = _coil("input", match.l_h, q_floor, f0_hz, corner, w_max_um)
    for _ in range(COIL_PASSES):
        solved = solve_lc(replace(match, coil=coil), y_f0, f0_hz, sheet)
        if solved is None:
            return None, coil
        if abs(solved.l_h / spiral.inductance(coil) - 1) < 2e-3:
            return replace(solved, l_h=spiral.inductance(coil)), coil
        coil = _coil("input", solved.l_h, q_floor, f0_hz, corner, w_max_um)
    return None, coil


def drawn_match(match: Match, y_band, frequencies, f0_index, sheet, q_floor, target_db, corner, w_max_um,
                others=()):
    """The match with its drawn coil. The coil's oxide capacitance narrows the band, so the bias resistor
    steps down the ladder from the ideal choice until the band holds."""
    f0 = frequencies[f0_index]
    ladder = [match.r_bias_ohm] + [value for value in reversed(bias_ladder()) if value < match.r_bias_ohm * (1 - 1e-9)]
    closest = None
    for r_bias in ladder:
        for candidate in matches_for(r_bias, y_band[f0_index], f0, match.coil_q):
            if candidate.node != match.node:
                continue
            solved, coil = _redrawn(candidate, y_band[f0_index], f0, sheet, q_floor, corner, w_max_um)
            if solved is None:
                continue
            worst, worst_f = worst_s11(solved, y_band, frequencies, sheet, others)
            if worst <= target_db:
                return solved, coil, worst, worst_f
            if closest is None or worst < closest[0]:
                closest = (worst, worst_f, r_bias)
    if closest is None:
        raise DriverError("the input match has no exact solution at f0 with a drawn coil")
    raise DriverError(f"the input match with its drawn coil cannot reach 50 ohm at the band edges: best worst "
                      f"S11 {closest[0]:.2f} dB at {closest[1] / 1e9:.3f} GHz (bias resistor {closest[2]:.0f} ohm) "
                      f"against {target_db:g} dB")


def bias_ladder():
    low, high = R_BIAS_RANGE
    return [low * (high / low) ** (index / (R_BIAS_LADDER - 1)) for index in range(R_BIAS_LADDER)]


def choose_match(y_band, frequencies, f0_hz, sheet, q_coil, target_db, others=()) -> Match:
    """Largest bias resistor whose match holds S11 at or below the target across the band."""
    f0_index = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - f0_hz))
    best, closest = None, None
    for r_bias in bias_ladder():
        for match in matches_for(r_bias, y_band[f0_index], f0_hz, q_coil):
            match = solve_lc(match, y_band[f0_index], frequencies[f0_index], sheet)
            if match is None:
                continue
            worst, freq = worst_s11(match, y_band, frequencies, sheet, others)
            if closest is None or worst < closest[0]:
                closest = (worst, freq, r_bias)
            if worst <= target_db:
                best = match
    if best is None:
        if closest is None:
            raise DriverError("no bias resistor from {:g} to {:g} ohm gives an L-match to 50 ohm".format(*R_BIAS_RANGE))
        raise DriverError(f"the input match cannot reach 50 ohm at the band edges: best worst S11 "
                          f"{closest[0]:.2f} dB at {closest[1] / 1e9:.3f} GHz (bias resistor {closest[2]:.0f} ohm) "
                          f"against {target_db:g} dB")
    return best


# SIZING

def _number(table: dict, key: str, where: str) -> float:
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DriverError(f"{where} has no number {key}: {value!r}")
    return float(value)


def _sheet(corner, f0_hz):
    return {"rsh_tm2": corner.params["rsh_tm2"], "rsh_tm1": corner.params["rsh_tm1"], "temp": corner.temp,
            "f0": f0_hz}


RPPD_WIDENINGS = 6


def bias_resistor(ohm: float, w_um: float) -> cells.BiasResistor:
    """rppd of the value at the specification's width, widened in steps of two where the heads alone exceed it."""
    for _ in range(RPPD_WIDENINGS):
        if ohm >= least_ohm(w_um):
            return rppd_for(ohm, w_um)
        w_um *= 2
    raise DriverError(f"no rppd up to {w_um / 2:g} um wide gives {ohm:.1f} ohm")


def _others(y_all: dict, sheets: dict) -> list:
    return [(y_all[name], sheets[name]) for name in sorted(y_all) if name != "tt"]


def _coil(name, inductance_h, q_floor, f0_hz, corner, w_max_um):
    try:
        coil = spiral.smallest_coil(inductance_h, q_floor, f0_hz, corner.params["rsh_tm2"], corner.params["rsh_tm1"],
                                    corner.temp, (spiral.W_MIN, w_max_um), drawable=coil_layout.drawable)
    except spiral.SpiralError as error:
        raise DriverError(f"{name} coil of {inductance_h * 1e9:.3f} nH at {corner.name}: {error}") from None
    return coil_layout.drawn(coil)


def emf_amplitude(pin_dbm: float, source_ohm: float) -> float:
    return math.sqrt(8 * source_ohm * 1e-3 * 10 ** (pin_dbm / 10))


@dataclass
class Sized:
    cell: cells.DriverCell
    values: dict


def size(sizing: dict, interstage: dict, design: DriverDesign, corner_list, q_floor: float, w_max_um: float,
         s11_limit_db: float, pin_dbm: float, source_ohm: float, mim_unit_max_um: float, root: Path,
         load_text: str, workers=1) -> Sized:
    """The driver, its traps and its input match. The gate admittance is simulated with the bench load
    (load_text, a driver_load subcircuit) on the drain, first with ideal coils and then as drawn."""
    network = sizing.get("network", {})
    f0 = _number(network, "f0_hz", "sizing [network]")
    vdd = _number(network, "vdd_v", "sizing [network]")
    knee = _number(network, "knee_v", "sizing [network]")
    f_low = _number(sizing.get("spec", {}), "f_low_hz", "sizing [spec]")
    f_high = _number(sizing.get("spec", {}), "f_high_hz", "sizing [spec]")
    by_name = {corner.name: corner for corner in corner_list}
    if "tt" not in by_name:
        raise DriverError("the corners hold no tt corner")
    typical = by_name["tt"]
    resistive = stagesize.most_resistive(corner_list)
    vdd_high = max(corner.vdd for corner in corner_list)

    # TRAP RULE AND BIAS, REFUSED BEFORE ANY RUN
    try:
        classf.traps(f0, design.trap_l_nh * 1e-9, design.trap_a, design.trap_b, design.pole)
    except classf.TrapError as error:
        raise DriverError(f"trap rule: {error}") from None
    check_bias(design.bias_v)
    load = read_load(interstage)
    # sized at the nominal supply as the interstage was; the corners then show the low supply's shortfall
    swing = drain_swing(load, vdd, knee)
    current_f0 = swing * load.conductance_s
    peak = 2 * current_f0 * design.current_margin

    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    (root / "driver_load.spice").write_text(load_text)
    includes = (SPIRAL_LIB, root / "driver_load.spice")
    tables = densities(corner_list, design, knee, root / "density", workers)
    frequencies = band(f_low, f_high)
    f0_index = min(range(len(frequencies)), key=lambda index: abs(frequencies[index] - f0))
    frequencies[f0_index] = f0
    sheet = _sheet(typical, f0)
    sheets = {corner.name: _sheet(corner, f0) for corner in corner_list}
    target = s11_limit_db - design.match_margin_db
    emf = emf_amplitude(pin_dbm, source_ohm)

    # WIDTH LADDER: THE NARROWEST DRIVER THAT REACHES THE PEAK CURRENT AT ITS WEAKEST CORNER
    # A wider driver loads the input match with more gate capacitance, so the band allows a smaller bias
    # resistor and the gate swing falls; past some width the deliverable current falls again.
    candidates = []
    for step, fingers in enumerate(finger_ladder(design)):
        c_drain = drain_capacitance(typical, design, fingers, f0, root / f"drain{step}")
        try:
            traps = classf.traps(f0, design.trap_l_nh * 1e-9, design.trap_a, design.trap_b, design.pole,
                                 c_extra_f=c_drain, drain_pole=True)
        except classf.TrapError:
            break
        y_all = gate_admittances(corner_list, design, fingers, traps, q_floor, frequencies, root / f"gate{step}",
                                 LOAD_LINE, includes, workers)
        y_band, others = y_all["tt"], _others(y_all, sheets)
        try:
            match = choose_match(y_band, frequencies, f0, sheet, q_floor, target, others)
        except DriverError as error:
            candidates.append((fingers, None, error))
            continue
        gate_v = gate_gain(match, y_band[f0_index], f0, sheet, source_ohm) * emf
        check_bias(design.bias_v, gate_v)
        corner_name, density = weakest(tables, design.bias_v + gate_v)
        deliverable = density * fingers * design.finger_w_um
        candidates.append((fingers, (deliverable, corner_name, density, gate_v, c_drain, traps, y_all, match), None))
        if deliverable >= peak:
            break
    chosen = pick_width(candidates, peak)
    fingers, (deliverable, corner_name, density, gate_v, c_drain, traps, y_all, match) = chosen
    y_band, others = y_all["tt"], _others(y_all, sheets)

    # COILS AS DRAWN, EACH TRAP'S Q FLOOR AT ITS OWN HARMONIC WHERE ITS LOSS COUNTS
    coils = {"feed": _coil("feed", traps.l_feed_h, q_floor, f0, resistive, w_max_um),
             "trap_a": _coil("2f0 trap", traps.l1_h, q_floor, design.trap_a * f0, resistive, w_max_um),
             "trap_b": _coil("4f0 trap", traps.l2_h, q_floor, design.trap_b * f0, resistive, w_max_um),
             "match": _coil("input", match.l_h, q_floor, f0, resistive, w_max_um)}
    match, coils["match"], worst, worst_f = drawn_match(match, y_band, frequencies, f0_index, sheet, q_floor,
                                                        target, resistive, w_max_um, others)
    gate_v = gate_gain(match, y_band[f0_index], f0, sheet, source_ohm) * emf

    # TRAP MIMS FROM THE DRAWN COILS, LESS THE COIL'S OXIDE CAPACITANCE AT THE COLD END
    omega = 2 * math.pi * f0
    trap_c = {}
    for name, harmonic in (("trap_a", design.trap_a), ("trap_b", design.trap_b)):
        coil = coils[name]
        wanted = 1 / ((harmonic * omega) ** 2 * spiral.inductance(coil)) - spiral.oxide_capacitance(coil) / 2
        if not wanted > 0:
            raise DriverError(f"{name} coil's oxide capacitance leaves no MIM for its trap")
        trap_c[name] = wanted
    decap = DECAP_RATIO / (omega**2 * spiral.inductance(coils["feed"]))

    resistor = bias_resistor(match.r_bias_ohm, design.rppd_w_um)
    arrays = {name: cells.cmim_array(farad * 1e15, mim_unit_max_um)
              for name, farad in (("decap", decap), ("trap_a_c", trap_c["trap_a"]), ("trap_b_c", trap_c["trap_b"]),
                                  ("match_c", match.c_f), ("bias_c", match.c_bias_f))}
    for name, (units, side) in arrays.items():
        if units == 0:
            raise DriverError(f"{name} of the driver is below the least MIM plate")
    cell = cells.DriverCell(l_um=design.l_um, finger_w_um=design.finger_w_um, fingers=fingers, feed=coils["feed"],
                            trap_a=coils["trap_a"], trap_b=coils["trap_b"], match=coils["match"],
                            bias_r=resistor, match_node=match.node, **arrays)

    # MATCH AGAIN ON THE DRAWN CELL: ITS TRAPS, FEED, DECAP AND FINGERS AS THE SCHEMATIC HOLDS THEM
    y_all, _ = cell_runs(corner_list, cells.driver_netlist(cell, "the sizing"), cell.name, design.bias_v,
                         frequencies, root / "cell", includes, workers)
    y_band, others = y_all["tt"], _others(y_all, sheets)
    match, coils["match"], worst, worst_f = drawn_match(replace(match, r_bias_ohm=rppd_ohm(resistor)), y_band,
                                                        frequencies, f0_index, sheet, q_floor, target, resistive,
                                                        w_max_um, others)
    if not math.isclose(match.r_bias_ohm, rppd_ohm(resistor), rel_tol=1e-9):
        resistor = bias_resistor(match.r_bias_ohm, design.rppd_w_um)
        arrays["bias_c"] = cells.cmim_array(match.c_bias_f * 1e15, mim_unit_max_um)
    arrays["match_c"] = cells.cmim_array(match.c_f * 1e15, mim_unit_max_um)
    cell = replace(cell, match=coils["match"], match_c=arrays["match_c"], match_node=match.node, bias_r=resistor,
                   bias_c=arrays["bias_c"])
    _, z_all = cell_runs(corner_list, cells.driver_netlist(cell, "the sizing"), cell.name, design.bias_v,
                         frequencies, root / "drawn", includes, workers)
    simulated = [max(s11_db(z_all[corner.name][index]) for corner in corner_list) for index in range(len(frequencies))]
    gate_v = gate_gain(match, y_band[f0_index], f0, sheet, source_ohm) * emf

    # PREDICTIONS
    quiescent = density_at(tables["tt"], design.bias_v) * fingers * design.finger_w_um
    band_s11 = {f"s11_{index}_db": value for index, value in enumerate(simulated)}
    simulated_worst = max(range(len(simulated)), key=lambda index: (simulated[index], -index))
    values = {
        "f0_hz": f0, "bias_v": design.bias_v, "fingers": fingers, "finger_w_um": design.finger_w_um,
        "l_um": design.l_um, "w_um": cell.w_um, "weakest_corner": corner_name,
        "density_ma_um": density * 1e3, "drain_swing_v": swing, "drain_current_f0_ma": current_f0 * 1e3,
        "drain_peak_ma": peak * 1e3, "deliverable_peak_ma": deliverable * 1e3, "drive_met": deliverable >= peak,
        "load_conductance_s": load.conductance_s, "drive_power_mw": load.power_w * 1e3,
        "gate_amplitude_v": gate_v, "gate_peak_v": design.bias_v + gate_v, "quiescent_ma": quiescent * 1e3,
        "pdc_class_b_mw": vdd * 2 / math.pi * current_f0 * 1e3,
        "vds_peak_sine_v": vdd_high + swing, "c_drain_ff": c_drain * 1e15,
        "l_feed_nh": traps.l_feed_h * 1e9, "l1_nh": traps.l1_h * 1e9, "l2_nh": traps.l2_h * 1e9,
        "c1_ff": trap_c["trap_a"] * 1e15, "c2_ff": trap_c["trap_b"] * 1e15, "decap_ff": decap * 1e15,
        "r_bias_ohm": match.r_bias_ohm, "r_bias_drawn_ohm": rppd_ohm(resistor), "rppd_w_um": resistor.w_um,
        "rppd_l_um": resistor.l_um, "c_bias_ff": match.c_bias_f * 1e15, "match_node": match.node,
        "match_l_nh": match.l_h * 1e9, "match_c_ff": match.c_f * 1e15, "s11_model_db": worst,
        "s11_model_hz": worst_f, "s11_target_db": target, "s11_worst_db": simulated[simulated_worst],
        "s11_worst_hz": frequencies[simulated_worst], "q_floor": q_floor, "coil_corner": resistive.name,
    }
    for name, coil in coils.items():
        values |= {f"{name}_w_um": coil.w, f"{name}_s_um": coil.s, f"{name}_d_um": coil.d, f"{name}_turns": coil.turns,
                   f"{name}_outer_um": coil.outer, f"{name}_l_nh": spiral.inductance(coil) * 1e9}
    for name, (units, side) in arrays.items():
        values |= {f"{name}_units": units, f"{name}_side_um": side}
    values |= band_s11
    return Sized(cell, values)


def driver_cell(values: dict) -> cells.DriverCell:
    """The cell back from the [driver] table of driver.toml."""
    coils = {name: spiral.Coil(w=values[f"{name}_w_um"], s=values[f"{name}_s_um"], d=values[f"{name}_d_um"],
                               turns=values[f"{name}_turns"]) for name in ("feed", "trap_a", "trap_b", "match")}
    arrays = {name: (values[f"{name}_units"], values[f"{name}_side_um"])
              for name in ("decap", "trap_a_c", "trap_b_c", "match_c", "bias_c")}
    return cells.DriverCell(l_um=values["l_um"], finger_w_um=values["finger_w_um"], fingers=values["fingers"],
                            bias_r=cells.BiasResistor(values["rppd_w_um"], values["rppd_l_um"]),
                            match_node=values["match_node"], **coils, **arrays)


# LOAD OF THE DRIVER BENCHES

LOAD_BIAS_OHM = 10000.0  # switch gate bias resistor of the study, until the clamp replaces it
LOAD_LINE = "XLOAD d vdd 0 driver_load"


def rename_cells(text: str, names, prefix="load_") -> str:
    for name in names:
        text = re.sub(rf"\b{re.escape(name)}\b", prefix + name, text)
    return text


def interstage_stage(interstage: dict):
    """The [interstage] table of the study and its drawn L6."""
    stage = interstage.get("interstage")
    if not isinstance(stage, dict):
        raise DriverError("the interstage study has no [interstage] table")
    coil = spiral.Coil(w=_number(stage, "l6_w_um", "[interstage]"), s=_number(stage, "l6_s_um", "[interstage]"),
                       d=_number(stage, "l6_d_um", "[interstage]"), turns=int(_number(stage, "l6_turns", "[interstage]")))
    return stage, coil


def load_netlist(interstage: dict, gate_bias_v: float, output_text: str, switch_text: str, source: str) -> str:
    """Subcircuit driver_load D VDD VSS: the interstage, the switch gate bias and the output stage's
    schematic with its 50 ohm load, under names of their own so that a bench may hold the real cells too."""
    stage, coil = interstage_stage(interstage)
    body = rename_cells(switch_text + output_text, ("pa35_output", "pa35_switch"))
    lines = [
        f"* generated by lipwend driver from {source}, do not edit",
        "* bench load of pa35_driver: interstage and class-E stage at schematic level, ideal C5, C6 and load",
        f"* the switch gate is held at {gate_bias_v:g} V through {LOAD_BIAS_OHM:g} ohm by an ideal source, not "
        "clamped by pa35_bias; the driver benches print that source's power",
        body.rstrip("\n"),
        ".subckt driver_load D VDD VSS",
        f"C5 D X {_number(stage, 'c5_f', '[interstage]'):.9g}",
        cells.coil_line("XL6", "X", "VSS", "VSS", coil),
        f"C6 X GATE {_number(stage, 'c6_f', '[interstage]'):.9g}",
        f"RBIAS GATE BIAS {LOAD_BIAS_OHM:g}",
        f"VBIAS BIAS VSS dc {gate_bias_v:.6g}",
        "XOUT GATE VDD OUT VSS load_pa35_output",
        "RLOAD OUT VSS 50",
        ".ends",
        "",
    ]
    return "\n".join(lines)


def interstage_netlist(interstage: dict, mim_unit_max_um: float, source: str) -> str:
    """Subcircuit interstage D GATE VSS: C5 and C6 as cap_cmim plates, L6 as its spiral."""
    stage, coil = interstage_stage(interstage)
    lines = [f"* generated by lipwend driver from {source}, do not edit",
             ".subckt interstage D GATE VSS"]
    for name, top, bottom in (("c5", "D", "X"), ("c6", "X", "GATE")):
        farad = _number(stage, f"{name}_f", "[interstage]")
        if not farad > 0:
            raise DriverError(f"[interstage] {name}_f {farad:g} F must be positive")
        units, side = cells.cmim_array(farad * 1e15, mim_unit_max_um)
        if units == 0:
            raise DriverError(f"{name.upper()} of {farad * 1e15:.3g} fF is below the least MIM plate")
        lines += cells.mim_lines(f"X{name.upper()}_", top, bottom, units, side)
    lines += [cells.coil_line("XL6", "X", "VSS", "VSS", coil), ".ends", ""]
    return "\n".join(lines)


# FILES

def s11_limit(limits: dict) -> float:
    rows = [row for row in limits.get("spec", []) if isinstance(row, dict) and row.get("name") == "s11_db"]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise DriverError("the limits file must hold one s11_db row with a max")
    return float(rows[0]["max"])


def run(spec, sizing_path: Path, interstage_path: Path, limits_path: Path, out: Path, root: Path, workers=1) -> Sized:
    """Size the driver and write driver.toml, pa35_driver.spice and driver_load.spice to out, or nothing."""
    import tomllib

    sizing = stagesize.read_sizing(sizing_path)
    try:
        interstage = tomllib.loads(Path(interstage_path).read_text())
        limits = tomllib.loads(Path(limits_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DriverError(f"cannot read the interstage study or the limits: {error}") from None
    corner_list = corner_table.load_corners(limits_path)
    point = sizing.get("point", {})
    q_floor = float(point.get("coil_q_min", spec.design.coil_q_min))
    switch = sizing.get("switch", {})
    gate_bias = _number(switch, "gate_bias_v", "sizing [switch]")

    out = Path(out)
    texts = {}
    for name in ("pa35_output.spice", "pa35_switch.spice", stagesize.BENCH_PARAMS):
        try:
            texts[name] = (out / name).read_text()
        except OSError as error:
            raise DriverError(f"the driver needs {out / name} from the sizing: {error.strerror}") from None

    source = f"{Path(spec.path).as_posix()}, {Path(sizing_path).as_posix()} and {Path(interstage_path).as_posix()}"
    header = f"generated by lipwend driver from {source}, do not edit"
    load = load_netlist(interstage, gate_bias, texts["pa35_output.spice"], texts["pa35_switch.spice"], source)
    sized = size(sizing, interstage, spec.driver, corner_list, q_floor, spec.design.coil_w_max_um,
                 s11_limit(limits), spec.pin_dbm, spec.source_ohm, spec.design.mim_unit_max_um, root, load, workers)
    table = stagesize.to_toml({"driver": sized.values}, header)
    netlist = cells.driver_netlist(sized.cell, f"{out.as_posix()}/driver.toml")
    params = texts[stagesize.BENCH_PARAMS].rstrip("\n").splitlines()
    params = [line for line in params if not line.startswith(".param driver_")]
    params.append(f".param driver_vb={spec.driver.bias_v:.6g}")
    stage = interstage_netlist(interstage, spec.design.mim_unit_max_um, Path(interstage_path).as_posix())
    stagesize.write_atomic({"driver.toml": table, f"{sized.cell.name}.spice": netlist, "driver_load.spice": load,
                            "interstage.spice": stage, stagesize.BENCH_PARAMS: "\n".join(params) + "\n"}, out)
    return sized
