"""Class-E stage sizing from a specification and device fits: the network, the switch, the coils and the files."""

import math
import os
import tempfile
import tomllib
from dataclasses import replace
from pathlib import Path

from . import cells, classe, corners as corner_table, devices, magicrun, spiral
from .layout import coil as coil_layout, output as output_layout, switch as switch_layout
from .spec import Spec

RON_BUDGET_DB = 0.3  # extra switch loss allowed at the worst corner over tt
CD_WINDOW = 0.15  # drain capacitance at VDD, +/- share of the class-E shunt value
CD0_MAX = 1.3  # drain capacitance at 0 V, as a multiple of the shunt value
RON_EXTRACTION_MARGIN = 0.9  # schematic Ron held below this share of its limit, for wiring
BENCH_PARAMS = "bench_params.spice"  # beside sizing.toml
RATING_MARGIN_V = 0.15  # peak Vds at the highest supply held this far below the rating
FILE_MODE = 0o644  # every file that write_atomic places


def ron_ratio_limit(ron_ratio, loss_factor):
    """Largest Ron/R_E whose conduction loss is RON_BUDGET_DB above that of ron_ratio.

    loss_factor is the network's conduction loss over Pout per Ron / R_E.
    """
    if not loss_factor * ron_ratio < 1:
        raise classe.SizingError(f"Ron/R_E {ron_ratio} loses all the power at a loss factor of {loss_factor:.3f}")
    kept = 10 ** (-RON_BUDGET_DB / 10) * (1 - loss_factor * ron_ratio)
    return (1 - kept) / loss_factor


def networks(spec: Spec):
    """The stage as sized (L-match and supply route), or None where it has no solution, with the error;
    and the bare network, R_E itself as its load and no route, which exists wherever the stage does not.

    The bare network lets every limit be tested in order, whatever the stage's own solution refuses.
    """
    design = spec.design
    pout_w = classe.dbm_to_w(spec.pout_dbm + design.loss_margin_db)
    common = (spec.vdd_v, design.knee_v, pout_w, spec.f0_hz, design.q_loaded, design.feed_ratio)
    bare = classe.load_network(*common, None, 0.0)
    try:
        stage = classe.load_network(*common, spec.load_ohm, design.route_nh * 1e-9, design.route_resonance)
    except classe.SizingError as error:
        return None, bare, error
    return stage, bare, None


POINT_KEYS = ("switch_w_um", "q_loaded", "r_e_ohm", "feed_ratio", "coil_q_min")


def network_at(spec: Spec, r_e_ohm: float) -> classe.LoadNetwork:
    """The class-E network whose R_E is given, with the specification's Q_L, feed, match and route.

    The power that gives this R_E comes from the solved shape's K, and the engine then solves the same
    shape again, so its R_E is the one asked for.
    """
    design = spec.design
    form = classe.match_form(r_e_ohm, spec.load_ohm)
    omega = 2 * math.pi * spec.f0_hz
    route_ratio = omega * design.route_nh * 1e-9 / r_e_ohm
    shape = classe.Shape(design.q_loaded, design.feed_ratio, classe._match_q(r_e_ohm, spec.load_ohm), route_ratio,
                         classe.route_decap_ratio(design.feed_ratio, route_ratio, design.route_resonance),
                         match_up=form == "up")
    k_load = classe.figures(classe.solve(shape)).k_load
    swing = spec.vdd_v - design.knee_v
    return classe.load_network(spec.vdd_v, design.knee_v, k_load * swing**2 / r_e_ohm, spec.f0_hz,
                               design.q_loaded, design.feed_ratio, spec.load_ohm, design.route_nh * 1e-9,
                               design.route_resonance)


