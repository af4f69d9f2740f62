"""Interstage sizing from fitted sweeps, its check against ngspice and the two-tone check of the chain."""

import math
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import chain, classe, predistort, spiral, stagebench, twotone
from . import corners as corner_table
from .jobs import capped
from .layout import coil as coil_layout

DRIVE_POWER_W = 3e-3  # gate drive that the driver's budget delivers at f0
TONE_AMPLITUDES = (0.005, 0.01)  # V of EMF per tone behind 50 ohm, back-off of both chains
CHAIN_AMPLITUDES = tuple(0.005 * step for step in range(1, 11))  # V of EMF, single tone
SOURCE_OHM = 50.0


# COILS OF THE GRID

def _coil(arguments):
    l6, q_floor, f0_hz, held, study, w_max = arguments
    try:
        coil = spiral.smallest_coil(l6, q_floor, f0_hz, *held, (spiral.W_MIN, w_max), drawable=coil_layout.drawable)
    except spiral.SpiralError:
        return None
    coil = coil_layout.drawn(coil)
    return coil, spiral.inductance(coil), spiral.ac_resistance(coil, f0_hz, *study), spiral.oxide_capacitance(coil) / 2


def _sheet(corner) -> tuple:
    return corner.params["rsh_tm2"], corner.params["rsh_tm1"], corner.temp


def coil_table(q_floor: float, held, study, f0_hz: float, w_max_um: float, workers=1) -> dict:
    """Every L6 of the grid at every Q floor of the solver, drawn as the generator draws it. The floor is held
    at the corner held, as for every coil of the sizing, and the series R is taken at the study's corner."""
    keys = [(l6, q_floor + step) for step in predistort.Q_STEPS for l6 in predistort.L6_GRID_H]
    arguments = [(l6, q, f0_hz, _sheet(held), _sheet(study), w_max_um) for l6, q in keys]
    if workers > 1:
        with ProcessPoolExecutor(max_workers=capped(workers)) as pool:
            coils = list(pool.map(_coil, arguments))
    else:
        coils = [_coil(item) for item in arguments]
    return dict(zip(keys, coils))


def lookup(table: dict):
    def coil_for(l6_h, q_floor):
        found = table.get((l6_h, q_floor))
        if found is None:
            raise spiral.SpiralError(f"no coil of {l6_h * 1e9:.3g} nH at Q {q_floor:g}")
        return found
    return coil_for


# DRIVE CONDITIONS FROM THE SIZING

def drive_targets(sizing: dict) -> tuple[float, float, float]:
    """Gate amplitude, the class-F drain's fundamental amplitude 4/pi (VDD - knee), and the largest load
    conductance with which that swing delivers DRIVE_POWER_W."""
    gate = sizing["switch"]["gate_high_v"] - sizing["switch"]["gate_bias_v"]
    drain = 4 / math.pi * (sizing["network"]["vdd_v"] - sizing["network"]["knee_v"])
    for name, value in (("gate amplitude", gate), ("drain amplitude", drain)):
        if not value > 0:
            raise classe.SizingError(f"{name} {value:g} V from the sizing is not positive")
    return gate, drain, 2 * DRIVE_POWER_W / drain**2


# CHAIN

def chain_front(driver: chain.StudyDriver, traps, interstage: str) -> str:
    """The sweep deck's front end: 50 ohm source, study driver on its own supply, interstage."""
    return (chain.driver_text(driver, traps) + interstage + ".subckt front s a gate\n"
            f"RSOURCE s in {SOURCE_OHM:g}\nVSUPPLY vdd_driver 0 dc {{vdd}}\n"
            "XDRV in a vdd_driver study_driver\nXIS a gate interstage\n.ends\n")


def output_oip3_dbm(c1: complex, c3: complex) -> float:
    amplitude = abs(c1) * predistort.iip3_amplitude(c1, c3)
    return 10 * math.log10(amplitude**2 / (2 * SOURCE_OHM) / 1e-3)


@dataclass(frozen=True)
class ChainCheck:
    """One front end (the interstage or the plain capacitor) in two chains: behind the driver's Thevenin
    equivalent, where the stage's distortion is alone, and behind the study driver."""
    name: str
    z_gate: complex  # linear model
    ratio: float  # distortion_ratio of the stage behind this front end
    b: predistort.Fit  # fitted, EMF to gate
    predicted_oip3_dbm: float  # from a and b
    oip3_dbm: float  # two-tone, Thevenin chain
    slope: float
    driver_predicted_oip3_dbm: float  # from the driver chain's own single-tone fit
    driver_oip3_dbm: float  # two-tone, driver chain
    driver_slope: float
    driver_gain_db: float  # transducer gain, small signal


def check_front(name, front, z_gate, a, y, z_drive, sizing, switch_text, corner, driver, traps, b1_estimate, root,
                workers) -> ChainCheck:
    network = stagebench.network_values(sizing)
    f0 = network["f0_hz"]
    coil_f = sizing["switch"]["coil_ff"] * 1e-15
    header = corner_table.header(corner)
    root = Path(root)

    # b IN NGSPICE AND ITS PREDICTION
    amplitudes = [value / abs(b1_estimate) for value in predistort.GATE_AMPLITUDES]
    sweep = predistort.front_sweep(sizing, switch_text, corner, predistort.front_text(front, z_drive, f0), amplitudes,
                                   root / f"{name}_b", workers)
    b = predistort.fit(sweep.inputs, sweep.gate, sweep.gate_2)
    predicted = output_oip3_dbm(a.c1 * b.c1, predistort.condition(a, b))

    # TWO TONES, THEVENIN DRIVE
    # each tone at a tenth and a fifth of the fitted gate range, so that the gate stays where the cubic holds
    text = chain.chain_text(front, switch_text, network, coil_f, predistort.LIB,
                                               drive=predistort.drive_text(z_drive, f0))
    levels = [predistort.GATE_AMPLITUDES[-1] * share / abs(b.c1) for share in (0.1, 0.2)]
    oip3, slope = twotone.oip3(twotone.run(header, text, f0, levels, root / f"{name}_thevenin", workers))

    # TWO TONES, STUDY DRIVER
    text = chain.chain_text(front, switch_text, network, coil_f, predistort.LIB, driver, traps)
    driver_oip3, driver_slope = twotone.oip3(twotone.run(header, text, f0, TONE_AMPLITUDES, root / f"{name}_driver",
                                                         workers))
    sweep = predistort.front_sweep(sizing, switch_text, corner, chain_front(driver, traps, front), CHAIN_AMPLITUDES,
                                   root / f"{name}_chain", workers)
    total = predistort.fit(sweep.inputs, sweep.output)
    return ChainCheck(name, z_gate, predistort.distortion_ratio(a, y, z_gate), b, predicted, oip3, slope,
                      output_oip3_dbm(total.c1, total.c3), driver_oip3, driver_slope,
                      20 * math.log10(2 * abs(total.c1)))


# STUDY

@dataclass(frozen=True)
class Study:
    corner: str
    a: predistort.Fit
    y: predistort.Fit
    traps: object
    z_drive: complex
    lift: float
    g_in_max: float
    solution: predistort.Solution
    b_predicted: tuple  # b1 and b3 of the solution from the linear model
    checks: tuple  # ChainCheck of the interstage and of the plain capacitor
    predicted_gain_db: float  # from a, y and the two gate impedances