def at_point(spec: Spec, point: dict) -> Spec:
    """The specification with the optimiser's Q_L, feed ratio and coil Q floor."""
    missing = [key for key in POINT_KEYS if key not in point]
    if missing:
        raise classe.SizingError(f"the optimiser's point has no {missing[0]}")
    for key in POINT_KEYS:
        value = point[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise classe.SizingError(f"the optimiser's {key} {value!r} is not a positive number")
    design = replace(spec.design, q_loaded=float(point["q_loaded"]), feed_ratio=float(point["feed_ratio"]),
                     coil_q_min=float(point["coil_q_min"]))
    return replace(spec, design=design)


def check_rating(spec: Spec, network: classe.LoadNetwork) -> float:
    """Peak drain voltage at the highest supply; a refusal names the supply keys that bring it under the rating.

    The feed ratio is not offered because the sizing chooses it, nor the power, which moves the peak ratio by
    under 1 %. The tolerance given is exact. The supply is only "about", because the peak ratio moves a little
    with it (3.680 at 0.85 V, 3.698 at 0.737 V in band35_p5_v85) and a solve per trial supply takes 0.4 s.
    """
    try:
        return classe.check_ratings(network, spec.design.vds_max_v, spec.vdd_max_v, RATING_MARGIN_V)
    except classe.SizingError as error:
        highest = (spec.design.vds_max_v - RATING_MARGIN_V) / classe.peak_ratio(network)
        vdd = floored(highest / (1 + spec.tolerance_pct / 100), 3)
        if highest > spec.vdd_v:
            advice = (f"lower supply.vdd_v to about {vdd:.3f} V or supply.tolerance_pct to "
                      f"{floored((highest / spec.vdd_v - 1) * 100, 2):.2f} % in the specification")
        else:
            advice = (f"lower supply.vdd_v to about {vdd:.3f} V in the specification, at its {spec.tolerance_pct:g} % "
                      "supply.tolerance_pct")
        raise classe.SizingError(f"{error}; {advice}") from None


def floored(value: float, digits: int) -> float:
    return math.floor(value * 10**digits) / 10**digits


def check_ron_cd(spec: Spec, network: classe.LoadNetwork, fits: dict):
    """Ron times drain capacitance at f0: the worst corner's Ron*W with tt's Cd per um, against what the
    class-E shunt and the Ron budget allow, which is the same at every width."""
    if "tt" not in fits:
        raise classe.SizingError("the device fits have no tt corner")
    worst = max(fits.values(), key=lambda fit: fit.ron_w_ohm_um)
    ratio_max = ron_ratio_limit(spec.design.ron_ratio, network.ron_loss)
    omega = 2 * math.pi * network.f0_hz
    ron_cd = worst.ron_w_ohm_um * fits["tt"].cd_vdd_ff_um * 1e-15
    allowed = RON_EXTRACTION_MARGIN * ratio_max * (1 + CD_WINDOW) * network.shunt / omega
    if ron_cd > allowed:
        raise classe.SizingError(
            f"switch Ron x Cd {ron_cd * 1e12:.4f} ps ({worst.ron_w_ohm_um:.1f} ohm um at {worst.corner}, "
            f"{fits['tt'].cd_vdd_ff_um:.4f} fF/um at tt) exceeds the {allowed * 1e12:.4f} ps that the class-E "
            f"shunt and the Ron budget allow at {network.f0_hz / 1e9:g} GHz; lower f0 or the power")


def screen(spec: Spec, fits: dict | None = None) -> classe.LoadNetwork:
    """The sized stage, or a refusal for the first physical limit that the specification breaks: the
    switch rating at the highest supply, then Ron x Cd at f0 (skipped without fits), then the network
    itself (a class-E solution with its match on the same side of the load)."""
    stage, bare, error = networks(spec)
    network = stage if stage is not None else bare
    check_rating(spec, network)
    if fits is not None:
        check_ron_cd(spec, network, fits)
    if error is not None:
        raise error
    return stage


def size(spec: Spec, fits: dict, mim_scale: dict, wiring_ff: float = 0.0, coil_ff: float = 0.0,
         point: dict | None = None) -> dict:
    """fits maps corner name to a DeviceFit ('tt' among them), mim_scale to the MIM area factor.

    wiring_ff is the drawn cell's wiring capacitance from the drain to every other net, coil_ff the
    oxide capacitance that the coils put on the drain (the feed coil's drain end). A point of the
    optimiser sets R_E and the switch width in place of the power and the Ron budget; spec must then be
    at_point(spec, point).
    """
    design = spec.design
    if "tt" not in fits:
        raise classe.SizingError("the device fits have no tt corner")
    for name, value in (("wiring", wiring_ff), ("coil", coil_ff)):
        if not (math.isfinite(value) and value >= 0):
            raise classe.SizingError(f"{name} capacitance {value} fF must be a number at or above 0")

    # LOAD NETWORK
    network = screen(spec, fits) if point is None else network_at(spec, point["r_e_ohm"])
    vds_peak_max = check_rating(spec, network)

    # SWITCH WIDTH
    ratio_max = ron_ratio_limit(design.ron_ratio, network.ron_loss)
    worst_ron_w = max(fit.ron_w_ohm_um for fit in fits.values())
    if point is None:
        width = max(classe.switch_width_um(network, fits["tt"].ron_w_ohm_um, design.ron_ratio),
                    classe.switch_width_um(network, worst_ron_w, RON_EXTRACTION_MARGIN * ratio_max))
    else:
        width = point["switch_w_um"]
    fingers = 2 * math.ceil(width / design.finger_w_um / 2)
    width = fingers * design.finger_w_um

    # SHUNT MIM
    # Where the switch and its wiring fill the shunt on their own, one plate of the least size stays as a
    # trim, so a metal change can re-centre the class-E tuning.
    shunt_ff = network.c_shunt_f * 1e15
    device_ff = fits["tt"].cd_vdd_ff_um * width
    own_ff = device_ff + wiring_ff + coil_ff
    if own_ff > (1 + CD_WINDOW) * shunt_ff:
        raise classe.SizingError(
            f"switch drain capacitance {device_ff:.1f} fF, wiring {wiring_ff:.1f} fF and coils {coil_ff:.1f} fF "
            f"exceed the class-E shunt {shunt_ff:.1f} fF by more than {CD_WINDOW:.0%} at R_E "
            f"{network.r_e_ohm:.1f} ohm; lower the switch width or R_E")
    trim = own_ff > shunt_ff - cells.cmim_ff(cells.CMIM_MIN_UM)
    drawn_ff = cells.cmim_ff(cells.CMIM_MIN_UM) if trim else shunt_ff - own_ff
    device = cells.SwitchCell(l_um=design.switch_l_um, finger_w_um=design.finger_w_um, fingers=fingers,
                              mim_unit_um=cells.CMIM_MIN_UM, mim_units=0, name=f"{spec.name}_switch")
    side_max = min(design.mim_unit_max_um, switch_layout.plate_side_max_um(device))
    units, side = cells.cmim_array(drawn_ff, side_max)
    cell = replace(device, mim_unit_um=side, mim_units=units)
    mim_ff = units * cells.cmim_ff(side)

    # PREDICTIONS PER CORNER
    predicted = {}
    for name, fit in fits.items():
        mim_corner = units * cells.cmim_ff(side, mim_scale[name])
        predicted[name] = {
            "ron_ohm": fit.ron_w_ohm_um / width,
            "cd0_ff": fit.cd_zero_ff_um * width + wiring_ff + mim_corner,
            "cdvdd_ff": fit.cd_vdd_ff_um * width + wiring_ff + mim_corner,
        }

    return {
        "network": network.as_dict() | {"vds_peak_vdd_max_v": vds_peak_max},
        "device": {name: {"ron_w_ohm_um": fit.ron_w_ohm_um, "cd_zero_ff_um": fit.cd_zero_ff_um,
                          "cd_vdd_ff_um": fit.cd_vdd_ff_um, "cgg_ff_um": fit.cgg_ff_um}
                   for name, fit in fits.items()},
        "switch": cell.as_dict() | {"w_um": width, "device_cd_ff": device_ff, "wiring_ff": wiring_ff,
                                    "coil_ff": coil_ff, "mim_ff": mim_ff, "mim_trim": trim,
                                    "drawn_target_ff": drawn_ff,
                                    "gate_high_v": design.gate_high_v, "gate_bias_v": design.gate_bias_v},
        "limits": {
            "ron_max_ohm": ratio_max * network.r_e_ohm,
            "cdvdd_min_ff": (1 - CD_WINDOW) * shunt_ff - coil_ff,
            "cdvdd_max_ff": (1 + CD_WINDOW) * shunt_ff - coil_ff,
            "cd0_max_ff": CD0_MAX * shunt_ff - coil_ff,
        },
        "predicted": predicted,
    }


# OUTPUT STAGE

def most_resistive(corner_list):
    """The corner where TopMetal2 is most resistive, where every coil's Q floor is held."""
    return max(corner_list, key=lambda corner: (corner.params["rsh_tm2"] * (1 + spiral.TC_TM2 * (corner.temp - 27)),
                                                corner.temp))


def design_coils(spec: Spec, network: dict, corner_list) -> dict:
    """Least coil above the Q floor for the feed and for the series inductance, as drawn."""
    corner = most_resistive(corner_list)
    coils = {}
    wanted = [("feed", "l_feed_h"), ("series", "l_series_h")]
    if network.get("match_form", "down") == "up":
        wanted.append(("match", "l_match_h"))
    for name, key in wanted:
        try:
            coil = spiral.smallest_coil(network[key], spec.design.coil_q_min, spec.f0_hz,
                                        corner.params["rsh_tm2"], corner.params["rsh_tm1"], corner.temp,
                                        (spiral.W_MIN, spec.design.coil_w_max_um), drawable=coil_layout.drawable)
        except spiral.SpiralError as error:
            raise classe.SizingError(f"{name} coil of {network[key] * 1e9:.3f} nH at {corner.name}: {error}") from None
        coils[name] = coil_layout.drawn(coil)
    return coils


def coil_drain_ff(coils: dict) -> float:
    """The feed's drain end; the series coil hangs from C0, so none of its capacitance reaches the drain."""
    return spiral.oxide_capacitance(coils["feed"]) / 2 * 1e15


def retune(network: dict, series, r_load_ohm: float, coil_ohm: float, bisection_steps=200) -> tuple:
    """C0 and the L-match MIM that give the sized impedance at f0 with the series coil's oxide capacitance.

    The branch runs drain, C0, node X, series coil, RFOUT. Half the coil's oxide capacitance sits at X and
    half at RFOUT, where the L-match MIM absorbs it. The shunt at RFOUT is found so that X sees the real
    part R_E, the coil's own series resistance coil_ohm included, then C0 restores the reactance.
    Returns (C0, drawn L-match MIM) in farad.
    """
    omega = 2 * math.pi * network["f0_hz"]
    coil = coil_ohm + 1j * omega * spiral.inductance(series)
    half = spiral.oxide_capacitance(series) / 2
    load = lambda shunt: 1 / (1 / r_load_ohm + 1j * omega * shunt)
    wanted = 1j * omega * network["l_series_h"] + 1 / (1j * omega * network["c0_f"]) + load(network["c_match_f"])
    at_x = lambda shunt: 1 / (1j * omega * half + 1 / (coil + load(shunt)))

    low, high = half, 100 / (omega * r_load_ohm)
    if not at_x(low).real >= wanted.real >= at_x(high).real:
        raise classe.SizingError(
            f"the series coil's {2 * half * 1e15:.1f} fF of oxide capacitance leaves no L-match that gives "
            f"R_E {wanted.real:.2f} ohm at f0; the real part at X runs from {at_x(low).real:.2f} to "
            f"{at_x(high).real:.2f} ohm")
    for _ in range(bisection_steps):
        middle = (low + high) / 2
        low, high = (middle, high) if at_x(middle).real > wanted.real else (low, middle)
    shunt = (low + high) / 2
    rest = at_x(shunt).imag - wanted.imag
    if not rest > 0:
        raise classe.SizingError(f"C0 would need a reactance of {-rest:.1f} ohm of the wrong sign")
    return 1 / (omega * rest), shunt - half


def retune_up(network: dict, series, match, r_load_ohm: float, series_ohm: float, match_ohm: float) -> tuple:
    """C0 and the shunt MIM at M of the step-up form, with the drawn coils' resistance and oxide capacitance.

    The branch runs drain, C0, X, series coil, M, match coil, RFOUT. Half of each coil's oxide capacitance
    sits at each of its ends. The shunt at M makes M real, which is where a step-up L-match gives its
    largest real part, so with the drawn match coil the real part follows from it, and C0 restores the
    reactance. Returns (C0, drawn shunt MIM at M, real part at X) in farad and ohm.
    """
    omega = 2 * math.pi * network["f0_hz"]
    half_series = spiral.oxide_capacitance(series) / 2
    half_match = spiral.oxide_capacitance(match) / 2
    chain = match_ohm + 1j * omega * spiral.inductance(match) + 1 / (1 / r_load_ohm + 1j * omega * half_match)
    if not chain.imag > 0:
        raise classe.SizingError(f"the match coil's reactance {chain.imag:.2f} ohm is not inductive at f0")
    at_m = abs(chain) ** 2 / chain.real
    shunt = chain.imag / (omega * abs(chain) ** 2) - half_series - half_match
    if not shunt > 0:
        raise classe.SizingError(f"the coils' {2 * (half_series + half_match) * 1e15:.1f} fF of oxide capacitance at M "
                                 "exceed the step-up match's shunt")
    at_x = 1 / (1j * omega * half_series + 1 / (series_ohm + 1j * omega * spiral.inductance(series) + at_m))
    wanted = 1j * omega * network["l_series_h"] + 1 / (1j * omega * network["c0_f"]) + network["r_e_ohm"]
    rest = at_x.imag - wanted.imag
    if not rest > 0:
        raise classe.SizingError(f"C0 would need a reactance of {-rest:.1f} ohm of the wrong sign")
    return 1 / (omega * rest), shunt, at_x.real


def output_values(spec: Spec, result: dict, coils: dict, corner_list) -> dict:
    network = result["network"]
    values = {"name": f"{spec.name}_output", "q_corner": most_resistive(corner_list).name}
    for name, coil in coils.items():
        values |= {f"{name}_w_um": coil.w, f"{name}_s_um": coil.s, f"{name}_d_um": coil.d,
                   f"{name}_turns": coil.turns, f"{name}_outer_um": coil.outer,
                   f"{name}_l_nh": spiral.inductance(coil) * 1e9,
                   f"{name}_cox_ff": spiral.oxide_capacitance(coil) * 1e15}
    typical = next(corner for corner in corner_list if corner.name == "tt")
    resistance = {name: spiral.ac_resistance(coil, spec.f0_hz, typical.params["rsh_tm2"], typical.params["rsh_tm1"],
                                             typical.temp) for name, coil in coils.items()}
    if "match" in coils:
        c0_f, c_match_f, r_x = retune_up(network, coils["series"], coils["match"], spec.load_ohm,
                                         resistance["series"], resistance["match"])
        values |= {"r_x_ohm": r_x}
    else:
        c0_f, c_match_f = retune(network, coils["series"], spec.load_ohm, resistance["series"])
    values |= {"c0_ff": c0_f * 1e15, "c_match_ff": c_match_f * 1e15}
    for name, farad in (("decap", network["c_decap_f"]), ("c0", c0_f), ("c_match", c_match_f)):
        units, side = cells.cmim_array(farad * 1e15, spec.design.mim_unit_max_um)
        values |= {f"{name}_units": units, f"{name}_side_um": side}

    # FLOORPLAN
    placed = output_layout.floorplan(output_cell({**result, "output": values | {"pitch_um": 0.0}}))
    values |= {"pitch_um": placed.pitch_um}
    if getattr(placed, "match", None) is not None:
        values |= {"match_pitch_um": placed.match_pitch_um}
    for (first, second), k in output_layout.couplings(placed).items():
        values |= {"k" if {first, second} == {"feed", "series"} else f"k_{first}_{second}": k}
    return values


def output_cell(result: dict) -> cells.OutputCell:
    values = result["output"]
    coils = {name: spiral.Coil(w=values[f"{name}_w_um"], s=values[f"{name}_s_um"], d=values[f"{name}_d_um"],
                               turns=values[f"{name}_turns"]) for name in ("feed", "series")}
    arrays = {name: (values[f"{name}_units"], values[f"{name}_side_um"]) for name in ("decap", "c0", "c_match")}
    named = {"name": values["name"]} if "name" in values else {}
    if "match_w_um" in values:
        named |= {"match": spiral.Coil(w=values["match_w_um"], s=values["match_s_um"], d=values["match_d_um"],
                                       turns=values["match_turns"]),
                  "match_pitch_um": values.get("match_pitch_um", 0.0)}
    return cells.OutputCell(switch=switch_cell(result), feed=coils["feed"], series=coils["series"],
                            pitch_um=values["pitch_um"], **arrays, **named)


def read_sizing(path) -> dict:
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise classe.SizingError(f"cannot read {path}: {error}") from None


def _sizing_number(sizing: dict, table: str, key: str) -> float:
    value = sizing.get(table, {}).get(key) if isinstance(sizing.get(table), dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
        raise classe.SizingError(f"sizing [{table}] {key} missing or not a positive number: {value!r}")
    return float(value)


def run_conditions(sizing: dict, corner_list) -> dict:
    """f0 and supply of our own bench runs, from the sizing; refused unless f0 lies in the sizing's band
    and the nominal supply is the tt corner's."""
    f0 = _sizing_number(sizing, "network", "f0_hz")
    low = _sizing_number(sizing, "spec", "f_low_hz")
    high = _sizing_number(sizing, "spec", "f_high_hz")
    if not low <= f0 <= high:
        raise classe.SizingError(f"f0 {f0 / 1e9:g} GHz of the sizing lies outside its band "
                                 f"{low / 1e9:g} to {high / 1e9:g} GHz")
    vdd = _sizing_number(sizing, "network", "vdd_v")
    typical = [corner for corner in corner_list if corner.name == "tt"]
    if not typical:
        raise classe.SizingError("the corners hold no tt corner, whose supply the sizing must match")
    if not math.isclose(vdd, typical[0].vdd, rel_tol=1e-9):
        raise classe.SizingError(f"nominal supply {vdd:g} V of the sizing differs from the tt corner's "
                                 f"{typical[0].vdd:g} V")
    return {"freq": f0, "vdd": vdd}


def bench_params(sizing: dict) -> dict:
    """Values of the sizing that the benches read; signoff or our runner sets vdd, temp and freq."""
    return {"gate_high": _sizing_number(sizing, "switch", "gate_high_v"),
            "gate_bias": _sizing_number(sizing, "switch", "gate_bias_v"),
            "route_h": _sizing_number(sizing, "network", "route_h")}


def bench_param_text(sizing: dict) -> str:
    return ".param " + " ".join(f"{key}={value:.6g}" for key, value in bench_params(sizing).items()) + "\n"


def switch_cell(result: dict) -> cells.SwitchCell:
    keys = ("l_um", "finger_w_um", "fingers", "mim_unit_um", "mim_units", "name")
    return cells.SwitchCell(**{key: result["switch"][key] for key in keys})


# OUTPUT

def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else "nan"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def to_toml(result: dict, header: str) -> str:
    lines = [f"# {header}"]

    def table(name, values):
        plain = {key: value for key, value in values.items() if not isinstance(value, dict)}
        nested = {key: value for key, value in values.items() if isinstance(value, dict)}
        if plain:
            lines.extend(["", f"[{name}]"] + [f"{key} = {_value(value)}" for key, value in plain.items()])
        for key, value in nested.items():
            table(f"{name}.{key}", value)

    for name, values in result.items():
        table(name, values)
    return "\n".join(lines) + "\n"


def write_atomic(files: dict, folder: Path):
    """Write every file or none: each goes to a temporary name first."""
    folder.mkdir(parents=True, exist_ok=True)
    staged = []
    try:
        for name, text in files.items():
            handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{name}.")
            staged.append((temporary, folder / name))
            with os.fdopen(handle, "w") as stream:
                # mkstemp opens 0600; set the mode outright so that the umask plays no part
                os.fchmod(stream.fileno(), FILE_MODE)
                stream.write(text)
        for temporary, target in staged:
            os.replace(temporary, target)
    finally:
        for temporary, _ in staged:
            if os.path.exists(temporary):
                os.unlink(temporary)