def run(sizing: dict, switch_netlist: Path, corner, coil_corner, q_floor: float, w_max_um: float, root: Path,
        workers=1, driver=chain.StudyDriver()) -> Study:
    """At one corner; coil_corner is where L6 holds its Q floor."""
    root = Path(root)
    switch_text = stagebench.switch_text(switch_netlist)
    f0 = stagebench.network_values(sizing)["f0_hz"]
    bias = sizing["switch"]["gate_bias_v"]

    # STAGE AND DRIVER
    a, y, _ = predistort.stage_sweep(sizing, switch_text, corner, root / "stage", workers)
    traps = chain.size_driver(driver, corner, f0, root / "driver")
    z_drive = chain.output_impedance(driver, traps, corner, root / "driver")

    # INTERSTAGE
    gate, drain, g_in_max = drive_targets(sizing)
    table = coil_table(q_floor, coil_corner, corner, f0, w_max_um, workers)
    solution = predistort.solve(a, y, z_drive, f0, gate / drain, g_in_max, q_floor, lookup(table))
    y_gate = y.c1 + 1 / predistort.BIAS_OHM
    b_predicted = predistort.predicted_b(solution.response, y)

    # CHECKS, INTERSTAGE AGAINST ONE SERIES CAPACITOR (C6)
    plain = predistort.plain_response(solution.stage.c6_f, z_drive, y_gate, f0)
    fronts = (("interstage", predistort.interstage_text(solution.stage, f0, bias, solution.coil),
               solution.response),
              ("plain", predistort.plain_text(solution.stage.c6_f, bias), plain))
    checks = tuple(check_front(name, front, result.z_gate, a, y, z_drive, sizing, switch_text, corner, driver, traps,
                               result.h_emf, root, workers) for name, front, result in fronts)
    return Study(corner.name, a, y, traps, z_drive, gate / drain, g_in_max, solution, b_predicted, checks,
                 predistort.predicted_oip3_gain_db(a, y, plain, solution.response))


# REPORT

def _complex(prefix: str, value: complex) -> dict:
    return {f"{prefix}_re": float(value.real), f"{prefix}_im": float(value.imag)}


def sizing_table(study: Study, source: str) -> dict:
    solution = study.solution
    stage, coil = solution.stage, solution.coil
    interstage, plain = study.checks
    return {
        "interstage": {"source": source, "corner": study.corner, "c5_f": stage.c5_f, "l6_h": stage.l6_h,
                       "c6_f": stage.c6_f, "r6_ohm": stage.r6_ohm, "l6_w_um": coil.w, "l6_s_um": coil.s,
                       "l6_d_um": coil.d, "l6_turns": coil.turns, "l6_outer_um": coil.outer,
                       "lift": study.lift, "load_conductance_max_s": study.g_in_max,
                       **_complex("z_in_ohm", solution.response.z_in)},
        "drive": {"met": solution.drive_met, "load_conductance_s": solution.load_conductance,
                  "power_w": solution.load_conductance * drive_swing(study) ** 2 / 2},
        "condition": {"met": solution.met, "residue": solution.ratio, **_complex("goal_ohm", solution.goal),
                      **_complex("z_gate_ohm", solution.response.z_gate)},
        "fits": {**_complex("a1", study.a.c1), **_complex("a2", study.a.c2), **_complex("a3", study.a.c3),
                 **_complex("y1_s", study.y.c1), **_complex("y3_s", study.y.c3),
                 **_complex("b1", interstage.b.c1), **_complex("b2", interstage.b.c2), **_complex("b3", interstage.b.c3),
                 **_complex("b1_model", study.b_predicted[0]), **_complex("b3_model", study.b_predicted[1])},
        "driver": {"fingers": chain.StudyDriver.fingers, **_complex("z_out_ohm", study.z_drive),
                   "l_feed_h": study.traps.l_feed_h, "l1_h": study.traps.l1_h, "c1_f": study.traps.c1_f,
                   "l2_h": study.traps.l2_h, "c2_f": study.traps.c2_f},
        "twotone": {"predicted_gain_model_db": study.predicted_gain_db,
                    "predicted_gain_db": interstage.predicted_oip3_dbm - plain.predicted_oip3_dbm,
                    "gain_db": interstage.oip3_dbm - plain.oip3_dbm,
                    "driver_predicted_gain_db": interstage.driver_predicted_oip3_dbm - plain.driver_predicted_oip3_dbm,
                    "driver_gain_db": interstage.driver_oip3_dbm - plain.driver_oip3_dbm,
                    **{f"{check.name}_{key}": getattr(check, key) for check in study.checks
                       for key in ("predicted_oip3_dbm", "oip3_dbm", "slope", "driver_predicted_oip3_dbm",
                                   "driver_oip3_dbm", "driver_slope", "driver_gain_db")}},
    }


def drive_swing(study: Study) -> float:
    return math.sqrt(2 * DRIVE_POWER_W / study.g_in_max)


def _ohm(value: complex) -> str:
    return f"{value.real:.1f} {'+' if value.imag >= 0 else '-'} j{abs(value.imag):.1f}"


def report(study: Study) -> str:
    solution = study.solution
    stage, coil = solution.stage, solution.coil
    interstage, plain = study.checks
    lines = [
        f"interstage at {study.corner}: C5 {stage.c5_f * 1e12:.3f} pF, L6 {stage.l6_h * 1e9:.3f} nH "
        f"(w {coil.w:g} s {coil.s:g} d {coil.d:g} um, {coil.turns} turns, {stage.r6_ohm:.2f} ohm), "
        f"C6 {stage.c6_f * 1e12:.3f} pF; lift {study.lift:.3f}, driver load {_ohm(solution.response.z_in)} ohm",
        f"gate sees {_ohm(solution.response.z_gate)} ohm, the condition needs {_ohm(solution.goal)} ohm; "
        f"third-order residue {solution.ratio:.3f} of an ideal drive",
    ]
    if not solution.drive_met:
        lines.append(f"DRIVE BUDGET NOT MET: the least load conductance at this lift is "
                     f"{solution.load_conductance * 1e3:.2f} mS ({solution.load_conductance * drive_swing(study) ** 2 / 2 * 1e3:.2f} mW "
                     f"at the drain swing) against {study.g_in_max * 1e3:.2f} mS ({DRIVE_POWER_W * 1e3:g} mW)")
    if not solution.met:
        reason = (" (a negative resistance, which no passive interstage gives)" if solution.goal.real < 0 else "")
        lines.append(f"PREDISTORTION CONDITION NOT MET: a1 b3 + a3 b1 |b1|^2 is {solution.ratio:.3f} of a3 b1 |b1|^2, "
                     f"above {predistort.MET_RATIO:g}; the gate would have to see {_ohm(solution.goal)} ohm{reason}")
    b1, b3 = study.b_predicted
    lines += [
        f"b from the linear model: b1 {b1:.4f}, b3 {b3:.4f}; fitted in ngspice: b1 {interstage.b.c1:.4f}, "
        f"b3 {interstage.b.c3:.4f}",
        "",
        "front end   z_gate ohm        residue  OIP3 predicted  OIP3 two-tone  slope  | driver chain: gain dB  "
        "OIP3 predicted  OIP3 two-tone  slope",
        "----------  ----------------  -------  --------------  -------------  -----  | ---------------------  "
        "--------------  -------------  -----",
    ]
    for check in study.checks:
        lines.append(f"{check.name:<10}  {_ohm(check.z_gate):<16}  {check.ratio:7.3f}  {check.predicted_oip3_dbm:14.2f}  "
                     f"{check.oip3_dbm:13.2f}  {check.slope:5.2f}  | {check.driver_gain_db:21.2f}  "
                     f"{check.driver_predicted_oip3_dbm:14.2f}  {check.driver_oip3_dbm:13.2f}  {check.driver_slope:5.2f}")
    lines += [
        "",
        f"OIP3 gain of the interstage over one series capacitor (C6), dBm at the 50 ohm load:",
        f"  stage behind the driver's Thevenin equivalent: predicted {interstage.predicted_oip3_dbm - plain.predicted_oip3_dbm:+.2f} dB "
        f"from the fitted a and b, {study.predicted_gain_db:+.2f} dB from a, y and z_gate; two-tone "
        f"{interstage.oip3_dbm - plain.oip3_dbm:+.2f} dB",
        f"  behind the study driver: predicted {interstage.driver_predicted_oip3_dbm - plain.driver_predicted_oip3_dbm:+.2f} dB "
        f"from the chain's own fit; two-tone {interstage.driver_oip3_dbm - plain.driver_oip3_dbm:+.2f} dB",
    ]
    return "\n".join(lines)
